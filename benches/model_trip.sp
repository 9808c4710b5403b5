seventh-rail trip points of both channels near the model's prediction, one conversion a trial
.include ../netlist/seventh_rail_analog.sp
.include sources.sp
.include fine_steps.sp

.param rail=1.1 clock_delay=2u
.csparam vdd={vdd}
.csparam strobe_at={clock_delay+period/2}
.csparam energy_from={clock_delay-100n}

* supply
Vdd VDD 0 {vdd}

* RUN and RUNB as the controller raises them, just after a rising CLK edge
* A RUN edge while CLK is low would add a strobe to every trial.
Vrun run_source 0 pwl(0 0 {clock_delay+2n} 0 {clock_delay+2n+edge} {vdd})
Rrun run_source RUN 1k
Vrunb runb_source 0 pwl(0 0 {clock_delay+2n} 0 {clock_delay+2n+edge} {vdd})
Rrunb runb_source RUNB 1k
Rhys 0 HYS 1k
Rhysb 0 HYSB 1k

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

.control
set num_threads=1
save v(deca) v(decb) v(xdut.done) v(xdut.phc) v(xdut.writea) v(xdut.writeb) v(xdut.top) v(xdut.refp)
+ v(xdut.topb) v(xdut.refpb) v(xdut.inp) v(xdut.inn) i(vdd)

* searches, set by the model bench: both channels are bisected in the same trials
let search_count = 1
let search_codes = vector(8)
let search_codes_b = vector(8)
let search_centres = vector(8)
let search_centres_b = vector(8)
let search_spans = vector(8)
let search_steps = vector(8)
let search_shifted = vector(8)
let search_codes[0] = 32
let search_codes_b[0] = 32
let search_centres[0] = 1.1048
let search_centres_b[0] = 1.1048
let search_spans[0] = 0.006
let search_steps[0] = 4
let search_shifted[0] = 0
let energy_trial = 1

let half = vdd / 2
let read_at = 20u
let before_strobe = strobe_at - 10n
let unresolved = 0
let shift = 0
let shift_b = 0
let trial = 0
let index = 0
while index < search_count
  let code = search_codes[index]
  let code_b = search_codes_b[index]

  * set both channels' codes
  let bit_level = vdd * (floor(code / 1) % 2)
  alter vcode0 dc = bit_level
  let bit_level = vdd * (floor(code / 2) % 2)
  alter vcode1 dc = bit_level
  let bit_level = vdd * (floor(code / 4) % 2)
  alter vcode2 dc = bit_level
  let bit_level = vdd * (floor(code / 8) % 2)
  alter vcode3 dc = bit_level
  let bit_level = vdd * (floor(code / 16) % 2)
  alter vcode4 dc = bit_level
  let bit_level = vdd * (floor(code / 32) % 2)
  alter vcode5 dc = bit_level
  let bit_level = vdd * (floor(code_b / 1) % 2)
  alter vcodeb0 dc = bit_level
  let bit_level = vdd * (floor(code_b / 2) % 2)
  alter vcodeb1 dc = bit_level
  let bit_level = vdd * (floor(code_b / 4) % 2)
  alter vcodeb2 dc = bit_level
  let bit_level = vdd * (floor(code_b / 8) % 2)
  alter vcodeb3 dc = bit_level
  let bit_level = vdd * (floor(code_b / 16) % 2)
  alter vcodeb4 dc = bit_level
  let bit_level = vdd * (floor(code_b / 32) % 2)
  alter vcodeb5 dc = bit_level

  * Move a shifted search by the shift that search 0 found on its channel, which puts its centre
  * at the model's prediction with the comparator's offset term fitted.
  let centre = search_centres[index] + search_shifted[index] * shift
  let centre_b = search_centres_b[index] + search_shifted[index] * shift_b
  let low = centre - search_spans[index]
  let high = centre + search_spans[index]
  let low_b = centre_b - search_spans[index]
  let high_b = centre_b + search_spans[index]
  let step = 0
  while step < search_steps[index]
    let middle = (low + high) / 2
    let middle_b = (low_b + high_b) / 2
    alter vvin dc = $&middle
    alter vvinb dc = $&middle_b

    * convert once and read both decisions
    tran 1u 20.5u
    meas tran dec_a find v(deca) at=$&read_at
    meas tran dec_b find v(decb) at=$&read_at

    * check that DONE rose in both slots
    meas tran done_before find v(xdut.done) at=$&before_strobe
    meas tran done_after find v(xdut.done) at=$&read_at
    meas tran write_a max v(xdut.writea) from=$&before_strobe to=$&read_at
    meas tran write_b max v(xdut.writeb) from=$&before_strobe to=$&read_at
    if done_before > half | done_after < half | write_a < half | write_b < half
      let unresolved = unresolved + 1
      echo "model_trip: trial $&trial, codes $&code and $&code_b, rails $&middle and $&middle_b V, DONE did not rise in both slots"
    else
      * time each strobe from PHC to DONE, with the plates just before it
      meas tran strobe_a when v(xdut.phc)=$&half rise=1 td=$&before_strobe
      meas tran done_a when v(xdut.done)=$&half rise=1 td=$&before_strobe
      meas tran strobe_b when v(xdut.phc)=$&half rise=2 td=$&before_strobe
      meas tran done_b when v(xdut.done)=$&half rise=2 td=$&before_strobe
      let sense_a = strobe_a - 5n
      let sense_b = strobe_b - 5n
      meas tran top_a find v(xdut.top) at=$&sense_a
      meas tran refp_a find v(xdut.refp) at=$&sense_a
      meas tran topb_a find v(xdut.topb) at=$&sense_a
      meas tran refpb_a find v(xdut.refpb) at=$&sense_a
      meas tran inp_b find v(xdut.inp) at=$&sense_b
      meas tran inn_b find v(xdut.inn) at=$&sense_b
      meas tran supply_charge integ i(vdd) from=$&energy_from to=$&read_at
      let time_a = (done_a - strobe_a) * 1e9
      let time_b = (done_b - strobe_b) * 1e9
      let plates_a = (top_a - refp_a) * 1000
      let plates_b = (topb_a - refpb_a) * 1000
      let inputs_b = (inp_b - inn_b) * 1000
      let energy = -vdd * supply_charge * 1e12
      echo "model_trip: trial $&trial, codes $&code and $&code_b, rails $&middle and $&middle_b V, DECA $&dec_a DECB $&dec_b V, strobe A $&time_a ns at $&plates_a mV, strobe B $&time_b ns at $&inputs_b mV, TOPB - REFPB $&plates_b mV, energy $&energy pJ"
    end

    * halve both intervals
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
    let trial = trial + 1
    let step = step + 1
  end
  let trip = (low + high) / 2
  let trip_b = (low_b + high_b) / 2
  echo "model_trip: search $&index, channel A code $&code trips at $&trip V about $&centre V, channel B code $&code_b trips at $&trip_b V about $&centre_b V"
  if index = 0
    let shift = trip - search_centres[0]
    let shift_b = trip_b - search_centres_b[0]
  end
  let index = index + 1
end

* draw one conversion with RUNB low, which splits the energy between the channels
if energy_trial > 0
  alter @vrunb[pwl] = [ 0 0 1 0 ]
  tran 1u 20.5u
  meas tran write_a max v(xdut.writea) from=$&before_strobe to=$&read_at
  meas tran write_b max v(xdut.writeb) from=$&before_strobe to=$&read_at
  if write_a < half | write_b > half
    let unresolved = unresolved + 1
    echo "model_trip: channel A alone did not resolve in its own slot only"
  end
  meas tran supply_charge integ i(vdd) from=$&energy_from to=$&read_at
  let energy = -vdd * supply_charge * 1e12
  echo "model_trip: channel A alone, energy $&energy pJ"
  destroy all
end

* report the unresolved trials
let unresolved_trials = unresolved
print unresolved_trials
.endc
.end
