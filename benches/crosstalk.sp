seventh-rail crosstalk between the two channels
.include ../netlist/seventh_rail_analog.sp
.include sources.sp
.include fine_steps.sp
.include ../netlist/array_units.sp

.param rail=1.1 railb=1.1
.param clock_delay=2u
.csparam vdd={vdd}
.csparam vref={vref}
.csparam strobe_at={clock_delay+period/2}
.csparam rail_units={rail_units}
.csparam offset_units={offset_units}
.csparam hysteresis_units={hysteresis_units}

* supply
Vdd VDD 0 {vdd}

* RUN, RUNB and both HYS as the controller would drive them
Vrun run_source 0 pwl(0 0 {clock_delay+edge+2n} 0 {clock_delay+2*edge+2n} {vdd})
Rrun run_source RUN 1k
Rrunb run_source RUNB 1k
Vhys hys_source 0 0
Rhys hys_source HYS 1k
Rhysb hys_source HYSB 1k

* rails
Vvin vin_source 0 {rail}
Rvin vin_source VIN 10k
Vvinb vinb_source 0 {railb}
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
save v(xdut.inp) v(xdut.inn) v(xdut.phc) v(tick) v(arm)
let half = vdd/2
let before_a = strobe_at - 10n
stop when v(tick) > $&half when v(arm) > 0.5

* Each conversion holds one channel, the victim, at its ideal threshold and drives the other, the
* aggressor, to one extreme: 0.8 V with code 63 (its decision low) or 1.4 V with code 0 (high). The
* shift of the victim's trip point is the change of its plate difference at the preamp inputs just
* before its own strobe, referred to its rail by a gain measured 10 mV above the same threshold.
* Channel B decides after channel A in the same cycle, so every path from A to B is in one
* conversion. Channel A's inputs are reset with TOP through the whole sample phase after slot B.
let worst = 0
let dv_low = 0
let dv_high = 0
let dv_above = 0
foreach victim 0 1
  foreach code 0 63
    let ideal = vref*(offset_units + hysteresis_units + $code)/rail_units
    let k = 0
    foreach aggressor 0 1 2
      let a = $aggressor
      if a < 2
        let other_code = 63 - 63*a
        let other_rail = 0.8 + 0.6*a
        let level = ideal
      else
        let other_code = 0
        let other_rail = 1.4
        let level = ideal + 0.01
      end
      let victim_code = $code
      if $victim = 0
        let code_a = victim_code
        let code_b = other_code
        let rail_a = level
        let rail_b = other_rail
      else
        let code_a = other_code
        let code_b = victim_code
        let rail_a = other_rail
        let rail_b = level
      end
      alter vvin dc = $&rail_a
      alter vvinb dc = $&rail_b
      let bit_level = vdd*(floor(code_a/1) % 2)
      alter vcode0 dc = $&bit_level
      let bit_level = vdd*(floor(code_a/2) % 2)
      alter vcode1 dc = $&bit_level
      let bit_level = vdd*(floor(code_a/4) % 2)
      alter vcode2 dc = $&bit_level
      let bit_level = vdd*(floor(code_a/8) % 2)
      alter vcode3 dc = $&bit_level
      let bit_level = vdd*(floor(code_a/16) % 2)
      alter vcode4 dc = $&bit_level
      let bit_level = vdd*(floor(code_a/32) % 2)
      alter vcode5 dc = $&bit_level
      let bit_level = vdd*(floor(code_b/1) % 2)
      alter vcodeb0 dc = $&bit_level
      let bit_level = vdd*(floor(code_b/2) % 2)
      alter vcodeb1 dc = $&bit_level
      let bit_level = vdd*(floor(code_b/4) % 2)
      alter vcodeb2 dc = $&bit_level
      let bit_level = vdd*(floor(code_b/8) % 2)
      alter vcodeb3 dc = $&bit_level
      let bit_level = vdd*(floor(code_b/16) % 2)
      alter vcodeb4 dc = $&bit_level
      let bit_level = vdd*(floor(code_b/32) % 2)
      alter vcodeb5 dc = $&bit_level
      tran 1u 20.5u
      if $victim = 0
        meas tran inp_strobe find v(xdut.inp) at=$&before_a
        meas tran inn_strobe find v(xdut.inn) at=$&before_a
      else
        meas tran strobe_b when v(xdut.phc)=$&half rise=2
        let before_b = strobe_b - 10n
        meas tran inp_strobe find v(xdut.inp) at=$&before_b
        meas tran inn_strobe find v(xdut.inn) at=$&before_b
      end
      if a = 0
        let dv_low = inp_strobe - inn_strobe
      end
      if a = 1
        let dv_high = inp_strobe - inn_strobe
      end
      if a = 2
        let dv_above = inp_strobe - inn_strobe
      end
      destroy all
    end
    let gain = (dv_above - dv_high) / 0.01
    let shift_mv = 1000 * (dv_high - dv_low) / gain
    echo "crosstalk: victim channel $victim at code $code, plates $&dv_low and $&dv_high V for the two aggressor extremes, gain $&gain, shift $&shift_mv mV at the rail"
    if abs(shift_mv) > worst
      let worst = abs(shift_mv)
    end
  end
end
let crosstalk_mv = worst
print crosstalk_mv
.endc
.end
