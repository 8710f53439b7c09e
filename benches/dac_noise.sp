DAC level noise, 100 Hz to 4 kHz, relative to the DAC current

.include benches/chain_cells.spice

* supplies, ideal noiseless reference and logic levels
vdd vdda 0 {vdd}
iref vdda iref 1u
ven bias_en 0 {vdd}
vboost boost 0 0
vrange range 0 0

* DAC static on v1p
vdp dp 0 {vdd}
vdn dn 0 0

* bias and DAC; v1 held at 0.4 V, the v1 common mode at tt
xchain vdda 0 iref bias_en boost range sink sink_off dp dn cmo1
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 dac_chain
vsink sink 0 dc 0.4 ac 1
vsink_off sink_off 0 0.4
hsink sink_out 0 vsink 1

* feed-forward node of the first integrator, held at its operating point
vcmo1 cmo1 0 0.72

.csparam logic_high = {vdd}

.control
foreach level 0 1
  if $level = 1
    echo "range high"
    alter vrange dc = $&logic_high
  end

  * find the DAC current at the operating point
  op
  let dac_ua = -1e6 * i(vsink)
  echo "DAC current $&dac_ua uA"
  if $level = 0
    echo "dac_ua = $&dac_ua"
  else
    echo "dac_ua_high = $&dac_ua"
  end
  set op_plot = $curplot
  if dac_ua < 1
    echo "the DAC current is under 1 uA, so the chain is not biased"
    quit 1
  end

  * integrate the in-band current noise over the DAC current
  noise v(sink_out) vsink dec 40 100 4k
  let rel_ppm = 1e12 * onoise_total / {$op_plot}.dac_ua
  if $level = 0
    echo "dac_rel_ppm = $&rel_ppm"
  else
    echo "dac_rel_ppm_high = $&rel_ppm"
  end

  * write the current noise density for the model
  * Each noise run makes a spectrum plot and then a totals plot, so the spectra of the two
  * ranges are noise1 and noise3.
  if $level = 0
    setplot noise1
    wrdata dac_density.txt onoise_spectrum
  else
    setplot noise3
    wrdata dac_density_high.txt onoise_spectrum
  end
end
.endc
.end
