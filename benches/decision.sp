seventh-rail decision time at 1 mV on the analog top, about its own trip point
.include ../netlist/seventh_rail_analog.sp
.include sources.sp
.include ../netlist/array_units.sp

* Code 63 puts the rail at 1.4 V, where the first cut trips furthest from the ideal point
* (1.22 mV at TOP at ff_hot), so the 1 mV steps must be centred on the trip point found here.
.param code=63 rail=1.4
.param clock_delay=2u
.csparam vdd={vdd}
.csparam vref={vref}
.csparam code={code}
.csparam strobe_at={clock_delay+period/2}
.csparam rail_units={rail_units}
.csparam offset_units={offset_units}
.csparam hysteresis_units={hysteresis_units}

* supply
Vdd VDD 0 {vdd}

* RUN and HYS as the controller would drive them
Vrun run_source 0 pwl(0 0 1u 0 {1u+edge} {vdd})
Rrun run_source RUN 1k
Vhys hys_source 0 0
Rhys hys_source HYS 1k

* rail
Vvin vin_source 0 {rail}
Rvin vin_source VIN 10k

xdut VIN VREF CLK RUN HYS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC TICK VDD 0 seventh_rail_analog

* next stage: the controller's flops
xdec_load TICK DEC VDD 0 0 VDD VDD dec_q sky130_fd_sc_hd__dfrtp_1

* Force time steps of 0.2 ns or less through the strobe of a timed conversion. With longer
* steps the gear integrator damps the latch regeneration and slows the decision.
Vtick tick 0 pulse(0 1m {clock_delay+period/2} 0.2n 0.2n 0.2n 0.8n 250)
Rtick tick 0 1meg

.control
set num_threads=1
save v(dec) v(xdut.phc) v(xdut.done) v(xdut.top) v(xdut.refp)
let ideal = vref * (offset_units + hysteresis_units + code) / rail_units
let before_strobe = strobe_at - 10n
let read_at = 20u
let stop = 20.5u
let half = vdd / 2
let dv_low = 0
let dv_high = 0
let no_tick = 1

* move the fine steps past the end of the untimed conversions
alter @vtick[pulse] = [ 0 1m $&no_tick 0.2n 0.2n 0.2n 0.8n 250 ]

* measure the gain from the rail to TOP minus REFP, 10 mV either side of the ideal point
let level = ideal - 0.01
alter vvin dc = level
tran 1u $&stop
meas tran top_low_rail find v(xdut.top) at=$&before_strobe
meas tran refp_low_rail find v(xdut.refp) at=$&before_strobe
let dv_low = top_low_rail - refp_low_rail
destroy all
let level = ideal + 0.01
alter vvin dc = level
tran 1u $&stop
meas tran top_high_rail find v(xdut.top) at=$&before_strobe
meas tran refp_high_rail find v(xdut.refp) at=$&before_strobe
let dv_high = top_high_rail - refp_high_rail
destroy all
let gain = (dv_high - dv_low) / 0.02
let zero = ideal - 0.01 - dv_low / gain
echo "decision: gain $&gain from the rail to TOP - REFP, TOP crosses REFP at $&zero V"
print gain

* bisect the trip point on DEC within 1 mV at TOP of that crossing
let low = zero - abs(1m / gain)
let high = zero + abs(1m / gain)
let step = 0
while step < 4
  let middle = (low + high) / 2
  alter vvin dc = middle
  tran 1u $&stop
  meas tran dec find v(dec) at=$&read_at
  if dec > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2
let trip_shift_mv = 1000 * (trip - ideal)
echo "decision: code $&code trips at $&trip V against $&ideal V"
print trip_shift_mv

* decide with TOP 1 mV above and 1 mV below the trip point, DEC low while TOP is above REFP
alter @vtick[pulse] = [ 0 1m $&strobe_at 0.2n 0.2n 0.2n 0.8n 250 ]
foreach sign 1 -1
  let level = trip - $sign * 1m / abs(gain)
  alter vvin dc = level
  tran 1u $&stop
  meas tran top_strobe find v(xdut.top) at=$&before_strobe
  meas tran refp_strobe find v(xdut.refp) at=$&before_strobe
  meas tran decide trig v(xdut.phc) val=$&half rise=1 targ v(xdut.done) val=$&half rise=1
  meas tran dec find v(dec) at=$&read_at
  let dv_top_mv = 1000 * (top_strobe - refp_strobe)
  let t_decide_ns = decide * 1e9
  echo "decision: TOP $sign mV about the trip point, DEC $&dec V"
  print dv_top_mv t_decide_ns
  destroy all
end
.endc
.end
