* Comparator noise referred to the rail
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/preamp.sp
.include ../netlist/strongarm.sp
.param vdd=1.8
* Name the sparse solver, because ngspice runs no .noise under KLU.
.option sparse method=gear

* This is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. The top-plate gain of
* 0.288 refers the noise at TOP to the rail.

* supply the comparator, the bench drivers and the reference
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREFS vrefs 0 0.6 ac 1
RREF vrefs vref 1k
CREF vref 0 100p

* reset the plates, then step TOP by 1 mV and strobe
VPHR phrs 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
RPHR phrs phri 1k
XBUFR phri 0 0 vddb vddb phr sky130_fd_sc_hd__buf_2
VPHC phcs 0 PULSE(0 {vdd} 2u 2n 2n 1u 4u)
RPHC phcs phci 1k
XBUFC phci 0 0 vddb vddb phc sky130_fd_sc_hd__buf_2

* switch the plates to VREF
XSWT top phr vref 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWR refp phr vref 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make each plate C_total
XCTOP top bottom sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCREF refp 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
CwTOP top 0 40f
CwREFP refp 0 40f

* drive the bottom plates
* They have no source resistance here, so the noise on TOP is the sampled
* charge over C_total. A source resistance would add wideband noise on the
* wire capacitance of TOP that no sample keeps.
VIN bottom 0 PWL(0 0 1u 0 1.005u 1m)

* compare
XPRE top refp phc outp outn vdd 0 preamp
XARM outp outn phc dec done vdd 0 strongarm
XLOADDEC dec 0 0 vddb vddb decb sky130_fd_sc_hd__inv_1
XLOADDONE done 0 0 vddb vddb doneb sky130_fd_sc_hd__inv_1

* hold a second preamp in the middle of its integration
* The inductors set the output bias at DC and are open above a few kHz, so
* the output noise integrates on the output capacitance as in a strobe.
VINT intop 0 0.6 ac 1
VINR inref 0 0.6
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
* measure the integration time, from the strobe until the latch conducts
* Short the bias inductors first, because they slow the transient fifty times.
alter loutp 1n
alter loutn 1n
save v(phc) v(xarm.la) v(xarm.lb) v(vdd)
tran 1n 2.25u 0 0.1u
let half = v(vdd)[0] / 2
let start = v(vdd)[0] / 10
let latch = v(xarm.la) + v(xarm.lb)
meas tran window trig v(phc) val=$&half rise=1 targ latch val=$&start rise=1
set window = $&window
let window_ns = window * 1e9
echo "integration_ns = $&window_ns"
alter loutp 1k
alter loutn 1k
save all

* sample the plate noise with the reset switches closed
noise v(top,refp) vrefs dec 20 1 100g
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
