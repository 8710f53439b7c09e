Real-number model
=================

``model/decant_model.sv`` is a real-number SystemVerilog model of the whole modulator. It
integrates the loop in continuous time with the gm curve, time constants, delays and noise
that the block decks measure at the same corner, so that a spectrum of 65,536 clocks takes
about two seconds. It is not synthesisable. It runs in Icarus (``iverilog -g2012``) and in
Verilator, and the ``sndr`` and ``model_dc`` benches run it in Verilator because Icarus took
30 to 50 times longer on the same records (about 40 s for 65,536 clocks without noise).

Ports
-----

============ ========= ==================================================================
port         direction function
============ ========= ==================================================================
vin          input     differential input in volts (inp - inn), a ``real``
bias_en      input     low powers the model down: both states at zero, dout low
rst          input     high holds both integrators at zero and presets dout low
cmp_clk      input     the rising edge decides
range_high   input     high selects the range-high DAC level, gm table and time constants
dout         output    the stream, the bit that the DAC feeds back
============ ========= ==================================================================

Equations
---------

v1 and v2 are differential. The first integrator is the floating C1 charged by the TCC and
the DAC, with the leak that sets its DC gain:

    dv1/dt = (i_od(v_id + v_n) - d·I_dac·(1 + e_dac)) / (2·C1) - a1·v1

i_od(v_id) is interpolated in the gm table, d is +1 while dout is 1 and -1 while it is 0
(dout = 1 steers the DAC to v1p and lowers v1), v_n is the input noise and e_dac the
relative DAC level noise. Beyond the table the end slopes are extended.

The second integrator has the transfer v2/v1 = k2·(1 + s·τz)/(s + a2), which is
A2·(1 + s·R2C2)/(1 + s/ω_p2) with k2 = A2·ω_p2, a2 = ω_p2 and τz = R2C2. It is built as a
direct part and a state:

    v2 = k2·τz·v1 + x2,    dx2/dt = k2·(1 - τz·a2)·v1 - a2·x2

A proportional second stage (C2 shorted) has τz = 0 and a2 at the pole of the v2 nodes,
so v2 follows A2·v1 and the loop is first order.

The states move in steps of T/32 (T = 1/1.024 MHz). Between two events the inputs are
constant, v1 is integrated exactly and x2 exactly for a ramp of v1, so the step does not
round anything. Every change of vin, of range_high, of rst or bias_en and the DAC switching
closes the step at its own time.

Quantizer
---------

At a rising cmp_clk the model integrates up to the edge and compares v2 with a trip point
that follows the bit b that dout and the DAC hold:

    v_trip = V_os - h after a 1,    v_trip = V_os + h after a 0
    d = 1 if v2 > v_trip, else 0,    v_od = abs(v2 - v_trip)

V_os is the centre of the quantizer's two trip points and h half their distance, positive
when the latch favours the bit it holds. When d differs from b, the switching time t_s comes
from the table of its direction, up for a 1 after a 0 and down for a 0 after a 1. The table
holds t_0 to t_3 at v_0 = 100 mV, v_1 = 10 mV, v_2 = 1 mV and v_3 = 0.1 mV, and t_s is linear
in the logarithm of the overdrive between them:

    t_s = t_k + (t_(k+1) - t_k)·log10(v_k / v_od)    for v_(k+1) ≤ v_od ≤ v_k
    t_s = t_0                                         for v_od ≥ 100 mV
    t_s = t_3 + (t_3 - t_2)·log10(0.1 mV / v_od)      for v_od < 0.1 mV

A falling slope (t_3 < t_2) is not extended below 0.1 mV, and v_od = 0 never resolves. At
t_s after the edge the model integrates up to that moment and sets dout and the DAC to d
together, so the stream always shows the bit that the DAC fed back. The bit is kept when

- v_od is below the hold overdrive v_hold, which a retimed quantizer has because its
  register samples the latch before the slowest decisions resolve (v_hold = 0 while the SR
  latch drives the DAC), or
- t_s reaches T/2, where cmp_clk falls and resets the StrongARM before it has resolved.

Each DAC transition also moves v1 by an extra charge, in ppm of I_dac·T towards a 1 as the
DAC note defines it. Its even and odd parts follow v1 at the switching instant, because the
DAC's tail node jumps by v1 as the current moves to the other side:

    q_even(v1) = q_even + e1·v1 + e3·v1³,    q_odd(v1) = q_odd + o2·v1² + o4·v1⁴
    Δv1 = -(q_even(v1) + s·q_odd(v1))·10^-6·I_dac·T / (2·C1),    s = +1 for 0 to 1, -1 for 1 to 0

v2 follows at once through its direct part. q_odd, of the data's sign, works as a shift of
the switching instant, and q_even, the same at every transition, as an offset and distortion
that the transition density scales. The v1 terms make the transition charge a product of
the transition density and v1, which carries the signal, so they add even and odd
harmonics. The ``dac_pulse`` bench gives q_even and q_odd at v1 = 0, and the ``dac_v1`` bench
(``benches/dac_v1.sp``) the charge at ±50 and ±100 mV of v1 around the loop's own common
mode, to which the two polynomials are fitted exactly. Past ±100 mV the cubic overstates
the measured even charge by about 5 % at 200 mV (ff_hot).

Noise
-----

The input noise is a white part drawn every step and a 1/f part from nine
Ornstein-Uhlenbeck processes with poles two per decade from 10 Hz, which follow 1/f within
about 0.5 dB between 30 Hz and 30 kHz. They move once a clock and start from their
stationary spread. The DAC level noise has the same two parts and passes a second-order
Butterworth low-pass at 4 kHz before it multiplies the DAC current, so only its in-band part
reaches the stream. Its white part near half the clock rate is already in ``noise1``, which
the model counts once, in v_n.

The samples come from the model's own xorshift64 generator and Box-Muller, so Icarus and
Verilator draw the same sequence. The seed is fixed and ``+seed=N`` overrides it. With a DC
input the two simulators give the same stream bit for bit, noise included. They round the
sine of the testbench differently, so with a tone their streams part after a few hundred
clocks, at the first decision that a rounding difference flips.

Parameters
----------

``+params=PATH`` names the parameter file, which holds ``name = value`` lines and names the
two gm tables and the switching-time table beside it. ``quantizer_table.txt`` has one row per
overdrive (overdrive in V, t_up and t_down in s), from 100 mV down to 0.1 mV. A missing,
empty or garbled file or table, a value that is not a number, a missing name, a timing table
with its rows in another order or a row missing, and a negative switching time each stop the
model with ``$fatal`` and a message, and ``tools/model_params.py check`` refuses the same
files. ``tools/model_params.py`` writes the file.

========================== ================================================ ================
parameter                  meaning                                          bench
========================== ================================================ ================
gm_table                   i_od against v_id, 2 mV grid over ±260 mV        ``gm1`` (range low)
gm_table_high              the same with range high                         ``gm1`` (range high)
i_dac_a, i_dac_high_a      DAC current at the v1 common mode                ``dac_noise`` (dac_ua)
c1_f                       effective floating C1                            ``loop_ac`` (c1_pf)
int1_leak_per_s (a1)       Gm1 / (2·C1·A1), from the DC gain                ``loop_ac``
int2_rate_per_s (k2)       A2·2π·f_p2                                       ``loop_ac``
int2_leak_per_s (a2)       2π·f_p2                                          ``loop_ac``
int2_zero_s (τz)           R2·C2, 0 for a proportional stage                ``loop_ac``
quantizer_table            t_up and t_down at 100, 10, 1 and 0.1 mV         ``quantizer`` (``t_up_*``, ``t_down_*``)
quantizer_offset_v (V_os)  centre of the two trip points                    ``quantizer`` (vos_mv)
quantizer_hysteresis_v (h) half their distance                              ``quantizer`` (hysteresis_mv)
quantizer_hold_v (v_hold)  overdrive below which the bit is kept            ``quantizer`` (hold_uv)
dac_pulse_even_ppm         even transition charge, ppm of I_dac·T           ``dac_pulse`` (q_even_ppm)
dac_pulse_odd_ppm          odd transition charge, ppm of I_dac·T            ``dac_pulse`` (q_odd_ppm)
dac_v1_even_ppm_per_v (e1) even charge against v1, and its cube term (e3)   ``dac_v1``
dac_v1_odd_ppm_per_v2 (o2) odd charge against v1², and its v1⁴ term (o4)    ``dac_v1``
noise_white_v2_per_hz      white part of the input density                  ``noise1``
noise_flicker_v2           1/f part (density = value / f)                   ``noise1``
dac_noise_*                the same two parts of the relative DAC density   ``dac_noise``
dac_noise_band_hz          low-pass corner of the DAC level noise           4 kHz, fixed
========================== ================================================ ================

Every integrator parameter except c1_f has a ``_high`` twin from the range-high figures, and
so have both transition charges and their v1 terms. The quantizer's parameters hold for both ranges.
The gm table is i_od = 2·i_short + I_dac, because the short of the ``gm1`` circuit carries
(i_od - I_dac)/2 with the DAC on v1p. The leak comes from the DC gain, and the extraction
logs the leak from the pole beside it (375 and 371 /s at tt). The noise densities are the
files that ``noise1`` and ``dac_noise`` write. The ``noise1`` density has the DAC chain's
in-band part swapped for its white density, point by point, as vn_uv is computed. A white
plus 1/f fit over 100 Hz to 4 kHz is scaled so that its rms over the band equals vn_uv
(dac_rel_ppm for the DAC), and the log gives the fit's worst error (0.18 and 0.25 dB at tt).

``python3 tools/model_params.py ideal DIR`` writes an ideal set: a linear gm table with
I_dac/Gm1 = 250 mV (1.5 µA and 6 µS, range high 25 % more current), no leak, no noise,
zero switching times, no offset, hysteresis, hold or transition charge and R2·C2 = 1.5 T. With it the loop is the continuous-time equivalent of
a discrete-time loop with NTF (1 - 1/z)².

Benches
-------

``sndr`` and ``model_dc`` are command benches in ``signoff/decant.toml`` that hold every
analog cell. ``tools/model_params.py extract`` copies each of the ``gm1``, ``loop_ac``,
``noise1``, ``dac_noise``, ``quantizer``, ``dac_pulse`` and ``dac_v1`` decks into the run folder behind the
corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with its relative includes inlined
and its own cell netlists dropped, and runs them in ngspice on one thread each, two at a
time in ``sndr`` and one at a time beside the ``dc`` deck in ``model_dc``. An ngspice error, a non-zero exit or a missing figure or file stops the bench.

``sndr`` (``python3 tools/sndr.py sndr``) runs the model for 2,048 settling clocks and then
65,536 clocks of a tone on bin 65 (1015.625 Hz), once with range low and once with range
high. The tone's amplitude is the input at which the gm table gives half the DAC current,
averaged over both signs, which is -6 dBFS of a stream whose full scale is the DAC level.
The testbench (``model/decant_model_tb.sv``) wakes the model in the sequencer's order: rst
falls on the eighth clock, cmp_clk runs from the ninth and the first sample is the eighth
decision. The SNDR is taken over 4 kHz from a
Blackman-Harris spectrum (``tools/stream.py``), and the run stops if the largest in-band
bin is not the tone's. The run folder keeps ``params.txt`` and its tables, ``stream.txt``,
``stream_high.txt``, ``spectrum.txt`` and ``spectrum_high.txt``.

``model_dc`` (``python3 tools/sndr.py model-dc``) runs the ``dc`` deck (+125 mV, range low)
through the same header and netlist beside the block decks, takes its sinc² mean with
``tools/stream.py mean --settle 30`` as the ``dc`` bench does, and runs the model at the
same input and window. It prints mean_transistor, mean_model and mean_diff (model minus
transistors).

To run them at one corner:

::

    signoff sim signoff/decant.toml sndr --corner tt --out build/runs/sndr_tt
    signoff sim signoff/decant.toml model_dc --corner tt --out build/runs/model_dc_tt

``make sndr-sweep`` runs ``sndr`` at tt and then the model over input levels from -60 to
0 dBFS with those parameters, and writes ``build/sndr_sweep/sndr_sweep.csv``.

Results
-------

``signoff sim signoff/decant.toml sndr --corner CORNER --out build/sim/sndr_CORNER`` at commit
5dc0f5d, whose ``quantizer`` bench times today's quantizer, where the SR latch drives the DAC
(tt and ss_cold side by side, then ff_hot):

========================== ======== ======== ========
figure                     tt       ss_cold  ff_hot
========================== ======== ======== ========
sndr_db                    71.82    63.25    72.40
sndr_db_high               73.25    64.48    73.49
untrimmed gain             0.990    0.925    1.064
tone, range low (mV)       126.3    135.2    117.5
int1 leak (/s)             375      284      1138
R2·C2 (µs)                 1.438    1.748    1.160
t_up at 100 mV (ns)        3.48     5.70     2.51
t_up at 0.1 mV (ns)        5.62     17.33    3.37
hysteresis (mV)            0.135    0.010    0.871
q_odd_ppm                  -1047    -1367    -1821
========================== ======== ======== ========

The lower rows are from the extraction's log. The ``sndr`` row (at least 66 dB) is missed at
ss_cold with both ranges, and the stretch row (72 dB) at tt as well. The same command at tt
at commit abe34d4, with the ``dac_pulse`` rows in, gave the same 71.82 and 73.25 dB.

``signoff sim signoff/decant.toml model_dc --corner tt --out build/sim/model_dc_tt`` at
commit abe34d4 gave a transistor mean of 0.496094 and a model mean of 0.494629 at +125 mV,
so mean_diff is -0.001465 (-0.000977 with one fixed delay), within the ``model_agreement``
row's ±0.01. The ``dc`` deck took 1174 s on a loaded machine. The ``gm1`` deck set the bench's time (268, 282 and 170 s), with
the ``quantizer`` deck (47 to 78 s), the ``dac_pulse`` deck (61 to 69 s) and the other three
beside it, and the two model runs took 4 to 6 s.

Retimed quantizer
~~~~~~~~~~~~~~~~~

With the retiming register the DAC switches a fixed time after cmp_clk whatever the
overdrive. The ``sndr`` bench of the clean-clone run of ``.ci/run`` at commit 3a6f3b1 gave:

========================== ======== ======== ========
figure                     tt       ss_cold  ff_hot
========================== ======== ======== ========
sndr_db                    72.96    72.98    72.53
sndr_db_high               74.06    74.38    73.30
switching time (ns)        17.47    26.69    12.72
spread of the table (ns)   0.006    0.013    0.004
hold overdrive (µV)        0.0      9.2      0.0
hysteresis (mV)            0.102    -0.009   0.953
q_odd_ppm                  -1047    -1367    -1821
========================== ======== ======== ========

The lower rows are from the extraction's ``quantizer`` and ``dac_pulse`` decks. Against the
quantizer whose SR latch drives the DAC (below) the retimed one gains 9.7 dB at ss_cold and
1.1 dB at tt, and meets the specification's 66 dB and the 72 dB stretch row at every corner.
The longer fixed delay (up to 26.7 ns, 2.7 % of T) costs nothing that the model can show
against the former fixed 11.4 ns (73.05 dB at ss_cold in the CI run of eb1792c). At tt and
ff_hot the hold overdrive is below 1e-12 µV, which only says that the comparator resolves
far ahead of the retiming edge there.

DAC charge against v1
~~~~~~~~~~~~~~~~~~~~~

With the DAC's transition charge against v1 in the model (Quantizer above), the ``sndr``
bench gives:

========================== ======== ======== ========
figure                     tt       ss_cold  ff_hot
========================== ======== ======== ========
sndr_db                    72.00    73.19    69.54
sndr_db_high               73.54    74.10    69.32
e1, range low (ppm/V)      143,740  67,230   289,897
e1, range high (ppm/V)     131,703  65,345   266,499
========================== ======== ======== ========

The figures are from ``signoff sim signoff/decant.toml sndr --corner CORNER`` at commit
88d81cf, one corner at a time. Against the retimed quantizer's figures above the term costs
3.0 dB at ff_hot and 1.0 dB at tt, and the ss_cold figure moves within the scatter between
runs. The specification's 66 dB is met at every corner in both ranges, and the 72 dB stretch
row is missed at ff_hot. ``model_agreement`` stays at −0.002442, because a DC input at +50 %
leaves v1 small.

``make sndr-sweep`` at commit e141326 gives 72.8 dB at −6 dBFS and 75.1 dB at −3 dBFS at
tt, as before the term, but 21.6 dB at −50 dBFS and 37.1 dB at −40 dBFS against 29.0 and
39.1 dB before it. At −50 dBFS the spectrum holds H3 at −77.7 dBFS, 25 dB under the tone,
so at small inputs the term acts on the stream's transition pattern rather than as a
smooth curve. No transistor record at a small input has checked this.

Loss of today's quantizer
~~~~~~~~~~~~~~~~~~~~~~~~~

The same parameter files were run with the switching-time table and with every switching time
fixed at the table's largest, which is how a DAC retimed a fixed delay after cmp_clk
switches, by ``python3 tools/sndr.py pulse-sweep --params build/sim/sndr_CORNER/spec/sndr/CORNER/params.txt
--charges 0 --seeds 1 2 3 4 5 6 7 8`` with and without ``--fixed-timing`` and
``--range-high``, at commit a58f131. Each figure is the mean over the eight noise seeds.

================================ ======== ======== ========
SNDR at -6 dBFS (dB)             tt       ss_cold  ff_hot
================================ ======== ======== ========
range low, fixed switching time  72.83    73.00    72.22
range low, switching-time table  72.10    63.27    72.18
loss, range low                  0.73     9.73     0.04
range high, fixed time           74.14    74.49    73.26
range high, table                73.56    63.91    73.34
loss, range high                 0.58     10.59    -0.08
================================ ======== ======== ========

The table of today's quantizer was timed at ``reltol=1e-4``. The bench now times its
decisions at ``1e-6``, which gives 17.75 ns at 0.1 mV at ss_cold against the 17.33 ns above
(quantizer note), so these losses are slightly optimistic. This is the loss that the retimed DAC must remove. At ss_cold the switching time grows by
11.6 ns from 100 mV to 0.1 mV of overdrive, and the DAC turns each difference δ into an
unshaped charge error of 2·I_dac·δ. At ff_hot the spread is 0.86 ns and costs nothing that
the scatter between seeds (about 0.1 dB for the mean of eight) can show. For comparison, the
model with one fixed delay gave 72.86, 73.05 and 72.61 dB (74.49, 74.95 and 73.61 dB with range
high) in the clean-clone CI run of commit eb1792c, from decks with the quantizer's former
bench and no transition charge.

Earlier figures, one fixed delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the switching-time table the model switched after the ``quantizer`` bench's
q_delay_ns at every decision and had no hysteresis or transition charge.
``signoff sim signoff/decant.toml sndr --corner CORNER``, at commit 32dc398 for tt and a712743
for ss_cold and ff_hot (the model and its tools are the same at both), gave:

===================== ======== ======== ========
figure                tt       ss_cold  ff_hot
===================== ======== ======== ========
sndr_db               72.77    73.16    72.49
sndr_db_high          74.50    74.78    73.72
quantizer delay (ns)  5.02     11.42    3.13
===================== ======== ======== ========

The noise bounds the figure. At tt, 18.9 µV of input noise against 89 mV rms of tone gives
73.5 dB, 81 ppm of DAC level noise about 82 dB and the ideal loop 85.5 dB. Another noise seed
moves the figure by a few tenths of a dB, because the band holds only 243 noise bins.

``signoff sim signoff/decant.toml model_dc --corner tt`` at commit 32dc398 gave a
transistor mean of 0.496094 and a model mean of 0.495117 at +125 mV, so mean_diff is
-0.000977, one part in 1024 of the sinc² window. The ``dc`` deck took 444 s of the run and
the five block decks 212 s beside it.

With the ``integrator2_c2_short`` fault applied to a copy of the tree at commit 0205ea6 and
integrator2 netlisted again, ``loop_ac`` finds no zero and a flat v2/v1 of -5.96 dB up to a
pole at 6.4 MHz, and ``sndr`` at tt gives 56.44 dB (56.83 dB with range high), the figure of
a first-order loop. The same copy at commit 2101801 gave 56.99 dB (56.81 dB) at ss_cold and
56.65 dB (56.71 dB) at ff_hot.

The level sweep at tt with the retimed quantizer, the switching-time table and the
transition charge (``make sndr-sweep`` at commit 3d072c0, about 12 minutes on a loaded
machine) gave the figures below. The sweep at commit 3aa51b5, with one fixed delay, gave
18.9, 28.9, 39.1, 49.2, 59.0, 67.3, 70.0, 72.8, 75.3, 72.5 and 45.8 dB at the same levels.

=========== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
level dBFS  -60   -50   -40   -30   -20   -12   -9    -6    -3    -1    0
SNDR dB     18.7  29.0  39.1  49.1  59.2  67.1  70.1  73.0  75.5  72.8  45.8
=========== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

The model's own known answers are in ``tests/test_model.py``. With the ideal set the
model's SQNR at -6 dBFS is 85.5 dB against 84.2 dB for the discrete-time loop with NTF
(1 - 1/z)² (``pytest tests/test_model.py -k ideal_sqnr -s`` at commit a58f131), and
+50 % gives a sinc² mean of 0.5000. The tests also run the quantizer's timing through
``tests/cases/model_timing_tb.sv``, which reads the model's decision at every clock: a known
table gives its switching times in both directions, bits below the hold overdrive and
decisions later than T/2 are kept, and dout always equals the DAC state. An even transition
charge of 2 % moves the DC mean by 0.02 times the transition density, and an odd one leaves
it.

Transistor-level spectrum
-------------------------

The ``sndr`` row is a model figure, so ``make tone`` checks the model against the whole
modulator at transistor level on the specification's tone. ``tools/tone.py run`` runs
``benches/tone.sp`` with integrator1 extracted: en at 1 µs, valid 18 clocks later, 64
settling clocks and then a record of 4,096 clocks of a −6 dBFS tone (125 mV peak) at 1 kHz,
bin 4 of the record. Beside it the block decks give the model's parameters at the same
corner, and the model runs the same input with every noise density at zero, at the
transistor run's own tone phase and at seven more phases 45 degrees apart. ngspice's
transient is noise-free, so the model's noise must be off to compare. Both records get a
Hann window, which keeps an exact-bin tone in three bins. The tool prints the in-band SNDR,
H2 to H5 (each as its own bin against the tone's, with a flag for whether it falls in band),
and the noise from 4 to 16 kHz and from 16 to 64 kHz. The model's figures are the mean over
the eight phases, with a tolerance of twice their standard deviation. At 1 kHz on 4,096
clocks H2, H3 and H4 fall in band and H5 (5 kHz) does not.

The deck drives the analog core with the sequencer's five outputs as sources
(``benches/sequencer_sources.spice``), because the kit cells took more than half of the run
time and only clock cmp_clk once valid is up. The sources repeat the kit cells' own edges:
the tool first runs the same deck with the kit-cell sequencer to 21 clocks after en at the
same corner and options, reads the 10 % and 90 % crossings of bias_en, rst, boost, valid and
the first two cmp_clk pulses, and passes straight ramps through them as parameters. It stops
unless the second cmp_clk pulse lies within 5 ps of a clock period after the first. At tt
the kit cells give bias_en and boost at clock 2, boost off at clock 4, rst low at clock 10,
the first cmp_clk at clock 11 and valid at clock 18, the RTL's counts, and cmp_clk rises in
70 ps and falls in 59 ps (``reltol`` 1e-4).

Equivalence of the two decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make tone-equivalence`` (``tools/tone.py equivalence``) runs the kit-cell deck and the
source-driven deck side by side to 200 clocks after valid and compares them edge by edge
from the first cmp_clk. At tt with ``reltol`` 1e-4 (``signoff sim benches/tone.toml
equivalence`` with the deck and tool of commit 9289237, 360 s and 178 s):

============================================== ================ ================
figure                                         tt, 1e-4         tt, 1e-5
============================================== ================ ================
decisions before the first one under 1 mV       18 (466 µV)      18 (584 µV)
different decisions before it                   0                0
cmp_clk edges, largest shift                    1.3 ps           1.1 ps
DAC switching instants, largest difference      20.5 ps          20.5 ps
first different decision                        the 110th        the 147th
different decisions in 210                      4                10
============================================== ================ ================

The 1e-5 run is the ``equivalence`` bench of commit b00cba9 (``vntol`` 1e-7, ``abstol``
1e-13). Both decks make the same decisions up to the first one under 1 mV and on for 91 and
128 decisions more, and switch the DAC within 21 ps of each other up to it, against the
50 ps that the comparison allows. They part after that as two runs of a chaotic loop must.

Tolerance sweep
~~~~~~~~~~~~~~~

``make tone-sweep`` runs 2,048 clocks of the same 1 kHz tone (bin 2, where H2 and H3 fall in
band as at the specification's tone) at ss_cold and ff_hot, at ``reltol`` 1e-3 and 1e-4 with
ngspice's default ``vntol`` (1 µV) and ``abstol`` (1 pA), and at 1e-5 and 1e-6 with each of
the three a decade tighter than the step before. Every step keeps the project's ``trtol=1``.
A setting stands only where the step a decade tighter gives the same SNDR, H3, H5 and noise
in both bands within the model's tolerance. The model column is the model with the DAC's
charge against v1 (below), with the parameters of the ``sndr`` runs at commit 88d81cf.

=================== ========= ========= ========= ========= ===================
ss_cold             1e-3      1e-4      1e-5      1e-6      model, ±2σ
=================== ========= ========= ========= ========= ===================
SNDR (dB)           74.49     87.48     79.86     81.18     83.31 ± 5.31
H2 (dBc)            −81.2     −118.1    −90.4     −94.0     −97.2 ± 8.4
H3 (dBc)            −75.8     −89.6     −90.7     −83.0     −91.0 ± 16.1
H5 (dBc)            −75.0     −79.4     −90.2     −82.1     −81.4 ± 13.5
noise 4–16 kHz      −67.62    −67.02    −65.83    −61.82    −63.58 ± 3.94
noise 16–64 kHz     −33.54    −33.00    −33.52    −32.87    −33.96 ± 1.75
CPU (s)             864       2,314     4,481     5,257 
=================== ========= ========= ========= ========= ===================

=================== ========= ========= ========= ========= ===================
ff_hot              1e-3      1e-4      1e-5      1e-6      model, ±2σ
=================== ========= ========= ========= ========= ===================
SNDR (dB)           70.42     73.74     70.20     74.18     73.34 ± 3.46
H2 (dBc)            −72.4     −85.1     −78.2     −87.7     −84.4 ± 14.1
H3 (dBc)            −80.5     −77.3     −72.1     −75.8     −78.3 ± 6.1
H5 (dBc)            −68.9     −89.3     −78.5     −72.7     −79.3 ± 8.6
noise 4–16 kHz      −56.94    −56.52    −57.55    −57.11    −60.66 ± 2.58
noise 16–64 kHz     −29.62    −28.87    −30.15    −27.02    −29.90 ± 2.23
CPU (s)             637       2,195     2,745     5,193 
=================== ========= ========= ========= ========= ===================

The noise is in dBFS. CPU is the run folder's wall time for the transient beside the block
decks, on a machine that ran eight or nine such jobs on its eight cores. The runs are
``signoff sim benches/tone.toml sweep_1eN --corner CORNER`` with the deck and tool of
commit 9289237 (1e-3 to 1e-5) and 2d71af8 or b00cba9 (1e-6), compared afterwards with
``python3 tools/tone.py compare``.

From 1e-3 to 1e-4 the SNDR at ss_cold rises by 13 dB and H3 falls by 14 dB, the simulator's
error that the design notes describe, and no figure at 1e-3 is used. From 1e-4 to 1e-5 the
noise in both bands and H3 stay within the model's tolerance at both corners, but the SNDR
moves by 7.6 dB at ss_cold and 3.5 dB at ff_hot, against tolerances of 5.3 and 3.5 dB, and
H5 by 10.9 dB at ff_hot against 8.6 dB. From 1e-5 to 1e-6 the SNDR moves by 4.0 dB at ff_hot
(3.5 dB allowed) and the noise from 16 to 64 kHz by 3.1 dB (2.2 dB), and at ss_cold the noise
from 4 to 16 kHz by 4.0 dB against 3.9 dB. By the rule above neither 1e-4 nor 1e-5 is
confirmed, so the spectrum is recorded as unconverged at the tightest affordable setting,
and no difference between a record and the model is assigned to the circuit.

The moves do not shrink from one decade to the next. The SNDR at ff_hot goes 70.4, 73.7,
70.2 and 74.2 dB, and each figure of a 2,048-clock record rests on five in-band noise bins.
Two runs at different tolerances are two draws of the same chaotic loop, which part after
about a hundred decisions (equivalence above), so their difference scatters by √2 times one
draw's. Of the moves past 1e-4, all but one lie within √2 times the model's tolerance, and
that one (the SNDR at ss_cold from 1e-4 to 1e-5, 7.6 dB) lies 0.1 dB beyond it. A second draw tests that reading. The ``sweep_1e5_phase`` bench repeats the 1e-5 step with
the tone's phase moved by 45 degrees, which gives another record of the same loop at the
same options. At ss_cold the two draws differ by 3.2 dB in SNDR (79.86 and 83.10 dB), 19.0
dB in H5, 2.9 dB in the noise from 4 to 16 kHz and 0.6 dB from 16 to 64 kHz (the bench of
commit 361a5c5, 3,245 s). At ff_hot
they differ by 2.5 dB in SNDR (70.20 and 72.66 dB), 1.8 dB in H3, 0.8 and 1.4 dB in the two
noise bands (4,673 s). The moves between draws at one setting are of the size of the moves
between settings, so a check on single records cannot tell the tolerance's error from the
records' own scatter.


Records at three corners
~~~~~~~~~~~~~~~~~~~~~~~~

``make tone`` ran 4,096 clocks of the specification's tone at tt, ss_cold and ff_hot. The
first three records ran at ``reltol`` 1e-4 (``signoff sim benches/tone.toml tone`` with the
deck and tool of commit 9289237, 4,206 to 4,365 s each, six long runs on eight cores), and
were compared afterwards with ``python3 tools/tone.py compare`` against the model with the
DAC's charge against v1, with the parameters of the ``sndr`` runs at commit 88d81cf. The
model column is the mean over eight phases and twice their standard deviation.

=================== ================== ================== ==================
reltol 1e-4         tt                 ss_cold            ff_hot
=================== ================== ================== ==================
SNDR (dB)           81.73              80.54              76.09
model               79.87 ± 3.28       83.18 ± 4.04       72.62 ± 3.28
H2 (dBc), in band   −95.9              −92.8              −89.1
model               −91.6 ± 10.0       −100.2 ± 10.3      −83.1 ± 6.3
H3 (dBc), in band   −93.3              −90.7              −78.4
model               −85.0 ± 4.9        −92.9 ± 7.9        −81.9 ± 13.5
H4 (dBc), in band   −84.6              −92.7              −90.5
model               −85.2 ± 4.0        −88.1 ± 6.0        −83.8 ± 8.2
H5 (dBc), out       −85.4              −82.8              −78.9
model               −82.3 ± 6.2        −83.7 ± 6.8        −80.1 ± 7.2
noise 4–16 kHz      −61.98             −64.32             −59.01
model               −62.88 ± 2.02      −63.68 ± 1.94      −60.31 ± 2.02
noise 16–64 kHz     −32.82             −33.92             −29.33
model               −33.29 ± 1.21      −34.09 ± 1.43      −30.04 ± 2.16
DAC after cmp_clk   17.07 to 17.45 ns  26.03 to 26.65 ns  12.44 to 12.71 ns
=================== ================== ================== ==================

At ss_cold every figure lies within the model's tolerance. At tt the transistors' H3 lies
8.4 dB under the model's (a tolerance of 4.9 dB), and at ff_hot their SNDR lies 3.5 dB over
the model's (3.3 dB), so there the model with the DAC's charge against v1 is the more
pessimistic of the two, and without the term it stood 6 dB over the transistors (above).
The noise from 4 to 16 and from 16 to 64 kHz agrees at every corner. The DAC switches
within 0.3 to 0.6 ns at each corner, the difference between its rising and falling
transitions, which the ``dac_pulse`` bench measures as its odd charge with the drivers of
the quantizer whose SR latch drove the DAC.

The same three records at ``reltol`` 1e-5 with ``vntol`` and ``abstol`` a decade tighter
(the ``tone`` bench of commit 2d71af8, 8,727 to 8,887 s each, with the model of the same
run, the DAC's charge against v1 in it):

=================== ================== ================== ==================
reltol 1e-5         tt                 ss_cold            ff_hot
=================== ================== ================== ==================
SNDR (dB)           80.04              83.85              71.47
model               79.87 ± 3.28       83.18 ± 4.04       72.62 ± 3.28
H2 (dBc), in band   −89.1              −101.8             −84.4
model               −91.6 ± 10.0       −100.2 ± 10.3      −83.1 ± 6.3
H3 (dBc), in band   −85.2              −104.4             −73.9
model               −85.0 ± 4.9        −92.9 ± 7.9        −81.9 ± 13.5
H4 (dBc), in band   −89.4              −83.2              −78.9
model               −85.2 ± 4.0        −88.1 ± 6.0        −83.8 ± 8.2
H5 (dBc), out       −86.5              −91.5              −80.7
model               −82.3 ± 6.2        −83.7 ± 6.8        −80.1 ± 7.2
noise 4–16 kHz      −64.38             −65.13             −59.21
model               −62.88 ± 2.02      −63.68 ± 1.94      −60.31 ± 2.02
noise 16–64 kHz     −31.77             −32.82             −28.61
model               −33.29 ± 1.21      −34.09 ± 1.43      −30.04 ± 2.16
DAC after cmp_clk   17.09 to 17.46 ns  26.08 to 28.14 ns  12.45 to 12.71 ns
=================== ================== ================== ==================

At 1e-5 the SNDR lies within the model's tolerance at every corner, and so does every
figure at ff_hot. Outside it are, at tt, H4 (4.2 dB under the model's, 4.0 dB allowed) and
the noise from 16 to 64 kHz (1.5 dB over, 1.2 dB allowed), and at ss_cold H3 and H5, which
lie 11.5 and 7.8 dB under the model's. Between the 1e-4 and 1e-5 records the SNDR moved by
1.7, 3.3 and 4.6 dB at tt, ss_cold and ff_hot, of the size of the scatter between draws
(below), so neither set of records is a converged spectrum, and the differences are listed
as such rather than assigned to the circuit. One transition at ss_cold switched 2.0 ns
later than the others: v2 was 27 µV at its edge, so the SR latch resolved close to the
retiming edge and the register's own latch took longer, once in 2,531 transitions. The
model holds the bit below 9.2 µV at ss_cold and times every larger overdrive from the
``quantizer`` table, so it has no such event.

Mechanisms
~~~~~~~~~~

Before this comparison the records at ff_hot lay about 6 dB under the model (2,048 clocks at
``reltol`` 1e-4: 73.7 dB against 79.8 ± 2.3 dB) with H2 to H4 above the model's. Three
candidates were measured with short benches, each deciding figure repeated a decade
tighter:

.. list-table::
   :header-rows: 1
   :widths: 40 32 28

   * - Candidate
     - Size at ff_hot
     - In the model
   * - The DAC's transition charge against v1 (``dac_v1``, DAC note)
     - 33,875 ppm of I_dac·T per 100 mV of v1 (33,976 at ``reltol`` 1e-6)
     - kept: 80.5 → 73.6 dB and H3 −86.0 → −79.4 dBc
   * - First-stage current against v_id and v1 (``gm1_v1``, first integrator note)
     - cross term below 0.23 nA (within 4.2 pA at ``reltol`` 1e-4)
     - not kept: −0.26 ± 0.19 dB
   * - Second stage over v1 and v2 (a DC sweep of integrator2 in a scratch deck, not kept)
     - 0.57 % from a line over ±100 mV of v1 (the same at ``reltol`` 1e-4)
     - not kept: −0.1 dB

The SNDR and H3 columns are the model with noise off on 4,096 clocks of the 1 kHz tone over
eight phases, without and with the term, in a copy of the model that took each term as a
polynomial over ±100 mV of v1 (the model swings v1 by up to 99 mV at ff_hot). The DAC's
charge against v1 is now in the model (Quantizer above, DAC note). It enters on the strength
of its own bench, whose figures held at a tighter tolerance, and not on the spectra, which
stay unconverged. The v1 common mode's hold on the DAC level and the late part of the
transition charge are not in the model.

DC rows at a tighter tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole-circuit DC rows run at ngspice's default ``reltol``. ``make tolerance`` reruns
``dc``, ``wakeup``, ``full_scale``, ``overload`` and ``model_dc`` at tt with ``reltol`` 1e-4
through ``benches/tolerance.toml``, which includes the sign-off configuration and sets the
option in signoff's own header, so every deck starts with ``.option seed=1 reltol=1e-4``. A
figure that moves by more than a tenth of its limit band would move those decks to the
tighter options.

============================= =========== =========== ========= ===============
figure                        1e-3        1e-4        move      tenth of band
============================= =========== =========== ========= ===============
main_typical                  0.497559    0.495605    −0.001953 0.004
wakeup_time (µs)              17.4615     17.4615     0         2
wakeup_mean                   0           0           0         0.002
wakeup_clocks                 18          18          0         exact
dout_dac                      0           0           0         exact
full_scale                    0.793457    0.791992    −0.001465 0.042
overload                      0           0.000977    +0.000977 0.002
model_agreement               −0.002442   −0.000488   +0.001953 0.002
============================= =========== =========== ========= ===============

The 1e-3 column is the clean-clone CI run of commit 3a6f3b1, which a rerun of the same
benches gave exactly. The 1e-4 runs are ``make tolerance`` with the configuration of commit
99c350b, and two of them gave the same figures. Every row still passes and no figure moves
by more than a tenth of its band, so the DC decks keep the project's options and
``sequencer_count`` was not rerun. ``model_agreement`` moved by four steps of the window's
1/2,048 against a tenth of 0.002, all of it in the transistor mean, because the bits moved
within the window while its count of ones stayed the same (95 of 127 for ``dc``). At 1e-4
each deck took 1.4 to 2 times its CPU time at 1e-3 (``dc`` 212 s against 111 s on one
pinned core). These decks were not run at 1e-5.

What the model leaves out
-------------------------

- Kickback on v2 and the v2 common-mode dips at the clock edges.
- The pole that the v2 node capacitance adds above the loop zero, about 5 to 6 MHz.
- The overload clamp across v2, so the model is not valid beyond full scale.
- Charge injection of the reset switches. The DAC current does not follow v1, and the part
  of the transition charge that arrives a clock or more after its edge (about 16 % at
  ff_hot) is put at the edge.
- The retiming register's own slow decisions. When the SR latch resolves close to the
  retiming edge (27 µV at the comparator at ss_cold), the register switches the DAC about
  2 ns late, once in 2,531 transitions in the 1e-5 record.
- The DAC level's dependence on the v1 common mode. At ff_hot the common mode (0.371 V)
  sits at the knee of the DAC cascode, where the level moves by 2,300 ppm over ±50 mV and
  the even charge against v1 more than doubles 50 mV lower.
- The latch's own state after a decision that a retimed DAC did not take: the trip point
  follows the bit that the DAC holds.
- The first integrator's current over v1 beyond the linear leak: the bow in v1 alone and
  the cross term with v_id (first integrator note).
- Mismatch. The tables come from nominal devices.
- The retiming register's own drivers in ``dac_pulse``: the bench drives the DAC switches
  with the overlap of the quantizer whose SR latch drove them (0.64 ns at tt), which was not
  measured again against the register's drivers.
- A whole-circuit check at a tighter step limit with the retiming register. ``dout_dac`` and
  the whole-circuit rows ran at the project's options only.
