seventh-rail core transfer of both channels' cores, trip points and bank weights
.include ../netlist/array_units.sp
.include ../netlist/preamp.sp
.include sources.sp

.param rail=0.8 hys=0 gap=3n sample_end=1u
.param transfer_end={sample_end+period/2}
.param stop_at={transfer_end+0.5u}
.csparam vref={vref}
.csparam supply={vdd}
.csparam transfer_end={transfer_end}
.csparam stop_at={stop_at}
.csparam rail_units={rail_units}
.csparam offset_units={offset_units}
.csparam hysteresis_units={hysteresis_units}
.csparam bit0_units={bit0_units}
.csparam bit1_units={bit1_units}
.csparam bit2_units={bit2_units}
.csparam bit3_units={bit3_units}
.csparam bit4_units={bit4_units}
.csparam bit5_units={bit5_units}

* supply
Vdd VDD 0 {vdd}

* rails through 10 kohm, one source a core
Vvin vin_source 0 {rail}
Rvin vin_source VIN 10k
Vvinb vinb_source 0 {rail}
Rvinb vinb_source VINB 10k

* HYS as the controller drives it
Vhys hys_source 0 {vdd*hys}
Rhys hys_source HYS 1k

* one conversion: sample until sample_end, transfer for the high half of CLK, then sample again
Vph1 ph1_source 0 pwl(0 {vdd} {sample_end} {vdd} {sample_end+edge} 0
+ {transfer_end+edge+gap} 0 {transfer_end+2*edge+gap} {vdd})
Rph1 ph1_source PH1 1k
Vph2 ph2_source 0 pwl(0 0 {sample_end+edge+gap} 0 {sample_end+2*edge+gap} {vdd}
+ {transfer_end} {vdd} {transfer_end+edge} 0)
Rph2 ph2_source PH2 1k

* both cores on the same phases, codes and HYS
xcore VIN VREF TOP REFP PH1 PH2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HYS VDD 0 core
xcoreb VINB VREF TOPB REFPB PH1 PH2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HYS VDD 0 core

* next stage of each core: a preamp in reset, with its input wires
xpreamp TOP REFP 0 outp outn VDD 0 preamp
Cwtop TOP 0 3f
Cwrefp REFP 0 3f
xpreampb TOPB REFPB 0 outpb outnb VDD 0 preamp
Cwtopb TOPB 0 3f
Cwrefpb REFPB 0 3f

.control
set num_threads=1
save v(top) v(refp) v(topb) v(refpb) v(xcore.brail) v(xcoreb.brail)

* Keep every result in the constant plot, which outlives each run.
let count = 20
let conversion_code = vector(count) * 0
let conversion_hys = vector(count) * 0
let conversion_level = vector(count) * 0
let charge = vector(count) * 0
let transfer = vector(count) * 0
let transfer_b = vector(count) * 0
let nominal = vector(7)
let weight = vector(7)
let weight_b = vector(7)
let read_at = transfer_end - 10n
let brail_low = 10
let top_low = 10
let k = 0
let bit = 0
let units = 0
let level = 0
let bits = 0
let bit_level = 0
let hys_value = 0
let step = 0
let step_b = 0
let trip = 0
let trip_b = 0
let ideal = 0
let error_mv = 0
let error_b_mv = 0

* list the conversions: each CODE bit toggled about its own centre
let nominal[0] = bit0_units
let nominal[1] = bit1_units
let nominal[2] = bit2_units
let nominal[3] = bit3_units
let nominal[4] = bit4_units
let nominal[5] = bit5_units
let nominal[6] = hysteresis_units
while bit < 6
  let units = nominal[bit]
  let level = vref * (offset_units + hysteresis_units + units / 2) / rail_units
  let conversion_level[k] = level
  let k = k + 1
  let conversion_code[k] = 2 ^ bit
  let conversion_level[k] = level
  let k = k + 1
  let bit = bit + 1
end

* list the hysteresis toggle about its centre
let conversion_hys[k] = 1
let conversion_level[k] = vref * (offset_units + hysteresis_units / 2) / rail_units
let k = k + 1
let conversion_level[k] = vref * (offset_units + hysteresis_units / 2) / rail_units
let k = k + 1

* list 10 mV either side of the rising trip point at codes 0, 32 and 63
foreach code 0 32 63
  let conversion_code[k] = $code
  let conversion_level[k] = vref * (offset_units + hysteresis_units + $code) / rail_units - 0.01
  let k = k + 1
  let conversion_code[k] = $code
  let conversion_level[k] = vref * (offset_units + hysteresis_units + $code) / rail_units + 0.01
  let k = k + 1
end

echo "core_transfer: supply $&supply V, reference $&vref V"

* run each conversion on both cores and keep TOP minus REFP at the end of the transfer
let k = 0
while k < count
  let bits = conversion_code[k]
  let bit_level = supply * (floor(bits / 1) % 2)
  alter vcode0 dc = bit_level
  let bit_level = supply * (floor(bits / 2) % 2)
  alter vcode1 dc = bit_level
  let bit_level = supply * (floor(bits / 4) % 2)
  alter vcode2 dc = bit_level
  let bit_level = supply * (floor(bits / 8) % 2)
  alter vcode3 dc = bit_level
  let bit_level = supply * (floor(bits / 16) % 2)
  alter vcode4 dc = bit_level
  let bit_level = supply * (floor(bits / 32) % 2)
  alter vcode5 dc = bit_level
  let hys_value = conversion_hys[k]
  let bit_level = supply * hys_value
  alter vhys dc = bit_level
  let level = conversion_level[k]
  alter vvin dc = level
  alter vvinb dc = level

  * Let the steps grow to 1 us through the flat transfer, which halves the cost of a conversion
  * and moved TOP by 3 uV at most at tt.
  tran 50n $&stop_at 0 1u
  meas tran top_end find v(top) at=$&read_at
  meas tran refp_end find v(refp) at=$&read_at
  meas tran topb_end find v(topb) at=$&read_at
  meas tran refpb_end find v(refpb) at=$&read_at
  meas tran brail_min min v(xcore.brail)
  meas tran brail_min_b min v(xcoreb.brail)
  meas tran top_min min v(top)
  meas tran top_min_b min v(topb)
  let transfer[k] = top_end - refp_end
  let transfer_b[k] = topb_end - refpb_end
  let charge[k] = (offset_units + hysteresis_units * (1 - conversion_hys[k]) + bits) * vref - rail_units * level
  let shown = 1000 * transfer[k]
  let shown_b = 1000 * transfer_b[k]
  echo "core_transfer: code $&bits, HYS $&hys_value, rail $&level V, TOP - REFP $&shown mV, TOPB - REFPB $&shown_b mV"
  let brail_low = min(brail_low, min(brail_min, brail_min_b))
  let top_low = min(top_low, min(top_min, top_min_b))
  destroy all
  let k = k + 1
end

* fit C_total in units to every conversion of each core
let spread = mean((charge - mean(charge)) ^ 2)
let ctotal = spread / mean((charge - mean(charge)) * (transfer - mean(transfer)))
let ctotal_b = spread / mean((charge - mean(charge)) * (transfer_b - mean(transfer_b)))
let offset_mv = 1000 * (mean(transfer) - mean(charge) / ctotal)
let offset_b_mv = 1000 * (mean(transfer_b) - mean(charge) / ctotal_b)
echo "ctotal_units = $&ctotal"
echo "ctotal_b_units = $&ctotal_b"
echo "transfer_offset_mv = $&offset_mv"
echo "transfer_offset_b_mv = $&offset_b_mv"

* weigh each CODE bit and the hysteresis bank by its step, on each core
let bit = 0
while bit < 6
  let weight[bit] = (transfer[2 * bit + 1] - transfer[2 * bit]) * ctotal / vref
  let weight_b[bit] = (transfer_b[2 * bit + 1] - transfer_b[2 * bit]) * ctotal_b / vref
  let bit = bit + 1
end
let weight[6] = (transfer[13] - transfer[12]) * ctotal / vref
let weight_b[6] = (transfer_b[13] - transfer_b[12]) * ctotal_b / vref
let weight_bit0_units = weight[0]
let weight_bit1_units = weight[1]
let weight_bit2_units = weight[2]
let weight_bit3_units = weight[3]
let weight_bit4_units = weight[4]
let weight_bit5_units = weight[5]
let weight_hysteresis_units = weight[6]
let weight_bit0_b_units = weight_b[0]
let weight_bit1_b_units = weight_b[1]
let weight_bit2_b_units = weight_b[2]
let weight_bit3_b_units = weight_b[3]
let weight_bit4_b_units = weight_b[4]
let weight_bit5_b_units = weight_b[5]
let weight_hysteresis_b_units = weight_b[6]
print weight_bit0_units weight_bit1_units weight_bit2_units weight_bit3_units weight_bit4_units weight_bit5_units
print weight_hysteresis_units
print weight_bit0_b_units weight_bit1_b_units weight_bit2_b_units weight_bit3_b_units weight_bit4_b_units
print weight_bit5_b_units weight_hysteresis_b_units

* report the worse core's largest weight error
let weight_error_units = max(vecmax(abs(weight - nominal)), vecmax(abs(weight_b - nominal)))
print weight_error_units

* weigh the rail bank by the rail step at code 32
let rail_weight = -(transfer[17] - transfer[16]) / (conversion_level[17] - conversion_level[16]) * ctotal
let rail_weight_b = -(transfer_b[17] - transfer_b[16]) / (conversion_level[17] - conversion_level[16]) * ctotal_b
echo "weight_rail_units = $&rail_weight"
echo "weight_rail_b_units = $&rail_weight_b"

* find each rising trip point where TOP crosses REFP, and keep the worse core's error
let k = 14
foreach code 0 32 63
  let ideal = vref * (offset_units + hysteresis_units + $code) / rail_units
  let step = (transfer[k + 1] - transfer[k]) / (conversion_level[k + 1] - conversion_level[k])
  let step_b = (transfer_b[k + 1] - transfer_b[k]) / (conversion_level[k + 1] - conversion_level[k])
  if step < 0
    let trip = conversion_level[k] - transfer[k] / step
    let error_mv = 1000 * (trip - ideal)
  else
    echo "core_transfer: TOP rises with the rail at code $code, so core A's rail bank is driven the wrong way"
    let error_mv = 1000
  end
  if step_b < 0
    let trip_b = conversion_level[k] - transfer_b[k] / step_b
    let error_b_mv = 1000 * (trip_b - ideal)
  else
    echo "core_transfer: TOPB rises with the rail at code $code, so core B's rail bank is driven the wrong way"
    let error_b_mv = 1000
  end
  let shown = max(abs(error_mv), abs(error_b_mv))
  echo "core_transfer: code $code trips at $&trip V on core A and $&trip_b V on core B against $&ideal V"
  echo "trip_shift_mv_code$code = $&error_mv"
  echo "trip_shift_b_mv_code$code = $&error_b_mv"
  echo "trip_error_mv = $&shown"
  let k = k + 2
end

* report the lowest bottom plate and TOP of either core
echo "brail_low_v = $&brail_low"
echo "top_low_v = $&top_low"
.endc
.end
