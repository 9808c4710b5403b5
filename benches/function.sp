seventh-rail function, whole macro at code 32
.include ../netlist/seventh_rail.sp
.include sources.sp

* Tighten the truncation error, because at the default the kit flops of the controller can
* toggle on a falling clock edge (seen at ff_hot) or miss a rising one.
.option trtol=1
.csparam stop={28*period}

* supply
Vdd VDD 0 {vdd}

* enable in the low half of the first cycle
Ven enable_source 0 pwl(0 0 {1.5*period} 0 {1.5*period+edge} {vdd})
Ren enable_source EN 1k

* rail: below, above, below the release, then exactly at the rising threshold
Vvin vin_source 0 pwl(0 1.05 {9.25*period} 1.05 {9.25*period+1u} 1.16 {15.25*period} 1.16
+ {15.25*period+1u} 1.05 {21.25*period} 1.05 {21.25*period+1u} 1.104762 {28*period} 1.104762)
Rvin vin_source VIN 10k

xdut VIN VREF CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG VDD 0 seventh_rail

* next stage on PG
xload PG 0 0 VDD VDD pg_buffered sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vref) v(clk) v(en) v(vin_source) v(pg) v(xdut.hys) v(xdut.tick)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1u $&stop
let vin = v(vin_source)
let hys = v(xdut.hys)
let tick = v(xdut.tick)
wrdata function.dat v(vdd) v(vref) v(clk) v(en) vin v(pg) hys tick v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
