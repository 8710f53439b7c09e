First integrator
================

``integrator1`` is the transconductor of the first integrator with its loads and common-mode feedback. The input pair drives a cascoded tanh cascode cell (TCC) into v1p and v1n, long-L NMOS loads sink the common current, and CMFB1 holds the output common mode at vcm1. C1 and the reset switch are in ``integrator1_cap``. The fit that chose the TCC is in the TCC fit record.

Ports
-----

=========  =====  ==========================================================
port       dir    use
=========  =====  ==========================================================
vdda       inout  analog supply, 1.62 to 1.98 V
vss        inout  ground
inp, inn   in     input, 0.6 V common mode through 10 kOhm per side
v1p, v1n   inout  integration nodes; v_id > 0 raises v1p - v1n
cmo1       out    CMFB1 output
cmi1       in     load gates; joined to cmo1 in ``decant``
pb_tail    in     TCC tail line, W=2 L=8 unit of 0.5 uA
pb_cas     in     cascode gate, about 0.32 V
pb_cmfb    in     CMFB tail line, W=2 L=8 unit of 0.5 uA
vcm1       in     common-mode reference, 0.40 V
bias_en    in     high converts, low powers down (vccd levels)
=========  =====  ==========================================================

Design
------

The TCC is the sum of two cells that share inp, inn, pb_tail and pb_cas, with every well at vdda. The main cell carries the gm and the crossed auxiliary cell subtracts a narrow gm bump at zero input, which flattens the sum (see the TCC fit record).

============  ======================================  ======================================
part          main cell                               auxiliary cell
============  ======================================  ======================================
tails         5 units of 0.5 uA per side              one W=2 L=16 unit (0.25 uA) per side
pair          pfet_01v8_lvt W=175 L=1 nf=35           pfet_01v8_lvt W=17.5 L=1 nf=7
degeneration  res_high_po W=0.35 L=195.2 (195 kOhm)   res_high_po W=0.35 L=950 (947 kOhm)
cascodes      pfet_01v8_lvt W=275 L=0.7 nf=55         pfet_01v8_lvt W=25 L=1 nf=10
drains        inp side into v1n                       inp side into v1p (crossed)
============  ======================================  ======================================

A tail unit of either cell is two stacks of two devices in series (W=2 L=8 in the main cell, W=2 L=16 in the auxiliary cell), which keeps its ratio to the W=2 L=8 diode in ``bias`` at four times the gate area. Every device is its own instance, so each draws its own mismatch. Both cells lose the same 4 % of current to the stacks, so their balance holds. The two resistors set that balance and must be drawn side by side in the same poly width. A fully switched auxiliary side carries twice its quiescent current, so its cascode needs more drain room at ff_hot than the main one. The auxiliary cascodes are drawn at L=1 and W/L=25, which puts a larger gate-source voltage on them than the main cascodes (L=0.7, W/L=393) and splits the room between the auxiliary pair at ss_cold and the cascode at ff_hot.

Each load is a self-cascode of three devices at 1.9 uA. Two nfet_01v8 W=18 L=20 nf=3 in series (720 um2) set the current and most of the noise, and an nfet_01v8_lvt W=36 L=4 nf=6 on top shares their gate (cmi1). The top device runs in weak inversion, so its source sits about 0.24 V above vss at tt, which keeps the long pair saturated and leaves the top device 0.15 V at a v1 of 0.40 V. The self-cascode lowers the load conductance from about 49 nS to 3 nS at tt and from 86 nS to 14 nS at ff_hot.

The width of the long pair is a compromise. In a trial, W=24 gave the top device more room and about 1 dB more gain at ff_hot, but its extra gate capacitance on cmi1 delayed the loads at wake-up, and the ``startup`` bench then settled 10.2 us after bias_en at ss_cold.

CMFB1 uses two LVT differential pairs, one sensing v1p and one v1n against vcm1, each with its own 0.5 uA tail (one W=2 L=8 unit from pb_cmfb). Separate tails keep the sensed common mode exact for any differential swing. The v1-side drains feed an NMOS mirror whose output meets the vcm1-side drains at cmo1. Two 1.8 pF MIM capacitors (W=L=30) from v1p and v1n to cmi1 Miller-compensate the loop. Each of them also loads its v1 node, which adds about 0.9 pF to the 18 pF of C1 for differential signals.

A feed-forward branch sets the loads close to their current without help from CMFB1. Two W=2 L=8 units on pb_cmfb push 1 uA into an NMOS diode at cmo1, which mirrors it 1.92 times into each load. The diode is built like a load (two nfet_01v8 W=9.375 L=20 in series under an nfet_01v8_lvt W=18.75 L=4 nf=3), so the ratio holds for the self-cascode. The long diode devices must stay single fingers. Split into two fingers of 4.7 um they carry 3 % less current than the 6 um fingers of the loads, and the v1 common mode drops by 8 mV. CMFB1 only trims the difference. The diode is 4 % wider than half a load to make up for the current that the stacked TCC tails lose, which puts the v1 common mode within 2 mV of the value without the branch at every corner. The diode also lowers the DC gain of the common-mode loop, so a 1 % error in the feed-forward ratio moves the v1 common mode by about 2 mV. With range high the DAC sinks 25 % more, and the bias cell takes a matching correction of about 0.1 uA out of the cmo1 node (see the bias note), so the cell itself does not change with range.

In power-down every bias line is off and a W=0.42 L=1 switch, driven by an inverter on vdda, pulls cmi1 to vss.

Operating point at zero input
-----------------------------

Taken from the ``gm1`` circuit (outputs shorted, CMFB closed, DAC on v1p):

=================  =========  =========  =========
node or current    tt         ss_cold    ff_hot
=================  =========  =========  =========
vcm1 from bias     0.399 V    0.426 V    0.369 V
v1 common mode     0.398 V    0.424 V    0.370 V
cmi1               0.719 V    0.748 V    0.685 V
main TCC sources   1.105 V    1.229 V    0.938 V
main pair drains   0.810 V    0.957 V    0.619 V
pb_cas             0.319 V    0.340 V    0.295 V
main cell, side    2.39 uA    2.35 uA    2.43 uA
aux cell, side     0.240 uA   0.236 uA   0.243 uA
load, each         1.89 uA    1.86 uA    1.92 uA
feed-forward       1.00 uA    0.98 uA    1.01 uA
load middle node   0.245 V    0.226 V    0.272 V
=================  =========  =========  =========

The v1 common mode row is from operating points of the ``gm1`` circuit and the vcm1 and pb_cas rows from operating points of the bias cell, both at commit b3f7fc5 in plain ngspice with the model files that signoff uses (see the bias note). The other rows were taken on the first release's schematic (commit dbdef9a) and were not repeated after the bias and DAC changes of the range input. The cmi1 and load middle node rows come from the ``loop_ac`` circuit of that release, where the v1 common mode was 0.401, 0.426 and 0.375 V. The TCC draws 5.27 uA at tt. The feed-forward branch adds 1 uA to the supply current.

Windows
-------

The margins below are the worst over both cells and over v_id = -250, 0 and +250 mV, with v1p and v1n forced to 0.465 V and 0.335 V and then the other way round (the +-65 mV swing), and cmi1 held at its operating point.

===============================  ==============  =======  ========  ========
check                            window          tt       ss_cold   ff_hot
===============================  ==============  =======  ========  ========
highest TCC source               <= 1.33 V       1.188    1.312     1.020
tail Vsd                         >= 0.29 V       0.61     0.31      0.96
pair Vsd (source to drain)       >= 0.13 V       0.156    0.139     0.173
cascode Vsd at v1 = 0.465 V      >= 0.13 V       0.330    0.479     0.140
v1 common mode                   0.37 to 0.43 V  0.398    0.424     0.370
===============================  ==============  =======  ========  ========

The first four rows come from a DC deck that forces v1p and v1n and holds cmi1 at the ``gm1`` operating point, run with ngspice on the schematic netlist of commit 2661268 with the corner headers and ``.spiceinit`` of ``signoff sim``. That deck is not one of the sign-off benches. At ff_hot the main cascodes keep 0.140 V at the top of the swing and the auxiliary cascodes 0.143 V. The pair row is set by the auxiliary pair at ss_cold (0.139 V, against 0.176 V for the main pair).

Since the bias change of the second release, the v1 common mode at ff_hot is 0.3696 V (vcm1 0.369 V), 0.4 mV under the 0.37 V edge of its design window. This is a known small miss of the design window, not of a limit. The figure comes from the operating points of the ``gm1`` circuit at commit b3f7fc5 (see the operating point above). The first release had 0.376 V there, and with range high the common mode at ff_hot is 0.3707 V.

The loads and the DAC sink have the bottom of the window. In the first release (commit dbdef9a), at ff_hot with v1 forced to 0.305 V, the long load pair keeps 0.26 V (Vdsat 0.16 V) and the sink units 0.26 V (Vdsat 0.23 V), but the LVT top devices keep only 0.046 V and 0.040 V and enter the triode region. The load stack then conducts 165 nS and the sink stack 253 nS, against 324 nS and 250 nS for the plain loads and sink before the change, so the leak at the bottom of the swing is no worse than it was. At tt, v1 = 0.335 V leaves the top devices 0.09 V and 0.08 V (12 nS and 24 nS).

The auxiliary cascodes were W=15 L=0.7 nf=6 before, which left them 0.125 V at ff_hot. The same deck gave these trials (worst auxiliary cascode at ff_hot, worst auxiliary pair at ss_cold, ``loop_ac`` int1_gain_db at tt):

=====================  ==========  ==========  ============
auxiliary cascode      cascode     pair        gain at tt
=====================  ==========  ==========  ============
W=15 L=0.7 nf=6        0.125 V     0.153 V     51.42 dB
W=12.5 L=0.7 nf=5      0.132 V     0.146 V     51.38 dB
W=20 L=1 nf=8          0.152 V     0.130 V     51.66 dB
W=25 L=1 nf=10         0.143 V     0.139 V     51.70 dB
=====================  ==========  ==========  ============

A narrower cascode at L=0.7 takes its room from the pair and lowers the gain, while L=1 raises the output resistance as well.

With range high the DAC step grows to 51 mV and the swing to +-81 mV per side. The ``window`` bench repeats the check about the actual v1 common mode of each corner, on the extracted cell, with +-65 mV per side for range low and +-81 mV for range high, and holds the tail, pair and cascode to the windows above with project rows (results table in the README). It also prints the drain room of the long load pair and of the DAC units, which no row holds. At ff_hot with range high (``signoff sim`` on a configuration that adds the bench, commit 850b9ea) the v1 common mode is 0.372 V, the TCC cascode keeps 0.148 V, the long load pair 0.250 V and the DAC units 0.162 V. The LVT top devices of the loads and of the DAC leave saturation at the bottom of that swing, as they do with range low, while the long devices under them stay saturated.

Results
-------

The cell is measured by ``gm1`` (rows gm_flatness and, with range high, gm_flatness_high), ``offset`` (offset_sigma), ``noise1`` (noise), ``cmfb1`` (cmfb1_margin, cmfb1_margin_high), ``startup`` (startup, startup_high) and ``loop_ac`` (int1_dc_gain, int1_dc_gain_high). Their figures are in the results table in the README. The modulator's configuration takes the cell from its layout, so they are figures of the extracted cell.

``gm1`` also prints gm0_us, which no row holds. On the extracted cell it is 5.804 uS at tt (``signoff run signoff/integrator1.toml`` at commit 3896be1). With the 1.465 uA that the DAC sinks at tt with range low (DAC note, commit b3f7fc5), the untrimmed gain at tt is 5.804 uS x 250 mV / 1.465 uA = 0.990.

The ``cmfb1`` bench holds rst high. Without the modulator loop the open integrator would rail on the static DAC current, and the differential short leaves the common-mode loop as it is, so both DAC states give the same margin.

The DC gain of the first integrator is set by the conductance on v1 (see the loop time-constant note). With the self-cascoded loads and the cascoded DAC sink, the TCC is now the largest part. The table below gives each part at the v1 common mode, taken from replicas of the load and sink stacks driven from the bench's own cmi1 and nb_dac. The remainder, mostly the TCC, is inferred from Gm1 over the measured gain with the ``loop_ac`` servo holding the TCC near full scale. It comes to roughly 10 nS per side at tt and 15 to 25 nS at ff_hot, a loose figure because the replicas hold both sides at the same voltage.

==========================  =======  ========  ========
conductance on v1 (nS)      tt       ss_cold   ff_hot
==========================  =======  ========  ========
load, one side              2.7      1.8       13.5
DAC sink, active side       5.3      3.4       26.2
==========================  =======  ========  ========

These conductances were taken on the first release's schematic (commit dbdef9a). The degenerated DAC sink of the second release conducts less at the v1 common mode (see the DAC note). The gain misses 50 dB at ff_hot only, and the row is listed open there. There the top devices of the loads and of the sink keep about 0.10 V, which leaves them close to the triode region, and the TCC adds more than at tt. More gain at ff_hot would need less conductance from the TCC cascodes as well, because even ideal loads and an ideal sink would leave only about 48 to 52 dB.

Current over v_id and v1
~~~~~~~~~~~~~~~~~~~~~~~~

The model takes this cell's current as a function of v_id alone (the ``gm1`` table) less a linear leak on v1 (see the model note). The ``gm1_v1`` bench checks that split. It is the ``gm1`` circuit with the short's source set to a differential v1 instead of zero, so CMFB1 still sets the common mode, and it sweeps v_id over +-260 mV at every v1 from -200 to +200 mV in 20 mV steps, with range low and then high. Its grid holds 21 times the points of ``gm1``, so the bench is kept in ``benches/gm1_v1.toml``, outside CI. To run it at one corner:

::

    signoff sim benches/gm1_v1.toml gm1_v1 --corner ff_hot --out build/runs/gm1_v1_ff_hot

``tools/gm_cross.py`` prints the figures below from each sweep, within +-100 mV of v1 with range low and +-125 mV with range high. On a -6 dBFS tone at 1 kHz the model without noise swings v1 by up to 99 mV either way at ff_hot (121 mV with range high), 65 mV at tt and 54 mV at ss_cold. The cross term is what is left of i_od once a part in v_id alone and a part in v1 alone are taken out, i(v_id, v1) - i(v_id, 0) - i(0, v1) + i(0, 0), over abs(v_id) <= 250 mV. The bow is the part in v1 alone beyond the small-signal conductance at zero input. The DAC sinks from v1p throughout, so the bow holds the sink's own curve as well, which the cross term does not.

==================================  =======  ========  ========
figure, range low                   tt       ss_cold   ff_hot
==================================  =======  ========  ========
conductance at v_id = 0 (nS)        13.29    10.50     39.09
conductance at v_id = +-250 mV      14.67    12.05     40.76
gm change over the v1 swing (%)     0.0004   0.0004    0.0004
bow (nA)                            0.26     0.04      2.81
cross term, largest (nA)            0.145    0.160     0.179
cross term, rms (nA)                0.037    0.040     0.046
==================================  =======  ========  ========

==================================  =======  ========  ========
figure, range high                  tt       ss_cold   ff_hot
==================================  =======  ========  ========
conductance at v_id = 0 (nS)        13.70    10.75     36.62
conductance at v_id = +-250 mV      15.09    12.29     38.30
gm change over the v1 swing (%)     0.0006   0.0006    0.0005
bow (nA)                            0.55     0.10      4.91
cross term, largest (nA)            0.176    0.194     0.222
cross term, rms (nA)                0.043    0.048     0.055
==================================  =======  ========  ========

The sweeps are from ``signoff sim`` on the deck of commit c7c7eda, and the figures from its ``tools/gm_cross.py``. A copy of the deck with ``.options reltol=1e-4``, ten times tighter, was run at ff_hot with range low over v1 within +-100 mV. No figure moved by more than 0.0001, and no current by more than 4.2 pA.

gm does not follow v1. The cross term is the output conductance growing by 1.4 to 1.7 nS from v_id = 0 to +-250 mV, and at every corner it stays below 0.23 nA, at most about 120 ppm of the DAC current. The conductance at +-250 mV agrees within 3 % with the leak that the model takes from ``loop_ac``, whose servo holds the TCC there: 2·C1·a1 is 14.67, 12.40 and 39.88 nS at tt, ss_cold and ff_hot with range low. The model's v_id table and linear leak therefore miss the cell's current by 0.26, 0.20 and 2.9 nA at most over the swing, almost all of it the bow at ff_hot.

A copy of the model that read the whole sweep as a table of i_od over v_id and v1 was used to weigh the cross term. On the ``sndr`` bench's record (noise on, -6 dBFS at 1015.6 Hz, 65,536 clocks, the model's own seed and seeds 1 to 3), the cross term moved the mean SNDR by -0.08, -0.02 and -0.14 dB at tt, ss_cold and ff_hot with range low and by +0.17, +0.17 and +0.24 dB with range high, within the scatter between seeds. Without noise, on a -6 dBFS tone at 1 kHz over 4,096 clocks and eight phases 45 degrees apart, it moved the SNDR at ff_hot by -0.26 +- 0.19 dB (mean change over the phases and its standard error, from 81.4 dB) and H3 by less than 0.5 dB (-84.2 dBc). With the bow as well, the SNDR at ff_hot moved by -1.9 +- 0.9 dB and H3 by 0.2 dB. The static current of this cell over v_id and v1 gives the model no H3 above -84 dBc at ff_hot, so the model keeps its one-dimensional table.

Noise
-----

The in-band contributions below were taken on the one-cell TCC of the noise round (6 uA of tails, 21.9 uV at tt) and were not repeated for the two-shape TCC, whose ``noise1`` figures are in the results table. The DAC sink chain is not in the table. In the first release it accounted for the rest of ``vn_uv`` (about 12 uV at tt after the swap to its white density).

=====================================  =======  ========  ========
source                                 tt       ss_cold   ff_hot
=====================================  =======  ========  ========
loads, both sides                      14.2 uV  15.9 uV   12.6 uV
tail units, both sides                 10.4 uV  11.0 uV   9.6 uV
degeneration resistor                  4.9 uV   4.8 uV    5.2 uV
input pair                             2.3 uV   2.3 uV    2.4 uV
source resistors (2 x 10 kOhm)         1.1 uV   1.0 uV    1.3 uV
total of this cell                     18.5 uV  20.1 uV   16.9 uV
=====================================  =======  ========  ========

About half of the load and tail noise power is thermal. Their gm is fixed by the current and by the Vov that the headroom allows, so more area only cuts the flicker part. With the DAC chain at 5 uV the bench would give about 19 uV at tt and 21 uV at ss_cold.

Start-up
--------

Without the feed-forward branch, v1 sits below vcm1 at enable, so CMFB1 held the loads off while the TCC tails came up. Once v1 crossed vcm1 the CMFB had to lift cmi1 through the Miller capacitors with its 1 uA of tail current, so v1 overshot to about 1.3 V and fell at about 0.3 V/us (the CMFB current over the 3.6 pF of Miller capacitance). The second integrator's pair turned off on that common mode, and the ``startup`` bench settled 10.7 us (tt) to 11.8 us (ss_cold) after bias_en.

The feed-forward branch now takes the loads to their current as pb_cmfb comes up, and the boost of pb_cmfb in ``bias`` charges cmi1 three times faster for the first two clock periods. In the ``startup`` runs at commit 9658a50, which added the branch, the v1 common mode peaked at 0.53 V (ff_hot) to 0.63 V (ss_cold) and was within 2 mV of its final value 4.2 to 5.4 us after bias_en. The last lines to settle are the second integrator's common mode and nb_dac.

At ss_cold that boost alone still left cmi1 about 4 pC short when boost ended, so the tails outran the loads and v1 rose to about 1 V before CMFB1 pulled it back. ``bias`` therefore also drives cmo1 from an extra pb_cmfb unit (MP6B) while boost is high, which brings cmi1 to 86 % of its charge at ss_cold and 96 to 97 % at tt and ff_hot. The bias note gives the start-up figures with it.

Layout
------

The layout is written by the Magic script ``layout/integrator1.tcl``, which places the kit's own device generators and joins them with straight metal on fixed tracks. ``make layout`` runs it and writes ``build/layout/integrator1.gds``. Metal1 stays inside the devices, metal2 runs in tracks along each row, metal3 lines link the rows, and metal4 only reaches the top plates of the MIM capacitors. The plot below is written from the GDS by ``tools/plot_layout.py`` (``make layout-plot``).

.. image:: integrator1_layout.png

The cell is 168.5 um wide and 179.0 um high (30,162 um2). Its rows, from the top down, are:

===================  ====================================================================
row                  content
===================  ====================================================================
tail                 20 main and 4 auxiliary tail units, each a two-finger series stack turned upright, with a dummy at each end
resistors            RDEG (3 strips of 65.07 um in series) above RAUX (15 strips of 63.335 um), both horizontal
pair                 main pair in 10 units of 7 fingers, the auxiliary pair (14 single fingers) between its two halves, a dummy at each end
cascode              main cascodes in 10 units of 11 fingers, the auxiliary cascodes (10 units of 2 fingers) between the halves, a dummy at each end
load tops            MLP0 and MLN0 in 3 units of 2 fingers each, MDF0 in the middle, a dummy at each end
loads                MLP1 with MLP2 and MLN1 with MLN2 as 3 upright two-finger stacks each, MDF1 with MDF2 as one stack in the middle, a dummy at each end
CMFB1 PMOS           MFF1, MCT1, MS1A, MS1B and their mirror images MS2B, MS2A, MCT2, MFF2 about the axis; MPI at the left
CMFB1 NMOS           MM1 and MM2 either side of the axis, MPD and MNI outside them
capacitors           CCN at the left, CCP mirrored at the right
===================  ====================================================================

The four PMOS rows and the resistors share one n-well. Each row's units abut, so their guard rings merge, and the rings are tied to the supply lines at both edges of the cell. v1n and v1p run down the cell on metal3 lines 30 um either side of the axis.

Matching is drawn as follows. A is the inp side of either cell (sa, da, and v1n for the main cell), B the inn side.

=====================  ==================================================================  ===================
group                  as drawn                                                            A to B centroid
=====================  ==================================================================  ===================
main pair              ABABB, auxiliary block, AABAB; one well, dummies at both ends       0.70 um
main cascodes          the same order in the row below                                     0.22 um
tail units             ABBAABBAAB, xA xB xB xA, BAABBAABBA; dummies at both ends           0 (main and aux)
auxiliary pair         ABBAABBAABBAAB in single fingers, in the pair row                   0.35 um
auxiliary cascodes     ABBAABBAAB in units of 2 fingers, in the cascode row                0.74 um
RDEG and RAUX          side by side, W=0.35, horizontal, a dummy strip on each outer side
loads and diode        P N N D P P N in both load rows, dummies at both ends               1.1 and 1.4 um
CMFB1                  pairs, tails and feed-forward units mirrored about the axis
MIM capacitors         side by side, mirrored, the bottom-plate straps facing each other
=====================  ==================================================================  ===================

With the auxiliary block between the halves of the main pair, the plain ABBAA, BBAAB order would leave the A and B centroids 8.8 um apart (9.8 um for the cascodes). The order drawn is still anti-symmetric about the axis, so v1p and v1n stay mirror images. The long load devices and the diode stack share one row, and their LVT top devices share the row above in the same order.

LVS merges the units of a device and the strips of a resistor. Each strip of a resistor is a kit device with its own end contacts, so the drawn RDEG simulates 1.0 % higher than one strip of 195.2 um (197.1 against 195.2 kOhm at tt) and RAUX 1.4 % higher. The schematic with its two resistors split into the same strips gives a gm0 of 5.804 uS and a gm_dev_pct of 0.057 % at tt in the ``gm1`` circuit, so the split accounts for the whole 0.8 % by which gm0 of the extracted cell is lower than on the schematic.

Checks
~~~~~~

``signoff run signoff/integrator1.toml`` at commit 3896be1 gave:

====================  ======================================================================
check                 result
====================  ======================================================================
drc                   pass, KLayout deck and Magic full rules (antenna and density not run)
lvs                   match
pex                   2.99 pF of wiring capacitance in all (figure integrator1.wiring_fF)
gm_flatness_drawn     met at every corner (figures in the results table in the README)
fault                 integrator1_open_tail caught by LVS
====================  ======================================================================

That run ended in SIGNOFF FAIL only because the pending list still held the row ``integrator1:spec:gm_flatness_drawn``, which the run met. The row has since been taken off the list. gm0 of the extracted cell was 5.804, 5.356 and 6.275 uS in that run. The wiring capacitance that replaced the estimates in the schematic is, counted with every coupling, 200 and 198 fF on v1p and v1n (50 fF estimated), 78 and 79 fF on sa and sb (30 fF), and 390 fF on cmi1 (30 fF).

Extracted in the modulator
~~~~~~~~~~~~~~~~~~~~~~~~~~

The modulator's configuration takes integrator1 from its layout, so every bench of the modulator simulates it extracted, with capacitance only. The row figures of the extracted cell are in the results table in the README. At commit 91499b1, whose layout is the same as that of 3896be1 and whose bias and DAC cells are still those of the first release, the short benches were run with ``signoff sim signoff/decant.toml BENCH --corner CORNER`` (the offset with ``--samples 30`` at tt). Every row that was met on the schematic was met on the extracted cell, and the first integrator's gain missed 50 dB at ff_hot, as on the schematic, by 0.1 to 0.2 dB more. Of the figures that no row holds, that run gave:

=========  ================  ======  ========  ========
bench      figure            tt      ss_cold   ff_hot
=========  ================  ======  ========  ========
gm1        gm0_us            5.804   5.356     6.275
noise1     vn_static_uv      58.1    65.1      51.0
=========  ================  ======  ========  ========

Its 30 offset samples ranged from -5.52 to +4.88 mV. A trial run at commit 49b5555, whose layout differs only in the orientation of CCP, gave a sigma of 1.91 mV (-4.29 to +2.40 mV). Thirty samples fix a sigma only to about 13 %.

Not yet run
-----------

The noise breakdown was not repeated for the two-shape TCC. The whole-modulator benches (``dc``, ``wakeup``, ``active`` and ``powerdown``) were not run on the extracted cell at the commits named in this note, so their figures for it come only from the CI run of the results table in the README. No antenna check was run on the layout. The range-high window check was not repeated on the merged cell.
