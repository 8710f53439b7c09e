Second integrator
=================

The second integrator is a gm-C stage. A degenerated PMOS-LVT pair (Gm2) drives two
self-cascoded NMOS loads, and the loop zero R2 + C2 sits between v2p and v2n. CMFB2
holds the output common mode at vcm2. The whole cell draws 1.5 uA at tt: two 0.5 uA
tails for the pair and one 0.5 uA tail for CMFB2.

Each input device is a self-cascode of two pfet_01v8_lvt with their wells at vdda. The
source half (W=20, L=8) sets the threshold and the drain half (W=20, L=0.5) raises the
output resistance, so the pair needs no cascode bias. The two tails (pb_tail2, one unit
each) are joined by the degeneration resistor RD (272 kOhm), which keeps Gm2
within 8 % of its centre over the full v1 swing. The v1p device drives v2n, so a
positive v1p - v1n makes v2p - v2n rise.

The loads are self-cascodes as well. A plain long NMOS at 0.5 uA gives only 17 to 23 MOhm
at Vds = 0.25 V, which limits the DC gain to about 37 dB. An nfet_01v8_lvt top device
(W=24, L=2) over an nfet_01v8 bottom device (W=24, L=8) leaves the bottom device about
0.12 V, enough to saturate it in weak inversion.

R2 is two 146 kOhm res_high_po devices, one on each side. C2 is 4.15 pF floating (two
anti-parallel halves, each of two MIM units, see below) plus 1.8 pF from each R2/C2 junction
(zero_p, zero_n) to vss. For the differential signal the grounded pair adds 0.9 pF to the
floating part, so C2 is 5.06 pF and R2·C2 is about 1.48 us at tt. For the common mode the grounded capacitors sit behind
R2 and give CMFB2 a pole-zero pair. Without them the margin was below 10 degrees. A capacitor placed directly on v2 would do the same but would also add
a differential pole near 5 MHz, which eats into the loop's delay budget.

CMFB2 compares v2p and v2n with vcm2 in four pfet_01v8_lvt inputs (W=1, L=8) that share
one pb_cmfb tail. Each input has its own 430 kOhm source resistor. Without them, a
110 mV difference on v2 moved the common mode by 11 mV. With them it moves by 4 mV. The
two vcm2 inputs feed the diode on cmo2, a half-size copy of one load, so a high common
mode raises cmo2 and the loads sink more. You must join cmo2 to cmi2 at the top level.

Ports
-----

============ ========= ==========================================================
Port         Direction Function
============ ========= ==========================================================
vdda, vss    supply    analog supply and ground
v1p, v1n     input     first integrator outputs, 0.40 V CM
v2p, v2n     output    integrator outputs, 0.25 V CM, quantizer inputs
cmo2         output    CMFB2 output, joined to cmi2 at the top level
cmi2         input     gate line of the NMOS loads
rst          input     high shorts v2p to v2n (vccd logic level)
pb_tail2     input     tail bias, unit pfet_01v8 W=2 L=8 at 0.5 uA
pb_cmfb      input     CMFB2 tail bias, same unit
vcm2         input     common-mode reference, 0.25 V
bias_en      input     low powers the cell down (vccd logic level)
============ ========= ==========================================================

Reset and power-down
--------------------

While rst is high an NMOS switch shorts v2p to v2n and C2 discharges through R2 with a
1.5 us time constant. When bias_en is low, an inverter on vdda turns on pull-downs on v2p,
v2n and cmi2, and the bias cell pulls pb_tail2 and pb_cmfb to vdda. The tails are L=8 and
the inverter NMOS is L=2, so every path across the rails in power-down has a long device.
The cell then draws 32 pA at tt and 87 pA at ff_hot, with the bias cell in power-down and
v1 at 0 V.

Overload clamp
--------------

MCLP and MCLN, two diode-connected nfet_01v8 (W=1 L=1) in anti-parallel between v2p and
v2n, limit the second integrator's state when the input goes beyond full scale. Within the
normal swing of about ±0.1 V differential they are off. Each carries 0.5 uA, about the
largest current Gm2 can steer into one side, at a v2 difference of about 0.57 V at ff_hot,
0.65 V at tt and 0.70 V at ss_cold. These levels come from DC sweeps of one device with its
source at 0.1 V, where v2n sits while the clamp conducts, in a scratch deck with the corner
headers and ``.spiceinit`` of ``signoff sim``. At 0.1 V of difference a device
conducts about 6 pA at ff_hot.

Without the clamp, +400 mV with range high winds v2 up much further than v1. At ss_cold
v2p - v2n reached 1.25 V (v2p 1.36 V, v2n 0.11 V) by the end of the 32 clocks, while
v1p - v1n reached only 0.38 V. After the release, v2 took 25 clocks to come back through
zero, and by then the DAC had driven v1 to -0.61 V. The loop then rang with a period of
about 50 clocks, with v1 peaks of -0.61, +0.48 and -0.37 V, the last inside the averaging
window of the ``overload`` bench. The common-mode loops were not involved, because cmi1 and
cmi2 moved by less than 12 mV throughout. With the first version of the clamp
(W=2 L=0.5), v2 stopped at 0.67 V, and the v1 peaks were -0.39, +0.30, -0.23 and +0.14 V,
so the ringing was over before the window opened. These waveforms come from a scratch copy
of the ``overload`` deck that also writes v1 and v2, run in ngspice at ss_cold at commits
5fb954e (no clamp) and bebf928. The run at 5fb954e lacked the compatibility mode of the
sign-off ``.spiceinit`` and gave a mean of -0.012207, against -0.011719 from
``signoff sim``.

The clamp's conductance at zero difference lowers the DC gain of the integrator, by 0.07 dB
at ff_hot and by less than 0.01 dB at tt and ss_cold. The first version at W=2 L=0.5 gave
the same ``overload`` figures within 0.0015 but cost 0.31 dB at ff_hot.

The figures below are from ``signoff sim signoff/decant.toml BENCH --corner C``, without
the clamp at commit 5fb954e and with it at commit 5ea4b54. The ``noise1`` and ``window``
benches do not contain this cell, and ``cmfb1`` gave the same margins with and without it.

===============================  ==========  ==========  ==========
figure                           tt          ss_cold     ff_hot
===============================  ==========  ==========  ==========
overload mean, no clamp          not run     -0.011719   not run
overload mean, clamp             0           0           -0.000977
int2_gain_db, no clamp           57.030      58.590      51.700
int2_gain_db, clamp              57.026      58.586      51.631
CMFB2 margin (deg), no clamp     78.45       82.23       74.48
CMFB2 margin (deg), clamp        78.45       82.22       74.48
dc mean at +50 %, no clamp       0.49561     not run     not run
dc mean at +50 %, clamp          0.49609     not run     not run
full_scale mean, no clamp        not run     not run     0.85059
full_scale mean, clamp           not run     not run     0.85059
startup_high (us), no clamp      7.933       9.963       8.139
startup_high (us), clamp         7.933       9.983       8.139
wakeup mean, clamp               not run     0.000977    0
===============================  ==========  ==========  ==========

The startup_high row at ss_cold is close to its limit with or without the clamp.

C2 units
--------

The kit's MIM generator draws at most 30 x 30 um (lmax and wmax in its cap_mim_m3_1
defaults) and clamps a larger size with only a warning, so the single 32 x 32 um MIM of each
half in the first cut could not have passed LVS. Each half is now two units of 30 x 17.07 um,
1024.2 um2 against the 1024 um2 of the old half. The four units are separate instances, so
each draws its own mismatch, and they are to be drawn A B B A in one column, where A (C2A1,
C2A2) has its top plate on zero_p and B (C2B1, C2B2) on zero_n.

The kit's model adds 0.15 um (0.245 um at cap high, 0.055 um at cap low) to each side of a
MIM, so more edge means a little more capacitance for the same drawn area:

=====================  =====  ===============  =========  ======================
half drawn as          units  perimeter (um)   edge (%)   pF at tt, ss, ff
=====================  =====  ===============  =========  ======================
32 x 32 (first cut)    1      128              0.93       2.067, 2.319, 1.829
30 x 17.07             2      188              1.36       2.077, 2.336, 1.832
22.63 x 22.63          2      181              1.31       2.076, 2.334, 1.832
16 x 16                4      256              1.85       2.087, 2.354, 1.835
=====================  =====  ===============  =========  ======================

The random mismatch of a half is the same for any split of the same area (0.015 % from the
kit's mismatch coefficient), and the A B B A order cancels a linear gradient between the
halves. C2 is the sum of the halves, so their matching only balances the plate parasitics on
zero_p and zero_n. The square unit has 4 % less edge than 30 x 17.07, which is 0.05 % of the
capacitance. The 30 um side is kept because it equals the side of CGP and CGN, so the six
capacitors form one column 30 um wide with the grounded pair at its ends.

================================  ==========  ==========  ==========
figure                            tt          ss_cold     ff_hot
================================  ==========  ==========  ==========
r2c2_us, 32 x 32                  1.4383      1.7482      1.1601
r2c2_us, units                    1.4437      1.7587      1.1618
int2_gain_db, 32 x 32             57.026      58.586      51.631
int2_gain_db, units               57.026      58.586      51.631
int2_pole_hz, 32 x 32             75.47       55.81       156.19
int2_pole_hz, units               75.20       55.48       155.96
CMFB2 margin (deg), 32 x 32       78.45       82.22       74.48
CMFB2 margin (deg), units         78.45       82.22       74.48
sndr (dB), 32 x 32                72.849      not run     not run
sndr (dB), units                  72.862      not run     not run
sndr_high (dB), 32 x 32           74.481      not run     not run
sndr_high (dB), units             74.373      not run     not run
================================  ==========  ==========  ==========

R2·C2 rises by 0.38, 0.60 and 0.15 %, which is what the model's edge term predicts for the
differential C2 at the three capacitor corners. The figures come from ``signoff sim
signoff/decant.toml BENCH --corner CORNER`` with the benches ``loop_ac``, ``cmfb2`` and
``sndr``, at commit 65e5fa1 (32 x 32) and commit 2827027 (units). The first integrator's
``loop_ac`` figures moved by no more than the last printed digit, and the range-high figures
of the second integrator moved as the range-low ones. The cell is not drawn yet, so its LVS
was not run.

Results
-------

The DC gain and the CMFB2 phase margin are held by the rows int2_dc_gain (``loop_ac``) and
cmfb2_margin (``cmfb2``), whose figures are in the results table in the README. The figures
below are not held by a row. They come from scratch runs of the netlisted cell with the bias
cell at the first cut (commit ff3927d), before the overload clamp was added. Gm2
is measured with v2p and v2n held at 0.25 V. The pole comes from an AC run with v1 driven
differentially at 0.40 V CM and the quantizer inputs modelled as 20 fF each.

================================== ======== ======== ========
Figure                             tt       ss_cold  ff_hot
================================== ======== ======== ========
Gm2 at v1 difference 0 (uS)        3.44     3.41     3.41
Gm2 at ±130 mV (uS)                3.18     3.17     3.14
integrator pole (Hz)               75       56       152
R2·C2 (us)                         1.47     1.78     1.20
v2 CM minus vcm2 (mV)              -1       -3       +1
CMFB2 loop gain (dB)               52.0     54.3     45.7
CMFB2 crossover (kHz)              114      108      112
tail Vsd, v1 at 0.40 V (V)         0.71     0.42     1.03
tail Vdsat (V)                     0.22     0.20     0.25
================================== ======== ======== ========

The pole is above 100 Hz at ff_hot. There the NMOS loads set the output resistance, and
a larger load would put more capacitance on cmi2 and lower the CMFB2 margin. R2·C2
follows the resistor and capacitor corners (+22 % at ss_cold, -18 % at ff_hot).

The ``cmfb2`` bench opens the loop at cmo2/cmi2 and combines a voltage and a current injection (Tian's
method). The first integrator, its capacitor, the DAC and the bias cell drive v1 as in the
modulator, a bench-only DC servo holds the differential operating point, and the idle
quantizer loads v2. The worse of the two DAC states is printed. The gain, pole, Gm2 and
R2·C2 are also measured, with both integrators loaded as in the modulator, by the
``loop_ac`` bench (see the loop time-constant note).

Signal windows
--------------

The swings below come from a 110 us scratch transient of integrator2, the quantizer,
``integrator1_cap`` and the bias cell. An ideal first integrator (Gm1 = 6 uS, 1.5 uA DAC
sink driven by dp and dn) closes the loop. Figures are taken from 20 us to 110 us, after
reset ends at 8 us.

=========================== ============= ============= ============= =============
Node                        window        tt, 0 mV      tt, +125 mV   ff_hot, +125 mV
=========================== ============= ============= ============= =============
v2p (V)                     0.16 to 0.34  0.200-0.290   0.217-0.311   0.195-0.303
v2n (V)                     0.16 to 0.34  0.206-0.298   0.190-0.279   0.172-0.275
v2 CM between edges (V)     0.22 to 0.28  0.247         0.248         0.232
v2 CM at clock edges (V)    0.22 to 0.28  0.230-0.265   0.230-0.265   0.209-0.256
v2p - v2n (mV)              ±120          -69 to +54    -35 to +93    -43 to +96
=========================== ============= ============= ============= =============

Between clock edges the common mode sits within 2 mV of vcm2. At the edges of cmp_clk
the quantizer kicks it, down by up to 23 mV after the falling edge (reset) and up by about
10 mV after the rising edge, and it recovers within about 30 ns. At ff_hot the dip reaches
0.209 V, below the 0.22 V edge of the common-mode window, while v2p and v2n stay inside
0.16 to 0.34 V. At ss_cold with +125 mV, v2p stays within 0.240 to 0.290 V, v2n within
0.231 to 0.284 V, and the common mode within 0.250 to 0.271 V. The stream mean over the 84 clocks of the run
was 0.50 at ss_cold and ff_hot and 0.52 at tt, which is close to the ideal 0.50 for a plain
average of that length.

Open points
-----------

- Mismatch was not run. The integrator has no DC feedback in the ``cmfb2`` bench, and with
  57 dB of gain an input offset of 1 mV would move v2p - v2n by about 0.7 V. The bench is
  meant for nominal devices only.
- The kickback dip of the common mode leaves the 0.22 to 0.28 V window for part of its
  30 ns recovery at ff_hot. It happens while the quantizer resets, so it does not reach a
  decision. A smaller quantizer input pair could reduce it.
- Only tt, ss_cold and ff_hot were run. The crossings were not.
