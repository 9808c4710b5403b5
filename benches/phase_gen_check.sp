Phase generator check
.include ../netlist/phase_gen.sp
.include clock.sp
.param start=10u
.csparam period={period}
.csparam start={start}

* Use gear with tight truncation and charge tolerances, because with the defaults the steps run
* past the edges of these femtofarad nodes and can settle a latch in its other state.
.options method=gear trtol=1 chgtol=1e-16

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* clock, RUN and DONE enable
Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Rclk clk_source clk 1k
Vrun run_source 0 pwl(0 0 {start+20n} 0 {start+20n+edge} {vdd} {start+5.25*period} {vdd} {start+5.25*period+edge} 0)
Rrun run_source run 1k
Rrunb run_source runb 1k
Vallow allow_source 0 pwl(0 {vdd} {start+3.25*period} {vdd} {start+3.25*period+edge} 0 {start+4.25*period} 0 {start+4.25*period+edge} {vdd})
Rallow allow_source allow 1k

Xdut clk run runb done ph1 ph2 ph1b ph2b phc sela irst selb writea writeb tick vdd 0 phase_gen

* DONE stand-in, about 12 ns after PHC and still high for 12 ns after PHC falls
Xdone1 phc 0 0 vload vload done_delay sky130_fd_sc_hd__buf_1
Rdone done_delay done_slow 20k
Cdone done_slow 0 1p
Xdone2 done_slow allow 0 0 vload vload done sky130_fd_sc_hd__and2_1

* switch driver loads
Cph1 ph1 0 30f
Xph1load1 ph1 0 0 vload vload ph1_load1 sky130_fd_sc_hd__inv_1
Xph1load2 ph1 0 0 vload vload ph1_load2 sky130_fd_sc_hd__inv_1
Xph1load3 ph1 0 0 vload vload ph1_load3 sky130_fd_sc_hd__inv_1
Cph2 ph2 0 30f
Xph2load1 ph2 0 0 vload vload ph2_load1 sky130_fd_sc_hd__inv_1
Xph2load2 ph2 0 0 vload vload ph2_load2 sky130_fd_sc_hd__inv_1
Xph2load3 ph2 0 0 vload vload ph2_load3 sky130_fd_sc_hd__inv_1

Cph1b ph1b 0 30f
Xph1bload1 ph1b 0 0 vload vload ph1b_load1 sky130_fd_sc_hd__inv_1
Xph1bload2 ph1b 0 0 vload vload ph1b_load2 sky130_fd_sc_hd__inv_1
Xph1bload3 ph1b 0 0 vload vload ph1b_load3 sky130_fd_sc_hd__inv_1
Cph2b ph2b 0 30f
Xph2bload1 ph2b 0 0 vload vload ph2b_load1 sky130_fd_sc_hd__inv_1
Xph2bload2 ph2b 0 0 vload vload ph2b_load2 sky130_fd_sc_hd__inv_1
Xph2bload3 ph2b 0 0 vload vload ph2b_load3 sky130_fd_sc_hd__inv_1

* selector gates and decision latch gates
Csela sela 0 8f
Cselb selb 0 8f
Cirst irst 0 10f
Xwriteaload writea 0 0 vload vload writea_load sky130_fd_sc_hd__inv_1
Xwriteblload writeb 0 0 vload vload writeb_load sky130_fd_sc_hd__inv_1

* comparator load
Cphc phc 0 20f

* controller flops on TICK
Xflop1 tick vload vload 0 0 vload vload flop_q1 sky130_fd_sc_hd__dfrtp_1
Xflop2 tick flop_q1 vload 0 0 vload vload flop_q2 sky130_fd_sc_hd__dfrtp_1
Xflop3 tick flop_q2 vload 0 0 vload vload flop_q3 sky130_fd_sc_hd__dfrtp_1
Xflop4 tick flop_q3 vload 0 0 vload vload flop_q4 sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save vdd clk run done ph1 ph2 ph1b ph2b phc sela irst selb writea writeb tick i(Vdd) xdut.gated_clock_bar
tran 50n 255u
let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply
let mid = 0.5*supply

* non-overlap in the third conversion
let t0 = start + 2*period
meas tran ph1_fall when v(ph1)=$&low fall=1 td=$&t0
meas tran ph1_start when v(ph1)=$&high fall=1 td=$&t0
meas tran phc_fall when v(phc)=$&low fall=1 td=$&t0
meas tran ph2_rise when v(ph2)=$&low rise=1 td=$&t0
let t1 = t0 + period/2
meas tran phc_rise when v(phc)=$&mid rise=1 td=$&t1
meas tran done_rise when v(done)=$&mid rise=1 td=$&t1
meas tran ph2_fall when v(ph2)=$&low fall=1 td=$&t1
meas tran ph1_rise when v(ph1)=$&low rise=1 td=$&t1
let t_nov12_ns = (ph2_rise - ph1_fall)*1e9
let t_nov21_ns = (ph1_rise - ph2_fall)*1e9
let t_phc_ph1_ns = (ph1_start - phc_fall)*1e9
let t_done_ns = (done_rise - phc_rise)*1e9
print t_nov12_ns t_nov21_ns t_phc_ph1_ns t_done_ns

* second slot of the third conversion
meas tran sela_fall when v(sela)=$&low fall=1 td=$&t1
meas tran irst_rise when v(irst)=$&low rise=1 td=$&t1
meas tran irst_rise_mid when v(irst)=$&mid rise=1 td=$&t1
meas tran irst_fall when v(irst)=$&low fall=1 td=$&t1
meas tran irst_fall_mid when v(irst)=$&mid fall=1 td=$&t1
meas tran selb_rise when v(selb)=$&low rise=1 td=$&t1
meas tran strobe_b when v(phc)=$&mid rise=1 td=$&irst_fall_mid
meas tran selb_fall when v(selb)=$&low fall=1 td=$&t1
meas tran sela_rise when v(sela)=$&low rise=1 td=$&selb_fall
meas tran writea_max max v(writea) from=$&t1 to=$&irst_rise
meas tran writeb_max max v(writeb) from=$&strobe_b to=$&sela_rise
let t_sela_irst_ns = (irst_rise - sela_fall)*1e9
let t_irst_ns = (irst_fall_mid - irst_rise_mid)*1e9
let t_irst_selb_ns = (selb_rise - irst_fall)*1e9
let t_wait_ns = (strobe_b - irst_fall_mid)*1e9
let t_selb_sela_ns = (sela_rise - selb_fall)*1e9
print t_sela_irst_ns t_irst_ns t_irst_selb_ns t_wait_ns t_selb_sela_ns writea_max writeb_max

* energy of the third conversion
let t2 = t0 - 100n
let t3 = t2 + period
meas tran charge integ i(Vdd) from=$&t2 to=$&t3
let e_conv_pj = -charge*supply*1e12
print e_conv_pj

* no sample and no TICK without DONE
let t4 = start + 3.5*period
let t5 = start + 4*period + 200n
meas tran tick_max_nodone max v(tick) from=$&t4 to=$&t5
meas tran ph2_min_nodone min v(ph2) from=$&t4 to=$&t5
let tick_max_nodone_v = tick_max_nodone
let ph2_min_nodone_v = ph2_min_nodone
print tick_max_nodone_v ph2_min_nodone_v

* PH1 glitch after the clock edge while DONE is still high
let t6 = ph1_fall + 1n
let t7 = start + 2.5*period
meas tran ph1_glitch_max max v(ph1) from=$&t6 to=$&t7
let ph1_glitch_max_v = ph1_glitch_max
print ph1_glitch_max_v

* RUN falling in the transfer phase
let t8 = start + 5.25*period
let t9 = start + 6*period
meas tran ph2_fall_off when v(ph2)=$&low fall=1 td=$&t8
meas tran ph1_rise_off when v(ph1)=$&low rise=1 td=$&t8
meas tran phc_max_off max v(phc) from=$&t8 to=$&t9
let t_nov_runoff_ns = (ph1_rise_off - ph2_fall_off)*1e9
let phc_max_off_v = phc_max_off
print t_nov_runoff_ns phc_max_off_v

* power-down current with the clock running
let t10 = start + 8*period
meas tran idd_pd avg i(Vdd) from=$&t9 to=$&t10
meas tran gated_clock_bar_min_pd min v(xdut.gated_clock_bar) from=$&t9 to=$&t10
let idd_pd_na = -idd_pd*1e9
let gated_clock_bar_droop_pd_v = supply - gated_clock_bar_min_pd
print idd_pd_na gated_clock_bar_droop_pd_v

* overlap of PH1 and PH2 over the whole run
let lower = (v(ph1) lt v(ph2))*v(ph1) + (v(ph1) ge v(ph2))*v(ph2)
let overlap_max_v = vecmax(lower)
print overlap_max_v
* PH1B and PH2B while RUNB is high; RUNB falls here with RUN, which the controller does only with EN
let lower_b = (v(ph1b) lt v(ph2b))*v(ph1b) + (v(ph1b) ge v(ph2b))*v(ph2b)
let running = time lt t8
let overlap_b_max_v = vecmax(lower_b*running)
let lower_select = (v(sela) lt v(selb))*v(sela) + (v(sela) ge v(selb))*v(selb)
let lower_reset_a = (v(sela) lt v(irst))*v(sela) + (v(sela) ge v(irst))*v(irst)
let lower_reset_b = (v(selb) lt v(irst))*v(selb) + (v(selb) ge v(irst))*v(irst)
let select_overlap_max_v = vecmax(lower_select)
let reset_overlap_max_v = vecmax(lower_reset_a + lower_reset_b)
print overlap_b_max_v select_overlap_max_v reset_overlap_max_v

* count TICK rising edges, five expected
let n = length(v(tick))
let above = v(tick) gt mid
let late = above[1,n-1]
let early = above[0,n-2]
let tick_rises = mean(late gt early)*(n-1)
print tick_rises
.endc
.end
