CMFB1 loop phase margin by two injections

.include benches/chain_cells.spice
.include benches/chain_supplies.spice

* DAC state
vdp dp 0 {vdd}
vdn dn 0 0

* reset held on: with no modulator loop around it the open integrator would rail,
* and the differential short leaves the common-mode loop untouched
vrst rst 0 {vdd}

* input at zero through the source resistors; the 0.6 V common mode
* is set by the specification, not by the supply
vinp sp 0 {0.6 + 0}
vinn sn 0 {0.6 + 0}

* first integrator with its real loads on v1
xfirst vdda 0 iref bias_en boost range inp inn v1p v1n cmo1 cmi1 dp dn
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 first_stage
xsecond vdda 0 v1p v1n v2p v2n cmo2 cmo2 rst bias_en pb_tail2 pb_cmfb vcm2 second_stage

* loop broken between cmo1 and cmi1: series voltage and shunt current injection
vinj cmi1 cmo1 dc 0 ac 1
iinj 0 cmo1 dc 0 ac 0

.csparam logic_high = {vdd}

.control
* run both DAC states with range low (cases 1, 2), then with range high (3, 4)
foreach state 1 2 3 4
  if $state = 2
    alter vdp dc = 0
    alter vdn dc = $&logic_high
  end
  if $state = 3
    echo "range high"
    alter vrange dc = $&logic_high
    alter vdp dc = $&logic_high
    alter vdn dc = 0
  end
  if $state = 4
    alter vdp dc = 0
    alter vdn dc = $&logic_high
  end

  * voltage injection
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 100 100meg
  let vforward = v(cmi1)
  let vreturn = v(cmo1)
  set voltage_plot = $curplot

  * current injection
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 100 100meg
  let iforward = -i(vinj)

  * combine into the loop gain
  let tv = -{$voltage_plot}.vreturn / {$voltage_plot}.vforward
  let ti = (1 - iforward) / iforward
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = abs(loop)
  let loop_phase = 180 / pi * cph(loop)
  let points = length(loop_mag)
  let index = 0
  let crossing = -1
  while index < points - 1
    if crossing < 0
      if loop_mag[index] >= 1
        if loop_mag[index + 1] < 1
          let crossing = index
        end
      end
    end
    let index = index + 1
  end
  if crossing < 0
    echo "loop gain never crosses unity"
    quit 1
  end

  * interpolate phase and frequency at unity gain in log magnitude
  let low = crossing
  let high = crossing + 1
  let weight = ln(loop_mag[low]) / (ln(loop_mag[low]) - ln(loop_mag[high]))
  let f_unity = real(frequency[low]) * (real(frequency[high]) / real(frequency[low]))^weight
  let phase_unity = loop_phase[low] + weight * (loop_phase[high] - loop_phase[low])
  let margin = 180 + phase_unity
  echo "case $state: unity gain at $&f_unity Hz, margin $&margin degrees"
  set margin_plot_$state = $curplot
end

* worse of the two DAC states at each range
let worst = min({$margin_plot_1}.margin, {$margin_plot_2}.margin)
let worst_high = min({$margin_plot_3}.margin, {$margin_plot_4}.margin)
echo "pm_deg = $&worst"
echo "pm_deg_high = $&worst_high"
.endc
.end
