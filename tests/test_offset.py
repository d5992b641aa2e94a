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

