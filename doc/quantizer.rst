Quantizer
=========

The quantizer is a PMOS-input StrongARM latch, a NOR SR latch that holds its decision, and
a retiming register that drives the DAC switch gates (dp, dn) and the bit stream (q). The
register samples the SR latch on an edge that comes a fixed delay after cmp_clk rises, so
every DAC transition happens at the same time after the clock, however long the
comparator took to decide. dp, dn and q come from the same register, so the stream always
shows the bit that the DAC fed back.

Comparator and SR latch
-----------------------

The PMOS input accepts v2 at 0.16 to 0.34 V. While cmp_clk is low, the inverted clock
(clk_b) turns the tail off and pulls both StrongARM outputs (out_p, out_n) and both
internal nodes low. On the rising edge of cmp_clk the tail turns on and the side with the
lower input gate wins. If v2p > v2n, out_p rises and sets the SR latch (latch_q high).

Both StrongARM outputs are low during reset, and a low input holds a NOR latch, so the
decision is kept while the StrongARM resets. The reset side of the latch is a three-input
NOR with rst as its third input, so a high rst forces latch_q low. The set side has a
matching three-input NOR with its third input grounded, so the two sides switch with equal
delays.

The StrongARM takes longer to resolve a smaller input. With the bench's loads, the SR
latch resolves 0.1 mV beyond the trip point 16.3 ns after cmp_clk at ss_cold, against
4.8 ns at tt (``t_latch_up_0p1mv_ns`` below).

Retiming delay
--------------

The retiming clock (retime_b, low to sample) is cmp_clk delayed by an RC and three
inverters. Its own inverter (MDAP, MDAN) drives a 200 µm res_high_po (RDLY, about 200 kΩ)
into a 5 µm by 5 µm MIM capacitor (CDLY, 50 fF). The slow RC node (delay_rc) drives an
inverter with L=1 devices, which keeps the crowbar current on that slow edge small, and a
third inverter sized like the comparator's clock inverter drives the register.

Resistance and capacitance are both high at ss_cold and both low at ff_hot, and the
inverter after the RC switches at a lower fraction of the supply when cold, because its
PMOS is then weak. The delay therefore grows at the corner where the comparator is
slowest. The retiming edge comes 22.8 ns after cmp_clk at ss_cold, 15.0 ns at tt and
10.9 ns at ff_hot (``t_retime_ns`` below).

Retiming register
-----------------

The register is a second StrongARM (MRT, MR1P to MR6N, MRR1 to MRR4) whose inputs are
latch_qb and latch_q, followed by a NOR SR latch (reg_q, reg_qb) like the first. Its inputs
are at full swing, so it resolves in a fixed time. Once it has resolved, a later change of
the SR latch cannot reach its outputs, so it behaves as an edge-triggered flip-flop. If
the comparator has not resolved by the retiming edge, the register samples the SR latch
as it still is, and the DAC and the stream keep the previous bit.

The register's tail is W=2 L=0.5 and its NOR latch has W=2 PMOS, which bring the time from
the retiming edge to the last DAC gate to 3.9 ns at ss_cold. rst clears the register
asynchronously through the rst input of its reset-side NOR, as in the first latch. A
further NMOS (MRS) holds the register's set output low while rst is high, so the register
stays at q = 0 even if it is clocked during reset, when the first latch can have both
outputs low. MRSX, with its gate grounded, gives the other output the same load.

dp and dn are each one inverter from the register (dp from reg_qb, dn from reg_q), so they
have the same delay. A third inverter on reg_qb drives q, and a dummy inverter on reg_q
balances the load. The NOR latch changes its falling output first, so the rising DAC gate
always switches before the falling one. Both DAC switches are briefly on at each change
and the sink never floats.

Every PMOS is at least L=0.5. With L=0.15, the off PMOS in the dp and q drivers leaked
91 nA each at ff_hot, which by itself was about the whole power-down budget.

Ports
-----

============ ========= ==========================================================
Port         Direction Function
============ ========= ==========================================================
vdda, vss    supply    analog supply and ground, all outputs at vdda levels
v2p, v2n     input     second integrator outputs
cmp_clk      input     comparator clock, rising edge decides (vccd logic level)
rst          input     high presets q = 0, dp low and dn high (vccd logic level)
dp           output    DAC switch gate, equal to q
dn           output    DAC switch gate, inverse of q
q            output    bit stream
============ ========= ==========================================================

cmp_clk and rst come at vccd levels, which may be up to 0.36 V below vdda. Both clock
inverters and the rst inputs of the latches are PMOS with L=0.5, so a low vccd leaks only
picoamps through them. The sequencer holds cmp_clk low while rst is high.

Bench
-----

The ``quantizer`` bench (``benches/quantizer.sp``) measures the cell as the modulator uses
it. Run it with ``signoff sim signoff/decant.toml quantizer --corner tt --out
build/sim/FOLDER``. A run takes about three minutes.

========================= ============================================================
Connection                Bench
========================= ============================================================
v2p, v2n                  PWL sources with 1 ns steps at 0.25 V common mode, each through
                          a kit res_high_po of R2's size (W=0.35, L=146) and loaded by a
                          7 µm by 7 µm MIM capacitor to ground
cmp_clk                   a 1 ns-edge source through a kit and2_2, as the sequencer's
                          clock mask drives it
rst                       a kit buf_2, high until 1.5 µs to preset the latches
dp, dn                    a ``dac`` instance, its sink biased by the ``bias`` cell at 1 µA
                          of reference, v1p and v1n held at 0.4 V
q                         a kit buf_2 on vccd with 20 fF on its output
========================= ============================================================

The resistor and capacitor stand in for integrator2's output. An AC run of the loop_ac
circuit at tt, with current injected into v2p and v2n, gave 144 kΩ per side at 1 MHz and a
capacitive 1.45 kΩ at 1 GHz (110 fF), so kickback charge sees a 15 ns time constant.

The bench first finds the trip point of the SR latch after a full-scale (±180 mV) decision
of each sign, by bisection to 1.8 µV. It reads latch_q, not q, so that the search finds
the comparator's own trip point. It then times decisions at 100, 10, 1 and 0.1 mV beyond
the trip point. An up decision is a 1 after a full-scale 0, with the input at the trip
point found after a 0 plus the overdrive. A down decision is a 0 after a full-scale 1,
with the input at the trip point found after a 1 minus the overdrive. Each switching time
runs from cmp_clk crossing mid-supply to the later of dp and dn crossing mid-supply. The
bench reads q 400 ns after each edge and stops with an error if a decision is wrong, a
gate does not switch or a measure fails. After the last decision, with the register at 1
and cmp_clk low, rst rises again, and the bench stops unless q and dp are low and dn high
100 ns later.

=========================== ==========================================================
Figure                      Definition
=========================== ==========================================================
``t_up_100mv_ns``           switching time of an up decision at 100 mV of overdrive, and
                            likewise ``t_up_10mv_ns``, ``t_up_1mv_ns`` and
                            ``t_up_0p1mv_ns`` at 10, 1 and 0.1 mV
``t_down_100mv_ns``         the same for a down decision, with the same suffixes
``q_delay_ns``              the largest of the eight switching times
``q_spread_ns``             the largest minus the smallest of the eight
``t_latch_up_0p1mv_ns``     cmp_clk to the later of latch_q and latch_qb crossing
                            mid-supply, up decision at 0.1 mV (and
                            ``t_latch_down_0p1mv_ns``)
``t_retime_ns``             cmp_clk to retime_b crossing mid-supply
``retime_margin_ns``        retime_b crossing minus the SR latch crossing at 0.1 mV, the
                            smaller of the two signs
``hold_uv``                 overdrive below which the SR latch crosses after the retiming
                            edge, from its times at 1 and 0.1 mV extrapolated in log
                            overdrive, the larger of the two signs
``vos_mv``                  centre of the two trip points
``hysteresis_mv``           half the distance between them, positive when the latch
                            favours the decision it holds
``kickback_mv``             peak change of v2p - v2n from 1 ns before the 1 mV up
                            decision to 590 ns after it, so both clock edges are inside
=========================== ==========================================================

Below ``hold_uv`` the register keeps the previous bit. At tt and ff_hot the extrapolation
gives values far below a microvolt, which only say that the margin is large there.

The trip-point search runs at ``reltol=1e-4`` on top of the whole-circuit options. At
ngspice's default tolerance the decisions of one mismatch sample (tt, seed 8) came out
erratic over a 3 mV band, and the nominal cell showed ±4.3 mV of apparent hysteresis at tt,
which fell to 0.13 mV at 1e-4. The four timing runs use ``reltol=1e-6``, which the deck sets
after each ``reset`` because ``reset`` restores the deck's options. At 1e-6 the times agree
with a 0.05 ns step limit to 10 ps, and the trip points found at 1e-4 hold to 2 µV.

The project rows hold ``q_delay_ns`` to at most 30 ns (``quantizer_delay``),
``q_spread_ns`` to at most 0.2 ns (``q_spread_ns``) and ``retime_margin_ns`` to at least
3 ns (``retime_margin``), each at every corner. The results come from ``signoff sim
signoff/decant.toml quantizer --corner CORNER --out build/sim/q3_CORNER`` on the cell and
bench of commit 5d9f578, and were the same with the bench of commit 5acba6b, which lacks
only the reset check.

====================== ======= ======= =======
Figure                 tt      ss_cold ff_hot
====================== ======= ======= =======
t_up_100mv_ns          17.473  26.686  12.721
t_up_10mv_ns           17.474  26.686  12.721
t_up_1mv_ns            17.474  26.687  12.721
t_up_0p1mv_ns          17.474  26.688  12.721
t_down_100mv_ns        17.468  26.675  12.717
t_down_10mv_ns         17.468  26.676  12.717
t_down_1mv_ns          17.468  26.676  12.717
t_down_0p1mv_ns        17.468  26.677  12.717
q_delay_ns             17.474  26.688  12.721
q_spread_ns            0.006   0.013   0.004
t_latch_up_0p1mv_ns    4.835   16.278  2.765
t_latch_down_0p1mv_ns  4.841   16.301  2.779
t_retime_ns            15.002  22.781  10.937
retime_margin_ns       10.161  6.480   8.158
hold_uv                3e-13   9.25    1e-25
kickback_mv            3.58    2.15    5.24
vos_mv                 0.01    0.00    0.01
hysteresis_mv          0.10    -0.01   0.95
====================== ======= ======= =======

Before the register was added, the DAC switched when the SR latch resolved. The same bench
at commit 8783175 (``--out build/sim/q1_CORNER``, timing runs at ``reltol=1e-4``) gave
these switching times.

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
================== ======= ======= =======

At ``reltol=1e-4`` the 0.1 mV times are early. The deck of that run, with ``option
reltol=1e-6`` added after the ``reset`` of its timing loop, gave 5.815 and 5.809 ns at tt,
17.745 and 17.774 ns at ss_cold and 3.494 and 3.488 ns at ff_hot (up and down), and a
spread of 2.349, 12.096 and 0.994 ns.

Wake-up and the bit fed back
----------------------------

While rst is high, both latches are held at q = 0, so dp is low and dn high, and the first
decision after rst falls starts from a known bit. The preset does not wait for a clock
edge. The ``wakeup`` bench writes dp and dn into its stream record, and
``python3 tools/stream.py dac`` counts the sampling edges from valid on (the falling clock
edges at which dout is sampled) where dout differs from the DAC state. dp high and dn low
is a 1, dp low and dn high is a 0, and anything else counts as a mismatch. The project row
``dout_dac`` holds the count at 0.

``signoff sim signoff/decant.toml wakeup --corner tt --out build/sim/wakeup_tt`` at commit
647a26c gave ``valid_clocks`` = 18, ``t_valid_us`` = 17.46, ``mean_after`` = -0.000488
and ``dout_dac_mismatches`` = 0 over 136 sampling edges. The run took 29 minutes on a
loaded machine. The other corners were not run.

Current
-------

The retiming delay draws current on every clock, mostly to charge delay_rc (about 70 fF
with the resistor's and the inverter's share, so about 0.13 µA at tt). The whole-circuit
figures below come from ``signoff sim signoff/decant.toml active --corner tt --out
build/sim/active_tt`` and ``signoff sim signoff/decant.toml powerdown --corner ff_hot
--out build/sim/pd_ff_hot`` at commit 5acba6b, which has the cell as built. The last column
is the README's table, taken before the register was added.

============================ ========== =================
Figure                       This cell  Before (README)
============================ ========== =================
``idd_ua``, active at tt     14.594 µA  14.38 µA
``ipd_na``, powerdown ff_hot 1.809 nA   1.62 nA
============================ ========== =================

The specification's power-down limit is 200 nA for all analog blocks together, so the
preset leakage of the cell stays negligible.

Offset
------

The offset was run for 30 seeded mismatch samples at tt with
``signoff sim signoff/decant.toml quantizer --corner tt --samples 30 -j 1`` at commit
dec42e3. The mean is -5.4 mV and the standard deviation 19.3 mV, from
-43.3 to 26.6 mV. Every sample decided correctly 1 mV beyond its trip points, with
kickback of at most 3.90 mV. The run was made before the retiming register was added. The
offset is set by the StrongARM, which the register leaves unchanged, but the samples have
not been run again on the cell as built.

====== ======= ============= ===========
sample vos_mv  hysteresis_mv kickback_mv
====== ======= ============= ===========
1      -21.87  0.53          3.62
2      -25.06  0.23          3.22
3      -15.57  0.06          3.85
4      -23.66  0.21          3.68
5      -21.46  0.32          3.53
6      -12.73  0.09          3.54
7      -5.55   0.18          3.55
8      -10.21  0.53          3.72
9      12.23   0.15          3.63
10     22.69   0.09          3.48
11     26.59   0.06          3.59
12     15.51   0.18          3.37
13     23.28   0.35          3.04
14     1.66    0.21          3.51
15     5.36    0.10          3.42
16     20.00   0.70          3.50
17     -10.97  0.23          3.84
18     -27.42  0.72          3.58
19     3.18    0.09          3.48
20     -0.94   0.34          3.59
21     -14.11  0.29          3.75
22     6.78    0.09          3.65
23     -24.90  0.13          3.66
24     8.91    0.13          3.38
25     3.24    0.12          3.54
26     -19.39  0.37          3.47
27     -38.10  0.29          3.90
28     22.46   0.09          3.31
29     -43.33  0.04          3.82
30     -18.09  0.41          3.42
====== ======= ============= ===========

The spread comes from the small devices of the StrongARM (input pair W=1 L=0.5, latch
NMOS W=0.5 L=0.15). Inside the loop the offset is shaped like the quantisation error, so it
does not reach the input at DC, but it shifts where v2 settles by the same amount, and the
v2 window is 0.16 to 0.34 V per side. The trip-point search covers ±60 mV, and a sample
outside it fails the run with a message.

Design failures
---------------

Timing runs at the trip-point tolerance
   At ``reltol=1e-4`` the retiming edge moved by up to 70 ps from one overdrive to the
   next at ss_cold, which showed as a 0.09 ns spread with no physical cause, and the SR
   latch at 0.1 mV resolved 0.5 ns early. The timing runs now use ``reltol=1e-6``. A first
   try set the option once before the loop, where it had no effect, because ``reset``
   restores the deck's options. It is now set after each ``reset``. The switching times of
   the cell before the register, in the second table above, were taken at ``1e-4``.

Retiming edge twice as late as planned
   The first delay line had an L=2 inverter with W=0.42 devices after the RC. At ss_cold
   its PMOS was so weak that it switched only when delay_rc had fallen to about 0.45 V,
   so the retiming edge came 45.6 ns after cmp_clk instead of about 21 ns. An L=1
   inverter with a W=1 PMOS and a resistor cut from L=360 to L=200 µm put it at 22.8 ns.

Slow register
   With the comparator's sizes (tail W=1 L=1, W=1 PMOS in the NOR latch) the register
   took 5.2 ns from the retiming edge to the last DAC gate at ss_cold, most of it in the
   three-PMOS stack of the NOR rising. W=2 for the tail (L=0.5) and for the NOR PMOS cut
   it to 3.9 ns.

Open points
-----------

- The mismatch samples have not been run on the cell as built. The register sees full-swing
  inputs, so its own mismatch can move only the retiming edge, by the spread of the
  resistor and the inverters.
- Noise was not simulated. In the loop transient described in the integrator2 notes,
  kickback moves the v2 common mode by up to 23 mV for about 30 ns after each falling edge
  of cmp_clk. The bench above gives the differential part only.
- The whole-circuit decks run the quantizer at the default ``reltol``, so the loop sees its
  trip point to within about 1 mV only. That is small against the v2 swing.
- The retiming delay adds to the loop's excess delay, 26.7 ns at ss_cold against at most
  17.8 ns before. ``loop_ac`` and the model have not been rerun with the new cell.
