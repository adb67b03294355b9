# ==============================================================================
# test_sweep.py    Configuration and views shared by the sweeps
# ==============================================================================

import pytest

from ciegm import sweep
from ciegm.sweep import SweepError


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_includes_are_read_after_the_named_file(tmp_path):
    write(tmp_path / "top.toml", 'include = ["lib.toml"]\n[library]\ncells = ["ota"]\n')
    write(tmp_path / "lib.toml", '[library]\nlayout = "build/{cell}.gds"\n')
    files = sweep.load_with_includes("top.toml", root=tmp_path)
    assert [str(path) for path, _ in files] == ["top.toml", "lib.toml"]
    assert sweep.cell_views(files, "top.toml") == {"ota": "extracted"}


def test_an_empty_cell_layout_keeps_the_schematic():
    files = [("a.toml", {"library": {"cells": ["ota", "buffer"], "layout": "build/{cell}.gds"},
                         "cell": [{"name": "buffer", "layout": ""}]})]
    assert sweep.cell_views(files, "a.toml") == {"ota": "extracted", "buffer": "schematic"}
    assert sweep.drawn_cells(files) == ["ota"]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SweepError, match="no such file"):
        sweep.load_toml(tmp_path / "none.toml")
    with pytest.raises(SweepError, match="cannot be read"):
        sweep.load_toml(write(tmp_path / "bad.toml", "[library\n"))
    with pytest.raises(SweepError, match="no such file"):
        sweep.load_with_includes("top.toml", root=write(tmp_path / "x" / "top.toml",
                                                        'include = "gone.toml"\n').parent)
    with pytest.raises(SweepError, match="no \\[library\\] cells"):
        sweep.cell_views([("a.toml", {})], "a.toml")


def test_corners_in_the_order_asked():
    limits = {"corner": [{"name": "fast", "vdd": 1.9}, {"name": "tt", "vdd": 1.8}]}
    assert list(sweep.corner_settings(limits, ("tt", "fast"), "l.toml")) == ["tt", "fast"]
    with pytest.raises(SweepError, match="no corner slow"):
        sweep.corner_settings(limits, ("tt", "slow"), "l.toml")


def test_spice_numbers():
    assert sweep.spice_number("100n") == pytest.approx(1e-7)
    assert sweep.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert sweep.spice_number("-3m") == pytest.approx(-3e-3)
    with pytest.raises(SweepError):
        sweep.spice_number("100 nA")


def test_every_cell_of_a_run_in_its_view(tmp_path):
    views = {"ota": "extracted", "intcap": "schematic"}
    write(tmp_path / "cells.spice", "* ota, extracted by Magic\n* intcap\n")
    sweep.check_cells(tmp_path, views, every=True)
    write(tmp_path / "cells.spice", "* ota\n* intcap\n")
    with pytest.raises(SweepError, match="ota is the schematic"):
        sweep.check_cells(tmp_path, views)
    write(tmp_path / "cells.spice", "* ota, extracted by Magic\n")
    sweep.check_cells(tmp_path, views)
    with pytest.raises(SweepError, match="expected intcap, ota"):
        sweep.check_cells(tmp_path, views, every=True)
    write(tmp_path / "cells.spice", "* buffer\n")
    with pytest.raises(SweepError, match="no cell of"):
        sweep.check_cells(tmp_path, views)


def test_a_missed_row_is_returned_and_a_failed_bench_raises(tmp_path):
    table = write(tmp_path / "table.md", "| Row | Status |\n|---|---|\n| supply rejection | missed |\n"
                                         "| f0 | met |\n")
    good = "channel_psrr tt temp=0: signal_618=0.98, rejection_618_db=25.6\n"
    assert sweep.check_output("tt", ["channel_psrr"], 0, good, "log", table) == []
    assert sweep.check_output("tt", ["channel_psrr"], 1, good, "log", table) == ["supply rejection"]
    with pytest.raises(SweepError, match="exit 2"):
        sweep.check_output("tt", ["channel_psrr"], 2, good, "log", table)
    with pytest.raises(SweepError, match="exit 1"):
        sweep.check_output("tt", ["channel_psrr"], 1, good, "log", tmp_path / "none.md")
    bad = "channel_psrr tt temp=0: the post of bench channel_psrr exited with 1\n"
    with pytest.raises(SweepError, match="exited with 1"):
        sweep.check_output("tt", ["channel_psrr"], 1, bad, "log", table)


def test_mismatch_samples_are_figures_and_a_failed_sample_raises(tmp_path):
    table = write(tmp_path / "table.md", "| Row | Status |\n|---|---|\n| ota_offset | met |\n")
    good = ("bank_offset_ch1 tt mismatch: vos_ota_ch1_mv=-6.0336..6.3181(sigma 3.61), "
            "vos_ota_f0_ch1_mv=-5.1..4.9(sigma 2.2)\n")
    assert sweep.check_output("tt", ["bank_offset_ch1"], 0, good, "log", table) == []
    bad = "ota_offset tt mismatch: 2 of 100 runs failed: ngspice exited with 1; see run.log\n"
    with pytest.raises(SweepError, match="2 of 100 runs failed"):
        sweep.check_output("tt", ["ota_offset"], 1, bad, "log", table)


def test_a_sweep_writes_its_files_and_names_them(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    files = {"doc/sweep.md": "# Sweep\n", "doc/curves/a.png": b"\x89PNG"}
    assert sweep.record("sweep", lambda: (files, "wrote doc/sweep.md")) == 0
    assert (tmp_path / "doc/sweep.md").read_text() == "# Sweep\n"
    assert (tmp_path / "doc/curves/a.png").read_bytes() == b"\x89PNG"
    assert capsys.readouterr().out == "wrote doc/sweep.md\n"


def test_a_failed_sweep_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "ROOT", tmp_path)

    def make():
        raise SweepError("tt: signoff sim failed with exit 2")
    assert sweep.record("sweep", make) == 1
    assert capsys.readouterr().err == "sweep: tt: signoff sim failed with exit 2\n"
    assert not any(tmp_path.iterdir())


def test_a_signoff_run_that_cannot_start_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    with pytest.raises(SweepError, match="tt: signoff sim did not complete"):
        sweep.signoff_sim("tt", [str(tmp_path / "absent")], "build/tt.log", 10)


def test_corner_rows_with_and_without_temperature():
    corners = {"slow": {"process": "ss", "vdd": 1.7, "temp": 0, "res": "high", "cap": "high"},
               "tt": {"process": "tt", "vdd": 1.8, "temp": 27}}
    assert sweep.corner_rows(corners, ["tt", "slow"]) == [
        "| tt | tt | 1.8 | typical | typical |", "| slow | ss | 1.7 | high | high |"]
    assert sweep.corner_rows(corners, ["slow"], temperature=True) == ["| slow | ss | 1.7 | 0 | high | high |"]
    with pytest.raises(KeyError):
        sweep.corner_rows(corners, ["fast"])
