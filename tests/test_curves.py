# ==============================================================================
# test_curves.py    Measurements and reads of the curve script
# ==============================================================================

import math

import numpy as np
import pytest

from sweeps import curves

VIEWS = {"ota": "extracted", "ota_f0": "extracted", "bias": "extracted", "buffer": "schematic"}


def write_columns(path, *columns):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in zip(*columns)))
    return path


def band_pass(f, f0=618.0, q=1.41):
    s = 1j * f / f0
    return np.abs((s / q) / (s * s + s / q + 1))


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def test_gm_of_tanh_is_its_derivative():
    vid = np.linspace(-0.6, 0.6, 241)
    gm0, scale = 80e-9, 0.35
    vid_mv, gm_ns = curves.gm_nanosiemens(vid, gm0 * scale * np.tanh(vid / scale))

    expected = 1e9 * gm0 / np.cosh(vid / scale) ** 2
    assert np.allclose(vid_mv, 1e3 * vid)
    assert np.allclose(gm_ns[1:-1], expected[1:-1], rtol=1e-3)
    assert gm_ns[120] == pytest.approx(80.0, rel=1e-4)


def test_loglog_interpolation_is_exact_for_a_square_law():
    levels = np.array([200.0, 400.0, 800.0])
    thd = 1e-5 * levels**2
    assert curves.loglog_interp(300.0, levels, thd) == pytest.approx(1e-5 * 300.0**2)
    assert curves.loglog_interp(900.0, levels, thd) is None


def test_level_at_limit_on_a_square_law():
    levels = np.array([200.0, 300.0, 400.0, 500.0, 600.0, 700.0])
    thd = 2.0 * (levels / 550.0) ** 2
    assert curves.level_at(2.0, levels, thd) == pytest.approx(550.0)
    assert curves.level_at(2.0, levels[:3], thd[:3]) is None


def test_centre_frequency_from_a_known_band_pass(tmp_path):
    f = np.logspace(math.log10(50), math.log10(20e3), 521)
    write_columns(tmp_path / "channel_ac.txt", f, band_pass(f))
    result = curves.read_ac(tmp_path, "channel_ac")
    assert result["f0_hz"] == pytest.approx(618.0, rel=1e-3)
    assert result["peak_gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_spice_numbers():
    assert curves.spice_number("50n") == pytest.approx(50e-9)
    assert curves.spice_number("200.0") == 200.0
    assert curves.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(curves.CurveError):
        curves.spice_number("50nA")


# ------------------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------------------

def test_missing_ota_dc_file_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="no such file"):
        curves.read_gm(tmp_path)


def test_garbled_ac_file_fails(tmp_path):
    (tmp_path / "channel_ac.txt").write_text("5.0e1 8.7e-2\n5.1e1 nan?\n")
    with pytest.raises(curves.CurveError, match="not a number"):
        curves.read_ac(tmp_path, "channel_ac")


def test_noise_sweep_one_step_short_of_the_band_is_kept(tmp_path):
    f = 100.0 * 10 ** (np.arange(55) / 50)
    path = write_columns(tmp_path / "channel_noise.txt", f, np.full(f.size, 2e-6))
    noise = curves.noise_curve(path, curves.columns(path))
    assert noise["f"][-1] == pytest.approx(1202.26, rel=1e-5)
    assert noise["nv"][0] == pytest.approx(2000.0)


def test_short_noise_file_fails(tmp_path):
    f = np.logspace(2, 2.9, 30)
    path = write_columns(tmp_path / "model_noise.txt", f, np.full(f.size, 1e-6))
    with pytest.raises(curves.CurveError, match="short of"):
        curves.noise_curve(path, curves.columns(path))


def test_model_thd_with_a_missing_column_fails(tmp_path):
    (tmp_path / "model_thd.txt").write_text("200 0.1\n300\n")
    with pytest.raises(curves.CurveError, match="not a table of numbers"):
        curves.read_model_thd(tmp_path / "model_thd.txt")


def test_model_thd_headed_by_its_column_names_is_read(tmp_path):
    (tmp_path / "model_thd.txt").write_text("# out_mvpp thd_pct\n200 0.1\n400 0.4\n")
    model = curves.read_model_thd(tmp_path / "model_thd.txt")
    assert list(model["out_mvpp"]) == [200.0, 400.0]
    assert list(model["thd_pct"]) == [0.1, 0.4]


def test_model_thd_headed_by_other_columns_fails(tmp_path):
    (tmp_path / "model_thd.txt").write_text("# thd_pct out_mvpp\n0.1 200\n0.4 400\n")
    with pytest.raises(curves.CurveError, match="expected out_mvpp thd_pct"):
        curves.read_model_thd(tmp_path / "model_thd.txt")


def test_model_without_its_files_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    write_columns(folder / "model_thd.txt", [200.0, 700.0], [0.1, 5.0])
    with pytest.raises(curves.CurveError, match="model_noise.txt: no such file"):
        curves.collect_model(tmp_path)


def test_model_without_a_run_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="no such folder"):
        curves.collect_model(tmp_path)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def make_runs(root, names):
    for name in names:
        (root / "spec" / "channel_iref" / name).mkdir(parents=True)


def test_sweep_folders_follow_the_asked_values(tmp_path):
    make_runs(tmp_path, ["tt_iref_200n", "tt_iref_50n", "tt_iref_100n"])
    folders = curves.sweep_folders(tmp_path, "channel_iref", "tt", "iref", [50e-9, 100e-9, 200e-9])
    assert [folder.name for folder in folders] == ["tt_iref_50n", "tt_iref_100n", "tt_iref_200n"]


def test_sweep_folders_with_a_value_missing_fail(tmp_path):
    make_runs(tmp_path, ["tt_iref_50n", "tt_iref_200n"])
    with pytest.raises(curves.CurveError, match="0 runs at iref = 1e-07"):
        curves.sweep_folders(tmp_path, "channel_iref", "tt", "iref", [50e-9, 100e-9, 200e-9])


def test_cells_on_the_wrong_view_fail(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench channel_ac\n"
                                          "* bias, extracted by Magic\n.subckt bias iref vdd vss\n.ends\n"
                                          "* ota\n.subckt ota inp inn out vbp vdd vss\n.ends\n")
    with pytest.raises(curves.CurveError, match="ota is the schematic"):
        curves.check_cells(tmp_path, VIEWS)


def test_failed_post_fails_the_run_even_with_a_missed_row(tmp_path):
    run = {"name": "slow", "benches": ["channel_ac", "ota_dc"]}
    output = ("channel_ac slow temp=0: f0_hz=560.1, peak_gain_db=-0.2\n"
              "ota_dc slow temp=0: the post of bench ota_dc exited with 1: measure linearity: no data\n")
    with pytest.raises(curves.CurveError, match="exited with 1"):
        curves.check_output(run, 1, output, "slow.log")


def test_shortened_run_line_is_read():
    run = {"name": "model", "benches": ["model"]}
    output = "model tt: f0_model_hz=607.62, vcm_v=0.5, tone_pct=13.1 and 7 more (see build/model.log)\n"
    assert curves.check_output(run, 0, output, "model.log") == []


def test_shortened_line_with_a_failed_figure_fails():
    run = {"name": "model", "benches": ["model"]}
    output = "model tt: f0_model_hz=607.62, the command of bench model exited with 1 and 7 more\n"
    with pytest.raises(curves.CurveError, match="exited with 1"):
        curves.check_output(run, 0, output, "model.log")
