seventh-rail comparator input offset at TOP
.include comparator_harness.sp

.param first_strobe={period/2}
.csparam first_strobe={first_strobe}

* Use gear integration, because the trapezoidal rule rings on the latch regeneration.
.option method=gear

* reset the plates
VPHR phrs 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)

* strobe half a clock period after the start
VPHC phcs 0 pulse(0 {vdd} {first_strobe} 2n 2n {period/2-4n} {period})

* step the TOP plate after the reset, by the gain of EIN
VSHAPE shape 0 pwl(0 0 1u 0 1.005u 1)
RSHAPE shape 0 1meg
EIN inputs 0 shape 0 0
RIN inputs bottom 1k
RINREF 0 bottomref 1k

* Force time steps of 0.2 ns or less through the strobe. With longer steps
* the gear integrator damps the latch regeneration and leaves it metastable.
VTICK tick 0 pulse(0 1m {first_strobe} 0.2n 0.2n 0.2n 0.8n 80)
RTICK tick 0 1meg

.control
set num_threads=1
save v(top) v(refp) v(dec) v(vdd)
let low = -10m
let high = 10m
let dvlow = -10m
let dvhigh = 10m
let step = 0
let before_strobe = first_strobe - 8n
let read_at = first_strobe + 190n
let stop = first_strobe + 200n

* bisect the step between -10 and +10 mV down to a 10 uV bracket
repeat 11
  let middle = (low + high) / 2
  alter @ein[gain]=$&middle
  tran 1n $&stop 0 1u
  meas tran dectop find v(top) at=$&before_strobe
  meas tran decref find v(refp) at=$&before_strobe
  meas tran decision find v(dec) at=$&read_at
  let half = v(vdd)[0] / 2
  let step = step + 1
  if decision gt half
    let low = middle
    let dvlow = dectop - decref
  else
    let high = middle
    let dvhigh = dectop - decref
  end
  echo "step $&step: input $&middle V, dec $&decision V"
  destroy all
end

* report TOP minus REFP at the strobe, midway across the last bracket
let offset = (dvlow + dvhigh) / 2 * 1000
echo "offset_mv = $&offset"
.endc
.end
