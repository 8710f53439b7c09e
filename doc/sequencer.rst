Wake-up sequencer
=================

The sequencer brings the modulator out of power-down in a fixed order and tells you when the stream can be used. It is written in SystemVerilog (``rtl/sequencer.sv``), synthesised by Yosys to sky130_fd_sc_hd cells, and turned into a SPICE subcircuit of kit cells so that every whole-circuit bench simulates it at transistor level.

Operation
---------

While ``en`` is low, every flip-flop is held in reset: ``bias_en``, ``boost``, ``cmp_clk`` and ``valid`` are low and ``rst`` is high. The reset is asynchronous, so the outputs follow ``en`` within 2 ns whether the clock is running, high or stopped.

When ``en`` rises, two flip-flops synchronise it to ``clk``. The second one drives ``bias_en``, and ``boost`` is high for the first two clocks of ``bias_en`` so that the large bias lines charge quickly. A counter then counts clocks and stops at 16. At count 8 ``rst`` falls, and from the next rising edge ``cmp_clk`` runs. At count 16 ``valid`` rises and stays high until ``en`` falls.

``cmp_clk`` is ``clk`` gated by the kit clock gate (``sky130_fd_sc_hd__dlclkp_1``, enabled once ``rst`` is low) and then ANDed with ``bias_en``. The kit gate holds its output high while ``clk`` is high and its latch is unknown at power-up, so the AND is what forces ``cmp_clk`` low as soon as ``en`` falls.

``en`` must be low while the supplies ramp, because the flip-flops have no power-on reset of their own.

Ports
-----

The subcircuit's ports are in this order.

======== ========= =====================================================
port     direction function
======== ========= =====================================================
vccd     supply    logic supply, 1.62 to 1.98 V
vss      supply    ground
clk      input     1.024 MHz conversion clock
en       input     high converts, low powers down (asynchronous)
bias_en  output    enables the bias and both integrators
rst      output    high shorts the integrators and presets the quantiser
boost    output    high for 2 clocks after ``bias_en`` rises
cmp_clk  output    quantiser clock
valid    output    high once the stream can be used
======== ========= =====================================================

Every output leaves through a ``buf_2`` (``cmp_clk`` through an ``and2_2``), so the analog loads do not slow the internal state.

Timing
------

The table gives the times after ``en`` rises, in clocks of ``clk`` and as simulated at tt. The synchroniser takes one to two clocks, depending on where ``en`` rises in the clock period, so ``valid`` comes at most 18 clocks (17.6 µs) after ``en``.

=========================== ========= ======================= =======================
event                       clocks    en 0.13 µs before       en 0.5 ns after
                                      a rising edge           a rising edge
=========================== ========= ======================= =======================
``bias_en``, ``boost`` rise 1 to 2    1.11 µs                 1.95 µs
``boost`` falls             3 to 4    3.06 µs                 3.91 µs
``rst`` falls               9 to 10   8.92 µs                 9.77 µs
first ``cmp_clk`` edge      10 to 11  9.90 µs                 10.74 µs
``valid`` rises             17 to 18  16.73 µs                17.58 µs
=========================== ========= ======================= =======================

When ``en`` falls, ``bias_en``, ``valid`` and ``cmp_clk`` fall and ``rst`` rises within 1 ns at tt and 2 ns at ss_cold, with the clock low, with it high and with it stopped high.

Building
--------

Run ``make build/sequencer/sequencer.spice`` from the repository root. The rule runs ``rtl/synth.tcl`` in Yosys with the typical Liberty file, then ``tools/netlist_cells.py``, which writes the subcircuit with every kit cell's pins in the order of the kit's own ``.subckt`` line (``VGND`` and ``VNB`` on ``vss``, ``VPB`` and ``VPWR`` on ``vccd``). Low-power, probe and zero-drive cells are kept out of the mapping.

Note that Yosys's ``abc`` hangs when ``TERM`` is unset or ``dumb`` or when ``TMPDIR`` is a long path, so the rule sets both.

The first cut has 33 cells (423 transistors): 8 ``dfrtp_1``, one ``dfstp_1``, the clock gate, the output drivers, a tie cell and 17 gates.

Simulation
----------

The sequence and the reset were checked at tt, ss_cold and ff_hot with the sequencer alone, its outputs loaded by 20 to 100 fF. The times in the table above hold at all three corners within 1 ns. The current drawn from ``vccd`` is given below.

=========== ========================== ===================
corner      ``en`` low, clock running  ``valid`` high
=========== ========================== ===================
tt          0.10 µA                    0.23 µA
ss_cold     0.09 µA                    0.18 µA
ff_hot      0.24 µA                    0.36 µA
=========== ========================== ===================

Transient options
~~~~~~~~~~~~~~~~~

Every deck that holds the sequencer's kit cells includes ``benches/transient_options.spice``, which sets ``method=gear bypass=1 trtol=1``. Do not run these cells at ngspice's default truncation-error test (``trtol=7``). At ff_hot the count then depends on the step limit.

The cause is in the flip-flops. The kit's SPICE gives its transistors no junction areas, so the floating nodes in the keeper stacks of each ``dfrtp_1`` hold almost no charge. Gate coupling lifts such a node above the rail while it floats, and at the next clock edge the keeper transistor shares it onto the master node. With the default test, ngspice crosses a clock edge in steps of about 0.2 ns, overstates that charge sharing and can flip the master latch. In the failing run below (count_0 at ff_hot, 20 ns limit) the master node rose to 1.21 V at the rising edge and the flop lost its count. With ``trtol=1`` the steps across the edge fall to 10 to 30 ps, and the same node moved by 61 mV. Which edges fail depends on where the steps land, so the failure moves with the step limit.

The table gives the clocks from ``en`` to ``rst`` falling and to ``valid`` rising for the sequencer alone at ff_hot, driven straight from a 1 ns-edge source with 5 to 20 fF loads (scratch decks, commit 09c916f). The RTL counts 10 and 18.

================================= ============ ============== ============ ============
options                           50 ns limit  20 ns limit    10 ns limit  5 ns limit
================================= ============ ============== ============ ============
gear, bypass (first release)      10, 18       never leaves   10, 18       not run
                                               reset (count
                                               stops at 4)
gear, no bypass                   10, 18       7, 15          10, 18       10, 18
gear, bypass, reltol 1e-4         10, 18       10, 18         10, 18       10, 18
gear, no bypass, reltol 1e-4      10, 18       10, 18         10, 18       10, 18
trapezoidal, reltol 1e-4          10, 18       10, 18         10, 18       10, 18
gear, no bypass, trtol 1          10, 18       10, 18         10, 18       10, 18
gear, bypass, trtol 1 (chosen)    10, 18       10, 18         10, 18       10, 18
================================= ============ ============== ============ ============

The chosen options also gave 10 and 18 at step limits of 100, 30, 15, 7 and 2 ns at ff_hot and ss_cold, and at 50, 20, 10 and 5 ns at tt, ss_cold and ff_hot with ``en`` at two phases. The ``sequencer_count`` bench drives the clock and ``en`` through kit buffers, which give sharper edges. With the first release's options it counted 5 and 10 at 50 ns, 8 and 11 at 20 ns and 4 and 7 at 10 ns at ff_hot. With the chosen options it counts 10 and 18 at every limit and corner.

``reltol=1e-4`` fixes the count as well, but it tightens every analog node too. An earlier run of ``dc`` with bypass off and ``reltol=1e-4`` took 742 s against 232 s with the first release's options at tt. ``trtol=1`` costs little, because the analog nodes move slowly between clock edges. Running the synthesised netlist in ngspice's ``d_cosim`` (Icarus) was not tried, because the chosen options gave the right count at every corner and limit within the time allowed.

Whole-circuit run times
~~~~~~~~~~~~~~~~~~~~~~~

Each whole-circuit deck must finish within 10 minutes at one corner on one ngspice thread. The table gives the times with the chosen options at ss_cold, the slowest corner, with ``signoff sim signoff/decant.toml BENCH --corner ss_cold`` on this machine with one other simulation beside it.

============== ================ ======== =========================
deck           simulated        time     figure at ss_cold
============== ================ ======== =========================
``dc``         175 µs           289 s    mean_p50 0.4702
``wakeup``     155 µs           303 s    valid_clocks 18
``active``     90 µs            137 s    idd_ua 13.71
``powerdown``  30 µs            28 s     ipd_na 0.147
``full_scale`` 175 µs           239 s    mean_fs 0.9360
``overload``   238 µs           344 s    mean_recovered 0.0122
============== ================ ======== =========================

``dc`` and ``wakeup`` ran at commit 09c916f, the others at commit 9e516a1, which changed
only the fixture's input source. With the same options at ff_hot and a 20 ns step limit
instead of 50 ns (a scratch copy of ``dc``), valid rose 18 clocks after ``en`` and the mean
was 0.5356 (0.5342 at 50 ns in the results table of commit 6db1e38), in 332 s.

Most of the time goes into evaluating the sequencer's 423 transistors at every step of the analog clock. Gating the clock of its flip-flops once ``valid`` is high was tried in the first release and saved nothing.

Verification
~~~~~~~~~~~~

Two benches hold the count. ``sequencer_count`` simulates the synthesised sequencer alone at every corner and at step limits of 50, 20 and 10 ns, with the clock and ``en`` each driven through a kit ``buf_2`` and every output loaded by the gates it drives in the modulator. It prints ``rst_clocks_50``, ``valid_clocks_50`` and the same for 20 and 10 ns, counting the first rising edge after ``en`` as clock 1. ``wakeup`` prints ``valid_clocks`` for the whole modulator.

Their rows in ``signoff/decant.toml`` require exactly the RTL's count. ``tests/test_sequencer_count.py`` simulates ``rtl/sequencer.sv`` in Icarus with the kit's Verilog models, at the ``en`` time that each deck sets, and fails if a row allows anything else. Run it with ``.venv/bin/python -m pytest tests/test_sequencer_count.py``.

Logic verification
------------------

Three command benches in ``signoff/decant.toml`` hold the logic. None of them depends on an analog corner, so each runs once and its rows are judged at tt.

============= ============================================ ============================================ ================================
bench         runs                                         prints                                       rows
============= ============================================ ============================================ ================================
``seq_bench`` the RTL around the real-number model, Icarus ``failures``                                 ``logic_bench``
``seq_reset`` the synthesised netlist, Icarus              ``samples``, ``unknown_outputs``             ``logic_reset``
``seq_flow``  the stock OpenROAD flow on sky130hd          ``route_violations``, ``setup_slack_ns``,    ``flow_routing``, ``flow_setup``,
                                                           ``hold_slack_ns``                            ``flow_hold``
============= ============================================ ============================================ ================================

Each can also be run on its own with ``make seq-bench``, ``make seq-reset`` or ``make seq-flow``, which work under ``build/seq/``. The two Icarus benches are run by ``tools/seq_sim.py``, which exits non-zero when a tool, a source file or a printed figure is missing, when ``iverilog`` or ``vvp`` fails, or when the simulation prints an error line.

Self-checking bench
~~~~~~~~~~~~~~~~~~~

``benches/seq_bench.sv`` connects ``rtl/sequencer.sv`` to ``model/decant_model.sv`` as ``spice/decant.spice`` connects the transistors: the sequencer drives the model's ``bias_en``, ``rst`` and ``cmp_clk``, and the model returns ``dout``. The runner first writes an ideal parameter set with ``tools/model_params.py ideal`` and passes it to the model as ``+params=``. The kit cells in the RTL are simulated with the kit's functional models (``-DFUNCTIONAL -DUNIT_DELAY=#1``), so every cell adds 1 ns.

The bench keeps its own reference. It counts the rising edges of ``clk`` since ``en`` last rose, and expects each output from the RTL's structure: two synchroniser flops, then a count that releases ``rst`` at 8 and raises ``valid`` at 16, and a clock gate whose latch opens while ``clk`` is low, so that the first ``cmp_clk`` pulse comes one clock after ``rst`` falls. Edge 1 is the first rising edge after ``en``.

=========================== ============ ===========================
event                       edge         clocks after ``en``
=========================== ============ ===========================
``bias_en``, ``boost`` rise 2            1 to 2
``boost`` falls             4            3 to 4
``rst`` falls               10           9 to 10
first ``cmp_clk`` edge      11           10 to 11
``valid`` rises             18           17 to 18
=========================== ============ ===========================

Four kinds of check run through every group, and each failure is printed with its time:

* 3 ns after every change of ``clk`` or ``en`` (longer than the one-unit chain of any output), all five outputs must equal the reference.
* An output may move only within those 3 ns of a change of ``clk`` or ``en``.
* When ``en`` falls, every event of that wake-up must have come at its edge and within its window, and no event whose edge was not reached may have come at all.
* One unit delay (1 ns) after ``en`` falls, ``bias_en``, ``boost``, ``cmp_clk`` and ``valid`` must be low and ``rst`` high.

The groups are run in this order.

============================== ==================================================================================
group                          stimulus
============================== ==================================================================================
power-down at start            ``en`` low for 2.3 clocks with the clock running
wake-up order and counts       ``en`` rising 0.5, 6.4, 23.4, 117, 300, 486, 491, 700, 846.5 and 975 ns after a rising
                               edge, held to 20 clocks and then dropped
en falling at random times     200 wake-ups from a fixed seed (1024), ``en`` high for 0 to 30 clocks (77 of them
                               past ``valid``) and low for 2 ns to 3 clocks between them
en high for less than a clock  40 pulses of 2 to 970 ns, after which a full wake-up must count from the start
en low for less than a clock   30 drops of 2 to 970 ns at random points of a wake-up, each rise starting it again
clock stopped                  ``clk`` stopped high and stopped low after 1, 3, 9, 11, 14 and 20 clocks, ``en``
                               dropped 5 µs later, outputs checked 5 µs after that and again with the clock
                               restarted, and ``en`` raised while the clock is stopped high and low
zero-input mean after valid    ``vin`` = 0 with range low and high: the sinc² mean of ``dout`` at the 127 falling
                               edges of ``clk`` from ``valid`` (weights as ``tools/stream.py``) must lie within ±0.01
============================== ==================================================================================

Every change of ``en`` is placed at least 2 ns from any edge of ``clk``, so the bench never races ``en`` against an edge, and every ``en`` pulse is longer than one unit delay. The runner fails when a group reports no checks.

Reset test
~~~~~~~~~~

``benches/seq_reset.sv`` simulates ``build/sequencer/sequencer.v``, the netlist that ``make sequencer`` writes, with the kit's timing models, whose flops carry their power pins and notifiers. It is compiled without ``-gspecify``, because Icarus cannot elaborate the kit library with specify blocks enabled (the ``lpflow_bleeder_1`` model names ``VPWR``, which it does not have as a port), and every path delay in those blocks is zero. Icarus does not run timing checks in either case.

Three copies of the netlist power up with their inputs and every flop unknown for 10 ns. ``en`` is then driven low with ``clk`` low in the first, high in the second and running in the third, which is what leaves the clock gate's latch unknown for a while in the second and third. Each copy then holds ``en`` low with the clock low, high, running, stopped high and stopped low, wakes up once (``valid`` must rise, or the run fails), and drops ``en`` with the clock running and with it stopped high. The outputs are sampled every 25 ns while the clock is held and four times a clock while it runs, and every X or Z on an output counts. A scratch copy of the netlist with the ``cmp_clk`` AND's second input tied high gave 43 unknown outputs, all on ``cmp_clk`` while ``clk`` was high before its first falling edge.

Flow
~~~~

``flow/seq_flow.sh`` runs ``make -f $FLOW_HOME/Makefile ... finish`` with ``flow/config.mk`` and ``flow/constraint.sdc``, and keeps every file of the flow under ``$SIGNOFF_DIR/orfs`` (``WORK_HOME``). It echoes each stage as it starts, and ``tools/seq_flow.py`` then reads the figures.

================== ==================================================================================
setting            value
================== ==================================================================================
design             ``rtl/sequencer.sv`` through the flow's own Yosys run with the slang front end
corners            slow ``ss_n40C_1v60`` and fast ``ff_n40C_1v95``, from the kit's Liberty folder
floorplan          die 70 × 70 µm, core 50 × 50 µm, placement density 0.5
margins            ``HOLD_SLACK_MARGIN`` and ``SETUP_SLACK_MARGIN`` 0.1 ns
port buffers       none (``DONT_BUFFER_PORTS``), because the RTL already buffers every output
threads            ``NUM_CORES`` 2
================== ==================================================================================

The cold views bound the −20 °C end of the range. The slow one is at the lowest supply, and the fast one is the fastest view the kit has, which is what hold needs.

=================================== ============================================================================
constraint                          reason
=================================== ============================================================================
clock ``clk``, 976.5625 ns          1.024 MHz
``set_timing_derate`` 0.95 and 1.05 5 % on cells and nets, early and late
driving cell ``buf_2`` on inputs    as the ``sequencer_count`` bench drives ``clk`` and ``en``
``set_load`` 0.1 pF on outputs      the upper end of the loads in the simulations above
generated clock ``cmp_clk``         ``clk`` forwarded through the clock gate and the AND. Nothing inside captures
                                    it, so it has no output delay and its port is the one unconstrained endpoint.
                                    Its delay from ``clk`` is not timed here. The whole-circuit benches simulate
                                    it at transistor level.
max 195.3 ns, min 0 to outputs      ``bias_en``, ``rst`` and ``boost`` drive analog blocks with no clock, and the
                                    power manager samples ``valid`` with ``clk``, so each of these outputs gets a
                                    bound of 0.2 T from the clock in place of an output delay
max 10 ns from ``en``, no hold      ``en`` is asynchronous. Two flops synchronise it, and every other flop leaves
                                    reset with its D input equal to its reset value, because each waits for
                                    ``sync_second``, so a late release there changes nothing. The bound
                                    (``-ignore_clock_latency``) keeps the reset net short, and it covers ``en``
                                    falling through the reset arcs to the outputs.
=================================== ============================================================================

``tools/seq_flow.py`` takes the route violations from the router's metrics (``5_2_route.json``) and checks that its DRC report (``5_route_drc.rpt``) lists as many entries. It takes the worst setup and hold slack over both corners from the final report's metrics (``6_report.json``), after checking that the final report read both Liberty files (``6_report.log``) and that the final SDC still holds both derates. A missing file, a missing or non-numeric metric, a DRC report line that is not part of an entry and a count that disagrees each stop it with an error. Its tests are in ``tests/test_seq_flow.py``.

Results
~~~~~~~

The figures below were printed by ``signoff sim signoff/decant.toml BENCH --out build/runs/BENCH`` at commit a3d2258.

============== ===================================================== ========================
bench          figures                                               wall time
============== ===================================================== ========================
``seq_reset``  ``samples`` 1458, ``unknown_outputs`` 0               1 s
``seq_flow``   ``route_violations`` 0, ``setup_slack_ns`` 9.88,      80 s (two threads)
               ``hold_slack_ns`` 0.215
============== ===================================================== ========================

The setup figure is the bound on ``en``, which its path to the ``rst_q`` flop meets with 9.9 ns to spare at the slow corner. The worst register-to-register setup slack is 973 ns. The hold figure is the path from ``sync_first`` to ``sync_second`` at the fast corner.

In the clean-clone run of ``.ci/run`` at commit eb1792c, ``seq_bench`` ran 17,035 checks in six groups (854 on the wake-up order and counts, 12,168 on en falling at random times, 553 and 1,533 on short en pulses high and low, 751 with the clock stopped, 1,168 on the zero-input mean) with ``failures`` 0 in 3 s, and the other two benches gave the figures above.

Planted fault
~~~~~~~~~~~~~

``tests/faults/sequencer_valid_at_15.patch`` makes the valid buffer take ``count >= 15`` in place of ``count[4]``, so ``valid`` rises at edge 17. Its ``[[fault]]`` entry requires ``logic_bench`` to fail, and in that run it did, with 427 failures.

Stream tool
-----------

``tools/stream.py`` turns a bench's record into figures. The bench writes it with ``wrdata`` after ``set wr_singlescale`` and ``set wr_vecnames``, and the record must hold ``v(clk)``, ``v(dout)`` and ``v(valid)``.

.. code-block:: sh

   python3 tools/stream.py mean build/.../stream.txt --settle 30 --name mean_p50
   python3 tools/stream.py spectrum stream.txt --output psd.txt [--name sndr_db --band 4000]

``mean`` samples ``dout`` at every falling edge of ``clk`` (threshold at half the clock's high level), starting at the first falling edge after ``valid`` rises. It skips ``--settle`` clocks, weights the next 127 samples, taken as ±1, with the sinc² window (two 64-clock boxcars convolved, normalised to a sum of 1) and prints ``NAME = value``. Samples stop where ``valid`` falls.

With ``--release COLUMN``, ``--settle`` counts from an input step instead of from ``valid``. The column must hold one step from one level to another (the ``overload`` deck writes the differential input as ``vin``). The tool takes the step's time where it crosses halfway between its first and last levels, and the first sample after it is clock 0. The step must come after ``valid``.

.. code-block:: sh

   python3 tools/stream.py mean stream.txt --settle 64 --release vin --name mean_recovered

``spectrum`` takes the same samples, applies a Blackman-Harris window and writes the one-sided spectrum in dBFS per bin. It prints the in-band SNDR as a figure only when you give ``--name``. Without it, the SNDR goes to stderr when the band holds enough bins.

Progress goes to stderr, and stdout carries only the figure. The tool exits non-zero with a message for a missing, empty or garbled file, a missing column, a record without a header, ``valid`` never rising, ``dout`` between levels at a sampling edge, too few samples after ``valid``, or a release column without exactly one step after ``valid``.

Run its tests with ``.venv/bin/python -m pytest tests/test_stream.py``.

Open items
----------

* The kit cells' SPICE has no junction areas, so their drain capacitance is underestimated until the layout is extracted. This is also what makes the count sensitive to the transient options (see above).
