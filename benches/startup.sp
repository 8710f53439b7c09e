DECANT startup: supply ramp, then bias and both common-mode loops settle
.param T=976.5625n ten=12u

* supplies ramp in 10 us with bias_en low
vdda vdda 0 pwl(0 0 10u {vdd})
vref refsupply 0 pwl(0 0 10u {vdd})

* reference current from a transistor mirror with compliance to vdda
iref0 pref 0 1u
xmref pref pref refsupply refsupply sky130_fd_pr__pfet_01v8 W=4 L=4
xmout iref pref refsupply refsupply sky130_fd_pr__pfet_01v8 W=4 L=4

* input at 0.6 V common mode through 10 kohm per side
vin in_src 0 0.6
rinp in_src inp 10k
rinn in_src inn 10k

* bias_en and boost as the sequencer drives them; rst stays high, cmp_clk low
vbias_en bias_en 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
vboost boost 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd} {ten + 2*T} {vdd} {ten + 2*T + 1n} 0)
vrst rst 0 {vdd}
vcmp_clk cmp_clk 0 0

* range low; the second run takes it high
vrange range 0 0

* cells as in the modulator
.include benches/chain_cells.spice
xfirst vdda 0 iref bias_en boost range inp inn v1p v1n cm1 cm1 dp dn
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 first_stage
xsecond vdda 0 v1p v1n v2p v2n cm2 cm2 rst bias_en pb_tail2 pb_cmfb vcm2 second_stage
xquant vdda 0 v2p v2n cmp_clk rst dp dn q quantizer_stage
cq q 0 5f

.csparam logic_high = {vdd}

.control
save v(bias_en) v(pb_tail) v(pb_tail2) v(pb_cmfb) v(nb_dac) v(pb_cas) v(v1p) v(v1n) v(v2p) v(v2n) v(cm1) v(cm2)

* settle once with range low, then again with range high
foreach level 0 1
  if $level = 1
    echo "range high"
    alter vrange dc = $&logic_high
  end
  tran 5n 40u 0 20n
  meas tran t_on WHEN v(bias_en)=0.9 RISE=1

  * settled: every line within 2 mV of its value at the end
  * Interpolate the band crossing between the last sample outside and the next one, so
  * that the figure does not move in steps of the step limit.
  let v1cm = (v(v1p) + v(v1n)) / 2
  let v2cm = (v(v2p) + v(v2n)) / 2
  let samples = length(time)
  let index = vector(samples)
  let t_last = 0
  foreach line pb_tail pb_tail2 pb_cmfb nb_dac pb_cas cm1 cm2 v1cm v2cm
    let wave = $line
    let deviation = wave - wave[samples - 1]
    let outside = abs(deviation) gt 2m
    let k = vecmax(index * outside)
    let t_out = 0
    if outside[k] > 0
      let edge = 2m * (2 * (deviation[k] gt 0) - 1)
      let t_out = time[k] + (time[k + 1] - time[k]) * (deviation[k] - edge) / (deviation[k] - deviation[k + 1])
    end
    let t_line_us = (t_out - t_on) * 1e6
    echo "  $line settles $&t_line_us us after bias_en"
    if t_out > t_last
      let t_last = t_out
    end
  end
  * A start-up in which no line moves after bias_en prints no figure, so the row fails.
  let t_settle_us = (t_last - t_on) * 1e6
  if t_last < t_on
    echo "no line moved after bias_en"
  else
    if $level = 0
      echo "t_settle_us = $&t_settle_us"
    else
      echo "t_settle_us_high = $&t_settle_us"
    end
  end
end
.endc
.end
