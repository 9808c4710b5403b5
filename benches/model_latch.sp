seventh-rail latch regeneration for the model, comparator on kit capacitors
.include comparator_harness.sp

* Use gear integration, because the trapezoidal rule rings on the latch regeneration.
.option method=gear

.param first_strobe=4u
.csparam first_strobe={first_strobe}
.csparam vdd={vdd}

* reset the plates, then release them a microsecond before the step
VPHR phrs 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)

* one strobe
VPHC phcs 0 pwl(0 0 {first_strobe} 0 {first_strobe+2n} {vdd})

* step the bottom plate at 1 us by the gain of EIN, which the control section sets
VSHAPE shape 0 pwl(0 0 1u 0 1.005u 1)
RSHAPE shape 0 1meg
EIN inputs 0 shape 0 1m
RIN inputs bottom 1k
RINREF 0 bottomref 1k

* Force time steps of 0.1 ns or less for 60 ns from the strobe, so that the
* integrator neither damps the regeneration nor blurs the time of DONE.
VTICK tick 0 pulse(0 1m {first_strobe} 0.1n 0.1n 0.1n 0.4n 150)
RTICK tick 0 1meg

.control
set num_threads=1
save v(top) v(refp) v(phc) v(done) v(dec) v(vdd)

* Strobe once at each level at TOP, both signs, from 0.03 to 1 mV, where the
* preamp is linear: a factor of 33 spans 3.5 regeneration times, several
* times the timing error. Above a few mV the preamp limits and the delay no
* longer follows the log law.
* The loop's vectors are made before the first analysis, so that every run sees them.
compose levels values 0.03m 0.1m 0.3m 1m
let before_strobe = first_strobe - 60n
let calibration_stop = first_strobe - 50n
let stop = first_strobe + 100n
let half = vdd / 2
let per_volt = 0
let gain = 0
let index = 0

* calibrate the plate gain with 10 mV before the strobe
alter @ein[gain]=10m
tran 1n $&calibration_stop 0 1u
meas tran topcal find v(top) at=$&before_strobe
meas tran refcal find v(refp) at=$&before_strobe
let per_volt = (topcal - refcal) / 10m
while index < 2 * length(levels)
  let level = levels[index % length(levels)] * (1 - 2 * floor(index / length(levels)))
  let gain = level / per_volt
  alter @ein[gain]=$&gain
  tran 1n $&stop 0 1u
  meas tran plate_top find v(top) at=$&before_strobe
  meas tran plate_ref find v(refp) at=$&before_strobe
  meas tran strobe when v(phc)=$&half rise=1
  meas tran done when v(done)=$&half rise=1
  meas tran dec find v(dec) at=$&stop
  let level_mv = (plate_top - plate_ref) * 1000
  let time_ns = (done - strobe) * 1e9
  echo "model_latch: $&level_mv mV at TOP, DONE after $&time_ns ns, DEC $&dec V"
  let index = index + 1
end
.endc
.end
