* bottom-plate sampling switches

.subckt sample_switches VIN VREF TOP REFP BRAIL BOFF BHYS B0 B1 B2 B3 B4 B5 PH1 PH2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HYS VDD VSS

* top and reference plate reset
* Both gates hang on PH1 itself, so they open ahead of every bank switch, which sees PH1 through two local stages.
xreset_top TOP PH1 VREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ resets TOP to 0.1 mV in 0.25 us at ss_cold, injection cancels with REFP
xreset_refp REFP PH1 VREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twin of xreset_top so the injection cancels

* phase buffers
* Every logic pfet is high-threshold, because a minimum pfet_01v8 leaks about 4 nA at ff_hot in power-down.
xph1_bar_n ph1_bar PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF of gates
xph1_bar_p ph1_bar PH1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF of gates
xph1_buf_n ph1_buf ph1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wide offset and rail switch gates
xph1_buf_p ph1_buf ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wide offset and rail switch gates
xph2_bar_n ph2_bar PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wide offset and rail switch gates
xph2_bar_p ph2_bar PH2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wide offset and rail switch gates
xph2_buf_n ph2_buf ph2_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wide offset and rail switch gates
xph2_buf_p ph2_buf ph2_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wide offset and rail switch gates
xhys_bar_n hys_bar HYS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xhys_bar_p hys_bar HYS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select

* rail bank
* Bank switches scale at 0.1 um a unit. The preamp kicks TOP and REFP alike, and a bank on a
* high-impedance switch would leave TOP softer than REFP, which alone gave 15 mV of trip error.
* A standard-threshold gate reaches 3 Mohm near 0.8 V at ss_cold, so the rail gate uses low-threshold devices.
xrail_n BRAIL ph1_buf VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries the low half, 34 kohm worst with xrail_p at ss_cold
xrail_p BRAIL ph1_bar VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries the high half, bank settles to 0.1 mV in 0.25 us at ss_cold
xrail_low BRAIL ph2_buf VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks

* offset bank
xoffset_low BOFF ph1_buf VSS VSS sky130_fd_pr__nfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks
xoffset_n BOFF ph2_buf VREF VSS sky130_fd_pr__nfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks
xoffset_p BOFF ph2_bar VREF VDD sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks

* hysteresis bank, driven while HYS is low
xhys_low_a low_hys ph1_bar nand_low_hys VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_low_b nand_low_hys hys_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_low_c low_hys ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_low_d low_hys hys_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_ref_a ref_bar_hys ph2_buf nand_ref_hys VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_ref_b nand_ref_hys hys_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_ref_c ref_bar_hys ph2_buf VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_ref_d ref_bar_hys hys_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_ref_e ref_hys ref_bar_hys VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_ref_f ref_hys ref_bar_hys VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhys_low BHYS low_hys VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 18 fF bank
xhys_n BHYS ref_hys VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 18 fF bank
xhys_p BHYS ref_bar_hys VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 18 fF bank

* bit 0 bank
xbit0_low_a low0 ph1_bar nand_low0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_low_b nand_low0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_low_c low0 ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_low_d low0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_ref_a ref_bar0 ph2_buf nand_ref0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_ref_b nand_ref0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_ref_c ref_bar0 ph2_buf VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_ref_d ref_bar0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_ref_e ref0 ref_bar0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_ref_f ref0 ref_bar0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit0_low B0 low0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 9 fF bank
xbit0_n B0 ref0 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 9 fF bank
xbit0_p B0 ref_bar0 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 9 fF bank

* bit 1 bank
xbit1_low_a low1 ph1_bar nand_low1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_low_b nand_low1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_low_c low1 ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_low_d low1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_ref_a ref_bar1 ph2_buf nand_ref1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_ref_b nand_ref1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_ref_c ref_bar1 ph2_buf VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_ref_d ref_bar1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_ref_e ref1 ref_bar1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_ref_f ref1 ref_bar1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit1_low B1 low1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 18 fF bank
xbit1_n B1 ref1 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 18 fF bank
xbit1_p B1 ref_bar1 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 18 fF bank

* bit 2 bank
xbit2_low_a low2 ph1_bar nand_low2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_low_b nand_low2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_low_c low2 ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_low_d low2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_ref_a ref_bar2 ph2_buf nand_ref2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_ref_b nand_ref2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_ref_c ref_bar2 ph2_buf VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_ref_d ref_bar2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_ref_e ref2 ref_bar2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_ref_f ref2 ref_bar2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit2_low B2 low2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 37 fF bank
xbit2_n B2 ref2 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 37 fF bank
xbit2_p B2 ref_bar2 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 37 fF bank

* bit 3 bank
xbit3_low_a low3 ph1_bar nand_low3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_low_b nand_low3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_low_c low3 ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_low_d low3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_ref_a ref_bar3 ph2_buf nand_ref3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_ref_b nand_ref3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_ref_c ref_bar3 ph2_buf VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_ref_d ref_bar3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_ref_e ref3 ref_bar3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_ref_f ref3 ref_bar3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit3_low B3 low3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks
xbit3_n B3 ref3 VREF VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks
xbit3_p B3 ref_bar3 VREF VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks

* bit 4 bank
xbit4_low_a low4 ph1_bar nand_low4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_low_b nand_low4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_low_c low4 ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_low_d low4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_ref_a ref_bar4 ph2_buf nand_ref4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_ref_b nand_ref4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_ref_c ref_bar4 ph2_buf VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_ref_d ref_bar4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_ref_e ref4 ref_bar4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_ref_f ref4 ref_bar4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit4_low B4 low4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks
xbit4_n B4 ref4 VREF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks
xbit4_p B4 ref_bar4 VREF VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks

* bit 5 bank
xbit5_low_a low5 ph1_bar nand_low5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_low_b nand_low5 CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_low_c low5 ph1_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_low_d low5 CODE5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_ref_a ref_bar5 ph2_buf nand_ref5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_ref_b nand_ref5 CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_ref_c ref_bar5 ph2_buf VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_ref_d ref_bar5 CODE5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_ref_e ref5 ref_bar5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_ref_f ref5 ref_bar5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbit5_low B5 low5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks
xbit5_n B5 ref5 VREF VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks
xbit5_p B5 ref_bar5 VREF VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.1 um a unit, so every bank is as stiff as REFP when the preamp kicks

.ends sample_switches
