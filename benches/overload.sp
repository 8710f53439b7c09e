DECANT overload: recovery from +400 mV to zero input with range high
* Valid rises 18 clocks after en (18.56 us); the input falls to zero 32 clocks later.
.param vid=0.4 vid_release=0 ten=1u trelease=49.85u range_high=1
.include benches/modulator_fixture.spice

.control
save v(clk) v(dout) v(valid) v(inp_src) v(inn_src)
tran 2n 238u 0 50n
let vin = v(inp_src) - v(inn_src)
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(clk) v(dout) v(valid) vin
.endc
.end
