Quantizer
=========

The quantizer is a PMOS-input StrongARM latch followed by a NOR SR latch and three
inverting drivers. The PMOS input accepts v2 at 0.16 to 0.34 V. While cmp_clk is low,
the inverted clock (clk_b) turns the tail off and pulls both StrongARM outputs (out_p,
out_n) and both internal nodes low. On the rising edge of cmp_clk the tail turns on and
the side with the lower input gate wins. If v2p > v2n, out_p rises and sets the latch,
so q = 1.

Both StrongARM outputs are low during reset, and a low input holds a NOR latch, so the
decision is kept while the StrongARM resets. The reset input of the latch is a
three-input NOR with rst as its third input. A high rst forces latch_q low, so the
quantizer is preset to q = 0. The set side has a matching three-input NOR with its third
input grounded, so the two sides switch with equal delays.

dp and dn are each one inverter from the latch (dp from latch_qb, dn from latch_q), so
they have the same delay. A third inverter on latch_qb drives q. A dummy inverter on
latch_q gives both latch nodes the same load. The latch changes latch_qb before latch_q,
so the rising DAC line always switches before the falling one. Both DAC switches are
briefly on at each change and the sink never floats.

Every PMOS is at least L=0.5 and the tail is L=1. With L=0.15, the off PMOS in the dp
and q drivers leaked 91 nA each at ff_hot, which by itself was about the whole
power-down budget.

Ports
-----

============ ========= ==========================================================
Port         Direction Function
============ ========= ==========================================================
vdda, vss    supply    analog supply and ground, all outputs at vdda levels
v2p, v2n     input     second integrator outputs
cmp_clk      input     comparator clock, rising edge decides (vccd logic level)
rst          input     high presets q = 0 (vccd logic level)
dp           output    DAC switch gate, equal to q
dn           output    DAC switch gate, inverse of q
q            output    bit stream
============ ========= ==========================================================

cmp_clk and rst come at vccd levels, which may be up to 0.36 V below vdda. The clock
inverter and the rst input of the latch are PMOS with L=0.5, so a low vccd leaks only
picoamps through them.

Bench
-----

The ``quantizer`` bench (``benches/quantizer.sp``) measures the cell as the modulator uses
it. Run it with ``signoff sim signoff/decant.toml quantizer --corner tt``.

========================= ============================================================
Connection                Bench
========================= ============================================================
v2p, v2n                  PWL sources with 1 ns steps at 0.25 V common mode, each through
                          a kit res_high_po of R2's size (W=0.35, L=146) and loaded by a
                          7 µm by 7 µm MIM capacitor to ground
cmp_clk                   a 1 ns-edge source through a kit and2_2, as the sequencer's
                          clock mask drives it
rst                       a kit buf_2, high until 1.5 µs to preset the latch
dp, dn                    a ``dac`` instance, its sink biased by the ``bias`` cell at 1 µA
                          of reference, v1p and v1n held at 0.4 V
q                         a kit buf_2 on vccd with 20 fF on its output
========================= ============================================================

The resistor and capacitor stand in for integrator2's output. An AC run of the loop_ac
circuit at tt, with current injected into v2p and v2n, gave 144 kΩ per side at 1 MHz and a
capacitive 1.45 kΩ at 1 GHz (110 fF), so kickback charge sees a 15 ns time constant.

The bench first finds the trip point after a full-scale (±180 mV) decision of each sign, by
bisection to 1.8 µV. It then times decisions at 100, 10, 1 and 0.1 mV beyond the trip
point. An up decision is a 1 after a full-scale 0, with the input at the trip point found
after a 0 plus the overdrive. A down decision is a 0 after a full-scale 1, with the input at
the trip point found after a 1 minus the overdrive. Each switching time runs from cmp_clk
crossing mid-supply to the later of dp and dn crossing mid-supply. The bench reads q 400 ns
after each edge and stops with an error if a decision is wrong, a gate does not switch or a
measure fails.

=================== ==========================================================
Figure              Definition
=================== ==========================================================
``t_up_100mv_ns``   switching time of an up decision at 100 mV of overdrive, and
                    likewise ``t_up_10mv_ns``, ``t_up_1mv_ns`` and
                    ``t_up_0p1mv_ns`` at 10, 1 and 0.1 mV
``t_down_100mv_ns`` the same for a down decision, with the same suffixes
``q_delay_ns``      the largest of the eight switching times
``q_spread_ns``     the largest minus the smallest of the eight
``hold_uv``         smallest overdrive that still switches the DAC, 0 because the
                    DAC follows the SR latch whenever it resolves
``vos_mv``          centre of the two trip points
``hysteresis_mv``   half the distance between them, positive when the latch
                    favours the decision it holds
``kickback_mv``     peak change of v2p - v2n from 1 ns before the 1 mV up
                    decision to 590 ns after it, so both clock edges are inside
=================== ==========================================================

The bench runs at ``reltol=1e-4`` on top of the whole-circuit options. At ngspice's
default tolerance the decisions of one mismatch sample (tt, seed 8) came out erratic over a
3 mV band, flipping four times between -6 and -3 mV. At 1e-4 they were monotonic, with the
trip point between -11 and -10 mV, as with ``reltol=1e-5`` and a 0.5 ns step limit. At the
default tolerance the nominal cell also showed ±4.3 mV of apparent hysteresis at tt, which
fell to 0.13 mV at 1e-4.

The project row ``quantizer_delay`` holds ``q_delay_ns`` to at most 30 ns at every corner.
The results below come from ``signoff sim signoff/decant.toml quantizer --corner CORNER
--out build/sim/q1_CORNER`` with the bench of the commit "quantizer bench: switching time
against overdrive", made on top of commit 0885f94. Each run took about a minute.

================== ======= ======= =======
Figure             tt      ss_cold ff_hot
================== ======= ======= =======
t_up_100mv_ns      3.477   5.696   2.505
t_up_10mv_ns       4.327   7.537   2.867
t_up_1mv_ns        5.015   11.437  3.129
t_up_0p1mv_ns      5.623   17.330  3.365
t_down_100mv_ns    3.462   5.671   2.495
t_down_10mv_ns     4.313   7.513   2.857
t_down_1mv_ns      5.000   11.407  3.121
t_down_0p1mv_ns    5.610   17.322  3.358
q_delay_ns         5.623   17.330  3.365
q_spread_ns        2.161   11.659  0.870
hold_uv            0       0       0
kickback_mv        3.55    2.15    5.22
vos_mv             0.01    0.00    0.01
hysteresis_mv      0.13    0.01    0.87
================== ======= ======= =======

The switching time grows with falling overdrive at every corner, by 11.7 ns from 100 mV to
0.1 mV at ss_cold. The DAC switches when the latch resolves, so this spread reaches the
feedback charge as a timing error that the loop does not shape.

Offset
------

The offset was run for 30 seeded mismatch samples at tt with
``signoff sim signoff/decant.toml quantizer --corner tt --samples 30 -j 1`` at commit
dec42e3. The mean is -5.4 mV and the standard deviation 19.3 mV, from
-43.3 to 26.6 mV. Every sample decided correctly 1 mV beyond its trip points,
with a delay of at most 5.37 ns and kickback of at most 3.90 mV.

====== ======= ============= ========== ===========
sample vos_mv  hysteresis_mv q_delay_ns kickback_mv
====== ======= ============= ========== ===========
1      -21.87  0.53          4.98       3.62
2      -25.06  0.23          5.22       3.22
3      -15.57  0.06          5.08       3.85
4      -23.66  0.21          5.15       3.68
5      -21.46  0.32          5.29       3.53
6      -12.73  0.09          5.04       3.54
7      -5.55   0.18          5.25       3.55
8      -10.21  0.53          5.29       3.72
9      12.23   0.15          5.36       3.63
10     22.69   0.09          5.06       3.48
11     26.59   0.06          5.22       3.59
12     15.51   0.18          5.11       3.37
13     23.28   0.35          5.28       3.04
14     1.66    0.21          4.93       3.51
15     5.36    0.10          5.02       3.42
16     20.00   0.70          5.36       3.50
17     -10.97  0.23          4.93       3.84
18     -27.42  0.72          5.12       3.58
19     3.18    0.09          5.17       3.48
20     -0.94   0.34          4.92       3.59
21     -14.11  0.29          5.19       3.75
22     6.78    0.09          4.95       3.65
23     -24.90  0.13          5.37       3.66
24     8.91    0.13          4.79       3.38
25     3.24    0.12          5.08       3.54
26     -19.39  0.37          5.30       3.47
27     -38.10  0.29          5.17       3.90
28     22.46   0.09          5.11       3.31
29     -43.33  0.04          5.15       3.82
30     -18.09  0.41          5.14       3.42
====== ======= ============= ========== ===========

The spread comes from the small devices of the StrongARM (input pair W=1 L=0.5, latch
NMOS W=0.5 L=0.15). Inside the loop the offset is shaped like the quantisation error, so it
does not reach the input at DC, but it shifts where v2 settles by the same amount, and the
v2 window is 0.16 to 0.34 V per side. The trip-point search covers ±60 mV, and a sample
outside it fails the run with a message.

Current
-------

============================================ ======= ======= =======
Figure                                       tt      ss_cold ff_hot
============================================ ======= ======= =======
average at 1.024 MHz, toggling each clock    0.20 uA 0.17 uA 0.25 uA
preset (cmp_clk low, rst high, v2 at 0 V)    32 pA   27 pA   0.21 nA
============================================ ======= ======= =======

The average includes charging the DAC switch gates and wire estimates. It is an upper
bound, because in the loop the outputs toggle on about half of the clocks. With cmp_clk at
1.62 V and vdda at 1.98 V (ff_hot), the average rose by less than 1 %.

Open points
-----------

- Noise was not simulated. In the loop transient described in the integrator2 notes,
  kickback moves the v2 common mode by up to 23 mV for about 30 ns after each falling edge
  of cmp_clk. The bench above gives the differential part only.
- The whole-circuit decks run the quantizer at the default ``reltol``, so the loop sees its
  trip point to within about 1 mV only. That is small against the v2 swing.
