# ==============================================================================
# test_offsets.py    Mismatch samples of the OTA offset sweep
# ==============================================================================

import math

import pytest

from ciegm.sweep import SweepError
from sweeps import offsets

VIEWS = {"ciegm": {"ota": "extracted", "ota_f0": "extracted"},
         "bank":  {"ota_ch1": "schematic", "ota_f0_ch1": "schematic",
                   "ota_ch2": "schematic", "ota_f0_ch2": "schematic"}}
CELLS = {"ota_offset": "* ota, extracted by Magic\n", "ota_f0_offset": "* ota_f0, extracted by Magic\n",
         "bank_offset_ch1": "* ota_ch1\n* ota_f0_ch1\n", "bank_offset_ch2": "* ota_ch2\n* ota_f0_ch2\n"}


def write_samples(out, run, bench, figures, count):
    """Sample folders of one bench, figures giving each name's value by sample number."""
    for number in range(1, count + 1):
        folder = out / run / "spec" / bench / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS[bench])
        lines = [f"{name} = {value(number)}\n" for name, value in figures.items()]
        (folder / "run.log").write_text("".join(lines))


def write_all(out, count, shift=0.0):
    # 1 to count mV about each OTA's own mean
    spread = {"ota": 2.0, "ota_f0": -2.0, "ota_ch1": 4.0, "ota_f0_ch1": -4.0,
              "ota_ch2": 8.0, "ota_f0_ch2": -8.0}
    benches = {}
    for name, run, bench, figure in offsets.OTAS:
        benches.setdefault((run, bench), {})[figure] = (
            lambda number, mean=spread[name]: mean + shift + (number - (count + 1) / 2))
    for (run, bench), figures in benches.items():
        write_samples(out, run, bench, figures, count)


def expected(mean, count):
    sigma = math.sqrt(sum((k - (count + 1) / 2) ** 2 for k in range(1, count + 1)) / (count - 1))
    return mean + math.copysign(3 * sigma, mean)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_each_configuration_runs_its_benches_at_tt_over_100_samples():
    command = offsets.command_line("bank")
    assert command[:5] == ["signoff", "sim", "signoff/bank.toml", "bank_offset_ch1", "bank_offset_ch2"]
    assert command[command.index("--samples") + 1] == "100"
    assert command[command.index("--corner") + 1] == "tt"
    assert command[command.index("-j") + 1] == "3"
    assert [name for name, *_ in offsets.OTAS] == ["ota", "ota_f0", "ota_ch1", "ota_f0_ch1", "ota_ch2",
                                                   "ota_f0_ch2"]


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def test_known_lines_for_every_ota(tmp_path):
    write_all(tmp_path, 12)
    lines = offsets.collect(tmp_path, VIEWS, count=12)
    assert lines[0] == f"ota 3sigma = {expected(2.0, 12):.2f} mV over 12 samples"
    assert lines[1] == f"ota_f0 3sigma = {expected(-2.0, 12):.2f} mV over 12 samples"
    values = [float(line.split(" = ")[1].split()[0]) for line in lines]
    assert values == pytest.approx([expected(mean, 12) for mean in (2, -2, 4, -4, 8, -8)], abs=0.006)


def test_samples_are_read_in_numeric_order(tmp_path):
    write_samples(tmp_path, "ciegm", "ota_offset", {"vos_mv": lambda number: number}, 12)
    folders = offsets.sample_folders(tmp_path / "ciegm" / "spec" / "ota_offset", 12)
    assert [folder.name for folder in folders][8:11] == ["tt_sample_9", "tt_sample_10", "tt_sample_11"]
    assert offsets.sample_values(folders, "vos_mv") == list(range(1, 13))


def test_a_missing_or_extra_sample_fails(tmp_path):
    write_all(tmp_path, 12)
    with pytest.raises(SweepError, match="12 samples, expected 13"):
        offsets.collect(tmp_path, VIEWS, count=13)
    with pytest.raises(SweepError, match="12 samples, expected 11"):
        offsets.collect(tmp_path, VIEWS, count=11)


def test_a_stray_folder_fails(tmp_path):
    write_all(tmp_path, 5)
    (tmp_path / "bank" / "spec" / "bank_offset_ch2" / "tt").mkdir()
    with pytest.raises(SweepError, match="not a sample at tt"):
        offsets.collect(tmp_path, VIEWS, count=5)


def test_a_sample_without_a_value_fails(tmp_path):
    write_all(tmp_path, 5)
    (tmp_path / "bank" / "spec" / "bank_offset_ch1" / "tt_sample_3" / "run.log").write_text(
        "vos_ota_ch1_mv = 1.5\n")
    with pytest.raises(SweepError, match="tt_sample_3/run.log: no value for vos_ota_f0_ch1_mv"):
        offsets.collect(tmp_path, VIEWS, count=5)


def test_a_garbled_value_fails(tmp_path):
    write_all(tmp_path, 5)
    (tmp_path / "ciegm" / "spec" / "ota_offset" / "tt_sample_2" / "run.log").write_text("vos_mv = 1.5.2\n")
    with pytest.raises(SweepError, match="vos_mv is not a number"):
        offsets.collect(tmp_path, VIEWS, count=5)
    (tmp_path / "ciegm" / "spec" / "ota_offset" / "tt_sample_2" / "run.log").write_text("vos_mv = nan\n")
    with pytest.raises(SweepError, match="vos_mv is nan"):
        offsets.collect(tmp_path, VIEWS, count=5)


def test_a_run_in_the_wrong_view_fails(tmp_path):
    write_all(tmp_path, 5)
    (tmp_path / "ciegm" / "spec" / "ota_offset" / "tt_sample_4" / "cells.spice").write_text("* ota\n")
    with pytest.raises(SweepError, match="ota is the schematic"):
        offsets.collect(tmp_path, VIEWS, count=5)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(SweepError, match="no such folder"):
        offsets.collect(tmp_path, VIEWS, count=5)


def test_samples_that_do_not_differ_fail(tmp_path):
    write_samples(tmp_path, "ciegm", "ota_offset", {"vos_mv": lambda number: 1.25}, 5)
    folders = offsets.sample_folders(tmp_path / "ciegm" / "spec" / "ota_offset", 5)
    with pytest.raises(SweepError, match="ota: all 5 samples are 1.25"):
        offsets.offset_line("ota", offsets.sample_values(folders, "vos_mv"), 5)
