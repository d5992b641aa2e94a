# ----------------------------------------------------------------------------
# test_example_deck.py    The channel in a plain ngspice deck
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "spice" / "example.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def run_example(folder):
    """Run the example deck beside the kit's .spiceinit; printed name to value."""
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in result.stderr.lower(), result.stderr[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def test_example_deck_biases_the_channel(tmp_path):
    values = run_example(tmp_path)

    # 27 kohm beta multiplier near 5 uA, ref at mid-supply
    assert 3.5 < values["ibias_ua"] < 6.5
    assert abs(values["ref_error_mv"]) < 20
    assert 59.5 < values["gain_db"] < 60.5
