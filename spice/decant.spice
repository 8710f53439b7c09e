* DECANT modulator top level

* leaf cells come from the xschem netlists listed in signoff/decant.toml
* The bench includes the sequencer: its kit cells (build/sequencer/sequencer.spice), or its
* outputs as sources for the long tone records (benches/sequencer_sources.spice).

.subckt decant vdda vccd vss inp inn iref clk en range dout valid

* bias and references; range also trims the feed-forward at cm1
xbias vdda vss iref bias_en boost range pb_tail pb_cas pb_tail2 pb_cmfb nb_dac vcm1 vcm2 cm1 bias

* first integrator, its capacitor and the DAC; cmo1 closes on cmi1
xint1 vdda vss inp inn v1p v1n cm1 cm1 pb_tail pb_cas pb_cmfb vcm1 bias_en integrator1
xcap1 v1p v1n rst bias_en vss vdda integrator1_cap
xdac vss v1p v1n dp dn nb_dac range dac

* second integrator with the loop zero; cmo2 closes on cmi2
xint2 vdda vss v1p v1n v2p v2n cm2 cm2 rst pb_tail2 pb_cmfb vcm2 bias_en integrator2

* quantizer
xq vdda vss v2p v2n cmp_clk rst dp dn q quantizer

* wake-up sequencer
xseq vccd vss clk en bias_en rst boost cmp_clk valid_core sequencer

* output buffers on vccd
xbufd q vss vss vccd vccd dout sky130_fd_sc_hd__buf_2
xbufv valid_core vss vss vccd vccd valid sky130_fd_sc_hd__buf_2

.ends decant
