# ==============================================================================
# test_resistor_noise.py    Thermal noise of the res_high_po stack
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/noise/res_high_po_noise.sp"

BOLTZMANN  = 1.380649e-23        # J/K
KELVIN     = 273.15
TEMP       = 27.0                # C, as in the deck
R_EXPECTED = 3 * 105e3           # Ohm, three segments of w = 0.35, l = 113


def run_deck(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.is_file(), f"kit models not found at {kit}"

    lines = DECK.read_text().splitlines()
    deck = tmp_path / DECK.name
    deck.write_text("\n".join(lines[:1] + [f".lib {kit} tt"] + lines[1:]) + "\n")

    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    figures = {}
    for name in ("r_ohm", "vn_min_nv", "vn_max_nv"):
        found = re.search(rf"^{name} = (\S+)$", run.stdout, re.MULTILINE)
        assert run.returncode == 0 and found, \
            f"ngspice failed or printed no {name}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
        figures[name] = float(found.group(1))
    return figures


def test_res_high_po_stack_makes_thermal_noise(tmp_path):
    figures = run_deck(tmp_path)
    resistance = figures["r_ohm"]
    assert resistance == pytest.approx(R_EXPECTED, rel=0.20)

    thermal_nv = 1e9 * math.sqrt(4 * BOLTZMANN * (TEMP + KELVIN) * resistance)
    assert figures["vn_min_nv"] == pytest.approx(thermal_nv, rel=0.10)
    assert figures["vn_max_nv"] == pytest.approx(thermal_nv, rel=0.10)
