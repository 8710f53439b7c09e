DECANT full_scale: sinc2 mean at +250 mV DC with range high
.param vid=0.25 vid_release=0.25 trelease=1 ten=1u range_high=1
.include benches/modulator_fixture.spice

.control
save v(clk) v(dout) v(valid)
* run en low for 1 us, then the wake-up and the full-scale input
echo "phase: en rises at 1 us, input +250 mV with range high, 175 us"
tran 2n 175u 0 50n
echo "phase: writing the stream"
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk) v(dout) v(valid)
.endc
.end
