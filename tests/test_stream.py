"""Stream tool tests"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "stream.py"
CASES = ROOT / "tests" / "cases"
PERIOD = 976.5625e-9
EDGE = 1e-9


def load_tool():
    spec = importlib.util.spec_from_file_location("stream_tool", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stream = load_tool()


def write_record(path, bits, valid_clock=20, clock_high=1.8, dout_high=1.8,
                 names=("time", "v(clk)", "v(dout)", "v(valid)"), valid_rises=True, release=None):
    """Write a wrdata-style record whose samples after valid are exactly bits.

    With release = (clock, name), a fourth column steps from 0.4 to 0 between that
    clock's rising edge and its sampling edge, so bit number clock is the first after it.
    """
    clocks = valid_clock + len(bits)
    start = 0.5e-6

    # build the clock
    clock_points = [(0.0, 0.0)]
    for index in range(clocks):
        rise = start + index * PERIOD
        clock_points += [(rise, 0.0), (rise + EDGE, clock_high),
                         (rise + PERIOD / 2, clock_high), (rise + PERIOD / 2 + EDGE, 0.0)]

    # change dout 20 ns after each rising edge
    levels = [0] * valid_clock + list(bits)
    dout_points = [(0.0, 0.0)]
    for index in range(clocks):
        change = start + index * PERIOD + 20e-9
        previous = dout_points[-1][1]
        dout_points += [(change, previous), (change + EDGE, dout_high * levels[index])]

    # raise valid just after the rising edge of valid_clock
    valid_time = start + valid_clock * PERIOD + 5e-9
    valid_level = clock_high if valid_rises else 0.0
    valid_points = [(0.0, 0.0), (valid_time, 0.0), (valid_time + EDGE, valid_level)]

    signals = [clock_points, dout_points, valid_points]
    if release is not None:
        release_clock, release_name = release
        step = start + (valid_clock + release_clock) * PERIOD + 100e-9
        signals.append([(0.0, 0.4), (step, 0.4), (step + EDGE, 0.0)])
        names = tuple(names) + (release_name,)

    time = sorted({point[0] for points in signals for point in points})
    time = np.array(time)
    columns = [time]
    for points in signals:
        x, y = zip(*points)
        columns.append(np.interp(time, x, y))
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                            capture_output=True, text=True, timeout=60)
    return result


def mean_of(path, settle=0, name="mean_test"):
    result = run("mean", path, "--settle", settle, "--name", name)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    label, value = lines[0].split(" = ")
    assert label == name
    return float(value)


def pattern(cycle, count):
    return [cycle[index % len(cycle)] for index in range(count)]


# window shape
def test_window_has_127_taps_and_sums_to_one():
    window = stream.sinc2_window()
    assert window.size == 127
    assert window.sum() == pytest.approx(1.0, abs=1e-12)


def test_window_is_a_triangle_of_two_64_boxcars():
    window = stream.sinc2_window() * 64 * 64
    expected = np.concatenate([np.arange(1, 65), np.arange(63, 0, -1)])
    assert np.allclose(window, expected)
    assert np.argmax(window) == 63


# known densities
def test_all_ones_gives_plus_one(tmp_path):
    path = write_record(tmp_path / "ones.txt", [1] * 127)
    assert mean_of(path) == pytest.approx(1.0, abs=1e-6)


def test_all_zeros_gives_minus_one(tmp_path):
    path = write_record(tmp_path / "zeros.txt", [0] * 127)
    assert mean_of(path) == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("cycle, expected", [
    ([1, 1, 1, 0], 0.5),
    ([1, 0, 0, 0], -0.5),
    ([1, 1, 0, 1, 0, 1, 0, 1], 0.25),
    ([1, 0], 0.0),
])
def test_repeating_pattern_gives_its_mean(tmp_path, cycle, expected):
    path = write_record(tmp_path / "pattern.txt", pattern(cycle, 140))
    assert mean_of(path) == pytest.approx(expected, abs=1e-6)


def test_scale_and_sign_errors_are_caught(tmp_path):
    # Use a density whose doubled, negated or 0/1 mean would each land on another value.
    path = write_record(tmp_path / "quarter.txt", pattern([1, 1, 0, 1, 0, 1, 0, 1], 127))
    mean = mean_of(path)
    for wrong in (0.5, -0.25, 0.625, 0.125):
        assert abs(mean - wrong) > 0.1
    assert mean == pytest.approx(0.25, abs=1e-6)


def test_dout_on_its_own_supply_level(tmp_path):
    path = write_record(tmp_path / "levels.txt", pattern([1, 1, 1, 0], 127),
                        clock_high=1.98, dout_high=1.62)
    assert mean_of(path) == pytest.approx(0.5, abs=1e-6)


def test_bare_column_names_are_accepted(tmp_path):
    path = write_record(tmp_path / "bare.txt", [1] * 127, names=("time", "clk", "dout", "valid"))
    assert mean_of(path) == pytest.approx(1.0, abs=1e-6)


def test_window_weights_the_samples(tmp_path):
    # One 1 at the window centre among zeros moves the mean by twice the centre tap.
    bits = [0] * 127
    bits[63] = 1
    path = write_record(tmp_path / "centre.txt", bits)
    assert mean_of(path) == pytest.approx(-1 + 2 * 64 / 4096, abs=1e-6)


# settling
def test_settle_skips_exactly_n_clocks(tmp_path):
    settle = 30
    path = write_record(tmp_path / "settle.txt", [1] * settle + [0] * 127)
    assert mean_of(path, settle=settle) == pytest.approx(-1.0, abs=1e-6)
    assert mean_of(path, settle=settle - 1) == pytest.approx(-1 + 2 / 4096, abs=1e-6)
    assert mean_of(path, settle=0) == pytest.approx(-1 + 2 * sum(range(1, 31)) / 4096, abs=1e-6)


def test_sampling_starts_after_valid(tmp_path):
    # Ones before valid must not reach the window.
    path = write_record(tmp_path / "before.txt", [0] * 127, valid_clock=40)
    text = path.read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    for row in rows:
        if float(row[0]) < 0.5e-6 + 30 * PERIOD:
            row[2] = f"{1.8:.9e}"
    path.write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    assert mean_of(path) == pytest.approx(-1.0, abs=1e-6)


# window after a release
def release_mean(path, settle=64, release="vin"):
    result = run("mean", path, "--settle", settle, "--release", release, "--name", "mean_release")
    assert result.returncode == 0, result.stderr
    label, value = result.stdout.strip().split(" = ")
    assert label == "mean_release"
    return float(value)


def test_release_window_starts_64_clocks_after_the_step(tmp_path):
    # Ones everywhere except exactly the 127 samples that start 64 after the release.
    release_clock = 32
    bits = [1] * (release_clock + 64) + [0] * 127 + [1] * 20
    path = write_record(tmp_path / "release.txt", bits, release=(release_clock, "vin"))
    assert release_mean(path) == pytest.approx(-1.0, abs=1e-6)

    # One clock early or late brings a one in at an end tap of weight 1/4096.
    assert release_mean(path, settle=63) == pytest.approx(-1 + 2 / 4096, abs=1e-6)
    assert release_mean(path, settle=65) == pytest.approx(-1 + 2 / 4096, abs=1e-6)


def test_release_window_gives_a_known_mean(tmp_path):
    release_clock = 32
    bits = [1] * (release_clock + 64) + pattern([1, 1, 0, 1, 0, 1, 0, 1], 127) + [0] * 10
    path = write_record(tmp_path / "quarter.txt", bits, release=(release_clock, "vin"))
    mean = release_mean(path)
    assert mean == pytest.approx(0.25, abs=1e-6)
    assert abs(mean - 0.5) > 0.1 and abs(mean - 0.125) > 0.1


def test_release_counts_from_the_step_not_from_valid(tmp_path):
    # Moving the step by one clock moves the window by one clock.
    bits = [1] * 96 + [0] * 127 + [1] * 20
    path = write_record(tmp_path / "moved.txt", bits, release=(33, "vin"))
    assert release_mean(path) == pytest.approx(-1 + 2 / 4096, abs=1e-6)


def test_missing_release_column_fails(tmp_path):
    path = write_record(tmp_path / "norelease.txt", [1] * 300)
    expect_failure(run("mean", path, "--settle", 64, "--release", "vin", "--name", "m"), "no column for vin")


def test_release_without_a_step_fails(tmp_path):
    path = write_record(tmp_path / "flat.txt", [1] * 300, release=(32, "vin"))
    lines = path.read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:-1] + ["4.0e-01"]) for line in lines[1:]]
    path.write_text("\n".join(flat) + "\n")
    expect_failure(run("mean", path, "--settle", 64, "--release", "vin", "--name", "m"), "no step")


def test_release_before_valid_fails(tmp_path):
    path = write_record(tmp_path / "early.txt", [1] * 300, release=(-5, "vin"))
    expect_failure(run("mean", path, "--settle", 64, "--release", "vin", "--name", "m"), "before valid")


def test_release_window_beyond_the_record_fails(tmp_path):
    path = write_record(tmp_path / "short.txt", [1] * 200, release=(32, "vin"))
    expect_failure(run("mean", path, "--settle", 64, "--release", "vin", "--name", "m"), "too few samples")


def test_garbled_release_column_fails(tmp_path):
    path = write_record(tmp_path / "garbled.txt", [1] * 300, release=(32, "vin"))
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1] + ["0.4x"])
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run("mean", path, "--settle", 64, "--release", "vin", "--name", "m"), "not a number")


# output discipline
def test_stdout_holds_only_the_figure(tmp_path):
    path = write_record(tmp_path / "out.txt", [1] * 127)
    result = run("mean", path, "--settle", 0, "--name", "mean_after")
    assert result.returncode == 0
    assert result.stdout == "mean_after = 1.000000\n"
    assert "valid rises" in result.stderr


def test_spectrum_prints_no_figure_unless_asked(tmp_path):
    path = write_record(tmp_path / "spectrum.txt", pattern([1, 1, 1, 0], 300))
    output = tmp_path / "psd.txt"
    result = run("spectrum", path, "--output", output)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    assert output.is_file()


def test_spectrum_finds_a_tone(tmp_path):
    # Modulate a coherent tone with an ideal second-order loop; the in-band SNDR at OSR 32 is high.
    count = 4096
    tone = 0.5 * np.sin(2 * np.pi * 11 * np.arange(count) / count)
    first, second, bits = 0.0, 0.0, []
    for value in tone:
        bit = 1 if second >= 0 else 0
        feedback = 2 * bit - 1
        first += value - feedback
        second += first - 2 * feedback
        bits.append(bit)
    path = write_record(tmp_path / "tone.txt", bits)
    result = run("spectrum", path, "--band", 16000, "--name", "sndr_db")
    assert result.returncode == 0, result.stderr
    label, value = result.stdout.strip().split(" = ")
    assert label == "sndr_db"
    assert float(value) > 40
    assert "tone at 2750.0 Hz" in result.stderr


# failures
def expect_failure(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def test_missing_file_fails(tmp_path):
    expect_failure(run("mean", tmp_path / "absent.txt", "--name", "m"), "no such file")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    expect_failure(run("mean", path, "--name", "m"), "empty")


def test_garbled_file_fails(tmp_path):
    path = write_record(tmp_path / "garbled.txt", [1] * 127)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run("mean", path, "--name", "m"), "not a number")


def test_truncated_row_fails(tmp_path):
    path = write_record(tmp_path / "truncated.txt", [1] * 127)
    path.write_text(path.read_text()[:-30])
    expect_failure(run("mean", path, "--name", "m"), "values under")


def test_missing_header_fails(tmp_path):
    path = write_record(tmp_path / "headless.txt", [1] * 127)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    expect_failure(run("mean", path, "--name", "m"), "no header")


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path / "columns.txt", [1] * 127, names=("time", "v(clk)", "v(q)", "v(valid)"))
    expect_failure(run("mean", path, "--name", "m"), "no column for dout")


def test_too_few_samples_fails(tmp_path):
    path = write_record(tmp_path / "short.txt", [1] * 126)
    expect_failure(run("mean", path, "--name", "m"), "too few samples")


def test_settle_beyond_the_record_fails(tmp_path):
    path = write_record(tmp_path / "settle.txt", [1] * 150)
    expect_failure(run("mean", path, "--settle", 30, "--name", "m"), "too few samples")


def test_valid_never_rising_fails(tmp_path):
    path = write_record(tmp_path / "novalid.txt", [1] * 127, valid_rises=False)
    expect_failure(run("mean", path, "--name", "m"), "valid never rises")


def test_ngspice_record_is_read(tmp_path):
    # A short record written by ngspice itself: read, then refused for its length.
    result = run("mean", CASES / "stream_ngspice_short.txt", "--name", "m")
    expect_failure(result, "too few samples")
    assert "valid rises" in result.stderr


# dout against the DAC state
def write_dac_record(path, bits, dac, dac_high=1.8, clock_high=1.8, names=None):
    """Write a record with dp and dn beside dout; dac holds the DAC's (dp, dn) levels in 0/1 per bit.

    Before valid the DAC follows dout; dp and dn change 25 ns after each rising edge.
    """
    valid_clock = 20
    write_record(path, bits, valid_clock=valid_clock, clock_high=clock_high)
    lines = path.read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in lines[1:]])

    # hold each clock's gate levels from 25 ns after its rising edge
    start = 0.5e-6
    gates = [(0, 1)] * valid_clock + list(dac)
    changes = start + np.arange(len(gates)) * PERIOD + 25e-9
    index = np.searchsorted(changes, time, side="right") - 1
    dp = np.array([0.0 if i < 0 else dac_high * gates[i][0] for i in index])
    dn = np.array([dac_high if i < 0 else dac_high * gates[i][1] for i in index])

    header = names or "time v(clk) v(dout) v(valid) v(xdut.dp) v(xdut.dn)"
    rows = [f"{line} {p:.9e} {n:.9e}" for line, p, n in zip(lines[1:], dp, dn)]
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def follow(bits):
    return [(1, 0) if bit else (0, 1) for bit in bits]


def mismatches_of(path, *extra):
    result = run("dac", path, *extra)
    assert result.returncode == 0, result.stderr
    label, value = result.stdout.strip().split(" = ")
    assert label == "dout_dac_mismatches"
    return int(value)


def test_dac_that_follows_dout_has_no_mismatch(tmp_path):
    bits = pattern([1, 1, 0, 1, 0, 0, 0, 1], 64)
    path = write_dac_record(tmp_path / "follow.txt", bits, follow(bits))
    assert mismatches_of(path) == 0


def test_planted_mismatches_of_both_signs_are_counted(tmp_path):
    bits = pattern([1, 0, 0, 1], 64)
    dac = follow(bits)
    dac[5] = (1, 0)
    dac[9] = (1, 0)
    dac[12] = (0, 1)
    path = write_dac_record(tmp_path / "planted.txt", bits, dac)
    result = run("dac", path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "dout_dac_mismatches = 3\n"
    assert "1 with dout 1 and the DAC at 0, 2 with dout 0 and the DAC at 1" in result.stderr


def test_dac_in_neither_state_is_a_mismatch(tmp_path):
    bits = pattern([1, 0], 40)
    dac = follow(bits)
    dac[3] = (1, 1)
    dac[4] = (0, 0)
    path = write_dac_record(tmp_path / "neither.txt", bits, dac)
    assert mismatches_of(path) == 2


def test_dac_one_clock_late_mismatches_at_every_change(tmp_path):
    # A DAC retimed alone that shows the previous bit differs from dout at each transition.
    bits = pattern([1, 1, 0, 1, 0, 0, 0, 1], 64)
    late = follow([0] + bits[:-1])
    path = write_dac_record(tmp_path / "late.txt", bits, late)
    changes = sum(1 for before, after in zip([0] + bits[:-1], bits) if before != after)
    assert changes == 33
    assert mismatches_of(path) == changes


def test_dac_on_its_own_supply_level(tmp_path):
    bits = pattern([1, 0, 0], 30)
    dac = follow(bits)
    dac[7] = (0, 1) if bits[7] else (1, 0)
    path = write_dac_record(tmp_path / "levels.txt", bits, dac, dac_high=1.98, clock_high=1.62)
    assert mismatches_of(path) == 1


def test_dac_record_written_by_ngspice(tmp_path):
    # Hierarchical column names as ngspice writes them; one clock holds both gates high.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = subprocess.run(["ngspice", "-b", str(CASES / "stream_dac_short.sp")], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert deck.returncode == 0, deck.stdout + deck.stderr
    result = run("dac", tmp_path / "stream_dac_short.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "dout_dac_mismatches = 1\n"
    assert "0 with dout 1 and the DAC at 0, 0 with dout 0 and the DAC at 1, 1 with the DAC in neither state" \
        in result.stderr


def test_dac_missing_file_fails(tmp_path):
    expect_failure(run("dac", tmp_path / "absent.txt"), "no such file")


def test_dac_missing_gate_column_fails(tmp_path):
    expect_failure(run("dac", CASES / "stream_ngspice_short.txt"), "no column for xdut.dp")


def test_dac_garbled_gate_value_fails(tmp_path):
    bits = pattern([1, 0], 40)
    path = write_dac_record(tmp_path / "garbled.txt", bits, follow(bits))
    lines = path.read_text().splitlines()
    lines[60] = " ".join(lines[60].split()[:-1] + ["1.8v"])
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run("dac", path), "not a number")


def test_dac_gates_never_high_fails(tmp_path):
    bits = pattern([1, 0], 40)
    path = write_dac_record(tmp_path / "dead.txt", bits, [(0, 0)] * len(bits), dac_high=0.0)
    expect_failure(run("dac", path), "never go high")


def test_dac_without_valid_fails(tmp_path):
    path = write_record(tmp_path / "novalid.txt", [1] * 40, valid_rises=False)
    lines = path.read_text().splitlines()
    rows = [f"{line} 0.0 1.8" for line in lines[1:]]
    path.write_text("\n".join(["time v(clk) v(dout) v(valid) v(xdut.dp) v(xdut.dn)"] + rows) + "\n")
    expect_failure(run("dac", path), "valid never rises")
