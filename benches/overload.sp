DECANT overload: recovery from +400 mV to zero input with range high
* Valid rises 18 clocks after en (18.56 us); the input falls to zero 32 clocks later.
.param vid=0.4 vid_release=0 ten=1u trelease=49.85u range_high=1
.include benches/modulator_fixture.spice

.control
save v(clk) v(dout) v(valid) v(inp_src) v(inn_src)
* run the wake-up, the overload and the recovery in one transient
echo "phase: en rises, +400 mV until its release, then zero input, 238 us"
tran 2n 238u 0 50n
echo "phase: writing the stream and the input"
let vin = v(inp_src) - v(inn_src)
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk) v(dout) v(valid) vin
.endc
.end
