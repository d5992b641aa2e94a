# ----------------------------------------------------------------------------
# test_sweeps.py    SNDR, spurs and sweep helpers on synthetic tones
# ----------------------------------------------------------------------------

import csv
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import sweeps  # noqa: E402

from curdrop import model, rawfile, thd  # noqa: E402

FREQUENCY = 100.0
PERIODS = 8
POINTS = 256
HD2 = 10 ** (-50 / 20)
HD3 = 10 ** (-56 / 20)


def uniform_time(periods=PERIODS + 1):
    return np.arange(periods * POINTS + 1) / (POINTS * FREQUENCY)


def tone(time, amplitude=1.0, hd2=HD2, hd3=HD3):
    phase = 2 * np.pi * FREQUENCY * time
    return amplitude * (np.sin(phase + 0.4) + hd2 * np.cos(2 * phase + 0.2) + hd3 * np.sin(3 * phase + 1.3))


def expected_sndr(amplitude, hd2, hd3, noise_rms):
    signal = amplitude**2 / 2
    return 10 * math.log10(signal / (signal * (hd2**2 + hd3**2) + noise_rms**2))


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("noise_rms", [1e-4, 2e-3, 3e-2])
def test_sndr_of_a_known_tone(noise_rms):
    time = uniform_time()
    result = thd.thd(time, tone(time), FREQUENCY, PERIODS)
    measured = sweeps.sndr_db(result.fundamental, result.harmonics[2:], noise_rms)
    assert measured == pytest.approx(expected_sndr(1.0, HD2, HD3, noise_rms), abs=0.02)


def test_sndr_noise_is_rms_not_power_or_density():
    time = uniform_time()
    result = thd.thd(time, tone(time, hd2=0, hd3=0), FREQUENCY, PERIODS)
    assert sweeps.sndr_db(result.fundamental, result.harmonics[2:], 1e-3) == pytest.approx(56.99, abs=0.02)
    assert sweeps.sndr_db(result.fundamental, result.harmonics[2:], 2e-3) == pytest.approx(50.97, abs=0.02)


def test_sndr_matches_a_record_with_real_noise():
    """Noise added to the record itself gives the SNDR that the formula gives."""
    generator = np.random.default_rng(7)
    noise_rms = 3e-3
    time = uniform_time()
    signal = tone(time) + generator.normal(0.0, noise_rms, time.size)
    amplitudes = sweeps.spectrum(time, signal, FREQUENCY, PERIODS)
    fundamental = amplitudes[PERIODS]
    rest = np.delete(amplitudes[1:], PERIODS - 1)
    from_record = 10 * np.log10(fundamental**2 / 2 / np.sum(rest**2 / 2))
    assert from_record == pytest.approx(expected_sndr(1.0, HD2, HD3, noise_rms), abs=0.3)


@pytest.mark.parametrize("fundamental, harmonics, noise", [
    (0.0, [1e-3], 1e-6), (float("nan"), [1e-3], 1e-6), (1.0, [float("nan")], 1e-6),
    (1.0, [], 1e-6), (1.0, [1e-3], -1e-6), (1.0, [1e-3], float("inf")), (1.0, [0.0], 0.0)])
def test_sndr_refuses_bad_figures(fundamental, harmonics, noise):
    with pytest.raises(ValueError):
        sweeps.sndr_db(fundamental, harmonics, noise)


# ----------------------------------------------------------------------------
# Spectrum and spurs
# ----------------------------------------------------------------------------

def test_spurs_of_a_tone_with_a_spur_between_harmonics():
    time = uniform_time()
    spur = 10 ** (-70 / 20)
    signal = tone(time) + spur * np.cos(2 * np.pi * 537.5 * time)
    sfdr, floor = sweeps.spurs(sweeps.spectrum(time, signal, FREQUENCY, PERIODS), PERIODS)
    assert sfdr == pytest.approx(50.0, abs=0.05)
    assert floor == pytest.approx(-70.0, abs=0.05)


def test_spurs_need_the_whole_band():
    with pytest.raises(ValueError):
        sweeps.spurs(np.ones(PERIODS * sweeps.HARMONICS), PERIODS)
    with pytest.raises(ValueError):
        sweeps.spurs(np.zeros(PERIODS * sweeps.HARMONICS + 1), PERIODS)


def test_spectrum_needs_enough_periods():
    time = uniform_time(periods=3)
    with pytest.raises(ValueError):
        sweeps.spectrum(time, tone(time), FREQUENCY, PERIODS)


def record(time, out, tp, ref=None):
    ref = np.full_like(time, 1.65) if ref is None else ref
    return rawfile.Raw("tone", "Transient Analysis", ["time", "v(out)", "v(ref)", "v(tp)"],
                       [time, out + ref, ref, tp + ref])


def test_tone_figures_of_a_record():
    time = uniform_time()
    figures = sweeps.tone_figures(record(time, 1000 * tone(time, 1e-3), tone(time, 1e-3, 0, 0)), 1e-3, PERIODS)
    assert figures["output_mv"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["terminal_uv"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["hd2_db"] == pytest.approx(-50.0, abs=0.01)
    assert figures["hd3_db"] == pytest.approx(-56.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(HD2**2 + HD3**2), abs=0.01)


def test_tone_figures_refuse_a_wrong_terminal_tone():
    time = uniform_time()
    with pytest.raises(sweeps.SweepError):
        sweeps.tone_figures(record(time, tone(time), tone(time, 0.9e-3, 0, 0)), 1e-3, PERIODS)


def test_tone_figures_refuse_a_record_without_the_terminal():
    time = uniform_time()
    raw = rawfile.Raw("tone", "Transient Analysis", ["time", "v(out)", "v(ref)"],
                      [time, tone(time), np.zeros_like(time)])
    with pytest.raises(rawfile.RawFileError):
        sweeps.tone_figures(raw, 1e-3, PERIODS)


# ----------------------------------------------------------------------------
# Sweep helpers
# ----------------------------------------------------------------------------

def test_amplitudes_span_the_sweep_with_the_marks():
    points = sweeps.amplitudes(1.9e-3)
    assert points[0] == pytest.approx(40e-6)
    assert points[-1] == pytest.approx(1.9e-3)
    assert all(mark in points for mark in (0.5e-3, 1.0e-3, 1.5e-3))
    assert points == sorted(points) and len(points) == 18
    assert len(sweeps.amplitudes(1.2e-3)) == 17
    with pytest.raises(ValueError):
        sweeps.amplitudes(30e-6)


def test_full_swing_from_the_nearer_limit():
    parameters = {"headroom2_high": 0.12, "headroom2_low": 0.08}
    assert sweeps.full_swing(3.3, 1.70, 1000.0, parameters) == pytest.approx(1.48e-3)
    assert sweeps.full_swing(3.3, 1.50, 1000.0, parameters) == pytest.approx(1.42e-3)
    with pytest.raises(sweeps.SweepError):
        sweeps.full_swing(3.3, 3.25, 1000.0, parameters)


def test_crossing_brackets_the_level():
    truth = 1.234e-3
    calls = []

    def measure(amplitude):
        calls.append(amplitude)
        return -60 + 80 * math.log10(amplitude / truth)

    low, high = sweeps.crossing(measure, 1.0e-3, 1.5e-3)
    assert len(calls) == sweeps.SEARCH_STEPS
    assert low <= truth <= high
    assert high / low < 1.5 ** (1 / 2**sweeps.SEARCH_STEPS) * 1.0001


def test_crossing_stops_on_a_failed_point():
    with pytest.raises(ValueError):
        sweeps.crossing(lambda amplitude: float("nan"), 1e-3, 2e-3)
    with pytest.raises(ValueError):
        sweeps.crossing(lambda amplitude: -70.0, 2e-3, 1e-3)


def test_line_deviation_of_a_bent_transfer():
    sweep = np.linspace(-1e-3, 1e-3, 201)
    bend = 2e3
    deviation, slope = sweeps.line_deviation(sweep, 1000 * sweep + bend * sweep**2)
    assert slope == pytest.approx(1000.0, rel=1e-9)
    mean = np.mean(sweep**2)
    assert deviation == pytest.approx(bend * (1e-6 - mean), rel=1e-6)
    with pytest.raises(ValueError):
        sweeps.line_deviation(sweep, np.full_like(sweep, np.nan))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

CARD = [".model curdrop_fit curdrop", "+ headroom2_high=0.118", "+ headroom2_low=0.083",
        "+ swing2_low=-0.586", "+ swing2_high=0.711"]


def test_card_is_read(tmp_path):
    path = tmp_path / "curdrop_fit.lib"
    path.write_text("\n".join(CARD) + "\n")
    lines, parameters = sweeps.read_card(str(path))
    assert lines == CARD
    assert parameters["swing2_high"] == pytest.approx(0.711)


@pytest.mark.parametrize("text", ["", ".model other curdrop\n", "\n".join(CARD[:-1]) + "\n",
                                  "\n".join([*CARD, "+ gm1=fast"]) + "\n", "\n".join([*CARD, "gm1 1e-3"]) + "\n"])
def test_garbled_card_fails(tmp_path, text):
    path = tmp_path / "curdrop_fit.lib"
    path.write_text(text)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_card(str(path))


def test_missing_card_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_card(str(tmp_path / "curdrop_fit.lib"))


def test_deck_needs_exactly_one_terminal_tone():
    title, circuit = sweeps.fixture(sweeps.TONE_DECK)
    changed = sweeps.with_amplitude(circuit, 1.5e-3)
    assert any("sin(0 0.0015 100)" in line for line in changed)
    with pytest.raises(sweeps.SweepError):
        sweeps.with_amplitude([line for line in circuit if not line.lower().startswith("vterm")], 1e-3)
    with pytest.raises(sweeps.SweepError):
        sweeps.with_amplitude([*circuit, *[line for line in circuit if line.lower().startswith("vterm")]], 1e-3)


def test_missing_fits_fail_and_are_recorded(tmp_path, monkeypatch):
    osdi = tmp_path / "curdrop.osdi"
    osdi.write_bytes(b"")
    monkeypatch.setattr(model, "OSDI", str(osdi))
    monkeypatch.chdir(tmp_path)
    runs, output = tmp_path / "runs", tmp_path / "doc"
    runs.mkdir()
    assert sweeps.main([str(runs), str(output)]) == 1
    with open(output / "sweeps.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["corner"] for row in rows] == list(sweeps.CORNERS)
    assert all(row["status"].startswith("failed:") and "missing" in row["status"] for row in rows)
    page = (output / "sweeps.rst").read_text()
    assert "The points below failed." in page and "No point failed." not in page
    assert (output / "sweeps.png").stat().st_size > 0
