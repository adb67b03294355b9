# ==============================================================================
# test_ota_gm.py    Predicted Gm against one simulated ota at tt
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from ciegm.sizing import predicted_gm

ROOT = Path(__file__).resolve().parents[1]


def simulated_gm(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.is_file(), f"kit models not found at {kit}"

    # ota_dc deck at tt and 27 C, which includes the cells it names from $ROOT
    lines = (ROOT / "benches/ota_dc.sp").read_text().splitlines()
    header = [f".lib {kit} tt", ".temp 27", ".param vdd=1.8"]
    deck = tmp_path / "ota_dc.sp"
    deck.write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")

    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env={**os.environ, "ROOT": str(ROOT)},
                         capture_output=True, text=True, timeout=600)
    found = re.search(r"^gm0_sim_ns = (\S+)$", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and found, f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    return float(found.group(1)) * 1e-9


def test_predicted_gm_against_ota_dc(tmp_path):
    assert predicted_gm() == pytest.approx(simulated_gm(tmp_path), rel=0.10)
