seventh-rail power-down current with the clock running
.include ../netlist/seventh_rail.sp
.include sources.sp

* Tighten the truncation error, because at the default the kit flops of the controller can
* toggle on a falling clock edge (seen at ff_hot) or miss a rising one.
.option trtol=1
.csparam period={period}
.csparam run_end={12*period+0.1u}

* supply, ramped while EN is low
Vdd VDD 0 pwl(0 0 10u {vdd})

* EN held low and ENB high, both rails above their thresholds
* EN alone must hold the whole macro in power-down, so ENB is left high.
Ven enable_source 0 0
Ren enable_source EN 1k
Venb enable_b_source 0 pwl(0 0 10u {vdd})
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
save i(vdd) v(pg) v(pgb)
tran 1u $&run_end

* average over eight whole cycles after the start-up transient
let start = 4*period
let stop = 12*period
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran pg_max max v(pg) from=$&start to=$&stop
meas tran pgb_max max v(pgb) from=$&start to=$&stop
let idd_pd_na = -idd*1e9
print idd_pd_na pg_max pgb_max
.endc
