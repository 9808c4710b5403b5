* StrongARM latch with SR output latch
.subckt strongarm OUTP OUTN PHC WRITEA WRITEB DECA DECB DONE VDD VSS
* Every pfet that is off at rest has l = 0.25 um or more, because pfet_01v8 at l = 0.15 um leaks heavily.

* invert the strobe
* The inverter drives about 6 fF of tail and clear gates.
xstrobe_inverter_n strobe_bar PHC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstrobe_inverter_p strobe_bar PHC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steer the tail current by the preamp outputs
xtail_switch tail strobe_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput_left input_left OUTP tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 keeps the latch offset near 0.25 mV at TOP, gate is most of the preamp load
xinput_right input_right OUTN tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerate
* The cross-coupled pairs are l = 0.3 um for matching and narrow for speed and energy.
xlatch_cross_p_left latch_left latch_right input_left VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_cross_p_right latch_right latch_left input_right VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_cross_n_left latch_left latch_right VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_cross_n_right latch_right latch_left VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clear the latch while PHC is low
xclear_input_left input_left strobe_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclear_input_right input_right strobe_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclear_latch_left latch_left strobe_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclear_latch_right latch_right strobe_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffer each side with a high threshold
* A strong pull-up and a weak pull-down put the threshold above the common-mode rise of both latch sides.
xbuffer_p_left latch_left_bar latch_left VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbuffer_n_left latch_left_bar latch_left VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_p_right latch_right_bar latch_right VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbuffer_n_right latch_right_bar latch_right VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the decision between strobes
xset_p_input state latch_left_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_p_feedback state state_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_n_input state latch_left_bar set_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_n_feedback set_stack state_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_p_input state_bar latch_right_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_p_feedback state_bar state VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n_input state_bar latch_right_bar reset_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n_feedback reset_stack state VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the decision
* It drives the two channel latches, the agreement gate and wiring.
xdecision_driver_p decision state_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecision_driver_n decision state_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* check that the decision agrees with the resolved side
* DONE waits for this agreement, so the decision is already valid when DONE rises.
* Series pfets here and in the DONE gate are twice the single width.
xagree_left_p_state agree_left_stack state_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xagree_left_p_latch agree_left latch_left_bar agree_left_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xagree_left_n_state agree_left state_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xagree_left_n_latch agree_left latch_left_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xagree_right_p_decision agree_right_stack decision VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xagree_right_p_latch agree_right latch_right_bar agree_right_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xagree_right_n_decision agree_right decision VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xagree_right_n_latch agree_right latch_right_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* raise DONE on agreement
xdone_gate_p_left done_gate_stack agree_left VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdone_gate_p_right done_bar agree_right done_gate_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdone_gate_n_left done_bar agree_left VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone_gate_n_right done_bar agree_right VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone_driver_p DONE done_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the phase generator input and wiring
xdone_driver_n DONE done_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* keep each channel's decision
* The phase generator opens WRITEA or WRITEB only while DONE is high in that channel's slot,
* so each output changes once a cycle and holds until its channel's next decision.
xchannel_a_latch decision WRITEA VSS VSS VDD VDD DECA sky130_fd_sc_hd__dlxtp_1
xchannel_b_latch decision WRITEB VSS VSS VDD VDD DECB sky130_fd_sc_hd__dlxtp_1

* wire load estimates
cinput_left_wire input_left VSS 1f
cinput_right_wire input_right VSS 1f
clatch_left_wire latch_left VSS 1f
clatch_right_wire latch_right VSS 1f
cdecision_wire decision VSS 2f
cdone_wire DONE VSS 2f
.ends strongarm
