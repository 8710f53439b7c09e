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

First integrating capacitor
---------------------------

integrator1_cap holds C1 as two 9 pF cap_mim_m3_1 banks (five 30 x 30 µm units each) in
anti-parallel between v1p and v1n, so each plate sees the same parasitic. A W=1 L=0.5 NMOS
shorts v1p to v1n while rst is high. Two long NMOS pull-downs clamp v1p and v1n to vss while
bias_en is low; an inverter on vdda drives them, which is why the cell has a vdda port. The
estimated bottom-plate and wire load is 150 fF per node.
