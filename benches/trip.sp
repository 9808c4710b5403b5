seventh-rail trip points by bisection, one conversion a trial
.include ../netlist/seventh_rail_analog.sp
.include sources.sp
.include ../netlist/array_units.sp

.param hys=0 rail=1.1
.param clock_delay=2u
.csparam vdd={vdd}
.csparam vref={vref}
.csparam strobe_at={clock_delay+period/2}
.csparam rail_units={rail_units}
.csparam offset_units={offset_units}
.csparam hysteresis_units={hysteresis_units}

* supply
Vdd VDD 0 {vdd}

* RUN and HYS as the controller would drive them
Vrun run_source 0 pwl(0 0 1u 0 {1u+edge} {vdd})
Rrun run_source RUN 1k
Vhys hys_source 0 {vdd*hys}
Rhys hys_source HYS 1k

* rail
Vvin vin_source 0 {rail}
Rvin vin_source VIN 10k

xdut VIN VREF CLK RUN HYS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC TICK VDD 0 seventh_rail_analog

* next stage: the controller's flops
xdec_load TICK DEC VDD 0 0 VDD VDD dec_q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(dec) v(xdut.done) v(xdut.xcore.brail) v(xdut.xcore.boff) v(xdut.top)

* bisect each threshold, rising (HYS low) at codes 0, 32 and 63, release (HYS high) at 0 and 32
* The 32 mV span is wider than the 25 mV limit, so a threshold outside it still reads as a miss.
let span = 0.032
let read_at = 20u
let before_strobe = strobe_at - 10n
let unresolved = 0
let brail_low = 10
let boff_low = 10
let top_low = 10
foreach code 0 32 63
  foreach hys 0 1
    let c = $code
    let h = $hys
    if h = 0 | c < 63
      alterparam code = $code
      alterparam hys = $hys
      reset
      let ideal = vref*(offset_units + hysteresis_units*(1 - h) + c)/rail_units
      let low = ideal - span
      let high = ideal + span
      let step = 0
      while step < 7
        let middle = (low + high)/2
        alter vvin dc = $&middle
        tran 1u 20.5u
        meas tran dec find v(dec) at=$&read_at

        * count a trial whose latch never resolved, DONE low before the strobe and high at the read
        meas tran done_before find v(xdut.done) at=$&before_strobe
        meas tran done_after find v(xdut.done) at=$&read_at
        if done_before > vdd/2 | done_after < vdd/2
          let unresolved = unresolved + 1
          echo "trip: code $code, HYS $hys, rail $&middle V, DONE did not rise after the strobe"
        end

        * keep the lowest rail and offset bank plates and TOP
        meas tran brail_min min v(xdut.xcore.brail)
        meas tran boff_min min v(xdut.xcore.boff)
        meas tran top_min min v(xdut.top)
        if brail_min < brail_low
          let brail_low = brail_min
        end
        if boff_min < boff_low
          let boff_low = boff_min
        end
        if top_min < top_low
          let top_low = top_min
        end

        if dec > vdd/2
          let high = middle
        else
          let low = middle
        end
        destroy all
        let step = step + 1
      end
      let trip = (low + high)/2
      echo "trip: code $code, HYS $hys, $&trip V against $&ideal V"
      if h = 0
        let rising = trip
        let trip_error_mv = abs(trip - ideal)*1000
        print trip_error_mv
      else
        let hysteresis_mv = (rising - trip)*1000
        print hysteresis_mv
      end
    end
  end
end

* report the unresolved trials and the lowest plates
let unresolved_trials = unresolved
let brail_low_v = brail_low
let boff_low_v = boff_low
let top_low_v = top_low
print unresolved_trials brail_low_v boff_low_v top_low_v
.endc
