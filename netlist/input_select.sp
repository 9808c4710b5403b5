* Input selector
.subckt input_select TOP REFP TOPB REFPB INP INN SELA SELB IRST VREF VDD VSS
* connect channel A during the sample phase, its transfer and its strobe
xchannel_a_top INP SELA TOP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchannel_a_refp INN SELA REFP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* connect channel B for its strobe
xchannel_b_top INP SELB TOPB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchannel_b_refp INN SELB REFPB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset the preamp inputs between the two strobes
* Channel A leaves up to 0.33 V across the inputs, which IRST must clear to well under 0.1 mV
* within its pulse of 10 ns (ff, 1.98 V, -40 C, high R and C), so these switches are the widest.
xreset_inp INP IRST VREF VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_inn INN IRST VREF VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire load estimates
cinp_wire INP VSS 1f
cinn_wire INN VSS 1f
.ends input_select
