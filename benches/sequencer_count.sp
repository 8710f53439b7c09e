DECANT sequencer_count: clocks from en to rst falling and to valid rising at three step limits
.param ten=1u
.include build/sequencer/sequencer.spice
.include benches/transient_options.spice

vccd vccd 0 {vdd}
vdda vdda 0 {vdd}

* drive clk and en with 1 ns edges through kit buffers
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 487.28125n 976.5625n)
ven en_src 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
xclkdrv clk_src 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2
xendrv en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_2

xseq vccd 0 clk en bias_en rst boost cmp_clk valid_core sequencer

* load bias_en with the power-down inverters of bias, integrator1, its capacitor and integrator2
xlbias1p bias_en_l1 bias_en vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=0.42
xlbias1n bias_en_l1 bias_en 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42
xlbias2p bias_en_l2 bias_en vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=0.42
xlbias2n bias_en_l2 bias_en 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42
xlbias3p bias_en_l3 bias_en vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=0.42
xlbias3n bias_en_l3 bias_en 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42
xlbias4p bias_en_l4 bias_en vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=0.42
xlbias4n bias_en_l4 bias_en 0 0 sky130_fd_pr__nfet_01v8 l=2 w=0.42

* load rst with both integrator reset switches and the quantizer preset
xlrst1 rst_s1 rst rst_s1 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1
xlrst2 rst_s2 rst rst_s2 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1
xlrst3 vdda rst vdda vdda sky130_fd_pr__pfet_01v8 l=0.5 w=1
xlrst4 0 rst 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
* The switch channels sit at the v1 and v2 common modes, which do not follow the supply.
vrsts1 rst_s1 0 {0.4 + 0}
vrsts2 rst_s2 0 {0.25 + 0}

* load boost with the bias boost switches and their inverter
xlboost1 0 boost 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1
xlboost2 0 boost 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1
xlboost3p boost_l boost vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=0.42
xlboost3n boost_l boost 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42

* load cmp_clk with the quantizer clock inverter
xlcmpp cmp_clk_l cmp_clk vdda vdda sky130_fd_pr__pfet_01v8 l=0.5 w=0.84
xlcmpn cmp_clk_l cmp_clk 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42

* load valid with the top-level output buffer and its next stage
xvalidbuf valid_core 0 0 vccd vccd valid sky130_fd_sc_hd__buf_2
cvalid valid 0 20f

.control
save v(clk) v(en) v(rst) v(valid) v(vccd)

* count at each step limit
echo "phase: step limit 50 ns"
tran 2n 20u 0 50n
meas tran vsup_50 FIND v(vccd) AT=1u
let half_50 = vsup_50 / 2
meas tran t_en_50 WHEN v(en)=$&half_50 RISE=1
meas tran t_first_50 WHEN v(clk)=$&half_50 RISE=1 TD=$&t_en_50
meas tran t_rst_50 WHEN v(rst)=$&half_50 FALL=1
meas tran t_valid_50 WHEN v(valid)=$&half_50 RISE=1
let rst_clocks_50 = floor((t_rst_50 - t_first_50) / 976.5625n) + 1
let valid_clocks_50 = floor((t_valid_50 - t_first_50) / 976.5625n) + 1
echo "rst_clocks_50 = $&rst_clocks_50"
echo "valid_clocks_50 = $&valid_clocks_50"

echo "phase: step limit 20 ns"
tran 2n 20u 0 20n
meas tran vsup_20 FIND v(vccd) AT=1u
let half_20 = vsup_20 / 2
meas tran t_en_20 WHEN v(en)=$&half_20 RISE=1
meas tran t_first_20 WHEN v(clk)=$&half_20 RISE=1 TD=$&t_en_20
meas tran t_rst_20 WHEN v(rst)=$&half_20 FALL=1
meas tran t_valid_20 WHEN v(valid)=$&half_20 RISE=1
let rst_clocks_20 = floor((t_rst_20 - t_first_20) / 976.5625n) + 1
let valid_clocks_20 = floor((t_valid_20 - t_first_20) / 976.5625n) + 1
echo "rst_clocks_20 = $&rst_clocks_20"
echo "valid_clocks_20 = $&valid_clocks_20"

echo "phase: step limit 10 ns"
tran 2n 20u 0 10n
meas tran vsup_10 FIND v(vccd) AT=1u
let half_10 = vsup_10 / 2
meas tran t_en_10 WHEN v(en)=$&half_10 RISE=1
meas tran t_first_10 WHEN v(clk)=$&half_10 RISE=1 TD=$&t_en_10
meas tran t_rst_10 WHEN v(rst)=$&half_10 FALL=1
meas tran t_valid_10 WHEN v(valid)=$&half_10 RISE=1
let rst_clocks_10 = floor((t_rst_10 - t_first_10) / 976.5625n) + 1
let valid_clocks_10 = floor((t_valid_10 - t_first_10) / 976.5625n) + 1
echo "rst_clocks_10 = $&rst_clocks_10"
echo "valid_clocks_10 = $&valid_clocks_10"
.endc
.end
