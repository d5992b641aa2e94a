# ----------------------------------------------------------------------------
# test_schematic.py    Typed leaf schematics and the curdrop symbol
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
LEAVES = ["bias", "reference", "stage1", "stage2", "trim_dac"]

sys.path.insert(0, str(XSCHEM))
import draw  # noqa: E402


def environment(folder):
    (folder / ".xschem").mkdir(exist_ok=True)
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", HOME=str(folder),
                XSCHEM_USER_LIBRARY_PATH=str(XSCHEM))


# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("leaf", LEAVES)
def test_schematic_is_typed_from_its_list(leaf, tmp_path):
    target = tmp_path / f"{leaf}.sch"
    subprocess.run([sys.executable, str(XSCHEM / "draw.py"), str(XSCHEM / f"{leaf}.list"), str(target)], check=True)
    assert target.read_text() == (XSCHEM / f"{leaf}.sch").read_text()


def test_places_set_the_coordinates(tmp_path):
    listing = tmp_path / "cell.list"
    listing.write_text(".port inout vdd vss\n"
                       "MP sg13_hv_pmos out in vdd vdd w=1u l=1u ng=1 @1,0 ; load\n"
                       "MN sg13_hv_nmos out in vss vss w=1u l=1u ng=1 @1.5,1 ; driver\n")
    ports, devices = draw.parse(listing)
    sheet = draw.draw(ports, devices, "cell")
    assert re.search(r"^C \{sg13g2_pr/sg13_hv_pmos\.sym\} 200 0 0 0 \{name=MP ", sheet, re.M)
    assert re.search(r"^C \{sg13g2_pr/sg13_hv_nmos\.sym\} 300 200 0 0 \{name=MN ", sheet, re.M)


@pytest.mark.parametrize("line, message", [
    ("MN sg13_hv_nmos d g s b w=1u l=1u ng=1 ; no place", "expected one place"),
    ("MN sg13_hv_nmos d g s b w=1u l=1u ng=1 @0,0 @1,0 ; two places", "expected one place"),
    ("RF rppd*5 a b vss w=1u l=10u b=0 @0,0 ; chain\n"
     "MN sg13_hv_nmos d g s b w=1u l=1u ng=1 @1,0 ; on the chain", "MN overlaps RF"),
])
def test_bad_places_stop_the_drawing(line, message, tmp_path):
    listing = tmp_path / "cell.list"
    listing.write_text(line + "\n")
    with pytest.raises(SystemExit, match=message):
        draw.parse(listing)


# ----------------------------------------------------------------------------
# Symbol and example
# ----------------------------------------------------------------------------

def test_symbol_pins_follow_the_top_cell():
    symbol = (XSCHEM / "curdrop.sym").read_text()
    pins = sorted((int(number), name) for name, number in
                  re.findall(r"^B 5 .*\{name=(\w+) .*sim_pinnumber=(\d+)\}", symbol, re.M))
    subckt = re.search(r"^\.subckt curdrop (.*)$", (ROOT / "spice" / "curdrop.spice").read_text(), re.M)
    assert [name for _, name in pins] == subckt[1].split()


def test_example_schematic_runs_at_typical(tmp_path):
    for leaf in LEAVES:
        assert (ROOT / "build" / "netlist" / f"{leaf}.spice").is_file(), "run make netlists first"
    env = environment(tmp_path)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                    "--tcl", "set undo_type memory", "-o", str(tmp_path), "-N", "example.spice",
                    str(XSCHEM / "curdrop_example.sch")],
                   env=env, cwd=tmp_path, check=True, capture_output=True, timeout=120, stdin=subprocess.DEVNULL)
    netlist = (tmp_path / "example.spice").read_text()
    assert re.search(r"^xcurdrop vdd 0 inp ref out 0 0 0 0 0 vdd 0 curdrop$", netlist, re.M)
    assert f".include {ROOT}/spice/curdrop.spice" in netlist

    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "example.spice"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in result.stderr.lower(), result.stderr[-2000:]
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert 3.5 < float(values["ibias_ua"]) < 6.5
    assert abs(float(values["ref_error_mv"])) < 20
    assert 59.5 < float(values["gain_db"]) < 60.5
