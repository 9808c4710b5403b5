* Phase generator
.subckt phase_gen CLK RUN DONE PH1 PH2 PHC TICK VDD VSS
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
xstrobe_gate_n_clock strobe_bar gated_clock_bar strobe_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_gate_p_clock strobe_bar gated_clock_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_gate_p_run strobe_bar RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_driver_n PHC strobe_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets 20 fF of comparator in under 1 ns
xstrobe_driver_p PHC strobe_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt is weak

* request the sample phase
xsample_gate_n_strobe sample_gate_stack PHC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_gate_n_done sample_request_bar DONE sample_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_gate_p_done sample_request_bar DONE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_gate_p_strobe sample_request_bar PHC VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* Each pull-up is two l = 3 um devices in series, which give more delay for their charge than one 6 um device,
* and a single l = 8 um hvt device hits a negative parameter in the model bin at ss.
xph1_low_n ph1_low PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_low_p ph1_low_head PH1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1_low_pullup_upper ph1_low_mid VSS ph1_low_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xph1_low_pullup_lower ph1_low VSS ph1_low_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xph2_low_n ph2_low PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_low_p ph2_low_head PH2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_low_pullup_upper ph2_low_mid VSS ph2_low_head VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up
xph2_low_pullup_lower ph2_low VSS ph2_low_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up

* wire load estimates
cph1_wire PH1 VSS 1f
cph2_wire PH2 VSS 1f
cphc_wire PHC VSS 1f
ctick_wire TICK VSS 1f
.ends phase_gen
