* Comparator harness on kit capacitors
.include ../netlist/preamp.sp
.include ../netlist/strongarm.sp
.include sources.sp

* supply the comparator and the bench drivers
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* buffer the plate reset and the strobe, each fed by the deck through 1 kohm
RPHR phrs phri 1k
XBUFR phri 0 0 vddb vddb phr sky130_fd_sc_hd__buf_2
RPHC phcs phci 1k
XBUFC phci 0 0 vddb vddb phc sky130_fd_sc_hd__buf_2

* switch the plates to VREF
XSWT top phr VREF 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWR refp phr VREF 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make each plate C_total, bottom plates driven by the deck
XCTOP top bottom sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCREF refp bottomref sky130_fd_pr__cap_mim_m3_1 w=31 l=31
CwTOP top 0 40f
CwREFP refp 0 40f

* compare
XPRE top refp phc outp outn vdd 0 preamp
* Channel A's latch is held open, so DECA follows the decision as the single DEC did.
XARM outp outn phc vddb 0 dec dec_channel_b done vdd 0 strongarm

* load DEC and DONE with their next stage
XLOADDEC dec 0 0 vddb vddb decb sky130_fd_sc_hd__inv_1
XLOADDONE done 0 0 vddb vddb doneb sky130_fd_sc_hd__inv_1
