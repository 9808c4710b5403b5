* seventh-rail analog top

.include core.sp
.include preamp.sp
.include strongarm.sp
.include phase_gen.sp

.subckt seventh_rail_analog VIN VREF CLK RUN HYS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC TICK VDD VSS

* charge-domain core
xcore VIN VREF TOP REFP PH1 PH2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HYS VDD VSS core

* comparator
xpreamp TOP REFP PHC OUTP OUTN VDD VSS preamp
xlatch OUTP OUTN PHC DEC DONE VDD VSS strongarm

* phases
xphase CLK RUN DONE PH1 PH2 PHC TICK VDD VSS phase_gen

* wire load estimates between blocks
* TOP and REFP run side by side to the preamp, so their loads are kept equal.
Cwtop TOP VSS 3f
Cwrefp REFP VSS 3f
Cwoutp OUTP VSS 2f
Cwoutn OUTN VSS 2f
Cwph1 PH1 VSS 15f
Cwph2 PH2 VSS 15f
Cwphc PHC VSS 8f
Cwdone DONE VSS 4f
Cwdec DEC VSS 6f
Cwtick TICK VSS 6f

.ends seventh_rail_analog
