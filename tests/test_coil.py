"""Coil resistance at the kit's metal corner"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
RESCAP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "rescap"

# 5 nH of the family at 2.44 GHz: Q = (23.8 - 5)/4.6 = 4.0870, and
# R = 2 pi 2.44 GHz 5 nH / Q = 76.655 ohm / 4.0870 = 18.756 ohm at typical.
# rm5 is 0.02339, 0.0285 and 0.03361 ohm/sq at res low, typical and high.
TYPICAL_OHM = 18.756
CORNERS = {
    "res_low__cap_low.spice": TYPICAL_OHM * 0.02339 / 0.0285,
    "res_typical__cap_typical.spice": TYPICAL_OHM,
    "res_high__cap_high.spice": TYPICAL_OHM * 0.03361 / 0.0285,
}


def coil_resistance(tmp_path, rescap, temperature):
    """Return the DC resistance of a 5 nH coil simulated with one res/cap include."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    include = RESCAP / rescap
    if not include.is_file():
        pytest.fail(f"{include} is missing")
    deck = tmp_path / "coil.sp"
    deck.write_text(f"""coil resistance
.include {include}
.include {REPOSITORY / "circuit" / "coil.spice"}
.temp {temperature}
isense 0 a dc 1
xcoil a 0 0 coil l=5n
.control
op
print v(a)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = re.search(r"^v\(a\) = (\S+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout
    return float(found.group(1))


@pytest.mark.parametrize("rescap", sorted(CORNERS))
def test_coil_resistance_follows_the_metal_corner(tmp_path, rescap):
    print(f"coil: 5 nH with {rescap} at 27 C")
    assert coil_resistance(tmp_path, rescap, 27) == pytest.approx(CORNERS[rescap], rel=2e-4)


def test_coil_resistance_adds_its_temperature_coefficient(tmp_path):
    print("coil: 5 nH at res high and 85 C")
    expected = CORNERS["res_high__cap_high.spice"] * (1 + 3.9e-3 * 58)
    assert coil_resistance(tmp_path, "res_high__cap_high.spice", 85) == pytest.approx(expected, rel=2e-4)
