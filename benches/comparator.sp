seventh-rail comparator on kit capacitors, polarity, decision time and energy at exactly 1 mV
.include comparator_harness.sp

.param first_strobe={period/2}
.csparam period={period}
.csparam first_strobe={first_strobe}

* Use gear integration, because the trapezoidal rule rings on the latch regeneration.
.option method=gear

* reset the plates after each decision and before each transfer
VPHR phrs 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0
+ {first_strobe+1u} 0 {first_strobe+1u+2n} {vdd} {period+0.5u} {vdd} {period+0.5u+2n} 0
+ {first_strobe+period+1u} 0 {first_strobe+period+1u+2n} {vdd} {2*period+0.5u} {vdd} {2*period+0.5u+2n} 0)

* strobe at the clock rate
VPHC phcs 0 pulse(0 {vdd} {first_strobe} 2n 2n {period/2-4n} {period})

* step TOP by +1, -1 and +1 after each reset, scaled by the gain of EIN
VSHAPE shape 0 pwl(0 0 1u 0 1.005u 1 {first_strobe+1.5u} 1 {first_strobe+1.505u} 0
+ {period+1u} 0 {period+1.005u} -1 {first_strobe+period+1.5u} -1 {first_strobe+period+1.505u} 0
+ {2*period+1u} 0 {2*period+1.005u} 1)
RSHAPE shape 0 1meg
EIN inputs 0 shape 0 1m
RIN inputs bottom 1k
RINREF 0 bottomref 1k

* Force time steps of 0.2 ns or less through each strobe. With longer steps
* the gear integrator damps the latch regeneration and leaves it metastable.
VTICK1 tick1 0 pulse(0 1m {first_strobe} 0.2n 0.2n 0.2n 0.8n 250)
VTICK2 tick2 0 pulse(0 1m {first_strobe+period} 0.2n 0.2n 0.2n 0.8n 250)
VTICK3 tick3 0 pulse(0 1m {first_strobe+2*period} 0.2n 0.2n 0.2n 0.8n 250)
RTICK1 tick1 0 1meg
RTICK2 tick2 0 1meg
RTICK3 tick3 0 1meg

.control
set num_threads=1
save v(top) v(refp) v(phc) v(done) v(dec) v(vdd) i(vdd)

* calibrate the plate gain with 10 mV before the first strobe
let before_strobe = first_strobe - 60n
let calibration_stop = first_strobe - 50n
alter @ein[gain]=10m
tran 1n $&calibration_stop 0 1u
meas tran topcal find v(top) at=$&before_strobe
meas tran refcal find v(refp) at=$&before_strobe
let dvcal = topcal - refcal
let amplitude = 1m * 10m / dvcal
alter @ein[gain]=$&amplitude
echo "plate gain calibrated, step $&amplitude V"

* strobe with +1 mV, -1 mV and +1 mV at TOP
let stop = first_strobe + 2 * period + 0.35u
tran 1n $&stop 0 1u
let half = v(vdd)[0] / 2
let second = first_strobe + period - 15n
let third = first_strobe + 2 * period - 15n
let read1 = first_strobe + 0.5u
let read2 = first_strobe + period + 0.5u
let read3 = first_strobe + 2 * period + 0.33u
meas tran top2 find v(top) at=$&second
meas tran ref2 find v(refp) at=$&second
meas tran top3 find v(top) at=$&third
meas tran ref3 find v(refp) at=$&third
meas tran tminus trig v(phc) val=$&half rise=2 targ v(done) val=$&half rise=2
meas tran tplus trig v(phc) val=$&half rise=3 targ v(done) val=$&half rise=3
meas tran dec1 find v(dec) at=$&read1
meas tran dec2 find v(dec) at=$&read2
meas tran dec3 find v(dec) at=$&read3

* count DEC errors (DEC is low while TOP is above REFP)
let errors = (dec1 gt half) + (dec2 lt half) + (dec3 gt half)

* take the energy and the idle current over the second strobe and its reset
let energy_start = first_strobe + period - 0.25u
let energy_stop = first_strobe + 2 * period - 0.25u
let hold_start = first_strobe + period + 3.25u
let hold_stop = period + 30u
let reset_start = 2 * period + 4u
let reset_stop = 2 * period + 15u
meas tran charge integ i(vdd) from=$&energy_start to=$&energy_stop
meas tran ihold avg i(vdd) from=$&hold_start to=$&hold_stop
meas tran ireset avg i(vdd) from=$&reset_start to=$&reset_stop

* report
let plus_mv = (top3 - ref3) * 1000
let minus_mv = (top2 - ref2) * 1000
let plus_ns = tplus * 1e9
let minus_ns = tminus * 1e9
let energy = -charge * v(vdd)[0] * 1e12
let hold_na = -ihold * 1e9
let reset_na = -ireset * 1e9
echo "dv_top_mv = $&plus_mv"
echo "t_decide_ns = $&plus_ns"
echo "dv_top_mv = $&minus_mv"
echo "t_decide_ns = $&minus_ns"
echo "dec_errors = $&errors"
echo "energy_pj = $&energy"
echo "idd_hold_na = $&hold_na"
echo "idd_reset_na = $&reset_na"
.endc
.end
