seventh-rail trip points of both channels by bisection, one conversion a trial
.include ../netlist/seventh_rail_analog.sp
.include sources.sp
.include fine_steps.sp
.include ../netlist/array_units.sp

.param hys=0 rail=1.1
.param clock_delay=2u
.csparam vdd={vdd}
.csparam vref={vref}
.csparam strobe_at={clock_delay+period/2}
.csparam rail_units={rail_units}
.csparam offset_units={offset_units}
.csparam hysteresis_units={hysteresis_units}
.csparam mismatch={MC_MM_SWITCH}

* supply
Vdd VDD 0 {vdd}

* RUN, RUNB and both HYS as the controller would drive them
* RUN rises just after a CLK edge, as the synchroniser raises it, so the trial starts with its transfer.
Vrun run_source 0 pwl(0 0 {clock_delay+edge+2n} 0 {clock_delay+2*edge+2n} {vdd})
Rrun run_source RUN 1k
Rrunb run_source RUNB 1k
Vhys hys_source 0 {vdd*hys}
Rhys hys_source HYS 1k
Rhysb hys_source HYSB 1k

* rails
Vvin vin_source 0 {rail}
Rvin vin_source VIN 10k
Vvinb vinb_source 0 {rail}
Rvinb vinb_source VINB 10k

xdut VIN VREF CLK RUN HYS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DECA TICK
+ VINB RUNB HYSB CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 DECB VDD 0 seventh_rail_analog

* next stage: the controller's flops
xdeca_load TICK DECA VDD 0 0 VDD VDD deca_q sky130_fd_sc_hd__dfrtp_1
xdecb_load TICK DECB VDD 0 0 VDD VDD decb_q sky130_fd_sc_hd__dfrtp_1

* arm the end of a trial once strobe A has passed
Varm arm 0 pwl(0 0 {clock_delay+period/2+100n} 0 {clock_delay+period/2+100n+edge} 1)
Rarm arm 0 1meg

.control
set num_threads=1
save v(tick) v(arm) v(deca) v(decb) v(xdut.done) v(xdut.writea) v(xdut.writeb)

* stop each trial at TICK, after both decisions are latched
let half = vdd/2
stop when v(tick) > $&half when v(arm) > 0.5

* list the thresholds: rising (HYS low) at codes 32, 0 and 63, then release (HYS high) at 0 and 32
* The mismatch samples skip the release thresholds, whose row is held at the corners.
let set_code = vector(5) * 0
let set_hys = vector(5) * 0
let set_code[0] = 32
let set_code[1] = 0
let set_code[2] = 63
let set_code[3] = 0
let set_code[4] = 32
let set_hys[3] = 1
let set_hys[4] = 1
let set_count = 5
if mismatch > 0
  let set_count = 3
end

* search each threshold of both channels in the same transients
* Code 32 is bisected over 32 mV either side of the ideal point in six steps, wider than the 25 mV
* limit, so a threshold outside it still reads as a miss. Every other threshold starts from its ideal
* point moved by the shift found at code 32, or at the same code for a release, and is bisected over
* 4 mV either side in three steps. If either channel's search ends at an edge of that span, the
* threshold is searched again over the full span, so the short search never hides a miss.
let before_strobe = strobe_at - 10n
let unresolved = 0
let trials = 0
let shift_a = vector(64) * 0
let shift_b = vector(64) * 0
let rising_a = vector(64) * 0
let rising_b = vector(64) * 0
let index = 0
while index < set_count
  let c = set_code[index]
  let h = set_hys[index]
  * set both codes and both HYS pins
  let bit_level = vdd*(floor(c/1) % 2)
  alter vcode0 dc = $&bit_level
  alter vcodeb0 dc = $&bit_level
  let bit_level = vdd*(floor(c/2) % 2)
  alter vcode1 dc = $&bit_level
  alter vcodeb1 dc = $&bit_level
  let bit_level = vdd*(floor(c/4) % 2)
  alter vcode2 dc = $&bit_level
  alter vcodeb2 dc = $&bit_level
  let bit_level = vdd*(floor(c/8) % 2)
  alter vcode3 dc = $&bit_level
  alter vcodeb3 dc = $&bit_level
  let bit_level = vdd*(floor(c/16) % 2)
  alter vcode4 dc = $&bit_level
  alter vcodeb4 dc = $&bit_level
  let bit_level = vdd*(floor(c/32) % 2)
  alter vcode5 dc = $&bit_level
  alter vcodeb5 dc = $&bit_level
  let hys_level = vdd*h
  alter vhys dc = $&hys_level
  let ideal = vref*(offset_units + hysteresis_units*(1 - h) + c)/rail_units
  if index = 0
    let centre_a = ideal
    let centre_b = ideal
    let span = 0.032
    let steps = 6
  else
    let source = 32
    if h = 1
      let source = c
    end
    let centre_a = ideal + shift_a[source]
    let centre_b = ideal + shift_b[source]
    let span = 0.004
    let steps = 3
  end
  let searching = 1
  while searching > 0
    let low = centre_a - span
    let high = centre_a + span
    let low_b = centre_b - span
    let high_b = centre_b + span
    let step = 0
    while step < steps
      let middle = (low + high)/2
      let middle_b = (low_b + high_b)/2
      alter vvin dc = $&middle
      alter vvinb dc = $&middle_b
      tran 1u 20.5u
      let trials = trials + 1
      let last = length(time) - 1
      let read_at = time[last]

      * count a trial in which either slot's latch never resolved
      meas tran done_before find v(xdut.done) at=$&before_strobe
      let done_after = v(xdut.done)[last]
      meas tran write_a max v(xdut.writea) from=$&before_strobe to=$&read_at
      meas tran write_b max v(xdut.writeb) from=$&before_strobe to=$&read_at
      if done_before > half | done_after < half | write_a < half | write_b < half
        let unresolved = unresolved + 1
        echo "trip: code $&c, HYS $&h, rails $&middle and $&middle_b V, DONE did not rise in both slots"
      end
      let dec_a = v(deca)[last]
      let dec_b = v(decb)[last]

      if dec_a > half
        let high = middle
      else
        let low = middle
      end
      if dec_b > half
        let high_b = middle_b
      else
        let low_b = middle_b
      end
      destroy all
      let step = step + 1
    end

    * search again over the full span if a short search ended at an edge
    let edge_a = (low eq centre_a - span) or (high eq centre_a + span)
    let edge_b = (low_b eq centre_b - span) or (high_b eq centre_b + span)
    let searching = 0
    if (span < 0.032) & ((edge_a + edge_b) > 0)
      echo "trip: code $&c, HYS $&h, the short search ended at an edge, searching the full span"
      let centre_a = ideal
      let centre_b = ideal
      let span = 0.032
      let steps = 6
      let searching = 1
    end
  end
  let trip = (low + high)/2
  let trip_b = (low_b + high_b)/2
  echo "trip: code $&c, HYS $&h, channel A $&trip V, channel B $&trip_b V against $&ideal V"
  if h = 0
    let shift_a[c] = trip - ideal
    let shift_b[c] = trip_b - ideal
    let rising_a[c] = trip
    let rising_b[c] = trip_b
    let trip_error_mv = abs(trip - ideal)*1000
    if abs(trip_b - ideal) > abs(trip - ideal)
      let trip_error_mv = abs(trip_b - ideal)*1000
    end
    print trip_error_mv
  else
    let hysteresis_mv = (rising_a[c] - trip)*1000
    print hysteresis_mv
    let hysteresis_mv = (rising_b[c] - trip_b)*1000
    print hysteresis_mv
  end
  let index = index + 1
end

* report the trials and the unresolved ones
let unresolved_trials = unresolved
print trials unresolved_trials
.endc
