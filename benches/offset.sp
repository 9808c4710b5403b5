* Comparator input offset at TOP
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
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

* reset the plates
VPHR phrs 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
RPHR phrs phri 1k
XBUFR phri 0 0 vddb vddb phr sky130_fd_sc_hd__buf_2

* strobe half a 32.768 kHz period after the reset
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

* step the TOP plate after the reset, by the gain of EIN
VSHAPE shape 0 PWL(0 0 1u 0 1.005u 1)
RSHAPE shape 0 1meg
EIN inputs 0 shape 0 0
RIN inputs bottom 1k
RINREF 0 bottomref 1k

* compare
XPRE top refp phc outp outn vdd 0 preamp
XARM outp outn phc dec done vdd 0 strongarm

* load DEC and DONE with their next stage
XLOADDEC dec 0 0 vddb vddb decb sky130_fd_sc_hd__inv_1
XLOADDONE done 0 0 vddb vddb doneb sky130_fd_sc_hd__inv_1

* Force time steps of 0.2 ns or less through the strobe. With longer steps
* the gear integrator damps the latch regeneration and leaves it metastable.
VTICK tick 0 PULSE(0 1m 15.2588u 0.2n 0.2n 0.2n 0.8n 80)
RTICK tick 0 1meg

.control
save v(top) v(refp) v(dec) v(vdd)
let low = -10m
let high = 10m
let dvlow = -10m
let dvhigh = 10m
let step = 0

* bisect the step between -10 and +10 mV down to a 10 uV bracket
repeat 11
  let middle = (low + high) / 2
  alter @ein[gain]=$&middle
  tran 1n 15.46u 0 1u
  meas tran dectop find v(top) at=15.25u
  meas tran decref find v(refp) at=15.25u
  meas tran decision find v(dec) at=15.45u
  let half = v(vdd)[0] / 2
  let step = step + 1
  if decision gt half
    let low = middle
    let dvlow = dectop - decref
  else
    let high = middle
    let dvhigh = dectop - decref
  end
  echo "step $&step: input $&middle V, dec $&decision V"
  destroy all
end

* report TOP minus REFP at the strobe, midway across the last bracket
let offset = (dvlow + dvhigh) / 2 * 1000
echo "offset_mv = $&offset"
.endc
.end
