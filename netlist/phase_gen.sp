* Phase generator
.subckt phase_gen CLK RUN DONE PH1 PH2 PHC TICK VDD VSS

* gate CLK with RUN
* CLK drives the bottom nfet, so in power-down it only moves a node that sits at VSS.
XM1 clock_n_stack CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small CLK load
XM2 clock_n RUN clock_n_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM3 clock_n CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hvt for leakage
XM4 clock_n RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds clock_n high in power-down
XM5 clock clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM6 clock clock_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* drive the strobe
XM7 strobe_n_stack RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM8 strobe_n clock_n strobe_n_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM9 strobe_n clock_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM10 strobe_n RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM11 PHC strobe_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets 20 fF of comparator in under 1 ns
XM12 PHC strobe_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt is weak

* request the sample phase
XM13 sample_n_stack PHC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM14 sample_n DONE sample_n_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM15 sample_n DONE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM16 sample_n PHC VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* detect the strobe low
XM17 strobe_low PHC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds strobe_low down until PHC is below the nfet threshold
XM18 strobe_low_drive PHC VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM19 strobe_low VSS strobe_low_drive VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, PHC is fully low before PH1 starts to fall

* request the transfer phase
XM20 transfer_n_stack strobe_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM21 transfer_n clock transfer_n_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM22 transfer_n clock VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM23 transfer_n strobe_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* sample phase and TICK
XM24 ph1_n_stack ph2_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM25 ph1_n transfer_n ph1_n_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM26 ph1_n transfer_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM27 ph1_n ph2_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM28 PH1 ph1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 35 fF of switch drivers in under 1 ns
XM29 PH1 ph1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt is weak
XM30 TICK ph1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four flop clock pins
XM31 TICK ph1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four flop clock pins

* transfer phase
XM32 ph2_n_stack1 ph1_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM33 ph2_n_stack2 RUN ph2_n_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM34 ph2_n sample_n ph2_n_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM35 ph2_n sample_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM36 ph2_n RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ RUN low ends the transfer phase
XM37 ph2_n ph1_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM38 PH2 ph2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 35 fF of switch drivers in under 1 ns
XM39 PH2 ph2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, hvt is weak

* detect each phase low
* The starved pull-ups set the non-overlap, so a phase rises only after the other has been low for 2.7 ns or more (ff, 1.98 V, -40 C).
XM40 ph1_low PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears at once when PH1 rises
XM41 ph1_low_drive PH1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM42 ph1_low_mid VSS ph1_low_drive VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two 3 um devices in series give more delay for their charge than one 6 um device
XM43 ph1_low VSS ph1_low_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the starved pull-up
XM44 ph2_low PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears at once when PH2 rises
XM45 ph2_low_drive PH2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM46 ph2_low_mid VSS ph2_low_drive VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM42
XM47 ph2_low VSS ph2_low_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM43

* wire loads
Cw1 PH1 VSS 1f $ wire load estimate
Cw2 PH2 VSS 1f $ wire load estimate
Cw3 PHC VSS 1f $ wire load estimate
Cw4 TICK VSS 1f $ wire load estimate
.ends phase_gen
