* bottom-plate sampling switches

.subckt sample_switches VIN VREF TOP REFP BRAIL BOFF BHYS B0 B1 B2 B3 B4 B5 PH1 PH2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HYS VDD VSS

* top and reference plate reset
* Both gates hang on PH1 itself, so they open ahead of every bank switch, which sees PH1 through two kit inverters.
xreset_top TOP PH1 VREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ resets TOP to 0.1 mV in 0.25 us at ss_cold, injection cancels with REFP
xreset_refp REFP PH1 VREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase buffers
* The kit cells use pfet_01v8_hvt, because a minimum pfet_01v8 leaks about 4 nA at ff_hot in power-down.
* The phase inverters are inv_2, because each drives an 8.2 um offset switch or the seven select gates.
xph1_bar PH1 VSS VSS VDD VDD ph1_bar sky130_fd_sc_hd__inv_2
xph1_buf ph1_bar VSS VSS VDD VDD ph1_buf sky130_fd_sc_hd__inv_2
xph2_bar PH2 VSS VSS VDD VDD ph2_bar sky130_fd_sc_hd__inv_2
xph2_buf ph2_bar VSS VSS VDD VDD ph2_buf sky130_fd_sc_hd__inv_2
xhys_bar HYS VSS VSS VDD VDD hys_bar sky130_fd_sc_hd__inv_1

* rail bank
* Bank switches scale at 0.1 um a unit, with 0.42 um at least. The preamp kicks TOP and REFP
* alike, and a bank on a high-impedance switch would leave TOP softer than REFP, which alone gave
* 15 mV of trip error.
* A standard-threshold gate reaches 3 Mohm near 0.8 V at ss_cold, so the rail gate uses low-threshold devices.
xrail_n BRAIL rail_sample VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries the low half, 34 kohm worst with xrail_p at ss_cold
xrail_p BRAIL rail_sample_bar VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries the high half, bank settles to 0.1 mV in 0.25 us at ss_cold
xrail_low BRAIL rail_hold VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18

* hold the rail bank at VSS from PH2 until the reference banks have fallen
* A floating rail bank follows TOP down when the reference banks fall at the start of PH1, which took
* BRAIL to -0.52 V (ff, 1.98 V, -40 C, high R and C). The latch is set by PH2 itself, so the bank is
* grounded no later than the reference banks rise, and the rail gate opens only once the hold is off.
xph1_late_bar ph1_buf VSS VSS VDD VDD ph1_late_bar sky130_fd_sc_hd__inv_1
xph1_late ph1_late_bar VSS VSS VDD VDD ph1_late sky130_fd_sc_hd__inv_1
xrail_hold_set ph1_late rail_hold_bar VSS VSS VDD VDD rail_hold sky130_fd_sc_hd__nor2_2
xrail_hold_reset PH2 rail_hold VSS VSS VDD VDD rail_hold_bar sky130_fd_sc_hd__nor2_1
xrail_sample ph1_late_bar rail_hold VSS VSS VDD VDD rail_sample sky130_fd_sc_hd__nor2_1
xrail_sample_bar rail_sample VSS VSS VDD VDD rail_sample_bar sky130_fd_sc_hd__inv_1

* offset bank
xoffset_low BOFF ph1_buf VSS VSS sky130_fd_pr__nfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
xoffset_n BOFF ph2_buf VREF VSS sky130_fd_pr__nfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
xoffset_p BOFF ph2_bar VREF VDD sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98

* hysteresis bank, driven while HYS is low
xhys_low_nand ph1_bar hys_bar VSS VSS VDD VDD low_hys sky130_fd_sc_hd__nand2_1
xhys_ref_nand ph2_buf hys_bar VSS VSS VDD VDD ref_bar_hys sky130_fd_sc_hd__nand2_1
xhys_ref_inv ref_bar_hys VSS VSS VDD VDD ref_hys sky130_fd_sc_hd__inv_1
xhys_low BHYS low_hys VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhys_n BHYS ref_hys VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhys_p BHYS ref_bar_hys VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0 bank
xbit0_low_nand ph1_bar CODE0 VSS VSS VDD VDD low0 sky130_fd_sc_hd__nand2_1
xbit0_ref_nand ph2_buf CODE0 VSS VSS VDD VDD ref_bar0 sky130_fd_sc_hd__nand2_1
xbit0_ref_inv ref_bar0 VSS VSS VDD VDD ref0 sky130_fd_sc_hd__inv_1
xbit0_low B0 low0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_n B0 ref0 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_p B0 ref_bar0 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1 bank
xbit1_low_nand ph1_bar CODE1 VSS VSS VDD VDD low1 sky130_fd_sc_hd__nand2_1
xbit1_ref_nand ph2_buf CODE1 VSS VSS VDD VDD ref_bar1 sky130_fd_sc_hd__nand2_1
xbit1_ref_inv ref_bar1 VSS VSS VDD VDD ref1 sky130_fd_sc_hd__inv_1
xbit1_low B1 low1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_n B1 ref1 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_p B1 ref_bar1 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2 bank
xbit2_low_nand ph1_bar CODE2 VSS VSS VDD VDD low2 sky130_fd_sc_hd__nand2_1
xbit2_ref_nand ph2_buf CODE2 VSS VSS VDD VDD ref_bar2 sky130_fd_sc_hd__nand2_1
xbit2_ref_inv ref_bar2 VSS VSS VDD VDD ref2 sky130_fd_sc_hd__inv_1
xbit2_low B2 low2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_n B2 ref2 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_p B2 ref_bar2 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3 bank
xbit3_low_nand ph1_bar CODE3 VSS VSS VDD VDD low3 sky130_fd_sc_hd__nand2_1
xbit3_ref_nand ph2_buf CODE3 VSS VSS VDD VDD ref_bar3 sky130_fd_sc_hd__nand2_1
xbit3_ref_inv ref_bar3 VSS VSS VDD VDD ref3 sky130_fd_sc_hd__inv_1
xbit3_low B3 low3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xbit3_n B3 ref3 VREF VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xbit3_p B3 ref_bar3 VREF VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 4 bank
xbit4_low_nand ph1_bar CODE4 VSS VSS VDD VDD low4 sky130_fd_sc_hd__nand2_1
xbit4_ref_nand ph2_buf CODE4 VSS VSS VDD VDD ref_bar4 sky130_fd_sc_hd__nand2_1
xbit4_ref_inv ref_bar4 VSS VSS VDD VDD ref4 sky130_fd_sc_hd__inv_1
xbit4_low B4 low4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbit4_n B4 ref4 VREF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbit4_p B4 ref_bar4 VREF VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* bit 5 bank
xbit5_low_nand ph1_bar CODE5 VSS VSS VDD VDD low5 sky130_fd_sc_hd__nand2_1
xbit5_ref_nand ph2_buf CODE5 VSS VSS VDD VDD ref_bar5 sky130_fd_sc_hd__nand2_1
xbit5_ref_inv ref_bar5 VSS VSS VDD VDD ref5 sky130_fd_sc_hd__inv_1
xbit5_low B5 low5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xbit5_n B5 ref5 VREF VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xbit5_p B5 ref_bar5 VREF VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

.ends sample_switches
