seventh-rail supply current, channel B off and then both channels running
.include ../netlist/seventh_rail.sp
.include sources.sp
.include fine_steps.sp

* Tighten the truncation error, because at the default the kit flops of the controller can
* toggle on a falling clock edge (seen at ff_hot) or miss a rising one.
.option trtol=1
.param code=32 codeb=16
.csparam period={period}
.csparam run_end={15*period+0.1u}

* supply
Vdd VDD 0 {vdd}

* EN in the first cycle and ENB after seven, each rail well above its threshold
Ven enable_source 0 pwl(0 0 {0.5*period} 0 {0.5*period+edge} {vdd})
Ren enable_source EN 1k
Venb enable_b_source 0 pwl(0 0 {7.5*period} 0 {7.5*period+edge} {vdd})
Renb enable_b_source ENB 1k
Vvin vin_source 0 1.2
Rvin vin_source VIN 10k
Vvinb vinb_source 0 1.0
Rvinb vinb_source VINB 10k

xdut VIN VREF CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG
+ VINB ENB CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 PGB VDD 0 seventh_rail
xload PG 0 0 VDD VDD pg_buffered sky130_fd_sc_hd__inv_1
xloadb PGB 0 0 VDD VDD pgb_buffered sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vdd) i(vref) i(vvin) i(vvinb) v(pg) v(pgb)
tran 1u $&run_end

* average over whole cycles with channel B off, once PG has settled
* Every cycle of a settled macro is the same, so three cycles give the average.
let start = 5*period
let stop = 8*period
meas tran idd_one avg i(vdd) from=$&start to=$&stop
let idd_enb_low_na = -idd_one*1e9
print idd_enb_low_na

* average over three whole cycles with both channels running, once PGB has settled
let start = 12*period
let stop = 15*period
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran iref avg i(vref) from=$&start to=$&stop
meas tran irail avg i(vvin) from=$&start to=$&stop
meas tran irail_b avg i(vvinb) from=$&start to=$&stop
meas tran pg_end find v(pg) at=$&stop
meas tran pgb_end find v(pgb) at=$&stop
let idd_avg_ua = -idd*1e6
let iref_avg_na = -iref*1e9
let irail_avg_na = -irail*1e9
let irail_b_avg_na = -irail_b*1e9
print idd_avg_ua iref_avg_na irail_avg_na irail_b_avg_na pg_end pgb_end
.endc
