DECANT datasheet
================

DECANT is a second-order continuous-time delta-sigma modulator for on-die telemetry on
SKY130 (sky130A, 1.8 V devices). It converts a differential voltage of ±250 mV full scale,
which reaches it at 0.6 V common mode through 10 kΩ per side, into a 1-bit stream at
1.024 MHz. It is specified for an SNDR of at least 66 dB (about 11 bits) over a 4 kHz
band once your processor has decimated the stream. It draws less than 20 µA while it
converts and only leakage while it is powered down, and it signals valid data within
20 µs of being enabled.

The first integrator is a gm-C stage whose transconductor is a tanh cascode cell (TCC) sum.
Two degenerated PMOS cells, one of them crossed, are scaled so that the summed gm stays flat
over the full input range. A second gm-C integrator with a series resistor for the loop
zero drives a StrongARM quantiser. A retiming register, clocked a fixed delay after the
comparator's clock, takes its decision and steers a 1-bit current DAC into the first
integrator, so the DAC switches at the same instant whatever the input. A bias cell derives every
current from one 1 µA reference, and a small synthesised sequencer brings the analog blocks
up in order when you raise ``en``.

Normal operation
----------------

You supply ``vdda`` and ``vccd``, drive 1 µA into ``iref`` and run ``clk`` at 1.024 MHz.
While ``en`` is high the IP converts. Each clock gives one bit on ``dout``, 1 for a positive
input. ``dout`` changes within 50 ns of the rising edge of ``clk``, so sample it on the
falling edge. The stream's mean, taken as ±1, is the input over full scale times the
modulator's gain. The benches measure it with a sinc² filter over 127 clocks (two 64-clock
boxcars convolved), which is also a suitable first decimation stage.

The untrimmed gain is close to 1 at the typical corner and follows the first
transconductor, so it changes with the resistor corner and falls by about 0.1 % per °C.
Your processor must calibrate it against the chip reference, as described under
`Gain calibration`_.

Ports
-----

============ ========= ======= =============================================================
port         direction domain  function
============ ========= ======= =============================================================
``vdda``     supply            analog supply, 1.62 to 1.98 V
``vccd``     supply            logic supply, 1.62 to 1.98 V
``vss``      ground            common ground
``inp``      input     vdda    positive input, 0.6 V common mode through 10 kΩ
``inn``      input     vdda    negative input, 0.6 V common mode through 10 kΩ
``iref``     input     vdda    1.0 µA reference current, sunk by the IP; the pin sits at
                               0.78 to 0.95 V over the corners
``clk``      input     vccd    1.024 MHz conversion clock
``en``       input     vccd    high converts, low powers down; asynchronous
``range``    input     vccd    static; high raises the DAC level, and so full scale, by 25 %
``dout``     output    vccd    the stream, 1 = positive input; low while ``en`` is low
``valid``    output    vccd    high once the stream can be used; low while ``en`` is low
============ ========= ======= =============================================================

Modes and timing
----------------

Power-down
~~~~~~~~~~

While ``en`` is low the bias cell opens its reference switches and clamps every bias line,
so the analog blocks carry no current and the common-mode references sit at 0 V. The
integrators are held shorted, the quantiser is preset to 0, ``dout`` and ``valid`` are low
and the comparator clock is stopped. The analog current in this state is the
``powerdown_current`` row. ``en`` acts asynchronously: when it falls, the sequencer's
outputs return to their power-down levels within 2 ns, whether ``clk`` is running, high or
stopped.

Wake-up
~~~~~~~

When ``en`` rises, the sequencer synchronises it to ``clk`` in two flip-flops and then steps
through a fixed count. Clocks are counted from the first rising edge of ``clk`` after ``en``
rises, which is clock 1.

================================================ ==========
event                                            clock
================================================ ==========
``bias_en`` rises and the bias lines are boosted 1 to 2
boost ends                                       3 to 4
the integrators are released (``rst`` falls)     9 to 10
the quantiser starts to decide                   10 to 11
``valid`` rises                                  17 to 18
================================================ ==========

The spread of one clock comes from the synchroniser and depends on where ``en`` rises in the
clock period. ``valid`` therefore rises at most 18 clocks (17.6 µs) after ``en``. At zero
input the sinc² mean of the 127 clocks that start at ``valid`` is already within ±0.01
(rows ``wakeup_time``, ``wakeup_mean`` and ``wakeup_clocks``). ``valid`` stays high until
``en`` falls.

Range
~~~~~

``range`` sets the DAC level. Low keeps the nominal level, at which full scale is ±250 mV
for a gain of 1. High raises the DAC current by 25 %, which divides the gain by 1.25 and
keeps +250 mV inside full scale at every corner, at the cost of about 2 dB of signal range.
The same pin switches a matching correction into the first integrator's common-mode
feed-forward, so the integrator's operating point does not move. Every row of the
specification is taken with range low, and the project adds rows with range high (names
ending ``_high``, and ``full_scale`` and ``overload``).

Integration rules
-----------------

Supplies and enable
~~~~~~~~~~~~~~~~~~~

Hold ``en`` low while ``vdda`` and ``vccd`` ramp. The sequencer's flip-flops have no
power-on reset of their own, and only a low ``en`` puts them in a known state. Both
supplies may be anywhere from 1.62 to 1.98 V. ``clk`` may stop while ``en`` is low.

Reference current
~~~~~~~~~~~~~~~~~

Drive 1.0 µA into ``iref``, which the IP sinks. The pin sits at 0.78 to 0.95 V over the
corners, so your source must keep its current down to that voltage. The whole-circuit
benches feed it from a PMOS mirror on a supply equal to ``vdda``. Every bias current, and
so the DAC level, follows this current, while the first transconductor follows the on-chip
poly resistors. The noise figures (``noise``, ``dac_noise``, ``dac_noise_high``) and the
noise that the model takes are taken with a noiseless 1 µA source: the in-band noise of
your reference adds to the DAC level noise.

Input network
~~~~~~~~~~~~~

Each input arrives through 10 kΩ at 0.6 V common mode. The 10 kΩ is part of the design, so
keep it in series with each pin. Full scale is ±250 mV differential with range low and a
gain of 1. After an overload of +400 mV, the sinc² mean of the 127 clocks that start
64 clocks after the input is released is within ±0.01 of zero (row ``overload``, range
high).

Choosing range
~~~~~~~~~~~~~~

The gain rises as the die cools, and with range low it can exceed 1 at low resistance and
low temperature, where inputs near +250 mV clip. Decide range once, from the calibrated
gain g measured at die temperature T (°C), referred to −20 °C. Set range high when

.. math::

   g \cdot (1 + 0.001 \cdot (T + 20)) > 0.97

which is a gain above 0.97 at −20 °C or above 0.87 at 100 °C. Change ``range`` only while
``en`` is low.

Gain calibration
~~~~~~~~~~~~~~~~

Calibrate the gain against the chip reference after power-up, and again after every change
of ``range``, because range high divides the gain by 1.25. The gain also drifts by about
0.1 % per °C, so recalibrate when the die temperature has moved by more than your error
budget allows.

Electrical characteristics
--------------------------

The table holds every row of the specification and every row that the project adds, with
its limit and its figure at each sign-off corner. The corners are tt (typical devices,
1.8 V, 27 °C), ss_cold (slow devices, 1.62 V, −20 °C, resistors and capacitors high) and
ff_hot (fast devices, 1.98 V, 100 °C, resistors and capacitors low). A blank corner means
that the row is taken at fewer corners or was not measured. Rows of 30 samples draw device
mismatch with fixed seeds at tt. ``offset_sigma`` is the sigma of those 30 samples, which
fixes a sigma only to about 13 %.

The source column says what was simulated. It is read from the sign-off configuration and
from the netlists of the run, not written per row.

- integrator1 extracted: a transistor-level bench with integrator1 from its extracted
  layout (capacitance only) and the other cells as schematics with estimated wire loads.
- schematics: a transistor-level bench on schematics only.
- model: the real-number model, with parameters from the block benches of the same corner.
  "integrator1 extracted" after it means that those benches simulated integrator1 from its
  layout. ``model_agreement`` compares the model with a transistor run of the ``dc`` deck.
- logic: a logic simulation or the sequencer's place-and-route flow.
- not built: the bench does not exist yet.

The status column is that of the sign-off. It says "on the schematic" whenever any cell of
the bench is a schematic.

.. characteristics: generated by tools/datasheet.py; do not edit by hand

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - condition
     - limit
     - tt
     - ss_cold
     - ff_hot
     - unit
     - source
     - status
   * - ``active_current``
     - supply current while converting: analog supply, logic supply and reference input together (transistors)
     - ≤ 20
     - 14.59
     -
     -
     - uA
     - integrator1 extracted
     - met on the schematic
   * - ``powerdown_current``
     - power-down current of the analog blocks: analog supply and reference input, from a transient (transistors)
     - ≤ 200
     - 0.8319
     - 0.6726
     - 1.815
     - nA
     - integrator1 extracted
     - met on the schematic
   * - ``wakeup_time``
     - enable rising to data-valid rising (transistors)
     - ≤ 20
     - 17.46
     - 17.46
     - 17.46
     - us
     - integrator1 extracted
     - met on the schematic
   * - ``wakeup_mean``
     - zero-input sinc2 mean of the 127 clocks that start at data-valid (transistors)
     - ≥ -0.01, ≤ 0.01
     - 0
     - 0
     - -0.000488
     -
     - integrator1 extracted
     - met on the schematic
   * - ``startup``
     - supply ramp or enable to bias currents and both common-mode loops settled (transistors)
     - ≤ 10
     - 6.225
     - 8.176
     - 6.076
     - us
     - integrator1 extracted
     - met on the schematic
   * - ``main_typical``
     - sinc2 stream mean at +50% DC input after 30 settling clocks, whole modulator (transistors)
     - ≥ 0.48, ≤ 0.52
     - 0.4976
     -
     -
     -
     - integrator1 extracted
     - met on the schematic
   * - ``main_corners``
     - sinc2 stream mean at +50% DC input after 30 settling clocks, whole modulator (transistors)
     - ≥ 0.4, ≤ 0.6
     - 0.4976
     - 0.4653
     - 0.5317
     -
     - integrator1 extracted
     - met on the schematic
   * - ``gm_flatness``
     - largest deviation of the first transconductor's gm from its zero-input value over +-250 mV differential (extracted)
     - ≤ 1.5
     - 0.0587
     - 0.1823
     - 0.2128
     - %
     - integrator1 extracted
     - met on the schematic
   * - ``offset_sigma``
     - input-referred offset of the first integrator with its DAC, untrimmed, DC mismatch bench (extracted)
     - ≤ 3
     - 1.671 (σ of 30)
     -
     -
     - mV
     - integrator1 extracted
     - met on the schematic
   * - ``noise``
     - input noise 100 Hz to 4 kHz, rms, estimated from .noise of the first integrator with its DAC and bias (extracted)
     - ≤ 25
     - 18.94
     - 20.03
     - 18
     - uV
     - integrator1 extracted
     - met on the schematic
   * - ``noise_stretch``
     - input noise 100 Hz to 4 kHz, stretch (extracted, estimate)
     - ≤ 15
     - 18.94
     - 20.03
     - 18
     - uV
     - integrator1 extracted
     - missed on the schematic (stretch)
   * - ``cmfb1_margin``
     - phase margin of the first integrator's common-mode loop (extracted)
     - ≥ 55
     - 67.98
     - 69.52
     - 67.9
     - deg
     - integrator1 extracted
     - met on the schematic
   * - ``cmfb2_margin``
     - phase margin of the second integrator's common-mode loop (schematic)
     - ≥ 55
     - 78.45
     - 82.22
     - 74.48
     - deg
     - integrator1 extracted
     - met on the schematic
   * - ``sndr``
     - SNDR in 4 kHz for a -6 dBFS 1 kHz tone (model with parameters from this corner's block benches)
     - ≥ 66
     - 72
     - 73.19
     - 69.54
     - dB
     - model, integrator1 extracted
     - met on the schematic
   * - ``sndr_stretch``
     - SNDR in 4 kHz, stretch (model)
     - ≥ 72
     - 72
     - 73.19
     - 69.54
     - dB
     - model, integrator1 extracted
     - missed on the schematic (stretch)
   * - ``model_agreement``
     - model mean minus transistor mean at +50% DC input
     - ≥ -0.01, ≤ 0.01
     - -0.002442
     -
     -
     -
     - model, integrator1 extracted
     - met on the schematic
   * - ``logic_bench``
     - failed checks of the sequencer's self-checking bench around the model
     - ≤ 0
     - 0
     -
     -
     -
     - logic
     - met
   * - ``logic_reset``
     - outputs unknown after reset in the Icarus reset test
     - ≤ 0
     - 0
     -
     -
     -
     - logic
     - met
   * - ``flow_routing``
     - detailed-route violations of the sequencer in the kit's stock OpenROAD flow
     - ≤ 0
     - 0
     -
     -
     -
     - logic
     - met
   * - ``flow_setup``
     - worst setup slack at the slow and fast corners with a 5% derate
     - ≥ 0
     - 9.882
     -
     -
     - ns
     - logic
     - met
   * - ``flow_hold``
     - worst hold slack at the slow and fast corners with a 5% derate
     - ≥ 0
     - 0.2146
     -
     -
     - ns
     - logic
     - met
   * - ``integrator1: gm_flatness_drawn``
     - largest deviation of the drawn first transconductor's gm from its zero-input value over +-250 mV differential, integrator1 extracted with the bias and DAC schematics (extracted)
     - ≤ 1.5
     - 0.0587
     - 0.1823
     - 0.2128
     - %
     - integrator1 extracted
     - met

Rows added by the project
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - condition
     - limit
     - tt
     - ss_cold
     - ff_hot
     - unit
     - source
     - status
   * - ``sndr_high``
     - in-band SNDR over 4 kHz of a -6 dBFS tone at 1015.6 Hz with range high, 65,536 clocks, Blackman-Harris window (model, parameters from the block decks at the same corner)
     - ≥ 66
     - 73.54
     - 74.1
     - 69.32
     - dB
     - model, integrator1 extracted
     - met on the schematic
   * - ``full_scale``
     - sinc2 stream mean at +250 mV DC with range high, after 30 settling clocks, whole modulator (transistors)
     - ≥ 0.55, ≤ 0.97
     - 0.7935
     - 0.7437
     - 0.8506
     -
     - integrator1 extracted
     - met on the schematic
   * - ``overload``
     - zero-input sinc2 mean of the 127 clocks that start 64 clocks after +400 mV is released, 32 clocks after valid, range high, whole modulator (transistors)
     - ≥ -0.01, ≤ 0.01
     - 0
     - 0.000488
     - 0.000488
     -
     - integrator1 extracted
     - met on the schematic
   * - ``int1_dc_gain``
     - first integrator DC gain, differential v1 over v_id, loaded by the DAC and the second integrator
     - ≥ 50
     - 51.94
     - 52.73
     - 43.91
     - dB
     - integrator1 extracted
     - missed on the schematic
   * - ``int2_dc_gain``
     - second integrator DC gain, differential v2 over v1, loaded by the quantizer
     - ≥ 50
     - 57.03
     - 58.59
     - 51.63
     - dB
     - integrator1 extracted
     - met on the schematic
   * - ``gm_flatness_high``
     - first transconductor gm flatness over +-250 mV with range high
     - ≤ 1.5
     - 0.0587
     - 0.1827
     - 0.2134
     - %
     - integrator1 extracted
     - met on the schematic
   * - ``cmfb1_margin_high``
     - CMFB1 phase margin with range high, worse DAC state
     - ≥ 55
     - 66.77
     - 68.4
     - 66.41
     - deg
     - integrator1 extracted
     - met on the schematic
   * - ``int1_dc_gain_high``
     - first integrator DC gain with range high
     - ≥ 50
     - 51.09
     - 51.51
     - 44.2
     - dB
     - integrator1 extracted
     - missed on the schematic
   * - ``startup_high``
     - bias and both common-mode loops settled after bias_en with range high
     - ≤ 10
     - 6.773
     - 8.174
     - 6.019
     - us
     - integrator1 extracted
     - met on the schematic
   * - ``dac_noise``
     - in-band rms noise of the DAC current, 100 Hz to 4 kHz, over the DAC current, range low, noiseless reference
     - ≤ 100
     - 81
     - 76.23
     - 84.78
     - ppm
     - schematics
     - met on the schematic
   * - ``dac_noise_high``
     - in-band rms noise of the DAC current over the DAC current, range high, noiseless reference
     - ≤ 100
     - 80.3
     - 75.59
     - 83.94
     - ppm
     - schematics
     - met on the schematic
   * - ``dac_pulse``
     - mean of the extra charges after a 0-to-1 and a 1-to-0 DAC transition, towards a 1, against a held period and a step at the later switch gate crossing, in ppm of I_dac*T, range low
     - ≥ -150, ≤ 150
     - 0.01003
     - -0.08057
     - 0.1252
     - ppm
     - integrator1 extracted
     - met on the schematic
   * - ``dac_pulse_high``
     - mean of the extra charges after the two DAC transitions with range high, bounded where the model with range high loses 0.1 dB
     - ≥ -130, ≤ 130
     - 0.08111
     - -0.1042
     - 0.05982
     - ppm
     - integrator1 extracted
     - met on the schematic
   * - ``window_tail``
     - least TCC tail source-drain voltage over v_id of -250, 0 and +250 mV with v1 +-65 mV per side about its common mode, range low
     - ≥ 0.29
     - 0.6117
     - 0.3065
     - 0.9622
     - V
     - integrator1 extracted
     - met on the schematic
   * - ``window_tail_high``
     - least TCC tail source-drain voltage over v_id of -250, 0 and +250 mV with v1 +-81 mV per side about its common mode, range high
     - ≥ 0.29
     - 0.6117
     - 0.3065
     - 0.9622
     - V
     - integrator1 extracted
     - met on the schematic
   * - ``window_pair``
     - least TCC pair source-drain voltage over v_id of -250, 0 and +250 mV with v1 +-65 mV per side about its common mode, range low
     - ≥ 0.13
     - 0.1551
     - 0.1368
     - 0.1745
     - V
     - integrator1 extracted
     - met on the schematic
   * - ``window_pair_high``
     - least TCC pair source-drain voltage over v_id of -250, 0 and +250 mV with v1 +-81 mV per side about its common mode, range high
     - ≥ 0.13
     - 0.1548
     - 0.1365
     - 0.1739
     - V
     - integrator1 extracted
     - met on the schematic
   * - ``window_cascode``
     - least TCC cascode source-drain voltage over v_id of -250, 0 and +250 mV with v1 +-65 mV per side about its common mode, range low
     - ≥ 0.13
     - 0.3301
     - 0.455
     - 0.1642
     - V
     - integrator1 extracted
     - met on the schematic
   * - ``window_cascode_high``
     - least TCC cascode source-drain voltage over v_id of -250, 0 and +250 mV with v1 +-81 mV per side about its common mode, range high
     - ≥ 0.13
     - 0.3148
     - 0.4404
     - 0.1482
     - V
     - integrator1 extracted
     - met on the schematic
   * - ``seq_rst_clocks_50``
     - clocks from en rising to rst falling, sequencer alone at a 50 ns step limit, equal to the RTL's count (transistors)
     - ≥ 10, ≤ 10
     - 10
     - 10
     - 10
     -
     - schematics
     - met on the schematic
   * - ``seq_valid_clocks_50``
     - clocks from en rising to valid rising, sequencer alone at a 50 ns step limit, equal to the RTL's count (transistors)
     - ≥ 18, ≤ 18
     - 18
     - 18
     - 18
     -
     - schematics
     - met on the schematic
   * - ``seq_rst_clocks_20``
     - clocks from en rising to rst falling, sequencer alone at a 20 ns step limit, equal to the RTL's count (transistors)
     - ≥ 10, ≤ 10
     - 10
     - 10
     - 10
     -
     - schematics
     - met on the schematic
   * - ``seq_valid_clocks_20``
     - clocks from en rising to valid rising, sequencer alone at a 20 ns step limit, equal to the RTL's count (transistors)
     - ≥ 18, ≤ 18
     - 18
     - 18
     - 18
     -
     - schematics
     - met on the schematic
   * - ``seq_rst_clocks_10``
     - clocks from en rising to rst falling, sequencer alone at a 10 ns step limit, equal to the RTL's count (transistors)
     - ≥ 10, ≤ 10
     - 10
     - 10
     - 10
     -
     - schematics
     - met on the schematic
   * - ``seq_valid_clocks_10``
     - clocks from en rising to valid rising, sequencer alone at a 10 ns step limit, equal to the RTL's count (transistors)
     - ≥ 18, ≤ 18
     - 18
     - 18
     - 18
     -
     - schematics
     - met on the schematic
   * - ``wakeup_clocks``
     - clocks from en rising to valid rising in the whole modulator, equal to the RTL's count for the wakeup deck's en phase (transistors)
     - ≥ 18, ≤ 18
     - 18
     - 18
     - 18
     -
     - integrator1 extracted
     - met on the schematic
   * - ``quantizer_delay``
     - cmp_clk rising to the later DAC switch gate crossing mid-supply, the worst of up and down decisions at 100, 10, 1 and 0.1 mV beyond the trip point measured after each sign (transistors)
     - ≤ 30
     - 17.47
     - 26.69
     - 12.72
     - ns
     - schematics
     - met on the schematic
   * - ``dout_dac``
     - sampling edges from valid on at which dout differs from the DAC state (dp high and dn low for 1, the reverse for 0), in the wake-up run (transistors)
     - ≤ 0
     - 0
     - 0
     - 0
     -
     - integrator1 extracted
     - met on the schematic
   * - ``q_spread_ns``
     - largest minus smallest of the eight quantizer switching times, up and down at 100, 10, 1 and 0.1 mV beyond the trip point (transistors)
     - ≤ 0.2
     - 0.006
     - 0.013
     - 0.004
     - ns
     - schematics
     - met on the schematic
   * - ``retime_margin``
     - retiming register clock crossing mid-supply minus the SR latch resolving 0.1 mV beyond the trip point, the smaller of the two signs (transistors)
     - ≥ 3
     - 10.16
     - 6.485
     - 8.158
     - ns
     - schematics
     - met on the schematic
   * - ``gm_flatness_mismatch``
     - largest gm deviation over +-250 mV of each of 30 mismatch samples of the first transconductor
     - ≤ 1.5
     - 0.0615 to 0.2978 (30 samples)
     -
     -
     - %
     - integrator1 extracted
     - met on the schematic

Open rows
~~~~~~~~~

Rows that this run does not meet, with the reasons that the project's open list gives:

- ``noise_stretch`` (unmet at tt, ss_cold and ff_hot): a stretch row, which gates nothing.
- ``sndr_stretch`` (unmet at ff_hot): a stretch row, which gates nothing.
- ``int1_dc_gain`` (unmet at ff_hot): first integrator DC gain meets 50 dB at tt (51.9) and ss_cold (52.7) but gives 43.9 dB at ff_hot with integrator1 extracted (loop_ac) after three recorded attempts (design notes): the TCC near full scale and the LVT cascodes out of saturation at the bottom of the v1 window limit it there; the sndr model takes this leak and gives 69.5 dB at ff_hot; at the crossings it gives 45.1 dB at ff, 1.62 V, 100 C and 48.0 dB at ss, 1.62 V, 100 C (make crossings).
- ``int1_dc_gain_high`` (unmet at ff_hot): first integrator DC gain with range high meets 50 dB at tt (51.1) and ss_cold (51.5) but gives 44.2 dB at ff_hot (loop_ac), for the same reason as int1_dc_gain.

Open items of the project that are not rows of the table:

- ``tone_spectrum``: the transistor spectrum stays unconverged after three recorded attempts (model note, make tone-sweep): on 2,048 clocks of the 1 kHz tone a decade tighter moved the SNDR from reltol 1e-4 to 1e-5 by 7.6 dB at ss_cold and 3.5 dB at ff_hot (the model's tolerances 5.3 and 3.5 dB), and from 1e-5 to 1e-6 the SNDR by 4.0 dB and the 16 to 64 kHz noise by 3.1 dB (2.2) at ff_hot and the 4 to 16 kHz noise by 4.0 dB (3.9) at ss_cold; a second draw at 1e-5 with the tone 45 degrees later moved as far (3.2 dB SNDR at ss_cold), so single records cannot tell the tolerance from their own scatter; best figures, make tone at 1e-5 on 4,096 clocks: SNDR 80.0, 83.9 and 71.5 dB against the model's 79.9 +- 3.3, 83.2 +- 4.0 and 72.6 +- 3.3 dB at tt, ss_cold and ff_hot, with H4 and the 16 to 64 kHz noise at tt and H3 and H5 at ss_cold outside the model's tolerance.
- ``stretch_sndr``: the stretch row sndr_stretch (at least 72 dB) is missed at ff_hot: with the DAC's transition charge against v1 in the model, sndr gives 69.54 dB there (72.00 at tt, 73.19 at ss_cold; sndr runs at commit 88d81cf); the binding sndr row (66 dB) is met, and more headroom under the DAC switches would shrink the term (DAC note).
- ``stretch_noise``: the stretch row noise_stretch (at most 15 uV) is missed: noise1 gives 18.9, 20.0 and 18.0 uV at tt, ss_cold and ff_hot with integrator1 extracted; the binding noise row (25 uV) is met.
- ``crossing_window_pair``: at tt devices with res and cap high at 100 C the v1 common mode is 0.476 V, because vcm1 follows the high_po string, and the TCC pair keeps 0.108 V against its 0.13 V window (range low and high); gm flatness there is still 1.0 % (make crossings).
- ``crossing_window_cascode``: at ff devices, 1.62 V, 100 C with typical passives the v1 common mode is 0.432 V and the TCC cascodes keep 0.104 V (0.090 V with range high) against their 0.13 V window (make crossings).
- ``crossing_loop_ac_high``: at tt devices with res and cap high at 100 C, loop_ac stops: with range high a static DAC needs more than 375 mV of input against Gm1 of 4.94 uS, past the TCC's range, so the loop figures of that crossing are not measured (make crossings).

.. end of characteristics

Plots
-----

.. plots: generated by tools/datasheet.py; do not edit by hand

.. figure:: gm1_corners.png
   :width: 90%

   gm of the first transconductor against v_id at tt, ss_cold and ff_hot, integrator1 extracted, from the ``gm1`` bench of ``.ci/run (make check) on a clean clone`` at commit 7fa4e07. gm is twice the slope of the short current over a 20 mV window.

.. figure:: model_spectrum.png
   :width: 90%

   The real-number model's output spectrum for a −6 dBFS tone near 1 kHz at tt, range low, from the ``sndr`` bench of ``.ci/run (make check) on a clean clone`` at commit 7fa4e07. The shaded band is the 4 kHz signal band. The run gives an SNDR of 72 dB in 4 kHz.

.. figure:: sndr_level.png
   :width: 90%

   The model's SNDR in 4 kHz against input level at tt, from ``make sndr-sweep`` at commit 7fa4e07 (11 levels from -60 to 0 dBFS).

.. figure:: wakeup.png
   :width: 90%

   Wake-up at tt with zero input, from the ``wakeup`` bench of ``.ci/run (make check) on a clean clone`` at commit 7fa4e07: valid rises 17.46 µs after en. The lower plot is the differential voltage of each integrator. The dotted line marks valid.

.. figure:: integrator1_layout.png
   :width: 60%

   integrator1 as drawn by ``layout/integrator1.tcl``, written from its GDS by ``make layout-plot`` and committed at 91499b1.

.. end of plots

Source of the figures
---------------------

.. run: generated by tools/datasheet.py; do not edit by hand

Every figure in the tables and plots of this datasheet comes from ``.ci/run (make check) on a clean clone`` at commit 7fa4e07, which wrote ``build/signoff/decant`` and ``build/signoff/integrator1`` on 2026-12-22, unless its caption names another run. ``tools/datasheet.py`` (``make datasheet``) wrote the tables and plots from those folders.

.. end of run

To write the table and the plots again from another run, pass its folder to the make target.
It expects the folders ``decant`` and ``integrator1`` that ``signoff run`` writes, and the
CSV of ``make sndr-sweep`` from the same tree:

.. code-block:: sh

   make datasheet RUN=build/signoff
