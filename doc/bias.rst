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

While boost is high (two clocks after bias_en) pb_cmfb carries three times its current, and
one more unit from pb_cmfb (1.5 µA while boosted) charges the DAC line. pb_tail is
deliberately not boosted: a boosted tail line drives the TCC tails above their final current,
and v1 then runs away from the common-mode loop.

The DAC line's boost must not be larger, although the DAC gates now carry more charge. With
1.5 units on pb_cmfb (one W=3 L=8 device, or three stacks of two units) the DAC current came
up before the TCC tails did, v1 sat below vcm1, CMFB1 held the loads off, and v1 then
overshot to about 1.2 V. At ss_cold with range high ``startup`` then settled 10.5 to 11.6 µs
after bias_en in those trials, past the 10 µs limit. The figures with the single unit are in
the results table in the README (rows startup and startup_high).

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
