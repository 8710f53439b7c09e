DAC and first integrating capacitor
===================================

The DAC is a 1.5 µA NMOS sink on the nb_dac line, one shared nfet_01v8_lvt cascode
(W=16 L=2 nf=4) with its gate also on nb_dac, and a pair of W=1 L=0.5 switches into v1p and
v1n. dp high steers the sink to v1p. The sink is four units of 0.375 µA, each three nfet_01v8
W=1.5 L=20 in parallel, over one shared 62.5 kΩ res_high_po. A fifth unit with its own
250 kΩ resistor hangs on the cascode through a W=2 L=0.5 drain switch, which range closes.
The switches sit at vdda or vccd and run in the triode region, so the LVT device is the only
cascode.

======  =====  ==========================================================
port    dir    use
======  =====  ==========================================================
vss     inout  ground
v1p     inout  first integrator, positive side
v1n     inout  first integrator, negative side
dp, dn  in     quantizer decision, vdda levels; dp high sinks from v1p
nb_dac  in     DAC line from ``bias``
range   in     static, vccd levels; high adds 25 % to the DAC current
======  =====  ==========================================================

Sizing
------

The units run at about 0.11 V of overdrive over 0.09 V of degeneration. In strong inversion
a volt of degeneration lowers the noise current of a unit about twice as much as a volt of
overdrive, and the two together still fit under the cascode: at the v1 common mode the units
keep about 0.18 V (saturation voltage 0.10 to 0.15 V over the corners) and the cascode 0.12 V
at tt. The diode in
``bias`` is two thirds of the sink, device for device and resistor for resistor. RS is 6 %
under two thirds of the diode's 100 kΩ, which holds the sink at the 1.46 µA of the first
release against the diode's larger drain voltage.

With range low the fifth unit's drain switch is open and its drain sits at vss, so no node
floats. In a trial with the switch in the source instead, that node floated and nb_dac settled
4.6 µs later at tt. Range high gives 1.249 to 1.251 times the range-low current at every
corner, because the fifth unit is the same as the other four.

====================================== ======= ======= =======
Figure                                 tt      ss_cold ff_hot
====================================== ======= ======= =======
DAC current, range low (µA)            1.465   1.448   1.473
DAC current, range high (µA)           1.832   1.812   1.841
conductance at the v1 CM, low (nS)     4.4     2.1     22.6
conductance at the v1 CM, high (nS)    5.2     3.1     28.8
====================================== ======= ======= =======

The DAC currents and conductances are taken at the v1 common mode of each corner (0.398,
0.424 and 0.370 V) from operating points of the bias cell and the DAC in plain ngspice with
the model files that signoff uses, at commit b3f7fc5. The level noise (rows dac_noise and
dac_noise_high) is in the results table in the README, and C1 as ``loop_ac`` measures it is
in the loop time-constant note.

The conductance at the v1 common mode is lower than the first release's 5.3, 3.4 and
26.2 nS. At ff_hot with range high the bottom of the v1 window (0.289 V) leaves the cascode
0.036 V, in the triode region, and the sink conducts 369 nS there (253 nS in the first release
at 0.305 V, its range-low bottom). The units stay saturated, with 0.164 V over a saturation
voltage of 0.145 V, and the DAC current moves by 0.7 % across the window. These figures come
from the window deck of the first-integrator note at commit e0d0afb.

Level noise
-----------

The ``dac_noise`` bench takes the ``.noise`` of the DAC current with the DAC static on v1p, v1
held at 0.4 V and an ideal noiseless reference current, and prints the in-band rms noise from
100 Hz to 4 kHz over the DAC current. The project rows hold it to 100 ppm at every corner.
The stream multiplies this noise into the band at full weight, so it adds to the input noise
as a fraction of full scale.

The breakdown below comes from ngspice's per-device noise output on the same circuit (the
summary of ``noise ... dec 40 100 4k 1``), as the in-band rms current of each device over the
DAC current. Before the change, at the first release's commit c17ac87:

========================================  =======  ========  ========
device (range low)                        tt       ss_cold   ff_hot
========================================  =======  ========  ========
reference diode (bias MNref)              138.7    148.9     126.7
DAC diode (bias MN4)                      101.1    106.7     95.4
pb_tail mirror (bias MN1)                 97.8     102.0     90.5
PMOS unit into the DAC diode (bias MP4)   67.4     68.6      66.1
sink (dac MSINK)                          53.0     55.8      50.1
pb_tail diode (bias MP1)                  33.7     34.6      32.8
filter resistor (bias RF)                 28.8     30.5      27.0
total (ppm)                               219.9    232.1     205.0
========================================  =======  ========  ========

Most of it came from the reference diode and its mirror onto pb_tail, which the DAC line
copies one to one. Scaling the flicker parts of the table for 200 µm² in each of the sink, the
DAC diode and its PMOS unit leaves about 195 ppm, so every device of the current path was
changed:

- the reference diode and all its mirrors degenerated by 0.15 V (see the bias note),
- the PMOS feed of the DAC diode doubled to 1 µA and built of stacked pb_tail units,
- the DAC diode and the sink widened to 0.11 V of overdrive and degenerated by 0.09 V.

After the change, at commit b3f7fc5:

========================================  =======  ========  ========
device (range low)                        tt       ss_cold   ff_hot
========================================  =======  ========  ========
reference diode (bias MNref)              40.3     36.9      42.4
pb_tail diode (bias MP1)                  34.2     34.7      33.2
pb_tail mirror (bias MN1)                 28.0     23.4      30.2
DAC diode (bias MN4U)                     25.7     23.9      28.4
PMOS feed, lower devices (bias MP4L)      22.9     23.1      22.7
sink (dac MSINKU)                         19.5     18.1      21.5
PMOS feed, upper devices (bias MP4U)      18.3     17.9      18.9
DAC diode resistor (bias RN4)             17.0     16.1      18.0
filter resistor (bias RF)                 17.0     16.0      18.0
reference resistor (bias RREF)            14.9     13.3      16.0
sink resistor (dac RS)                    13.5     12.8      14.3
pb_tail mirror resistor (bias RN1)        10.6     9.8       11.4
total (ppm)                               81.0     76.2      84.8
========================================  =======  ========  ========

The pb_tail diode is now the second largest part. It is left as it is, because the TCC tail
units copy it. About half of the noise power of the PMOS feed and the DAC diode is thermal,
which more area does not lower.

The larger gate area would have slowed the nb_dac line. The 3 pF MOS filter capacitor is
gone and the sink gates take its place. The line settles with its capacitance over the DAC
diode's transconductance, which the doubled diode current doubles. The ``startup`` figures
with range low and high (rows startup and startup_high) are in the results table in the
README.

Transition charge
-----------------

When the DAC changes state, the switch gates couple into v1, the switch channels form and
empty, and the sink's tail node moves, so the charge of the period after a transition differs
from that of a held period. The ``dac_pulse`` bench (``benches/dac_pulse.sp``) measures it.
It holds ``bias``, the DAC, integrator1 with CMFB1 closed and integrator1_cap, with the input
at zero through the 10 kΩ source resistors. A 1 mΩ resistor holds v1p and v1n together, so
CMFB1 keeps both at the v1 common mode. The loop swings v1 by up to about 100 mV at ff_hot,
and the ``dac_v1`` bench measures how the charge follows it (below).
Zero-volt sources between v1p, v1n and the DAC's own ports carry the DAC's terminal currents,
gate coupling included.

dp and dn are driven as the quantizer drives them. A data source and its complement, with
1 ns edges on whole clocks of 1.024 MHz, pass through kit buf_2 cells, two kit
dlygate4sd3_1 cells hold back a late copy of each, and a kit nor2_1 of each signal and its late
copy drives an inverter of the quantizer's driver sizes on vdda (PMOS W=1 L=0.5, NMOS
W=0.5 L=0.15) with the quantizer's 20 fF wire load. The rising line therefore leads, and
both switches are on for a while at each change, as the quantizer's SR latch makes them. The
overlap between the two mid-supply crossings is 0.64, 0.39 and 0.49 ns at tt, ss_cold and
ff_hot, against 0.7 to 0.8 ns for the quantizer bench at tt. The data are 0 for three clocks,
1 for four and 0 for four, once with range low and once with range high.

The charges are taken towards a 1: the charge that the DAC draws from v1p minus the charge it
draws from v1n, so a positive charge lowers v1 as a 1 does. The switching instant is the
later of the two gate crossings at mid-supply, as the ``quantizer`` bench times it and as the
model switches. The extra charge of a transition is the charge of the clock period that
starts at its data edge minus the charge of a DAC that steps at the switching instant between
the charges of held periods of the two states. The held periods are the last of each run of
four. Their mean difference gives I_dac·T, to which every figure is referred in ppm.

================== ==============================================================
Figure             Definition
================== ==============================================================
``q_rise_ppm``     extra charge after a 0 to 1 transition, towards a 1, range low
``q_fall_ppm``     extra charge after a 1 to 0 transition, towards a 1, range low
``q_even_ppm``     (q_rise + q_fall)/2, the part of the same sign at every transition
``q_odd_ppm``      (q_rise - q_fall)/2, the part of the data's sign
``*_high``         the same four with range high
================== ==============================================================

The two parts act differently in the loop. The odd part is a charge of the data's sign at
each change of the data, a first difference of the stream, so it works as a shift of the
switching instant. A DAC that switches δ late gives q_odd = -2·δ/T. The even part is a
charge at every transition whatever its direction, so the stream's transition density
scales it. That density follows the signal, so the even part becomes an offset and
distortion that the loop does not shape.

The results come from ``signoff sim signoff/decant.toml dac_pulse --corner CORNER --out
build/sim/dac_pulse2_CORNER`` at commit a58f131, whose deck is that of commit b82b7a2, where
the bench was added. Each run took 70 to 80 s, and the ``dac_pulse`` decks inside the
``sndr`` runs of commit 5dc0f5d printed the same figures.

================================ ========== ========== ==========
Figure                           tt         ss_cold    ff_hot
================================ ========== ========== ==========
q_rise_ppm                       -1047.33   -1367.52   -1821.00
q_fall_ppm                       1047.43    1367.21    1821.69
q_even_ppm                       0.05       -0.15      0.35
q_odd_ppm                        -1047.38   -1367.37   -1821.35
q_rise_ppm_high                  -769.92    -1052.89   -1388.87
q_fall_ppm_high                  770.31     1052.68    1389.05
q_even_ppm_high                  0.19       -0.10      0.09
q_odd_ppm_high                   -770.11    -1052.79   -1388.96
DAC current, range low (µA)      1.4646     1.4475     1.4724
switching instant (ns)           1.34       1.56       0.97
================================ ========== ========== ==========

The odd part is 1.50, 1.93 and 2.62 fC at tt, ss_cold and ff_hot with range low, and 1.38,
1.86 and 2.50 fC with range high, so it is a charge that does not scale with I_dac. Its sign
is that of the gate coupling: dp rising lifts v1p and dn falling pulls v1n down, both towards
a 0. It is worth a switching instant 0.51, 0.67 and 0.89 ns later than the gate crossing,
which the model adds to the quantizer's switching time. The even part is under 0.4 ppm
because the schematic is mirror-symmetric: the two switches, their drivers and their loads
are the same, and v1p equals v1n. It is the figure that the drawn DAC's wiring will move.

The figures do not move with the solver. At tt with range low, ``reltol=1e-6`` instead of
1e-5 moved q_odd_ppm by 3.2 ppm and q_even_ppm by 0.07 ppm, and a 1 ns step limit instead of
5 ns moved them by 0.04 and 0.47 ppm. The two held periods of each state agree to 0.11 ppm,
and the bench stops if they differ by more than 2 ppm.

Charge against v1
~~~~~~~~~~~~~~~~~

In the loop v1p and v1n are apart, and at each transition the sink's tail node moves from
one to the other, so it jumps by v1. The charge of the tail and the cascode's drain moves
with it, about 420 fF worth at ff_hot and 210 fF at tt, because at the ff_hot common mode
(0.371 V) the LVT cascode keeps only about 86 mV and sits at its knee. The even part of the
transition charge then grows with v1, and the even rows above, which are taken at
v1 = 0, cannot see it. The ``dac_v1`` bench (``benches/dac_v1.sp``) is the ``dac_pulse``
circuit with v1p and v1n held apart by ±50 and ±100 mV (and ±200 mV for the record) around
the common mode that CMFB1 sets, read from the operating point, with every level held for
twelve clocks because the sink's drain settles with a time constant of about a clock at
ff_hot. It runs in both ranges, and the model's extraction runs it beside ``dac_pulse``.

======================================================= ========= ======== ========
Figure, range low, ppm of I_dac·T                       tt        ss_cold  ff_hot
======================================================= ========= ======== ========
even charge per +100 mV of v1                           16,094    7,464    33,875
even charge per +100 mV, common mode 50 mV lower        36,531    15,902   76,497
odd charge, change at ±100 mV                           −360      +16      −230
DAC level, change at ±100 mV                            −93       −21      −778
part that does not follow the bit, at +100 mV           +192      +80      +1,149
======================================================= ========= ======== ========

The figures come from ``signoff sim benches/dac_v1.toml dac_v1 --corner CORNER`` on the deck
of commit 7d39a9b. At ff_hot a copy of the deck at ``reltol`` 1e-6 instead of 1e-5 moved
every figure by less than 3 %, and about 16 % of the even charge arrives a clock or more
after its edge. The model takes the even charge as a cubic and the odd charge as a quartic in
v1 fitted through the ±50 and ±100 mV points (model note). The level's change and the part
that does not follow the bit act as a leak and a small gain change, which the leak that
``loop_ac`` measures with the DAC on v1p already holds in part, so the model leaves them out.
Headroom under the switches would shrink the term at its source, and that is open for the
release that draws the DAC.

Project rows
~~~~~~~~~~~~

The rows ``dac_pulse`` and ``dac_pulse_high`` hold q_even_ppm within ±150 ppm and
q_even_ppm_high within ±130 ppm at every corner. Each bound is the even charge at which the
model at tt loses 0.1 dB of SNDR at -6 dBFS in its range, with its noise on. The model adds
q_even and q_odd at each transition (see the model note), and ``python3 tools/sndr.py
pulse-sweep`` runs it with the parameters of the ``sndr`` run at tt (``build/sim/sndr_tt``,
commit 5dc0f5d) over a list of even charges, eight noise seeds each. A stream parts from its
reference run at the first bit that moves, and the loss of one run against the same seed at
zero charge scattered with a standard deviation of 0.1 to 0.3 dB with fixed switching times
and 0.3 to 0.6 dB with today's quantizer, so a loss of 0.1 dB cannot be read from small
charges. The tool therefore fits the added error power, 10^(loss/10) - 1, to the charge
squared over the charges of each sign, and solves the fit for 0.1 dB.

================================ ====== ====== ====== ====== ====== ======
mean loss (dB), range low         -800   -400   -200   +200   +400   +800
================================ ====== ====== ====== ====== ====== ======
fixed switching time              2.066  0.593  0.285  0.230  0.686  2.070
today's quantizer                 1.662  0.468  0.111  0.062  0.436  1.757
================================ ====== ====== ====== ====== ====== ======

With every switching time fixed at the table's largest (``--fixed-timing``), as the retimed
DAC will switch, the fit gives 155.6 ppm for positive and -156.4 ppm for negative charges,
on a reference of 72.83 dB (mean of the eight seeds). With today's quantizer, whose own timing
error already lowers the reference to 72.10 dB, it gives 173.9 and -179.0 ppm. The row takes
the smaller, rounded down to 150 ppm. With range high (``--range-high --fixed-timing``, the
same charges and seeds) the reference is 74.14 dB, the losses are 2.439, 0.825, 0.180, 0.156,
0.765 and 2.559 dB from -800 to +800 ppm, and the fit gives 136.5 and -140.2 ppm, so
``dac_pulse_high`` is held to 130 ppm. Range high sits 1.3 dB further above its noise, so the
same error costs more of it. The runs were, at commit a58f131:

::

    python3 tools/sndr.py pulse-sweep --fixed-timing --params build/sim/sndr_tt/spec/sndr/tt/params.txt \
        --charges 0 200 -200 400 -400 800 -800 --seeds 1 2 3 4 5 6 7 8 --out build/pulse_tt_fixed2
    python3 tools/sndr.py pulse-sweep --params build/sim/sndr_tt/spec/sndr/tt/params.txt \
        --charges 0 200 -200 400 -400 800 -800 --seeds 1 2 3 4 5 6 7 8 --out build/pulse_tt_table2
    python3 tools/sndr.py pulse-sweep --fixed-timing --range-high \
        --params build/sim/sndr_tt/spec/sndr/tt/params.txt \
        --charges 0 200 -200 400 -400 800 -800 --seeds 1 2 3 4 5 6 7 8 --out build/pulse_tt_high_sweep

Each took about four minutes.

Design notes
~~~~~~~~~~~~

- A single kit dlygate4sd1_1 in the late path gave no overlap: the slow rise of the dp
  driver's L=0.5 PMOS used up the delay, and dp and dn crossed mid-supply within 10 ps of
  each other. One dlygate4sd3_1 gave 0.26 ns and two give 0.64 ns at tt.
- ``meas ... INTEG`` over each window was off by up to 100 ppm, because it does not
  interpolate the window ends between time points 5 ns apart. ``meas ... FIND`` on a running
  integral was still off by 7 to 37 aC (up to 20 ppm) against a trapezoidal sum of the same
  points. The bench now puts the running integral on a grid of 4096 points a clock with
  ``linearize``, so every clock edge is a grid point, and checks the grid.
- The first version of ``pulse-sweep`` read the 0.1 dB charge by interpolating the mean loss
  between swept charges. Over 25 to 150 ppm of either sign, eight seeds each, with fixed
  switching times (commit 0e468f8), the mean losses ran from 0.03 to 0.20 dB with no trend
  and gave +19.7 and -43.5 ppm, because the scatter between runs is larger than the loss.
  The tool now fits the square law over 200 to 800 ppm.
- With the transient step written as an expanded vector (``$&``), ngspice kept six digits,
  the grid drifted 5 ps by the third clock, and the mirror-symmetric circuit showed -7 ppm of
  even charge. The step is written out in the deck.

First integrating capacitor
---------------------------

integrator1_cap holds C1 as two 9 pF cap_mim_m3_1 banks (five 30 x 30 µm units each) in
anti-parallel between v1p and v1n, so each plate sees the same parasitic. A W=1 L=0.5 NMOS
shorts v1p to v1n while rst is high. Two long NMOS pull-downs clamp v1p and v1n to vss while
bias_en is low; an inverter on vdda drives them, which is why the cell has a vdda port. The
estimated bottom-plate and wire load is 150 fF per node.
