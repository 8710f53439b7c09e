First integrator input noise, 100 Hz to 4 kHz

.include benches/chain_cells.spice
.include benches/chain_supplies.spice

* DAC static on v1p
vdp dp 0 {vdd}
vdn dn 0 0

* input through the source resistors; vinp is the noise input and
* the 0.6 V common mode is set by the specification, not by the supply
vinp sp 0 dc {0.6 + 0} ac 1
vinn sn 0 {0.6 + 0}

* first integrator, DAC switched fully to v1p, outputs shorted
xfirst vdda 0 iref bias_en boost range inp inn v1p v1n cmi1 cmi1 dp dn
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 first_stage
vshort v1p v1n 0
hout out 0 vshort 1

* copy of the DAC sink chain into a fixed 0.4 V node, for its own current noise
iref2 vdda iref2 1u
xcopy vdda 0 iref2 bias_en boost range sink sink_off dp dn cm_copy
+ pb_tail_2 pb_cas_2 pb_tail2_2 pb_cmfb_2 nb_dac_2 vcm1_2 vcm2_2 dac_chain
vsink sink 0 dc 0.4 ac 1
vsink_off sink_off 0 0.4
hsink sink_out 0 vsink 1

.control
echo "noise figures are estimates from .noise with the DAC static on v1p"
* whole first integrator, in band (plots noise1 and noise2)
noise v(out) vinp dec 40 100 4k

* DAC sink chain current noise, in band (noise3, noise4) and near half the clock rate (noise5)
noise v(sink_out) vsink dec 40 100 4k
noise v(sink_out) vsink lin 3 490k 510k

* swap the chain's static in-band part for its white density over the band
let static_total = noise2.inoise_total
let gm = 2 * noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let dac_inband = noise4.onoise_total
let dac_white = noise5.onoise_spectrum[1]
let k_band = 4000 - 100
let static_sq = static_total^2
let dac_sq = (dac_inband / gm)^2
let white_sq = (dac_white / gm)^2 * k_band
let estimate = sqrt(static_sq - dac_sq + white_sq)
let gm_us = gm * 1e6
echo "gm from the noise gain $&gm_us uS"
let vn_static_uv = 1e6 * static_total
let vn_uv = 1e6 * estimate
echo "vn_static_uv = $&vn_static_uv"
echo "vn_uv = $&vn_uv"

* write the input-referred density behind vn_uv, for the model's noise
* The DAC chain's in-band density is swapped for its white density point by point, as
* in the estimate above, so the density integrates to vn_uv over the band.
set gm_value = "$&gm"
set dac_white_value = "$&dac_white"
setplot noise1
let vn_density = sqrt(inoise_spectrum^2 - (noise3.onoise_spectrum / $gm_value)^2
+ + ($dac_white_value / $gm_value)^2)
wrdata noise1_density.txt vn_density
echo "density written to noise1_density.txt"
.endc
.end
