# ----------------------------------------------------------------------------
# test_noise.py    Noise split by device and block
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from curdrop import noise, rawfile
from curdrop.netlist import flat_probes, is_flat

# device totals and the sub-terms that ngspice writes beside them
DEVICES = {
    "rtp": 0.6e-6,
    "n.xdut.xchannel.xstage1.xmp.nsg13_hv_pmos": 0.7e-6,
    "n.xdut.xchannel.xstage1.xmm.nsg13_hv_pmos": 0.7e-6,
    "n.xdut.xchannel.xstage1.xrg.nr1": 0.8e-6,
    "n.xdut.xchannel.xstage2.xmp.nsg13_hv_pmos": 0.1e-6,
}
SUBTERMS = {
    "rtp_thermal": 0.6e-6,
    "n.xdut.xchannel.xstage1.xmp.nsg13_hv_pmos_flicker": 0.69e-6,
    "n.xdut.xchannel.xstage1.xrg.nr1_body thermal noise": 0.79e-6,
}


def summary(devices=DEVICES, total=None):
    names = ["v(inoise_total)"] + [f"v(inoise_total_{name})" for name in [*devices, *SUBTERMS]]
    values = [*devices.values(), *SUBTERMS.values()]
    if total is None:
        total = math.sqrt(sum(value**2 for value in devices.values()))
    columns = [np.array([total])] + [np.array([value]) for value in values]
    return rawfile.Raw("noise", "Noise Spectral Density Curves", names, columns)


def test_device_totals_only():
    found = noise.contributions(summary())
    assert set(found) == set(DEVICES)


# stage 1 as an extraction writes it: renumbered, the pair in units
NETLIST = """
.subckt stage2 vdd vss pbias ncas pcas inp ref out2 fb2
XR1 inn ref vss rppd w=0.5u l=38.5u m=1 b=0
.ends
.subckt stage1 vdd vss nbias pbias inp ref out1 fb1 a b
XM7 b inp tail tail sg13_hv_pmos w=1000u l=1u ng=10 m=1
XM3 a inn tail tail sg13_hv_pmos w=1000u l=1u ng=10 m=1
XM9 tail pbias vdd vdd sg13_hv_pmos w=80u l=2u ng=8 m=1
XR4 rf_1 fb1 vss rppd w=0.5u l=77u m=1 b=0
XR12 inn rf_1 vss rppd w=0.5u l=77u m=1 b=0
XR2 ref inn vss rppd w=0.5u l=77u m=1 b=0
XR6 rn rrn_1 vss rppd w=0.5u l=77u m=1 b=0
C1 inn vss 3f
.ends
""".splitlines()
ROLES = noise.stage1_roles(NETLIST)
EXTRACTED = {
    "n.xdut.xchannel.xstage1.xm7.nsg13_hv_pmos": 0.5e-6,
    "n.xdut.xchannel.xstage1.xm3.nsg13_hv_pmos": 0.5e-6,
    "n.xdut.xchannel.xstage1.xm9.nsg13_hv_pmos": 0.05e-6,
    "n.xdut.xchannel.xstage1.xr4.nr1": 0.1e-6,
    "n.xdut.xchannel.xstage1.xr12.nr1": 0.1e-6,
    "n.xdut.xchannel.xstage1.xr2.nr1": 0.8e-6,
    "n.xdut.xchannel.xstage1.xr6.nr1": 0.02e-6,
}


def test_stage1_roles_by_net():
    assert ROLES == {"xm7": "pair_uv", "xm3": "pair_uv", "xr2": "rg1_uv", "xr4": "rf1_uv", "xr12": "rf1_uv"}


def test_extracted_groups():
    sums = noise.grouped(EXTRACTED, ROLES)
    assert sums["pair_uv"] == pytest.approx(0.5e-6 * math.sqrt(2))
    assert sums["rg1_uv"] == pytest.approx(0.8e-6)
    assert sums["rf1_uv"] == pytest.approx(0.1e-6 * math.sqrt(2))
    assert sums["stage1_uv"] == pytest.approx(math.sqrt(sum(value**2 for value in EXTRACTED.values())))


def test_stage1_without_rg1_fails():
    lines = [line for line in NETLIST if not line.startswith("XR2 ")]
    with pytest.raises(ValueError, match="rg1_uv"):
        noise.stage1_roles(lines)


def test_netlist_without_stage1_fails():
    with pytest.raises(ValueError, match="no subcircuit stage1"):
        noise.stage1_roles(NETLIST[:4])


def test_groups_add_in_power():
    roles = {"xmp": "pair_uv", "xmm": "pair_uv", "xrg": "rg1_uv"}
    sums = noise.grouped(noise.contributions(summary()), roles)
    assert sums["source_uv"] == pytest.approx(0.6e-6)
    assert sums["pair_uv"] == pytest.approx(0.7e-6 * math.sqrt(2))
    assert sums["rg1_uv"] == pytest.approx(0.8e-6)
    assert sums["stage1_uv"] == pytest.approx(math.sqrt(2 * 0.7e-6**2 + 0.8e-6**2))
    assert sums["stage2_uv"] == pytest.approx(0.1e-6)


def test_no_devices_fails():
    with pytest.raises(ValueError, match="no device contributions"):
        noise.contributions(rawfile.Raw("noise", "noise", ["v(inoise_total)"], [np.array([1e-6])]))


def test_missing_file_fails(tmp_path, capsys):
    assert noise.main([str(tmp_path / "absent.raw"), "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "error" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Flat extraction of the drawn curdrop
# ----------------------------------------------------------------------------

FLAT_NETLIST = """
.subckt curdrop vdd vss inp ref out trim0 trim1 trim2 trim3 trim4 trim5
X0 xchannel_b inp xchannel_xstage1_tail xchannel_xstage1_tail sg13_hv_pmos w=25u l=1u pre_layout=0
X1 xchannel_a xchannel_xstage1_inn xchannel_xstage1_tail xchannel_xstage1_tail sg13_hv_pmos w=25u l=1u pre_layout=0
X2 xchannel_xstage1_inn ref vss rppd w=0.5u l=38.5u
X3 fb1 net_12_n3 vss rppd w=0.5u l=38.5u
X4 net_12_n3 xchannel_xstage1_inn vss rppd w=0.5u l=38.5u
X5 xchannel_xstage2_a fb1 xchannel_xstage2_tail xchannel_xstage2_tail sg13_hv_pmos w=25u l=1u pre_layout=0
X6 vdd xchannel_nbias vss vss sg13_hv_nmos w=5u l=2u pre_layout=0
C0 fb1 vss 2f
.ends
""".splitlines()
FLAT_DEVICES = {
    "rtp": 0.6e-6,
    "n.xdut.x0.nsg13_hv_pmos": 0.5e-6,
    "n.xdut.x1.nsg13_hv_pmos": 0.5e-6,
    "n.xdut.x2.nr1": 0.8e-6,
    "n.xdut.x3.nr1": 0.1e-6,
    "n.xdut.x4.nr1": 0.1e-6,
    "n.xdut.x5.nsg13_hv_pmos": 0.2e-6,
    "n.xdut.x6.nsg13_hv_nmos": 0.05e-6,
}


def test_flat_netlist_is_told_from_the_top_cell():
    assert is_flat(FLAT_NETLIST)
    top = ".subckt curdrop vdd vss inp ref out\nxchannel vdd vss inp ref out channel\n.ends".splitlines()
    assert not is_flat(top)
    assert not is_flat(NETLIST)


def test_probes_renamed_for_the_flat_curdrop():
    deck = "let ibias = v(xdut.xchannel.xbias.rtop) / 27k\nxwell xdut.xchannel.xstage1.tail vss d\nv(xdut.out)"
    assert flat_probes(deck) == ("let ibias = v(xdut.xchannel_xbias_rtop) / 27k\n"
                                 "xwell xdut.xchannel_xstage1_tail vss d\nv(xdut.out)")


def test_flat_roles_and_blocks():
    roles = noise.stage1_roles(FLAT_NETLIST)
    assert roles == {"x0": "pair_uv", "x1": "pair_uv", "x2": "rg1_uv", "x3": "rf1_uv", "x4": "rf1_uv"}
    blocks = noise.flat_blocks(FLAT_NETLIST)
    assert blocks == {"x0": "xstage1", "x1": "xstage1", "x2": "xstage1", "x3": "xstage1", "x4": "xstage1", "x5": "xstage2"}
    sums = noise.grouped(FLAT_DEVICES, roles, blocks)
    assert sums["pair_uv"] == pytest.approx(0.5e-6 * math.sqrt(2))
    assert sums["rg1_uv"] == pytest.approx(0.8e-6)
    assert sums["rf1_uv"] == pytest.approx(0.1e-6 * math.sqrt(2))
    assert sums["stage2_uv"] == pytest.approx(0.2e-6)
    assert sums["source_uv"] == pytest.approx(0.6e-6)
    # X3 reaches stage 1 through its series node, X6 touches no inner net
    assert sums["stage1_uv"] == pytest.approx(math.sqrt(2 * 0.25e-12 + 0.64e-12 + 2 * 0.01e-12))
    assert sums["shared_uv"] == pytest.approx(0.05e-6)


def test_flat_device_on_two_leaves_fails():
    broken = FLAT_NETLIST[:-2] + ["X7 xchannel_xstage1_tail xchannel_xbias_rtop vss vss sg13_hv_nmos w=1u l=1u", ".ends"]
    with pytest.raises(ValueError):
        noise.flat_blocks(broken)
