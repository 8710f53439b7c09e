Design notes
============

Each design failure met while building the three releases, with its cause and
its fix. The runs named are ``signoff sim signoff/decant.toml BENCH --corner C`` unless a
note says otherwise. Figures given here are those of the trials that were run at the time.
The figures of the design as it stands are in the results table in the README.

Device models and scaling
-------------------------

``pfet_01v8`` with nf=2 stops ngspice
   A W=4 L=8 nf=2 pfet failed BSIM4 parameter checking (negative Vsat), because the
   kit's bins do not cover that finger geometry. Current sources are scaled by whole
   W=2 instances or ``mult`` instead.

Narrow-width effect in mirrors
   A W=1 L=8 pfet diode sat 57 mV away from a W=2 L=8 diode at the same current density,
   and a W=4 tail gave 1.65 times, not twice, the W=2 unit. Every mirror device is a whole
   copy of the W=2 unit of its line (W=2 L=16 gives exactly half).

First integrator
----------------

Shifted TCC cells could not flatten a strongly degenerated cell
   With every cell at R·I of about 0.75 V and shifts made by unequal tails, fits of three
   and five cells returned zero shifts: a shift can never exceed the cell's own half-width,
   while the bend of its gm curve lies beyond it. The sum now uses two shapes, a main cell
   at R·I = 0.49 V and a crossed cell at R·I = 0.24 V that subtracts a narrow gm dip at the
   centre (0.07 to 0.22 % over the corners, against 1.04 to 1.21 % for one cell).

R·I of 1.1 V out of reach
   With the wells at vdda the body effect scales each cell's gm by about 0.77, so 6 µA at
   5.9 µS allows R·I of about 0.75 V, not the 1.1 V of the first budget.

gm droop from DIBL
   With the pair at L=0.5 the droop was 1.35 to 1.53 %; L=1 halves it.

Cascode length and width
   A cascode at L=0.5 left 0.09 V at ff_hot, and L=1 squeezed the pair. L=0.7 balances the
   two. A wider cascode has a lower gate-source voltage and so less room, which is why the
   crossed cell's cascodes were drawn at W=15 rather than the fit's 27.5 in the first
   release. They are now L=1 (see below).

Noise over the limit
   The first cut gave 40 µV. The twelve tails (17.5 µV) and the loads (18 µV each) were
   mostly flicker, and the unfiltered DAC chain added 11 µV. Tails became 2 x 2 stacks of
   the bias unit (four times the area, exact mirror ratio), the loads two long devices in
   series, and the DAC line was filtered, which brought ``noise1`` under the 25 µV limit
   at every corner (see the results table in the README for its present figures). About
   half of what is left is thermal noise of the tails and loads, which more area cannot
   reduce.

Stacked tails draw 4 % less
   The upper device of a stack runs at a small Vds and sees less DIBL than the bias diode.
   Gm1 follows the resistor, so it moved only 0.4 %; both cells lose the same share, so
   their balance holds.

CMFB1 margin with the larger loads
   Four times the load gate area dropped the margin to 53 to 55 degrees in that trial.
   1.8 pF Miller capacitors brought it back above 55 degrees at every corner (64 to
   73 degrees in the trial run).

v1 running away at wake-up
   At enable v1 sits below vcm1, so CMFB1 holds the loads off while the tails come up; v1
   then overshot to 1.4 V and fell back at 0.3 V/µs while CMFB1 lifted 10 pF of load gates,
   and the second integrator, whose inputs sit on v1, turned off. A fixed 1 µA into a diode
   at the CMFB1 output now carries most of the load current, so CMFB1 only trims. In the
   first release's ``startup`` runs v1 then peaked at 0.53 to 0.63 V and settled within
   5.4 µs.

First integrator DC gain
   ``loop_ac`` showed 33 to 37 dB against the 50 dB row, because the NMOS loads and the
   DAC sink set the conductance on v1. The loads and the feed-forward diode became
   self-cascodes with an LVT upper device, and the DAC sink got a shared LVT cascode on
   nb_dac, which meets the row at tt and ss_cold but not at ff_hot. Three attempts
   were made. With a W=24 lower load pair the extra gate capacitance on cmi1 let v1 overshoot
   to 1.08 V at wake-up (startup 10.2 µs at ss_cold); with W=18 and a two-finger diode the
   diode's narrower fingers shifted the mirror ratio by 3 % and v1 sat 8 mV low; a
   single-finger diode fixed that. At ff_hot the rest of the conductance (mostly the TCC near
   full scale) still holds the gain at 43 dB, and near the bottom of the v1 window the LVT
   upper devices leave saturation, so the row stays open.

Auxiliary cascode short of drain room at ff_hot
   The crossed cell's cascodes (pfet_01v8_lvt W=15 L=0.7 nf=6) kept 0.125 V at a v1 of
   0.465 V at ff_hot, against 0.13 V. At W/L = 21 and L=0.7 their gate-source voltage was
   too small for a fully switched side. W=25 L=1 nf=10 splits the room between pair and
   cascode. The auxiliary cascodes then keep 0.143 V at ff_hot (0.140 V for the main ones)
   and the auxiliary pair 0.139 V at ss_cold, and the gain at tt rose by about 0.3 dB. On the same window deck (cascode at ff_hot, auxiliary
   pair at ss_cold, ``loop_ac`` gain at tt), the trials W=12.5 L=0.7 gave 0.132 V, 0.146 V
   and 51.38 dB, and W=20 L=1 gave 0.152 V, 0.130 V and 51.66 dB.

First integrator layout
-----------------------

Missing via cuts
   Minimum-size vias (0.26 µm) placed on 5 nm centres got no cut in Magic's GDS output,
   which left one load unit open in LVS. Every contact is now drawn 0.06 µm larger.

Short between dxa and dxb
   Their tracks were 0.4 µm apart, and a via pad on one touched the other. Tracks are now
   on a 0.6 µm pitch.

Shared guard rings
   Between rows of different unit sizes the overlapping rings had misaligned contacts
   (licon.2, ct.2, ct.1_b), and one resistor's tap sat within 0.525 µm of the other
   (rpm.3). Rows are now 1 µm apart, and each ring is tied to its supply on its own.

Metal notches
   Metal1 notched on the ring rails, and metal2 notched between nearby vias of one net.
   The rails were widened, and each line that crosses the rows is placed exactly on a via
   column.

Pair centroid
   A plain ABBA order with the auxiliary block in the middle left the A and B centroids
   8.8 µm apart. ABABB | AABAB is still mirror-symmetric and brings them within 0.7 µm
   (0.22 µm for the cascodes).

Resistor strips
   Splitting RDEG and RAUX into strips adds the end-contact resistance of each strip
   (+1.0 % and +1.4 %), so the extracted Gm1 is 0.8 % below the schematic's (5.804 against
   5.847 µS at tt). The schematic with the same split gives 5.804 µS, so the split accounts
   for the whole difference.

Second integrator and quantizer
-------------------------------

Integrator2 DC gain
   Plain long NMOS loads gave 17 to 23 MΩ at 0.25 V, about 40 dB. Self-cascoded loads
   with an LVT upper device, and then a self-cascoded input pair, raised it above 50 dB at
   every corner.

CMFB2 margin
   The load gates put so much capacitance on cmi2 that the margin was 8 degrees. Part of C2
   now goes from each R2/C2 junction to vss, behind R2, which gives the loop a pole-zero
   pair and a margin well above 55 degrees without adding a differential pole.

CMFB2 sensing range
   The weakly inverted CMFB2 inputs let a 110 mV v2 difference move the common mode by
   11 mV; 430 kΩ of source degeneration per input brings that to 4 mV.

Overload wind-up of the second integrator
   With +400 mV for 32 clocks and range high, Gm2 charged C2 until v2 reached 1.25 V
   differential (v2p 1.36 V, v2n 0.11 V at ss_cold), while v1 reached only 0.38 V. After
   the release v2 took 25 clocks to come back through zero, the DAC meanwhile drove v1 to
   -0.61 V, and the loop rang with a period of about 50 clocks into the averaging window
   (``overload`` -0.0117 at ss_cold). An anti-parallel pair of diode-connected nfet_01v8
   W=1 L=1 across v2p and v2n now stops v2 at 0.6 to 0.7 V. A first try at W=2 L=0.5
   cost 0.31 dB of int2 gain at ff_hot; W=1 L=1 costs 0.07 dB and leaks about 6 pA within
   the normal swing. A clamp on v1 was not used, because one with negligible leakage at
   ff_hot would act only above 0.6 V at ss_cold, beyond the 0.38 V wind-up.

Quantizer leakage
   In preset the quantizer leaked 199 nA at ff_hot through L=0.15 PMOS drivers. Every
   PMOS is now L ≥ 0.5 and the tail L=1 (0.2 nA in that run), and the worst decision delay
   in the first release's scratch runs stayed at 12 ns.

Sequencer
---------

Unwanted kit cells
   abc picked low-power isolation and zero-drive cells; they are excluded in synthesis.

Constant pin reported open
   Yosys's JSON gives directions only for connected pins, so the tie cell's unused output
   looked open. The netlist writer takes directions from the cell's black box.

Bias and DAC
------------

DAC line current through the filter resistor
   The unit PMOS of the DAC line drained into the filtered output instead of the diode,
   so 0.5 µA ran through the filter resistor and the DAC sank 3.6 to 4.8 µA. The PMOS now
   feeds the diode side.

DAC chain noise near half the clock rate
   The stream moves the DAC chain's noise near fs/2 into the band. Unfiltered, the first
   release's chain gave 11.4 µV at the input at tt. A 150 kΩ and 3 pF low-pass between the
   diode and the sink gate brought the whole chain to 9.9 µV, of which the sink itself was
   7.1 µV. In the second release the sink gates take the place of the 3 pF capacitor.

Boost overshoot on the DAC line
   In an early cut the tail line was boosted to three times its current, and an extra
   boost mirror into the DAC diode drove it 0.3 V above its final value, which the filter
   then took 8 µs to remove. The filter is now bypassed while boost is high. The tail line
   is no longer boosted, and the DAC line takes its boost from a single unit on pb_cmfb.

Range input and DAC level noise
-------------------------------

Reference switch
   The degenerated reference diode sits 0.15 V higher, and the W=2 L=0.5 enable switch
   could no longer pass 1 µA at ss_cold. The iref node rose to 4.3 V and every line lost
   current. An LVT switch of the same size in parallel fixed it.

Range unit switch in the source
   With the switch between the fifth DAC unit and its resistor, the node between them
   floated while range was low, and its slow charge held nb_dac back by 4.6 µs at tt. The
   switch moved to the unit's drain.

Degeneration under the old overdrive
   Degeneration added under the first release's 0.2 V of overdrive left the DAC cascode
   0.04 V. The sink then conducted 37 nS, and the first integrator's gain fell to 45.5 dB.
   The units were widened, so that overdrive and degeneration together fit where the old
   overdrive alone did.

Start-up with the larger DAC gates
   A boost of 1.5 units brought the DAC current up before the TCC tails. v1 stayed below
   vcm1, CMFB1 held the loads off, and v1 then overshot to about 1.2 V, so ``startup`` took
   10.5 to 13.7 µs at ss_cold in those trials. The boost stays one unit, and the DAC diode
   current was doubled so that the line settles faster.

``loop_ac`` guard with range high
   With range high the static DAC needs 313 mV (tt) and 335 mV (ss_cold) of input to
   balance, past the bench's 300 mV guard. The guard is 375 mV for the range-high run only,
   so that figure describes the TCC slightly past its flat range, a point the modulator
   never holds.

Simulation and benches
----------------------

Flip-flops missing clock edges
   At ngspice's default tolerances and trapezoidal integration, the kit flip-flops missed
   clock edges at ss_cold and ff_hot (bias_en came 13 clocks late). Gear integration fixes
   it, and device bypass halves the run time of the idle logic. Both are set in the
   whole-modulator fixture.

Count depending on the step limit
   With Gear and bypass alone, the ``dc`` deck at ff_hot with a 20 ns step limit never left
   reset (the count stopped at 4), and a 10 ns limit without bypass counted one clock early.
   The kit cells' SPICE gives their transistors no junction areas, so the floating keeper
   nodes inside each ``dfrtp_1`` hold almost no charge; ngspice crossed a clock edge in
   steps of about 0.2 ns and overstated the charge they share onto the master node (1.21 V
   against 61 mV with fine steps). A tighter truncation-error test (``trtol=1``) keeps the
   steps across an edge at tens of picoseconds, and the count is right at every corner and
   at step limits from 2 to 100 ns. The options and what each tried set gave are in the
   sequencer note.

Run time
   The sequencer alone needs about 2 s per simulated µs with a 10 ns step limit. The
   whole-circuit run times with the final options are in the README's bench table.

Quantizer decisions at the default tolerance
   Decisions within a few millivolts of the trip point flipped erratically over a 3 mV band,
   and the nominal cell showed 4.3 mV of false hysteresis. The ``quantizer`` bench finds its
   trip points at ``reltol=1e-4``, which agrees with ``1e-5`` within 1 mV, and times its
   decisions at ``1e-6`` (see Retiming register below).

Window figures not reproducible
   A window deck run outside signoff, without its ``.spiceinit`` (``ngbehavior=hsa``), gave
   0.149 V where the first-integrator note gave 0.125 V. With that ``.spiceinit`` the deck
   reproduces the note. The window figures in the block notes are taken with the corner
   headers and ``.spiceinit`` of ``signoff sim``.

Mismatch draws moved by the fixture
   Nesting the cells in fixture subcircuits changed the order of the mismatch draws, and
   the offset sigma moved from 1.61 to 1.88 mV with no change to the design. The shared
   fixture keeps bias, integrator and DAC in their original order.

String comparison in the control language
   ``if $level = high`` compares vectors, not strings, in ngspice's control language. The
   benches use numeric levels.

CI over its time
   The first run of ``.ci/run`` with integrator1 extracted took about 40 minutes. The
   extracted cell holds every finger as its own device (346 devices against 55), so each
   ``gm1`` sweep took three to four times as long, and the thirty mismatch samples, each
   sweeping range low and high, came to about two hours of CPU. signoff also started the
   long whole-circuit rows last, because it follows the order of the rows. The mismatch
   row now has its own range-low deck at 4 mV steps of v_id (two samples read 0.2034 and
   0.1087 % against 0.2121 and 0.1093 % at 2 mV), the ``full_scale`` and ``overload`` rows come first
   among the project rows, and the two configurations run side by side.

A full operating point at every sweep point
   In HSPICE compatibility mode (``ngbehavior=hsa``, which the sign-off's ``.spiceinit`` sets
   and the kit needs) ngspice solves a full operating point, with gmin stepping, at every
   point of a DC sweep instead of starting from the previous point. The ``gm1`` sweeps took
   about 0.4 s a point against 0.02 s without that mode, and every ``gm1`` run in CI, the
   parameter runs of ``sndr`` and ``model_dc`` among them, paid it. No option tried
   (itl1, itl2, gmin, gminsteps, srcsteps, abstol) shortened it. ``gm1`` now sweeps v_id in
   4 mV steps, as the mismatch deck does. Read from every other point of 2 mV sweeps
   (tt from ``signoff sim`` at 9bf8694, ss_cold and ff_hot from the integrator1
   configuration of the CI run of a567926), gm_dev_pct moves from 0.0586 to 0.0587 % at tt,
   0.1898 to 0.1823 % at ss_cold and 0.2127 to 0.2128 % at ff_hot.

Real-number model
-----------------

64-bit integers lost in Icarus
   ``$itor`` keeps only 32 bits of a 64-bit value in Icarus, so the model's uniform samples
   came out wrong, Box-Muller gave NaN and the stream stuck at 0. The generator converts
   with a ``real'()`` cast.

Short lines in ``$sscanf``
   Verilator's ``$sscanf`` returns -1 when a line ends before every conversion is filled,
   and Icarus returns the partial count. The parameter reader appends a " ;" sentinel to
   every line, so both simulators count the same fields.

Icarus too slow for a spectrum
   Icarus took about 38 µs a step (automatic tasks and real arithmetic), about 40 s for a
   65,536-clock record without noise. The hot tasks are static and the noise is skipped when
   every density is zero, but ``sndr`` and ``model_dc`` run the model in Verilator, which
   takes under 2 s. The tests run both and compare their streams for a DC input bit for bit.

A wire across C2 in xschem
   A wire drawn across C2 joined only the C2A half, because xschem does not merge nets
   that carry different labels. The planted fault renames the four zero_n labels to zero_p,
   which joins both plates as a wire would.

``loop_ac`` stopped on a proportional stage
   With C2 shorted the deck found no zero of v2/v1 and quit, so the fault would have shown as
   a crash. It now reports the stage as proportional (see the loop note).

Range-high full scale past the table
   A log line of the extraction looked for the input that balances the range-high DAC
   current, which needs about 315 mV at tt, beyond the ±260 mV gm table, and stopped the
   run. The line now logs the untrimmed gain instead.

Start-up race in the model
   The model's start-up code could set the range back to low after the testbench had set
   it high, and the step loop could start before the parameters were read. The range is
   read at start, the loop starts after the parameters load, and an unknown rst or bias_en
   is taken as reset.

Sequencer verification
----------------------

Reset test blind to the clock gate
   The first reset test drove en low with the clock low, so the kit clock gate's latch
   settled before any sample and a netlist without the cmp_clk AND passed. The test now
   powers up three copies, with the clock low, high and running.

Figures from a stale image
   Icarus aborted on a comparison of string parameters and the image of an earlier compile
   ran anyway. The runner deletes the image before compiling and checks the exit status,
   and the parameters are integers.

Wake-up windows with a stopped clock
   The bench timed the wake-up windows from en, which is wrong when en rises while the
   clock is stopped. They are timed from the clock's restart.

Port buffer on cmp_clk
   The flow put a ``clkdlybuf4s15_1`` on cmp_clk into 0.1 pF, a 2.0 ns slew against the
   1.5 ns limit and a capacitance violation. The RTL already drives every output through a
   kit buffer or the clock AND, so the flow runs with ``DONT_BUFFER_PORTS``.


Start-up and C2 units
---------------------

Start-up figure in steps of the step limit
   The ``startup`` bench reported the last stored sample outside its 2 mV band, so the
   figure moved in steps of up to its 20 ns step limit with no physical cause (the overload
   clamp once moved it by 20 ns). The bench now interpolates each line's crossing of the
   band. At ss_cold with range high, step limits of 10, 20 and 40 ns gave 8.168, 8.174 and
   8.245 µs.

v1 overshoot at ss_cold after boost
   With range high at ss_cold the v2 common mode settled last, at 9.98 µs. When boost ended,
   the load-gate line cm1 stood at 0.43 V against its final 0.739 V, about 4 pC short of the
   7.7 pC it needs. The TCC tails then outran the loads and the DAC, v1 rose to 1.01 V,
   starved the second integrator's pair, and recovered at about 0.12 V/µs as CMFB1 moved its
   Miller capacitors. An extra pb_cmfb unit (MP6B, W=2 L=8) now drives cmo1 through a switch
   while boost is high and adds about 1.8 pC. ``startup_high`` at ss_cold fell to 8.17 µs.
   Boosting pb_cmfb four or five times instead overshot nb_dac and cm2 at tt (v2 fell to
   0.10 V for 5 µs), and two MP6B units overshot v2 at ss_cold (8.5 µs). Boosting the tail
   line as well was not taken, because it brings back the overshoot of the tail line that
   the bias note describes.

C2 halves above the MIM generator's size
   Each half of C2 was one 32 × 32 µm MIM capacitor, which the kit's generator clamps to
   30 × 30 µm with only a warning, so LVS would fail once the cell is drawn. Each half is
   now two 30 × 17.07 µm units in the order A B B A. R2·C2 rose by 0.15 to 0.60 % from the
   extra edges, and the gains and the CMFB2 margin did not move. The planted
   ``integrator2_c2_short`` fault was rewritten for the new labels and still fails ``sndr``
   (56.4 dB at tt).

Retiming register
-----------------

Timing runs at reltol 1e-4
   With the timing transients of the ``quantizer`` bench at ``reltol=1e-4``, the retiming
   edge moved by up to 70 ps from run to run, which showed as a 0.09 ns spread with no
   physical cause, and the SR latch resolved 0.1 mV about 0.5 ns early at ss_cold. The timing
   runs now use ``reltol=1e-6``, set after each ``reset`` because ``reset`` restores the
   deck's options (the first try set it once before the loop and did nothing). The
   trip-point bisection stays at 1e-4, and its trip points agree with 1e-6 to within 2 µV.
   The first table of the reworked bench, on the SR-latch quantizer, was taken at 1e-4: it
   gave 17.33 ns at 0.1 mV at ss_cold where 1e-6 gives 17.75 ns, so the model's record of
   that quantizer's loss is slightly optimistic.

Retiming edge twice as late as planned
   An L=2, W=0.42 inverter after the RC delay switched only when the RC node reached about
   0.45 V at ss_cold, so the retiming edge came 45.6 ns after cmp_clk. An L=1 inverter with a
   W=1 PMOS, and the delay resistor cut from 360 to 200 µm, put it at 22.8 ns.

Slow register
   A register with the comparator's own sizes took 5.2 ns from its edge to the last DAC gate
   at ss_cold. A W=2 L=0.5 tail and W=2 PMOS in its NOR latch brought that to 3.9 ns.

DAC pulse bench
---------------

No overlap from one delay gate
   One ``dlygate4sd1_1`` left dp and dn crossing mid-supply within 10 ps of each other, so
   the bench did not drive the switches as the quantizer does (the rising line leads). Two
   ``dlygate4sd3_1`` in series give 0.64 ns of overlap, against about 0.7 ns in the
   ``quantizer`` bench.

Charge integrals between time points
   ``meas INTEG`` does not interpolate the ends of its window between time points 5 ns apart
   and was off by up to 100 ppm of I_dac·T, and ``meas FIND`` on a running integral by up to
   20 ppm. The bench now ``linearize``\ s the current onto a grid of 4,096 points per clock
   and checks the grid before it integrates.

Six digits in a ``$&`` expansion
   A transient step written as ``$&`` kept only six digits, the grid drifted by 5 ps, and the
   symmetric circuit showed −7 ppm of false even charge. The step is written out in the deck.

Row bound from a scattered loss
   The first derivation of the ``dac_pulse`` bound interpolated the SNDR loss between runs,
   which scatter by 0.1 to 0.6 dB, and gave +19.7 and −43.5 ppm with no trend. The bound now
   comes from a square-law fit of the added error power over 200 to 800 ppm and eight seeds.

Tone runs
---------

Whole-circuit decks slower on this machine
   The plan expected each 4,096-clock tone run to take a few hours on one core. On the
   machine of this release the ``dc`` deck cut to 80 µs took 565 s of CPU at tt (the CI run of
   eb1792c took 459 s for the whole 175 µs deck), and the time per simulated microsecond grew
   from about 5 s in the first 40 µs to about 9 s after valid, so a 4,096-clock record needs
   about 8 to 10 hours a corner. The tone deck now drives the analog core with the
   sequencer's outputs as sources (below), and on this release's machine a 4,096-clock
   record took 1.2 h at ``reltol`` 1e-4 and 2.4 h at 1e-5 with up to nine runs on eight
   cores.

Whole-circuit runs past the sign-off's time-out
   On the machine of this release every whole-circuit deck took longer than signoff's
   default 30 minutes a run when the configurations ran side by side beside the tone runs,
   and the first clean-clone run of ``.ci/run`` stopped ``dc`` and ``wakeup`` at every corner
   and ``active`` at tt at that limit. The whole-circuit benches and ``model_dc`` now have
   90 minutes a run.

Spectra at the simulator's default tolerance
   Every transistor spectrum before the close of the fourth release, the 1,024-clock
   diagnostic record among them, ran at ngspice's default ``reltol`` of 1e-3. At that
   tolerance the Newton error on the integrating nodes is a relative error of the same order
   as the distortion being measured, so the records carried a third harmonic of the
   simulator's own (−71.9 dBc at ss_cold, −92.5 dBc on the same record at 1e-4). The tone
   records now run at a tolerance that a run a decade tighter in ``reltol``, ``vntol`` and
   ``abstol`` checks (``make tone-sweep``, model note), and no figure taken at 1e-3 enters
   the model.

Tone records longer than a session
   With the sequencer's kit cells a 4,096-clock record took hours a corner, more than half
   of it in cells that only clock cmp_clk once valid is up. The tone deck now drives the
   analog core with the sequencer's outputs as sources whose edges repeat those of a short
   kit-cell run at the same corner and options (``benches/sequencer_sources.spice``), and
   ``make tone-equivalence`` shows that both decks make the same decisions.

Transition charge measured at v1 = 0 only
   The ``dac_pulse`` bench holds v1p and v1n together, so the model took the DAC's transition
   charge as a constant. In the loop the tail node of the DAC switches jumps by v1 at every
   transition, and the charge it moves grows with v1 by 33,900 ppm of I_dac·T per 100 mV at
   ff_hot (16,100 at tt, 7,500 at ss_cold), because the LVT cascode below the switches
   sits at its knee at the ff_hot common mode. The product of that charge with the transition
   density puts H2 and H3 of the tone into the band, and the transistor records at ff_hot
   lay 6 dB under the model without it. The ``dac_v1`` bench measures the charge at ±50 and
   ±100 mV of v1 in both ranges, and the model takes it at each transition (model note). A
   DAC with more headroom under its switches would shrink the term at its source. That is a
   circuit change for the release that draws the DAC. Until then the term costs the stretch
   row ``sndr_stretch`` at ff_hot, which the open list holds as ``stretch_sndr``.

Tolerance sweep on single records
   The sweep judged each ``reltol`` step by one record against one record a decade tighter.
   The loop is chaotic, so two runs at different tolerances part after about a hundred
   decisions and are two draws of the same spectrum, and the figures of a 2,048-clock record
   scatter by as much between draws as between steps (3.2 dB of SNDR between two draws at
   1e-5 at ss_cold). No step from 1e-4 to 1e-6 passed the pairwise check at both corners, so
   the spectrum stays unconverged on the open list. A check that can separate the two needs
   several draws at each step, compared as means, which did not fit this release's runs.

