# ----------------------------------------------------------------------------
# test_noise.py    Noise split by device and block
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from curdrop import noise, rawfile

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


def test_groups_add_in_power():
    sums = noise.grouped(noise.contributions(summary()))
    assert sums["source_uv"] == pytest.approx(0.6e-6)
    assert sums["pair_uv"] == pytest.approx(0.7e-6 * math.sqrt(2))
    assert sums["rg1_uv"] == pytest.approx(0.8e-6)
    assert sums["stage1_uv"] == pytest.approx(math.sqrt(2 * 0.7e-6**2 + 0.8e-6**2))
    assert sums["stage2_uv"] == pytest.approx(0.1e-6)


def test_no_devices_fails():
    with pytest.raises(ValueError, match="no device contributions"):
        noise.contributions(rawfile.Raw("noise", "noise", ["v(inoise_total)"], [np.array([1e-6])]))


def test_missing_file_fails(tmp_path, capsys):
    assert noise.main([str(tmp_path / "absent.raw")]) == 1
    assert "error" in capsys.readouterr().err
