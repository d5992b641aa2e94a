# ----------------------------------------------------------------------------
# test_offset.py    Known-offset source planted in a netlist copy
# ----------------------------------------------------------------------------

import pytest

from curdrop import offset
from curdrop.ngspice import SimulationError

NETLIST = [
    ".subckt stage2 vdd vss pbias ncas pcas inp ref out2 fb2",
    "XMM a inn tail tail sg13_hv_pmos w=600u l=1u ng=6 m=1",
    ".ends stage2",
    ".subckt stage1 vdd vss nbias pbias inp ref out1 fb1 a b",
    "XMP b inp tail tail sg13_hv_pmos w=4000u l=1u ng=40 m=1",
    "XMM a inn tail tail sg13_hv_pmos w=4000u l=1u ng=40 m=1",
    "XRG inn ref vss rppd w=0.5u l=77u m=1 b=0",
    ".ends stage1",
]

# an extracted stage 1: renumbered, the pair in units
EXTRACTED = [
    ".subckt stage1 vdd vss nbias pbias inp ref out1 fb1 a b",
    "XM4 a inn tail tail sg13_hv_pmos w=2000u l=1u ng=20 m=1",
    "XM1 b inp tail tail sg13_hv_pmos w=2000u l=1u ng=20 m=1",
    "XM2 a inn tail tail sg13_hv_pmos w=2000u l=1u ng=20 m=1",
    "C5 inn vss 2f",
    ".ends",
]


def test_source_in_series_with_stage1_gate_only():
    planted = offset.plant_source(NETLIST)
    assert planted[1] == NETLIST[1]
    assert "XMM a inn_planted tail tail sg13_hv_pmos w=4000u l=1u ng=40 m=1" in planted
    assert "vplanted inn_planted inn dc 0" in planted
    assert "XRG inn ref vss rppd w=0.5u l=77u m=1 b=0" in planted
    assert len(planted) == len(NETLIST) + 1


def test_source_moves_every_pair_unit_on_inn():
    planted = offset.plant_source(EXTRACTED)
    assert [line.split()[2] for line in planted if line.startswith("XM")] == ["inn_planted", "inp", "inn_planted"]
    assert planted[-2:] == ["vplanted inn_planted inn dc 0", ".ends"]
    assert "C5 inn vss 2f" in planted


def test_no_gate_to_plant_fails():
    with pytest.raises(SimulationError, match="no stage-1 pair gate"):
        offset.plant_source(NETLIST[:3])


# ----------------------------------------------------------------------------
# Leaves added from their schematic netlists
# ----------------------------------------------------------------------------

def test_leaves_add_only_the_missing_subcircuits(tmp_path):
    (tmp_path / "stage1.spice").write_text("\n".join(NETLIST[3:]) + "\n")
    (tmp_path / "trim_dac.spice").write_text(".subckt trim_dac vdd vss a b\nXMU0 bit0 pdac vdd vdd sg13_hv_pmos w=2u l=20u\n.ends\n")
    (tmp_path / "notes.txt").write_text(".subckt bias vdd vss\n.ends\n")
    extracted = ["* trim_dac, extracted by Magic", ".SUBCKT trim_dac vdd vss a b", "X0 vdd pdac bit0 vdd sg13_hv_pmos w=2u l=20u", ".ends"]
    lines = offset.add_leaves(extracted, str(tmp_path))
    assert lines[:4] == extracted
    assert lines[4:] == NETLIST[3:]
    assert offset.subcircuits(lines) == {"stage1", "trim_dac"}


def test_leaves_from_an_empty_folder_fail(tmp_path):
    with pytest.raises(SimulationError, match="no leaf netlists"):
        offset.add_leaves(NETLIST, str(tmp_path))



# ----------------------------------------------------------------------------
# Null by secant steps on the terminal source
# ----------------------------------------------------------------------------

def channel(offset_volts, gain=1040.0, rail=1.6):
    """out - ref of an ideal channel with an input offset, clipped at its rails."""
    calls = []

    def error_at(source):
        calls.append(source)
        return max(-rail, min(rail, gain * (source + offset_volts)))

    return error_at, calls


@pytest.mark.parametrize("offset_volts", [-4.2e-3, -137e-6, 0.0, 61e-6, 3.9e-3])
def test_null_finds_minus_the_offset(offset_volts):
    error_at, calls = channel(offset_volts)
    source, error, slope = offset.solve_null(error_at, 0.0)
    assert abs(source + offset_volts) < 0.02e-6
    assert abs(error) <= offset.NULL_TOLERANCE
    assert abs(slope - 1040.0) < 1.0
    assert len(calls) <= 8


def test_null_from_a_railed_guess_with_half_the_gain():
    error_at, calls = channel(250e-6, gain=520.0)
    source, _, slope = offset.solve_null(error_at, 5e-3)
    assert abs(source + 250e-6) < 0.05e-6
    assert abs(slope - 520.0) < 1.0


def test_null_that_never_settles_fails_after_its_steps():
    calls = []

    def error_at(source):
        calls.append(source)
        return 1.0 if len(calls) % 2 else -1.0

    with pytest.raises(offset.trim.NullError, match="after 5 steps"):
        offset.solve_null(error_at, 0.0, steps=5)
    assert len(calls) == 6


def test_null_with_a_falling_output_fails():
    # a channel wired the other way round runs away from its null
    with pytest.raises(offset.trim.NullError):
        offset.solve_null(lambda source: -1040.0 * (source - 1e-4), 0.0)
