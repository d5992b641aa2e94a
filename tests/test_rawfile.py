# ----------------------------------------------------------------------------
# test_rawfile.py    Raw file reader against ngspice R-C raw files
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from curdrop import rawfile

CASES = os.path.join(os.path.dirname(__file__), "cases")
TAU = 1e-3
OMEGA = 2 * np.pi * 100


def case(name):
    return os.path.join(CASES, name)


def rc_step_sine(time):
    """Output of the R-C low-pass driven by sin(OMEGA t) from rest at t = 0."""
    wt = OMEGA * TAU
    return (np.sin(OMEGA * time) - wt * np.cos(OMEGA * time) + wt * np.exp(-time / TAU)) / (1 + wt**2)


@pytest.mark.parametrize("name", ["rc_tran_ascii.rawfile", "rc_tran_binary.rawfile"])
def test_transient_matches_rc_answer(name):
    raw = rawfile.read(case(name))
    assert raw.plotname == "Transient Analysis"
    assert raw.names == ["time", "v(out)", "v(in)"]
    time = raw["time"]
    assert raw["out"].dtype == np.float64
    assert np.max(np.abs(raw["v(in)"] - np.sin(OMEGA * time))) < 1e-9
    assert np.max(np.abs(raw["OUT"] - rc_step_sine(time))) < 2e-4


def test_ascii_and_binary_agree():
    ascii_raw = rawfile.read(case("rc_tran_ascii.rawfile"))
    binary_raw = rawfile.read(case("rc_tran_binary.rawfile"))
    assert len(ascii_raw) == len(binary_raw) == 412
    assert np.max(np.abs(ascii_raw["out"] - binary_raw["out"])) < 1e-12


def test_ac_complex_matches_rc_answer():
    raw = rawfile.read(case("rc_ac_binary.rawfile"))
    assert raw.plotname == "AC Analysis"
    out = raw["v(out)"]
    assert out.dtype == np.complex128
    frequency = raw["frequency"].real
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e5)
    assert np.max(np.abs(out - 1 / (1 + 1j * 2 * np.pi * frequency * TAU))) < 1e-9


def test_several_plots():
    plots = rawfile.read_all(case("rc_plots_ascii.rawfile"))
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert rawfile.read(case("rc_plots_ascii.rawfile")).plotname == "AC Analysis"
    ac = plots[1]
    frequency = ac["frequency"].real
    assert np.max(np.abs(ac["out"] - 1 / (1 + 1j * 2 * np.pi * frequency * TAU))) < 1e-9
    assert np.max(np.abs(plots[0]["out"] - rc_step_sine(plots[0]["time"]))) < 2e-4


def test_unknown_and_ambiguous_names(tmp_path):
    raw = rawfile.read(case("rc_tran_ascii.rawfile"))
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        raw["v(nowhere)"]
    text = open(case("rc_tran_ascii.rawfile")).read().replace("\t2\tv(in)\tvoltage", "\t2\tout\tvoltage")
    path = tmp_path / "twice.raw"
    path.write_text(text)
    with pytest.raises(rawfile.RawFileError, match="ambiguous"):
        rawfile.read(str(path))["out"]


@pytest.mark.parametrize("name", ["rc_tran_ascii.rawfile", "rc_tran_binary.rawfile", "rc_ac_binary.rawfile"])
def test_truncated_copy_fails(tmp_path, name):
    data = open(case(name), "rb").read()
    start = data.index(b"Binary:\n" if b"Binary:\n" in data else b"Values:\n") + 8
    path = tmp_path / name
    path.write_bytes(data[:(start + len(data)) // 2])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        rawfile.read(str(tmp_path / "absent.raw"))


@pytest.mark.parametrize(
    "old, new",
    [
        ("No. Points: 412", "No. Points: many"),
        ("Flags: real", "Flags: "),
        ("Plotname: Transient Analysis\n", "Transient Analysis\n"),
        ("\t1\tv(out)\tvoltage\n", "\t7\tv(out)\tvoltage\n"),
    ],
)
def test_garbled_header_fails(tmp_path, old, new):
    data = open(case("rc_tran_binary.rawfile"), "rb").read()
    assert old.encode() in data
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old.encode(), new.encode(), 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(str(path))


def test_point_count_mismatch_fails(tmp_path):
    text = open(case("rc_tran_ascii.rawfile")).read()
    for points in ("411", "413"):
        path = tmp_path / f"points{points}.raw"
        path.write_text(text.replace("No. Points: 412", f"No. Points: {points}"))
        with pytest.raises(rawfile.RawFileError):
            rawfile.read(str(path))
    path = tmp_path / "long.raw"
    path.write_bytes(open(case("rc_tran_binary.rawfile"), "rb").read() + bytes(24))
    with pytest.raises(rawfile.RawFileError, match="more than the header says"):
        rawfile.read(str(path))


def test_non_numeric_value_fails(tmp_path):
    text = open(case("rc_tran_ascii.rawfile")).read()
    lines = text.splitlines(keepends=True)
    row = lines.index("Values:\n") + 22
    lines[row] = "\tgarbage\n"
    path = tmp_path / "garbage.raw"
    path.write_text("".join(lines))
    with pytest.raises(rawfile.RawFileError, match="not a number"):
        rawfile.read(str(path))
