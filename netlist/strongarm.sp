* StrongARM latch with SR output latch
.subckt strongarm OUTP OUTN PHC DEC DONE VDD VSS

* invert the strobe
XPHCN PHCB PHC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives about 6 fF of tail and reset gates
XPHCP PHCB PHC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 6 fF of tail and reset gates

* steer the tail current by the preamp outputs
XTAIL SRC PHCB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on only while PHC is high, little drop at the latch current
XINA XA OUTP SRC VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 keeps the latch offset near 0.25 mV at TOP, gate is most of the preamp load
XINB XB OUTN SRC VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XINA

* regenerate
XCPA LA LB XA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.3 for matching, narrow for speed and energy
XCPB LB LA XB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XCPA
XCNA LA LB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.3 for matching, narrow for speed and energy
XCNB LB LA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XCNA

* clear the latch while PHC is low
XRXA XA PHCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, clears the node in a few ns
XRXB XB PHCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XRXA
XRLA LA PHCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, clears the node in a few ns
XRLB LB PHCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XRLA

* buffer LA and LB with a high threshold
XBAP LAN LA VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong pull-up puts the threshold above the common-mode rise of LA and LB
XBAN LAN LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down for the high threshold
XBBP LBN LB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XBAP
XBBN LBN LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XBAN

* hold DEC between strobes
XSAP Q LAN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the latch only holds
XSQP Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSAN Q LAN SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSQN SA QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRBP QB LBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRQP QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRBN QB LBN SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRQN SB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* drive DEC
XDECP DEC QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flip-flop D pin, the agreement gate and wiring
XDECN DEC QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a flip-flop D pin, the agreement gate and wiring

* check that DEC agrees with the resolved side
* DONE waits for this agreement, so DEC is already valid when DONE rises.
XAGAP1 AGA1 QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the single width
XAGAP2 AGREEA LAN AGA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the single width
XAGAN1 AGREEA QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XAGAN2 AGREEA LAN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XAGBP1 AGB1 DEC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the single width
XAGBP2 AGREEB LBN AGB1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the single width
XAGBN1 AGREEB DEC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XAGBN2 AGREEB LBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* raise DONE on agreement
XDNP1 DN1 AGREEA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the single width
XDNP2 DONEB AGREEB DN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the single width
XDNN1 DONEB AGREEA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDNN2 DONEB AGREEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDONEP DONE DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the phase generator input and wiring
XDONEN DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the phase generator input and wiring

* add the wire load estimate
CwXA XA VSS 1f
CwXB XB VSS 1f
CwLA LA VSS 1f
CwLB LB VSS 1f
CwDEC DEC VSS 2f
CwDONE DONE VSS 2f
.ends strongarm
