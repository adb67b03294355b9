# ==============================================================================
# test_netlists.py    Junction geometry of the generated netlists
# ==============================================================================

import re
from pathlib import Path

import pytest

from ciegm.cells import CELLS, INTCAPS
from ciegm.netlists import intcap, netlist

ROOT = Path(__file__).resolve().parents[1]

# Drain and source strips are 0.29 um long, as ciegm/cells.py draws them.
DIFFUSION_UM = 0.29

DEVICE = re.compile(r"^x\S+ .* sky130_fd_pr__[np]fet_\S+ (.*)$")


def devices(path):
    for line in path.read_text().splitlines():
        found = DEVICE.match(line)
        if found:
            yield dict(pair.split("=") for pair in found.group(1).split())


# The kit sets scale = 1u, so a p or u suffix would shrink an area by 1e-12
# and a perimeter by 1e-6.
@pytest.mark.parametrize("cell", ["ota", "ota_f0", "bias", "buffer", "ota_ch1", "ota_f0_ch1",
                                  "ota_ch2", "ota_f0_ch2"])
def test_junctions_in_scaled_units(cell):
    found = list(devices(ROOT / "circuits" / f"{cell}.spice"))
    assert found, f"no MOSFET in {cell}.spice"
    for device in found:
        for key in ("ad", "as", "pd", "ps"):
            assert re.fullmatch(r"[0-9.]+", device[key]), f"{cell}: {key}={device[key]}"
        width = float(device["w"])
        assert float(device["ad"]) == pytest.approx(width * DIFFUSION_UM, rel=1e-3)
        assert float(device["pd"]) == pytest.approx(2 * (width + DIFFUSION_UM), rel=1e-3)


def test_committed_netlists_match_their_description():
    for name, cell in CELLS.items():
        committed = (ROOT / "circuits" / f"{name}.spice").read_text()
        assert committed == netlist(name, cell), f"{name}.spice: run python3 -m ciegm.netlists"
    for name, cap in INTCAPS.items():
        committed = (ROOT / "circuits" / f"{name}.spice").read_text()
        assert committed == intcap(name, cap), f"{name}.spice: run python3 -m ciegm.netlists"


def test_suffixed_junction_is_refused(tmp_path):
    path = tmp_path / "suffixed.spice"
    path.write_text("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29p as=0.29 pd=2.58 ps=2.58\n")
    (device,) = devices(path)
    assert not re.fullmatch(r"[0-9.]+", device["ad"])
