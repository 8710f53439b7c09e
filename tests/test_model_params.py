"""Model parameter extraction tests"""

import math
import shutil

import numpy as np
import pytest

from model_tools import CASES, model_params, sndr


def figures(name):
    return model_params.figures_of((CASES / name).read_text())


# loop_ac figures
def test_integrating_second_stage():
    loop = model_params.loop_parameters(figures("loop_ac_integrating.log"), "")
    assert loop["int2_zero"] == pytest.approx(1.43827e-6)
    assert loop["int2_leak"] == pytest.approx(2 * math.pi * 75.4706)
    assert loop["int2_rate"] == pytest.approx(10 ** (57.0256 / 20) * 2 * math.pi * 75.4706)
    assert loop["c1"] == pytest.approx(19.5524e-12)

    # the leak from the gain agrees with the pole within 2 %
    assert loop["int1_leak"] == pytest.approx(2 * math.pi * 59.0372, rel=0.02)


def test_range_high_figures_are_read_with_their_suffix():
    low = model_params.loop_parameters(figures("loop_ac_integrating.log"), "")
    high = model_params.loop_parameters(figures("loop_ac_integrating.log"), "_high")
    assert high["int1_leak"] > 1.05 * low["int1_leak"]
    assert high["gm1"] == pytest.approx(5.82155e-6)


def test_proportional_second_stage_is_read():
    loop = model_params.loop_parameters(figures("loop_ac_proportional.log"), "")
    assert loop["int2_zero"] == 0
    assert loop["int2_leak"] == pytest.approx(2 * math.pi * 6.44687e6)

    # v2 settles to the flat gain of -5.96 dB
    assert loop["int2_rate"] / loop["int2_leak"] == pytest.approx(10 ** (-5.96328 / 20))


def test_proportional_stage_without_a_pole_uses_the_top_of_the_sweep():
    found = figures("loop_ac_proportional.log")
    found["int2_pole_hz"] = 0.0
    loop = model_params.loop_parameters(found, "")
    assert loop["int2_leak"] == pytest.approx(2 * math.pi * 100e6)


@pytest.mark.parametrize("name", ["int1_gain_db", "c1_pf", "gm1_us", "int2_integrating", "r2c2_us"])
def test_missing_figure_fails(name):
    found = figures("loop_ac_integrating.log")
    del found[name]
    with pytest.raises(model_params.ParameterError, match=f"figure {name} is missing"):
        model_params.loop_parameters(found, "")


def test_log_without_figures_fails():
    with pytest.raises(model_params.ParameterError, match="is missing"):
        model_params.loop_parameters(model_params.figures_of("Error: no such vector\n"), "")


# a proportional stage makes a first-order loop, which the model runs
def loop_set(folder, case):
    values, tables = model_params.ideal_parameters()
    for suffix in ("", "_high"):
        loop = model_params.loop_parameters(figures(case), suffix)
        tail = "_high" if suffix else ""
        values["c1_f"] = loop["c1"]
        values[f"int1_leak{tail}_per_s"] = loop["int1_leak"]
        values[f"int2_rate{tail}_per_s"] = loop["int2_rate"]
        values[f"int2_leak{tail}_per_s"] = loop["int2_leak"]
        values[f"int2_zero{tail}_s"] = loop["int2_zero"]
    model_params.write_parameters(folder, values, tables, f"loop of {case} for a test")
    return folder / "params.txt"


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    return sndr.build_model(tmp_path_factory.mktemp("verilator"), "verilator")


def tone_sndr(command, params, folder):
    tables = sndr.load_parameters(params)
    amplitude = sndr.tone_amplitude(tables, tables["values"]["i_dac_a"], 0.5)
    bits = sndr.run_model(command, params, folder / "tone.txt", sndr.SETTLE + sndr.RECORD,
                          amplitude=amplitude, frequency=sndr.tone_frequency())
    return sndr.measure_sndr(bits, sndr.tone_frequency())


def test_proportional_stage_gives_a_first_order_loop(verilator, tmp_path):
    second = tone_sndr(verilator, loop_set(tmp_path / "second", "loop_ac_integrating.log"), tmp_path)
    first = tone_sndr(verilator, loop_set(tmp_path / "first", "loop_ac_proportional.log"), tmp_path)
    print(f"second-order loop {second:.2f} dB, first-order loop {first:.2f} dB")

    # a first-order loop at OSR 128 gives about 55 to 65 dB at -6 dBFS
    assert 50 < first < 66
    assert second > first + 15


# density fit
def test_density_fit_returns_known_parts(tmp_path):
    frequency = np.logspace(2, math.log10(4000), 65)
    white, flicker = 4e-14, 2e-11
    path = tmp_path / "density.txt"
    np.savetxt(path, np.column_stack([frequency, np.sqrt(white + flicker / frequency)]))
    total = math.sqrt(white * 3900 + flicker * math.log(40))
    fitted_white, fitted_flicker = model_params.fit_density(path, (100.0, 4000.0), 1.0, total)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)

    # scaled to another total, both parts scale alike
    scaled = model_params.fit_density(path, (100.0, 4000.0), 1.0, 2 * total)
    assert scaled[0] == pytest.approx(4 * white, rel=1e-6)


def test_garbled_density_fails(tmp_path):
    path = tmp_path / "density.txt"
    path.write_text("100 1e-7\n200 nan\n300 1e-7\n400 1e-7\n")
    with pytest.raises(model_params.ParameterError, match="finite columns"):
        model_params.fit_density(path, (100.0, 4000.0), 1.0, 1e-6)


def test_missing_density_fails(tmp_path):
    with pytest.raises(model_params.ParameterError, match="no such file"):
        model_params.fit_density(tmp_path / "absent.txt", (100.0, 4000.0), 1.0, 1e-6)


# gm table from a gm1 sweep
def test_gm_table_adds_the_dac_current(tmp_path):
    voltage = np.arange(-0.26, 0.2601, 0.002)
    i_dac = 1.5e-6
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([voltage, (6e-6 * voltage - i_dac) / 2]))
    grid, current = model_params.gm_table(path, i_dac)
    assert np.allclose(current, 6e-6 * grid, atol=1e-15)
    assert model_params.input_for_level({"gm_table": (grid, current)}, 0.5, i_dac) == pytest.approx(0.125)


def test_short_gm_sweep_fails(tmp_path):
    voltage = np.arange(-0.2, 0.2001, 0.002)
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([voltage, 3e-6 * voltage]))
    with pytest.raises(model_params.ParameterError, match="does not cover"):
        model_params.gm_table(path, 1.5e-6)


# decks copied behind the sign-off header
def test_deck_copy_drops_cell_netlists_and_inlines_includes(tmp_path):
    deck = model_params.write_deck("benches/gm1.sp", tmp_path / "gm1", "/h/header.spice", "/h/cells.spice")
    text = deck.read_text().splitlines()
    assert text[0] == "First transconductor gm over full scale"
    assert text[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert not any("build/netlist" in line and line.startswith(".include") for line in text)
    assert any(line.startswith("xfirst ") for line in text)
    assert (tmp_path / "gm1" / ".spiceinit").read_text().startswith("set num_threads=1")


def test_deck_with_kit_cells_includes_the_kit(tmp_path):
    deck = model_params.write_deck("benches/quantizer.sp", tmp_path / "quantizer", "/h/h.spice", "/h/c.spice")
    assert "sky130_fd_sc_hd.spice" in deck.read_text().splitlines()[3]


def test_missing_include_fails(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("title\n.include benches/absent.spice\n")
    with pytest.raises(model_params.ParameterError, match="no such deck or include"):
        model_params.write_deck(bad, tmp_path / "out", "/h/h.spice", "/h/c.spice")


def test_extraction_outside_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_params.ParameterError, match="SIGNOFF_HEADER"):
        model_params.extract(tmp_path)


@pytest.mark.parametrize("body, words", [
    ("x1 a 0 nosuchcell\nr1 a 0 1k\n.control\nop\n.endc\n", "exited with 1"),
    ("r1 a 0 1k\n.control\nop\necho \"error: the trip point is below -60 mV\"\n.endc\n", "reported"),
])
def test_ngspice_error_stops_the_extraction(tmp_path, body, words):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path / "broken"
    folder.mkdir()
    deck = folder / "run.sp"
    deck.write_text(f"broken deck\n{body}.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(model_params.ParameterError, match=words):
        model_params.run_deck("broken", deck)


# quantizer figures: switching-time table, trip point and hold
def test_quantizer_figures_give_the_timing_table():
    values, (overdrive, up, down) = model_params.quantizer_parameters(figures("quantizer_today.log"))
    assert list(overdrive) == [0.1, 0.01, 0.001, 0.0001]
    assert up == pytest.approx([3.512e-9, 4.304e-9, 5.017e-9, 5.781e-9], rel=1e-12)
    assert down == pytest.approx([3.468e-9, 4.251e-9, 4.989e-9, 5.902e-9], rel=1e-12)
    assert values["quantizer_offset_v"] == pytest.approx(12.2e-6)
    assert values["quantizer_hysteresis_v"] == pytest.approx(131.8e-6)
    assert values["quantizer_hold_v"] == 0


def test_retimed_quantizer_figures_give_the_hold():
    values, (_, up, down) = model_params.quantizer_parameters(figures("quantizer_retimed.log"))
    assert values["quantizer_hold_v"] == pytest.approx(3.25e-6)
    assert values["quantizer_offset_v"] == pytest.approx(-20.5e-6)
    assert max(up) - min(up) < 2e-12 and down[0] == pytest.approx(27.212e-9)


@pytest.mark.parametrize("name", ["t_up_0p1mv_ns", "t_down_10mv_ns", "hold_uv", "hysteresis_mv", "vos_mv"])
def test_missing_quantizer_figure_fails(name):
    found = figures("quantizer_today.log")
    del found[name]
    with pytest.raises(model_params.ParameterError, match=f"figure {name} is missing"):
        model_params.quantizer_parameters(found)


def test_negative_hold_fails():
    found = figures("quantizer_retimed.log")
    found["hold_uv"] = -1.0
    with pytest.raises(model_params.ParameterError, match="hold_uv is negative"):
        model_params.quantizer_parameters(found)


def timing_file(tmp_path, rows):
    path = tmp_path / "quantizer_table.txt"
    path.write_text("# overdrive_v t_up_s t_down_s\n" + "".join(f"{row}\n" for row in rows))
    return path


TIMING_ROWS = ["0.1 3.5e-9 3.4e-9", "0.01 4.3e-9 4.2e-9", "0.001 5.0e-9 4.9e-9", "0.0001 5.8e-9 5.9e-9"]


def test_timing_table_is_written_and_read_back(tmp_path):
    _, table = model_params.quantizer_parameters(figures("quantizer_today.log"))
    model_params.write_timing(tmp_path / "table.txt", *table)
    overdrive, up, down = model_params.read_timing(tmp_path / "table.txt")
    assert up == pytest.approx(table[1], rel=1e-9) and down == pytest.approx(table[2], rel=1e-9)
    assert model_params.read_timing(timing_file(tmp_path, TIMING_ROWS))[1][3] == pytest.approx(5.8e-9)


@pytest.mark.parametrize("rows, words", [
    ([TIMING_ROWS[1], TIMING_ROWS[0]] + TIMING_ROWS[2:], "overdrive 0.01 V where 0.1 V belongs"),
    (TIMING_ROWS[::-1], "overdrive 0.0001 V where 0.1 V belongs"),
    (TIMING_ROWS[:3], "3 overdrives, not the 4 decades"),
    (TIMING_ROWS[:2] + TIMING_ROWS[3:], "3 overdrives, not the 4 decades"),
    (TIMING_ROWS[:2] + ["0.001 5.0e-9"] + TIMING_ROWS[3:], "expected 'overdrive t_up t_down'"),
    (TIMING_ROWS[:2] + ["0.001 5.0e-9 4.9x-9"] + TIMING_ROWS[3:], "not a number"),
    (TIMING_ROWS[:2] + ["0.001 -5.0e-9 4.9e-9"] + TIMING_ROWS[3:], "negative switching time"),
])
def test_bad_timing_table_fails(tmp_path, rows, words):
    with pytest.raises(model_params.ParameterError, match=words):
        model_params.read_timing(timing_file(tmp_path, rows))


def test_missing_timing_table_fails(tmp_path):
    with pytest.raises(model_params.ParameterError, match="no such table"):
        model_params.read_timing(tmp_path / "absent.txt")


# dac_pulse figures
def test_dac_pulse_figures_give_the_transition_charge():
    values = model_params.dac_pulse_parameters(figures("dac_pulse_tt.log"))
    assert values == {"dac_pulse_even_ppm": pytest.approx(0.0483944),
                      "dac_pulse_odd_ppm": pytest.approx(-1047.38),
                      "dac_pulse_even_high_ppm": pytest.approx(0.191886),
                      "dac_pulse_odd_high_ppm": pytest.approx(-770.113)}


@pytest.mark.parametrize("name", ["q_even_ppm", "q_odd_ppm_high"])
def test_missing_dac_pulse_figure_fails(name):
    found = figures("dac_pulse_tt.log")
    del found[name]
    with pytest.raises(model_params.ParameterError, match=f"figure {name} is missing"):
        model_params.dac_pulse_parameters(found)


def test_dac_pulse_deck_is_extracted_with_the_kit_cells(tmp_path):
    assert "dac_pulse" in model_params.BENCHES
    deck = model_params.write_deck("benches/dac_pulse.sp", tmp_path / "dac_pulse", "/h/h.spice", "/h/c.spice")
    text = deck.read_text().splitlines()
    assert "sky130_fd_sc_hd.spice" in text[3]
    assert any(line.startswith("xchain ") for line in text)


# dac_v1 figures
def v1_figures(line, cube, square, fourth, tail=""):
    """Figures at 50 and 100 mV of v1 for an even part e1 v + e3 v^3 and an odd part o2 v^2 + o4 v^4."""
    even = lambda v: line * v + cube * v ** 3
    odd = lambda v: square * v ** 2 + fourth * v ** 4
    return {f"q_even_slope_half_ppm{tail}": even(0.05), f"q_even_slope_ppm{tail}": even(0.1),
            f"q_odd_curve_half_ppm{tail}": odd(0.05), f"q_odd_curve_ppm{tail}": odd(0.1)}


def test_dac_v1_figures_give_the_known_polynomials():
    found = {**v1_figures(3e5, 5e6, -4e4, 1.5e6), **v1_figures(2.5e5, -1e6, 3e4, -2e5, "_high")}
    assert found["q_even_slope_ppm"] == pytest.approx(35000.0)
    values = model_params.dac_v1_parameters(found)
    assert values == {"dac_v1_even_ppm_per_v": pytest.approx(3e5, rel=1e-9),
                      "dac_v1_even_ppm_per_v3": pytest.approx(5e6, rel=1e-9),
                      "dac_v1_odd_ppm_per_v2": pytest.approx(-4e4, rel=1e-9),
                      "dac_v1_odd_ppm_per_v4": pytest.approx(1.5e6, rel=1e-9),
                      "dac_v1_even_high_ppm_per_v": pytest.approx(2.5e5, rel=1e-9),
                      "dac_v1_even_high_ppm_per_v3": pytest.approx(-1e6, rel=1e-9),
                      "dac_v1_odd_high_ppm_per_v2": pytest.approx(3e4, rel=1e-9),
                      "dac_v1_odd_high_ppm_per_v4": pytest.approx(-2e5, rel=1e-9)}


def test_dac_v1_log_gives_the_bench_figures_back():
    values = model_params.dac_v1_parameters(figures("dac_v1_ff_hot.log"))
    for tail in ("", "_high"):
        even = lambda v: (values[f"dac_v1_even{tail}_ppm_per_v"] * v
                          + values[f"dac_v1_even{tail}_ppm_per_v3"] * v ** 3)
        odd = lambda v: (values[f"dac_v1_odd{tail}_ppm_per_v2"] * v ** 2
                         + values[f"dac_v1_odd{tail}_ppm_per_v4"] * v ** 4)
        assert even(0.1) == pytest.approx(figures("dac_v1_ff_hot.log")[f"q_even_slope_ppm{tail}"], rel=1e-9)
        assert odd(0.05) == pytest.approx(figures("dac_v1_ff_hot.log")[f"q_odd_curve_half_ppm{tail}"], rel=1e-9)
    assert values["dac_v1_even_ppm_per_v"] == pytest.approx(2.899e5, rel=1e-3)
    assert values["dac_v1_even_high_ppm_per_v"] == pytest.approx(2.665e5, rel=1e-3)


@pytest.mark.parametrize("name", ["q_even_slope_ppm", "q_even_slope_half_ppm", "q_odd_curve_ppm_high",
                                  "q_odd_curve_half_ppm_high"])
def test_missing_dac_v1_figure_fails(name):
    found = figures("dac_v1_ff_hot.log")
    del found[name]
    with pytest.raises(model_params.ParameterError, match=f"dac_v1: figure {name} is missing"):
        model_params.dac_v1_parameters(found)


@pytest.mark.parametrize("value, words", [("abc", "is missing"), ("nan", "is nan"), ("inf", "is inf")])
def test_garbled_dac_v1_figure_stops_the_extraction(tmp_path, value, words):
    # the log goes through ngspice and the extraction's own reader, as in a run
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = (CASES / "dac_v1_ff_hot.log").read_text().splitlines()
    lines = [f"q_even_slope_half_ppm = {value}" if line.startswith("q_even_slope_half_ppm =") else line
             for line in lines]
    folder = tmp_path / "dac_v1"
    folder.mkdir()
    deck = folder / "run.sp"
    deck.write_text("garbled dac_v1 log\nr1 a 0 1k\n.control\nop\n"
                    + "".join(f'echo "{line}"\n' for line in lines) + ".endc\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    found, _ = model_params.run_deck("dac_v1", deck)
    assert "q_even_slope_ppm" in found
    with pytest.raises(model_params.ParameterError, match=f"q_even_slope_half_ppm {words}"):
        model_params.dac_v1_parameters(found)


def test_dac_v1_deck_is_extracted_with_the_kit_cells(tmp_path):
    assert "dac_v1" in model_params.BENCHES
    deck = model_params.write_deck("benches/dac_v1.sp", tmp_path / "dac_v1", "/h/h.spice", "/h/c.spice")
    text = deck.read_text().splitlines()
    assert "sky130_fd_sc_hd.spice" in text[3]
    assert any(line.startswith("xchain ") for line in text)


def test_ideal_set_has_no_dac_v1_terms():
    values, _ = model_params.ideal_parameters()
    terms = {name: value for name, value in values.items() if name.startswith("dac_v1_")}
    assert len(terms) == 8 and set(terms.values()) == {0.0}
