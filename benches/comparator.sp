* Comparator decision time at 1 mV
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/preamp.sp
.include ../netlist/strongarm.sp
.param vdd=1.8
* Use gear integration, because the trapezoidal rule rings on the latch regeneration.
.option method=gear

* supply the comparator, the bench drivers and the reference
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 1k
CREF vref 0 100p

* reset the plates after each decision and before each transfer
VPHR phrs 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0 16.2588u 0 16.2608u {vdd} 31.0176u {vdd} 31.0196u 0
+ 46.7764u 0 46.7784u {vdd} 61.5352u {vdd} 61.5372u 0)
RPHR phrs phri 1k
XBUFR phri 0 0 vddb vddb phr sky130_fd_sc_hd__buf_2

* strobe at 32.768 kHz
VPHC phcs 0 PULSE(0 {vdd} 15.2588u 2n 2n 15.2548u 30.5176u)
RPHC phcs phci 1k
XBUFC phci 0 0 vddb vddb phc sky130_fd_sc_hd__buf_2

* switch the plates to VREF
XSWT top phr vref 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWR refp phr vref 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make each plate C_total
XCTOP top bottom sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCREF refp bottomref sky130_fd_pr__cap_mim_m3_1 w=31 l=31
CwTOP top 0 40f
CwREFP refp 0 40f

* step the TOP plate by +1, -1 and +1 after each reset, scaled by the gain of EIN
VSHAPE shape 0 PWL(0 0 1u 0 1.005u 1 16.7588u 1 16.7638u 0 31.5176u 0 31.5226u -1 47.2764u -1 47.2814u 0
+ 62.0352u 0 62.0402u 1)
RSHAPE shape 0 1meg
EIN inputs 0 shape 0 1m
RIN inputs bottom 1k
RINREF 0 bottomref 1k

* compare
XPRE top refp phc outp outn vdd 0 preamp
XARM outp outn phc dec done vdd 0 strongarm

* load DEC and DONE with their next stage
XLOADDEC dec 0 0 vddb vddb decb sky130_fd_sc_hd__inv_1
XLOADDONE done 0 0 vddb vddb doneb sky130_fd_sc_hd__inv_1

* Force time steps of 0.2 ns or less through each strobe. With longer steps
* the gear integrator damps the latch regeneration and leaves it metastable.
VTICK1 tick1 0 PULSE(0 1m 15.2588u 0.2n 0.2n 0.2n 0.8n 250)
VTICK2 tick2 0 PULSE(0 1m 45.7764u 0.2n 0.2n 0.2n 0.8n 250)
VTICK3 tick3 0 PULSE(0 1m 76.2940u 0.2n 0.2n 0.2n 0.8n 250)
RTICK1 tick1 0 1meg
RTICK2 tick2 0 1meg
RTICK3 tick3 0 1meg

.control
save v(top) v(refp) v(phc) v(done) v(dec) v(vdd) i(vdd)

* calibrate the plate gain with 10 mV before the first strobe
alter @ein[gain]=10m
tran 1n 15.2u 0 1u
meas tran topcal find v(top) at=15.2u
meas tran refcal find v(refp) at=15.2u
let dvcal = topcal - refcal
let amplitude = 1m * 10m / dvcal
alter @ein[gain]=$&amplitude
echo "plate gain calibrated, step $&amplitude V"

* strobe with +1 mV, -1 mV and +1 mV at TOP
tran 1n 76.6u 0 1u
let half = v(vdd)[0] / 2
meas tran top2 find v(top) at=45.77u
meas tran ref2 find v(refp) at=45.77u
meas tran top3 find v(top) at=76.28u
meas tran ref3 find v(refp) at=76.28u
meas tran tminus trig v(phc) val=$&half rise=2 targ v(done) val=$&half rise=2
meas tran tplus trig v(phc) val=$&half rise=3 targ v(done) val=$&half rise=3
meas tran dec1 find v(dec) at=15.76u
meas tran dec2 find v(dec) at=46.28u
meas tran dec3 find v(dec) at=76.59u

* count DEC errors (DEC is low while TOP is above REFP)
let errors = (dec1 gt half) + (dec2 lt half) + (dec3 gt half)

* take the energy and the idle current over the second strobe and its reset
meas tran charge integ i(vdd) from=45.5u to=76.0u
meas tran ihold avg i(vdd) from=49u to=60.5u
meas tran ireset avg i(vdd) from=65u to=76u

* report
let plus_mv = (top3 - ref3) * 1000
let minus_mv = (top2 - ref2) * 1000
let plus_ns = tplus * 1e9
let minus_ns = tminus * 1e9
let energy = -charge * v(vdd)[0] * 1e12
let hold_na = -ihold * 1e9
let reset_na = -ireset * 1e9
echo "dv_top_mv = $&plus_mv"
echo "t_decide_ns = $&plus_ns"
echo "dv_top_mv = $&minus_mv"
echo "t_decide_ns = $&minus_ns"
echo "dec_errors = $&errors"
echo "energy_pj = $&energy"
echo "idd_hold_na = $&hold_na"
echo "idd_reset_na = $&reset_na"
.endc
.end
