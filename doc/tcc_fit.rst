TCC fit record
==============

The first transconductor follows the tanh cascode cell synthesis of M. Ding, "Highly Linear and Efficient Radio Frequency Power Amplifiers with a New Circuit Synthesis Technique", PhD dissertation, NC State University, 2011 (section 4.8, synthesis with arbitrary scaling and shifting, and section 5.2.2, shifting and scaling of the MOSFET TCC). A cell is scaled by its tail current with its resistor scaled inversely, so it keeps the shape of its unit cell, and it is shifted by unequal tails, shift = R (I_a - I_b) / 2.

The sum uses two shapes. A strongly degenerated main cell carries the gm, and one weakly degenerated auxiliary cell with its drains crossed subtracts a narrow gm bump at zero input. The main cell's gm droops towards +-250 mV, and the crossed cell takes away more gm at the centre than at the edges, so the sum is flat. Every cell sits at zero shift.

Cells
-----

The proposed first transconductor has 5.5 uA of tails:

============  =================================  =================================
part          main cell                          auxiliary cell
============  =================================  =================================
tails         five W=2 L=8 units per side        one W=2 L=16 unit per side
              (2.5 uA per side)                  (0.25 uA per side)
              built as two stacks of two         built as two stacks of two
pair          pfet_01v8_lvt W=175 L=1 nf=35      pfet_01v8_lvt W=17.5 L=1 nf=7
degeneration  res_high_po W=0.35 L=195.2         res_high_po W=0.35 L=950
              (195 kOhm, R I = 0.49 V)           (947 kOhm, R I = 0.24 V)
cascodes      pfet_01v8_lvt W=275 L=0.7 nf=55    pfet_01v8_lvt W=25 L=1 nf=10
drains        inp side into v1n (straight)       inp side into v1p (crossed)
============  =================================  =================================

Both cells share inp, inn, pb_tail, pb_cas and the wells at vdda. The auxiliary cell subtracts about 1.3 uS, so the main cell alone gives about 7.2 uS at tt.

The two resistors set the balance between the cells. A 1.6 % change of one of them against the other raises the worst deviation from 0.23 % to about 0.4 %, so draw them side by side in the same poly width.

Unit cells
----------

Two decks sweep one cell over v_id = +-0.9 V about 0.6 V and write the differential output current with wrdata:

=======================  ==============================  ================================================
deck                     cell                            parameters
=======================  ==============================  ================================================
``benches/tcc_cell.sp``  main, 1 uA per side             ``res_l`` sets the resistor (756 gives 753 kOhm)
``benches/tcc_aux.sp``   auxiliary, L=16 units per side  ``tail_a``, ``tail_b``, ``res_l``, pair and
                                                         cascode sizes
=======================  ==============================  ================================================

The decks have no model library of their own. Run them with plain ngspice (``set ngbehavior=hsa``, one thread) and the model files of ``libs.tech/combined/continuous`` included at the top, at these conditions:

==============  =====  =====  =====  ======  =====
condition       FETs   res    cap    temp    vdd
==============  =====  =====  =====  ======  =====
tt              tt     nom    nom    27 C    1.8
ss_cold         ss     high   high   -20 C   1.62
ff_hot          ff     low    low    100 C   1.98
ff_lowres_cold  ff     low    low    -20 C   1.8
==============  =====  =====  =====  ======  =====

For the cells above, sweep ``tcc_cell.sp`` with ``res_l=488`` and ``tcc_aux.sp`` with ``res_l=475`` (two units per side, 0.5 uA). The fit scales both to the currents in the table.

Fit
---

The two-shape fit keeps the main cell at scale 1 and fits the signed scales and shifts of the auxiliary cells. It minimises the worst deviation of gm from its own zero-input value over +-250 mV at every corner at once: a least-squares fit from 41 starts, then SLSQP on the largest deviation. The tail current per unit of gm at the first corner is bounded so that the budget holds once the sum is scaled to the gm goal::

    .venv/bin/python tools/tcc_fit.py main_tt.txt --aux aux_tt.txt --out fit.txt \
        --unit-res 486.5e3 --aux-res 473.6e3 --aux-pairs 0 --aux-centre --aux-drains crossed \
        --gm-goal 5.88 --budget 6 --snap 0.25 \
        --corner ss_cold:main_ss_cold.txt:aux_ss_cold.txt \
        --corner ff_hot:main_ff_hot.txt:aux_ff_hot.txt \
        --corner ff_lowres_cold:main_ff_lowres_cold.txt:aux_ff_lowres_cold.txt

``make tcc-fit`` reruns both unit-cell sweeps at the four conditions and this fit
(``tools/tcc_sweeps.py``, about a minute); the table below was reproduced by it, to the
last printed digit, in ``build/tcc/fit.txt``.

Without ``--snap`` the fit asks for 2.494 uA and 0.2495 uA per side, so the tails round to whole units with almost no change. The rounded cells give:

==============  ========  =========  ===============
corner          gm0       deviation  main cell alone
==============  ========  =========  ===============
tt              5.877 uS  0.13 %     2.23 %
ss_cold         5.443 uS  0.23 %     1.59 %
ff_hot          6.334 uS  0.22 %     2.84 %
ff_lowres_cold  6.743 uS  0.21 %     2.90 %
==============  ========  =========  ===============

Choose the two shapes by sweeping ``res_l`` of both decks until the fitted tails land on whole units at the gm goal. Without rounding, main cells of R I = 0.45 to 0.6 V with a crossed cell of R I = 0.15 to 0.25 V reach 0.22 to 0.43 % within 6 uA. A crossed cell of R I = 0.4 V is too wide to help.

Shifted sums
------------

A shifted cell flattens the sum only where its gm curve is convex, near its edges. A shift made by unequal tails is at most R I_avg, while a strongly degenerated cell's edge sits beyond R I_avg. With the main cell of R I = 0.75 V alone, fits of three and five cells at tt, ff_hot and the crossing all return zero shifts (0.67 % at tt on 6.03 uA).

Straight auxiliary pairs shifted by unequal tails fail in the same way. Over the four corners the best straight pair (auxiliary R I of 0.15 to 0.4 V, budget up to 8 uA) is no pair at all, with 1.13 % worst. A crossed pair or a crossed centred cell does flatten the sum, because its narrow dip needs no shift.

Tail imbalance also moves a weakly degenerated cell further than R (I_a - I_b) / 2 predicts, and by a different factor at each corner: 1.04 times at tt, 1.08 times at ff_hot and 1.47 times at ss_cold, for tails of 0.75 and 0.25 uA and an 800 kOhm resistor. A shifted auxiliary cell would have to be fitted on sweeps of its own unequal tails, which is one more reason the design keeps every cell at zero shift.

Transistor check
----------------

The candidate was checked, on a trial netlist with single-device tails made before the noise sizing, with the ``gm1`` circuit and sweep (bias, DAC, CMFB1 closed, outputs shorted) and ``tools/gm_flatness.py``, with the same model files as signoff:

==============  ====================  ====================
corner          one cell (6.0 uA)     two shapes (5.5 uA)
==============  ====================  ====================
tt              5.849 uS, 1.04 %      5.873 uS, 0.08 %
ss_cold         5.410 uS, 0.17 %      5.433 uS, 0.28 %
ff_hot          6.336 uS, 1.21 %      6.348 uS, 0.20 %
ff_lowres_cold  not run               6.733 uS, 0.22 %
==============  ====================  ====================

The worst corner falls from 1.21 % to 0.28 %. The untrimmed gain at tt is 5.873 uS x 250 mV / 1.5 uA = 0.979.

At ss_cold with v_id = +-250 mV the highest main source is at 1.314 V (window 1.33 V), which leaves 0.31 V for the tails. The auxiliary sources stay below 1.284 V.

The ``noise1`` circuit at tt gives 32.6 uV in band (78.6 uV with the DAC static) against 34.7 uV (79.8 uV) for the one-cell schematic of that time, so the auxiliary cell adds no noise overall. Note that the main cell's own noise is referred to the input through the net gm, which is about 1.22 times smaller than its own.

Cells as built
--------------

In ``integrator1`` every tail unit is two stacks of two devices in series, of W=2 L=8 in the main cell and W=2 L=16 in the auxiliary cell. Both cells then carry about 4 % less than the fit (2.39 uA and 0.240 uA per side at tt), so the resistor ratio needed no change. The auxiliary cascodes are W=25 L=1 nf=10 instead of the swept W=27.5 L=0.7 nf=11, to keep drain room at ff_hot when the auxiliary cell is fully switched (first integrator note, Windows). The first release drew them at W=15 L=0.7 nf=6.

The ``gm1`` bench measures the built cell. Its gm flatness (rows gm_flatness, gm_flatness_high and gm_flatness_mismatch) is in the results table in the README. Its gm0 is given with the drawn cell in the first integrator note, Layout. The ff_lowres_cold condition was not run on the built cells. ``make crossings`` runs ``gm1`` outside CI at five crossings, among them typical devices with low resistors and capacitors at -20 C.
