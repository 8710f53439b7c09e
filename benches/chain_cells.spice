* DECANT analog chain for the partial benches

* bias with the DAC that it feeds
.subckt dac_chain vdda vss iref bias_en boost range v1p v1n dp dn cmo1
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2
xbias vdda vss iref bias_en boost range pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 cmo1 bias
xdac vss v1p v1n dp dn nb_dac range dac
.ends dac_chain

* first integrator with its bias and DAC, in the order that the mismatch draws follow;
* the bench joins or opens cmo1 and cmi1
.subckt first_stage vdda vss iref bias_en boost range inp inn v1p v1n cmo1 cmi1 dp dn
+ pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2
xbias vdda vss iref bias_en boost range pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 cmo1 bias
xint vdda vss inp inn v1p v1n cmo1 cmi1 pb_tail pb_cas pb_cmfb vcm1 bias_en integrator1
xdac vss v1p v1n dp dn nb_dac range dac
.ends first_stage

* first integrating capacitor and the second integrator
.subckt second_stage vdda vss v1p v1n v2p v2n cmo2 cmi2 rst bias_en pb_tail2 pb_cmfb vcm2
xcap v1p v1n rst bias_en vss vdda integrator1_cap
xint2 vdda vss v1p v1n v2p v2n cmo2 cmi2 rst pb_tail2 pb_cmfb vcm2 bias_en integrator2
.ends second_stage

* quantizer
.subckt quantizer_stage vdda vss v2p v2n cmp_clk rst dp dn q
xq vdda vss v2p v2n cmp_clk rst dp dn q quantizer
.ends quantizer_stage
