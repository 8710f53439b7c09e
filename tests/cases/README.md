# Test cases

The files in this folder are the inputs of the tool tests. Most of them are generated, so you should not edit those by hand. The few that are written by hand or cut from a run log are listed as such below. The synthetic sweeps are written by `make_cases.py` (numpy only), the flow report cases by `make_seq_cases.py` (standard library only), and the one simulator record is written by the ngspice deck `stream_short.sp`. When a case has to change, change its generator, rerun it and commit the generator together with the files it wrote.

To regenerate every file, run this from the repository root:

```
.venv/bin/python tests/cases/make_cases.py
python3 tests/cases/make_seq_cases.py
.venv/bin/python tests/cases/make_datasheet_run.py
cd tests/cases && ngspice -b stream_short.sp
```

The deck needs no models and writes `stream_ngspice_short.txt` into the folder it runs in. `tests/test_cases.py` runs `make_cases.py` into a temporary folder and compares every synthetic file with the committed one to within one unit in the last printed digit.

## Files

The sweeps for `tools/gm_flatness.py` run from −260 to +260 mV of v_id in 1 mV steps. The tool takes gm as twice the slope of the short current, so a slope of 3 µA/V reads as 6 µS. The sweeps for `tools/tcc_fit.py` run from −1 to +1 V in 2.5 mV steps, and every cell curve has the form I_lim·tanh(gm·v/I_lim).

| File | Contents | Written by |
|---|---|---|
| `gm_linear_6us.txt` | Short current 3 µA/V · v_id − 0.75 µA, a flat 6 µS | `make_cases.py` |
| `gm_cubic_1pct.txt` | The same line with a cubic term that lowers gm by 1 % at ±250 mV | `make_cases.py` |
| `gm_negative.txt` | The linear sweep with its slope negated | `make_cases.py` |
| `gm_garbled.txt` | The linear sweep with row 101 replaced by `0.1 nan` | `make_cases.py` |
| `gm_short_range.txt` | A 6 µS line over ±200 mV only, short of the range the tool needs | `make_cases.py` |
| `tcc_tanh_basis.txt` | Unit cell with gm = 10 µS and I_lim = 1 µA, in wrdata layout | `make_cases.py` |
| `tcc_tanh_basis_print.txt` | The same unit cell in ngspice `print` layout | `make_cases.py` |
| `tcc_tanh_goal.txt` | Sum of two unit cells, one shifted by −80 mV at full scale and one by +120 mV at half scale | `make_cases.py` |
| `tcc_garbled_sweep.txt` | The unit cell with row 301 made unreadable | `make_cases.py` |
| `tcc_truncated_sweep.txt` | The first 500 rows of the unit cell and a row cut after its first field | `make_cases.py` |
| `tcc_main_basis.txt` | Main cell with gm = 1 µS and I_lim = 0.9 µA | `make_cases.py` |
| `tcc_main_basis_hot.txt` | Main cell at the hot corner, I_lim = 0.85 µA | `make_cases.py` |
| `tcc_aux_basis.txt` | Auxiliary cell with gm = 0.5 µS and I_lim = 0.125 µA | `make_cases.py` |
| `tcc_aux_basis_hot.txt` | Auxiliary cell at the hot corner, I_lim = 0.135 µA | `make_cases.py` |
| `stream_ngspice_short.txt` | ngspice wrdata record of 10 µs of ideal `clk`, `dout` and `valid` sources, with only five clocks after `valid` rises | `stream_short.sp` with ngspice-45 |
| `loop_ac_integrating.log` | Figure and message lines of a `loop_ac` log at tt from the clean cells | `benches/loop_ac.sp` through `signoff sim` at commit 9bf8694 plus the deck's proportional-stage change |
| `loop_ac_proportional.log` | The same lines with the `integrator2_c2_short` fault applied, where v2 is a flat copy of v1 | the same, in a copy with `tests/faults/integrator2_c2_short.patch` |
| `quantizer_today.log` | Figure lines in the layout of the `quantizer` bench's log for a quantizer whose SR latch drives the DAC: switching times near the tt sweep of that cell and `hold_uv = 0` | written by hand |
| `quantizer_retimed.log` | The same for a quantizer retimed a fixed delay after cmp_clk, with equal switching times and a hold overdrive | written by hand |
| `dac_pulse_tt.log` | Message and figure lines of a `dac_pulse` log at tt | cut from a `signoff sim` run of `benches/dac_pulse.sp` at tt |
| `dac_v1_ff_hot.log` | Figure lines of a `dac_v1` log at ff_hot, range low then range high | cut from a `signoff sim` run of `benches/dac_v1.sp` at commit 5389fc2 with `grep -E "^(q_\|dac_)\w+ = "` |
| `model_timing_tb.sv` | A testbench that drives the model's quantizer clock by clock and prints each decision and switching instant, for `tests/test_model.py` | written by hand |
| `model_dac_v1_tb.sv` | A testbench that prints the model's v1 just before and just after each DAC transition, for `tests/test_model.py` | written by hand |
| `stream_dac_short.sp` | ngspice deck of a short ideal record of `clk`, `dout`, `valid`, `dp` and `dn`, which `tests/test_stream.py` runs at test time | written by hand |

The files for `tools/seq_flow.py` stand in for the OpenROAD flow's reports of the sequencer. They follow the layout of a run of `flow/seq_flow.sh` (the router's DRC entries come from a run stopped after its first iteration), and `tests/test_seq_flow.py` checks that the generator reproduces each of them exactly.

| File | Contents | Written by |
|---|---|---|
| `seq_route_drc_three.rpt` | Detailed-route DRC report with three entries | `make_seq_cases.py` |
| `seq_route_drc_garbled.rpt` | The same report with its last line cut and unindented | `make_seq_cases.py` |
| `seq_route_metrics.json` | Router metrics that count the three violations | `make_seq_cases.py` |
| `seq_final_metrics.json` | Final-report metrics with a setup slack of 9.88 ns and a hold slack of 0.21 ns | `make_seq_cases.py` |
| `seq_final.sdc` | Final SDC with the 5 % early and late derates | `make_seq_cases.py` |
| `seq_report_log.rpt` | Final-report log lines that read the slow and fast Liberty | `make_seq_cases.py` |

The main and auxiliary basis curves are analytic stand-ins, not sweeps of the integrator1 cells. The stream record does not come from the sequencer either. It holds pulse sources only, because its test needs a file in the exact layout that ngspice writes and nothing more. The two `loop_ac` logs keep only the lines that `tools/model_params.py` reads and the messages around them, cut from the run logs with `grep -E "^[a-z0-9_]+ = |^no zero|^range high|^servo|^gains read|^R2 "`.

Two names used by the tests are absent on purpose. `gm_missing.txt` and `tcc_missing_sweep.txt` must not exist, because the tests check that the tools fail on a missing file.

## Synthetic run for the datasheet

`datasheet_run/` is a synthetic signoff run, written by `make_datasheet_run.py` (numpy only) for `tests/test_datasheet.py`. Nothing in it was simulated. It holds the folders `decant` and `integrator1` in the layout that `signoff run` writes, with their own small configurations and limits files (not the DECANT specification), an open list and the CSV of an SNDR sweep. The generator empties the folder before it writes, and the test checks that it reproduces every committed file exactly.

| File | Contents |
|---|---|
| `decant.toml`, `synthetic_limits.toml` | five rows of the modulator's kind, one each on a deck bench with integrator1 extracted, a deck bench on schematics, a command bench with cells (model), a command bench without cells (logic) and a bench that does not exist, plus one project row |
| `integrator1.toml`, `synthetic_drawn_limits.toml` | one row of the drawn cell |
| `pending` | reasons for the three rows that are not met, and one open item |
| `sndr_sweep.csv` | SNDR rising 10 dB per 10 dB of level, from −80 to 0 dBFS |
| `decant/report.json`, `integrator1/report.json` | the run's name and a flag that marks it synthetic |
| `*/spec/table.md`, `*/spec/values.csv` | the rows' statuses and figures |
| `*/netlists/`, `*/spec/*/*/cells.spice` | empty subcircuits that tell which cells were extracted |
| `*/spec/gm1/*/gm1_sweep.txt` | a transconductor of 5.8, 5.35 and 6.27 µS whose gm droops 0.2 % at ±250 mV |
| `decant/spec/wakeup/tt/stream.txt`, `wakeup_wave.txt` | ideal wake-up waveforms in wrdata layout: en at 5 µs, rst falling at clock 10 and valid rising at clock 18 |
| `decant/spec/sndr/tt/spectrum.txt` | a noise floor rising 40 dB per decade with a −6 dBFS tone near 1 kHz |
