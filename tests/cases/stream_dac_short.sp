short stream record with DAC gates for the stream tool tests

* clock, dout repeating 110 just after each rising edge, valid after five clocks
vclk clk 0 pulse(0 1.8 0.25u 1n 1n 487.28125n 976.5625n)
vdout dout 0 pwl(0 0 270.0000n 0 271.0000n 1.8 1246.5625n 1.8 1247.5625n 1.8 2223.1250n 1.8 2224.1250n 0 3199.6875n 0 3200.6875n 1.8 4176.2500n 1.8 4177.2500n 1.8 5152.8125n 1.8 5153.8125n 0 6129.3750n 0 6130.3750n 1.8 7105.9375n 1.8 7106.9375n 1.8 8082.5000n 1.8 8083.5000n 0 9059.0625n 0 9060.0625n 1.8 10035.6250n 1.8 10036.6250n 1.8 11012.1875n 1.8 11013.1875n 0 11988.7500n 0 11989.7500n 1.8)
vvalid valid 0 pwl(0 0 5.01u 0 5.011u 1.8)

* DAC gates inside an instance, following dout except both high at clock 7
.subckt gates
vdp dp 0 pwl(0 0 275.0000n 0 276.0000n 1.98 1251.5625n 1.98 1252.5625n 1.98 2228.1250n 1.98 2229.1250n 0 3204.6875n 0 3205.6875n 1.98 4181.2500n 1.98 4182.2500n 1.98 5157.8125n 1.98 5158.8125n 0 6134.3750n 0 6135.3750n 1.98 7110.9375n 1.98 7111.9375n 1.98 8087.5000n 1.98 8088.5000n 0 9064.0625n 0 9065.0625n 1.98 10040.6250n 1.98 10041.6250n 1.98 11017.1875n 1.98 11018.1875n 0 11993.7500n 0 11994.7500n 1.98)
vdn dn 0 pwl(0 0 275.0000n 0 276.0000n 0 1251.5625n 0 1252.5625n 0 2228.1250n 0 2229.1250n 1.98 3204.6875n 1.98 3205.6875n 0 4181.2500n 0 4182.2500n 0 5157.8125n 0 5158.8125n 1.98 6134.3750n 1.98 6135.3750n 0 7110.9375n 0 7111.9375n 1.98 8087.5000n 1.98 8088.5000n 1.98 9064.0625n 1.98 9065.0625n 0 10040.6250n 0 10041.6250n 0 11017.1875n 0 11018.1875n 1.98 11993.7500n 1.98 11994.7500n 0)
.ends gates
xdut gates

* loads
rclk clk 0 1meg
rdout dout 0 1meg
rvalid valid 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 13u
wrdata stream_dac_short.txt v(clk) v(dout) v(valid) v(xdut.dp) v(xdut.dn)
.endc
.end
