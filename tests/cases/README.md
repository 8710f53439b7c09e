# Test cases

The files in this folder are the inputs of the tool tests. All of them are generated, so you should not edit them by hand. The synthetic sweeps are written by `make_cases.py` (numpy only), and the one simulator record is written by the ngspice deck `stream_short.sp`. When a case has to change, change its generator, rerun it and commit the generator together with the files it wrote.

To regenerate every file, run this from the repository root:

```
.venv/bin/python tests/cases/make_cases.py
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

The main and auxiliary basis curves are analytic stand-ins, not sweeps of the integrator1 cells. The stream record does not come from the sequencer either. It holds pulse sources only, because its test needs a file in the exact layout that ngspice writes and nothing more. The two `loop_ac` logs keep only the lines that `tools/model_params.py` reads and the messages around them, cut from the run logs with `grep -E "^[a-z0-9_]+ = |^no zero|^range high|^servo|^gains read|^R2 "`.

Two names used by the tests are absent on purpose. `gm_missing.txt` and `tcc_missing_sweep.txt` must not exist, because the tests check that the tools fail on a missing file.
