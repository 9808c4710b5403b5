* Dynamic integrating preamplifier
.subckt preamp TOP REFP PHC OUTP OUTN VDD VSS

* compare TOP with REFP
xinput_top OUTN TOP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um2 for 1.06 mV pair sigma, long channel keeps gm/Id near 20 at 0.6 V
xinput_refp OUTP REFP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switch the tail with PHC
xtail_switch tail PHC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 mV drop at the pair current

* precharge the outputs while PHC is low
* l = 0.25 um leaks far less than l = 0.15 um when off.
xprecharge_outp OUTP PHC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges OUTP in about 1 ns
xprecharge_outn OUTN PHC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
coutp_wire OUTP VSS 2f
coutn_wire OUTN VSS 2f
ctail_wire tail VSS 1f
.ends preamp
