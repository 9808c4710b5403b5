seventh-rail trip points near the model's prediction, one conversion a trial
.include ../netlist/seventh_rail_analog.sp
.include sources.sp

.param rail=1.1 clock_delay=2u
.csparam vdd={vdd}
.csparam strobe_at={clock_delay+period/2}
.csparam energy_from={clock_delay-100n}

* supply
Vdd VDD 0 {vdd}

* RUN and HYS as the controller would drive them
Vrun run_source 0 pwl(0 0 1u 0 {1u+edge} {vdd})
Rrun run_source RUN 1k
Rhys 0 HYS 1k

* rail
Vvin vin_source 0 {rail}
Rvin vin_source VIN 10k

xdut VIN VREF CLK RUN HYS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC TICK VDD 0 seventh_rail_analog

* next stage: the controller's flops
xdec_load TICK DEC VDD 0 0 VDD VDD dec_q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(dec) v(xdut.done) i(vdd)

* thresholds to search, set by the model bench
let search_count = 1
let search_codes = vector(8)
let search_centres = vector(8)
let search_codes[0] = 32
let search_centres[0] = 1.1

* The search spans 8 mV either side of the model's prediction, so a trip point outside it
* reads as the nearer end and still counts as a miss of the 5 mV agreement.
let span = 0.008
let read_at = 20u
let before_strobe = strobe_at - 10n
let unresolved = 0
let energy = 0
let trials = 0
let index = 0
while index < search_count
  let code = search_codes[index]
  let low = search_centres[index] - span
  let high = search_centres[index] + span
  let bit_level = vdd * (floor(code / 1) % 2)
  alter vcode0 dc = bit_level
  let bit_level = vdd * (floor(code / 2) % 2)
  alter vcode1 dc = bit_level
  let bit_level = vdd * (floor(code / 4) % 2)
  alter vcode2 dc = bit_level
  let bit_level = vdd * (floor(code / 8) % 2)
  alter vcode3 dc = bit_level
  let bit_level = vdd * (floor(code / 16) % 2)
  alter vcode4 dc = bit_level
  let bit_level = vdd * (floor(code / 32) % 2)
  alter vcode5 dc = bit_level
  let step = 0
  while step < 6
    let middle = (low + high) / 2
    alter vvin dc = $&middle
    tran 1u 20.5u
    meas tran dec find v(dec) at=$&read_at

    * count a trial whose latch never resolved
    meas tran done_before find v(xdut.done) at=$&before_strobe
    meas tran done_after find v(xdut.done) at=$&read_at
    if done_before > vdd / 2 | done_after < vdd / 2
      let unresolved = unresolved + 1
      echo "model_trip: code $&code, rail $&middle V, DONE did not rise after the strobe"
    end

    * add the supply charge of the conversion
    meas tran supply_charge integ i(vdd) from=$&energy_from to=$&read_at
    let energy = energy - vdd * supply_charge
    let trials = trials + 1

    if dec > vdd / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trip = (low + high) / 2
  echo "model_trip: code $&code trips at $&trip V"
  let index = index + 1
end

* report the unresolved trials and the energy of one conversion
let unresolved_trials = unresolved
let energy_pj = energy / trials * 1e12
print unresolved_trials energy_pj
.endc
.end
