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

* The sequencer's self-checking bench, reset test and flow (``seq_bench``, ``seq_reset``, ``seq_flow``) follow in release 3.
* The kit cells' SPICE has no junction areas, so their drain capacitance is underestimated until the layout is extracted. This is also what makes the count sensitive to the transient options (see above).
