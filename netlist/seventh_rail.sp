* seventh-rail macro

.include seventh_rail_analog.sp
.include ../build/controller.sp

.subckt seventh_rail VIN VREF CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG VDD VSS

xanalog VIN VREF CLK RUN HYS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC TICK VDD VSS seventh_rail_analog
xcontrol CLK EN TICK DEC RUN HYS PG VDD VSS controller

* wire load estimates between the analog top and the controller
Cwrun RUN VSS 5f
Cwhys HYS VSS 10f

.ends seventh_rail
