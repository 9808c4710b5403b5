* seventh-rail macro

.include seventh_rail_analog.sp
.include ../build/controller.sp

.subckt seventh_rail VIN VREF CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG
+ VINB ENB CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 PGB VDD VSS

xanalog VIN VREF CLK RUN HYS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DECA TICK
+ VINB RUNB HYSB CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 DECB VDD VSS seventh_rail_analog
xcontrol CLK EN ENB TICK DECA DECB RUN RUNB HYS HYSB PG PGB VDD VSS controller

* wire load estimates between the analog top and the controller
Cwrun RUN VSS 5f
Cwrunb RUNB VSS 5f
Cwhys HYS VSS 10f
Cwhysb HYSB VSS 10f

.ends seventh_rail
