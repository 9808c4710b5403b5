seventh-rail wake, EN at three clock phases with the rail above the threshold and at the clock edge with it below
.include ../netlist/seventh_rail.sp
.include sources.sp

* Tighten the truncation error, because at the default the kit flops of the controller can
* toggle on a falling clock edge (seen at ff_hot) or miss a rising one.
.option trtol=1
.param above=1.2 below=1.0
.csparam stop={6*period}

* supply ramps while EN is low
Vdd VDD 0 pwl(0 0 10u {vdd})

* enable just before, at and after a clock edge
Ven1 enable1 0 pwl(0 0 {period-5n} 0 {period-5n+edge} {vdd})
Ven2 enable2 0 pwl(0 0 {period} 0 {period+edge} {vdd})
Ven3 enable3 0 pwl(0 0 {1.5*period} 0 {1.5*period+edge} {vdd})
Ven4 enable4 0 pwl(0 0 {period} 0 {period+edge} {vdd})
Ren1 enable1 EN1 1k
Ren2 enable2 EN2 1k
Ren3 enable3 EN3 1k
Ren4 enable4 EN4 1k

* rail above the threshold for cases 1 to 3, below for case 4
Vvin1 rail1 0 {above}
Vvin2 rail2 0 {above}
Vvin3 rail3 0 {above}
Vvin4 rail4 0 {below}
Rvin1 rail1 VIN1 10k
Rvin2 rail2 VIN2 10k
Rvin3 rail3 VIN3 10k
Rvin4 rail4 VIN4 10k

xdut1 VIN1 VREF CLK EN1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG1 VDD 0 seventh_rail
xdut2 VIN2 VREF CLK EN2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG2 VDD 0 seventh_rail
xdut3 VIN3 VREF CLK EN3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG3 VDD 0 seventh_rail
xdut4 VIN4 VREF CLK EN4 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG4 VDD 0 seventh_rail

* next stage on each PG
xload1 PG1 0 0 VDD VDD pg_buffered1 sky130_fd_sc_hd__inv_1
xload2 PG2 0 0 VDD VDD pg_buffered2 sky130_fd_sc_hd__inv_1
xload3 PG3 0 0 VDD VDD pg_buffered3 sky130_fd_sc_hd__inv_1
xload4 PG4 0 0 VDD VDD pg_buffered4 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vref) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(en1) v(en2) v(en3) v(en4) v(rail1) v(rail2) v(rail3) v(rail4) v(pg1) v(pg2) v(pg3) v(pg4)
+ v(xdut1.tick) v(xdut2.tick) v(xdut3.tick) v(xdut4.tick) v(xdut1.hys) v(xdut2.hys) v(xdut3.hys) v(xdut4.hys)
tran 1u $&stop
let vin1 = v(rail1)
let vin2 = v(rail2)
let vin3 = v(rail3)
let vin4 = v(rail4)
let tick1 = v(xdut1.tick)
let tick2 = v(xdut2.tick)
let tick3 = v(xdut3.tick)
let tick4 = v(xdut4.tick)
let hys1 = v(xdut1.hys)
let hys2 = v(xdut2.hys)
let hys3 = v(xdut3.hys)
let hys4 = v(xdut4.hys)
wrdata wake.dat v(vdd) v(vref) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(en1) v(en2) v(en3) v(en4) vin1 vin2 vin3 vin4 v(pg1) v(pg2) v(pg3) v(pg4) tick1 tick2 tick3 tick4
+ hys1 hys2 hys3 hys4
.endc
