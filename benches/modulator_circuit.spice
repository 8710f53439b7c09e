* DECANT whole modulator with its bench sources, input sources excepted

.include spice/decant.spice

.include benches/transient_options.spice

* supplies; the reference mirror has its own supply so that iref is counted once
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vrefsupply refsupply 0 {vdd}

* reference current from a transistor mirror with compliance to vdda
iref0 pref 0 1u
xmref pref pref refsupply refsupply sky130_fd_pr__pfet_01v8 W=4 L=4
xmout irefm pref refsupply refsupply sky130_fd_pr__pfet_01v8 W=4 L=4
viref irefm iref 0

* input at 0.6 V common mode through 10 kohm per side from inp_src and inn_src
rinp inp_src inp 10k
rinn inn_src inn 10k

* 1.024 MHz clock with 1 ns edges; en rises at ten
vclk clk 0 pulse(0 {vdd} 0 1n 1n 487.28125n 976.5625n)
ven en 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})

* static range setting, 0 or 1
vrange range 0 {vdd * range_high}

xdut vdda vccd 0 inp inn iref clk en range dout valid decant

* next-stage loads on the outputs
cdout dout 0 20f
cvalid valid 0 20f
