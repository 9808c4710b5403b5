seventh-rail decision time at 1 mV on the analog top, both channels about their own trip points
.include ../netlist/seventh_rail_analog.sp
.include sources.sp
.include fine_steps.sp
.include ../netlist/array_units.sp

* Code 63 puts the rail at 1.4 V, where the first cut tripped furthest from the ideal point
* (1.22 mV at TOP at ff_hot), so the 1 mV steps must be centred on the trip points found here.
.param code=63 codeb=63 rail=1.4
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
Vvinb vinb_source 0 {rail}
Rvinb vinb_source VINB 10k

xdut VIN VREF CLK RUN HYS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DECA TICK
+ VINB RUNB HYSB CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 DECB VDD 0 seventh_rail_analog

* next stage: the controller's flops
xdeca_load TICK DECA VDD 0 0 VDD VDD deca_q sky130_fd_sc_hd__dfrtp_1
xdecb_load TICK DECB VDD 0 0 VDD VDD decb_q sky130_fd_sc_hd__dfrtp_1

* Force time steps of 0.2 ns or less through both strobes of a timed conversion. With longer
* steps the gear integrator damps the latch regeneration and slows the decision.
Vtick tick_a 0 pulse(0 1m {clock_delay+period/2} 0.2n 0.2n 0.2n 0.8n 250)
Rtick tick_a 0 1meg
Vtickb tick_b 0 pulse(0 1m {clock_delay+period/2} 0.2n 0.2n 0.2n 0.8n 250)
Rtickb tick_b 0 1meg

* arm the end of a trial once strobe A has passed
Varm arm 0 pwl(0 0 {clock_delay+period/2+100n} 0 {clock_delay+period/2+100n+edge} 1)
Rarm arm 0 1meg

.control
set num_threads=1
save v(deca) v(decb) v(xdut.phc) v(xdut.done) v(xdut.top) v(xdut.refp) v(xdut.topb) v(xdut.refpb)
+ v(tick) v(arm)
let ideal = vref * (offset_units + hysteresis_units + code) / rail_units
let before_strobe = strobe_at - 10n
let half = vdd / 2
let no_tick = 1
let dv_low = 0
let dv_high = 0
let dv_low_b = 0
let dv_high_b = 0
let strobe_b = 0
let strobe_b_from = strobe_at + 50n

* stop each trial at TICK, after both decisions are latched
stop when v(tick) > $&half when v(arm) > 0.5

* move the fine steps past the end of the untimed conversions
alter @vtick[pulse] = [ 0 1m $&no_tick 0.2n 0.2n 0.2n 0.8n 250 ]
alter @vtickb[pulse] = [ 0 1m $&no_tick 0.2n 0.2n 0.2n 0.8n 250 ]

* measure the gain from each rail to its plates, 10 mV either side of the ideal point
let level = ideal - 0.01
alter vvin dc = level
alter vvinb dc = level
tran 1u 20.5u
meas tran top_low_rail find v(xdut.top) at=$&before_strobe
meas tran refp_low_rail find v(xdut.refp) at=$&before_strobe
meas tran topb_low_rail find v(xdut.topb) at=$&before_strobe
meas tran refpb_low_rail find v(xdut.refpb) at=$&before_strobe
let dv_low = top_low_rail - refp_low_rail
let dv_low_b = topb_low_rail - refpb_low_rail
destroy all
let level = ideal + 0.01
alter vvin dc = level
alter vvinb dc = level
tran 1u 20.5u
meas tran top_high_rail find v(xdut.top) at=$&before_strobe
meas tran refp_high_rail find v(xdut.refp) at=$&before_strobe
meas tran topb_high_rail find v(xdut.topb) at=$&before_strobe
meas tran refpb_high_rail find v(xdut.refpb) at=$&before_strobe
meas tran strobe_b_at when v(xdut.phc)=$&half rise=1 td=$&strobe_b_from
let strobe_b = strobe_b_at
let dv_high = top_high_rail - refp_high_rail
let dv_high_b = topb_high_rail - refpb_high_rail
destroy all
let gain = (dv_high - dv_low) / 0.02
let gain_b = (dv_high_b - dv_low_b) / 0.02
let zero = ideal - 0.01 - dv_low / gain
let zero_b = ideal - 0.01 - dv_low_b / gain_b
echo "decision: gain $&gain and $&gain_b from the rails to TOP - REFP and TOPB - REFPB"
echo "decision: TOP crosses REFP at $&zero V, TOPB crosses REFPB at $&zero_b V, strobe B at $&strobe_b s"
print gain gain_b

* bisect both trip points on the two decisions within 1 mV at the plates of those crossings
let low = zero - abs(1m / gain)
let high = zero + abs(1m / gain)
let low_b = zero_b - abs(1m / gain_b)
let high_b = zero_b + abs(1m / gain_b)
let step = 0
while step < 4
  let middle = (low + high) / 2
  let middle_b = (low_b + high_b) / 2
  alter vvin dc = middle
  alter vvinb dc = middle_b
  tran 1u 20.5u
  let last = length(time) - 1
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
let trip = (low + high) / 2
let trip_b = (low_b + high_b) / 2
let trip_shift_mv = 1000 * (trip - ideal)
echo "decision: code $&code trips at $&trip V on channel A and $&trip_b V on channel B against $&ideal V"
print trip_shift_mv
let trip_shift_mv = 1000 * (trip_b - ideal)
print trip_shift_mv

* decide with 1 mV above and 1 mV below each trip point, DEC low while the plate is above its reference
alter @vtick[pulse] = [ 0 1m $&strobe_at 0.2n 0.2n 0.2n 0.8n 250 ]
let fine_b = strobe_b - 2n
alter @vtickb[pulse] = [ 0 1m $&fine_b 0.2n 0.2n 0.2n 0.8n 250 ]
foreach sign 1 -1
  let level = trip - $sign * 1m / abs(gain)
  let level_b = trip_b - $sign * 1m / abs(gain_b)
  alter vvin dc = level
  alter vvinb dc = level_b
  tran 1u 20.5u
  let last = length(time) - 1
  meas tran top_strobe find v(xdut.top) at=$&before_strobe
  meas tran refp_strobe find v(xdut.refp) at=$&before_strobe
  meas tran topb_strobe find v(xdut.topb) at=$&before_strobe
  meas tran refpb_strobe find v(xdut.refpb) at=$&before_strobe
  meas tran decide trig v(xdut.phc) val=$&half rise=1 targ v(xdut.done) val=$&half rise=1
  meas tran decide_b trig v(xdut.phc) val=$&half rise=2 targ v(xdut.done) val=$&half rise=2
  let dec_a = v(deca)[last]
  let dec_b = v(decb)[last]
  let dv_top_mv = 1000 * (top_strobe - refp_strobe)
  let t_decide_ns = decide * 1e9
  echo "decision: channel A, TOP $sign mV about the trip point, DECA $&dec_a V"
  print dv_top_mv t_decide_ns
  let dv_top_mv = 1000 * (topb_strobe - refpb_strobe)
  let t_decide_ns = decide_b * 1e9
  echo "decision: channel B, TOPB $sign mV about the trip point, decision $&dec_b V"
  print dv_top_mv t_decide_ns
  destroy all
end
.endc
.end
