* DECANT sequencer outputs as sources, for the long tone records

* Each edge repeats the kit cells' own, measured by tools/tone.py in a short run of the same
* deck with the kit-cell sequencer at the same corner and options, and passed in as the
* parameters below: the ends of each ramp through the 10 % and 90 % crossings, and for
* cmp_clk the first pulse, which then repeats every clock.
.subckt sequencer vccd vss clk en bias_en rst boost cmp_clk valid
vbias_en bias_en vss pwl(0 0 {bias_en_on} 0 {bias_en_high} {vdd})
vrst rst vss pwl(0 {vdd} {rst_off} {vdd} {rst_low} 0)
vboost boost vss pwl(0 0 {boost_on} 0 {boost_high} {vdd} {boost_off} {vdd} {boost_low} 0)
vcmp_clk cmp_clk vss pulse(0 {vdd} {cmp_clk_on} {cmp_clk_rise} {cmp_clk_fall} {cmp_clk_width} 976.5625n)
vvalid valid vss pwl(0 0 {valid_on} 0 {valid_high} {vdd})
.ends sequencer
