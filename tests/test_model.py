# ==============================================================================
# test_model.py    Channel model and its parameter fits against known answers
# ==============================================================================

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from benches import model as model_bench
from ciegm import blocks, model
from ciegm.model import Channel, ModelError, Node, Ota, Spectrum, linear_ota

ROOT  = Path(__file__).resolve().parents[1]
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
    assert figures["f0_hz"] == pytest.approx(GM_F0 / (2 * math.pi * C), rel=1e-7, abs=0)
    assert figures["q"] == pytest.approx(GM_F0 / GM_Q, rel=1e-9, abs=0)
    assert figures["peak_gain_db"] == pytest.approx(0.0, abs=1e-9)


def test_unequal_loop_and_capacitors():
    # f0 = sqrt(Glp Gfb / (C1 C2)) / 2 pi and Q = sqrt(C1/C2) sqrt(Glp Gfb) / Gq
    channel = ideal(gm_lp=90e-9, gm_fb=140e-9, c1=30e-12, c2=20e-12)
    figures = model.bandpass(channel)
    f0 = math.sqrt(90e-9 * 140e-9 / (30e-12 * 20e-12)) / (2 * math.pi)
    assert figures["f0_hz"] == pytest.approx(f0, rel=1e-7, abs=0)
    assert figures["q"] == pytest.approx(math.sqrt(30 / 20) * math.sqrt(90e-9 * 140e-9) / GM_Q, rel=1e-9, abs=0)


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
    assert channel.c_bp == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert channel.c_lp == pytest.approx(1e-12, rel=1e-12, abs=0)
    figures = model.bandpass(channel)
    assert figures["f0_hz"] == pytest.approx(GM_F0 / (2 * math.pi * math.sqrt(30e-12 * 29e-12)), rel=1e-7, abs=0)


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
# Node equations by hand
# ------------------------------------------------------------------------------

# Every OTA, node and the buffer carry unequal values, so that a swapped pin,
# a dropped load or a source on the wrong node moves every figure below.
LOADED = {
    "input":    dict(gm=80e-9,  lag=9e-6,  g_out=0.5e-9, c_out=40e-15, c_inp=70e-15, c_inn=75e-15),
    "damping":  dict(gm=95e-9,  lag=11e-6, g_out=0.7e-9, c_out=45e-15, c_inp=60e-15, c_inn=65e-15),
    "forward":  dict(gm=112e-9, lag=13e-6, g_out=1.1e-9, c_out=50e-15, c_inp=80e-15, c_inn=85e-15),
    "feedback": dict(gm=125e-9, lag=7e-6,  g_out=1.3e-9, c_out=55e-15, c_inp=90e-15, c_inn=95e-15),
}
NODE_BP     = dict(capacitor=28e-12, resistor=340e3, wire=30e-15)
NODE_LP     = dict(capacitor=26e-12, resistor=410e3, wire=20e-15)
BUFFER      = dict(gain=0.93, c_in=35e-15)
TEMPERATURE = 50.0
CELLS       = ["input", "damping", "forward", "feedback"]


def white(density):
    return Spectrum(np.array([1.0, 1e5]), np.array([density, density]))


def loaded(noise=None, buffer_noise=0.0, **changes):
    noise = noise or {}
    cells = {name: linear_ota(values["gm"], **{k: v for k, v in values.items() if k != "gm"},
                              **({"noise": white(noise[name])} if name in noise else {}))
             for name, values in LOADED.items()}
    cells.update(changes)
    buffer = model.Buffer(noise=white(buffer_noise) if buffer_noise else model.SILENT, **BUFFER)
    return Channel(bp=Node(**NODE_BP), lp=Node(**NODE_LP), buffer=buffer,
                   temperature=TEMPERATURE, **cells)


def by_hand(f, j_bp, j_lp, cell=LOADED):
    return by_hand_lagged(f, j_bp, j_lp, {name: lagged_gm(name, cell) for name in CELLS}, cell)


def by_hand_lagged(f, j_bp, j_lp, lagged_gms, cell=LOADED):
    """BP and LP from Kirchhoff's law at both nodes, as a 2 x 2 solve.

    BP: (Y1 + Gq) V_bp + Gfb V_lp = J_bp, with xin's current in J_bp
    LP: -Glp V_bp + Y2 V_lp = J_lp
    """
    c_bp = (NODE_BP["wire"] + cell["input"]["c_out"] + cell["damping"]["c_out"]
            + cell["feedback"]["c_out"] + cell["damping"]["c_inn"] + cell["forward"]["c_inp"]
            + BUFFER["c_in"])
    c_lp = NODE_LP["wire"] + cell["forward"]["c_out"] + cell["feedback"]["c_inn"]
    g_bp = cell["input"]["g_out"] + cell["damping"]["g_out"] + cell["feedback"]["g_out"]
    g_lp = cell["forward"]["g_out"]

    v_bp, v_lp = [], []
    for k, frequency in enumerate(np.atleast_1d(f)):
        s = 2j * math.pi * frequency
        lagged = {name: lagged_gms[name](s) for name in CELLS}
        c1, r1 = NODE_BP["capacitor"], NODE_BP["resistor"]
        c2, r2 = NODE_LP["capacitor"], NODE_LP["resistor"]
        y1 = s * c_bp + g_bp + s * c1 / (1 + s * r1 * c1)
        y2 = s * c_lp + g_lp + s * c2 / (1 + s * r2 * c2)
        matrix = np.array([[y1 + lagged["damping"], lagged["feedback"]],
                           [-lagged["forward"], y2]])
        sources = np.array([np.atleast_1d(j_bp(s))[0], np.atleast_1d(j_lp(s))[0]])
        solution = np.linalg.solve(matrix, sources)
        v_bp.append(solution[0])
        v_lp.append(solution[1])
    return np.array(v_bp), np.array(v_lp)


def lagged_gm(name, cell=LOADED):
    return lambda s: cell[name]["gm"] / (1 + s * cell[name]["lag"])


NONE = lambda s: 0.0  # noqa: E731
HAND_HZ = np.array([150.0, 480.0, 618.0, 790.0, 1200.0])


def test_loaded_node_capacitance():
    channel = loaded()
    assert channel.c_bp == pytest.approx(30e-15 + 40e-15 + 45e-15 + 55e-15 + 65e-15 + 80e-15 + 35e-15,
                                         rel=1e-12, abs=0)
    assert channel.c_lp == pytest.approx(20e-15 + 50e-15 + 95e-15, rel=1e-12, abs=0)


def test_loaded_response_by_hand():
    v_bp, _ = by_hand(HAND_HZ, lagged_gm("input"), NONE)
    assert np.allclose(model.response(loaded(), HAND_HZ), BUFFER["gain"] * v_bp, rtol=1e-10, atol=0)


# Each source is white and alone against the 4kTR of R1 and R2, which are
# always present, so the expected density is the sum over every source.
def expected_noise(f, noise, buffer_noise):
    kt = model.BOLTZMANN * (TEMPERATURE + model.ZERO_CELSIUS)
    c1, r1 = NODE_BP["capacitor"], NODE_BP["resistor"]
    c2, r2 = NODE_LP["capacitor"], NODE_LP["resistor"]
    paths = [
        (lagged_gm("input"), NONE, noise.get("input", 0.0) ** 2),
        (lagged_gm("damping"), NONE, noise.get("damping", 0.0) ** 2),
        (lagged_gm("feedback"), NONE, noise.get("feedback", 0.0) ** 2),
        (NONE, lagged_gm("forward"), noise.get("forward", 0.0) ** 2),
        (lambda s: s * c1 / (1 + s * r1 * c1), NONE, 4 * kt * r1),
        (NONE, lambda s: s * c2 / (1 + s * r2 * c2), 4 * kt * r2),
    ]
    power = np.full(np.size(f), buffer_noise ** 2)
    for j_bp, j_lp, density in paths:
        v_bp, _ = by_hand(f, j_bp, j_lp)
        power = power + np.abs(v_bp) ** 2 * density
    return BUFFER["gain"] * np.sqrt(power)


@pytest.mark.parametrize("source", CELLS + ["resistors", "buffer"])
def test_white_noise_by_hand(source):
    noise = {name: 1e-6 * (1 + 0.3 * k) for k, name in enumerate(CELLS) if name == source}
    buffer_noise = 2.5e-6 if source == "buffer" else 0.0
    channel = loaded(noise=noise, buffer_noise=buffer_noise)
    expected = expected_noise(HAND_HZ, noise, buffer_noise)
    assert np.allclose(model.noise_density(channel, HAND_HZ), expected, rtol=1e-9, atol=0)


def test_resistor_noise_alone_by_hand():
    # Without R2's share the sum drops by more than half at LP's peak.
    channel = loaded()
    kt = model.BOLTZMANN * (TEMPERATURE + model.ZERO_CELSIUS)
    c2, r2 = NODE_LP["capacitor"], NODE_LP["resistor"]
    r2_only, _ = by_hand(HAND_HZ, NONE, lambda s: s * c2 / (1 + s * r2 * c2))
    share = np.abs(r2_only) ** 2 * 4 * kt * r2 * BUFFER["gain"] ** 2
    total = model.noise_density(channel, HAND_HZ) ** 2
    assert np.all(share > 0.01 * total)
    assert np.allclose(total, expected_noise(HAND_HZ, {}, 0.0) ** 2, rtol=1e-9, atol=0)


def test_noise_integral_by_hand():
    noise = {name: 1e-6 * (1 + 0.3 * k) for k, name in enumerate(CELLS)}
    channel = loaded(noise=noise, buffer_noise=2.5e-6)
    f = np.logspace(2, math.log10(1250.0), 400)
    expected = math.sqrt(np.trapezoid(expected_noise(f, noise, 2.5e-6) ** 2, f))
    assert model.integrated_noise(channel) == pytest.approx(expected, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Offsets and output conductance
# ------------------------------------------------------------------------------

OFFSET = {"input": 3e-3, "damping": -2e-3, "forward": 5e-3, "feedback": -7e-3}


def conductance_table(g_out):
    # a swing table that holds exactly -g_out out, read bilinearly
    vid = np.array([-1.0, 0.0, 1.0])
    out = np.array([-0.5, 0.0, 0.5])
    return model.Swing(vid, out, -g_out * np.tile(out, (vid.size, 1)))


def offset_cell(name, form, cell=LOADED):
    values = dict(cell[name])
    gm, g_out = values.pop("gm"), values.pop("g_out")
    if form == "table":
        return linear_ota(gm, offset=OFFSET[name], swing=conductance_table(g_out), **values)
    return linear_ota(gm, offset=OFFSET[name], g_out=g_out, **values)


def operating_point_by_hand():
    # (Gq + G_bp) BP + Gfb LP = Gin Vos_in + Gq Vos_q + Gfb Vos_fb
    # -Glp BP + G_lp LP = Glp Vos_lp
    gm = {name: values["gm"] for name, values in LOADED.items()}
    g_bp = sum(LOADED[name]["g_out"] for name in ("input", "damping", "feedback"))
    g_lp = LOADED["forward"]["g_out"]
    drive = (gm["input"] * OFFSET["input"] + gm["damping"] * OFFSET["damping"]
             + gm["feedback"] * OFFSET["feedback"])
    determinant = (gm["damping"] + g_bp) * g_lp + gm["feedback"] * gm["forward"]
    bp = (drive * g_lp - gm["feedback"] * gm["forward"] * OFFSET["forward"]) / determinant
    lp = gm["forward"] * ((gm["damping"] + g_bp) * OFFSET["forward"] + drive) / determinant
    return bp, lp


@pytest.mark.parametrize("form", ["conductance", "table"])
def test_operating_point_with_offsets(form):
    channel = loaded(**{name: offset_cell(name, form) for name in CELLS})
    bp, lp = operating_point_by_hand()
    assert abs(bp) > 1e-3 and abs(lp) > 1e-3
    assert model.operating_point(channel) == pytest.approx([bp, lp], rel=1e-9, abs=1e-15)


def test_operating_point_judged_by_its_currents(monkeypatch):
    # A solver that stops short of its step tolerance at an exact balance is
    # accepted; one that returns a point where current is left is refused.
    channel = loaded(**{name: offset_cell(name, "conductance") for name in CELLS})
    exact = operating_point_by_hand()
    stalled = "The iteration is not making good progress"
    monkeypatch.setattr(model, "fsolve", lambda *args, **kwargs: (np.array(exact), {}, 5, stalled))
    assert model.operating_point(channel) == pytest.approx(exact, rel=1e-9)
    off = np.array(exact) + 1e-3
    monkeypatch.setattr(model, "fsolve", lambda *args, **kwargs: (off, {}, 1, "converged"))
    with pytest.raises(model.ModelError, match="residual"):
        model.operating_point(channel)


def test_offset_enters_curve_and_table():
    # i = f(vid + offset) + change(vid + offset, out), both read at the shifted input
    vid = np.linspace(-0.5, 0.5, 21)
    swing = model.Swing(np.array([-0.5, 0.5]), np.array([-0.2, 0.0, 0.2]),
                        np.array([[-0.4e-9, 0.0, 0.4e-9], [-2.4e-9, 0.0, 2.4e-9]]))
    cell = Ota(vid, 80e-9 * vid, offset=0.02, swing=swing)
    slope = lambda x: 2e-9 + 10e-9 * (x + 0.5)  # noqa: E731
    assert cell.current_into(0.05, 0.1) == pytest.approx(80e-9 * 0.07 + slope(0.07) * 0.1, rel=1e-9, abs=0)
    assert cell.current_into(-0.05, -0.1) == pytest.approx(80e-9 * -0.03 - slope(-0.03) * 0.1, rel=1e-9, abs=0)


def record_phasor(t, v, frequency, harmonic=1):
    # the record holds whole periods with the last sample repeating the first
    t, v = t[:-1], v[:-1]
    return 2 * np.mean(v * np.exp(-2j * math.pi * harmonic * frequency * t))


@pytest.mark.parametrize("form", ["conductance", "table"])
def test_transient_matches_small_signal(form):
    # Linear cells with offsets, output conductance and their own lags: the
    # record must sit at the operating point and its fundamental must be the
    # small-signal BP.
    channel = loaded(**{name: offset_cell(name, form) for name in CELLS})
    frequency, amplitude = 540.0, 0.1
    v_bp, _ = by_hand(frequency, lagged_gm("input"), NONE)

    t, bp = model.tone(channel, amplitude, frequency)
    phasor = record_phasor(t, bp, frequency)
    expected = amplitude * v_bp[0] / 1j
    assert np.mean(bp[:-1]) == pytest.approx(operating_point_by_hand()[0], abs=1e-10)
    assert abs(phasor) == pytest.approx(abs(expected), rel=1e-6, abs=0)
    assert abs(np.angle(phasor / expected)) < 1e-6


# ------------------------------------------------------------------------------
# Mirror poles and pin capacitance
# ------------------------------------------------------------------------------

TAIL = 50e-9


def mirrored(name, ratio=1.0):
    values = dict(LOADED[name])
    return linear_ota(values.pop("gm"), tail=TAIL, ratio=ratio, **values)


def test_mirror_poles_keep_the_lag():
    cell = mirrored("forward", ratio=1.4)
    single, first, second = cell.poles
    tau = LOADED["forward"]["lag"]
    assert single == pytest.approx(2 * model.MIRROR_SPLIT * tau, rel=1e-12, abs=0)
    assert first == pytest.approx(single, rel=1e-12, abs=0)
    assert (single + first + second) / 2 == pytest.approx(tau, rel=1e-12, abs=0)
    a, b = cell.branches(0.1)
    assert (a, b) == pytest.approx((0.5 * (TAIL - 11.2e-9 / 1.4), 0.5 * (TAIL + 11.2e-9 / 1.4)), rel=1e-9, abs=0)


def test_mirror_small_signal_by_hand():
    f = np.array([300.0, 618.0, 5e3])
    s = 2j * math.pi * f
    cell = mirrored("damping")
    single, first, second = cell.poles
    expected = 0.5 / (1 + s * single) + 0.5 / ((1 + s * first) * (1 + s * second))
    assert np.allclose(model._lag(cell, s), expected, rtol=1e-12, atol=0)


def test_mirror_transient_matches_small_signal():
    channel = loaded(**{name: mirrored(name) for name in CELLS})
    frequency, amplitude = 540.0, 0.005

    def lag(name):
        single, first, second = getattr(channel, name).poles
        return lambda s: LOADED[name]["gm"] * (0.5 / (1 + s * single)
                                               + 0.5 / ((1 + s * first) * (1 + s * second)))

    y = {name: lag(name) for name in CELLS}
    v_bp, _ = by_hand_lagged(frequency, y["input"], NONE, y)
    t, bp = model.tone(channel, amplitude, frequency)
    expected = amplitude * v_bp[0] / 1j
    assert record_phasor(t, bp, frequency) == pytest.approx(expected, rel=1e-5, abs=0)


@pytest.mark.parametrize("ratio", [1.0, 1.4])
def test_mirror_second_harmonic(ratio, monkeypatch):
    # To first order in the lag, the output is F - tau dF/dt + dT d(F^2)/dt / (8 r i0),
    # dT being the two-diode branch's lag less the single diode's. For F = g A sin(wt)
    # that is a second harmonic of dT (g A)^2 w / (8 r i0) in sin(2wt). The lag is
    # short for the first-order answer, so the harmonic is small and RTOL is tightened.
    monkeypatch.setattr(model, "RTOL", 1e-10)
    gm, lag, amplitude, frequency = 80e-9, 1e-6, 0.1, 618.0
    cell = linear_ota(gm, lag=lag, tail=TAIL, ratio=ratio)
    omega = 2 * math.pi * frequency
    period = 1 / frequency
    t = 10 * period + period * np.arange(513) / 512
    current = model.cell_tone(cell, lambda time: amplitude * math.sin(omega * time), t)
    single, first, second = cell.poles
    expected = (first + second - single) * (gm * amplitude) ** 2 * omega / (8 * ratio * 0.5 * TAIL)
    assert record_phasor(t, current, frequency, 2) == pytest.approx(-1j * expected, rel=0.03, abs=0)


def test_fixed_lag_tone_is_linear():
    gm, lag, amplitude, frequency = 80e-9, 13e-6, 0.2, 618.0
    cell = linear_ota(gm, lag=lag)
    omega = 2 * math.pi * frequency
    t = 10 / frequency + np.arange(513) / 512 / frequency
    current = model.cell_tone(cell, lambda time: amplitude * math.sin(omega * time), t)
    expected = gm * amplitude / (1 + 1j * omega * lag) / 1j
    assert record_phasor(t, current, frequency) == pytest.approx(expected, rel=1e-5, abs=0)
    assert abs(record_phasor(t, current, frequency, 2)) < 1e-6 * abs(expected)
    with pytest.raises(ModelError, match="ascend"):
        model.cell_tone(cell, math.sin, t[::-1])


def test_mirror_refuses_a_branch_turned_off():
    cell = linear_ota(80e-9, lag=1e-6, tail=TAIL, offset=0.7)
    with pytest.raises(ModelError, match="turns an input branch off"):
        model._mirror(cell)[1](0.0)


def test_pin_capacitance_at_each_node():
    cells = {name: linear_ota(LOADED[name]["gm"], pin_inp=(1e-13 * (k + 1), 2e-13 * (k + 1)),
                              pin_inn=(3e-13 * (k + 1), 5e-13 * (k + 1)))
             for k, name in enumerate(CELLS)}
    channel = loaded(**cells)
    # BP carries xq's inn and xlp's inp, LP carries xfb's inn
    assert channel.bp_pins == pytest.approx((6e-13 + 3e-13, 10e-13 + 6e-13), rel=1e-12, abs=0)
    assert channel.lp_pins == pytest.approx((12e-13, 20e-13), rel=1e-12, abs=0)


def test_pin_law_fit():
    f = np.logspace(1, 5, 81)
    s = 2j * math.pi * f
    c0, slope, bend, step = 945e-15, -464e-15, -1.0e-12, 0.15
    capacitance = lambda v: c0 + slope * v + bend * v * v  # noqa: E731
    law = blocks.pin_law(f, s * capacitance(-step), c0, s * capacitance(step), step)
    assert law == pytest.approx((slope, bend), rel=1e-9, abs=0)


def test_pin_slope_gives_second_harmonic():
    # A BP capacitance c + k v injects -j w k V^2 / 2 at 2w, which the node
    # equations carry to BP as any other current at BP.
    slope = -2e-12
    cells = {name: offset_cell(name, "conductance") for name in CELLS}
    cells = {name: replace(cell, offset=0.0) for name, cell in cells.items()}
    cells["damping"] = replace(cells["damping"], pin_inn=(slope, 0.0))
    channel = loaded(**cells)
    frequency, amplitude = 540.0, 0.1
    v1, _ = by_hand(frequency, lagged_gm("input"), NONE)
    v1 = amplitude * v1[0] / 1j
    injected = -1j * 2 * math.pi * frequency * slope * v1 ** 2 / 2
    v2, _ = by_hand(2 * frequency, lambda s: injected, NONE)

    t, bp = model.tone(channel, amplitude, frequency)
    assert record_phasor(t, bp, frequency, 2) == pytest.approx(v2[0], rel=1e-4, abs=0)


# A pin law fitted over 0.15 V is a parabola that can fall below zero at a
# large swing. The change is held to the pins' own capacitance, so LP keeps
# the rest of its node capacitance, while a swing that raises the pin is
# taken whole. Each case is set against a channel with the node capacitance
# that the law should give and no law.
@pytest.mark.parametrize("v_lp, pin", [(0.6, 0.0), (-0.6, 0.5e-12 + 3e-12), (0.05, 0.5e-12 - 0.25e-12)])
def test_pin_law_held_to_the_pins_own_capacitance(v_lp, pin):
    cells = {name: replace(offset_cell(name, "conductance"), offset=0.0) for name in CELLS}

    def lp_rate(c_inn, law):
        changed = dict(cells, feedback=replace(cells["feedback"], c_inn=c_inn, pin_inn=law))
        derivatives, start = model._state_equations(loaded(**changed))
        x = start(0.0, 0.0)
        x[1] = x[3] = v_lp
        return derivatives(x, 0.0)[1]

    assert lp_rate(0.5e-12, (-5e-12, 0.0)) == pytest.approx(lp_rate(pin, (0.0, 0.0)), rel=1e-9)


# ------------------------------------------------------------------------------
# Loop offsets
# ------------------------------------------------------------------------------

def test_offset_cases_move_only_the_loop():
    channel = loaded(**{name: offset_cell(name, "conductance") for name in CELLS})
    cases = model.offset_cases(channel, 0.01)
    assert set(cases) == set(model.OFFSET_CASES)
    for name, (forward, feedback) in model.OFFSET_CASES.items():
        case = cases[name]
        assert case.forward.offset == pytest.approx(OFFSET["forward"] + 0.01 * forward, abs=1e-15)
        assert case.feedback.offset == pytest.approx(OFFSET["feedback"] + 0.01 * feedback, abs=1e-15)
        assert case.input.offset == OFFSET["input"] and case.damping.offset == OFFSET["damping"]
    assert model.OFFSET_CASES["lp_plus_fb_minus"] == (1, -1)
    with pytest.raises(ModelError, match="positive"):
        model.offset_cases(channel, -0.01)


def test_worst_in_either_order():
    assert model.worst({"a": 0.8, "b": 0.3}) == ("a", 0.8)
    assert model.worst({"b": 0.3, "a": 0.8}) == ("a", 0.8)
    with pytest.raises(ModelError, match="no figures"):
        model.worst({})
    with pytest.raises(ModelError, match="nan"):
        model.worst({"a": 0.8, "b": float("nan")})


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
    assert model.integrated_noise(channel) == pytest.approx(expected, rel=1e-4, abs=0)
    assert model.noise_density(channel, [618.0])[0] == pytest.approx(
        density * abs(biquad(618.0)), rel=1e-9, abs=0)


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
    assert model.noise_density(channel, [f])[0] == pytest.approx(expected, rel=1e-9, abs=0)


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
    assert thd_pct == pytest.approx(expected, rel=1e-2, abs=0)
    assert out_vpp == pytest.approx(2 * abs(first) * abs(biquad(f0)) / GM_Q, rel=1e-3, abs=0)


@pytest.mark.parametrize("g3", [-0.8 * GM_Q, 0.8 * GM_Q])
def test_distortion_at_holds_the_output_level(g3):
    # A cubic Gm moves the output 2.4 % off the small-signal estimate at
    # 0.4 Vpp out, either way, so only the level correction brings it back.
    f0 = GM_F0 / (2 * math.pi * C)
    channel = cubic_channel(g3)
    _, level = model.distortion_at(channel, 0.4, f0)
    assert level == pytest.approx(0.4, rel=2e-3)
    _, uncorrected = model.distortion_at(channel, 0.4, f0, passes=0)
    assert abs(uncorrected / 0.4 - 1) > 0.02


def test_linear_channel_has_no_distortion():
    thd_pct, out_vpp = model.distortion(cubic_channel(0.0), 0.2, 618.0)
    assert thd_pct < 1e-3
    assert out_vpp == pytest.approx(0.4 * abs(biquad(618.0)), rel=1e-3, abs=0)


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
    assert blocks.mirror_lag(f, 80e-9 / (1 + s * tau)) == pytest.approx(tau, rel=1e-3, abs=0)
    admittance = 0.3e-9 + s * 45e-15
    assert blocks.capacitance(f, admittance) == pytest.approx(45e-15, rel=1e-9, abs=0)
    assert blocks.conductance(f, admittance) == pytest.approx(0.3e-9, rel=1e-9, abs=0)


def test_node_fit_recovers_network():
    f = np.logspace(1, 5, 81)
    s = 2j * math.pi * f
    admittance = s * 30e-15 + s * 28e-12 / (1 + s * 340e3 * 28e-12)
    node = blocks.node(f, admittance)
    assert node.capacitor == pytest.approx(28e-12, rel=1e-6, abs=0)
    assert node.resistor == pytest.approx(340e3, rel=1e-6, abs=0)
    assert node.wire == pytest.approx(30e-15, rel=1e-3, abs=0)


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
    assert swing(0.0, 0.1) == pytest.approx(1e-9 * (-0.1 + 0.05), rel=1e-3, abs=0)
    assert swing(0.1, -0.05) == pytest.approx(1e-9 * (0.05 + 5 * 0.0025), rel=5e-3, abs=0)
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


# ------------------------------------------------------------------------------
# Analog ground of the model bench
# ------------------------------------------------------------------------------

def test_bench_takes_vcm_from_the_decks(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    texts = {"op": "* op\n.param vcm=0.5\n", "dc": "* dc\n.param vcm = 500m\n"}
    assert model_bench.analog_ground(texts) == pytest.approx(0.5, rel=1e-12, abs=0)
    with pytest.raises(model_bench.BenchError, match="disagree"):
        model_bench.analog_ground({"op": ".param vcm=0.45\n", "dc": ".param vcm=0.5\n"})
    with pytest.raises(model_bench.BenchError, match="0 lines"):
        model_bench.analog_ground({"op": ".param vdd=1.8\n"})
    with pytest.raises(model_bench.BenchError, match="not a voltage"):
        model_bench.analog_ground({"op": ".param vcm={half}\n"})


def test_bench_takes_vcm_from_signoff(monkeypatch):
    texts = {"op": "* op\n.param vcm=0.45\n", "dc": "* dc\n.param vcm=0.45\n"}
    monkeypatch.setenv("SIGNOFF_VCM", "0.55")
    assert model_bench.analog_ground(texts) == pytest.approx(0.55, rel=1e-12, abs=0)
    monkeypatch.setenv("SIGNOFF_VCM", "fifty")
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_VCM"):
        model_bench.analog_ground(texts)


def test_bench_decks_share_one_vcm_line():
    texts = model_bench.decks()
    assert set(texts) == set(model_bench.DECKS)
    for name, text in texts.items():
        assert len(model_bench.VCM_LINE.findall(text)) == 1, name


def test_bench_harmonic_phasor():
    t = np.linspace(0.0, 6 / 618.0, 6001)
    v = 0.3 * np.sin(2 * math.pi * 618.0 * t) + 0.02 * np.cos(2 * math.pi * 1236.0 * t + 0.4)
    assert model_bench.harmonic(t, v, 618.0, 4, 1) == pytest.approx(-0.3j, rel=1e-4, abs=0)
    assert model_bench.harmonic(t, v, 618.0, 4, 2) == pytest.approx(0.02 * np.exp(0.4j), rel=1e-3, abs=0)


def test_bench_takes_the_trim_code_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert model_bench.trim_code() == 17
    monkeypatch.setenv("SIGNOFF_CODE", "31.0")
    assert model_bench.trim_code() == 31
    for garbled in ("32", "-1", "17.5", "top"):
        monkeypatch.setenv("SIGNOFF_CODE", garbled)
        with pytest.raises(model_bench.BenchError, match="SIGNOFF_CODE"):
            model_bench.trim_code()


def test_tail_current_follows_the_trim_code():
    assert blocks.tail_sum() == pytest.approx(2 * 100e-9 * 9 / 35, rel=1e-12)
    assert blocks.tail_sum(31) == pytest.approx(2 * 100e-9 * 9 / 21, rel=1e-12)
    assert blocks.tail_sum(0) < blocks.tail_sum(17) < blocks.tail_sum(31)
    for garbled in (32, -1, 17.0, "17"):
        with pytest.raises(ModelError, match="trim code"):
            blocks.tail_sum(garbled)


# ------------------------------------------------------------------------------
# Lower channels of the bank
# ------------------------------------------------------------------------------

def test_bench_decks_name_the_lower_channels_cells():
    for channel in ("ch1", "ch2"):
        texts = model_bench.decks(model_bench.SMALL_SIGNAL, channel)
        joined = "\n".join(texts.values())
        for cell in ("ota", "ota_f0", "intcap", "channel"):
            assert not re.search(rf"^x\S+ .* {cell}\s*$", joined, re.MULTILINE), (channel, cell)
        for cell in ("ota", "ota_f0", "intcap", "channel"):
            assert re.search(rf"^x\S+ .* {cell}_{channel}(_bp)?\s*$", joined, re.MULTILINE), (channel, cell)
        # C1 at BP and C2 at LP take their own capacitors
        assert f"x1 bp1 0 intcap_{channel}_bp" in texts["passive"]
        assert f"x2 lp2 0 intcap_{channel}_lp" in texts["passive"]
        assert f"xfa_int fol_a 0 intcap_{channel}_bp" in texts["op"]
        assert f"xfb_int fol_b 0 intcap_{channel}_lp" in texts["op"]
        assert f"circuits/biquad_{channel}.spice" in texts["channel"]
        assert f".param span={model_bench.LOWER_SPAN_V:g}" in texts["dc"]
        # the fixtures keep their own names
        assert "fixture_ota_f0" in texts["ac"] and "fixture_ota_f0_" not in texts["ac"]
    assert model_bench.decks(["dc"], "ch0")["dc"] == (ROOT / "benches/model/dc.sp").read_text()
    with pytest.raises(model_bench.BenchError, match="channel"):
        model_bench.decks(["dc"], "ch3")


def test_lower_channel_tails_divide_the_current(tmp_path):
    with pytest.raises(ModelError, match="segment factor"):
        blocks.channel(tmp_path, 27.0, scale=3)
