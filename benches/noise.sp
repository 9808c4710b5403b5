seventh-rail comparator noise referred to the rail
.include comparator_harness.sp

* Name the sparse solver, because ngspice runs no .noise under KLU.
.option sparse method=gear

* This is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. The top-plate gain of
* 0.288 refers the noise at TOP to the rail.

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
XARMMID outpmid outnmid vdd decmid donemid vdd 0 strongarm
XLOADDECMID decmid 0 0 vddb vddb decbmid sky130_fd_sc_hd__inv_1
XLOADDONEMID donemid 0 0 vddb vddb donebmid sky130_fd_sc_hd__inv_1

* Force time steps of 0.2 ns or less through the strobe. With longer steps
* the gear integrator damps the latch regeneration and leaves it metastable.
VTICK tick 0 PULSE(0 1m 2u 0.2n 0.2n 0.2n 0.8n 250)
RTICK tick 0 1meg

.control
set num_threads=1
* measure the integration time, from the strobe until the latch conducts
* Short the bias inductors first, because they slow the transient fifty times.
alter loutp 1n
alter loutn 1n
save v(phc) v(xarm.latch_left) v(xarm.latch_right) v(vdd)
tran 1n 2.25u 0 0.1u
let half = v(vdd)[0] / 2
let start = v(vdd)[0] / 10
let latch = v(xarm.latch_left) + v(xarm.latch_right)
meas tran window trig v(phc) val=$&half rise=1 targ latch val=$&start rise=1
set window = $&window
let window_ns = window * 1e9
echo "integration_ns = $&window_ns"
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

* refer the sum to the rail
let top_mv = sqrt(noise2.plates ^ 2 + preamp ^ 2) * 1000
let rail_mv = top_mv / 0.288
echo "noise_top_mvrms = $&top_mv"
echo "noise_rail_mvrms = $&rail_mv"
.endc
.end
