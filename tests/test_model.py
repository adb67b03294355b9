# ==============================================================================
# test_model.py    Channel model and its parameter fits against known answers
# ==============================================================================

import math

import numpy as np
import pytest

from ciegm import blocks, model
from ciegm.model import Channel, ModelError, Node, Ota, Spectrum, linear_ota

C     = 28e-12
GM_Q  = 80e-9
GM_F0 = 112e-9


def ideal(gm_in=GM_Q, gm_q=GM_Q, gm_lp=GM_F0, gm_fb=GM_F0, c1=C, c2=C, **ota):
    return Channel(input=linear_ota(gm_in, **ota), damping=linear_ota(gm_q, **ota),
                   forward=linear_ota(gm_lp, **ota), feedback=linear_ota(gm_fb, **ota),
                   bp=Node(c1), lp=Node(c2))


def biquad(f, gm_in=GM_Q, gm_q=GM_Q, gm_f0=GM_F0, c=C):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return s * c * gm_in / (s * s * c * c + s * c * gm_q + gm_f0 * gm_f0)


# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------

# The peak is a flat maximum, which a search resolves to about the square
# root of the float resolution, so centre frequencies are held to 1e-7.
def test_ideal_centre_and_q():
    figures = model.bandpass(ideal())
    assert figures["f0_hz"] == pytest.approx(GM_F0 / (2 * math.pi * C), rel=1e-7)
    assert figures["q"] == pytest.approx(GM_F0 / GM_Q, rel=1e-9)
    assert figures["peak_gain_db"] == pytest.approx(0.0, abs=1e-9)


def test_unequal_loop_and_capacitors():
    # f0 = sqrt(Glp Gfb / (C1 C2)) / 2 pi and Q = sqrt(C1/C2) sqrt(Glp Gfb) / Gq
    channel = ideal(gm_lp=90e-9, gm_fb=140e-9, c1=30e-12, c2=20e-12)
    figures = model.bandpass(channel)
    f0 = math.sqrt(90e-9 * 140e-9 / (30e-12 * 20e-12)) / (2 * math.pi)
    assert figures["f0_hz"] == pytest.approx(f0, rel=1e-7)
    assert figures["q"] == pytest.approx(math.sqrt(30 / 20) * math.sqrt(90e-9 * 140e-9) / GM_Q, rel=1e-9)


def test_centre_gain_is_input_over_damping():
    figures = model.bandpass(ideal(gm_in=2 * GM_Q))
    assert figures["peak_gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_response_matches_biquad():
    f = np.array([100.0, 618.0, 3000.0])
    assert np.allclose(model.response(ideal(), f), biquad(f), rtol=1e-12)


def test_node_capacitance_lowers_f0():
    channel = ideal(c_inp=1e-12, c_inn=1e-12)
    # BP carries the inverting input of xq and the non-inverting input of xlp,
    # LP the inverting input of xfb.
    assert channel.c_bp == pytest.approx(2e-12)
    assert channel.c_lp == pytest.approx(1e-12)
    figures = model.bandpass(channel)
    assert figures["f0_hz"] == pytest.approx(GM_F0 / (2 * math.pi * math.sqrt(30e-12 * 29e-12)), rel=1e-7)


def test_series_resistor_cancels_lag():
    # A series R of the integrator and a mirror lag of the same time constant
    # cancel to first order, so f0 and Q move by far less than either alone.
    tau = 10e-6
    lagged = ideal(lag=tau)
    both = Channel(input=lagged.input, damping=lagged.damping, forward=lagged.forward,
                   feedback=lagged.feedback, bp=Node(C, tau / C), lp=Node(C, tau / C))
    q_ideal = model.bandpass(ideal())["q"]
    q_lag = model.bandpass(lagged)["q"]
    q_both = model.bandpass(both)["q"]
    assert q_lag > 1.03 * q_ideal
    assert abs(q_both - q_ideal) < 0.1 * abs(q_lag - q_ideal)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_input_noise_follows_signal_gain():
    density = 1e-6
    white = Spectrum(np.array([1.0, 1e5]), np.array([density, density]))
    channel = ideal()
    channel = Channel(input=linear_ota(GM_Q, noise=white), damping=channel.damping,
                      forward=channel.forward, feedback=channel.feedback, bp=channel.bp, lp=channel.lp)
    f = np.logspace(2, math.log10(1250), 2000)
    expected = density * math.sqrt(np.trapezoid(np.abs(biquad(f)) ** 2, f))
    assert model.integrated_noise(channel) == pytest.approx(expected, rel=1e-4)
    assert model.noise_density(channel, [618.0])[0] == pytest.approx(
        density * abs(biquad(618.0)), rel=1e-9)


def test_resistor_noise_is_4ktr_through_the_branch():
    # With every OTA silent and no node capacitance, R1 in series with C1 is
    # the only source at BP. Its noise current sC/(1+sRC) * e lands on BP.
    r = 1e6
    channel = Channel(input=linear_ota(GM_Q), damping=linear_ota(GM_Q), forward=linear_ota(GM_F0),
                      feedback=linear_ota(GM_F0), bp=Node(C, r), lp=Node(C), temperature=27.0)
    f = 618.0
    s = 2j * math.pi * f
    branch = s * C / (1 + s * r * C)
    y_bp = branch + GM_Q + GM_F0 ** 2 / (s * C)
    expected = math.sqrt(4 * model.BOLTZMANN * 300.15 * r) * abs(branch / y_bp)
    assert model.noise_density(channel, [f])[0] == pytest.approx(expected, rel=1e-9)


def test_dynamic_range():
    assert model.dynamic_range_db(2 * math.sqrt(2) * 0.1, 1e-4) == pytest.approx(60.0)
    with pytest.raises(ModelError):
        model.dynamic_range_db(0.4, 0.0)


# ------------------------------------------------------------------------------
# Large signal
# ------------------------------------------------------------------------------

def cubic_channel(g3):
    # Small lag, node capacitance and R, which the transient needs, move the
    # ideal answer by less than 1e-4.
    small = dict(lag=1e-8, c_out=1e-16)
    vid = np.linspace(-1.0, 1.0, 801)
    cubic = Ota(vid, GM_Q * vid + g3 * vid ** 3, **small)
    return Channel(input=cubic, damping=linear_ota(GM_Q, **small),
                   forward=linear_ota(GM_F0, **small), feedback=linear_ota(GM_F0, **small),
                   bp=Node(C, 1e3), lp=Node(C, 1e3))


@pytest.mark.parametrize("g3", [-0.8 * GM_Q, 0.8 * GM_Q])
def test_cubic_gm_gives_describing_function_hd3(g3):
    # i = g1 v + g3 v^3 at v = A sin wt has g1 A + 3/4 g3 A^3 at w and
    # g3 A^3 / 4 at 3w; the biquad filters the current at each frequency.
    amplitude = 0.5
    f0 = GM_F0 / (2 * math.pi * C)
    first = GM_Q * amplitude + 0.75 * g3 * amplitude ** 3
    third = g3 * amplitude ** 3 / 4
    transfer = abs(biquad(3 * f0)) / abs(biquad(f0))
    expected = 100 * abs(third) / abs(first) * transfer

    thd_pct, out_vpp = model.distortion(cubic_channel(g3), amplitude, f0)
    assert thd_pct == pytest.approx(expected, rel=1e-2)
    assert out_vpp == pytest.approx(2 * abs(first) * abs(biquad(f0)) / GM_Q, rel=1e-3)


def test_linear_channel_has_no_distortion():
    thd_pct, out_vpp = model.distortion(cubic_channel(0.0), 0.2, 618.0)
    assert thd_pct < 1e-3
    assert out_vpp == pytest.approx(0.4 * abs(biquad(618.0)), rel=1e-3)


def test_tone_beyond_the_curve_fails():
    with pytest.raises(ModelError, match="beyond the transfer curve"):
        model.distortion(cubic_channel(0.0), 1.5, 618.0)


def test_transient_needs_lag():
    with pytest.raises(ModelError, match="mirror lag"):
        model.distortion(ideal(), 0.1, 618.0)


# ------------------------------------------------------------------------------
# Parameter fits
# ------------------------------------------------------------------------------

def test_centred_curve_finds_offset():
    vid = np.linspace(-0.5, 0.5, 201)
    vid_centred, current = blocks.centred_curve(vid, 1e-8 * np.tanh((vid - 0.003) / 0.2))
    assert vid_centred[0] - vid[0] == pytest.approx(-0.003, abs=1e-6)


def test_centred_curve_refuses_negative_gm():
    vid = np.linspace(-0.5, 0.5, 201)
    with pytest.raises(ModelError, match="negative"):
        blocks.centred_curve(vid, -1e-8 * np.tanh(vid / 0.2))


def test_mirror_lag_and_port_fits():
    f = np.logspace(1, 5, 81)
    s = 2j * math.pi * f
    tau = 13e-6
    assert blocks.mirror_lag(f, 80e-9 / (1 + s * tau)) == pytest.approx(tau, rel=1e-3)
    admittance = 0.3e-9 + s * 45e-15
    assert blocks.capacitance(f, admittance) == pytest.approx(45e-15, rel=1e-9)
    assert blocks.conductance(f, admittance) == pytest.approx(0.3e-9, rel=1e-9)


def test_node_fit_recovers_network():
    f = np.logspace(1, 5, 81)
    s = 2j * math.pi * f
    admittance = s * 30e-15 + s * 28e-12 / (1 + s * 340e3 * 28e-12)
    node = blocks.node(f, admittance)
    assert node.capacitor == pytest.approx(28e-12, rel=1e-6)
    assert node.resistor == pytest.approx(340e3, rel=1e-6)
    assert node.wire == pytest.approx(30e-15, rel=1e-3)


def swing_record(function, levels=(-0.2, 0.0, 0.2), out=(-0.1, 0.1)):
    # one-second slots as the swing deck writes them, the output ramping
    # across the middle 0.9 s of each
    time, vid, voltage = [], [], []
    for k, level in enumerate(levels):
        phase = np.linspace(0.05, 0.95, 19)
        time.append(k + phase)
        vid.append(np.full(phase.size, level))
        voltage.append(out[0] + (out[1] - out[0]) * (phase - 0.05) / 0.9)
    time, vid, voltage = map(np.concatenate, (time, vid, voltage))
    return time, vid, voltage, function(vid, voltage)


def test_swing_table_and_lookup():
    time, vid, out, current = swing_record(lambda v, o: 1e-9 * (10 * v - o + 5 * o * o))
    levels, out_axis, change = blocks.swing_table(time, vid, out, current)
    assert np.allclose(levels, [-0.2, 0.0, 0.2])
    assert np.allclose(out_axis, [-0.1, -0.05, 0.0, 0.05, 0.1])
    swing = model.Swing(levels, out_axis, change)
    # change from OUT = VCM, bilinear between the points
    assert swing(0.0, 0.1) == pytest.approx(1e-9 * (-0.1 + 0.05), rel=1e-3)
    assert swing(0.1, -0.05) == pytest.approx(1e-9 * (0.05 + 5 * 0.0025), rel=1e-3)
    with pytest.raises(ModelError, match="beyond the swing table"):
        swing(0.0, 0.2)


def test_swing_table_needs_centre():
    time, vid, out, current = swing_record(lambda v, o: 0 * v, out=(0.05, 0.3))
    with pytest.raises(ModelError, match="OUT = VCM"):
        blocks.swing_table(time, vid, out, current)


def test_transfer_ramp_drops_its_hold():
    vid = np.concatenate([np.full(5, -0.8), np.linspace(-0.79, 0.8, 160)])
    kept, currents = blocks.ramp(vid, np.column_stack([vid, vid]))
    assert kept[0] == -0.8 and kept.size == 161
    with pytest.raises(ModelError, match="rise"):
        blocks.ramp(vid[::-1], np.column_stack([vid, vid]))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_missing_sweep_fails(tmp_path):
    (tmp_path / "op.log").write_text("vos_ota_mv = 0.1\nvos_ota_f0_mv = 1.2\nshift_buffer_mv = 290\n")
    with pytest.raises(ModelError, match="model_dc.txt: no such file"):
        blocks.channel(tmp_path, 27.0)


def test_missing_offset_fails(tmp_path):
    (tmp_path / "op.log").write_text("vos_ota_mv = 0.1\n")
    with pytest.raises(ModelError, match="no value for vos_ota_f0_mv, shift_buffer_mv"):
        blocks.channel(tmp_path, 27.0)


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1.0e2 1.5e-6\n2.0e2 garbled\n")
    with pytest.raises(ModelError, match="not a number"):
        blocks.read_spectrum(path)


def test_short_noise_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1.0e2 1.5e-6\n1.0e3 1.5e-6\n")
    with pytest.raises(ModelError, match="does not cover"):
        blocks.read_spectrum(path)


def test_noise_outside_its_span_fails():
    spectrum = Spectrum(np.array([10.0, 1e4]), np.array([1e-6, 1e-6]))
    with pytest.raises(ModelError, match="outside"):
        spectrum([5.0])
