* DECANT first transconductor with its outputs shorted, for the gm sweeps

* DAC sinking from v1p
vdp dp 0 {vdd}
vdn dn 0 0

* input through the source resistors, differential about 0.6 V;
* the 0.6 V common mode is set by the specification, not by the supply
vinp sp 0 {0.6 + 0}
binn sn 0 v = 1.2 - v(sp)

* cells with CMFB1 closed
xfirst vdda 0 iref bias_en boost range inp inn v1p v1n cmi1 cmi1 dp dn
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 first_stage

* outputs shorted; the short carries (i_od - I_dac)/2
vshort v1p v1n 0
