DECANT quantizer: decision delay, kickback and input offset
.param vfirst=0.18 vtest=0 vnext=0 vlast=0
.include benches/transient_options.spice
.include benches/chain_cells.spice

* tighten the tolerance for decisions on millivolts
* At the default reltol a mismatch sample decided erratically over a 3 mV band around its
* trip point; at 1e-4 the decisions are monotonic and agree with reltol 1e-5 to 1 mV.
.options reltol=1e-4

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* drive v2 at 0.25 V common mode with a new level 600 ns after each cmp_clk edge
* The levels are parameters so that the searches below can move them.
vsp sp 0 pwl(0 {0.25 + vfirst/2} 2.6u {0.25 + vfirst/2} 2.601u {0.25 + vtest/2}
+ 3.576u {0.25 + vtest/2} 3.577u {0.25 + vnext/2} 4.553u {0.25 + vnext/2} 4.554u {0.25 + vlast/2})
vsn sn 0 pwl(0 {0.25 - vfirst/2} 2.6u {0.25 - vfirst/2} 2.601u {0.25 - vtest/2}
+ 3.576u {0.25 - vtest/2} 3.577u {0.25 - vnext/2} 4.553u {0.25 - vnext/2} 4.554u {0.25 - vlast/2})

* present integrator2's output impedance, R2 and about 110 fF of node capacitance
xr2p sp v2p 0 sky130_fd_pr__res_high_po w=0.35 l=146
xr2n sn v2n 0 sky130_fd_pr__res_high_po w=0.35 l=146
xc2p v2p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2n v2n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* clock through the kit AND as the sequencer drives it, first edge at 2 us
vclk clk_src 0 pulse(0 {vdd} 2u 1n 1n 487.28125n 976.5625n)
xclkand clk_src vccd 0 0 vccd vccd cmp_clk sky130_fd_sc_hd__and2_2

* preset the latches, release rst before the first edge, and raise it again after the last
* decision while cmp_clk is low
vrst rst_src 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 5.55u 0 5.551u {vdd})
xrstbuf rst_src 0 0 vccd vccd rst sky130_fd_sc_hd__buf_2

xq vdda 0 v2p v2n cmp_clk rst dp dn q quantizer

* load dp and dn with the DAC, its sink biased as in the modulator
* v1 sits at the common mode that CMFB1 sets, which does not follow the supply.
* The range correction leaves bias at cmo1, which sits near 0.7 V in the modulator.
iref vdda iref 1u
ven bias_en 0 {vdd}
vboost boost 0 0
vrange range 0 0
xchain vdda 0 iref bias_en boost range v1p v1n dp dn cmo1
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 dac_chain
vv1p v1p 0 {0.4 + 0}
vv1n v1n 0 {0.4 + 0}
vcmo1 cmo1 0 {0.7 + 0}

* load q with the output buffer on vccd and its next stage
xqbuf q 0 0 vccd vccd dout sky130_fd_sc_hd__buf_2
cdout dout 0 20f

.control
save v(v2p) v(v2n) v(cmp_clk) v(dp) v(dn) v(q) v(vdda)
save v(xq.latch_q) v(xq.latch_qb) v(xq.retime_b)

* find each trip point by bisection on the decision after a full-scale one
* The edge at 2.0 us decides vfirst and the one at 2.98 us decides vtest. The SR latch
* (latch_q) is read 400 ns later, while cmp_clk is still high, so the search finds the
* comparator's own trip point even where the register keeps the previous bit. The latch
* state left by the first decision moves the trip point, so it is found after each sign.
* Search state is kept in variables, which survive new plots.
foreach history 1 -1
  echo "phase: trip point after a full-scale decision of sign $history"
  let first = $history * 0.18
  alterparam vfirst = $&first
  set low = -0.06
  set high = 0.06

  * check that the trip point lies inside the search range
  alterparam vtest = $low
  reset
  tran 0.1n 3.4u 0 5n
  let vsupply = -1
  meas tran vsupply FIND v(vdda) AT=1u
  if vsupply < 0
    echo "error: the supply was not measured"
    quit 1
  end
  let half_value = vsupply / 2
  set half = "$&half_value"
  let q_low = -1
  meas tran q_low FIND v(xq.latch_q) AT=3.38u
  if q_low < 0
    echo "error: latch_q was not measured"
    quit 1
  end
  if q_low > $half
    echo "error: the trip point is below -60 mV"
    quit 1
  end
  alterparam vtest = $high
  reset
  tran 0.1n 3.4u 0 5n
  let q_high = -1
  meas tran q_high FIND v(xq.latch_q) AT=3.38u
  if q_high < 0
    echo "error: latch_q was not measured"
    quit 1
  end
  if q_high < $half
    echo "error: the trip point is above +60 mV"
    quit 1
  end

  * bisect the 120 mV range to 1.8 uV
  set count = 0
  while $count < 16
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vtest = $middle
    reset
    tran 0.1n 3.4u 0 5n
    let q_end = -1
    meas tran q_end FIND v(xq.latch_q) AT=3.38u
    if q_end < 0
      echo "error: latch_q was not measured"
      quit 1
    end
    if q_end > $half
      set high = $middle
    else
      set low = $middle
    end
    let next = $count + 1
    set count = "$&next"
  end
  let trip = ($low + $high) / 2
  if $history > 0
    set trip_after_one = "$&trip"
  else
    set trip_after_zero = "$&trip"
  end
  echo "trip point after sign $history: $&trip V"
end

* offset as the centre of the two trip points, hysteresis as half their distance
let vos_mv = ($trip_after_one + $trip_after_zero) / 2 * 1000
let hysteresis_mv = ($trip_after_zero - $trip_after_one) / 2 * 1000
set vos_mv = "$&vos_mv"
set hysteresis_mv = "$&hysteresis_mv"

* time the down and up decisions at each overdrive
* Edges at 2.0 us (full scale +), 2.98 (down: overdrive below the trip point after a 1),
* 3.95 (full scale -) and 4.93 (up: overdrive above the trip point after a 0); rst rises
* at 5.55 us, while cmp_clk is low, and must clear the register before 5.65 us. Each
* switching time runs from cmp_clk at mid-supply to the later DAC gate at mid-supply, and
* q is read 400 ns after the edge to check the decision.
* The timing runs use reltol=1e-6. At 1e-4 the slow edge of the retiming RC moved by up to
* 70 ps from run to run, and the SR latch at 0.1 mV came 0.5 ns early at ss_cold; at 1e-6
* both agree with a 0.05 ns step limit to 10 ps and 50 ps. The trip points found at 1e-4
* hold at 1e-6 to 2 uV. reset restores the deck's options, so the option follows it.
set overdrives = ( 0.1 0.01 1e-3 1e-4 )
set index = 1
foreach label 100mv 10mv 1mv 0p1mv
  set overdrive = $overdrives[$index]
  echo "phase: switching time at $overdrive V of overdrive"
  let below = $trip_after_one - $overdrive
  let above = $trip_after_zero + $overdrive
  alterparam vfirst = 0.18
  alterparam vtest = $&below
  alterparam vnext = -0.18
  alterparam vlast = $&above
  reset
  option reltol=1e-6
  tran 0.1n 5.7u 0 5n

  * measure the edges, each from a sentinel that a failed measure leaves in place
  let t_clk_down = -1
  let t_clk_up = -1
  let t_dp_fall = -1
  let t_dn_rise = -1
  let t_dp_rise = -1
  let t_dn_fall = -1
  let q_down = -1
  let q_up = -1
  meas tran t_clk_down WHEN v(cmp_clk)=$half RISE=2
  meas tran t_clk_up WHEN v(cmp_clk)=$half RISE=4
  if t_clk_down < 0 or t_clk_up < 0
    echo "error: cmp_clk edges not found"
    quit 1
  end
  meas tran t_dp_fall WHEN v(dp)=$half FALL=1 TD=$&t_clk_down
  meas tran t_dn_rise WHEN v(dn)=$half RISE=1 TD=$&t_clk_down
  meas tran t_dp_rise WHEN v(dp)=$half RISE=1 TD=$&t_clk_up
  meas tran t_dn_fall WHEN v(dn)=$half FALL=1 TD=$&t_clk_up
  let t_read_down = t_clk_down + 400n
  let t_read_up = t_clk_up + 400n
  meas tran q_down FIND v(q) AT=$&t_read_down
  meas tran q_up FIND v(q) AT=$&t_read_up
  if q_down < 0 or q_up < 0
    echo "error: q was not measured"
    quit 1
  end
  if q_down > $half or q_up < $half
    echo "error: wrong decision at $overdrive V beyond the trip point"
    quit 1
  end
  if t_dp_fall < 0 or t_dn_rise < 0 or t_dp_rise < 0 or t_dn_fall < 0
    echo "error: a DAC gate did not switch"
    quit 1
  end
  let delay_down = (max(t_dp_fall, t_dn_rise) - t_clk_down) * 1e9
  let delay_up = (max(t_dp_rise, t_dn_fall) - t_clk_up) * 1e9
  if delay_down > 400 or delay_up > 400
    echo "error: a DAC gate switched after the decision was read"
    quit 1
  end
  set t_down_{$label} = "$&delay_down"
  set t_up_{$label} = "$&delay_up"

  * check that rst presets q = 0 with the register at 1 and no clock edge
  let q_preset = -1
  let dp_preset = -1
  let dn_preset = -1
  meas tran q_preset FIND v(q) AT=5.65u
  meas tran dp_preset FIND v(dp) AT=5.65u
  meas tran dn_preset FIND v(dn) AT=5.65u
  if q_preset < 0 or dp_preset < 0 or dn_preset < 0
    echo "error: the preset state was not measured"
    quit 1
  end
  if q_preset > 0.1 * $half or dp_preset > 0.1 * $half or dn_preset < 1.9 * $half
    echo "error: rst did not preset q = 0, dp low and dn high"
    quit 1
  end

  * time the SR latch and the retiming edge of each decision
  * The SR latch has resolved when the later of latch_q and latch_qb crosses mid-supply.
  let t_lq_fall = -1
  let t_lqb_rise = -1
  let t_lq_rise = -1
  let t_lqb_fall = -1
  let t_retime_down = -1
  let t_retime_up = -1
  meas tran t_lq_fall WHEN v(xq.latch_q)=$half FALL=1 TD=$&t_clk_down
  meas tran t_lqb_rise WHEN v(xq.latch_qb)=$half RISE=1 TD=$&t_clk_down
  meas tran t_lq_rise WHEN v(xq.latch_q)=$half RISE=1 TD=$&t_clk_up
  meas tran t_lqb_fall WHEN v(xq.latch_qb)=$half FALL=1 TD=$&t_clk_up
  meas tran t_retime_down WHEN v(xq.retime_b)=$half FALL=1 TD=$&t_clk_down
  meas tran t_retime_up WHEN v(xq.retime_b)=$half FALL=1 TD=$&t_clk_up
  if t_lq_fall < 0 or t_lqb_rise < 0 or t_lq_rise < 0 or t_lqb_fall < 0
    echo "error: the SR latch did not switch"
    quit 1
  end
  if t_retime_down < 0 or t_retime_up < 0
    echo "error: the retiming edge was not found"
    quit 1
  end
  let latch_down = (max(t_lq_fall, t_lqb_rise) - t_clk_down) * 1e9
  let latch_up = (max(t_lq_rise, t_lqb_fall) - t_clk_up) * 1e9
  let retime_down = (t_retime_down - t_clk_down) * 1e9
  let retime_up = (t_retime_up - t_clk_up) * 1e9
  if latch_down > 400 or latch_up > 400 or retime_down > 400 or retime_up > 400
    echo "error: the SR latch or the retiming edge came after the decision was read"
    quit 1
  end
  set latch_down_{$label} = "$&latch_down"
  set latch_up_{$label} = "$&latch_up"
  set retime_down_{$label} = "$&retime_down"
  set retime_up_{$label} = "$&retime_up"

  * peak v2 disturbance over the last 1 mV decision, from just before its edge to the next level
  if $index = 3
    let v2d = v(v2p) - v(v2n)
    let t_before = t_clk_up - 1n
    let t_after = t_clk_up + 590n
    let v2d_before = -10
    let v2d_max = -1
    let v2d_min = 1
    meas tran v2d_before FIND v2d AT=$&t_before
    meas tran v2d_max MAX v2d FROM=$&t_before TO=$&t_after
    meas tran v2d_min MIN v2d FROM=$&t_before TO=$&t_after
    if v2d_before < -1 or v2d_max < v2d_before or v2d_min > v2d_before
      echo "error: v2 disturbance not measured"
      quit 1
    end
    let kickback_mv = max(v2d_max - v2d_before, v2d_before - v2d_min) * 1000
    set kickback_mv = "$&kickback_mv"
  end

  let next = $index + 1
  set index = "$&next"
end

* report the eight switching times, their worst and their spread
let times = vector(8)
let times[0] = $t_up_100mv
let times[1] = $t_up_10mv
let times[2] = $t_up_1mv
let times[3] = $t_up_0p1mv
let times[4] = $t_down_100mv
let times[5] = $t_down_10mv
let times[6] = $t_down_1mv
let times[7] = $t_down_0p1mv
let q_delay_ns = vecmax(times)
let q_spread_ns = vecmax(times) - vecmin(times)
echo "t_up_100mv_ns = $t_up_100mv"
echo "t_up_10mv_ns = $t_up_10mv"
echo "t_up_1mv_ns = $t_up_1mv"
echo "t_up_0p1mv_ns = $t_up_0p1mv"
echo "t_down_100mv_ns = $t_down_100mv"
echo "t_down_10mv_ns = $t_down_10mv"
echo "t_down_1mv_ns = $t_down_1mv"
echo "t_down_0p1mv_ns = $t_down_0p1mv"
echo "q_delay_ns = $&q_delay_ns"
echo "q_spread_ns = $&q_spread_ns"

* margin of the retiming edge over the SR latch at 0.1 mV
let margin_up = $retime_up_0p1mv - $latch_up_0p1mv
let margin_down = $retime_down_0p1mv - $latch_down_0p1mv
let retime_margin_ns = min(margin_up, margin_down)
let retimes = vector(2)
let retimes[0] = $retime_up_0p1mv
let retimes[1] = $retime_down_0p1mv
let t_retime_ns = vecmax(retimes)
echo "t_latch_up_0p1mv_ns = $latch_up_0p1mv"
echo "t_latch_down_0p1mv_ns = $latch_down_0p1mv"
echo "t_retime_ns = $&t_retime_ns"
echo "retime_margin_ns = $&retime_margin_ns"

* extrapolate the SR latch time in log overdrive from 1 mV and 0.1 mV to the retiming edge
* Below the overdrive where the two meet, the register keeps the previous bit.
let slope_up = $latch_up_0p1mv - $latch_up_1mv
let slope_down = $latch_down_0p1mv - $latch_down_1mv
if slope_up <= 0 or slope_down <= 0
  echo "error: the SR latch is not slower at 0.1 mV than at 1 mV"
  quit 1
end
let hold_up = 1000 * 10 ^ (-($retime_up_0p1mv - $latch_up_1mv) / slope_up)
let hold_down = 1000 * 10 ^ (-($retime_down_0p1mv - $latch_down_1mv) / slope_down)
let hold_uv = max(hold_up, hold_down)
echo "hold_uv = $&hold_uv"
echo "vos_mv = $vos_mv"
echo "hysteresis_mv = $hysteresis_mv"
echo "kickback_mv = $kickback_mv"
.endc
.end
