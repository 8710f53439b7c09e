Loop time constants
===================

The ``loop_ac`` bench measures the small-signal parameters of both integrators as they sit in
the modulator. The SNDR model takes its leak, integration constants and loop zero from
these figures, so a drift in either integrator shows up there.

The bench holds the first integrator (``integrator1``, ``integrator1_cap`` and the DAC), the
second integrator and the idle quantizer, with the bias cell and both common-mode loops
closed. The input comes from 0.6 V sources through 10 kOhm per side. The DAC is static on
v1p and rst is low, as while converting.

Servo
-----

Without the modulator loop the open integrators have no DC feedback and would rail on the
static DAC current. A bench-only servo integrates v1p - v1n and subtracts its output from
the input sources, so the TCC settles where it balances the DAC, near v_id = +250 mV. The
servo loop crosses unity below 1 mHz. Every gain is taken as a ratio of node voltages
inside that loop (v1 over the source voltage after the servo, v2 over v1), so the servo
does not enter the results. The gains are read at the lowest swept frequency where the
servo loop gain is under 1 %, which is 1 mHz with the present cells.

The bench stops with an error if the servo needs more than 300 mV at the input. Beyond
that the TCC leaves its flat range and the figures no longer describe the integrator.

Every figure is taken twice, with range low and then with range high, and the second set
carries the suffix ``_high``. With range high the static DAC sinks 25 % more, so the servo
needs 25 % more input (about 313 mV at tt and 335 mV at ss_cold), and the limit grows to
375 mV with it. The modulator never drives the TCC that far, because the input stays within
±250 mV, so the range-high gain describes the TCC just past the edge of its flat range.

Figures
-------

================ ==========================================================================
Figure           Definition
================ ==========================================================================
int1_gain_db     DC gain of (v1p - v1n) over v_id
int1_pole_hz     -3 dB frequency of that gain
c1_pf            effective floating C1, Gm1 / (4 pi f_unity)
int2_gain_db     DC gain of (v2p - v2n) over (v1p - v1n)
int2_pole_hz     -3 dB frequency of that gain
gm2_us           Gm2, differential output current over (v1p - v1n), read at the zero
r2c2_us          R2·C2 from the impedance between v2p and v2n at the zero
int2_integrating 1 when v2/v1 has its zero in the sweep, 0 for a proportional stage
gm1_us           Gm1 at the unity-gain frequency of the first integrator
================ ==========================================================================

C1 floats between v1p and v1n, so the differential output follows
v1p - v1n = Gm1·v_id / (2·s·C1), and C1 = Gm1 / (4·pi·f_unity) at the unity-gain frequency
of the first integrator. Gm1 comes from a second AC run in which v1p and v1n are held at AC
ground by 1 F capacitors, and it is taken at f_unity. A grounded capacitance on each v1
node adds half its value to c1_pf. Each node carries the CMFB1 Miller capacitor, the
extracted wiring of integrator1 (about 0.2 pF), the bottom-plate estimate of
integrator1_cap (150 fF) and the second integrator's input.

Gm2 comes from a third run with v2p and v2n held at AC ground. Dividing v2/v1 by Gm2/2
leaves the impedance between v2p and v2n, R2 + 1/(s·C2), and r2c2_us is
-Re(Z) / (2·pi·f·Im(Z)) at the grid point where the phase of v2/v1 climbs back through
-45 degrees. The phase crossing alone differs by 1.5 to 3 % (shorter at tt and ff_hot,
longer at ss_cold), because Gm2 and the load on v2 add their own phase. Gm2 lags by
0.6 degrees at the zero at tt. The log prints both values.

If the phase of v2/v1 never climbs back through -45 degrees, the second stage does not
integrate (C2 shorted, for example). The bench then says so, prints ``int2_integrating = 0``
and ``r2c2_us = 0``, and gives int2_gain_db as the flat gain and int2_pole_hz as the pole of
the v2 nodes, or 0 when that pole lies above the sweep. The model takes such a stage as it
is, so the ``integrator2_c2_short`` fault shows as a first-order loop in ``sndr`` instead of
stopping the parameter run.

Run the bench with ``signoff sim signoff/decant.toml loop_ac --corner CORNER``. It runs each
range in turn, so a corner takes about twice as long as the 8 to 14 s of a single set.

Results
-------

The DC gains are held by the rows int1_dc_gain, int2_dc_gain and int1_dc_gain_high, whose
figures are in the results table in the README. The other figures are not held by a row.
From ``signoff sim signoff/decant.toml loop_ac --corner CORNER`` at commit 2827027, with
integrator1 extracted and the other cells as schematics with their wire-load estimates:

================== ======== ======== ========
Figure             tt       ss_cold  ff_hot
================== ======== ======== ========
int1_pole_hz       59.0     44.7     180
c1_pf              19.55    21.85    17.52
int2_pole_hz       75.2     55.5     156
gm2_us             3.44     3.41     3.41
r2c2_us            1.444    1.759    1.162
int1_pole_hz_high  65.3     51.7     174
================== ======== ======== ========

The same command at commit 65e5fa1, before C2 was split into drawable units (see the
second-integrator note), gave r2c2_us of 1.438, 1.748 and 1.160 and int2_pole_hz of 75.5, 55.8
and 156, and every other figure to the printed digits. The DC gains were the same in both
runs (int1_gain_db 51.94, 52.73 and 43.91 dB, int2_gain_db 57.03, 58.59 and 51.63 dB).

In that run the second integrator's figures with range high equalled those with range low to
the printed digits. Against the first release's CI run (commit dbdef9a), the degenerated DAC
sink, which conducts less at the v1 common mode (see the DAC note), gained 0.3 to 0.6 dB of
first-integrator gain. With range high the TCC sits further out on its curve and the sink
carries 25 % more, which cost 0.8 and 1.2 dB at tt and ss_cold. At ff_hot the range-high gain
was 0.3 dB higher than the range-low one, and both rows stay open there.

The first integrator's gain was 33 to 37 dB with plain long NMOS loads and an uncascoded
DAC sink, which set most of the conductance on v1. Self-cascoded loads and a cascoded sink
(see the first-integrator and DAC notes) raised it to the figures above. At ff_hot the
remaining conductance, mostly the TCC held near full scale by the servo, keeps it under
50 dB, so the row stays open. c1_pf follows the capacitor corner and includes half of each node's
grounded capacitance, now also the 1.8 pF CMFB1 Miller capacitors. r2c2_us follows the
resistor and capacitor corners together, +22 % at ss_cold and -19 % at ff_hot.

Excess loop delay
-----------------

The DAC switches a fixed time after each rising edge of cmp_clk, set by the quantizer's
retiming register: 17.5 ns at tt, 26.7 ns at ss_cold and 12.7 ns at ff_hot (``quantizer``
bench, quantizer note). That is 1.3 to 2.7 % of T, a fixed excess delay of the NRZ DAC pulse.
The loop zero R2·C2 above (1.16 to 1.76 µs, 1.2 to 1.8 T) absorbs it. ``loop_ac`` is a small-
signal bench of the integrators and holds no quantizer timing, so the model takes the delay
from the ``quantizer`` bench's switching-time table, and ``sndr`` shows what it costs. With
the retimed quantizer ``sndr`` gave 72.98 dB at ss_cold (``signoff sim signoff/decant.toml
sndr --corner ss_cold`` at commit 8154efe), against 73.05 dB for the former quantizer with one
fixed 11.4 ns delay, so the longer fixed delay costs nothing that the model can show.

Open points
-----------

- Only the DAC state with dp high is run. The cells are symmetric, and a scratch run of the
  other state gave the same figures to six digits.
- The servo puts the TCC at the edge of full scale. A scratch run with the DAC off and the
  TCC balanced gave 1.2 dB less gain at tt.
- Mismatch was not run.
