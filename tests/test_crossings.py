# ==============================================================================
# test_crossings.py    Tables of the crossing run from known values
# ==============================================================================

from pathlib import Path

import pytest

from sweeps import crossings

ROOT = Path(__file__).resolve().parents[1]

LIMITS = crossings.load_toml(ROOT / crossings.LIMITS)
CORNER = "ss_cold"

PRINTED = {"gm0_ns": [84.98], "linear_edge_neg_mv": [440.2], "linear_edge_pos_mv": [298.3]}


def write_values(path, rows, header="row,where,value,unit,netlist"):
    lines = [header] + [f"{name},{CORNER} temp=0.0,{value},{unit},schematic"
                        for name, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def channel_rows(linear_range=596.5):
    return [
        ("f0_typical",          645.4,        "Hz"),
        ("f0_corners",          645.4,        "Hz"),
        ("peak_gain",           -0.2987,      "dB"),
        ("gm_linear_range",     linear_range, "mVpp"),
        ("gm_linear_range_600", linear_range, "mVpp"),
        ("ota_phase_margin",    90.16,        "deg"),
        ("ota_phase_margin",    89.84,        "deg"),
    ]


# signoff's table gives one line a row, with its worst value and status.
TABLE_HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                "|---|---|---|---|---|---|---|---|\n")


def table_line(name, worst, unit, status, where=f"{CORNER} temp=0.0"):
    about = next(row["about"] for row in LIMITS["spec"] if row["name"] == name)
    return f"| {about} | limit | {worst} | {unit} | {where} | {worst} | {worst} | {status} |\n"


def write_table(path, lines):
    path.write_text(TABLE_HEADER + "".join(lines))
    return path


def table_of(tmp_path, lines):
    return crossings.read_table(write_table(tmp_path / "table.md", lines), LIMITS)


def met_lines(linear_range=596.5, range_status="met on the schematic"):
    return [
        table_line("f0_corners",       645.4,        "Hz",   "met on the schematic"),
        table_line("peak_gain",        -0.2987,      "dB",   "met on the schematic"),
        table_line("gm_linear_range",  linear_range, "mVpp", range_status),
        table_line("ota_phase_margin", 89.84,        "deg",  "met"),
    ]


def results_of(tmp_path, lines):
    return crossings.figure_results(CORNER, table_of(tmp_path, lines), PRINTED, LIMITS)


# ------------------------------------------------------------------------------
# Figures with signoff's status
# ------------------------------------------------------------------------------

def test_every_figure_met(tmp_path):
    results = results_of(tmp_path, met_lines())
    assert results["channel_ac.f0_hz"] == (645.4, "met")
    assert results["channel_ac.peak_gain_db"] == (-0.2987, "met")
    assert results["ota_dc.linear_range_mvpp"] == (596.5, "met")
    assert results["ota_loop.pm_deg"] == (89.84, "met")
    assert results["ota_dc.gm0_ns"] == (84.98, None)
    assert results["ota_dc.linear_edge_pos_mv"] == (298.3, None)


def test_missed_status_kept(tmp_path):
    results = results_of(tmp_path, met_lines(215.9, "missed on the schematic"))
    assert results["ota_dc.linear_range_mvpp"] == (215.9, "missed")


def test_stretch_and_typical_rows_do_not_bind():
    assert crossings.binding_row(LIMITS, "ota_dc.linear_range_mvpp")["name"] == "gm_linear_range"
    assert crossings.binding_row(LIMITS, "channel_ac.f0_hz")["name"] == "f0_corners"
    assert crossings.binding_row(LIMITS, "ota_dc.gm0_ns") is None


# ------------------------------------------------------------------------------
# Missing and garbled results
# ------------------------------------------------------------------------------

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no such file"):
        crossings.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", channel_rows())
    path.write_text(path.read_text() + "peak_gain,ss_cold temp=0.0,-0.3x,dB,schematic\n")
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.read_values(path)


def test_short_line_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", channel_rows())
    path.write_text(path.read_text() + "peak_gain,ss_cold temp=0.0\n")
    with pytest.raises(crossings.CrossingError, match="fields"):
        crossings.read_values(path)


def test_other_header_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", channel_rows(), header="row,value")
    with pytest.raises(crossings.CrossingError, match="header"):
        crossings.read_values(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no such file"):
        crossings.read_table(tmp_path / "table.md", LIMITS)


@pytest.mark.parametrize("line, message", [
    ("| centre frequency within 30 % of 618 Hz, fixed reference current, untuned | limit | 64x | Hz "
     "| ss_cold temp=0.0 | 1 | 1 | met |\n", "not a number"),
    ("| a row of another project | limit | 1 | Hz | ss_cold | 1 | 1 | met |\n", "not in"),
    ("| centre frequency within 30 % of 618 Hz, fixed reference current, untuned | 1 | met |\n", "fields"),
    ("| centre frequency within 30 % of 618 Hz, fixed reference current, untuned | limit | 1 | Hz "
     "| ss_cold | 1 | 1 | passed |\n", "status"),
])
def test_garbled_table_fails(tmp_path, line, message):
    with pytest.raises(crossings.CrossingError, match=message):
        table_of(tmp_path, met_lines() + [line])


def test_other_table_header_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Worst |\n|---|---|\n")
    with pytest.raises(crossings.CrossingError, match="header"):
        crossings.read_table(path, LIMITS)


def test_row_without_value_fails(tmp_path):
    lines = [line for line in met_lines() if "unity-gain feedback" not in line]
    with pytest.raises(crossings.CrossingError, match="ota_phase_margin"):
        results_of(tmp_path, lines)


def test_figure_not_printed_fails(tmp_path):
    table = table_of(tmp_path, met_lines())
    with pytest.raises(crossings.CrossingError, match="gm0_ns"):
        printed = {name: found for name, found in PRINTED.items() if name != "gm0_ns"}
        crossings.figure_results(CORNER, table, printed, LIMITS)


def test_value_from_other_corner_fails(tmp_path):
    table = table_of(tmp_path, met_lines())
    with pytest.raises(crossings.CrossingError, match="was run at"):
        crossings.figure_results("ff_passives_high", table, PRINTED, LIMITS)


def test_printed_figures_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("gm0_ns = 84.982\nlinear_range_mvpp = 596.5\nnot a figure\n")
    assert crossings.read_printed(log) == {"gm0_ns": [84.982], "linear_range_mvpp": [596.5]}


# ------------------------------------------------------------------------------
# Exit status of signoff sim
# ------------------------------------------------------------------------------

def test_exit_one_with_missed_row_recorded(tmp_path):
    table = table_of(tmp_path, met_lines(215.9, "missed on the schematic"))
    crossings.check_run(CORNER, 1, "row gm_linear_range, missed", table)


def test_exit_one_with_every_row_met_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="exit 1"):
        crossings.check_run(CORNER, 1, "", table_of(tmp_path, met_lines()))


def test_row_not_measured_fails(tmp_path):
    lines = met_lines() + [table_line("peak_gain", "", "dB", "not measured")]
    with pytest.raises(crossings.CrossingError, match="no value"):
        crossings.check_run(CORNER, 0, "", table_of(tmp_path, lines))


@pytest.mark.parametrize("returncode, output", [(2, ""), (0, "row peak_gain, not measured")])
def test_failed_run_fails(tmp_path, returncode, output):
    with pytest.raises(crossings.CrossingError):
        crossings.check_run(CORNER, returncode, output, table_of(tmp_path, met_lines()))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_document_marks_missed_figure(tmp_path):
    corners = [{"name": CORNER, "process": "ss", "vdd": 1.7, "temp": 0}]
    results = {CORNER: results_of(tmp_path, met_lines(215.9, "missed"))}
    channel = {"library": {"cells": ["ota", "bias"]}}
    text = crossings.render(corners, results, LIMITS, channel)
    assert "| Gm linear range (10 %) | mVpp | gm_linear_range | at least 400 | 215.9 missed |" in text
    assert "generated by sweeps/crossings.py" in text
    assert "as its schematic" in text


def test_document_gives_the_macro_rows(tmp_path):
    corners = [{"name": CORNER, "process": "ss", "vdd": 1.7, "temp": 0}]
    macro_limits = crossings.load_toml(ROOT / crossings.MACRO_LIMITS)
    about = macro_limits["spec"][0]["about"]
    macro_table = crossings.read_table(write_table(tmp_path / "macro.md", [
        f"| {about} | limit | 472.1 | Hz | {CORNER} temp=0.0 | 472.1 | 472.1 | met |\n"]),
        macro_limits)
    macro = crossings.figure_results(CORNER, macro_table, {"peak_gain_db": [-0.2468]},
                                     macro_limits, crossings.MACRO_FIGURES)
    results = {CORNER: results_of(tmp_path, met_lines())}
    results[CORNER].update({f"macro:{figure}": value for figure, value in macro.items()})
    text = crossings.render(corners, results, LIMITS, {"library": {"cells": ["ota"]}}, macro_limits)
    assert "| Centre frequency, macro | Hz | f0_corners_channel | 432.6 to 803.4 | 472.1 met |" in text
    assert "| Centre gain, macro | dB |  | no row | -0.2468 |" in text
    assert "| Centre frequency | Hz | f0_corners | 432.6 to 803.4 | 645.4 met |" in text
    assert "crossings_macro.toml channel_ac" in text


# ------------------------------------------------------------------------------
# Netlist view
# ------------------------------------------------------------------------------

DRAWN_CHANNEL = {
    "library": {"cells": ["ota", "ota_f0", "bias", "buffer"], "layout": "build/layout/{cell}.gds"},
    "cell": [{"name": "buffer", "layout": ""}],
}


def test_empty_cell_layout_keeps_schematic():
    assert crossings.drawn_cells(DRAWN_CHANNEL) == ["ota", "ota_f0", "bias"]
    sentence = crossings.view_sentence(DRAWN_CHANNEL)
    assert "extracted netlists of ota, ota_f0 and bias" in sentence
    assert "schematic of buffer" in sentence


def test_values_off_the_schematic_without_layout_fail(tmp_path):
    values = crossings.read_values(write_values(tmp_path / "values.csv", channel_rows()))
    values[0]["netlist"] = "configured"
    with pytest.raises(crossings.CrossingError, match="no cell has a layout"):
        crossings.check_netlists(CORNER, values, [])


def test_schematic_values_with_layout_fail(tmp_path):
    values = crossings.read_values(write_values(tmp_path / "values.csv", channel_rows()))
    with pytest.raises(crossings.CrossingError, match="layout keys"):
        crossings.check_netlists(CORNER, values, ["ota"])
