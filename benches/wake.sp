seventh-rail wake of both channels, one macro, four cases run one after another
.include ../netlist/seventh_rail.sp
.include sources.sp
.include fine_steps.sp

* Tighten the truncation error, because at the default the kit flops of the controller can
* toggle on a falling clock edge (seen at ff_hot) or miss a rising one.
.option trtol=1
.param code=32 codeb=16
.param enable_at={period} enable_b_at={period} enable_b_off=1 rail=1.2 railb=1.0
.csparam period={period}
.csparam edge={edge}
.csparam vdd={vdd}

* supply ramps while both enables are low
Vdd VDD 0 pwl(0 0 10u {vdd})

* enables
Ven enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+edge} {vdd})
Ren enable_source EN 1k
Venb enable_b_source 0 pwl(0 0 {enable_b_at} 0 {enable_b_at+edge} {vdd} {enable_b_off} {vdd} {enable_b_off+edge} 0)
Renb enable_b_source ENB 1k

* rails, each well away from its thresholds
Vvin vin_source 0 {rail}
Rvin vin_source VIN 10k
Vvinb vinb_source 0 {railb}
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

* Each case is one transient of the one macro, written to its own file. Clock edges rise at whole
* periods and fall at half periods, and strobe B follows a falling edge by 10 to 1000 ns.
* 1: EN and ENB together just before a CLK edge, both rails above
* 2: EN and ENB together at a CLK edge, rail B below, ENB falling between strobes A and B
* 3: EN and ENB together mid-low, both rails above, ENB falling mid-high while core B transfers
* 4: EN at a CLK edge with rail A below, ENB rising later mid-low with rail B above
let top = vdd
let case = 1
while case <= 4
  if case = 1
    let enable_at = period-5n
    let enable_b_at = period-5n
    let enable_b_off = 1
    let rail_a = 1.2
    let rail_b = 1.0
    let stop = 5.5*period
    set file = wake1.dat
  end
  if case = 2
    let enable_at = period
    let enable_b_at = period
    let enable_b_off = 5.5*period+30n
    let rail_a = 1.2
    let rail_b = 0.9
    let stop = 6.25*period
    set file = wake2.dat
  end
  if case = 3
    let enable_at = 1.5*period
    let enable_b_at = 1.5*period
    let enable_b_off = 6.25*period
    let rail_a = 1.2
    let rail_b = 1.0
    let stop = 6.75*period
    set file = wake3.dat
  end
  if case = 4
    let enable_at = period
    let enable_b_at = 2.75*period
    let enable_b_off = 1
    let rail_a = 1.0
    let rail_b = 1.0
    let stop = 7*period
    set file = wake4.dat
  end
  let enable_rise = enable_at + edge
  let enable_b_rise = enable_b_at + edge
  let enable_b_fall = enable_b_off + edge
  alter @ven[pwl] = [ 0 0 $&enable_at 0 $&enable_rise $&top ]
  alter @venb[pwl] = [ 0 0 $&enable_b_at 0 $&enable_b_rise $&top $&enable_b_off $&top $&enable_b_fall 0 ]
  alter vvin dc = $&rail_a
  alter vvinb dc = $&rail_b
  tran 1u $&stop
  let vin = v(vin_source)
  let vinb = v(vinb_source)
  let hys = v(xdut.hys)
  let hysb = v(xdut.hysb)
  let tick = v(xdut.tick)
  echo "wake: case $file written"
  wrdata $file v(vdd) v(vref) v(clk) v(en) v(enb) vin vinb v(pg) v(pgb) hys hysb tick
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(codeb0) v(codeb1) v(codeb2) v(codeb3) v(codeb4) v(codeb5)
  destroy all
  let case = case + 1
end
.endc
