CMFB2 phase margin, Tian's two-injection method

.include benches/chain_cells.spice
.include benches/chain_supplies.spice

* reset off and the DAC state
vrst rst 0 0
vdp dp 0 {vdd}
vdn dn 0 0

* quantizer latch preset, so the idle latch has a defined state
vqrst qrst 0 {vdd}

* input at 0.6 V common mode through the source resistors, servo output
* subtracted; the 0.6 V common mode is set by the specification, not by the supply
vinp sp_dc 0 {0.6 + 0}
vinn sn_dc 0 {0.6 + 0}
esp sp sp_dc servo 0 -0.5
esn sn sn_dc servo 0 0.5

* first integrator as in the modulator, CMFB1 closed
xfirst vdda 0 iref bias_en boost range inp inn v1p v1n cm1 cm1 dp dn
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 first_stage

* second integrator with the loop opened at cmo2/cmi2, quantizer idle on v2
xsecond vdda 0 v1p v1n v2p v2n cmo2 cmi2 rst bias_en pb_tail2 pb_cmfb vcm2 second_stage
vprobe cmi2 cmo2 dc 0 ac 1
iprobe 0 cmi2 dc 0 ac 0
xquant vdda 0 v2p v2n 0 qrst qdp qdn q quantizer_stage

* differential DC servo from v1 back to the source
* rst stays low, as while converting. The open integrators would then rail on
* the static DAC current, so the servo integrates v1p - v1n and moves the input
* until the TCC balances the DAC. It crosses unity far below 1 mHz and carries
* no common mode, so the loop under test does not see it.
gservo 0 servo v1p v1n 1u
cservo servo 0 1
rservo servo 0 1e12

.csparam logic_high = {vdd}

.control
save sp sn v1p v1n v2p v2n cmi2 vprobe#branch

foreach state 1 2
  if $state = 2
    alter vdp dc = 0
    alter vdn dc = $&logic_high
  end

  * operating point
  op
  let vid_dc = v(sp) - v(sn)
  let v1_cm = (v(v1p) + v(v1n)) / 2
  let v2_cm = (v(v2p) + v(v2n)) / 2
  let v2_diff = v(v2p) - v(v2n)
  echo "DAC state $state: v_id $&vid_dc V, v1 CM $&v1_cm V, v2 CM $&v2_cm V, v2p - v2n $&v2_diff V"
  if abs(vid_dc) > 0.3
    echo "the DAC current needs more than 300 mV at the input, so the TCC is saturated"
    quit 1
  end

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 100meg
  let current_v = -i(vprobe)
  let node_v = v(cmi2)
  set voltage_plot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 100meg
  let current_i = -i(vprobe)
  let node_i = v(cmi2)

  * combine the two runs into the loop gain
  let current_v = {$voltage_plot}.current_v
  let node_v = {$voltage_plot}.node_v
  let det = current_i * node_v - current_v * node_i
  let loop = (2 * det - current_i + node_v) / (1 - 2 * det + current_i - node_v)
  let loop_mag = abs(loop)
  let loop_phase = 180 / pi * cph(loop)
  let points = length(loop_mag)
  let crossing = -1
  let index = 0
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
  let gain_low_db = 20 * log10(loop_mag[0])
  echo "DAC state $state: loop gain $&gain_low_db dB at 10 Hz, unity at $&f_unity Hz, margin $&margin degrees"
  set margin_plot_$state = $curplot
end

* worse of the two DAC states
let worst = min({$margin_plot_1}.margin, {$margin_plot_2}.margin)
echo "pm_deg = $&worst"
.endc
.end
