Controller check
.include ../build/controller.sp
.include clock.sp
.param start=5u
.csparam period={period}
.csparam start={start}

* Use gear with tight truncation and charge tolerances, because with the defaults the steps run
* past the edges of these femtofarad nodes and can settle a latch in its other state.
.options method=gear trtol=1 chgtol=1e-16

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* clock and both enables
Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Rclk clk_source clk 1k
Ven en_source 0 pwl(0 0 {start+2.7*period} 0 {start+2.7*period+edge} {vdd} {start+16.25*period} {vdd} {start+16.25*period+edge} 0)
Ren en_source en 1k
Renb en_source enb 1k

* sample phase from the phase generator, held high until RUN starts conversions
Vtick tick_source 0 pulse({vdd} 0 {start+4*period+10n} {edge} {edge} {period/2+90n-edge} {period})
Rtick tick_source tick 1k

* decisions of both channels: agree, disagree twice then agree, disagree three times, then release
Vdec dec_source 0 pwl(0 0
+ {start+5.25*period} 0 {start+5.25*period+edge} {vdd}
+ {start+7.25*period} {vdd} {start+7.25*period+edge} 0
+ {start+8.25*period} 0 {start+8.25*period+edge} {vdd}
+ {start+11.25*period} {vdd} {start+11.25*period+edge} 0
+ {start+12.25*period} 0 {start+12.25*period+edge} {vdd}
+ {start+13.25*period} {vdd} {start+13.25*period+edge} 0)
Rdec dec_source dec 1k

Xdut clk en enb tick dec dec run runb hys hysb pg pgb vdd 0 controller

* next stages
Xrunload1 run 0 0 vload vload run_load1 sky130_fd_sc_hd__inv_1
Xrunload2 run 0 0 vload vload run_load2 sky130_fd_sc_hd__inv_1
Xhysload hys 0 0 vload vload hys_load sky130_fd_sc_hd__inv_1
Xpgload pg 0 0 vload vload pg_load sky130_fd_sc_hd__inv_1
Xrunbload1 runb 0 0 vload vload runb_load1 sky130_fd_sc_hd__inv_1
Xrunbload2 runb 0 0 vload vload runb_load2 sky130_fd_sc_hd__inv_1
Xhysbload hysb 0 0 vload vload hysb_load sky130_fd_sc_hd__inv_1
Xpgbload pgb 0 0 vload vload pgb_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd clk en tick dec run hys pg runb hysb pgb i(Vdd)
tran 100n 511.6u
let supply = v(vdd)[0]
let mid = supply/2

* power-down current with the clock running
let t0 = start + 0.5*period
let t1 = start + 2.5*period
meas tran idd_pd avg i(Vdd) from=$&t0 to=$&t1
let idd_pd_na = -idd_pd*1e9
print idd_pd_na

* wake: RUN after the first and second clock edges
let t2 = start + 3.25*period
let t3 = start + 4.25*period
meas tran run_edge1 find v(run) at=$&t2
meas tran run_edge2 find v(run) at=$&t3
meas tran runb_edge1 find v(runb) at=$&t2
meas tran runb_edge2 find v(runb) at=$&t3
let errors = (run_edge1 gt mid) + (run_edge2 lt mid) + (runb_edge1 gt mid) + (runb_edge2 lt mid)

* vote: flag after each decision
let expected = vector(12)*0
let expected[6] = 1
let expected[7] = 1
let expected[8] = 1
let expected[9] = 1
let expected[10] = 1
let pg_levels = vector(12)*0
let hys_levels = vector(12)*0
let j = 0
while j lt 12
  let t4 = start + (j + 4.5)*period + 2u
  meas tran pg_now find v(pg) at=$&t4
  meas tran hys_now find v(hys) at=$&t4
  meas tran pgb_now find v(pgb) at=$&t4
  meas tran hysb_now find v(hysb) at=$&t4
  let pg_levels[j] = pg_now gt mid
  let hys_levels[j] = hys_now gt mid
  let errors = errors + (pg_levels[j] ne expected[j]) + (hys_levels[j] ne expected[j])
  let errors = errors + ((pgb_now gt mid) ne expected[j]) + ((hysb_now gt mid) ne expected[j])
  let j = j + 1
end
let pg_after_agree = pg_levels[0]
let pg_after_two_disagree_agree = pg_levels[3]
let pg_after_three_disagree = pg_levels[6]
let hys_after_three_disagree = hys_levels[6]
let pg_after_release = pg_levels[11]
print pg_after_agree pg_after_two_disagree_agree pg_after_three_disagree hys_after_three_disagree pg_after_release

* power-down: PG and PGB at once, RUN, RUNB, HYS and HYSB by reset
let t5 = start + 16.25*period + 50n
meas tran pg_off find v(pg) at=$&t5
meas tran run_off find v(run) at=$&t5
meas tran hys_off find v(hys) at=$&t5
meas tran pgb_off find v(pgb) at=$&t5
meas tran runb_off find v(runb) at=$&t5
meas tran hysb_off find v(hysb) at=$&t5
let errors = errors + (pg_off gt mid) + (run_off gt mid) + (hys_off gt mid)
let errors = errors + (pgb_off gt mid) + (runb_off gt mid) + (hysb_off gt mid)
let vote_errors = errors
print vote_errors
.endc
.end
