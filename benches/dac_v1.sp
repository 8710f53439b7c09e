DECANT DAC against v1: static current of each side and transition charge
.param tper=976.5625n
.include benches/chain_cells.spice
.include benches/chain_supplies.spice

* tighten the tolerance for charges of a few ppm of a period's
.options method=gear reltol=1e-5

vccd vccd 0 {vdd}

* input at zero through the source resistors, 0.6 V common mode
vinp sp 0 {0.6 + 0}
vinn sn 0 {0.6 + 0}

* bias, the DAC, integrator1 and C1, CMFB1 closed at cm1, reset released
xchain vdda 0 iref bias_en boost range dacp dacn dp dn cm1
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 dac_chain
xint vdda 0 inp inn v1p v1n cm1 cm1 pb_tail pb_cas pb_cmfb vcm1 bias_en integrator1
xcap v1p v1n rst bias_en 0 vdda integrator1_cap
vrst rst 0 0

* sense the DAC's own terminal currents
vsensep v1p dacp 0
vsensen v1n dacn 0

* v1 set by a differential pair of sources around mid
* With rcm open, CMFB1 sets mid to the loop's own common mode; the bench reads it once and
* then ties mid to it, shifted, through rcm.
vhalfp v1p mid 0
vhalfn mid v1n 0
vcm cm_force 0 0.9
rcm mid cm_force 1e12

* data and its complement with edges on whole clocks
* Three clocks of 0, twelve of 1 and twelve of 0: a rise at clock 3 and a fall at clock 15.
* With v1 away from zero the tail moves at each transition and the sink's drain follows it
* with a time constant of about a clock at ff_hot, so every level is held for twelve.
vdata data_src 0 pwl(0 0 {3*tper - 0.5n} 0 {3*tper + 0.5n} {vdd}
+ {15*tper - 0.5n} {vdd} {15*tper + 0.5n} 0)
vdatab datab_src 0 pwl(0 {vdd} {3*tper - 0.5n} {vdd} {3*tper + 0.5n} 0
+ {15*tper - 0.5n} 0 {15*tper + 0.5n} {vdd})
xbuf data_src 0 0 vccd vccd data sky130_fd_sc_hd__buf_2
xbufb datab_src 0 0 vccd vccd datab sky130_fd_sc_hd__buf_2

* make before break as the quantizer's SR latch does: the rising line leads
xlate1 data 0 0 vdda vdda data_mid sky130_fd_sc_hd__dlygate4sd3_1
xlate2 data_mid 0 0 vdda vdda data_late sky130_fd_sc_hd__dlygate4sd3_1
xlateb1 datab 0 0 vdda vdda datab_mid sky130_fd_sc_hd__dlygate4sd3_1
xlateb2 datab_mid 0 0 vdda vdda datab_late sky130_fd_sc_hd__dlygate4sd3_1
xnorp data data_late 0 0 vdda vdda dp_b sky130_fd_sc_hd__nor2_1
xnorn datab datab_late 0 0 vdda vdda dn_b sky130_fd_sc_hd__nor2_1

* the quantizer's own switch drivers, with its dp and dn wire loads
xdpp dp dp_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xdpn dp dp_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xdnp dn dn_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xdnn dn dn_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
cwdp dp 0 20f
cwdn dn 0 20f

.csparam logic_high = {vdd}
.csparam tper = {tper}

.control
save v(dp) v(dn) v(vdda) v(mid) vsensep#branch vsensen#branch

* take every figure with range low, then with range high
foreach level 0 1
  set tail = ""
  if $level = 1
    set tail = "_high"
    echo "range high"
    alter vrange dc = $&logic_high
  else
    echo "range low"
  end

  * read the loop's common mode with v1 at zero and mid free
  echo "phase: operating point with the common mode free"
  alter vhalfp dc = 0
  alter vhalfn dc = 0
  alter rcm = 1e12
  op
  let cm_loop = v(mid)
  echo "loop common mode $&cm_loop V"
  if cm_loop < 0.2 or cm_loop > 1.6
    echo "error: the v1 common mode is off its range"
    quit 1
  end
  set cm_loop = "$&cm_loop"
  destroy all
  alter rcm = 1m

  * zero first, so every row can be referred to it
  let row = 0
  foreach shift 0 -0.05 0.05
    foreach v1 0 -0.1 -0.05 0.05 0.1 -0.2 0.2
      * skip all but zero and +-100 mV with the common mode shifted
      * A continue inside a nested foreach leaves the inner loop in this ngspice, so a flag is used.
      let wanted = 1
      if $shift <> 0 and abs($v1) > 0.01 and abs($v1) < 0.09
        let wanted = 0
      end
      if $shift <> 0 and abs($v1) > 0.15
        let wanted = 0
      end
      if wanted > 0
        let half_v1 = $v1 / 2
        let cm_value = $cm_loop + $shift
        alter vhalfp dc = half_v1
        alter vhalfn dc = half_v1
        alter vcm dc = cm_value
        echo "phase: v1 $v1 V, common mode shifted by $shift V"
        tran 0.2384185791015625n 26.3671875u 0 5n
        let vsupply = -1
        meas tran vsupply FIND v(vdda) AT=1u
        if vsupply < 0
          echo "error: the supply was not measured"
          quit 1
        end
        let half_value = vsupply / 2
        set half = "$&half_value"

        * switching instants: the later gate crossing
        let t_rise = 3 * tper
        let t_fall = 15 * tper
        let t_dp_up = -1
        let t_dn_down = -1
        let t_dn_up = -1
        let t_dp_down = -1
        meas tran t_dp_up WHEN v(dp)=$half RISE=1 TD=$&t_rise
        meas tran t_dn_down WHEN v(dn)=$half FALL=1 TD=$&t_rise
        meas tran t_dn_up WHEN v(dn)=$half RISE=1 TD=$&t_fall
        meas tran t_dp_down WHEN v(dp)=$half FALL=1 TD=$&t_fall
        if t_dp_up < t_rise or t_dn_down < t_rise or t_dn_up < t_fall or t_dp_down < t_fall
          echo "error: a DAC gate did not switch"
          quit 1
        end
        let switch_rise = max(t_dp_up, t_dn_down) - t_rise
        let switch_fall = max(t_dn_up, t_dp_down) - t_fall
        set switch_rise = "$&switch_rise"
        set switch_fall = "$&switch_fall"

        * running charges on a grid of 4096 points a clock
        let q_one = integ(i(vsensep) - i(vsensen))
        let q_p = integ(i(vsensep))
        let q_n = integ(i(vsensen))
        linearize q_one q_p q_n
        if abs(time[110592] - 27 * tper) > 1p
          echo "error: the linearized grid is not 4096 points a clock"
          quit 1
        end
        let q_after_rise = q_one[45056] - q_one[12288]
        let q_first_rise = q_one[16384] - q_one[12288]
        let q_held_one_before = q_one[57344] - q_one[53248]
        let q_held_one = q_one[61440] - q_one[57344]
        let q_after_fall = q_one[94208] - q_one[61440]
        let q_first_fall = q_one[65536] - q_one[61440]
        let q_held_zero_before = q_one[106496] - q_one[102400]
        let q_held_zero = q_one[110592] - q_one[106496]

        * static current of each side, held one and held zero
        let p_one_na = 1e9 * (q_p[61440] - q_p[57344]) / tper
        let n_one_na = 1e9 * (q_n[61440] - q_n[57344]) / tper
        let p_zero_na = 1e9 * (q_p[110592] - q_p[106496]) / tper
        let n_zero_na = 1e9 * (q_n[110592] - q_n[106496]) / tper

        let charge = (q_held_one - q_held_zero) / 2
        let dac_na = 1e9 * charge / tper
        if dac_na < 1000
          echo "error: the DAC current is under 1 uA, so the chain is not biased"
          quit 1
        end
        let settle_one = 1e6 * (q_held_one - q_held_one_before) / charge
        let settle_zero = 1e6 * (q_held_zero - q_held_zero_before) / charge

        * hold the loop's own swing of about 100 mV to 2 ppm settling
        * At 200 mV the on side is near the sink's headroom at ff_hot, so those rows are printed
        * with their settling and enter no figure.
        let settled = 1
        if abs(settle_one) > 2 or abs(settle_zero) > 2
          let settled = 0
          if abs($v1) < 0.15
            echo "error: the held periods differ by $&settle_one and $&settle_zero ppm at v1 $v1 V"
            quit 1
          end
        end

        * charge of the eight clocks from each edge beyond a DAC that steps at the switching instant
        let ideal_rise = 8 * q_held_one - $switch_rise / tper * (q_held_one - q_held_zero)
        let ideal_fall = 8 * q_held_zero + $switch_fall / tper * (q_held_one - q_held_zero)
        let rise_ppm = 1e6 * (q_after_rise - ideal_rise) / charge
        let fall_ppm = 1e6 * (q_after_fall - ideal_fall) / charge

        * the part of it that falls after the edge's own clock
        let first_rise = q_first_rise - q_held_one + $switch_rise / tper * (q_held_one - q_held_zero)
        let first_fall = q_first_fall - q_held_zero - $switch_fall / tper * (q_held_one - q_held_zero)
        let tail_ppm = 1e6 * ((q_after_rise - ideal_rise - first_rise) + (q_after_fall - ideal_fall - first_fall)) / 2 / charge
        let even_ppm = (rise_ppm + fall_ppm) / 2
        let odd_ppm = (rise_ppm - fall_ppm) / 2

        * the sum of the held states is the part that does not follow the bit
        let common_ppm = 1e6 * (q_held_one + q_held_zero) / 2 / charge
        * keep figures across runs as strings, because destroy all drops every vector
        if row = 0
          set dac_zero_na = "$&dac_na"
          set even_zero = "$&even_ppm"
          set odd_zero = "$&odd_ppm"
        end
        let level_ppm = 1e6 * (dac_na / $dac_zero_na - 1)
        let even_change = even_ppm - $even_zero
        let odd_change = odd_ppm - $odd_zero
        echo "row: v1 $v1 shift $shift dac_na $&dac_na level_ppm $&level_ppm common_ppm $&common_ppm even_ppm $&even_ppm odd_ppm $&odd_ppm tail_ppm $&tail_ppm settle_ppm $&settle_one $&settle_zero p_one_na $&p_one_na n_one_na $&n_one_na p_zero_na $&p_zero_na n_zero_na $&n_zero_na"

        * figures at the ends of the sweep
        if $shift = 0 and $v1 = -0.1
          set level_minus = "$&level_ppm"
          set even_minus = "$&even_change"
          set odd_minus = "$&odd_change"
          set common_minus = "$&common_ppm"
        end
        if $shift = 0 and $v1 = -0.05
          set even_half_minus = "$&even_change"
          set odd_half_minus = "$&odd_change"
        end
        if $shift = 0 and $v1 = 0.05
          set even_half_plus = "$&even_change"
          set odd_half_plus = "$&odd_change"
        end
        if $shift = 0 and $v1 = 0.1
          set level_plus = "$&level_ppm"
          set even_plus = "$&even_change"
          set odd_plus = "$&odd_change"
          set common_plus = "$&common_ppm"
        end
        if $shift = -0.05 and $v1 = 0
          set level_cm_minus = "$&level_ppm"
        end
        if $shift = 0.05 and $v1 = 0
          set level_cm_plus = "$&level_ppm"
        end
        if $shift = -0.05 and $v1 = -0.1
          set even_low_minus = "$&even_change"
        end
        if $shift = -0.05 and $v1 = 0.1
          set even_low_plus = "$&even_change"
        end
        let row = row + 1
        destroy all
      end
    end
  end

  * curvature and slope over +-100 mV and +-50 mV of v1
  let level_curve = ($level_plus + $level_minus) / 2
  let level_slope = ($level_plus - $level_minus) / 2
  let even_curve = ($even_plus + $even_minus) / 2
  let even_slope = ($even_plus - $even_minus) / 2
  let odd_curve = ($odd_plus + $odd_minus) / 2
  let even_slope_half = ($even_half_plus - $even_half_minus) / 2
  let odd_curve_half = ($odd_half_plus + $odd_half_minus) / 2
  let common_slope = ($common_plus - $common_minus) / 2
  let level_cm_minus = $level_cm_minus
  let level_cm_plus = $level_cm_plus
  echo "q_even_ppm_v1_zero$tail = $even_zero"
  echo "q_odd_ppm_v1_zero$tail = $odd_zero"
  echo "q_odd_curve_ppm$tail = $&odd_curve"
  echo "dac_level_slope_ppm$tail = $&level_slope"
  echo "dac_level_curve_ppm$tail = $&level_curve"
  echo "dac_common_slope_ppm$tail = $&common_slope"
  echo "q_even_slope_ppm$tail = $&even_slope"
  echo "q_even_curve_ppm$tail = $&even_curve"
  echo "q_even_slope_half_ppm$tail = $&even_slope_half"
  echo "q_odd_curve_half_ppm$tail = $&odd_curve_half"
  echo "dac_level_cm_minus_ppm$tail = $&level_cm_minus"
  echo "dac_level_cm_plus_ppm$tail = $&level_cm_plus"
  let even_slope_low = ($even_low_plus - $even_low_minus) / 2
  echo "q_even_slope_cm_minus_ppm$tail = $&even_slope_low"
  destroy all
end
.endc
.end
