"""Real-number model tests"""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model_tools import CASES, ROOT, model_params, sndr, stream


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    return sndr.build_model(tmp_path_factory.mktemp("icarus"), "icarus")


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    return sndr.build_model(tmp_path_factory.mktemp("verilator"), "verilator")


@pytest.fixture
def ideal(tmp_path):
    values, tables = model_params.ideal_parameters()
    model_params.write_parameters(tmp_path / "ideal", values, tables, "ideal set for a test")
    return tmp_path / "ideal" / "params.txt"


def run_model(command, params, path, clocks, **settings):
    return sndr.run_model(command, params, path, clocks, **settings)


def dt_loop_sqnr(amplitude):
    """SQNR of an ideal discrete-time loop with NTF (1 - 1/z)^2, measured as the model is."""
    count = sndr.SETTLE + sndr.RECORD
    tone = amplitude * np.sin(2 * np.pi * sndr.TONE_BIN * np.arange(count) / sndr.RECORD)
    bits = np.empty(count)
    last, before = 0.0, 0.0
    for n, value in enumerate(tone):
        wanted = value - 2 * last + before
        bits[n] = 1.0 if wanted >= 0 else -1.0
        before, last = last, bits[n] - wanted
    return sndr.measure_sndr(bits, sndr.tone_frequency())


# known answers of the ideal set
def test_ideal_set_is_complete(ideal):
    values, tables = model_params.read_parameters(ideal)
    assert values["i_dac_a"] / values["i_dac_a"] * 0.25 == pytest.approx(
        model_params.input_for_level(tables, 1.0, values["i_dac_a"]), rel=1e-9)
    assert values["int2_zero_s"] == pytest.approx(1.5 * values["clock_period_s"])


def test_ideal_dc_mean_at_half_scale(icarus, ideal, tmp_path):
    bits = run_model(icarus, ideal, tmp_path / "dc.txt", 30 + stream.TAPS, offset=0.125)
    assert stream.sinc2_mean(bits, 30) == pytest.approx(0.5, abs=0.002)


def test_ideal_dc_mean_follows_the_sign(icarus, ideal, tmp_path):
    bits = run_model(icarus, ideal, tmp_path / "dc.txt", 30 + stream.TAPS, offset=-0.0625)
    assert stream.sinc2_mean(bits, 30) == pytest.approx(-0.25, abs=0.002)


def test_range_high_raises_the_dac_level(icarus, ideal, tmp_path):
    bits = run_model(icarus, ideal, tmp_path / "dc.txt", 30 + stream.TAPS, offset=0.125, range_high=True)
    assert stream.sinc2_mean(bits, 30) == pytest.approx(0.4, abs=0.002)


def test_ideal_sqnr_equals_the_discrete_time_loop(verilator, ideal, tmp_path):
    tables = sndr.load_parameters(ideal)
    amplitude = sndr.tone_amplitude(tables, tables["values"]["i_dac_a"], 0.5)
    assert amplitude == pytest.approx(0.125, rel=1e-6)
    bits = run_model(verilator, ideal, tmp_path / "tone.txt", sndr.SETTLE + sndr.RECORD,
                     amplitude=amplitude, frequency=sndr.tone_frequency())
    model = sndr.measure_sndr(bits, sndr.tone_frequency())
    reference = dt_loop_sqnr(0.5)
    print(f"ideal model {model:.2f} dB, discrete-time loop {reference:.2f} dB")
    assert model == pytest.approx(reference, abs=2.0)


def test_icarus_and_verilator_give_one_stream(icarus, verilator, tmp_path):
    # with a DC input and the same noise draws, the two simulators agree bit for bit
    params = noisy_set(tmp_path / "noisy")
    first = run_model(icarus, params, tmp_path / "icarus.txt", 1000, offset=0.1, seed=11)
    second = run_model(verilator, params, tmp_path / "verilator.txt", 1000, offset=0.1, seed=11)
    assert np.array_equal(first, second)


# noise
def noisy_set(folder, white=1e-12, flicker=1e-12, dac=1e-10):
    values, tables = model_params.ideal_parameters()
    values.update(noise_white_v2_per_hz=white, noise_flicker_v2=flicker, dac_noise_white_per_hz=dac,
                  dac_noise_flicker=0.0, dac_noise_white_high_per_hz=dac, dac_noise_flicker_high=0.0)
    model_params.write_parameters(folder, values, tables, "noisy set for a test")
    return folder / "params.txt"


def test_noise_is_seeded(icarus, tmp_path):
    params = noisy_set(tmp_path / "noisy")
    runs = [run_model(icarus, params, tmp_path / f"run{index}.txt", 400, offset=0.01, seed=seed)
            for index, seed in enumerate([5, 5, 6])]
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def tone_sndr(command, params, folder):
    tables = sndr.load_parameters(params)
    amplitude = sndr.tone_amplitude(tables, tables["values"]["i_dac_a"], 0.5)
    bits = run_model(command, params, folder / "tone.txt", sndr.SETTLE + sndr.RECORD,
                     amplitude=amplitude, frequency=sndr.tone_frequency())
    return sndr.measure_sndr(bits, sndr.tone_frequency()), amplitude


def test_input_noise_sets_the_sndr(verilator, tmp_path):
    # 1e-12 V2/Hz white and 1e-12 V2 of 1/f give 62 uV rms in band against 88 mV rms of signal
    params = noisy_set(tmp_path / "noisy", white=1e-12, flicker=1e-12, dac=0.0)
    result, amplitude = tone_sndr(verilator, params, tmp_path)
    noise = math.sqrt(1e-12 * 3900 + 1e-12 * math.log(40))
    expected = 20 * math.log10(amplitude / math.sqrt(2) / noise)
    print(f"input noise: model {result:.2f} dB, expected {expected:.2f} dB")
    assert result == pytest.approx(expected, abs=1.0)


def test_dac_level_noise_scales_the_signal(verilator, tmp_path):
    # 1000 ppm of in-band level noise on a signal that uses half the DAC level gives about 60 dB
    params = noisy_set(tmp_path / "noisy", white=0.0, flicker=0.0, dac=1e-6 ** 2 * 1e6 / 3900)
    result, _ = tone_sndr(verilator, params, tmp_path)
    print(f"DAC level noise: model {result:.2f} dB, expected about 60 dB")
    assert result == pytest.approx(60.0, abs=2.0)


# parameter files that must stop the model
def broken_set(tmp_path, change):
    params = tmp_path / "params.txt"
    values, tables = model_params.ideal_parameters()
    model_params.write_parameters(tmp_path, values, tables, "broken set for a test")
    change(params)
    return params


def expect_stop(command, params, tmp_path, words):
    with pytest.raises(sndr.ModelError) as error:
        run_model(command, params, tmp_path / "out.txt", 10, offset=0.1)
    assert words in str(error.value)


def test_missing_parameter_file_stops_the_model(icarus, tmp_path):
    expect_stop(icarus, tmp_path / "absent.txt", tmp_path, "cannot open parameter file")


def test_empty_parameter_file_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: path.write_text(""))
    expect_stop(icarus, params, tmp_path, "holds no parameters")


def test_garbled_line_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: path.write_text(
        path.read_text().replace("c1_f = ", "c1_f := ")))
    expect_stop(icarus, params, tmp_path, "not a 'name = value' line")


def test_garbled_number_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: path.write_text(
        path.read_text().replace("c1_f = 2.000000000e-11", "c1_f = 2.0e-11x")))
    expect_stop(icarus, params, tmp_path, "c1_f = 2.0e-11x is not a number")


def test_missing_name_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: path.write_text(
        "\n".join(line for line in path.read_text().splitlines() if not line.startswith("int2_zero_s"))))
    expect_stop(icarus, params, tmp_path, "parameter int2_zero_s is missing")


def test_missing_dac_v1_term_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: path.write_text(
        "\n".join(line for line in path.read_text().splitlines()
                  if not line.startswith("dac_v1_odd_high_ppm_per_v4"))))
    expect_stop(icarus, params, tmp_path, "parameter dac_v1_odd_high_ppm_per_v4 is missing")


def test_missing_table_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: (path.parent / "gm_table_high.txt").unlink())
    expect_stop(icarus, params, tmp_path, "cannot open table")


def test_garbled_table_stops_the_model(icarus, tmp_path):
    def garble(path):
        table = path.parent / "gm_table.txt"
        lines = table.read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        table.write_text("\n".join(lines) + "\n")
    params = broken_set(tmp_path, garble)
    expect_stop(icarus, params, tmp_path, "expected 'v_id i_od'")


@pytest.mark.parametrize("change, words", [
    (lambda path: path.unlink(), "no such parameter file"),
    (lambda path: path.write_text(""), "holds no parameters"),
    (lambda path: path.write_text(path.read_text().replace("c1_f = ", "c1_f : ")), "not a 'name = value' line"),
    (lambda path: path.write_text(path.read_text().replace("= 2.000000000e-11", "= 2e-11x")), "is not a number"),
    (lambda path: path.write_text(path.read_text().replace("int2_zero_s =", "int2_zeros =")), "missing int2_zero_s"),
])
def test_parameter_reader_refuses(tmp_path, change, words):
    params = broken_set(tmp_path, change)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_params.py"), "check", str(params)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert words in result.stderr


# quantizer timing
PERIOD = 976.5625e-9
KNOWN_UP = [2e-9, 4e-9, 8e-9, 16e-9]
KNOWN_DOWN = [3e-9, 6e-9, 12e-9, 30e-9]


@pytest.fixture(scope="module")
def timing_harness(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    image = tmp_path_factory.mktemp("timing") / "timing.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_timing_tb", "-o", str(image),
                             str(ROOT / "model" / "decant_model.sv"), str(CASES / "model_timing_tb.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ["vvp", "-n", str(image)]


def timed_set(folder, up, down, hysteresis=0.0, offset=0.0, hold=0.0, **changes):
    values, tables = model_params.ideal_parameters()
    values.update(quantizer_hysteresis_v=hysteresis, quantizer_offset_v=offset, quantizer_hold_v=hold,
                  **changes)
    tables["quantizer_table"] = (np.array(model_params.TIMING_OVERDRIVES), np.array(up), np.array(down))
    model_params.write_parameters(folder, values, tables, "timed set for a test")
    return folder / "params.txt"


def run_timing(command, params, path, clocks=400, offset=0.05):
    result = subprocess.run(command + [f"+params={params}", f"+log={path}", f"+clocks={clocks}",
                                       f"+offset_v={offset}"], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and "fatal" not in result.stdout.lower(), result.stdout[-2000:]
    points, clock_rows = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[0] == "point":
            points.append([float(word) for word in words[1:]])
        elif words[0] == "clock":
            clock_rows.append([float(word) for word in words[1:]])
    assert len(clock_rows) == clocks
    return np.array(points), np.array(clock_rows)


def table_time(times, overdrive):
    """Switching time from a four-decade table, by the rule in the model note."""
    if overdrive >= 0.1:
        return times[0]
    if overdrive <= 0:
        return math.inf
    position = math.log10(0.1 / overdrive)
    if position >= 3:
        return times[3] + max(times[3] - times[2], 0.0) * (position - 3)
    index = int(position)
    return times[index] + (position - index) * (times[index + 1] - times[index])


def check_clocks(rows, up, down, hysteresis, offset, hold):
    """Every clock against the rule; returns the counts of rises, falls and kept bits."""
    counts = {"rise": 0, "fall": 0, "held below hold": 0, "held unresolved": 0}
    for held, decision, trip, v2, overdrive, dout, state, delay in rows:
        assert dout == state, "dout differs from the DAC state"
        assert trip == pytest.approx(offset + (-hysteresis if held else hysteresis), rel=1e-8, abs=1e-15)
        assert decision == (1 if v2 > trip else 0)
        assert overdrive == pytest.approx(abs(v2 - trip), rel=1e-8, abs=1e-15)
        wanted = table_time(up if decision else down, overdrive)
        if decision == held:
            assert dout == held and delay < 0
        elif overdrive < hold:
            assert dout == held and delay < 0
            counts["held below hold"] += 1
        elif wanted >= PERIOD / 2:
            assert dout == held and delay < 0
            counts["held unresolved"] += 1
        else:
            assert dout == decision
            assert delay * 1e-9 == pytest.approx(wanted, abs=2e-12)
            counts["rise" if decision else "fall"] += 1
    return counts


def test_known_table_gives_known_switching_times(timing_harness, tmp_path):
    params = timed_set(tmp_path / "timed", KNOWN_UP, KNOWN_DOWN)
    points, _ = run_timing(timing_harness, params, tmp_path / "timing.txt", clocks=10)
    known = {0.5: (2e-9, 3e-9), 0.1: (2e-9, 3e-9), 0.01: (4e-9, 6e-9), 0.001: (8e-9, 12e-9),
             0.0005: (10.40824e-9, 17.41854e-9), 1e-6: (32e-9, 66e-9)}
    for overdrive, up, down in points:
        if overdrive in known:
            assert (up, down) == pytest.approx(known[overdrive], abs=1e-14)
        if overdrive == 0:
            assert up >= PERIOD / 2 and down >= PERIOD / 2
        else:
            assert up == pytest.approx(table_time(KNOWN_UP, overdrive), abs=1e-15)
            assert down == pytest.approx(table_time(KNOWN_DOWN, overdrive), abs=1e-15)


def test_loop_switches_at_the_table_time_in_both_directions(timing_harness, tmp_path):
    params = timed_set(tmp_path / "timed", KNOWN_UP, KNOWN_DOWN, hysteresis=5e-4, offset=2e-4)
    _, rows = run_timing(timing_harness, params, tmp_path / "timing.txt")
    counts = check_clocks(rows, KNOWN_UP, KNOWN_DOWN, 5e-4, 2e-4, 0.0)
    print(f"switching: {counts}")
    assert counts["rise"] > 50 and counts["fall"] > 50


def test_bit_is_kept_below_the_hold_overdrive(timing_harness, tmp_path):
    params = timed_set(tmp_path / "timed", [27e-9] * 4, [27.5e-9] * 4, hold=4e-3)
    _, rows = run_timing(timing_harness, params, tmp_path / "timing.txt")
    counts = check_clocks(rows, [27e-9] * 4, [27.5e-9] * 4, 0.0, 0.0, 4e-3)
    print(f"hold: {counts}")
    assert counts["held below hold"] > 5 and counts["rise"] > 50


def test_decision_after_the_falling_edge_keeps_the_bit(timing_harness, tmp_path):
    up, down = [2e-9, 700e-9, 900e-9, 900e-9], [3e-9, 800e-9, 950e-9, 950e-9]
    params = timed_set(tmp_path / "timed", up, down)
    _, rows = run_timing(timing_harness, params, tmp_path / "timing.txt")
    counts = check_clocks(rows, up, down, 0.0, 0.0, 0.0)
    print(f"slow table: {counts}")
    assert counts["held unresolved"] > 5 and counts["rise"] > 20


def change_timing(change):
    def apply(path):
        table = path.parent / "quantizer_table.txt"
        lines = table.read_text().splitlines()
        table.write_text("\n".join(change(lines)) + "\n")
    return apply


def test_timing_table_in_the_wrong_order_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, change_timing(lambda lines: [lines[0], lines[2], lines[1]] + lines[3:]))
    expect_stop(icarus, params, tmp_path, "overdrive 0.01 V where 0.1 V belongs")


def test_timing_table_with_a_missing_point_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, change_timing(lambda lines: lines[:-1]))
    expect_stop(icarus, params, tmp_path, "holds 3 overdrives, not 4")


# DAC transition charge
def pulse_run(command, folder, range_high=False, **pulse):
    values = {"dac_pulse_even_ppm": 0.0, "dac_pulse_odd_ppm": 0.0, "dac_pulse_even_high_ppm": 0.0,
              "dac_pulse_odd_high_ppm": 0.0}
    values.update(pulse)
    params = timed_set(folder, [0.0] * 4, [0.0] * 4, **values)
    bits = run_model(command, params, folder / "dc.txt", 20000, offset=0.1, range_high=range_high)
    return bits.mean(), np.count_nonzero(np.diff(bits)) / (bits.size - 1)


@pytest.mark.parametrize("range_high", [False, True])
def test_even_pulse_charge_moves_the_mean_by_the_transition_density(verilator, tmp_path, range_high):
    # a charge towards a 1 at every transition is fed back as more 1, so the stream gives fewer
    name = "dac_pulse_even_high_ppm" if range_high else "dac_pulse_even_ppm"
    other = "dac_pulse_even_ppm" if range_high else "dac_pulse_even_high_ppm"
    clean, _ = pulse_run(verilator, tmp_path / "clean", range_high)
    pulsed, density = pulse_run(verilator, tmp_path / "pulsed", range_high, **{name: 20000.0})
    print(f"mean {clean:.5f} without, {pulsed:.5f} with 2 % a transition at density {density:.3f}")
    assert pulsed - clean == pytest.approx(-0.02 * density, rel=0.05)

    # the other range's charge leaves this range alone
    unmoved, _ = pulse_run(verilator, tmp_path / "other", range_high, **{other: 20000.0})
    assert unmoved == pytest.approx(clean, abs=3e-4)


def test_odd_pulse_charge_leaves_the_mean(verilator, tmp_path):
    # a charge of the data's sign at each transition is a first difference of the stream
    clean, _ = pulse_run(verilator, tmp_path / "clean")
    pulsed, density = pulse_run(verilator, tmp_path / "pulsed", dac_pulse_odd_ppm=20000.0)
    print(f"mean {clean:.5f} without, {pulsed:.5f} with 2 % odd at density {density:.3f}")
    assert pulsed == pytest.approx(clean, abs=3e-4)


# DAC transition charge against v1
V1_TERMS = {"dac_pulse_even_ppm": 150.0, "dac_pulse_odd_ppm": -1800.0, "dac_v1_even_ppm_per_v": 3e5,
            "dac_v1_even_ppm_per_v3": 5e6, "dac_v1_odd_ppm_per_v2": -4e4, "dac_v1_odd_ppm_per_v4": 1.5e6}
SWITCH = 5e-9


def in_range(name, range_high):
    return name.replace("_ppm", "_high_ppm", 1) if range_high else name


@pytest.fixture(scope="module")
def dac_v1_harness(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    image = tmp_path_factory.mktemp("dac_v1") / "dac_v1.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_dac_v1_tb", "-o", str(image),
                             str(ROOT / "model" / "decant_model.sv"), str(CASES / "model_dac_v1_tb.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ["vvp", "-n", str(image)]


def run_transitions(command, params, path, range_high, count=400, offset=0.05):
    result = subprocess.run(command + [f"+params={params}", f"+log={path}", f"+transitions={count}",
                                       f"+switch_ns={SWITCH * 1e9}", f"+offset_v={offset}",
                                       f"+range_high={1 if range_high else 0}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and "fatal" not in result.stdout.lower(), result.stdout[-2000:]
    rows = np.array([[float(word) for word in line.split()[1:]] for line in path.read_text().splitlines()])
    assert rows.shape == (count, 3)
    return rows


def expected_jump(values, v1, rising, range_high):
    """Step of v1 at a transition, from the charge in ppm of I_dac·T towards a 1."""
    term = lambda name: values[in_range(name, range_high)]
    even = term("dac_pulse_even_ppm") + term("dac_v1_even_ppm_per_v") * v1 + term("dac_v1_even_ppm_per_v3") * v1 ** 3
    odd = (term("dac_pulse_odd_ppm") + term("dac_v1_odd_ppm_per_v2") * v1 ** 2
           + term("dac_v1_odd_ppm_per_v4") * v1 ** 4)
    sign = np.where(rising, 1.0, -1.0)
    level = values["i_dac_high_a"] if range_high else values["i_dac_a"]
    return -1e-6 * (even + sign * odd) * level * values["clock_period_s"] / (2 * values["c1_f"])


@pytest.mark.parametrize("range_high", [False, True])
def test_transition_charge_follows_v1_at_the_switching_instant(dac_v1_harness, tmp_path, range_high):
    # the other range gets other terms, so that a swapped range shows
    terms = {in_range(name, range_high): value for name, value in V1_TERMS.items()}
    terms.update({in_range(name, not range_high): -2 * value for name, value in V1_TERMS.items()})
    params = timed_set(tmp_path / "terms", [SWITCH] * 4, [SWITCH] * 4, **terms)
    values, _ = model_params.read_parameters(params)
    rows = run_transitions(dac_v1_harness, params, tmp_path / "transitions.txt", range_high)
    rising, before, after = rows[:, 0] == 1, rows[:, 1], rows[:, 2]
    print(f"{rising.sum()} rising and {(~rising).sum()} falling transitions, v1 from "
          f"{1e3 * before.min():.1f} to {1e3 * before.max():.1f} mV")
    assert rising.sum() > 100 and (~rising).sum() > 100
    assert before.min() < -0.02 and before.max() > 0.02

    # every step against the equation, to far less than the v1 terms' own part
    jump = after - before
    wanted = expected_jump(values, before, rising, range_high)
    print(f"worst error {np.max(np.abs(jump - wanted)):.3e} V on steps up to {np.max(np.abs(wanted)):.3e} V")
    assert jump == pytest.approx(wanted, rel=0, abs=1e-9)

    # without the v1 terms the steps would be far off
    plain = {**values, **{name: 0.0 for name in values if name.startswith("dac_v1_")}}
    assert np.median(np.abs(jump - expected_jump(plain, before, rising, range_high))) > 1e-5
