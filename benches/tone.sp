DECANT tone: whole-modulator spectrum of a -6 dBFS tone after valid
.param tstop=4.083m vtone=0.125 ftone=1000 ten=1u range_high=0
.include benches/sequencer_sources.spice
.include benches/modulator_circuit.spice

* simulator tolerances of the record, set by tools/tone.py
.options reltol=1e-3 vntol=1e-6 abstol=1e-12

* tone at 0.6 V common mode, 1 kHz, its phase at t = 0 in degrees set by tools/tone.py
.param tphase=0
vinp inp_src 0 sin(0.6 {vtone/2} {ftone} 0 0 {tphase})
vinn inn_src 0 sin(0.6 {-vtone/2} {ftone} 0 0 {tphase})

.csparam stop_time = {tstop}

.control
save v(clk) v(dout) v(valid) v(xdut.cmp_clk) v(xdut.dp) v(xdut.dn) v(xdut.v2p) v(xdut.v2n)
save v(xdut.bias_en) v(xdut.rst) v(xdut.boost) v(xdut.valid_core)
* en at 1 us, valid about 18 clocks later, then 64 settling clocks and the record
echo "phase: en rises at 1 us, tone of 125 mV peak at 1 kHz, to $&stop_time s"
tran 2n $&stop_time 0 50n
echo "phase: writing the stream, the quantizer probe and the sequencer's outputs"
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk) v(dout) v(valid)
let v2 = v(xdut.v2p) - v(xdut.v2n)
wrdata probe.txt v(xdut.cmp_clk) v(xdut.dp) v(xdut.dn) v2
wrdata sequencer.txt v(clk) v(xdut.bias_en) v(xdut.rst) v(xdut.boost) v(xdut.cmp_clk) v(xdut.valid_core)
.endc
.end
