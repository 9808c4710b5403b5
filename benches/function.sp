seventh-rail function, whole macro, channel A at code 32 and channel B at code 16
.include ../netlist/seventh_rail.sp
.include sources.sp
.include fine_steps.sp

* Tighten the truncation error, because at the default the kit flops of the controller can
* toggle on a falling clock edge (seen at ff_hot) or miss a rising one.
.option trtol=1
.param code=32 codeb=16
.csparam stop={24.5*period}

* supply
Vdd VDD 0 {vdd}

* both enables in the low half of the first cycle
Ven enable_source 0 pwl(0 0 {1.5*period} 0 {1.5*period+edge} {vdd})
Ren enable_source EN 1k
Renb enable_source ENB 1k

* rail A: below, above, below the release, then exactly at the rising threshold
Vvin vin_source 0 pwl(0 1.05 {8.25*period} 1.05 {8.25*period+1u} 1.16 {13.25*period} 1.16
+ {13.25*period+1u} 1.05 {18.25*period} 1.05 {18.25*period+1u} 1.104762 {24.5*period} 1.104762)
Rvin vin_source VIN 10k

* rail B, stepped at other cycles: below, above, below the release, exactly at the rising threshold, above
Vvinb vinb_source 0 pwl(0 0.90 {6.25*period} 0.90 {6.25*period+1u} 1.00 {11.25*period} 1.00
+ {11.25*period+1u} 0.90 {16.25*period} 0.90 {16.25*period+1u} 0.952381 {22.25*period} 0.952381
+ {22.25*period+1u} 1.00 {24.5*period} 1.00)
Rvinb vinb_source VINB 10k

xdut VIN VREF CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG
+ VINB ENB CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 PGB VDD 0 seventh_rail

* next stage on each flag
xload PG 0 0 VDD VDD pg_buffered sky130_fd_sc_hd__inv_1
xloadb PGB 0 0 VDD VDD pgb_buffered sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vref) v(clk) v(en) v(enb) v(vin_source) v(vinb_source) v(pg) v(pgb) v(xdut.hys) v(xdut.hysb)
+ v(xdut.tick) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(codeb0) v(codeb1) v(codeb2) v(codeb3) v(codeb4) v(codeb5)
tran 1u $&stop
let vin = v(vin_source)
let vinb = v(vinb_source)
let hys = v(xdut.hys)
let hysb = v(xdut.hysb)
let tick = v(xdut.tick)
wrdata function.dat v(vdd) v(vref) v(clk) v(en) v(enb) vin vinb v(pg) v(pgb) hys hysb tick
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(codeb0) v(codeb1) v(codeb2) v(codeb3) v(codeb4) v(codeb5)
.endc
