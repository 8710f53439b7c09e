Bias
====

The bias cell turns the 1 µA reference into the gate lines of every block, the common-mode
references and the DAC line, and powers them all down when bias_en is low. It also carries
the range switch's correction for the first integrator's feed-forward.

The reference flows through an enable switch into a long NMOS diode (two W=2 L=8 units). NMOS
mirrors of that diode feed three PMOS diodes, each built from whole W=2 L=8 pfet_01v8 units
at 0.5 µA per unit, so that a block copies its line by instantiating the same unit. The tail
line (pb_tail) runs four units (2 µA) because it carries about 4.4 pF of TCC tail gates and
is not boosted. pb_tail2 and pb_cmfb run one unit each.

The reference diode and every mirror of nref have a res_high_po resistor in their source,
sized for 0.15 V at the branch current (150 kΩ at 1 µA, 75 kΩ at 2 µA, 300 kΩ at 0.5 µA).
The degeneration lowers the noise that the diode and the first mirror pass on to every line
by about a factor of three, which the DAC level needs (see the DAC note). Because every
branch drops the same voltage, the ratios stay those of the units. It puts nref about
0.15 V higher, where the W=2 L=0.5 enable switch alone no longer passes 1 µA at ss_cold, so an
nfet_01v8_lvt of the same size sits beside it with the same gate. The iref pin then sits at
0.78 to 0.95 V.

A fifth unit on pb_tail2 drives 0.5 µA into a res_high_po string whose taps give vcm1,
pb_cas and vcm2 (800, 640 and 500 kΩ to ground), so the three references follow the resistor
corner, as the first integrator's windows want. pb_tail2 is never boosted, so the references
stay put during wake-up.

DAC line
--------

Four stacks of two pb_tail units (W=2 L=8) drive 1 µA into the DAC diode, eight nfet_01v8
W=1.5 L=20 in parallel over a 100 kΩ resistor. The diode is two thirds of the sink in the DAC
cell, device for device and resistor for resistor, so the sink carries 1.5 times its current.
The diode's output reaches the sink gates through a 150 kΩ res_high_po, and the 450 µm² of
sink gates (about 2.5 pF) are the filter capacitor, so the stream's folding of the chain
noise near half the clock rate stays low. The filter is bypassed while boost is high.

The chain was sized for the in-band noise of the DAC current, which the stream multiplies
into the band. The breakdown, device by device, is in the DAC note.

Range
-----

The range pin (vccd levels, static) switches a correction into the feed-forward of the first
integrator. With range high the DAC sinks 0.375 µA more, so its common-mode share grows by
0.19 µA per side. The feed-forward diode at cmo1 mirrors its current 1.92 times into each
load, so the correction takes 0.10 µA out of the cm1 net. One W=2 L=8 unit on nref, over a
2.4 MΩ res_high_po, sets that current, and a W=1 L=0.5 NMOS driven by range connects it to
cmo1. The unit runs at a fifth of its normal current, so the resistor drops about 0.24 V
instead of 0.15 V and the correction follows the resistor corner a little. It gives 0.096,
0.091 and 0.103 µA at tt, ss_cold and ff_hot. In power-down nref is clamped to vss, so the
correction carries no current with range high or low.

============================ ======== ======== ========
v1 common mode (V)           tt       ss_cold  ff_hot
============================ ======== ======== ========
range low                    0.3978   0.4236   0.3696
range high                   0.3975   0.4227   0.3707
============================ ======== ======== ========

The common mode was taken from an operating point of the ``gm1`` circuit at zero input
(outputs shorted, DAC on v1p) in plain ngspice with the model files that signoff uses, at
commit b3f7fc5. Range high moves it by less than 1.2 mV at every corner.

Boost
-----

While boost is high (two clocks after bias_en) pb_cmfb carries three times its current. The
CMFB1 and CMFB2 tails and the feed-forward units of the first integrator sit on pb_cmfb, and
so do two boost units of the bias cell. MP4B (1.5 µA while boosted) charges the DAC line and
MP6B (1.5 µA while boosted) charges the first integrator's load gates through cmo1. Both reach
their line through a W=1 L=0.5 PMOS switch that is open whenever boost is low, so neither
carries current while converting or in power-down. pb_tail is deliberately not boosted: a
boosted tail line drives the TCC tails above their final current, and v1 then runs away from
the common-mode loop.

The DAC line's boost must not be larger, although the DAC gates now carry more charge. With
1.5 units on pb_cmfb (one W=3 L=8 device, or three stacks of two units) the DAC current came
up before the TCC tails did, v1 sat below vcm1, CMFB1 held the loads off, and v1 then
overshot to about 1.2 V. At ss_cold with range high ``startup`` then settled 10.5 to 11.6 µs
after bias_en in those trials, past the 10 µs limit.

Start-up
--------

The ``startup`` bench ramps the supplies with bias_en low, drives bias_en and boost as the
sequencer does, and takes the time after bias_en at which the last of the watched lines
(pb_tail, pb_tail2, pb_cmfb, nb_dac, pb_cas, the load gate lines cm1 and cm2, and the v1 and
v2 common modes) enters a band of 2 mV about its final value. Each crossing is interpolated between the last
sample outside the band and the next one, and the log lists the time of every line, so you
can see which one sets the figure. The rows startup (range low) and startup_high (range high)
hold the figure to 10 µs. The design target is 9.5 µs at ss_cold with range high, which leaves
room for the wiring that drawing adds to the lines.

Before the interpolation the bench reported the last stored sample outside the band, so the
figure moved in steps of up to its 20 ns step limit. Interpolated, the circuit of the third
release gives:

============================ ======== ======== ========
t_settle after bias_en (µs)  tt       ss_cold  ff_hot
============================ ======== ======== ========
range low                    6.539    9.271    7.820
range high                   7.950    9.983    8.146
============================ ======== ======== ========

At ss_cold with range high the v2 common mode settles last, 1.3 µs after the v1 common mode.
When boost ends, 1.95 µs after bias_en, cm1 (the first integrator's load gates, cmi1 joined to
cmo1) has reached only 0.43 V of its final 0.739 V. The TCC tails come up over the next 1.5 µs
(pb_tail is at 0.51 V then, against 0.31 V at the end) and outrun the loads and the DAC, so v1
rises to 1.01 V by 3.5 µs. The second integrator's pair, whose gates sit on v1, is starved,
and the v2 common mode falls to 0.17 V. v1 comes back at about 0.12 V/µs, because CMFB1 has to
move the 3.6 pF of Miller capacitance with its own tail current, and v2 follows once v1 is
back.

The cure is to give cm1 the charge it needs before boost ends. The capacitance of the line
(load gates, feed-forward diode, wiring and the Miller capacitors, with v1 held) rises from
about 8.5 pF below the load threshold to 14.6 pF above it, and the charge from 0 V to its
final value is:

============================ ======== ======== ========
cm1 line                     tt       ss_cold  ff_hot
============================ ======== ======== ========
final cm1, range high (V)    0.708    0.739    0.672
capacitance at 0.2 V (pF)    8.1      8.6      7.9
capacitance at 0.6 V (pF)    13.8     14.2     13.3
charge to final (pC)         7.2      7.7      6.9
============================ ======== ======== ========

These come from the AC current into cm1 (100 kHz) of the extracted integrator1 alone, with
cmi1 and cmo1 swept together from 0 to 0.8 V, v1p and v1n held at 0.42 V and the TCC and
CMFB1 tails off, in a scratch deck with the corner headers of ``signoff sim`` at commit
f94b558.

pb_cmfb reaches its boosted level about 0.8 µs after bias_en at ss_cold, so the boost has
about 1.2 µs to act. In that time the two feed-forward units (3 µA boosted) deliver about
3.6 pC, half of what the line needs. The other 4 pC came after boost from the 1 µA of the
feed-forward and from CMFB1, which took 2 µs and more. MP6B adds 1.5 µA × 1.2 µs = 1.8 pC.
In the simulation cm1 then reaches 0.665 V at the end of boost at ss_cold (86 % of the
charge), 0.698 V at tt and 0.654 V at ff_hot (97 and 96 %), so the line stops short of its
final value at every corner and the boosted feed-forward never holds the loads above their
final current. With MP6B:

============================ ======== ======== ========
t_settle after bias_en (µs)  tt       ss_cold  ff_hot
============================ ======== ======== ========
range low                    6.225    8.176    6.076
range high                   6.773    8.174    6.019
============================ ======== ======== ========

At ss_cold with range high the v1 common mode now peaks at 0.64 V. The v2 common mode still
settles last: it rises to 0.41 V while cm2 is still low after boost and then returns at the
pace of CMFB2.

The first table comes from ``signoff sim signoff/decant.toml startup --corner CORNER`` at
commit f94b558, and the second from the same command at commit 65e5fa1. The same deck with a
step limit of 10, 20 and 40 ns gave 8.168, 8.174 and 8.245 µs at ss_cold with range high
(scratch copies of the run deck at commit 65e5fa1 with only the step limit changed). At
commit 88de08a, with C2 in drawable units (see the second-integrator note), ``startup`` gave
the second table again to the printed digits.

The change adds no current while converting, so the other benches that see the bias cell
gave the same figures as in the results table in the README: ``cmfb1``, ``dac_noise``,
``noise1`` and ``window`` at tt, ss_cold and ff_hot, ``powerdown`` at ff_hot (1.62 nA) and
``wakeup`` at ss_cold (valid after 18 clocks, 17.46 µs, mean 0.000977), all from
``signoff sim`` at commit 65e5fa1. ``gm1`` was not rerun, because no bias current moved.

The trials below were run on scratch copies of the run decks at commit f94b558 and were not
taken:

================================================== =========== =========== ===========
trial (t_settle in µs, range low / high)           tt          ss_cold     ff_hot
================================================== =========== =========== ===========
pb_cmfb boosted four times (MN3B three units)      7.50 / 7.57 6.59 / 6.45 7.74 / 7.80
pb_cmfb boosted five times (MN3B four units)       8.09 / 8.08 6.59 / 6.11 8.19 / 8.54
two units in MP6B                                  6.41 / 6.28 8.50 / 8.54 5.63 / 5.81
MP6B and a 50 % boost of pb_tail                   6.53 / 6.52 7.77 / 7.48 not run
================================================== =========== =========== ===========

A stronger pb_cmfb boost also raises the DAC and CMFB2 boosts. At tt it pushed nb_dac 50 mV
and cm2 20 mV past their final values, v2 fell to 0.10 V and CMFB2 took 5 µs to bring it
back. Two units in MP6B fill cm1 sooner, but v2 then overshoots further at ss_cold (0.43 V
against 0.41 V). The pb_tail boost gains 0.7 µs at ss_cold at the price of a boosted tail
line.

Power-down
----------

With bias_en low the reference switches open, the NMOS lines are clamped to vss and the PMOS
lines to vdda through long devices driven from a vdda-level copy of bias_en. The string
then carries no current and its taps sit at 0 V. The range switches need no level shifter:
they are NMOS gates, and every branch they connect is off while nref and nb_dac are clamped.

Operating point
---------------

From an operating point of the cell with the DAC as its load and v1 held at 0.40 V (plain
ngspice with the model files that signoff uses, at each corner's process, resistor and
capacitor corner, temperature and supply, commit b3f7fc5):

============================ ======== ======== ========
Node or current              tt       ss_cold  ff_hot
============================ ======== ======== ========
iref pin (V)                 0.849    0.951    0.783
nref (V)                     0.847    0.903    0.782
pb_tail, pb_tail2, pb_cmfb   0.558    0.310    0.841
nb_dac (V)                   0.766    0.816    0.705
vcm1 (V)                     0.399    0.426    0.369
pb_cas (V)                   0.319    0.340    0.295
vcm2 (V)                     0.249    0.266    0.230
DAC diode current (µA)       0.954    0.941    0.962
bias branches (µA)           4.43     4.39     4.46
============================ ======== ======== ========

The DAC diode gets 4.6 % less than two units, because the stacked units see less
drain-source voltage than the pb_tail diode. The DAC resistor ratio takes that up (see the
DAC note). The bias branches draw 0.45 µA more than in the first release, all of it in the
DAC diode.

At ss_cold the PMOS lines sit 1.31 V below the 1.62 V supply, so a single unit needs about
0.30 V across it to stay saturated, and the NMOS mirrors under them keep 0.15 V across them
above their resistors, against a saturation voltage of 0.11 V. The TCC tails are the tightest
case (see the first-integrator note).
