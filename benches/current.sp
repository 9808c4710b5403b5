seventh-rail supply current over eight conversions
.include ../netlist/seventh_rail.sp
.include sources.sp

* Tighten the truncation error, because at the default the kit flops of the controller can
* toggle on a falling clock edge (seen at ff_hot) or miss a rising one.
.option trtol=1
.csparam period={period}
.csparam run_end={16*period+0.1u}

* supply
Vdd VDD 0 {vdd}

* enable in the first cycle, rail well above the threshold of code 32
Ven enable_source 0 pwl(0 0 {0.5*period} 0 {0.5*period+edge} {vdd})
Ren enable_source EN 1k
Vvin vin_source 0 1.2
Rvin vin_source VIN 10k

xdut VIN VREF CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG VDD 0 seventh_rail
xload PG 0 0 VDD VDD pg_buffered sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vdd) i(vref) i(vvin) v(pg)
tran 1u $&run_end

* average over eight whole cycles once PG has settled
let start = 8*period
let stop = 16*period
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran iref avg i(vref) from=$&start to=$&stop
meas tran irail avg i(vvin) from=$&start to=$&stop
meas tran pg_end find v(pg) at=$&stop
let idd_avg_ua = -idd*1e6
let iref_avg_na = -iref*1e9
let irail_avg_na = -irail*1e9
print idd_avg_ua iref_avg_na irail_avg_na pg_end
.endc
