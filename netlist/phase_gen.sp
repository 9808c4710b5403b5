* Phase generator
.subckt phase_gen CLK RUN RUNB DONE PH1 PH2 PH1B PH2B PHC SELA IRST SELB WRITEA WRITEB TICK VDD VSS
* Every pfet is high-threshold, because standard pfets put the block at 87 nA at ff_hot with RUN low.

* gate CLK with RUN
* CLK drives the bottom nfet, so in power-down it only moves a node that sits at VSS.
xclock_gate_n_clock clock_gate_stack CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_gate_n_run gated_clock_bar RUN clock_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_gate_p_clock gated_clock_bar CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_gate_p_run gated_clock_bar RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_inverter_n gated_clock gated_clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_inverter_p gated_clock gated_clock_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the strobe
xstrobe_gate_n_run strobe_gate_stack RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_gate_n_allow strobe_gate_stack_upper strobe_allow strobe_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_gate_n_clock strobe_bar gated_clock_bar strobe_gate_stack_upper VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_gate_p_clock strobe_bar gated_clock_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_gate_p_run strobe_bar RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_gate_p_allow strobe_bar strobe_allow VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_driver_n PHC strobe_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets 20 fF of comparator in under 1 ns
xstrobe_driver_p PHC strobe_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt is weak

* request the sample phase after the last strobe of the cycle
xsample_gate_n_last sample_gate_stack_lower last_slot VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_gate_n_strobe sample_gate_stack PHC sample_gate_stack_lower VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_gate_n_done sample_request_bar DONE sample_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_gate_p_done sample_request_bar DONE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_gate_p_strobe sample_request_bar PHC VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_gate_p_last sample_request_bar last_slot VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detect the strobe low
* The nfet holds strobe_low down until PHC is below its threshold, and the weak pull-up
* raises it slowly, so PHC is fully low before PH1 starts to fall.
xstrobe_low_n strobe_low PHC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_low_p strobe_low_head PHC VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_low_pullup strobe_low VSS strobe_low_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up

* request the transfer phase
xtransfer_gate_n_strobe transfer_gate_stack strobe_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtransfer_gate_n_clock transfer_request_bar gated_clock transfer_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtransfer_gate_p_clock transfer_request_bar gated_clock VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtransfer_gate_p_strobe transfer_request_bar strobe_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the sample phase and TICK
xph1_gate_n_ph2 ph1_gate_stack ph2_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_gate_n_transfer ph1_bar transfer_request_bar ph1_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_gate_p_transfer ph1_bar transfer_request_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_gate_p_ph2 ph1_bar ph2_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_driver_n PH1 ph1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 35 fF of switch drivers in under 1 ns
xph1_driver_p PH1 ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt is weak
xtick_driver_n TICK ph1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four flop clock pins
xtick_driver_p TICK ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the transfer phase
* RUN low ends the transfer phase.
xph2_gate_n_ph1 ph2_gate_stack_lower ph1_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_gate_n_run ph2_gate_stack_upper RUN ph2_gate_stack_lower VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_gate_n_sample ph2_bar sample_request_bar ph2_gate_stack_upper VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_gate_p_sample ph2_bar sample_request_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_gate_p_run ph2_bar RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_gate_p_ph1 ph2_bar ph1_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_driver_n PH2 ph2_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 35 fF of switch drivers in under 1 ns
xph2_driver_p PH2 ph2_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt is weak

* detect each phase low
* The starved pull-ups set the non-overlap, so a phase rises only after the other has been low for 2.7 ns or more (ff, 1.98 V, -40 C).
* The PH2 detector also waits for PH2B. The PH1 detector watches PH1 alone, so that nothing else can
* pull down ph1_low, which only its pull-up holds through the second slot. PH1B follows PH1 through
* one gate.
* Each pull-up is two l = 3 um devices in series, which give more delay for their charge than one 6 um device,
* and a single l = 8 um hvt device hits a negative parameter in the model bin at ss.
xph1_low_n ph1_low PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_low_p ph1_low_head PH1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_low_pullup_upper ph1_low_mid VSS ph1_low_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xph1_low_pullup_lower ph1_low VSS ph1_low_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up

* hold each detector once the other phase has followed
* In the low half of CLK the transfer phase lasts through the whole second slot, up to 1 us at
* ss_cold, with PH2 held only by ph1_low on its starved pull-up. Each keeper turns on after the
* non-overlap has passed, so it sets no delay.
xph1_low_keeper ph1_low ph2_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_low_keeper ph2_low ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xph2_low_n ph2_low PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_low_n_channel_b ph2_low PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_low_p ph2_low_head PH2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_low_p_channel_b ph2_low_head_b PH2B ph2_low_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_low_pullup_upper ph2_low_mid VSS ph2_low_head_b VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xph2_low_pullup_lower ph2_low VSS ph2_low_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up

* drive channel B's phases
* While RUNB is low, core B is held in its sample state. PH1B follows PH1 through a NAND and PH2B
* follows PH2 through a NOR, each sized to match the single driver of channel A's phase.
xrunb_bar RUNB VSS VSS VDD VDD runb_bar sky130_fd_sc_hd__inv_1
xph1b_driver_n_phase ph1b_driver_stack ph1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series match the 0.42 um PH1 pull-down
xph1b_driver_n_run PH1B RUNB ph1b_driver_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph1b_driver_p_phase PH1B ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph1b_driver_p_run PH1B RUNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph2b_driver_p_phase ph2b_driver_stack ph2_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series match the 0.84 um PH2 pull-up
xph2b_driver_p_run PH2B runb_bar ph2b_driver_stack VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xph2b_driver_n_phase PH2B ph2_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2b_driver_n_run PH2B runb_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* open channel B's slot when strobe A resolves
* The slot latch is cleared by PH1, and its set term needs PH1 low, so the sample phase always wins.
xslot_set DONE PHC RUNB ph1_bar VSS VSS VDD VDD slot_set sky130_fd_sc_hd__and4_1
xslot_latch_reset PH1 slot_b_bar VSS VSS VDD VDD slot_b sky130_fd_sc_hd__nor2_1
xslot_latch_set slot_set slot_b VSS VSS VDD VDD slot_b_bar sky130_fd_sc_hd__nor2_1

* release channel A's inputs
* SELA falls within a gate or two of the slot opening, and rises only after SELB has been low for
* the starved delay.
xsela_hold slot_b SELB VSS VSS VDD VDD sela_hold sky130_fd_sc_hd__or2_1
xsela_n sela_slow sela_hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsela_p sela_head sela_hold VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsela_pullup_upper sela_mid VSS sela_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xsela_pullup_lower sela_slow VSS sela_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xsela_bar sela_slow VSS VSS VDD VDD sela_bar sky130_fd_sc_hd__inv_1
xsela_driver sela_bar VSS VSS VDD VDD SELA sky130_fd_sc_hd__inv_1

* start IRST after SELA has fallen
xirst_start_in_n slot_b_n slot_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst_start_in_p slot_b_n slot_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst_start_n irst_start_slow slot_b_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst_start_p irst_start_head slot_b_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst_start_pullup_upper irst_start_mid VSS irst_start_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xirst_start_pullup_lower irst_start_slow VSS irst_start_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xirst_start_bar irst_start_slow VSS VSS VDD VDD irst_start_bar sky130_fd_sc_hd__inv_1

* end IRST
* Four starved devices make the pulse about twice the non-overlap, long enough for the reset
* switches to clear channel A's charge at every corner.
xirst_end_n irst_end_slow irst_start_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst_end_p irst_end_head irst_start_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst_end_pullup_1 irst_end_mid1 VSS irst_end_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xirst_end_pullup_2 irst_end_mid2 VSS irst_end_mid1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xirst_end_pullup_3 irst_end_mid3 VSS irst_end_mid2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xirst_end_pullup_4 irst_end_slow VSS irst_end_mid3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xirst_end_bar irst_end_slow VSS VSS VDD VDD irst_end_bar sky130_fd_sc_hd__inv_1
xirst_end irst_end_bar VSS VSS VDD VDD irst_end sky130_fd_sc_hd__inv_1
xirst_driver irst_start_bar irst_end VSS VSS VDD VDD IRST sky130_fd_sc_hd__nor2_1

* connect channel B after IRST has fallen
xselb_n selb_slow irst_end_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb_p selb_head irst_end_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb_pullup_upper selb_mid VSS selb_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xselb_pullup_lower selb_slow VSS selb_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xselb_bar selb_slow VSS VSS VDD VDD selb_bar sky130_fd_sc_hd__inv_1
xselb_driver selb_bar VSS VSS VDD VDD SELB sky130_fd_sc_hd__inv_1

* wait for VREF to recover the charge that IRST drew
* VREF must settle within 1 uV before strobe B, about nine of its 23 ns time constants, so the wait
* is 200 ns or more at every corner. Twelve starved devices charge a kit capacitor, and a feedback
* pfet snaps the node high once the inverter starts to switch, which keeps its crowbar current short.
xready_n ready_slow irst_end_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the feedback pfet on reset
xready_p ready_head irst_end_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_pullup_1 ready_mid1 VSS ready_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_2 ready_mid2 VSS ready_mid1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_3 ready_mid3 VSS ready_mid2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_4 ready_mid4 VSS ready_mid3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_5 ready_mid5 VSS ready_mid4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_6 ready_mid6 VSS ready_mid5 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_7 ready_mid7 VSS ready_mid6 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_8 ready_mid8 VSS ready_mid7 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_9 ready_mid9 VSS ready_mid8 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_10 ready_mid10 VSS ready_mid9 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_11 ready_mid11 VSS ready_mid10 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_pullup_12 ready_slow VSS ready_mid11 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xready_cap ready_slow VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ sets the wait with the starved pull-up
xready_inverter_n ready_bar ready_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channels limit the crowbar current on the slow edge
xready_inverter_p ready_bar ready_slow VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_feedback ready_slow ready_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_buffer ready_bar VSS VSS VDD VDD strobe_b_ready sky130_fd_sc_hd__inv_1

* strobe B once VREF has settled, then take the sample phase
xstrobe_allow slot_b ready_bar_buffered VSS VSS VDD VDD strobe_allow sky130_fd_sc_hd__nand2_1
xready_bar_buffer strobe_b_ready VSS VSS VDD VDD ready_bar_buffered sky130_fd_sc_hd__inv_1
xlast_slot RUNB ready_bar_buffered VSS VSS VDD VDD last_slot sky130_fd_sc_hd__nand2_1

* write each channel's decision in its own slot
* The strongarm's SR latch holds channel A's decision until strobe B resolves, so WRITEA stays open
* through the gap until SELB rises, or until PH1 rises when channel B is off. WRITEB closes when SELB
* falls after the sample phase starts.
xwrite_a_hold DONE slot_b VSS VSS VDD VDD write_a_hold sky130_fd_sc_hd__or2_1
xwrite_a PH1 SELB write_a_hold VSS VSS VDD VDD WRITEA sky130_fd_sc_hd__nor3b_1
xwrite_b DONE SELB VSS VSS VDD VDD WRITEB sky130_fd_sc_hd__and2_1

* wire load estimates
cph1_wire PH1 VSS 1f
cph2_wire PH2 VSS 1f
cphc_wire PHC VSS 1f
ctick_wire TICK VSS 1f
cph1b_wire PH1B VSS 1f
cph2b_wire PH2B VSS 1f
csela_wire SELA VSS 1f
cselb_wire SELB VSS 1f
cirst_wire IRST VSS 1f
.ends phase_gen
