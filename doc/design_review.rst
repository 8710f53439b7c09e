Design review
=============

The architecture was reviewed before any circuit design, by reading and hand calculation
only, and again later in a second pass on the same basis. The architecture of the second and
third releases was reviewed a third time, against the first release as built. Each finding
below gives its failing case, its severity, the fix taken into the design or the reason for
none, and the test or run that covers it. The figures of the covering benches are in the
results table in the README. What no row of that table shows is given below each table,
with the run that made it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Weakly degenerated TCC cells (R·I about 0.2 V) fitted flat at tt drift to −14 % at
       ss_cold and +7.6 % at ff_hot, because the cell edges follow n·U_T while the shifts
       follow R.
     - blocking
     - Every cell strongly degenerated (R·I_tail about 1.1 V); the fit is run on cell sweeps
       at tt, ff_hot and res low at −20 °C before the sizes are fixed.
     - ``gm1`` at every corner (``gm_flatness``); the TCC fit record.
   * - R2
     - 3 µA of TCC current cannot hold 6 µS flat over ±250 mV (best sums stay at ±4 %).
     - blocking
     - I_TCC/Gm1 = 1 V, so the TCC takes 6 µA.
     - ``gm1``, ``active``.
   * - R3
     - The PMOS-LVT threshold spread (0.22 V at ff_hot to 0.64 V at ss_cold) breaks the
       TCC and Gm2 windows.
     - blocking
     - LVT wells at vdda; v1 common mode 0.40 V with ±65 mV per side; v2 common mode 0.25 V.
     - ``startup`` and ``wakeup`` at ss_cold and ff_hot; window tables in the block notes.
   * - R4
     - A PMOS StrongARM resetting low into a NAND latch turns both DAC switches on in every
       reset phase, and in power-down the latch sits at its trip point.
     - blocking
     - NOR SR latch matched to the reset level, preset while rst is high; every
       whole-circuit bench starts with en low.
     - ``powerdown`` at every corner; ``dc``.
   * - R5
     - The untrimmed gain leaves the ±20 % row at the resistor crossings
       (res low at −20 °C gives 0.602).
     - serious
     - Typical gain centred at 0.98 ± 0.015; the crossings are run once outside CI.
     - ``dc`` (``main_typical``, ``main_corners``); crossing runs.
   * - R6
     - A static ``.noise`` run counts the DAC chain fully, and the budget had no lines for
       tails or the DAC.
     - serious
     - ``noise1`` reports the switched-DAC estimate and the one-state figure; the reference
       is ideal in noise benches; budget lines for tails, loads and the DAC switches.
     - ``noise1`` at every corner.
   * - R7
     - Loads and DAC sink at gm/I = 5 need 0.39 V of Vdsat at ff_hot, more than v1 allows.
     - serious
     - Loads and sink at Vov about 0.25 V; v1 window 0.305 to 0.495 V.
     - ``noise1``, ``dc``, ``gm1`` at ff_hot.
   * - R8
     - With the outputs shorted, the short carries (i_od − I_dac)/2, so dI/dv is Gm1/2.
     - serious
     - gm = 2·dI/dv_id, with a test of the computation on a known transconductance.
     - ``gm1``; ``tests/test_gm_flatness.py``.
   * - R9
     - Pull-downs on rst hold v1 at 0 V until count 8, so CMFB1 cannot settle before reset ends.
     - serious
     - Pull-downs run on bias_en; rst only shorts the integrators.
     - ``startup``, ``wakeup``.
   * - R10
     - Large gate lines (loads, DAC chain) take 5 to 7 µs to charge.
     - serious
     - A boost output of the sequencer raises the bias branch currents for 2 clocks.
     - ``startup`` at every corner.
   * - R11
     - en high during the supply ramp leaves the flip-flops in arbitrary states.
     - serious
     - en must be low while the supplies ramp; every whole-circuit bench starts with en low.
     - ``wakeup``; the sequencer's reset test (later release).
   * - R12
     - The kit clock gate holds its output high while clk is high, so it cannot force
       cmp_clk low at once.
     - minor
     - cmp_clk is the gated clock ANDed with bias_en.
     - ``powerdown``; the sequencer's reset test (later release).
   * - R13
     - C1 was off by two against its stated swing.
     - minor
     - C1 is 18 pF floating, 41 mV per DAC step.
     - ``dc``, ``wakeup``.
   * - R14
     - The TCC shift formula was off by two.
     - minor
     - shift = R·(I_a − I_b)/2.
     - ``tests/test_tcc_fit.py`` on an unequal-tail cell.

Results: see the results table in the README. Beyond its rows:

- R1, R2: the fit over tt, ss_cold, ff_hot and res low at −20 °C is in the TCC fit record
  (``make tcc-fit`` reruns it).
- R3: the windows are in the integrator notes. The first release left one gap, the crossed
  TCC cell's cascode at 0.125 V at ff_hot against 0.13 V. The second release's auxiliary
  cascodes (W=25 L=1 nf=10) keep 0.143 V there (window deck at commit 2661268, first
  integrator note). The v1 common mode at ff_hot sits 0.4 mV under its 0.37 V design window
  (first integrator note, Windows).
- R5: ``make crossings`` runs the short benches at five crossings outside CI, and ``dc`` at
  +250 mV at the two resistor crossings, and writes the crossings note. The crossings stay on
  the pending list until that run is recorded.
- R6, R7: at the bottom of the v1 window at ff_hot the DAC units stay saturated and the DAC
  cascode enters the triode region (DAC note).
- R8: ``tests/test_gm_flatness.py`` recovers a known 6 µS and catches a factor of two and a
  swapped sign.
- R9, R10: pb_tail is not boosted (bias note), and the load gates get a feed-forward bias
  (first integrator note).
- R11, R12: every whole-circuit bench starts with en low. The sequencer's reset test comes
  in a later release.
- R13: ``loop_ac`` prints the effective C1 (``c1_pf``). Its figures, with the run that made
  them, are in the loop time-constant note.
- R14: ``tests/test_tcc_fit.py`` maps I_a = 0.4 µA, I_b = 0.2 µA, R = 1 MΩ to 100 mV.
- S1: ``int1_dc_gain`` and ``int1_dc_gain_high`` stay open at ff_hot, with their reasons in
  the pending list.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No bench measured the second integrator or the loop time constants, so a shorted C2
       or a second integrator in triode would turn the loop first-order while ``dc`` and
       ``wakeup`` still pass and a model with typed-in constants still reports its SNDR.
     - serious
     - The ``loop_ac`` bench measures both integrators' DC gains and poles, C1, Gm2 and
       R2·C2 with the real loads, at every corner, with rows on both DC gains. The SNDR
       model, when it comes, takes its constants from this bench.
     - ``loop_ac`` (``int1_dc_gain``, ``int2_dc_gain``).
   * - S2
     - With low resistors at −20 °C the untrimmed gain is about 1.12 (Gm1 6.73 µS in
       the ``gm1`` circuit), so inputs between about 223 mV and 250 mV saturate the loop and read alike.
     - serious
     - The static range input of the second release, which raises I_dac by 25 % on
       high-gain parts (row U2 below).
     - ``full_scale`` with range high; the crossings with range low and high (U2).
   * - S3
     - The common-mode margins were measured without the loads on the integrator outputs
       (C1's plates, the DAC, the second integrator's gates, the quantizer).
     - serious
     - ``cmfb1`` holds integrator1_cap, the DAC and integrator2; ``cmfb2`` holds the real
       first integrator and the quantizer; both take the worse DAC state.
     - ``cmfb1``, ``cmfb2`` at every corner.
   * - S4
     - Holding both DAC switches half on cancels the sink's white noise, which the real
       stream does not, and joins v1p to v1n.
     - serious
     - ``noise1`` runs with the DAC switched to one side and replaces the sink chain's
       in-band part by its white density near 500 kHz over the band. The DAC line is
       low-pass filtered in the bias cell to keep that density down.
     - ``noise1`` at every corner.

Third review: the second and third releases
-------------------------------------------

The architecture of the second and third releases was reviewed on the same basis, with the
first release as built. Four findings (U1, U2, U3 and U9) come from runs of the first
release's own benches at the sign-off corners and at the crossings, the others from reading
and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The whole-circuit result depended on the simulator's step limit. At ff_hot with a
       20 ns step limit instead of 50 ns, ``dc`` never left reset (valid stayed low and the
       stream stayed at −1), and the sequencer alone with Gear and a 10 ns limit counted one
       clock early. With bypass off and reltol 1e-4 every limit counted right, but ``dc``
       then took 12 minutes.
     - blocking
     - The whole-circuit decks run the sequencer's kit cells with a tighter truncation-error
       test (``trtol=1`` beside Gear and bypass), which gives one count at every step limit
       tried, and every whole-circuit deck stays within 10 minutes at one corner. The
       sequencer note gives the cause and what each option tried gave.
     - ``sequencer_count`` (the sequencer alone at every corner, step limits of 50, 20 and
       10 ns); ``wakeup`` (``valid_clocks``).
   * - U2
     - Full scale fell short of ±250 mV. At ff_hot the gain is 1.07 (full scale 234 mV),
       and at low resistors and −20 °C with typical devices +230 mV and +250 mV both give a
       mean of exactly 1.
     - blocking
     - A static range input raises the DAC level by 25 % when high. The locked rows are
       taken with range low.
     - ``full_scale`` (range high, +250 mV, every corner); the crossings table of
       ``make crossings``.
   * - U3
     - Level noise of the DAC current multiplies the signal. The chain's in-band noise was
       54 µV at the input (220 ppm of full scale), about 11 µV of it white and the rest
       flicker. At −6 dBFS it adds about 19 µV beside the input noise and costs about 2.5 dB
       of SNDR.
     - serious
     - The chain's noise was broken down device by device first. The reference diode and
       every mirror of it are degenerated, the DAC diode's PMOS feed is doubled and built of
       stacked units, and the DAC diode and sink are widened and degenerated. The sink stays
       NMOS, the sink gates replace the filter capacitor, and the DAC line's boost stays one
       unit.
     - ``dac_noise`` (``dac_rel_ppm`` and ``dac_rel_ppm_high``, at most 100 ppm at every
       corner); ``startup`` with range high.
   * - U4
     - Range high moves the v1 common mode. The feed-forward was sized for 0.73 µA of DAC
       common-mode current per side, and range high adds 0.18 µA, which would pull v1 from
       0.376 V to about 0.35 V at ff_hot. With a 51 mV step the swing then reaches about
       0.27 V, where the load and sink cascodes are in the triode region.
     - serious
     - Range also switches a matching correction out of the feed-forward at the CMFB1
       output node, from the bias cell, so ``integrator1`` is unchanged.
     - The range-high figures of ``gm1``, ``cmfb1``, ``loop_ac`` and ``startup``, with their
       project rows (``gm_flatness_high``, ``cmfb1_margin_high``, ``int1_dc_gain_high``,
       ``startup_high``).
   * - U5
     - The range rule ignored temperature. The gain rises about 0.1 % per °C on cooling, so
       a part calibrated hot at 0.96 keeps range low and reaches 1.05 to 1.08 at −20 °C,
       where inputs above about 235 mV clip.
     - serious
     - The power manager decides on the gain referred to −20 °C and sets range high when
       g·(1 + 0.001·(T + 20)) > 0.97.
     - The range rule in the README (section Choosing range).
   * - U6
     - An overload row measured against its own undisturbed mean would need about 480 µs of
       whole circuit, 2.75 times ``dc``, and break the time allowed for one deck.
     - serious
     - +400 mV for 32 clocks from valid, then zero input. The mean of the 127 clocks that
       start 64 clocks after the release must be within ±0.01 (about 240 µs). Every
       whole-circuit deck is timed at ss_cold with its final options. The first run missed
       at ss_cold (−0.0117), because v2 wound up to 1.25 V differential; a diode clamp across
       v2p and v2n in ``integrator2`` bounds it (design notes).
     - ``overload`` at every corner.
   * - U7
     - The count check left out the failing step limit and the whole circuit. ``wakeup``
       passed with valid one clock early (16.7 µs).
     - minor
     - The 20 ns step limit is added, and ``wakeup`` prints the clock count and holds it to
       the RTL's.
     - ``sequencer_count`` at 20 ns; the ``wakeup`` clock count (``valid_clocks``).
   * - U8
     - The SNDR model would count the DAC's white noise twice. ``noise1`` already holds the
       chain's white part near fs/2 (10 to 12 µV), and multiplying the whole ``dac_noise``
       spectrum by the stream adds it again (+1.2 dB of noise).
     - minor
     - The model multiplies only the in-band part of the DAC spectrum.
     - ``sndr`` at every corner. The model passes the DAC level noise through a 4 kHz
       low-pass before it multiplies the DAC current, and ``tests/test_model.py`` checks
       that this noise scales with the signal.
   * - U9
     - The quantizer's decision delay had no bench. The 12 ns worst case came from scratch
       runs only, and nothing in CI would see it grow past the 30 ns budget.
     - minor
     - A ``quantizer`` bench measures the delay at 1 mV after a full-scale decision of the
       other sign, the kickback and the offset over 30 samples.
     - ``quantizer`` (``q_delay_ns`` at most 30 ns at every corner).

Results: see the results table in the README. The crossings table of ``make crossings``
is not part of CI. It is committed with the date and commit of its run, and the cases it
shows missed are listed as open.

Fourth review: the whole core drawn
-----------------------------------

The plan to draw the five other analog leaves, and the outline of the hard macro and the
decimator after it, were reviewed on the same basis, with the third release as built. Each
finding was checked against the project's files before the plan was fixed. V1, V4 and V5 are
mended in the fourth release, before any cell is drawn. V2 and V3 belong to the macro and
the decimator and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ``startup_high`` had no margin left for drawing: 9.983 µs against 10 µs at ss_cold with
       range high. The bench took the last stored sample outside its 2 mV band, so the
       figure moved in steps of up to its 20 ns step limit, and drawing removes wire loads
       that partly stand for routes between cells.
     - high
     - The bench interpolates the band crossing. An extra pb_cmfb unit in ``bias`` charges
       the first integrator's load gates while boost is high (bias note), which brings
       ``startup_high`` to about 8.2 µs at ss_cold. Moving the route share of the wire loads
       to the top level comes with the drawing.
     - ``startup`` (``startup``, ``startup_high``) at every corner; ``startup_drawn`` in the
       bias and dac configurations once they are drawn.
   * - V2
     - The macro's LVS would compare the routed sequencer with another netlist, because the
       flow synthesises the RTL again and adds taps, a clock tree and hold repair.
     - high
     - The flow's final netlist becomes the one source of the transistor-level sequencer.
     - Not built yet (hard macro).
   * - V3
     - A sinc³ decimator in the macro would hold 130 to 160 flip-flops, slow every
       whole-circuit deck about tenfold and draw about 4 µA.
     - high
     - The decimator is its own clock-gated digital block beside the macro.
     - Not built yet (decimator).
   * - V4
     - Each half of C2 was one 32 × 32 µm MIM capacitor, which the kit's generator clamps to
       30 × 30 µm with a warning only, so LVS would fail once drawn.
     - medium
     - Each half is two 30 × 17.07 µm units in the order A B B A, with the same area.
     - ``loop_ac``, ``cmfb2`` and ``sndr``; integrator2's LVS once drawn.
   * - V5
     - The DAC's planned row could not see the DAC, because the ``offset`` bench averages both
       DAC states and the sink current cancels.
     - medium
     - A ``dac_pulse`` bench prints the charge of a period after each kind of transition
       against a held period, and its even part is held to what costs 0.1 dB of model SNDR
       (±150 ppm, ±130 ppm with range high). The model takes both parts as a charge per
       transition.
     - ``dac_pulse`` (``dac_pulse``, ``dac_pulse_high``) at every corner; ``sndr``.

Beyond the rows of the results table: V1's trials are in the design notes, and ``startup``
at ss_cold with range high gave 8.168, 8.174 and 8.245 µs at step limits of 10, 20 and
40 ns (scratch copies of the deck). V4 moved R2·C2 by 0.15 to 0.60 % (integrator2 note).
V5's derivation is in the DAC note.

Fifth review: the DAC's switching instant set by a clock
--------------------------------------------------------

Measurements of the third release (the quantizer's switching time against overdrive, and a
copy of the model with that time, which gave 63.1 dB at ss_cold against the specification's
66 dB) changed the plan for the fourth release, and the change was reviewed on the same
basis.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Retiming dp and dn alone would let q show a late decision that the DAC never fed back,
       an unshaped error of two LSB on 2 to 4 × 10⁻⁵ of the clocks that caps the SNDR at 51
       to 54 dB.
     - high
     - One retiming register drives dp, dn and q. The model keeps the previous bit below the
       overdrive that resolves before the retiming edge (``hold_uv``).
     - ``wakeup`` (``dout_dac``, no sampling edge where dout differs from the DAC state);
       ``sndr`` with the model's switching-time table.
   * - W2
     - The spread's smallest overdrives could not be measured from zero, because the latch's
       history moves its trip point by up to 0.86 mV (ff_hot), so a 0.1 mV input made no
       decision.
     - high
     - The overdrives are taken beyond each sign's measured trip point, at 100, 10, 1 and
       0.1 mV, and the bench prints the margin from the SR latch's crossing at 0.1 mV to the
       retiming edge.
     - ``quantizer`` (``q_spread_ns``, ``retime_margin``, ``quantizer_delay``).
   * - W3
     - A 4,096-clock spectrum holds only 7 to 12 noise bins in band, so each in-band figure
       scatters by about 1.6 dB and cannot carry a 3 dB agreement.
     - medium
     - The tone sits on an exact bin away from DC, the noise from 4 to 64 kHz is compared as
       well, and the tolerance is twice the model's standard deviation over eight tone
       phases.
     - ``make tone`` (model note). The 4,096-clock records have not run yet (open list).
   * - W4
     - A clocked retimer is not cleared by reset, because cmp_clk is gated while rst is high,
       while the model presets its DAC to 0.
     - low
     - rst presets the register to q = 0 asynchronously, and holds it there even if clocked.
     - The ``quantizer`` bench raises rst with the register at 1 and cmp_clk low and stops
       unless q, dp and dn reach the preset state; ``wakeup``, ``seq_bench`` and
       ``seq_reset``.

Sixth review: the transistor spectrum
-------------------------------------

Records of the retimed modulator showed that a transistor spectrum at ngspice's default
``reltol`` of 1e-3 carries the simulator's own third harmonic (−71.9 dBc at ss_cold, against
−92.5 dBc at 1e-4). The plan for the converged spectrum was reviewed on the same basis. No
limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - X1
     - A sweep judged against its own tightest run always passes, and at ``reltol`` 1e-6 the
       product of ``reltol`` and the 0.4 V common mode falls below ``vntol``, so ``reltol``
       alone no longer tightens the run.
     - high
     - A setting stands only where a run ten times tighter in ``reltol``, ``vntol`` and
       ``abstol`` together gives the same SNDR, H3 and band noises within the model's
       scatter. Otherwise the spectrum is recorded as unconverged and nothing is assigned to
       the circuit.
     - ``make tone-sweep`` (``sweep_1e3``, ``sweep_1e4``, ``sweep_1e5`` at ss_cold and
       ff_hot), recorded in the model note.
   * - X2
     - Records whose harmonics fall out of band cannot see the remaining difference.
     - high
     - The sweep runs 2,048 clocks of a 1 kHz tone (bin 2), where H2 and H3 fall in band as
       in the specification's measurement, and ``make tone`` runs the specification's tone on
       4,096 clocks (bin 4) and prints H2 to H5 with a flag for each that falls in band.
     - ``make tone`` and ``make tone-sweep``, model note.
   * - X3
     - The static-transfer evidence was taken at the options that cause the error.
     - high
     - Every mechanism bench repeats its deciding figure a decade tighter, and nothing
       measured at ``reltol`` 1e-3 enters the model.
     - ``dac_v1`` (the DAC's transition charge against v1, repeated at ``reltol`` 1e-6) and
       the first-stage sweep against v1, model note.
   * - X4
     - The DC rows were never shown to stand at a tighter tolerance.
     - medium
     - ``dc``, ``wakeup``, ``full_scale``, ``overload`` and ``model_dc`` are rerun at tt at
       ``reltol`` 1e-4, and a figure that moves by more than a tenth of its limit band moves
       those decks to the tighter options.
     - ``make tolerance``, recorded in the model note.
   * - X5
     - The records did not fit a working session.
     - medium
     - The tone deck drives the analog core with the sequencer's outputs as sources at the
       kit cells' own edges, and its equivalence with the kit-cell deck is shown on the first
       200 clocks after valid. Each long run takes one core. The plan's limit of six at once was
       not kept: up to nine ran on the eight cores, with the helpers' short benches beside
       them, which lengthened every run's wall time.
     - ``make tone-equivalence``, model note.
