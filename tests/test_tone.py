"""Tone comparison tests"""

import math

import numpy as np
import pytest

from model_tools import ROOT, load

tone = load("tone", ROOT / "tools" / "tone.py")

RATE = tone.RATE
COUNT = tone.RECORD


def sine(amplitude, tone_bin, count=COUNT, phase=0.2):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * tone_bin * index / count + phase)


# known spectra
def test_sndr_of_a_tone_beside_a_smaller_one():
    samples = sine(0.5, tone.TONE_BIN) + sine(0.005, 13)
    sndr_db, _, _ = tone.figures_of(samples)
    assert sndr_db == pytest.approx(40.0, abs=0.05)


def test_twice_the_small_tone_is_6_db_less():
    small = tone.figures_of(sine(0.5, tone.TONE_BIN) + sine(0.005, 13))[0]
    large = tone.figures_of(sine(0.5, tone.TONE_BIN) + sine(0.01, 13))[0]
    assert small - large == pytest.approx(20 * math.log10(2), abs=0.05)


def test_noise_from_4_to_64_khz_holds_a_tone_there():
    _, noise_db, _ = tone.figures_of(sine(0.5, tone.TONE_BIN) + sine(0.01, 100))
    assert noise_db == pytest.approx(10 * math.log10(0.01 ** 2 / 2), abs=0.05)


def test_noise_band_leaves_out_the_signal_band_and_beyond_64_khz():
    inside = tone.figures_of(sine(0.5, tone.TONE_BIN) + sine(0.01, 100) + sine(0.01, 12))[1]
    outside = tone.figures_of(sine(0.5, tone.TONE_BIN) + sine(0.01, 100) + sine(0.01, 400))[1]
    alone = tone.figures_of(sine(0.5, tone.TONE_BIN) + sine(0.01, 100))[1]
    assert inside == pytest.approx(alone, abs=0.01)
    assert outside == pytest.approx(alone, abs=0.01)


def test_tone_off_its_bin_fails():
    with pytest.raises(tone.ToneError):
        tone.figures_of(sine(0.5, tone.TONE_BIN + 0.5) + sine(0.005, 13))


def test_short_record_gives_noise_without_sndr():
    count = 1024
    samples = sine(0.5, 1.25, count) + sine(0.01, 25, count)
    sndr_db, noise_db, _ = tone.figures_of(samples)
    assert sndr_db is None
    assert noise_db == pytest.approx(10 * math.log10(0.01 ** 2 / 2), abs=0.05)


# record length and stop time
def test_record_length_from_the_environment(monkeypatch):
    monkeypatch.delenv("TONE_CLOCKS", raising=False)
    assert tone.record_length() == 4096
    monkeypatch.setenv("TONE_CLOCKS", "1024")
    assert tone.record_length() == 1024
    for text in ("many", "100"):
        monkeypatch.setenv("TONE_CLOCKS", text)
        with pytest.raises(tone.ToneError):
            tone.record_length()


def test_stop_time_covers_wake_up_settling_and_record(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param tstop=1m vtone=0.125\n.end\n")
    tone.set_stop_time(deck, 4096)
    words = deck.read_text().splitlines()[1].split()
    stop = float(words[1].split("=")[1])
    assert stop == pytest.approx(1e-6 + (20 + 64 + 4096) / RATE)
    assert words[2] == "vtone=0.125"


def test_stop_time_needs_its_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param vtone=0.125\n.end\n")
    with pytest.raises(tone.ToneError):
        tone.set_stop_time(deck, 4096)


# model parameters with the noise off
def test_quiet_parameters_zero_every_noise_density(tmp_path):
    params = tmp_path / "params.txt"
    values, tables = tone.model_params.ideal_parameters()
    noisy = {**values, "noise_white_v2_per_hz": 1e-15, "dac_noise_flicker": 1e-9}
    tone.model_params.write_parameters(tmp_path, noisy, tables, "test")
    quiet = tone.quiet_parameters(params)
    read, _ = tone.model_params.read_parameters(quiet)
    assert all(read[name] == 0 for name in tone.QUIET)
    assert read["c1_f"] == pytest.approx(values["c1_f"])


def test_quiet_parameters_fail_on_a_missing_density(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("clock_period_s = 1e-6\n")
    with pytest.raises(tone.ToneError):
        tone.quiet_parameters(params)


# quantizer probe
def write_probe(path, delays_ns, v2_at_edges):
    period = 1 / RATE
    rows, level = [], 0.0
    for index, (delay, v2) in enumerate(zip(delays_ns, v2_at_edges)):
        edge = (index + 1) * period
        level = 1.8 - level
        for time_point, clock, dp in [(edge - 2e-9, 0.0, 1.8 - level), (edge - 1e-9, 0.0, 1.8 - level),
                                      (edge + 1e-9, 1.8, 1.8 - level),
                                      (edge + delay * 1e-9 - 0.1e-9, 1.8, 1.8 - level),
                                      (edge + delay * 1e-9 + 0.1e-9, 1.8, level),
                                      (edge + period / 2, 0.0, level)]:
            rows.append((time_point, clock, dp, 1.8 - dp, v2))
    lines = ["time v(xdut.cmp_clk) v(xdut.dp) v(xdut.dn) v2"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_probe_reads_known_switching_times_and_v2(tmp_path):
    path = tmp_path / "probe.txt"
    delays = [5.0, 7.0] * 40
    levels = [0.0005, -0.02] * 40
    write_probe(path, delays, levels)
    figures = tone.probe_figures(path)
    assert figures["dac_delay_min_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["dac_delay_max_ns"] == pytest.approx(7.0, abs=0.05)
    assert figures["dac_delay_sigma_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["v2_small_pct"] == pytest.approx(50.0, abs=2)
    assert figures["v2_min_mv"] == pytest.approx(-20.0, abs=0.5)


def test_probe_without_its_columns_fails(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text("time v(xdut.cmp_clk)\n0 0\n1e-6 1.8\n")
    with pytest.raises(tone.ToneError):
        tone.probe_figures(path)


def test_missing_stream_fails(tmp_path):
    with pytest.raises(tone.ToneError):
        tone.transistor_record(tmp_path / "stream.txt", 4096)


# model alignment: a record written from the model itself compares with no difference
def test_model_at_the_same_phase_matches_its_own_record(tmp_path, monkeypatch, capsys):
    values, tables = tone.model_params.ideal_parameters()
    tone.model_params.write_parameters(tmp_path, values, tables, "test")
    params = tmp_path / "params.txt"
    run_command = tone.sndr.build_model(tmp_path / "model", "verilator")
    clocks = 1024
    bits = tone.sndr.run_model(run_command, params, tmp_path / "bits.txt", tone.SETTLE + clocks + 4,
                               amplitude=tone.AMPLITUDE, frequency=tone.tone_frequency())

    # write it as a simulator record: the model samples on falling edges from 16 T on
    period = 1 / RATE
    lines = ["time v(clk) v(dout) v(valid)"]
    for edge in range(tone.MODEL_FIRST_SAMPLE + bits.size):
        rise, fall = (edge + 0.5) * period, (edge + 1) * period
        sample = edge + 1 - tone.MODEL_FIRST_SAMPLE
        level = 1.8 if 0 <= sample < bits.size and bits[sample] > 0 else 0.0
        valid = 1.8 if edge >= tone.MODEL_FIRST_SAMPLE - 1 else 0.0
        for time_point, clock in ((rise - 1e-9, 0.0), (rise + 1e-9, 1.8), (fall - 1e-9, 1.8), (fall + 1e-9, 0.0)):
            lines.append(f"{time_point:.12e} {clock} {level} {valid}")
    record = tmp_path / "stream.txt"
    record.write_text("\n".join(lines) + "\n")

    monkeypatch.setenv("TONE_CLOCKS", str(clocks))
    tone.compare(record, params, tmp_path / "compare", run_command, clocks)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["noise_model_same_phase_dbfs"]) == pytest.approx(
        float(printed["noise_transistor_dbfs"]), abs=1e-3)
