DECANT dc: sinc2 mean at +50 % DC input
.param vid=0.125 vid_release=0.125 trelease=1 ten=1u range_high=0
.include benches/modulator_fixture.spice

.control
save v(clk) v(dout) v(valid)
* run en low for 1 us, then the wake-up and the +50 % input
echo "phase: en rises at 1 us, input +125 mV, 175 us"
tran 2n 175u 0 50n
echo "phase: writing the stream"
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk) v(dout) v(valid)
.endc
.end
