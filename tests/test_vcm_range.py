# ==============================================================================
# test_vcm_range.py    Row selection of the VCM steps
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))

import vcm_range  # noqa: E402


def test_rows_binding_at_every_corner():
    limits = {"spec": [
        {"name": "f0_corners",  "figure": "channel_ac.f0_hz"},
        {"name": "f0_typical",  "figure": "channel_ac.f0_hz", "corners": ["tt"]},
        {"name": "range_600",   "figure": "ota_dc.linear_range_mvpp", "stretch": True},
        {"name": "thd",         "figure": "channel_thd.thd_pct"},
        {"name": "noise",       "figure": "channel_noise.vn_uvrms"},
    ]}
    names = [row["name"] for row in vcm_range.binding_rows(limits)]
    assert names == ["f0_corners", "thd"]


def test_channel_rows_are_read():
    names = [row["name"] for row in vcm_range.binding_rows(vcm_range.all_rows())]
    assert names == ["f0_corners", "peak_gain", "gm_linear_range", "thd", "thd_output_level"]
