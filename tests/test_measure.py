# ==============================================================================
# test_measure.py    Known-answer tests of the bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from ciegm.measure import (
    MeasurementError,
    bandpass,
    bank,
    bank_rejection,
    deviation_db,
    gain_at,
    gain_db,
    gm_at_zero,
    gm_curve,
    linear_edges,
    linear_range,
    linear_range_from_file,
    main,
    read_columns,
    rise,
    settling_time,
    supply_rejection,
    thd,
    three_sigma,
    tone_envelope,
)

# Distance from zero at which sech^2 falls to 0.9
SECH_EDGE = math.acosh(1.0 / math.sqrt(0.9))


def write_wrdata(path, *columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{value: .8e}" for value in row) + " \n" for row in rows))
    return path


# ------------------------------------------------------------------------------
# Gm linearity
# ------------------------------------------------------------------------------

def tanh_sweep(scale, gm0=75e-9, span=1.0, step=0.005):
    vid = np.arange(-span, span + step / 2, step)
    return vid, gm0 * scale * np.tanh(vid / scale)


def lopsided_sweep(negative_edge, positive_edge, gm0=75e-9):
    vid = np.arange(-1.5, 1.5 + 0.0025, 0.005)
    scale = np.where(vid < 0, negative_edge, positive_edge) / SECH_EDGE
    return vid, gm0 * scale * np.tanh(vid / scale)


def measured_range(vid, iout):
    return linear_range(*gm_curve(vid, iout))


@pytest.mark.parametrize("scale", [0.25, 0.5])
def test_tanh_range_matches_sech_squared(scale):
    vid, gm = gm_curve(*tanh_sweep(scale))
    assert gm_at_zero(vid, gm) == pytest.approx(75e-9, rel=1e-3)
    assert linear_range(vid, gm) == pytest.approx(2 * scale * SECH_EDGE, rel=0.01)


def test_doubled_scale_doubles_range():
    narrow = measured_range(*tanh_sweep(0.25))
    wide = measured_range(*tanh_sweep(0.5))
    assert wide / narrow == pytest.approx(2.0, rel=0.01)


def test_tolerance_sets_edge():
    vid, gm = gm_curve(*tanh_sweep(0.5))
    edge = math.acosh(1.0 / math.sqrt(0.95))
    assert linear_range(vid, gm, tolerance=0.05) == pytest.approx(2 * 0.5 * edge, rel=0.01)


def test_rising_gm_ends_range_at_rise():
    # gm/gm0 = 1 + a v^2 - b v^4 passes +10 % at b v^4 - a v^2 + 0.1 = 0.
    a, b = 4.0, 8.0
    vid = np.arange(-1.0, 1.0025, 0.005)
    iout = 75e-9 * (vid + a * vid**3 / 3 - b * vid**5 / 5)
    rise = math.sqrt((a - math.sqrt(a * a - 0.4 * b)) / (2 * b))
    assert measured_range(vid, iout) == pytest.approx(2 * rise, rel=0.01)


@pytest.mark.parametrize("mirrored", [False, True])
def test_lopsided_curve_takes_nearer_edge(mirrored):
    vid, iout = lopsided_sweep(0.150, 0.300)
    if mirrored:
        vid, iout = -vid[::-1], -iout[::-1]
    assert measured_range(vid, iout) == pytest.approx(0.300, rel=0.01)


@pytest.mark.parametrize("mirrored", [False, True])
def test_edges_keep_their_sides(mirrored):
    vid, iout = lopsided_sweep(0.150, 0.300)
    if mirrored:
        vid, iout = -vid[::-1], -iout[::-1]
    negative, positive = linear_edges(*gm_curve(vid, iout))
    expected = (0.300, 0.150) if mirrored else (0.150, 0.300)
    assert negative == pytest.approx(expected[0], rel=0.01)
    assert positive == pytest.approx(expected[1], rel=0.01)


def test_descending_sweep_matches_ascending():
    vid, iout = lopsided_sweep(0.150, 0.300)
    assert measured_range(vid[::-1], iout[::-1]) == pytest.approx(measured_range(vid, iout), rel=1e-12)


@pytest.mark.parametrize("stop", [0.1, -0.1])
def test_sweep_stopping_inside_band_fails(stop):
    vid, iout = tanh_sweep(0.5)
    keep = vid <= stop if stop > 0 else vid >= stop
    with pytest.raises(MeasurementError, match="too short"):
        measured_range(vid[keep], iout[keep])


def test_sweep_not_spanning_zero_fails():
    vid, iout = tanh_sweep(0.5)
    with pytest.raises(MeasurementError, match="span"):
        measured_range(vid[vid > 0.01], iout[vid > 0.01])


def test_negative_gm_fails():
    vid, iout = tanh_sweep(0.5)
    with pytest.raises(MeasurementError, match="not positive"):
        measured_range(vid, -iout)


def test_short_sweep_fails():
    vid, iout = tanh_sweep(0.5, step=0.125)
    with pytest.raises(MeasurementError, match="points"):
        measured_range(vid, iout)


def test_duplicate_and_unsorted_points_fail():
    vid, iout = tanh_sweep(0.5)
    with pytest.raises(MeasurementError, match="duplicate"):
        gm_curve(np.append(vid, vid[-1]), np.append(iout, iout[-1]))
    with pytest.raises(MeasurementError, match="monotonic"):
        gm_curve(np.roll(vid, 5), np.roll(iout, 5))


def test_linearity_from_file(tmp_path):
    path = write_wrdata(tmp_path / "ota_dc.txt", *lopsided_sweep(0.150, 0.300))
    result = linear_range_from_file(path)
    assert result["gm0_ns"] == pytest.approx(75.0, rel=1e-3)
    assert result["linear_range_mvpp"] == pytest.approx(300.0, rel=0.01)
    assert result["linear_edge_neg_mv"] == pytest.approx(150.0, rel=0.01)
    assert result["linear_edge_pos_mv"] == pytest.approx(300.0, rel=0.01)


def test_linearity_command(tmp_path, capsys):
    path = write_wrdata(tmp_path / "ota_dc.txt", *tanh_sweep(0.5))
    assert main(["linearity", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "gm0_ns", "linear_range_mvpp", "linear_edge_neg_mv", "linear_edge_pos_mv"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(75.0, rel=1e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(1e3 * SECH_EDGE, rel=0.01)


def test_linearity_command_reports_error(tmp_path, capsys):
    assert main(["linearity", str(tmp_path / "absent.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


# ------------------------------------------------------------------------------
# Reading wrdata files
# ------------------------------------------------------------------------------

def test_read_columns_shape(tmp_path):
    x = np.linspace(0, 1, 5)
    data = read_columns(write_wrdata(tmp_path / "two.txt", x, 2 * x, x, -x), ncols=4)
    assert data.shape == (5, 4)
    assert data[3, 1] == pytest.approx(2 * x[3])
    assert data[3, 3] == pytest.approx(-x[3])


@pytest.mark.parametrize("text, message", [
    ("",                                     "no data"),
    ("\n \n",                                "no data"),
    (" 0.0 1.0\n 1.0 abc\n",                 "not a number"),
    (" 0.0 1.0\n 1.0 2.0 3.0\n",             "columns"),
    (" 0.0 1.0\n 1.0\n",                     "columns"),
    (" 0.0 1.0\n 1.0 nan\n",                 "NaN"),
    (" 0.0 1.0\n 1.0 -inf\n",                "NaN"),
    (" 0.0 1.0 0.0 2.0\n 1.0 2.0 1.0 3.0\n", "expected 2"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_columns(path, ncols=2)


def test_garbled_sweep_file_fails(tmp_path):
    path = write_wrdata(tmp_path / "ota_dc.txt", *tanh_sweep(0.5))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not a number"):
        linear_range_from_file(path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"Title: bench\n\xff\xfe\x00\x01")
    with pytest.raises(MeasurementError, match="cannot be read"):
        read_columns(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        linear_range_from_file(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------------

F_TEST = 618.0


def transient(second=0.01, third=0.005, amplitude=0.2, periods=14, extra=None, seed=1):
    # Uneven time steps, as ngspice writes them, and clipping in the first
    # periods, which lie outside the measured window.
    period = 1.0 / F_TEST
    rng = np.random.default_rng(seed)
    steps = period / 2000 * rng.uniform(0.3, 1.7, size=periods * 2200)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= periods * period]
    phase = 2 * np.pi * F_TEST * t
    v = 0.9 + amplitude * (np.sin(phase + 0.3) + second * np.sin(2 * phase + 1.1)
                           + third * np.sin(3 * phase - 0.7))
    if extra is not None:
        order, size = extra
        v += amplitude * size * np.sin(order * phase)
    v = np.where(t < 3 * period, np.clip(v, 0.8, 1.0), v)
    return t, v


def test_thd_known_harmonics():
    result = thd(*transient(), F_TEST)
    assert result["thd_pct"] == pytest.approx(math.sqrt(1.0 + 0.25), rel=0.02)
    assert result["fundamental_vpp"] == pytest.approx(0.4, rel=0.005)


def test_thd_window_swing():
    t, v = transient()
    result = thd(t, v, F_TEST)
    late = t > t[-1] - 1.0 / F_TEST
    assert result["vpp"] == pytest.approx(np.ptp(v[late]), rel=0.005)


def test_doubled_harmonic_raises_thd():
    base = thd(*transient(), F_TEST)["thd_pct"]
    doubled = thd(*transient(second=0.02), F_TEST)["thd_pct"]
    assert doubled == pytest.approx(math.sqrt(4.0 + 0.25), rel=0.02)
    assert doubled / base == pytest.approx(math.sqrt(4.25 / 1.25), rel=0.02)


def test_harmonic_count_limits_sum():
    t, v = transient(second=0.0, third=0.0, extra=(10, 0.02))
    assert thd(t, v, F_TEST, harmonics=9)["thd_pct"] < 0.05
    assert thd(t, v, F_TEST, harmonics=10)["thd_pct"] == pytest.approx(2.0, rel=0.02)


def test_thd_short_record_fails():
    t, v = transient(periods=8)
    with pytest.raises(MeasurementError, match="shorter"):
        thd(t, v, F_TEST, periods=10)


def test_thd_nan_fails():
    t, v = transient()
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        thd(t, v, F_TEST)


def test_thd_time_out_of_order_fails():
    t, v = transient()
    t[100], t[101] = t[101], t[100]
    with pytest.raises(MeasurementError, match="increasing"):
        thd(t, v, F_TEST)


def test_thd_without_fundamental_fails():
    t, _ = transient()
    with pytest.raises(MeasurementError, match="fundamental"):
        thd(t, np.full_like(t, 0.9), F_TEST)


def test_thd_command(tmp_path, capsys):
    path = write_wrdata(tmp_path / "channel_thd.txt", *transient())
    assert main(["thd", str(path), "618", "10"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["thd_pct", "out_mvpp"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(math.sqrt(1.25), rel=0.02)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(400.0, rel=0.005)


def test_gain_known_ratio():
    t, vin = transient(amplitude=0.05, second=0.0, third=0.0)
    _, vout = transient(amplitude=0.0447, second=0.02, third=0.0)
    assert gain_db(t, vin, vout, F_TEST) == pytest.approx(20 * math.log10(0.0447 / 0.05), abs=0.01)


def test_gain_sign_follows_direction():
    t, small = transient(amplitude=0.05)
    _, large = transient(amplitude=0.1)
    assert gain_db(t, small, large, F_TEST) == pytest.approx(6.0206, abs=0.01)
    assert gain_db(t, large, small, F_TEST) == pytest.approx(-6.0206, abs=0.01)


def test_gain_command(tmp_path, capsys):
    t, vin = transient(amplitude=0.05)
    _, vout = transient(amplitude=0.05)
    path = write_wrdata(tmp_path / "tran.txt", t, vin, t, vout)
    assert main(["gain", str(path), str(F_TEST)]) == 0
    assert capsys.readouterr().out == "gain_db = 0.0000\n"


def test_gain_command_wrong_columns_fails(tmp_path, capsys):
    t, vin = transient()
    path = write_wrdata(tmp_path / "tran.txt", t, vin)
    assert main(["gain", str(path), str(F_TEST)]) == 1
    assert "columns" in capsys.readouterr().err


def test_thd_command_missing_file_fails(tmp_path, capsys):
    assert main(["thd", str(tmp_path / "absent.txt"), "618"]) != 0
    assert "no such file" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Band-pass figures
# ------------------------------------------------------------------------------

F0, Q, GAIN = 618.0, 1.4, 0.93


def response(f, bumps=()):
    w, w0 = 2 * np.pi * f, 2 * np.pi * F0
    mag = GAIN * (w0 / Q) * w / np.sqrt((w0**2 - w**2) ** 2 + (w0 / Q * w) ** 2)
    for centre, height in bumps:
        mag = mag * (1 + height * np.exp(-((np.log10(f / centre)) / 0.05) ** 2))
    return mag


def ac_sweep(start=50.0, stop=8000.0, per_decade=50):
    count = int(math.floor(per_decade * math.log10(stop / start))) + 1
    return start * 10.0 ** (np.arange(count) / per_decade)


def analytic_edges():
    root, half = math.sqrt(1 + 1 / (4 * Q * Q)), 1 / (2 * Q)
    return F0 * (root - half), F0 * (root + half)


def check_analytic(result):
    low, high = analytic_edges()
    assert result["f0_hz"] == pytest.approx(F0, rel=0.002)
    assert result["q"] == pytest.approx(Q, rel=0.01)
    assert result["f_low_hz"] == pytest.approx(low, rel=0.005)
    assert result["f_high_hz"] == pytest.approx(high, rel=0.005)
    assert result["peak_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)


@pytest.mark.parametrize("descending", [False, True])
def test_second_order_bandpass(descending):
    f = ac_sweep()
    mag = response(f)
    if descending:
        f, mag = f[::-1], mag[::-1]
    check_analytic(bandpass(f, mag))


@pytest.mark.parametrize("descending", [False, True])
def test_nearest_crossings_are_taken(descending):
    # Bumps at 100 Hz and 3 kHz rise back above the -3 dB level beyond each edge.
    f = ac_sweep()
    mag = response(f, bumps=((100.0, 6.0), (3000.0, 5.0)))
    peak = 20 * math.log10(GAIN)
    far = (f < 110) | (f > 2800)
    assert np.max(20 * np.log10(mag[far])) > peak - 3.0
    if descending:
        f, mag = f[::-1], mag[::-1]
    check_analytic(bandpass(f, mag))


@pytest.mark.parametrize("start, stop", [(50.0, 500.0), (800.0, 8000.0)])
def test_peak_at_sweep_end_fails(start, stop):
    f = ac_sweep(start, stop)
    with pytest.raises(MeasurementError, match="end of the sweep"):
        bandpass(f, response(f))


@pytest.mark.parametrize("start, stop, side", [(450.0, 4000.0, "lower"), (100.0, 800.0, "upper")])
def test_missing_crossing_fails(start, stop, side):
    f = ac_sweep(start, stop)
    with pytest.raises(MeasurementError, match=f"no {side}"):
        bandpass(f, response(f))


def test_bad_magnitude_fails():
    f = ac_sweep()
    mag = response(f)
    for bad, message in ((0.0, "positive"), (-0.1, "positive"), (np.nan, "NaN")):
        broken = mag.copy()
        broken[30] = bad
        with pytest.raises(MeasurementError, match=message):
            bandpass(f, broken)


def test_bad_sweep_shape_fails():
    f = ac_sweep()
    mag = response(f)
    with pytest.raises(MeasurementError, match="points"):
        bandpass(f, mag[:-1])
    with pytest.raises(MeasurementError, match="at least"):
        bandpass(f[40:45], mag[40:45])
    with pytest.raises(MeasurementError, match="monotonic"):
        bandpass(np.roll(f, 3), np.roll(mag, 3))


def test_bandpass_command(tmp_path, capsys):
    f = ac_sweep()
    path = write_wrdata(tmp_path / "channel_ac.txt", f, response(f))
    assert main(["bandpass", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["f0_hz", "peak_gain_db", "f_low_hz", "f_high_hz", "q"]
    check_analytic({name: float(line.split(" = ")[1]) for name, line in zip(names, lines)})


def test_bandpass_command_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "channel_ac.txt"
    path.write_text(" 1.0e+01 9.9e-01\n 1.6e+01 9.9e-01 1.6e+01\n")
    assert main(["bandpass", str(path)]) != 0
    assert "columns" in capsys.readouterr().err


# Bank of channels
# ------------------------------------------------------------------------------

def channel_response(f, f0, gain=GAIN):
    w, w0 = 2 * np.pi * f, 2 * np.pi * f0
    return gain * (w0 / Q) * w / np.sqrt((w0**2 - w**2) ** 2 + (w0 / Q * w) ** 2)


def test_bank_keeps_each_channel_and_its_order():
    f = ac_sweep(20.0, 20e3, 200)
    outputs = [channel_response(f, 618.0), channel_response(f, 309.0, 0.8),
               channel_response(f, 154.5, 1.1)]
    figures, ratios = bank(f, outputs)
    assert [result["f0_hz"] for result in figures] == pytest.approx([618.0, 309.0, 154.5], rel=0.002)
    assert [result["peak_gain_db"] for result in figures] == pytest.approx(
        [20 * math.log10(gain) for gain in (GAIN, 0.8, 1.1)], abs=0.01)
    assert ratios == pytest.approx([2.0, 2.0], rel=0.003)

    figures, ratios = bank(f, outputs[::-1])
    assert [result["f0_hz"] for result in figures] == pytest.approx([154.5, 309.0, 618.0], rel=0.002)
    assert ratios == pytest.approx([0.5, 0.5], rel=0.003)


def test_bank_ratio_is_centre_over_next():
    f = ac_sweep(20.0, 20e3, 200)
    _, ratios = bank(f, [channel_response(f, 600.0), channel_response(f, 200.0)])
    assert ratios == pytest.approx([3.0], rel=0.003)


def test_bank_of_one_output_fails():
    f = ac_sweep()
    with pytest.raises(MeasurementError):
        bank(f, [response(f)])


def test_bank_command(tmp_path, capsys):
    f = ac_sweep(20.0, 20e3, 200)
    path = write_wrdata(tmp_path / "bank_ac.txt", f, channel_response(f, 618.0), f,
                        channel_response(f, 309.0), f, channel_response(f, 154.5))
    assert main(["bank", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f0_ch0_hz"]) == pytest.approx(618.0, rel=0.002)
    assert float(figures["f0_ch1_hz"]) == pytest.approx(309.0, rel=0.002)
    assert float(figures["f0_ch2_hz"]) == pytest.approx(154.5, rel=0.002)
    assert float(figures["q_ch2"]) == pytest.approx(Q, rel=0.01)


@pytest.mark.parametrize("columns, message", [
    (3, "columns"),       # a magnitude without its frequency
    (2, "columns"),       # one output is no bank
])
def test_bank_command_wrong_columns_fails(tmp_path, capsys, columns, message):
    f = ac_sweep()
    data = [f, response(f), f][:columns]
    path = write_wrdata(tmp_path / "bank_ac.txt", *data)
    assert main(["bank", str(path)]) != 0
    assert message in capsys.readouterr().err


def test_bank_command_shifted_axis_fails(tmp_path, capsys):
    f = ac_sweep()
    path = write_wrdata(tmp_path / "bank_ac.txt", f, response(f), f * 1.01, response(f))
    assert main(["bank", str(path)]) != 0
    assert "frequency axes" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Power-up settling
# ------------------------------------------------------------------------------

TONE_HZ = 618.0


def powerup_record(envelope, stop=0.04, step=10e-6, offset=0.8):
    """A tone of the given envelope riding on a DC level that ramps up and then holds."""
    t = np.arange(0.0, stop + step / 2, step)
    level = offset * np.minimum(t / 2e-3, 1.0)
    return t, level + envelope(t) * np.sin(2 * np.pi * TONE_HZ * t)


def bump(t, centre, height, width=0.5e-3):
    return height * np.exp(-(((t - centre) / width) ** 2))


@pytest.mark.parametrize("tau", [2e-3, 4e-3])
def test_exponential_rise_settles_at_known_time(tau):
    # 1 - exp(-t/tau) reaches -1 dB at t = tau ln(1/(1 - 10^(-1/20))).
    t, v = powerup_record(lambda t: 0.05 * (1 - np.exp(-t / tau)), stop=0.01 + 10 * tau)
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    result = settling_time(t, v, TONE_HZ)
    assert result["settle_s"] == pytest.approx(expected, rel=0.03)
    assert result["final_vpp"] == pytest.approx(0.1, rel=1e-3)


def test_tolerance_moves_settling():
    tau = 3e-3
    t, v = powerup_record(lambda t: 0.05 * (1 - np.exp(-t / tau)))
    expected = tau * math.log(1 / (1 - 10 ** (-3 / 20)))
    assert settling_time(t, v, TONE_HZ, tolerance_db=3.0)["settle_s"] == pytest.approx(expected, rel=0.03)


def test_envelope_of_steady_tone_on_a_ramp():
    t = np.arange(0.0, 0.02, 10e-6)
    centres, amplitude = tone_envelope(t, 0.3 + 20 * t + 0.05 * np.sin(2 * np.pi * TONE_HZ * t), TONE_HZ)
    assert centres[0] == pytest.approx(0.5 / TONE_HZ)
    assert np.allclose(amplitude, 0.05, rtol=1e-3)


@pytest.mark.parametrize("first, second", [(0.5, -0.5), (-0.5, 0.5)])
def test_last_excursion_counts_in_either_order(first, second):
    # Two excursions past 1 dB, one up and one down, 8 and 14 ms from the start.
    t, v = powerup_record(lambda t: 0.05 * (1 + bump(t, 8e-3, first) + bump(t, 14e-3, second)))
    settled = settling_time(t, v, TONE_HZ)["settle_s"]
    assert 14e-3 < settled < 16e-3


def test_settling_inside_final_window_fails():
    t, v = powerup_record(lambda t: 0.05 * (1 - np.exp(-t / 5e-3)), stop=0.025)
    with pytest.raises(MeasurementError, match="final window"):
        settling_time(t, v, TONE_HZ)


def test_settling_without_tone_fails():
    t, v = powerup_record(lambda t: 0.0 * t)
    with pytest.raises(MeasurementError, match="no fundamental"):
        settling_time(t, v, TONE_HZ)


def test_settling_bad_record_fails():
    t, v = powerup_record(lambda t: 0.05 + 0.0 * t)
    broken = v.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        settling_time(t, broken, TONE_HZ)
    with pytest.raises(MeasurementError, match="points"):
        settling_time(t, v[:-1], TONE_HZ)
    with pytest.raises(MeasurementError, match="increasing"):
        settling_time(t[::-1], v, TONE_HZ)
    with pytest.raises(MeasurementError, match="shorter"):
        settling_time(t[:100], v[:100], TONE_HZ)
    with pytest.raises(MeasurementError, match="frequency"):
        settling_time(t, v, float("nan"))


def test_settling_command(tmp_path, capsys):
    tau = 3e-3
    t, v = powerup_record(lambda t: 0.05 * (1 - np.exp(-t / tau)))
    path = write_wrdata(tmp_path / "channel_powerup.txt", t, v)
    assert main(["settling", str(path), "618"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["settle_ms"]) == pytest.approx(1e3 * tau * math.log(1 / (1 - 10 ** (-1 / 20))), rel=0.03)
    assert float(lines["final_mvpp"]) == pytest.approx(100.0, rel=1e-3)


def test_settling_command_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "channel_powerup.txt"
    path.write_text(" 0.0e+00 1.0e-01\n 2.0e-05 nan-ish\n")
    assert main(["settling", str(path), "618"]) != 0
    assert "not a number" in capsys.readouterr().err
    assert main(["settling", str(tmp_path / "missing.txt"), "618"]) != 0


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def test_gain_between_points_is_log_log():
    f = np.array([100.0, 1000.0])
    assert gain_at(f, 1e-3 * f, 316.227766) == pytest.approx(0.316227766, rel=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        gain_at(f, f, 50.0)


def test_rejection_of_scaled_response():
    # The supply reaches OUT as a band-pass 30 dB down, plus a flat leak
    # 50 dB down, so the rejection is known at every frequency.
    f = ac_sweep(per_decade=200)
    signal = response(f)
    supply = 10 ** (-30 / 20) * signal + 10 ** (-50 / 20)
    result = supply_rejection(f, signal, supply, 618.0)
    assert result["f0_hz"] == pytest.approx(F0, rel=0.002)
    leak = GAIN * 10 ** (-30 / 20) + 10 ** (-50 / 20)
    assert result["psrr_f0_db"] == pytest.approx(20 * math.log10(GAIN / leak), abs=0.01)
    assert result["supply_f0_db"] == pytest.approx(20 * math.log10(leak), abs=0.01)


def test_rejection_follows_the_supply_gain():
    f = ac_sweep()
    signal = response(f)
    quiet = supply_rejection(f, signal, 0.01 * signal, 618.0)
    loud = supply_rejection(f, signal, 0.02 * signal, 618.0)
    assert quiet["psrr_tone_db"] == pytest.approx(40.0, abs=1e-6)
    assert quiet["psrr_f0_db"] == pytest.approx(40.0, abs=1e-6)
    assert quiet["psrr_tone_db"] - loud["psrr_tone_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_rejection_command(tmp_path, capsys):
    f = ac_sweep()
    signal = response(f)
    path = write_wrdata(tmp_path / "channel_psrr.txt", f, signal, f, 0.1 * signal)
    assert main(["rejection", str(path), "618"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ["f0_hz", "psrr_f0_db", "supply_f0_db", "psrr_tone_db"]
    assert float(lines["psrr_f0_db"]) == pytest.approx(20.0, abs=1e-3)


def test_rejection_command_bad_input_fails(tmp_path, capsys):
    f = ac_sweep()
    signal = response(f)
    path = write_wrdata(tmp_path / "channel_psrr.txt", f, signal)
    assert main(["rejection", str(path), "618"]) != 0
    assert "columns" in capsys.readouterr().err
    path = write_wrdata(tmp_path / "shifted.txt", f, signal, 1.01 * f, signal)
    assert main(["rejection", str(path), "618"]) != 0
    assert "frequency axes" in capsys.readouterr().err
    path = write_wrdata(tmp_path / "dead.txt", f, signal, f, 0.0 * signal)
    assert main(["rejection", str(path), "618"]) != 0
    assert "positive" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Bank supply rejection
# ------------------------------------------------------------------------------

BANK_CENTRES = [618.0, 309.0, 154.5]


def bank_psrr_record(f, leaks, gains=(GAIN, GAIN, GAIN)):
    """Signal and supply columns of each output in turn, the supply a flat leak."""
    columns = []
    for centre, leak, gain in zip(BANK_CENTRES, leaks, gains):
        columns += [f, channel_response(f, centre, gain), f, np.full_like(f, leak)]
    return np.column_stack(columns)


def test_bank_rejection_at_each_own_centre():
    # A flat leak gives GAIN over the leak only at the output's own centre.
    f = ac_sweep(20.0, 20e3, 200)
    results = bank_rejection(bank_psrr_record(f, [1e-2, 1e-3, 2e-2], gains=(1.0, 0.5, 2.0)),
                             "record", BANK_CENTRES)
    assert [result["psrr_tone_db"] for result in results] == pytest.approx([40.0, 53.98, 40.0], abs=0.01)
    assert [result["supply_tone_db"] for result in results] == pytest.approx([-40.0, -60.0, -33.98], abs=0.01)


def test_bank_rejection_keeps_each_output_in_its_order():
    f = ac_sweep(20.0, 20e3, 200)
    data = bank_psrr_record(f, [1e-2, 1e-3, 2e-2])
    forward = bank_rejection(data, "record", BANK_CENTRES)
    flipped = np.column_stack([data[:, 8:12], data[:, 4:8], data[:, 0:4]])
    backward = bank_rejection(flipped, "record", BANK_CENTRES[::-1])
    assert [result["psrr_tone_db"] for result in backward] == pytest.approx(
        [result["psrr_tone_db"] for result in forward[::-1]], abs=1e-9)
    # ch2's signal read at ch0's centre is far below its peak
    wrong = bank_rejection(flipped, "record", BANK_CENTRES)
    assert wrong[0]["psrr_tone_db"] < forward[2]["psrr_tone_db"] - 10.0


def test_bank_rejection_command(tmp_path, capsys):
    f = ac_sweep(20.0, 20e3, 200)
    path = write_wrdata(tmp_path / "bank_psrr.txt", *bank_psrr_record(f, [1e-2, 2e-2, 1e-3]).T)
    assert main(["bank_rejection", str(path), "618", "309", "154.5"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ["rejection_ch0_db", "rejection_ch1_db", "rejection_ch2_db",
                           "supply_ch0_db", "supply_ch1_db", "supply_ch2_db"]
    rejection = 20 * math.log10(GAIN)
    assert float(lines["rejection_ch0_db"]) == pytest.approx(rejection + 40.0, abs=0.01)
    assert float(lines["rejection_ch1_db"]) == pytest.approx(rejection + 33.98, abs=0.01)
    assert float(lines["rejection_ch2_db"]) == pytest.approx(rejection + 60.0, abs=0.01)
    assert float(lines["supply_ch1_db"]) == pytest.approx(-33.98, abs=0.01)


@pytest.mark.parametrize("columns, message", [
    (8, "columns"),       # two outputs for three centres
    (11, "columns"),      # a magnitude without its frequency
])
def test_bank_rejection_wrong_columns_fails(tmp_path, capsys, columns, message):
    f = ac_sweep(20.0, 20e3, 200)
    data = bank_psrr_record(f, [1e-2, 1e-2, 1e-2])[:, :columns]
    path = write_wrdata(tmp_path / "bank_psrr.txt", *data.T)
    assert main(["bank_rejection", str(path), "618", "309", "154.5"]) != 0
    assert message in capsys.readouterr().err


def test_bank_rejection_bad_input_fails(tmp_path, capsys):
    f = ac_sweep(20.0, 20e3, 200)
    data = bank_psrr_record(f, [1e-2, 1e-2, 1e-2])
    shifted = data.copy()
    shifted[:, 6] *= 1.01
    path = write_wrdata(tmp_path / "shifted.txt", *shifted.T)
    assert main(["bank_rejection", str(path), "618", "309", "154.5"]) != 0
    assert "frequency axes" in capsys.readouterr().err

    dead = data.copy()
    dead[:, 7] = 0.0
    path = write_wrdata(tmp_path / "dead.txt", *dead.T)
    assert main(["bank_rejection", str(path), "618", "309", "154.5"]) != 0
    assert "positive" in capsys.readouterr().err

    path = write_wrdata(tmp_path / "bank_psrr.txt", *data.T)
    assert main(["bank_rejection", str(path), "618", "309", "30e3"]) != 0
    assert "outside the sweep" in capsys.readouterr().err

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e+01", "e+0l", 1))
    assert main(["bank_rejection", str(garbled), "618", "309", "154.5"]) != 0
    assert "not a number" in capsys.readouterr().err
    assert main(["bank_rejection", str(tmp_path / "missing.txt"), "618", "309", "154.5"]) != 0
    assert "no such file" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Rise of f0 with the current
# ------------------------------------------------------------------------------

def scaled_response(f, factor, gain=GAIN):
    """response() with its centre moved to factor * F0 and its peak to gain."""
    return response(f / factor) * gain / GAIN


def test_rise_of_a_shifted_response():
    f = ac_sweep(per_decade=200)
    result = rise(f, response(f), f, scaled_response(f, 1.06, gain=0.9))
    assert result["f0_low_hz"] == pytest.approx(F0, rel=0.002)
    assert result["rise_pct"] == pytest.approx(6.0, abs=0.1)
    assert result["peak_gain_high_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert result["q_high"] == pytest.approx(Q, rel=0.01)
    # the other order falls by as much
    back = rise(f, scaled_response(f, 1.06), f, response(f))
    assert back["rise_pct"] == pytest.approx(100 * (1 / 1.06 - 1), abs=0.1)


def test_rise_command(tmp_path, capsys):
    f = ac_sweep(per_decade=200)
    low = write_wrdata(tmp_path / "low.txt", f, response(f))
    high = write_wrdata(tmp_path / "high.txt", f, scaled_response(f, 1.1))
    assert main(["rise", str(low), str(high)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["rise_pct"]) == pytest.approx(10.0, abs=0.1)
    assert float(lines["f0_high_hz"]) == pytest.approx(1.1 * F0, rel=0.002)


def test_rise_command_bad_input_fails(tmp_path, capsys):
    f = ac_sweep()
    low = write_wrdata(tmp_path / "low.txt", f, response(f))
    assert main(["rise", str(low), str(tmp_path / "missing.txt")]) != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 5.0e+01 1.0e-01\n 6.0e+01 nan-ish\n")
    assert main(["rise", str(garbled), str(low)]) != 0
    assert "not a number" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Crosstalk
# ------------------------------------------------------------------------------

def test_deviation_known_ratios():
    assert deviation_db(0.4, 0.4, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert deviation_db(0.2, 0.4, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert deviation_db(0.4, 0.2, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert deviation_db(0.04, 0.4, 0.1) == pytest.approx(0.0, abs=1e-12)
    assert deviation_db(0.04, 0.4, 0.05) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("level, tone, gain", [(0.0, 0.4, 1.0), (0.4, -0.4, 1.0),
                                               (0.4, 0.4, float("nan")), (0.4, 0.4, 0.0)])
def test_deviation_of_garbled_input_fails(level, tone, gain):
    with pytest.raises(MeasurementError):
        deviation_db(level, tone, gain)


# ------------------------------------------------------------------------------
# Mismatch statistics
# ------------------------------------------------------------------------------

def test_three_sigma_known_answer():
    # mean 3, sample sigma sqrt(2.5); the population sigma would give 7.243
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert three_sigma(values, 5) == pytest.approx(3 + 3 * math.sqrt(2.5), abs=1e-9)
    assert three_sigma(values[::-1], 5) == pytest.approx(7.7434, abs=1e-4)


@pytest.mark.parametrize("values, expected", [
    ([1.0, 2.0, 3.0, 4.0, 5.0], 7.7434),           # positive mean, the upper bound
    ([-1.0, -2.0, -3.0, -4.0, -5.0], -7.7434),     # negative mean, the lower bound
    ([0.5, -0.5, 1.5, -1.5, 0.1], 3.3768),         # mean just above zero
    ([-0.5, 0.5, -1.5, 1.5, -0.1], -3.3768),       # mean just below zero
])
def test_three_sigma_keeps_the_side_of_the_mean(values, expected):
    assert three_sigma(values, 5) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("values, count, message", [
    ([1.0, 2.0, 3.0], 4, "3 samples, expected 4"),
    ([1.0, 2.0, 3.0, 4.0, 5.0], 4, "5 samples, expected 4"),
    ([], 100, "0 samples"),
    ([1.0, float("nan"), 3.0], 3, "NaN"),
    ([2.0, 2.0, 2.0], 3, "did not act"),
    ([1.0], 1, "at least 2"),
])
def test_three_sigma_of_wrong_samples_fails(values, count, message):
    with pytest.raises(MeasurementError, match=message):
        three_sigma(values, count)
