# ==============================================================================
# test_bank_sweep.py    Records of the bank's curves and crosstalk
# ==============================================================================

import math

import numpy as np
import pytest

from sweeps import bank

CORNERS = {"tt": {"temp": 27}, "slow": {"temp": 0}, "fast": {"temp": 70}}


def test_runs_cover_every_corner_and_tone():
    runs = bank.plan_runs(CORNERS)
    assert [run["corner"] for run in runs if run["bench"] == "bank_model"] == ["tt", "slow", "fast"]
    crosstalk = next(run for run in runs if run["bench"] == "bank_crosstalk")
    assert "tone=618,309,154.5" in crosstalk["at"]
    command = bank.command_line(crosstalk)
    assert command[:4] == ["signoff", "sim", bank.CONFIG, "bank_crosstalk"]
    assert command[command.index("-j") + 1] == "3"


# ------------------------------------------------------------------------------
# Crosstalk record
# ------------------------------------------------------------------------------

def crosstalk_folder(path, tone, levels, gains, tone_mvpp=400.0):
    folder = path / f"tt_temp_27_tone_{tone:g}"
    folder.mkdir()
    t = np.arange(0.0, 30e-3 + 12 / tone, 1 / (200 * tone))
    columns = []
    for level in levels:
        columns += [t, 0.5 * level * np.sin(2 * math.pi * tone * t) + 0.5]
    rows = np.column_stack(columns)
    (folder / "bank_crosstalk.txt").write_text(
        "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    lines = [f"gain_ch{k} = {gain}" for k, gain in enumerate(gains)] + [f"tone_mvpp = {tone_mvpp}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_crosstalk_known_departures(tmp_path):
    # ch0 gives exactly its own share, ch1 twice it, ch2 half of it
    folder = crosstalk_folder(tmp_path, 618.0, [0.4, 0.2, 0.01], [1.0, 0.25, 0.05])
    result = bank.read_crosstalk(folder)
    assert result["tone_hz"] == 618.0
    outputs = result["outputs"]
    assert outputs["ch0"]["level_mvpp"] == pytest.approx(400.0, rel=1e-3)
    assert outputs["ch0"]["departure_db"] == pytest.approx(0.0, abs=0.01)
    assert outputs["ch1"]["departure_db"] == pytest.approx(6.02, abs=0.01)
    assert outputs["ch2"]["departure_db"] == pytest.approx(-6.02, abs=0.01)
    assert outputs["ch1"]["gain_db"] == pytest.approx(-12.04, abs=0.01)


def test_crosstalk_keeps_each_output_its_own(tmp_path):
    folder = crosstalk_folder(tmp_path, 309.0, [0.01, 0.2, 0.4], [0.05, 0.25, 1.0])
    outputs = bank.read_crosstalk(folder)["outputs"]
    assert outputs["ch2"]["departure_db"] == pytest.approx(0.0, abs=0.01)
    assert outputs["ch1"]["departure_db"] == pytest.approx(6.02, abs=0.01)
    assert outputs["ch0"]["departure_db"] == pytest.approx(-6.02, abs=0.01)


def test_crosstalk_without_a_gain_fails(tmp_path):
    folder = crosstalk_folder(tmp_path, 618.0, [0.4, 0.2, 0.01], [1.0, 0.25, 0.05])
    (folder / "run.log").write_text("gain_ch0 = 1\ngain_ch1 = 0.25\ntone_mvpp = 400\n")
    with pytest.raises(bank.BankError, match="gain_ch2"):
        bank.read_crosstalk(folder)


@pytest.mark.parametrize("value, message", [("4O0", "not a number"),
                                            ("four hundred", "tone_mvpp")])
def test_garbled_figure_fails(tmp_path, value, message):
    path = tmp_path / "run.log"
    path.write_text(f"gain_ch0 = 0.9\ntone_mvpp = {value}\n")
    with pytest.raises(bank.BankError, match=message):
        bank.figures_of(path, ["gain_ch0", "tone_mvpp"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(bank.BankError, match="no such file"):
        bank.figures_of(tmp_path / "run.log", ["gain_ch0"])
