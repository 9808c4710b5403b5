* core transfer and trip points

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vin=1.1 vref=0.6 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 hys=0
.include ../netlist/core.sp

* supply
Vdd VDD 0 {vdd}

* rail through 10 kohm
Vvin vin_source 0 {vin}
Rvin vin_source VIN 10k

* reference through 1 kohm, decoupled at the pin
Vvref vref_source 0 {vref}
Rvref vref_source VREF 1k
Cvref VREF 0 20p

* phases with 3 ns edges and 3 ns of non-overlap, one conversion from 1 us
Vph1 ph1_source 0 PULSE({vdd} 0 1u 3n 3n 15.268u 30.5176u)
Rph1 ph1_source PH1 1k
Vph2 ph2_source 0 PULSE(0 {vdd} 1.006u 3n 3n 15.256u 30.5176u)
Rph2 ph2_source PH2 1k

* code and hysteresis
Vcode0 CODE0 0 {vdd*b0}
Vcode1 CODE1 0 {vdd*b1}
Vcode2 CODE2 0 {vdd*b2}
Vcode3 CODE3 0 {vdd*b3}
Vcode4 CODE4 0 {vdd*b4}
Vcode5 CODE5 0 {vdd*b5}
Vhys HYS 0 {vdd*hys}

* comparator input pair stand-in, its tail and outputs held at VSS as in reset
Vpair pair 0 0
xpair_top pair TOP pair 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_refp pair REFP pair 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

xcore VIN VREF TOP REFP PH1 PH2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HYS VDD 0 core

* Tighten the tolerance, because the default one misreads the VDD charge of a conversion by up to a factor of three.
.option reltol=1e-4

.save v(VDD) v(VREF) v(TOP) v(REFP) v(xcore.xswitches.low_hys) v(xcore.xswitches.ref_hys) v(xcore.xswitches.ph1_buf) v(xcore.xswitches.ph1_bar) v(xcore.xswitches.ph2_buf) v(xcore.BRAIL) v(xcore.BOFF) i(Vdd) i(Vvin) i(Vvref) i(Vph1) i(Vph2)

.control
set num_threads=1

* Keep results in the constant plot, which outlives each run
let supply = 0
let reference = 0
let code_value = 0
let hys_value = 0
let bits = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
let nref = 0
let level = 0
let charge_x = vector(18)
let transfer = vector(18)
let transfer_hys = vector(18)
let transfer_code = vector(18)
let transfer_level = vector(18)
let k = 0
let try_level = 0
let try_count = 0
let first_level = 0
let first_dv = 0
let slope = 0
let last_dv = 0
let ideal = 0
let trip = 0
let error_mv = 0
let worst_trip_mv = 0
let rising32 = 0
let release32 = 0
let q_phase = 0
let shown = 0
let worst_idd_pd = 0
let worst_e_vdd = 0
let worst_q_vref = 0
let worst_rail_settle = 0
let worst_reset_settle = 0
let worst_top_settle = 0
let least_gap = 1e3
let ctotal = 0
let residual = 0
let worst_residual = 0
let top_low = 0
let top_high = 0
let bottom_low = 0
let other_low = 0

* Read the supply and the reference
op
let supply = v(vdd)
let reference = v(vref)
destroy all
echo "core_transfer: supply $&supply V, reference $&reference V"

foreach hysteresis 0 1
  foreach code 0 32 63

    * Set the code bits and HYS
    let code_value = $code
    let hys_value = $hysteresis
    let bits = code_value
    let bit5 = floor(bits / 32)
    let bits = bits - 32 * bit5
    let bit4 = floor(bits / 16)
    let bits = bits - 16 * bit4
    let bit3 = floor(bits / 8)
    let bits = bits - 8 * bit3
    let bit2 = floor(bits / 4)
    let bits = bits - 4 * bit2
    let bit1 = floor(bits / 2)
    let bit0 = bits - 2 * bit1
    alter vcode0 dc = bit0 * supply
    alter vcode1 dc = bit1 * supply
    alter vcode2 dc = bit2 * supply
    alter vcode3 dc = bit3 * supply
    alter vcode4 dc = bit4 * supply
    alter vcode5 dc = bit5 * supply
    alter vhys dc = hys_value * supply
    let nref = 82 + 2 * (1 - hys_value) + code_value
    let ideal = reference * nref / 63

    * Transfer at three rail levels
    foreach vin_level 0.8 1.1 1.4
      let level = $vin_level
      alter vvin dc = level
      tran 50n 16.26u
      meas tran top_end find v(top) at=16.25u
      meas tran refp_end find v(refp) at=16.25u
      let transfer[k] = top_end - refp_end
      let charge_x[k] = nref * reference - 63 * level
      let transfer_hys[k] = hys_value
      let transfer_code[k] = code_value
      let transfer_level[k] = level
      let shown = transfer[k]
      echo "core_transfer: hys $&hys_value code $&code_value vin $&level V, TOP - REFP $&shown V"
      let k = k + 1
      destroy all
    end

    * Find the trip point by Newton steps on a slope from two trials
    if (hys_value = 0) | (code_value = 32)
      let try_level = ideal - 0.01
      let try_count = 0
      repeat 4
        alter vvin dc = try_level
        tran 50n 16.26u
        meas tran top_end find v(top) at=16.25u
        meas tran refp_end find v(refp) at=16.25u
        let last_dv = top_end - refp_end
        if try_count = 0
          let first_level = try_level
          let first_dv = last_dv
          let try_level = ideal + 0.01
        else
          if try_count = 1
            let slope = (last_dv - first_dv) / (try_level - first_level)
          end
          let try_level = try_level - last_dv / slope
        end
        let try_count = try_count + 1
        destroy all
      end
      let trip = try_level
      let error_mv = 1000 * (trip - ideal)
      if abs(error_mv) > worst_trip_mv
        let worst_trip_mv = abs(error_mv)
      end
      if hys_value = 0
        echo "trip_v_code$code = $&trip"
        echo "trip_error_mv_code$code = $&error_mv"
      else
        echo "release_v_code$code = $&trip"
        echo "release_error_mv_code$code = $&error_mv"
      end
      echo "core_transfer: last trial left $&last_dv V at TOP"
      if (hys_value = 0) & (code_value = 32)
        let rising32 = trip
      end
      if (hys_value = 1) & (code_value = 32)
        let release32 = trip
      end
    end

    * Run one whole conversion at the trip level for charge, settling and idle current
    if hys_value = 0
      alter vvin dc = ideal
      tran 10n 31.5u
      meas tran top_end find v(top) at=16.25u
      meas tran q_vdd integ i(vdd) from=0.9u to=31.4176u
      meas tran q_vref integ i(vvref) from=0.9u to=31.4176u
      meas tran q_vin integ i(vvin) from=0.9u to=31.4176u
      meas tran q_ph2 integ i(vph2) from=1.005u to=1.03u
      meas tran q_ph1 integ i(vph1) from=16.27u to=16.295u
      meas tran idd_pd avg i(vdd) from=0.3u to=0.95u
      meas tran ivin_pd avg i(vvin) from=0.3u to=0.95u
      meas tran ivref_pd avg i(vvref) from=0.3u to=0.95u
      let rail_error = abs(v(xcore.brail) - ideal)
      meas tran rail_settle when rail_error=1e-4 fall=last from=16.274u
      let reset_error = abs(v(top) - reference)
      meas tran reset_settle when reset_error=1e-4 fall=last from=16.274u
      let top_error = abs(v(top) - top_end)
      meas tran top_settle when top_error=1e-4 fall=last from=1.009u to=16.25u
      let rail_settle = 1e9 * (rail_settle - 16.274u)
      let reset_settle = 1e9 * (reset_settle - 16.274u)
      let top_settle = 1e9 * (top_settle - 1.009u)

      * Check break-before-make, counting a gate as on from 0.3 V (nfet) or from 0.3 V below VDD (pfet)
      meas tran hys_low_off when v(xcore.xswitches.low_hys)=0.3 fall=1 from=0.99u
      meas tran hys_ref_on when v(xcore.xswitches.ref_hys)=0.3 rise=1 from=0.99u
      meas tran hys_ref_off when v(xcore.xswitches.ref_hys)=0.3 fall=1 from=16.26u
      meas tran hys_low_on when v(xcore.xswitches.low_hys)=0.3 rise=1 from=16.26u
      meas tran rail_n_off when v(xcore.xswitches.ph1_buf)=0.3 fall=1 from=0.99u
      meas tran rail_p_off when v(xcore.xswitches.ph1_bar)=supply-0.3 rise=1 from=0.99u
      meas tran rail_low_on when v(xcore.xswitches.ph2_buf)=0.3 rise=1 from=0.99u
      meas tran rail_low_off when v(xcore.xswitches.ph2_buf)=0.3 fall=1 from=16.26u
      meas tran rail_n_on when v(xcore.xswitches.ph1_buf)=0.3 rise=1 from=16.26u
      meas tran rail_p_on when v(xcore.xswitches.ph1_bar)=supply-0.3 fall=1 from=16.26u
      let least = 1e9 * (hys_ref_on - hys_low_off)
      if 1e9 * (hys_low_on - hys_ref_off) < least
        let least = 1e9 * (hys_low_on - hys_ref_off)
      end
      if 1e9 * (rail_low_on - rail_n_off) < least
        let least = 1e9 * (rail_low_on - rail_n_off)
      end
      if 1e9 * (rail_low_on - rail_p_off) < least
        let least = 1e9 * (rail_low_on - rail_p_off)
      end
      if 1e9 * (rail_n_on - rail_low_off) < least
        let least = 1e9 * (rail_n_on - rail_low_off)
      end
      if 1e9 * (rail_p_on - rail_low_off) < least
        let least = 1e9 * (rail_p_on - rail_low_off)
      end
      echo "break_before_make_ns_code$code = $&least"
      if least < least_gap
        let least_gap = least
      end
      let q_vdd = -1e12 * q_vdd
      let q_vref = -1e12 * q_vref
      let q_vin = -1e12 * q_vin
      let q_phase = -1e12 * (q_ph1 + q_ph2) * supply
      let idd_pd = -1e9 * idd_pd
      let ivin_pd = -1e9 * ivin_pd
      let ivref_pd = -1e9 * ivref_pd
      echo "q_vdd_pc_code$code = $&q_vdd"
      let q_vdd = q_vdd * supply
      echo "e_vdd_pj_code$code = $&q_vdd"
      echo "q_vref_pc_code$code = $&q_vref"
      echo "q_vin_pc_code$code = $&q_vin"
      echo "e_phase_inputs_pj_code$code = $&q_phase"
      echo "idd_pd_na_code$code = $&idd_pd"
      echo "ivin_pd_na_code$code = $&ivin_pd"
      echo "ivref_pd_na_code$code = $&ivref_pd"
      echo "rail_settle_ns_code$code = $&rail_settle"
      echo "reset_settle_ns_code$code = $&reset_settle"
      echo "top_settle_ns_code$code = $&top_settle"
      if q_vdd > worst_e_vdd
        let worst_e_vdd = q_vdd
      end
      if q_vref > worst_q_vref
        let worst_q_vref = q_vref
      end
      if idd_pd > worst_idd_pd
        let worst_idd_pd = idd_pd
      end
      if rail_settle > worst_rail_settle
        let worst_rail_settle = rail_settle
      end
      if reset_settle > worst_reset_settle
        let worst_reset_settle = reset_settle
      end
      if top_settle > worst_top_settle
        let worst_top_settle = top_settle
      end
      destroy all
    end
  end
end

* Fit C_total to the transfers and refer each residual to the rail
let ctotal = mean(charge_x * charge_x) / mean(charge_x * transfer)
echo "ctotal_units = $&ctotal"
let residual = 1000 * (transfer - charge_x / ctotal) * ctotal / 63
let k = 0
repeat 18
  let level = transfer_level[k]
  let shown = residual[k]
  let code_value = transfer_code[k]
  let hys_value = transfer_hys[k]
  echo "core_transfer: hys $&hys_value code $&code_value vin $&level V, residual at the rail $&shown mV"
  let k = k + 1
end
let worst_residual = vecmax(abs(residual))
echo "residual_max_mv = $&worst_residual"

* Drive the rail to both supplies at the widest code settings
alter vcode0 dc = supply
alter vcode1 dc = supply
alter vcode2 dc = supply
alter vcode3 dc = supply
alter vcode4 dc = supply
alter vcode5 dc = supply
alter vhys dc = 0
alter vvin dc = 0
tran 50n 16.26u
meas tran top_high max v(top) from=1u to=16.25u
meas tran bottom_low min v(xcore.brail)
destroy all
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vhys dc = supply
alter vvin dc = supply
tran 50n 16.26u
meas tran top_low min v(top) from=1u to=16.25u
meas tran other_low min v(xcore.brail)
if other_low < bottom_low
  let bottom_low = other_low
end
destroy all
echo "top_high_v = $&top_high"
echo "top_low_v = $&top_low"
echo "brail_low_v = $&bottom_low"

* Summary
let error_mv = 1000 * (rising32 - release32)
echo "hysteresis_mv_code32 = $&error_mv"
echo "trip_error_max_mv = $&worst_trip_mv"
echo "e_vdd_max_pj = $&worst_e_vdd"
echo "q_vref_max_pc = $&worst_q_vref"
echo "idd_pd_max_na = $&worst_idd_pd"
echo "rail_settle_max_ns = $&worst_rail_settle"
echo "reset_settle_max_ns = $&worst_reset_settle"
echo "top_settle_max_ns = $&worst_top_settle"
echo "break_before_make_min_ns = $&least_gap"
.endc

.end
