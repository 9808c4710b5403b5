* seventh-rail analog top

.include core.sp
.include input_select.sp
.include preamp.sp
.include strongarm.sp
.include phase_gen.sp

.subckt seventh_rail_analog VIN VREF CLK RUN HYS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DECA TICK
+ VINB RUNB HYSB CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 DECB VDD VSS

* charge-domain cores
xcore VIN VREF TOP REFP PH1 PH2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HYS VDD VSS core
xcoreb VINB VREF TOPB REFPB PH1B PH2B CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 HYSB VDD VSS core

* comparator shared by both channels
xselect TOP REFP TOPB REFPB INP INN SELA SELB IRST VREF VDD VSS input_select
xpreamp INP INN PHC OUTP OUTN VDD VSS preamp
xlatch OUTP OUTN PHC WRITEA WRITEB DECA DECB DONE VDD VSS strongarm

* phases
xphase CLK RUN RUNB DONE PH1 PH2 PH1B PH2B PHC SELA IRST SELB WRITEA WRITEB TICK VDD VSS phase_gen

* wire load estimates between blocks
* Each plate pair runs side by side to the selector, so their loads are kept equal.
Cwtop TOP VSS 3f
Cwrefp REFP VSS 3f
Cwtopb TOPB VSS 3f
Cwrefpb REFPB VSS 3f
Cwinp INP VSS 1f
Cwinn INN VSS 1f
Cwoutp OUTP VSS 2f
Cwoutn OUTN VSS 2f
Cwph1 PH1 VSS 15f
Cwph2 PH2 VSS 15f
Cwph1b PH1B VSS 15f
Cwph2b PH2B VSS 15f
Cwsela SELA VSS 3f
Cwselb SELB VSS 3f
Cwirst IRST VSS 3f
Cwphc PHC VSS 8f
Cwdone DONE VSS 4f
Cwwritea WRITEA VSS 2f
Cwwriteb WRITEB VSS 2f
Cwdeca DECA VSS 6f
Cwdecb DECB VSS 6f
Cwtick TICK VSS 6f

.ends seventh_rail_analog
