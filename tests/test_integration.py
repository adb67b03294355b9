# ==============================================================================
# test_integration.py    Reads and figures of the integration script
# ==============================================================================

import math

import klayout.db as db
import pytest

from sweeps import integration

IntegrationError = integration.IntegrationError

VIEWS = {"ota": "extracted", "ota_f0": "extracted", "bias": "extracted", "buffer": "schematic"}


def run_of(name):
    return next(run for run in integration.plan_runs() if run["name"] == name)


def pins_line(where, cap="949.9"):
    return f"channel_pins {where}: in_cap_ff={cap}, in_cond_ps=8.75, vcm_cap_ff=3229.4, vcm_cond_ps=-6117.4"


# ------------------------------------------------------------------------------
# Run lines
# ------------------------------------------------------------------------------

def test_run_line_is_read():
    output = "\n".join(["signoff sim ...", pins_line("slow temp=0.0"), pins_line("slow temp=70.0", "957.95"),
                        "Not a sign-off. Schematic of buffer; runs in build/x/spec"])
    results = integration.parse_output(output, ["channel_pins"])
    assert [entry["settings"] for entry in results] == [{"temp": 0.0}, {"temp": 70.0}]
    assert results[1]["corner"] == "slow"
    assert results[1]["figures"]["in_cap_ff"] == pytest.approx(957.95)
    assert results[0]["figures"]["vcm_cond_ps"] == pytest.approx(-6117.4)


def test_swept_setting_is_a_spice_number():
    corner, settings = integration.parse_where("fast temp=0 iref=70n vcm=0.5")
    assert corner == "fast"
    assert settings["iref"] == pytest.approx(70e-9)
    assert integration.same_point(settings, {"temp": 0, "iref": 70e-9})
    assert not integration.same_point(settings, {"temp": 0, "iref": 80e-9})


@pytest.mark.parametrize("line, message", [
    ("channel_pins tt: ngspice: Error: RHS invalid; see run.log", "ngspice"),
    ("channel_pins tt: in_cap_ff=abc, in_cond_ps=1", "not a number"),
    ("channel_pins tt: in_cap_ff=nan, in_cond_ps=1", "not finite"),
    ("channel_pins tt: in_cap_ff=1, in_cap_ff=2", "twice"),
    ("channel_pins tt temp: in_cap_ff=1", "not a setting"),
    ("channel_pins tt temp=hot: in_cap_ff=1", "SPICE number"),
])
def test_garbled_run_line_fails(line, message):
    with pytest.raises(IntegrationError, match=message):
        integration.parse_output(line, ["channel_pins"])


def test_every_figure_must_be_present():
    run = {"name": "channel_pins_corners", "benches": ("channel_pins",), "corner": "slow",
           "points": [("slow", {"temp": 0}), ("slow", {"temp": 70})]}
    output = pins_line("slow temp=0.0") + "\n" + pins_line("slow temp=70.0")
    picked = integration.pick_figures(integration.parse_output(output, ["channel_pins"]), run)
    assert picked["channel_pins", 1]["in_cap_ff"] == pytest.approx(949.9)

    with pytest.raises(IntegrationError, match="0 run lines"):
        integration.pick_figures(integration.parse_output(pins_line("slow temp=0.0"), ["channel_pins"]), run)
    short = output.replace(", vcm_cond_ps=-6117.4", "", 1)
    with pytest.raises(IntegrationError, match="no vcm_cond_ps"):
        integration.pick_figures(integration.parse_output(short, ["channel_pins"]), run)
    twice = output + "\n" + pins_line("slow temp=70.0")
    with pytest.raises(IntegrationError, match="2 run lines"):
        integration.pick_figures(integration.parse_output(twice, ["channel_pins"]), run)


def test_plan_covers_corners_and_tuning_points():
    runs = {run["name"]: run for run in integration.plan_runs()}
    assert runs["channel_op_tt"]["points"] == [("tt", {"temp": 27.0})]
    assert runs["channel_psrr_tt"]["at"] == ["temp=27"]
    assert runs["channel_op_corners"]["points"] == [("slow", {"temp": 0}), ("slow", {"temp": 70}),
                                                    ("fast", {"temp": 0}), ("fast", {"temp": 70})]
    assert runs["channel_iref_slow"]["at"] == ["temp=70", "iref=100n,120n,140n,150n,160n,180n"]
    command = integration.command_line(runs["channel_pins_corners"])
    assert command[:4] == ["signoff", "sim", "sweeps/integration.toml", "channel_pins"]
    assert command[command.index("--corner") + 1] == "slow,fast"
    assert command[command.index("-j") + 1] == "2"
    assert command[command.index("--out") + 1] == "build/integration/channel_pins_corners"


def test_cells_must_be_the_configured_views(tmp_path):
    lines = ["* The cells of bench channel_op", "* bias, extracted by Magic", "* ota, extracted by Magic",
             "* ota_f0, extracted by Magic", "* buffer"]
    (tmp_path / "cells.spice").write_text("\n".join(lines) + "\n")
    integration.check_cells(tmp_path, VIEWS)

    (tmp_path / "cells.spice").write_text("\n".join(lines[:3] + ["* ota_f0"] + lines[4:]) + "\n")
    with pytest.raises(IntegrationError, match="ota_f0 is the schematic"):
        integration.check_cells(tmp_path, VIEWS)
    (tmp_path / "cells.spice").write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(IntegrationError, match="expected"):
        integration.check_cells(tmp_path, VIEWS)
    with pytest.raises(IntegrationError, match="no such file"):
        integration.check_cells(tmp_path / "missing", VIEWS)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(3.1, 4.7, 2.2), (2.2, 4.7, 3.1)])
def test_extremes_in_either_order(values):
    entries = [{"where": f"point {k}", "settle_ms": value} for k, value in enumerate(values)]
    low, high = integration.extremes(entries, "settle_ms")
    assert (low["settle_ms"], high["settle_ms"]) == (2.2, 4.7)
    assert high["where"] == "point 1"


def test_extremes_of_nothing_fail():
    with pytest.raises(IntegrationError, match="no values"):
        integration.extremes([], "settle_ms")


def test_iref_on_a_power_law():
    irefs = [60.0, 70.0, 80.0, 90.0]
    f0s = [745.0 * (value / 100.0) ** 0.6 for value in irefs]
    result = integration.iref_for(618.0, irefs, f0s)
    assert result["iref_na"] == pytest.approx(100.0 * (618.0 / 745.0) ** (1 / 0.6), rel=1e-9)
    assert result["exponent"] == pytest.approx(0.6, rel=1e-9)
    assert result["peak_iref_na"] == 90.0


def test_iref_below_a_peak_is_interpolated():
    irefs = [100.0, 120.0, 140.0, 160.0]
    f0s = [500.0, 600.0, 650.0, 640.0]
    result = integration.iref_for(618.0, irefs, f0s)
    assert result["iref_na"] == pytest.approx(120.0 * (140.0 / 120.0) ** (math.log(618 / 600) / math.log(650 / 600)))
    assert (result["peak_f0_hz"], result["peak_iref_na"]) == (650.0, 140.0)


def test_iref_past_an_inner_peak_is_out_of_reach():
    result = integration.iref_for(618.0, [100.0, 120.0, 140.0, 160.0], [490.0, 540.0, 575.5, 574.3])
    assert result["iref_na"] is None
    assert (result["peak_f0_hz"], result["peak_iref_na"]) == (575.5, 140.0)


@pytest.mark.parametrize("irefs, f0s, message", [
    ([120.0, 140.0], [560.0, 600.0], "too short"),
    ([120.0, 140.0], [630.0, 660.0], "too short"),
    ([120.0, 140.0], [640.0, 600.0], "does not rise"),
    ([100.0, 120.0, 140.0, 160.0], [500.0, 490.0, 650.0, 640.0], "steadily"),
    ([140.0, 120.0], [600.0, 640.0], "IREF must rise"),
    ([120.0], [618.0], "two or more"),
    ([120.0, 140.0], [600.0, math.nan], "positive"),
])
def test_iref_bad_sweep_fails(irefs, f0s, message):
    with pytest.raises(IntegrationError, match=message):
        integration.iref_for(618.0, irefs, f0s)


def test_areas_of_every_drawn_cell_and_the_macro(tmp_path):
    for name, size in {"ota": (10, 20), "ota_f0": (10, 18), "bias": (12, 4), "buffer": (12, 3),
                       "intcap": (15, 11), "channel": (40, 80)}.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, *size))
        layout.write(str(tmp_path / f"{name}.gds"))
    cells, macro = integration.areas(tmp_path)
    each = {cell["cell"]: cell["count"] * cell["area"] for cell in cells}
    assert each == pytest.approx({"ota": 400, "ota_f0": 360, "bias": 48, "buffer": 36, "intcap": 330})
    assert macro["area"] == pytest.approx(3200)
    (tmp_path / "channel.gds").unlink()
    with pytest.raises(IntegrationError, match="no such file"):
        integration.areas(tmp_path)


def test_gds_size_of_a_drawn_box(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bias")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 12.5, 4.0))
    layout.write(str(tmp_path / "bias.gds"))
    assert integration.gds_size(tmp_path / "bias.gds") == pytest.approx((12.5, 4.0))

    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(IntegrationError, match="top cells"):
        integration.gds_size(tmp_path / "two.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(IntegrationError):
        integration.gds_size(tmp_path / "garbled.gds")
    with pytest.raises(IntegrationError, match="no such file"):
        integration.gds_size(tmp_path / "ota.gds")
