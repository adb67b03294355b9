# ==============================================================================
# test_psrr.py    Records and worst cases of the supply-rejection sweep
# ==============================================================================

import math

import numpy as np
import pytest

from sweeps import psrr

GAIN = 0.9
LEAK = 1e-3
VIEWS = {"channel": {"ota": "extracted"}, "bank": {"ota": "extracted", "ota_ch1": "schematic"}}
CELLS = "* ota, extracted by Magic\n* ota_ch1\n"


def sweep(start=20.0, stop=20e3, per_decade=200):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return start * 10.0 ** (np.arange(count) / per_decade)


def band_pass(f, centre, gain=GAIN, q=1.4):
    w, w0 = 2 * np.pi * f, 2 * np.pi * centre
    return gain * (w0 / q) * w / np.sqrt((w0**2 - w**2) ** 2 + (w0 / q * w) ** 2)


def rising_leak(f, centre, leak=LEAK):
    """Gain from VDD rising with frequency, leak at the centre."""
    return leak * f / centre


def write_record(path, f, responses):
    columns = []
    for signal, supply in responses:
        columns += [f, signal, f, supply]
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in rows))
    return path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_each_bench_runs_every_corner_at_both_temperatures():
    command = psrr.command_line(psrr.RUNS[1])
    assert command[:4] == ["signoff", "sim", "signoff/bank.toml", "bank_psrr"]
    assert command[command.index("--corner") + 1] == "tt,slow,fast"
    assert command[command.index("--at") + 1] == "temp=0,70"
    assert command[command.index("-j") + 1] == "3"


def test_a_missing_corner_or_a_stray_folder_fails(tmp_path):
    for corner in psrr.CORNERS:
        for temp in psrr.TEMPERATURES:
            (tmp_path / f"{corner}_temp_{temp}").mkdir()
    assert list(psrr.run_folders(tmp_path))[:2] == [("tt", 0.0), ("tt", 70.0)]
    (tmp_path / "slow_temp_70.0").rmdir()
    with pytest.raises(psrr.RejectionError, match="expected every corner at 0 and 70 C"):
        psrr.run_folders(tmp_path)
    (tmp_path / "slow_temp_70.0").mkdir()
    (tmp_path / "tt_temp_27.0").mkdir()
    with pytest.raises(psrr.RejectionError, match="tt, 27 C"):
        psrr.run_folders(tmp_path)
    (tmp_path / "tt_temp_27.0").rmdir()
    (tmp_path / "notes").mkdir()
    with pytest.raises(psrr.RejectionError, match="not a run"):
        psrr.run_folders(tmp_path)


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deeper, shallower", [(500.0, 800.0), (800.0, 500.0)])
def test_the_worst_in_band_is_the_lowest_either_side(deeper, shallower):
    f = sweep()
    values = np.full_like(f, 40.0)
    values[np.argmin(abs(f - deeper))] = 30.0
    values[np.argmin(abs(f - shallower))] = 35.0
    value, frequency = psrr.worst_between(f, values, 437.0, 875.0)
    assert value == 30.0
    assert frequency == pytest.approx(deeper, rel=0.006)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_the_worst_at_a_band_edge_is_taken_between_points(slope):
    f = sweep()
    values = 30.0 + slope * 20 * np.log10(f / 618.0)
    value, frequency = psrr.worst_between(f, values, 437.0, 875.0)
    edge = 437.0 if slope > 0 else 875.0
    assert frequency == edge
    assert value == pytest.approx(30.0 + slope * 20 * math.log10(edge / 618.0), abs=1e-3)


def test_a_band_outside_the_sweep_fails():
    f = sweep(50.0)
    with pytest.raises(psrr.RejectionError, match="not inside the sweep"):
        psrr.worst_between(f, np.zeros_like(f), 20.0, 100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_in_either_order(order):
    entries = {("tt", 0.0): {"centre_db": 31.0, "band": (29.0, 875.0)},
               ("slow", 70.0): {"centre_db": 24.5, "band": (30.0, 437.0)}}
    entries = dict(list(entries.items())[::order])
    assert psrr.worst_corner(entries, "centre_db") == ("slow", 70.0)
    assert psrr.worst_corner(entries, "band") == ("tt", 0.0)


def test_known_rejection_of_a_channel():
    f = sweep()
    figures = psrr.channel_figures(f, band_pass(f, 309.0), rising_leak(f, 309.0), "ch1")
    assert figures["centre_db"] == pytest.approx(20 * math.log10(GAIN / LEAK), abs=0.01)
    assert figures["supply_centre_db"] == pytest.approx(-60.0, abs=0.01)
    # the leak rises with frequency, so each range is worst at its top
    assert figures["band"][1] == pytest.approx(437.5)
    assert figures["band"][0] == pytest.approx(20 * math.log10(GAIN / LEAK * 309.0 / 437.5), abs=0.01)
    assert figures["above"][1] == pytest.approx(20e3)
    assert figures["above"][0] == pytest.approx(20 * math.log10(GAIN / LEAK * 309.0 / 20e3), abs=0.01)


def test_the_reference_is_the_gain_at_the_own_centre():
    # ch2's band-pass read as ch0 loses its peak gain
    f = sweep()
    own = psrr.channel_figures(f, band_pass(f, 154.5), np.full_like(f, LEAK), "ch2")
    other = psrr.channel_figures(f, band_pass(f, 154.5), np.full_like(f, LEAK), "ch0")
    assert own["centre_db"] == pytest.approx(20 * math.log10(GAIN / LEAK), abs=0.01)
    assert other["centre_db"] < own["centre_db"] - 10.0


def test_a_dead_supply_response_fails():
    f = sweep()
    supply = np.full_like(f, LEAK)
    supply[300] = 0.0
    with pytest.raises(psrr.RejectionError, match="ch1: frequency and magnitude must be positive"):
        psrr.channel_figures(f, band_pass(f, 309.0), supply, "ch1")


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_a_record_is_read_by_output(tmp_path):
    f = sweep()
    responses = [(band_pass(f, centre), rising_leak(f, centre, leak))
                 for centre, leak in ((618, 1e-2), (309, 1e-3), (154.5, 1e-4))]
    path = write_record(tmp_path / "bank_psrr.txt", f, responses)
    read, responses = psrr.read_record(path, 3)
    assert read[0] == 20.0 and read[-1] == pytest.approx(20e3)
    assert gain_of(read, responses[1][1], 309.0) == pytest.approx(1e-3, rel=1e-6)
    assert gain_of(read, responses[2][1], 154.5) == pytest.approx(1e-4, rel=1e-6)


def gain_of(f, mag, at):
    return float(np.exp(np.interp(math.log(at), np.log(f), np.log(mag))))


@pytest.mark.parametrize("start, stop, message", [
    (20.0, 10e3, "short of 20 to 20000 Hz"),      # stops at 10 kHz
    (50.0, 20e3, "short of 20 to 20000 Hz"),      # starts at 50 Hz
])
def test_a_record_short_of_the_span_fails(tmp_path, start, stop, message):
    f = sweep(start, stop)
    path = write_record(tmp_path / "channel_psrr.txt", f, [(band_pass(f, 618), rising_leak(f, 618))])
    with pytest.raises(psrr.RejectionError, match=message):
        psrr.read_record(path, 1)


def test_a_record_with_a_missing_column_fails(tmp_path):
    f = sweep()
    path = write_record(tmp_path / "bank_psrr.txt", f, [(band_pass(f, 618), rising_leak(f, 618))] * 3)
    data = np.loadtxt(path)[:, :11]
    path.write_text("".join(" ".join(f"{value: .10e}" for value in row) + "\n" for row in data))
    with pytest.raises(psrr.RejectionError, match="11 columns, expected 12"):
        psrr.read_record(path, 3)


def test_a_garbled_or_missing_record_fails(tmp_path):
    f = sweep()
    path = write_record(tmp_path / "channel_psrr.txt", f, [(band_pass(f, 618), rising_leak(f, 618))])
    text = path.read_text()
    path.write_text(text.replace("e+02", "e+O2", 1))
    with pytest.raises(psrr.RejectionError, match="not a number"):
        psrr.read_record(path, 1)
    with pytest.raises(psrr.RejectionError, match="no such file"):
        psrr.read_record(tmp_path / "absent.txt", 1)
    shifted = write_record(tmp_path / "shifted.txt", f, [(band_pass(f, 618), rising_leak(f, 618))])
    data = np.loadtxt(shifted)
    data[:, 2] *= 1.01
    shifted.write_text("".join(" ".join(f"{value: .10e}" for value in row) + "\n" for row in data))
    with pytest.raises(psrr.RejectionError, match="different frequency axes"):
        psrr.read_record(shifted, 1)


# ------------------------------------------------------------------------------
# Runs to document
# ------------------------------------------------------------------------------

def write_runs(out):
    f = sweep()
    for run in psrr.RUNS:
        for corner in psrr.CORNERS:
            for temp in psrr.TEMPERATURES:
                folder = out / run["name"] / "spec" / run["bench"] / f"{corner}_temp_{temp}"
                folder.mkdir(parents=True)
                (folder / "cells.spice").write_text(CELLS)
                # slow, 70 C leaks twice as much as the rest
                leak = 2 * LEAK if (corner, temp) == ("slow", 70.0) else LEAK
                centres = [psrr.CHANNELS[channel][0] for channel in run["outputs"]]
                responses = [(band_pass(f, centre), rising_leak(f, centre, leak)) for centre in centres]
                write_record(folder / f"{run['bench']}.txt", f, responses)


def test_every_channel_is_documented_with_its_worst_corner(tmp_path):
    write_runs(tmp_path)
    results = psrr.collect(tmp_path, VIEWS)
    assert set(results["ch0"]) == {(corner, temp) for corner in psrr.CORNERS for temp in psrr.TEMPERATURES}
    assert psrr.worst_corner(results["ch2"], "centre_db") == ("slow", 70.0)
    assert results["ch2"][("slow", 70.0)]["centre_db"] == pytest.approx(
        20 * math.log10(GAIN / (2 * LEAK)), abs=0.01)
    corners = {"tt": {"process": "tt", "vdd": 1.8}, "slow": {"process": "ss", "vdd": 1.7},
               "fast": {"process": "ff", "vdd": 1.9}}
    common = {where: write_common_mode(tmp_path, where) for where in results["ch0"]}
    document = psrr.render(results, corners, VIEWS, common)
    assert "| at the centre | 53.06 | 309.0 | slow, 70 C |" in document
    assert "signoff sim signoff/ciegm.toml channel_psrr --corner tt,slow,fast --at temp=0,70" in document
    assert "schematics of ota_ch1" in document
    assert "| ota_ch2 | -20.00 | slow, 70 C | -15.00 | slow, 70 C | -15.00 | slow, 70 C |" in document
    picture = psrr.plot_supply(results)
    assert picture.startswith(b"\x89PNG") and len(picture) < 100_000


def test_a_run_in_the_wrong_view_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "bank" / "spec" / "bank_psrr" / "fast_temp_0.0" / "cells.spice").write_text("* ota\n")
    with pytest.raises(psrr.RejectionError, match="ota is the schematic"):
        psrr.collect(tmp_path, VIEWS)


def test_configurations_with_other_corners_fail():
    tt = {"name": "tt", "process": "tt", "vdd": 1.8}
    assert psrr.same_corners({"channel": {"tt": tt}, "bank": {"tt": dict(tt)}}) == {"tt": tt}
    with pytest.raises(psrr.RejectionError, match="corners of the bank run differ"):
        psrr.same_corners({"channel": {"tt": tt}, "bank": {"tt": tt | {"vdd": 1.7}}})


# ------------------------------------------------------------------------------
# Common-mode gain
# ------------------------------------------------------------------------------

def write_common_mode(out, where, skip=None):
    """A run log of ota_cm, every OTA 10 dB below ch2's, which is 3 dB higher
    at slow, 70 C than elsewhere."""
    folder = out / "cm" / f"{where[0]}_temp_{where[1]}"
    folder.mkdir(parents=True, exist_ok=True)
    rise = 3.0 if where == ("slow", 70.0) else 0.0
    lines = ["Circuit: * ota_cm"]
    for ota, channel in psrr.OTAS.items():
        base = (-23.0 if channel == "ch2" else -33.0) + rise
        for figure, value in (("centre", base), ("20k", base + 5), ("max", base + 5)):
            name = f"cm_{ota}_{figure}_db"
            if name != skip:
                lines.append(f"{name} = {value}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return psrr.common_mode_figures(folder) if skip is None else folder


def test_common_mode_figures_by_ota(tmp_path):
    figures = write_common_mode(tmp_path, ("slow", 70.0))
    assert figures["ota_ch2"] == {"centre": -20.0, "20k": -15.0, "max": -15.0}
    assert figures["ota"]["centre"] == -30.0


def test_a_missing_common_mode_figure_fails(tmp_path):
    folder = write_common_mode(tmp_path, ("tt", 0.0), skip="cm_ota_f0_ch1_20k_db")
    with pytest.raises(psrr.RejectionError, match="no value for cm_ota_f0_ch1_20k_db"):
        psrr.common_mode_figures(folder)
    with pytest.raises(psrr.RejectionError, match="no such file"):
        psrr.common_mode_figures(tmp_path / "absent")


@pytest.mark.parametrize("order", [1, -1])
def test_the_highest_common_mode_gain_in_either_order(order):
    entries = {("tt", 0.0): {"ota": {"centre": -33.0, "20k": -25.0}},
               ("fast", 70.0): {"ota": {"centre": -31.0, "20k": -29.0}}}
    entries = dict(list(entries.items())[::order])
    assert psrr.highest(entries, "ota", "centre") == ("fast", 70.0)
    assert psrr.highest(entries, "ota", "20k") == ("tt", 0.0)
    with pytest.raises(psrr.RejectionError):
        psrr.highest({}, "ota", "centre")
