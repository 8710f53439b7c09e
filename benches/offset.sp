DECANT offset: input-referred offset of the first integrator with its DAC
.param dstate=1

.include benches/chain_cells.spice
.include benches/chain_supplies.spice

* input at 0.6 V common mode; vhalf is half of v_id
vcm cm 0 0.6
vhalf sp cm 0
esn sn cm sp cm -1

* DAC state set by vdp and vdn
vdp dp 0 {vdd * dstate}
vdn dn 0 {vdd * (1 - dstate)}

xfirst vdda 0 iref bias_en boost range inp inn v1p v1n cm1 cm1 dp dn
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 first_stage

* outputs shorted; the short carries (i_od - I_dac)/2 or (i_od + I_dac)/2
vshort v1p v1n 0

.control
* the short current at v_id = -10, 0 and +10 mV in each DAC state
dc vhalf -5m 5m 5m
alterparam dstate=0
reset
dc vhalf -5m 5m 5m

* the average of both states carries i_od/2; offset is where it crosses zero
let i_avg = (dc1.vshort#branch + dc2.vshort#branch) / 2
let slope = (i_avg[2] - i_avg[0]) / 0.02
let vos_mv = -1000 * i_avg[1] / slope
echo "vos_mv = $&vos_mv"
.endc
.end
