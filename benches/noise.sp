seventh-rail comparator noise referred to the rail of each channel
.include comparator_harness.sp
.include ../netlist/core.sp
.include ../netlist/input_select.sp
.include ../netlist/array_units.sp

* Name the sparse solver, because ngspice runs no .noise under KLU.
.option sparse method=gear

* This is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. The noise at the preamp
* inputs is referred to each rail by the gain that the extracted cores give
* in two conversions of the same run.

* reset the plates, then step TOP by 1 mV and strobe
VPHR phrs 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
VPHC phcs 0 pulse(0 {vdd} 2u 2n 2n 1u 4u)

* drive the bottom plates
* They have no source resistance here, so the noise on TOP is the sampled
* charge over C_total. A source resistance would add wideband noise on the
* wire capacitance of TOP that no sample keeps.
VIN bottom 0 pwl(0 0 1u 0 1.005u 1m)
VBOTTOMREF bottomref 0 0

* hold a second preamp in the middle of its integration
* The inductors set the output bias at DC and are open above a few kHz, so
* the output noise integrates on the output capacitance as in a strobe.
VINT intop 0 {vref} ac 1
VINR inref 0 {vref}
VMID middle 0 {vdd-0.3}
LOUTP middle outpmid 1k
LOUTN middle outnmid 1k
XPREMID intop inref vdd outpmid outnmid vdd 0 preamp
XARMMID outpmid outnmid vdd vddb 0 decmid decmid_channel_b donemid vdd 0 strongarm
XLOADDECMID decmid 0 0 vddb vddb decbmid sky130_fd_sc_hd__inv_1
XLOADDONEMID donemid 0 0 vddb vddb donebmid sky130_fd_sc_hd__inv_1

* Force time steps of 0.2 ns or less through the strobe. With longer steps
* the gear integrator damps the latch regeneration and leaves it metastable.
* The fine steps last 60 ns, over twice the window at ss_cold, because every
* step also solves both extracted cores.
VTICK tick 0 PULSE(0 1m 2u 0.2n 0.2n 0.2n 0.8n 60)
RTICK tick 0 1meg

* Gain from each rail to the preamp inputs, on both extracted cores and the input selector. Two
* conversions run in the integration window's transient, each rail 10 mV below and then 10 mV
* above the threshold of code 32. Channel A is read at the end of its transfer, with the preamp
* on TOP and REFP through SELA, and channel B after IRST and SELB have moved the preamp to it.
* The cores have a reference of their own, so their switches add no noise to the comparator's.
.param gain_low={vref*(offset_units+hysteresis_units+32)/rail_units-0.01}
.param gain_high={gain_low+0.02}
.param transfer_one=0.4u sample_two=1u transfer_two=1.4u select_delay=0.3u gap=3n
.csparam gain_step={gain_high-gain_low}
.csparam read_plates_one={transfer_one+select_delay-10n}
.csparam read_plates_two={transfer_two+select_delay-10n}
.csparam read_inputs_one={sample_two-10n}
.csparam read_inputs_two={transfer_two+select_delay+280n}

* reference and rails
Vgain_ref gain_ref_source 0 {vref}
Rgain_ref gain_ref_source gain_vref 1k
Cgain_ref gain_vref 0 20p
Vgain_rail gain_rail_source 0 pwl(0 {gain_low} {sample_two} {gain_low} {sample_two+edge} {gain_high})
Rgain_rail gain_rail_source gain_rail 10k
Vgain_rail_b gain_rail_b_source 0 pwl(0 {gain_low} {sample_two} {gain_low} {sample_two+edge} {gain_high})
Rgain_rail_b gain_rail_b_source gain_rail_b 10k

* phases of two conversions, through 1 kohm
Vgain_ph1 gain_ph1_source 0 pwl(0 {vdd} {transfer_one} {vdd} {transfer_one+edge} 0
+ {sample_two+edge+gap} 0 {sample_two+2*edge+gap} {vdd} {transfer_two} {vdd} {transfer_two+edge} 0)
Rgain_ph1 gain_ph1_source gain_ph1 1k
Vgain_ph2 gain_ph2_source 0 pwl(0 0 {transfer_one+edge+gap} 0 {transfer_one+2*edge+gap} {vdd}
+ {sample_two} {vdd} {sample_two+edge} 0 {transfer_two+edge+gap} 0 {transfer_two+2*edge+gap} {vdd})
Rgain_ph2 gain_ph2_source gain_ph2 1k
Vgain_sela gain_sela_source 0 pwl(0 {vdd} {transfer_one+select_delay} {vdd} {transfer_one+select_delay+edge} 0
+ {sample_two+edge+gap} 0 {sample_two+2*edge+gap} {vdd} {transfer_two+select_delay} {vdd}
+ {transfer_two+select_delay+edge} 0)
Rgain_sela gain_sela_source gain_sela 1k
Vgain_irst gain_irst_source 0 pwl(0 0 {transfer_one+select_delay+10n} 0 {transfer_one+select_delay+10n+edge} {vdd}
+ {transfer_one+select_delay+30n} {vdd} {transfer_one+select_delay+30n+edge} 0
+ {transfer_two+select_delay+10n} 0 {transfer_two+select_delay+10n+edge} {vdd}
+ {transfer_two+select_delay+30n} {vdd} {transfer_two+select_delay+30n+edge} 0)
Rgain_irst gain_irst_source gain_irst 1k
Vgain_selb gain_selb_source 0 pwl(0 0 {transfer_one+select_delay+40n} 0 {transfer_one+select_delay+40n+edge} {vdd}
+ {sample_two-edge-gap} {vdd} {sample_two-gap} 0
+ {transfer_two+select_delay+40n} 0 {transfer_two+select_delay+40n+edge} {vdd})
Rgain_selb gain_selb_source gain_selb 1k
Rgain_hys gain_hys 0 1k
Rgain_phc gain_phc 0 1k

* both cores on code 32, the selector, and the preamp in reset
xgain_core gain_rail gain_vref gain_top gain_refp gain_ph1 gain_ph2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 gain_hys
+ vdd 0 core
xgain_coreb gain_rail_b gain_vref gain_topb gain_refpb gain_ph1 gain_ph2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ gain_hys vdd 0 core
xgain_select gain_top gain_refp gain_topb gain_refpb gain_inp gain_inn gain_sela gain_selb gain_irst gain_vref
+ vdd 0 input_select
xgain_preamp gain_inp gain_inn gain_phc gain_outp gain_outn vdd 0 preamp
Cgain_top gain_top 0 3f
Cgain_refp gain_refp 0 3f
Cgain_topb gain_topb 0 3f
Cgain_refpb gain_refpb 0 3f
Cgain_inp gain_inp 0 1f
Cgain_inn gain_inn 0 1f

.control
set num_threads=1
* measure the integration time, from the strobe until the latch conducts
* Short the bias inductors first, because they slow the transient fifty times.
alter loutp 1n
alter loutn 1n
save v(phc) v(xarm.latch_left) v(xarm.latch_right) v(vdd) v(gain_top) v(gain_refp) v(gain_topb) v(gain_refpb)
+ v(gain_inp) v(gain_inn)
tran 1n 2.1u 0 0.1u
let half = v(vdd)[0] / 2
let start = v(vdd)[0] / 10
let latch = v(xarm.latch_left) + v(xarm.latch_right)
meas tran window trig v(phc) val=$&half rise=1 targ latch val=$&start rise=1
set window = $&window
let window_ns = window * 1e9
echo "integration_ns = $&window_ns"

* read both conversions of each channel
meas tran top_one find v(gain_top) at=$&read_plates_one
meas tran refp_one find v(gain_refp) at=$&read_plates_one
meas tran top_two find v(gain_top) at=$&read_plates_two
meas tran refp_two find v(gain_refp) at=$&read_plates_two
meas tran topb_one find v(gain_topb) at=$&read_plates_one
meas tran refpb_one find v(gain_refpb) at=$&read_plates_one
meas tran topb_two find v(gain_topb) at=$&read_plates_two
meas tran refpb_two find v(gain_refpb) at=$&read_plates_two
meas tran inp_one find v(gain_inp) at=$&read_inputs_one
meas tran inn_one find v(gain_inn) at=$&read_inputs_one
meas tran inp_two find v(gain_inp) at=$&read_inputs_two
meas tran inn_two find v(gain_inn) at=$&read_inputs_two

* take each gain as the step over the 20 mV rail step
let rail_gain = abs((top_two - refp_two) - (top_one - refp_one)) / gain_step
let rail_gain_b = abs((inp_two - inn_two) - (inp_one - inn_one)) / gain_step
let plates_gain_b = abs((topb_two - refpb_two) - (topb_one - refpb_one)) / gain_step
let attenuation_b = rail_gain_b / plates_gain_b
print rail_gain rail_gain_b attenuation_b
alter loutp 1k
alter loutn 1k
save all

* sample the plate noise with the reset switches closed, referred to the reference source
alter @vref[acmag] = 1
noise v(top,refp) vref dec 20 1 100g
let plates = onoise_total
echo "plate noise $&plates V rms at TOP"

* weight the preamp density by the integration window
noise v(outpmid,outnmid) vint dec 20 1 100g
setplot noise3
let x = pi * frequency * $window
let weight = (sin(x) / x) ^ 2
let density = inoise_spectrum ^ 2 * weight
let integral = integ(real(density))
let preamp = sqrt(integral[length(integral) - 1])
echo "preamp noise $&preamp V rms at TOP"

* add the noise at the preamp inputs of each channel
* Channel B's plate noise reaches the preamp attenuated, and the charge that IRST leaves on the
* preamp inputs adds plate noise times attenuation_b * (1 - attenuation_b) in power, with the
* harness's plates standing in for core B's. Both together give plate noise squared times attenuation_b.
let top_mv = sqrt(noise2.plates ^ 2 + preamp ^ 2) * 1000
let top_b_mv = sqrt(noise2.plates ^ 2 * tran1.attenuation_b + preamp ^ 2) * 1000
echo "noise_top_mvrms = $&top_mv"
echo "noise_top_b_mvrms = $&top_b_mv"

* refer each to its rail and report the worse
let rail_mv = top_mv / tran1.rail_gain
let rail_b_mv = top_b_mv / tran1.rail_gain_b
let worse_mv = max(rail_mv, rail_b_mv)
echo "noise_rail_a_mvrms = $&rail_mv"
echo "noise_rail_b_mvrms = $&rail_b_mv"
echo "noise_rail_mvrms = $&worse_mv"
.endc
.end
