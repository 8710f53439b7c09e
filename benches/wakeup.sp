DECANT wakeup: enable to data-valid and the first zero-input mean
.param vid=0 vid_release=0 trelease=1 ten=5u range_high=0
.include benches/modulator_fixture.spice

.control
save v(clk) v(dout) v(valid) v(en)
save v(xdut.bias_en) v(xdut.rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
save v(xdut.dp) v(xdut.dn)
* run en low for 5 us, then the wake-up at zero input
echo "phase: en rises at 5 us, zero input, 155 us"
tran 2n 155u 0 50n
echo "phase: timing valid"
meas tran t_en WHEN v(en)=0.9 RISE=1
meas tran t_valid WHEN v(valid)=0.9 RISE=1
let t_valid_us = (t_valid - t_en) * 1e6
echo "t_valid_us = $&t_valid_us"

* count clocks from en to valid, the first edge after en being clock 1
meas tran t_first WHEN v(clk)=0.9 RISE=1 TD=$&t_en
let valid_clocks = floor((t_valid - t_first) / 976.5625n) + 1
echo "valid_clocks = $&valid_clocks"
set wr_singlescale
set wr_vecnames

* write the stream with the DAC switch gates, to check dout against the bit fed back
wrdata stream.txt v(clk) v(dout) v(valid) v(xdut.dp) v(xdut.dn)

* write the wake-up waveform for the datasheet
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
wrdata wakeup_wave.txt v(en) v(xdut.bias_en) v(xdut.rst) v1 v2
.endc
.end
