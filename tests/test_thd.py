# ----------------------------------------------------------------------------
# test_thd.py    THD by FFT on synthetic tones and a raw file
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from curdrop import thd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TONE_RAW = os.path.join(ROOT, "tests", "cases", "tone_poly_ascii.rawfile")
FREQUENCY = 100.0
HD2 = 10 ** (-70 / 20)
HD3 = 10 ** (-80 / 20)
DC = 0.3
THD_DB = 10 * np.log10(HD2**2 + HD3**2)


def tone(time):
    """1 V at 100 Hz, HD2 at -70 dB, HD3 at -80 dB with a phase, and DC."""
    phase = 2 * np.pi * FREQUENCY * time
    return DC + np.sin(phase + 0.3) + HD2 * np.cos(2 * phase) + HD3 * np.sin(3 * phase + 1.1)


def clustered_time(periods, points, seed):
    """Sorted, ngspice-like steps: mostly even, with runs of small steps."""
    generator = np.random.default_rng(seed)
    steps = np.exp(generator.normal(0.0, 0.5, points - 1))
    for start in generator.integers(0, points - 60, 40):
        steps[start:start + 50] *= 0.02
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * (periods / FREQUENCY) / time[-1]


def test_uniform_tone_known_answer():
    time = np.arange(6 * 1000 + 1) * (6 / FREQUENCY / 6000)
    result = thd.thd(time, tone(time), FREQUENCY, 4)
    assert result.thd_db == pytest.approx(THD_DB, abs=0.01)
    assert result.thd_db == pytest.approx(-69.586, abs=0.01)
    assert result.fundamental == pytest.approx(1.0, rel=1e-6)
    assert result.harmonics[1] == result.fundamental
    assert result.harmonics[2] == pytest.approx(HD2, rel=1e-3)
    assert result.harmonics[3] == pytest.approx(HD3, rel=1e-3)
    assert np.all(result.harmonics[4:] < 1e-8)
    assert result.dc == pytest.approx(DC, abs=1e-9)


def test_harmonics_reported_individually():
    time = np.linspace(0, 5 / FREQUENCY, 5001)
    result = thd.thd(time, tone(time), FREQUENCY, 5)
    assert result.hd_db(2) == pytest.approx(-70.0, abs=0.01)
    assert result.hd_db(3) == pytest.approx(-80.0, abs=0.01)


def test_only_the_last_periods_count():
    time = np.linspace(0, 6 / FREQUENCY, 6001)
    early = np.where(time < 2 / FREQUENCY, 0.5 * np.sin(2 * np.pi * 2 * FREQUENCY * time), 0.0)
    result = thd.thd(time, tone(time) + early, FREQUENCY, 4)
    assert result.thd_db == pytest.approx(THD_DB, abs=0.01)


def test_non_uniform_grid():
    time = clustered_time(5, 20000, seed=1)
    steps = np.diff(time)
    assert steps.max() / steps.min() > 100
    result = thd.thd(time, tone(time), FREQUENCY, 5)
    assert result.thd_db == pytest.approx(THD_DB, abs=0.2)
    assert result.hd_db(2) == pytest.approx(-70.0, abs=0.2)
    assert result.hd_db(3) == pytest.approx(-80.0, abs=0.2)


def test_amplitude():
    time = clustered_time(3, 6000, seed=2)
    assert thd.amplitude(time, 0.25 * tone(time), FREQUENCY, 2) == pytest.approx(0.25, rel=1e-5)


def test_too_short_record_fails():
    time = np.linspace(0, 3.5 / FREQUENCY, 3501)
    with pytest.raises(ValueError, match="fewer than"):
        thd.thd(time, tone(time), FREQUENCY, 4)


@pytest.mark.parametrize("swap", [True, False])
def test_non_monotonic_time_fails(swap):
    time = np.linspace(0, 5 / FREQUENCY, 5001)
    if swap:
        time[100], time[101] = time[101], time[100]
    else:
        time[101] = time[100]
    with pytest.raises(ValueError, match="strictly increasing"):
        thd.thd(time, tone(time), FREQUENCY, 4)


def test_no_fundamental_fails():
    time = np.linspace(0, 5 / FREQUENCY, 5001)
    with pytest.raises(ValueError, match="no tone"):
        thd.thd(time, np.full_like(time, DC), FREQUENCY, 4)


def test_nan_and_nyquist_fail():
    time = np.linspace(0, 5 / FREQUENCY, 5001)
    signal = tone(time)
    with pytest.raises(ValueError, match="Nyquist"):
        thd.thd(time, signal, FREQUENCY, 4, harmonics=128)
    signal[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        thd.thd(time, signal, FREQUENCY, 4)


def test_cli_on_raw_file(capsys):
    assert thd.main([TONE_RAW, "--frequency", "100", "--periods", "2", "--output", "out", "--minus", "v(ref)"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "thd_db = -62.47",
        "thd_fundamental_v = 5.000937e-01",
        "thd_hd2_db = -62.50",
        "thd_hd3_db = -84.08",
    ]


def test_cli_prefix_and_no_minus(capsys):
    assert thd.main([TONE_RAW, "--frequency", "100", "--periods", "3", "--output", "out", "--prefix", "tone"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "tone_db = -62.47"
    assert lines[1] == "tone_fundamental_v = 5.000937e-01"


@pytest.mark.parametrize(
    "arguments, message",
    [
        ([TONE_RAW, "--frequency", "100", "--periods", "2", "--output", "nowhere"], "no vector"),
        ([TONE_RAW, "--frequency", "100", "--periods", "4", "--output", "out"], "fewer than"),
        (["absent.raw", "--frequency", "100", "--periods", "2", "--output", "out"], "no such raw file"),
    ],
)
def test_cli_errors_exit_non_zero(arguments, message):
    run = subprocess.run([sys.executable, "-m", "curdrop.thd", *arguments], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""
