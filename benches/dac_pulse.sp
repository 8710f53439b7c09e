DECANT DAC pulse: charge of a period after each transition against a held period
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

* hold v1p and v1n together, so CMFB1 holds both at the common mode
* A free C1 would ramp by 36 mV a period. The charge's change with v1, which swings up to
* about 100 mV at ff_hot, is the dac_v1 bench's.
rshort v1p v1n 1m

* data and its complement with edges on whole clocks
* Three clocks of 0, four of 1 and four of 0: a rise at clock 3 and a fall at clock 7.
vdata data_src 0 pwl(0 0 {3*tper - 0.5n} 0 {3*tper + 0.5n} {vdd}
+ {7*tper - 0.5n} {vdd} {7*tper + 0.5n} 0)
vdatab datab_src 0 pwl(0 {vdd} {3*tper - 0.5n} {vdd} {3*tper + 0.5n} 0
+ {7*tper - 0.5n} 0 {7*tper + 0.5n} {vdd})
xbuf data_src 0 0 vccd vccd data sky130_fd_sc_hd__buf_2
xbufb datab_src 0 0 vccd vccd datab sky130_fd_sc_hd__buf_2

* make before break as the quantizer's SR latch does: the rising line leads
* Two delay gates hold the falling line back, so that dp and dn overlap by about the
* 0.7 ns of the quantizer bench at tt.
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
save v(dp) v(dn) v(vdda) vsensep#branch vsensen#branch

* take every figure with range low, then with range high
foreach level 0 1
  if $level = 1
    echo "range high"
    alter vrange dc = $&logic_high
  else
    echo "range low"
  end
  * run a quarter clock past the last window, whose end the last time point would spoil
  * The step, a 4096th of the clock, is written out because an expanded vector keeps six digits.
  echo "phase: transient of eleven clocks, data 0 1 0"
  tran 0.2384185791015625n 10.986328125u 0 5n
  let vsupply = -1
  meas tran vsupply FIND v(vdda) AT=1u
  if vsupply < 0
    echo "error: the supply was not measured"
    quit 1
  end
  let half_value = vsupply / 2
  set half = "$&half_value"

  * switching instants: the later gate crossing, as the quantizer bench times it
  let t_rise = 3 * tper
  let t_fall = 7 * tper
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
  let overlap_rise = t_dn_down - t_dp_up
  let overlap_fall = t_dp_down - t_dn_up
  echo "overlap $&overlap_rise s rising and $&overlap_fall s falling"
  echo "switching instants $&switch_rise s rising and $&switch_fall s falling after the data edge"
  set switch_rise = "$&switch_rise"
  set switch_fall = "$&switch_fall"

  * charge towards a 1 so far, positive while dp sinks from v1p
  * linearize puts the running integral on a grid of 4096 points a clock, so every clock
  * edge is a grid point; meas FIND between time points was off by up to 20 ppm.
  let i_one = i(vsensep) - i(vsensen)
  let q_one = integ(i_one)
  linearize q_one
  if abs(time[45056] - 11 * tper) > 1p
    echo "error: the linearized grid is not 4096 points a clock"
    quit 1
  end
  let q_after_rise = q_one[16384] - q_one[12288]
  let q_held_one_before = q_one[24576] - q_one[20480]
  let q_held_one = q_one[28672] - q_one[24576]
  let q_after_fall = q_one[32768] - q_one[28672]
  let q_held_zero_before = q_one[12288] - q_one[8192]
  let q_held_zero = q_one[45056] - q_one[40960]

  * DAC charge of a period from the held states
  let charge = (q_held_one - q_held_zero) / 2
  let dac_ua = 1e6 * charge / tper
  echo "DAC current $&dac_ua uA"
  if dac_ua < 1
    echo "error: the DAC current is under 1 uA, so the chain is not biased"
    quit 1
  end
  let settle_one = 1e6 * (q_held_one - q_held_one_before) / charge
  let settle_zero = 1e6 * (q_held_zero - q_held_zero_before) / charge
  echo "held periods differ by $&settle_one ppm for a 1 and $&settle_zero ppm for a 0"
  if abs(settle_one) > 2 or abs(settle_zero) > 2
    echo "error: the held periods have not settled to 2 ppm"
    quit 1
  end

  * extra charge against a DAC that steps at the switching instant
  let ideal_rise = q_held_one - $switch_rise / tper * (q_held_one - q_held_zero)
  let ideal_fall = q_held_zero + $switch_fall / tper * (q_held_one - q_held_zero)
  let rise_ppm = 1e6 * (q_after_rise - ideal_rise) / charge
  let fall_ppm = 1e6 * (q_after_fall - ideal_fall) / charge
  let even_ppm = (rise_ppm + fall_ppm) / 2
  let odd_ppm = (rise_ppm - fall_ppm) / 2
  if $level = 1
    echo "q_rise_ppm_high = $&rise_ppm"
    echo "q_fall_ppm_high = $&fall_ppm"
    echo "q_even_ppm_high = $&even_ppm"
    echo "q_odd_ppm_high = $&odd_ppm"
  else
    echo "q_rise_ppm = $&rise_ppm"
    echo "q_fall_ppm = $&fall_ppm"
    echo "q_even_ppm = $&even_ppm"
    echo "q_odd_ppm = $&odd_ppm"
  end
  destroy all
end
.endc
.end
