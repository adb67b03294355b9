# ==============================================================================
# model.py    Behavioural model of the ciegm channel
# ==============================================================================

import math
from bisect import bisect_right
from dataclasses import dataclass, replace
from functools import cached_property

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, fsolve, minimize_scalar

from ciegm import measure

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

NOISE_BAND_HZ  = (100.0, 1250.0)
THD_LIMIT_PCT  = 2.0
SETTLE_PERIODS = 15
RECORD_PERIODS = 10
HARMONICS      = 9

# Share of twice the small-signal lag taken by each NMOS diode of an OTA, the
# PMOS diode of the two-diode branch taking the rest. Fitted to 618 Hz tone
# runs of both cells at slow, see doc/notes/model-thd.md.
MIRROR_SPLIT = 0.39

# Tolerances of the transient. ATOL leaves the OTA currents (some 10 nA) to
# RTOL alone; tighter settings move THD by less than 1e-6 of its value.
RTOL = 1e-6
ATOL = 1e-12

# Largest current left at BP or LP that the operating point accepts, 1e-11 of
# a tail current. The step tolerance of the solver cannot always be met in
# floating point once the currents balance exactly, so the currents judge.
OP_RESIDUAL_A = 1e-18


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spectrum:
    """A noise density in V/sqrt(Hz), interpolated on log axes."""
    frequency: np.ndarray
    density: np.ndarray

    def __call__(self, f):
        if self.frequency.size == 0:
            return np.zeros_like(np.asarray(f, dtype=float))
        f = np.asarray(f, dtype=float)
        if np.any(f < self.frequency[0]) or np.any(f > self.frequency[-1]):
            raise ModelError(
                f"noise density asked outside {self.frequency[0]:g} to {self.frequency[-1]:g} Hz")
        return np.exp(np.interp(np.log(f), np.log(self.frequency), np.log(self.density)))


SILENT = Spectrum(np.array([]), np.array([]))


@dataclass(frozen=True)
class Swing:
    """Output current less its value at OUT = VCM, over input and output voltage.

    The table comes from a coarse sweep and is read bilinearly. It holds the
    output conductance and the collapse of the current as the output mirrors
    leave saturation near either rail.
    """
    vid: np.ndarray           # V, ascending
    out: np.ndarray           # V from VCM, ascending, with 0 among them
    change: np.ndarray        # A, change[i, j] at vid[i], out[j], zero where out is 0

    def __post_init__(self):
        vid = np.asarray(self.vid, dtype=float)
        out = np.asarray(self.out, dtype=float)
        change = np.asarray(self.change, dtype=float)
        if change.shape != (vid.size, out.size) or vid.size < 2 or out.size < 2:
            raise ModelError("swing table does not match its axes")
        if not (np.all(np.diff(vid) > 0) and np.all(np.diff(out) > 0)):
            raise ModelError("swing axes must ascend")
        object.__setattr__(self, "_vid", [float(x) for x in vid])
        object.__setattr__(self, "_out", [float(x) for x in out])
        object.__setattr__(self, "_change", change.tolist())

    @staticmethod
    def _cell(axis, x, name):
        if not axis[0] <= x <= axis[-1]:
            raise ModelError(f"{name} of {x:.3f} V lies beyond the swing table "
                             f"({axis[0]:.3f} to {axis[-1]:.3f} V)")
        k = min(bisect_right(axis, x), len(axis) - 1) - 1
        return k, (x - axis[k]) / (axis[k + 1] - axis[k])

    def __call__(self, vid, out):
        i, u = self._cell(self._vid, float(vid), "input")
        j, w = self._cell(self._out, float(out), "output")
        table = self._change
        return ((1 - u) * ((1 - w) * table[i][j] + w * table[i][j + 1])
                + u * ((1 - w) * table[i + 1][j] + w * table[i + 1][j + 1]))


@dataclass(frozen=True)
class Ota:
    """One OTA: f(vid + offset) through the mirror lag, plus swing(vid + offset, out).

    With a tail current, f is split into its two input branches, one through a
    single NMOS diode and one through an NMOS and a PMOS diode in series, and
    each diode's pole moves with its current as in weak inversion.
    """
    vid: np.ndarray           # V, ascending
    current: np.ndarray       # A, output current with OUT at VCM, f(0) = 0
    offset: float = 0.0       # V, follower output less its input
    lag: float = 0.0          # s, output-mirror time constant
    g_out: float = 0.0        # S
    c_out: float = 0.0        # F
    c_inp: float = 0.0        # F
    c_inn: float = 0.0        # F
    pin_inp: tuple = (0.0, 0.0)  # F/V and F/V2, change of c_inp with its own voltage
    pin_inn: tuple = (0.0, 0.0)  # the same for c_inn
    noise: Spectrum = SILENT  # input-referred
    swing: Swing = None       # without a table, the output is a plain g_out
    tail: float = 0.0         # A, both input branches together, 0 for one fixed lag
    ratio: float = 1.0        # output mirror over its diode

    def __post_init__(self):
        vid = np.asarray(self.vid, dtype=float)
        current = np.asarray(self.current, dtype=float)
        if vid.size < 4 or vid.size != current.size or not np.all(np.diff(vid) > 0):
            raise ModelError("an OTA needs an ascending transfer curve of at least 4 points")
        if not (vid[0] < 0.0 < vid[-1]):
            raise ModelError("the transfer curve must span zero input")
        spline = CubicSpline(vid, current)
        object.__setattr__(self, "vid", vid)
        object.__setattr__(self, "current", current)
        object.__setattr__(self, "_breaks", [float(x) for x in vid])
        object.__setattr__(self, "_pieces", [tuple(map(float, column)) for column in spline.c.T])

    # The transient calls these once per OTA and step, so they work on plain
    # floats: a cubic piece found by bisection, highest power first.
    def _piece(self, vid):
        x = float(vid) + self.offset
        if not self._breaks[0] <= x <= self._breaks[-1]:
            raise ModelError(
                f"input of {x:.3f} V lies beyond the transfer curve "
                f"({self._breaks[0]:.3f} to {self._breaks[-1]:.3f} V)")
        k = min(bisect_right(self._breaks, x), len(self._pieces)) - 1
        return x - self._breaks[k], self._pieces[k]

    def output(self, vid):
        d, (a, b, c, e) = self._piece(vid)
        return ((a * d + b) * d + c) * d + e

    def gm(self, vid):
        d, (a, b, c, _) = self._piece(vid)
        return (3.0 * a * d + 2.0 * b) * d + c

    def output_stage(self, vid, out):
        """Change of output current with OUT at `out` from VCM."""
        if self.swing is None:
            return -self.g_out * out
        return self.swing(float(vid) + self.offset, out)

    def current_into(self, vid, out):
        """Static output current with OUT at `out` from VCM."""
        return self.output(vid) + self.output_stage(vid, out)

    @property
    def poles(self):
        """Time constants of the single diode and of the two diodes in series."""
        single = 2.0 * MIRROR_SPLIT * self.lag
        return single, single, 2.0 * self.lag - 2.0 * single

    def branches(self, vid):
        """Currents of the input branches at rest, the single-diode one first."""
        signal = self.output(vid) / self.ratio
        return 0.5 * (self.tail - signal), 0.5 * (self.tail + signal)


def linear_ota(gm, span=1.0, **kwargs):
    vid = np.linspace(-span, span, 41)
    return Ota(vid, gm * vid, **kwargs)


@dataclass(frozen=True)
class Node:
    """The network at BP or LP: C in series with R, beside the wire capacitance."""
    capacitor: float
    resistor: float = 0.0
    wire: float = 0.0

    def branch(self, s):
        return s * self.capacitor / (1.0 + s * self.resistor * self.capacitor)


@dataclass(frozen=True)
class Buffer:
    gain: float = 1.0
    shift: float = 0.0
    c_in: float = 0.0
    noise: Spectrum = SILENT


@dataclass(frozen=True)
class Channel:
    """xin and xq drive BP, xlp drives LP, xfb feeds LP back to BP."""
    input: Ota
    damping: Ota
    forward: Ota
    feedback: Ota
    bp: Node
    lp: Node
    buffer: Buffer = Buffer()
    temperature: float = 27.0

    # BP carries xin, xq and xfb outputs, the inverting input of xq, the
    # non-inverting input of xlp and the buffer; LP carries xlp and xfb.
    @property
    def c_bp(self):
        return (self.bp.wire + self.input.c_out + self.damping.c_out + self.feedback.c_out
                + self.damping.c_inn + self.forward.c_inp + self.buffer.c_in)

    @property
    def c_lp(self):
        return self.lp.wire + self.forward.c_out + self.feedback.c_inn

    # Input capacitance against the node voltage, c + slope v + bend v^2
    @property
    def bp_pins(self):
        return tuple(a + b for a, b in zip(self.damping.pin_inn, self.forward.pin_inp))

    @property
    def lp_pins(self):
        return self.feedback.pin_inn

    # The pins' own capacitance at VCM, below which the law may not take them
    @property
    def bp_pin_rest(self):
        return self.damping.c_inn + self.forward.c_inp

    @property
    def lp_pin_rest(self):
        return self.feedback.c_inn

    @property
    def g_bp(self):
        return self.input.g_out + self.damping.g_out + self.feedback.g_out

    @property
    def g_lp(self):
        return self.forward.g_out

    @cached_property
    def gm(self):
        """Small-signal Gm of each OTA at the operating point."""
        bp, lp = operating_point(self)
        return {
            "input":    float(self.input.gm(0.0)),
            "damping":  float(self.damping.gm(-bp)),
            "forward":  float(self.forward.gm(bp)),
            "feedback": float(self.feedback.gm(-lp)),
        }


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def operating_point(channel):
    """BP and LP at DC with IN at VCM, from the offsets and output stages."""
    def balance(v):
        bp, lp = v
        return [
            channel.input.current_into(0.0, bp) + channel.damping.current_into(-bp, bp)
            + channel.feedback.current_into(-lp, bp),
            channel.forward.current_into(bp, lp),
        ]

    solution, _, status, message = fsolve(balance, [0.0, 0.0], full_output=True, xtol=1e-13)
    residual = max(abs(current) for current in balance(solution))
    if not residual <= OP_RESIDUAL_A:
        raise ModelError(f"no operating point: {message.strip()} (residual {residual:.3g} A)")
    return solution


# ------------------------------------------------------------------------------
# Small-signal response
# ------------------------------------------------------------------------------

def _lag(ota, s):
    if ota.tail <= 0.0:
        return 1.0 / (1.0 + s * ota.lag)
    single, first, second = ota.poles
    return 0.5 / (1.0 + s * single) + 0.5 / ((1.0 + s * first) * (1.0 + s * second))


def _nodes(channel, s, j_bp, j_lp):
    """Solve Y_bp V_bp + Gq V_bp + Gfb V_lp = J_bp, Y_lp V_lp - Glp V_bp = J_lp."""
    gm = channel.gm
    y_bp = s * channel.c_bp + channel.g_bp + channel.bp.branch(s)
    y_lp = s * channel.c_lp + channel.g_lp + channel.lp.branch(s)
    damping = gm["damping"] * _lag(channel.damping, s)
    feedback = gm["feedback"] * _lag(channel.feedback, s)
    forward = gm["forward"] * _lag(channel.forward, s)

    determinant = (y_bp + damping) * y_lp + feedback * forward
    v_bp = (j_bp * y_lp - feedback * j_lp) / determinant
    v_lp = (j_lp + forward * v_bp) / y_lp
    return v_bp, v_lp


def response(channel, f):
    """Gain from IN to OUT."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    gm = channel.gm
    v_bp, _ = _nodes(channel, s, gm["input"] * _lag(channel.input, s), 0.0)
    return channel.buffer.gain * v_bp


def bandpass(channel, low=10.0, high=100e3):
    """Centre by a bounded search about the peak, edges by root finding."""
    def magnitude(f):
        return float(np.abs(response(channel, f)))

    grid = np.logspace(math.log10(low), math.log10(high), 400)
    k = int(np.argmax(np.abs(response(channel, grid))))
    if k == 0 or k == grid.size - 1:
        raise ModelError(f"no peak between {low:g} and {high:g} Hz")
    peak = minimize_scalar(lambda x: -magnitude(10.0**x),
                           bounds=(math.log10(grid[k - 1]), math.log10(grid[k + 1])),
                           method="bounded", options={"xatol": 1e-12})
    f0 = 10.0**peak.x
    edge = magnitude(f0) / math.sqrt(2.0)
    f_low = brentq(lambda f: magnitude(f) - edge, low, f0, xtol=1e-12, rtol=1e-12)
    f_high = brentq(lambda f: magnitude(f) - edge, f0, high, xtol=1e-12, rtol=1e-12)
    return {
        "f0_hz":        f0,
        "q":            f0 / (f_high - f_low),
        "peak_gain_db": 20.0 * math.log10(magnitude(f0)),
        "f_low_hz":     f_low,
        "f_high_hz":    f_high,
    }


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_density(channel, f):
    """Output noise density in V/sqrt(Hz): each OTA at its input, 4kTR, the buffer."""
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    gm = channel.gm
    kt = BOLTZMANN * (channel.temperature + ZERO_CELSIUS)

    sources = [
        (gm["input"] * _lag(channel.input, s), 0.0, channel.input.noise(f) ** 2),
        (gm["damping"] * _lag(channel.damping, s), 0.0, channel.damping.noise(f) ** 2),
        (gm["feedback"] * _lag(channel.feedback, s), 0.0, channel.feedback.noise(f) ** 2),
        (0.0, gm["forward"] * _lag(channel.forward, s), channel.forward.noise(f) ** 2),
        (channel.bp.branch(s), 0.0, 4.0 * kt * channel.bp.resistor),
        (0.0, channel.lp.branch(s), 4.0 * kt * channel.lp.resistor),
    ]
    power = channel.buffer.noise(f) ** 2
    for j_bp, j_lp, density in sources:
        v_bp, _ = _nodes(channel, s, j_bp, j_lp)
        power = power + np.abs(v_bp) ** 2 * density
    return channel.buffer.gain * np.sqrt(power)


def integrated_noise(channel, band=NOISE_BAND_HZ, points=400):
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    return math.sqrt(np.trapezoid(noise_density(channel, f) ** 2, f))


# ------------------------------------------------------------------------------
# Large signal
# ------------------------------------------------------------------------------

def _mirror(cell):
    """States, their rest values and their derivatives for one OTA's lag."""
    if cell.lag <= 0.0:
        raise ModelError("the large-signal model needs a positive mirror lag")

    if cell.tail <= 0.0:
        def rest(vid):
            return [cell.output(vid)]

        def step(state, vid):
            return state[0], [(cell.output(vid) - state[0]) / cell.lag]

        return 1, rest, step

    single, first, second = cell.poles
    if min(single, second) <= 0.0:
        raise ModelError(f"mirror split of {MIRROR_SPLIT} leaves a pole of zero or less")
    centre = 0.5 * cell.tail
    floor = 1e-3 * centre

    # A diode's pole is proportional to its own current, tau(i) = tau * centre / i.
    # The floor keeps a branch that the input turns nearly off from freezing.
    def rest(vid):
        a, b = cell.branches(vid)
        if min(a, b) <= 0.0:
            raise ModelError(f"input of {float(vid):.3f} V turns an input branch off")
        return [a, b, b]

    def step(state, vid):
        a, b1, b2 = state
        target_a, target_b = cell.branches(vid)
        return cell.ratio * (b2 - a), [
            (target_a - a) * max(a, floor) / (single * centre),
            (target_b - b1) * max(b1, floor) / (first * centre),
            (b1 - b2) * max(b2, floor) / (second * centre),
        ]

    return 3, rest, step


def _state_equations(channel):
    """dx/dt for x = (v_bp, v_lp, c1, c2, then the lag states of xin, xq, xlp, xfb)."""
    ota = (channel.input, channel.damping, channel.forward, channel.feedback)
    mirrors = [_mirror(cell) for cell in ota]
    if min(channel.c_bp, channel.c_lp, channel.bp.resistor, channel.lp.resistor) <= 0.0:
        raise ModelError("the large-signal model needs node capacitance and series resistance")

    c_bp, c_lp = channel.c_bp, channel.c_lp
    (slope_bp, bend_bp), (slope_lp, bend_lp) = channel.bp_pins, channel.lp_pins
    # The law is fitted over 0.15 V either side of VCM. Beyond it the parabola
    # can take a pin's capacitance below zero, which no gate has, so the
    # change is held to the pins' own capacitance at VCM.
    rest_bp, rest_lp = channel.bp_pin_rest, channel.lp_pin_rest
    r1, c1 = channel.bp.resistor, channel.bp.capacitor
    r2, c2 = channel.lp.resistor, channel.lp.capacitor
    slots, first = [], 4
    for count, _, _ in mirrors:
        slots.append(slice(first, first + count))
        first += count

    # Each OTA sees (vid, out): xin (IN, BP), xq (-BP, BP), xlp (BP, LP), xfb (-LP, BP).
    def pins(x, vin):
        v_bp, v_lp = x[0], x[1]
        return ((vin, v_bp), (-v_bp, v_bp), (v_bp, v_lp), (-v_lp, v_bp))

    def derivatives(x, vin):
        v_bp, v_lp, p1, p2 = x[:4]
        dx = np.empty_like(x)
        current = []
        for cell, (_, _, step), slot, (vid, out) in zip(ota, mirrors, slots, pins(x, vin)):
            lagged, dx[slot] = step(x[slot], vid)
            current.append(lagged + cell.output_stage(vid, out))
        i_in, i_q, i_lp, i_fb = current
        node_bp = c_bp + max((slope_bp + bend_bp * v_bp) * v_bp, -rest_bp)
        node_lp = c_lp + max((slope_lp + bend_lp * v_lp) * v_lp, -rest_lp)
        if min(node_bp, node_lp) <= 0.0:
            raise ModelError("node capacitance falls to zero at this swing")
        dx[0] = (i_in + i_q + i_fb - (v_bp - p1) / r1) / node_bp
        dx[1] = (i_lp - (v_lp - p2) / r2) / node_lp
        dx[2] = (v_bp - p1) / (r1 * c1)
        dx[3] = (v_lp - p2) / (r2 * c2)
        return dx

    def start(bp, lp):
        x = [bp, lp, bp, lp]
        for (_, rest, _), (vid, _) in zip(mirrors, pins((bp, lp), 0.0)):
            x.extend(rest(vid))
        return np.array(x)

    return derivatives, start


def tone(channel, amplitude, frequency):
    """BP over the last whole periods for a sine of this peak amplitude at IN."""
    derivatives, start = _state_equations(channel)
    omega = 2.0 * math.pi * frequency
    period = 1.0 / frequency
    bp, lp = operating_point(channel)

    # Sample the record on the grid that measure.thd resamples to, so that its
    # interpolation is exact.
    end = (SETTLE_PERIODS + RECORD_PERIODS) * period
    count = max(measure.MIN_THD_SAMPLES,
                measure.SAMPLES_PER_HARMONIC_PERIOD * HARMONICS * RECORD_PERIODS)
    length = RECORD_PERIODS * period
    t = end - length + length * np.arange(count + 1) / count

    solution = solve_ivp(lambda time, x: derivatives(x, amplitude * math.sin(omega * time)),
                         (0.0, end), start(bp, lp), method="Radau", t_eval=t, rtol=RTOL, atol=ATOL)
    if not solution.success:
        raise ModelError(f"transient failed: {solution.message}")
    return solution.t, solution.y[0]


def cell_tone(cell, drive, t):
    """Output current of one OTA at times t, driven by vid = drive(time) from zero, OUT at VCM."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or t[0] < 0.0 or not np.all(np.diff(t) > 0):
        raise ModelError("tone times must ascend from zero or later")
    _, rest, step = _mirror(cell)

    # The states are currents of some 10 nA, so ATOL is set for them alone.
    solution = solve_ivp(lambda time, x: step(x, drive(time))[1], (0.0, t[-1]), rest(drive(0.0)),
                         method="Radau", t_eval=t, rtol=RTOL, atol=1e-16)
    if not solution.success:
        raise ModelError(f"transient failed: {solution.message}")
    return np.array([step(state, 0.0)[0] for state in solution.y.T])


def distortion(channel, amplitude, frequency):
    """THD in % and the fundamental in Vpp at OUT."""
    t, v_bp = tone(channel, amplitude, frequency)
    result = measure.thd(t, v_bp, frequency, RECORD_PERIODS, HARMONICS)
    return result["thd_pct"], channel.buffer.gain * result["fundamental_vpp"]


def distortion_at(channel, out_vpp, frequency, passes=3):
    """THD at a given output level, the input set from the small-signal gain and corrected."""
    amplitude = 0.5 * out_vpp / abs(complex(response(channel, frequency)))
    for _ in range(passes):
        thd_pct, level = distortion(channel, amplitude, frequency)
        amplitude *= out_vpp / level
    return distortion(channel, amplitude, frequency)


def thd_limit_level(channel, frequency, limit_pct=THD_LIMIT_PCT, low_vpp=0.2, high_vpp=1.2):
    """Output level in Vpp at which THD reaches the limit."""
    gain = abs(complex(response(channel, frequency)))

    def excess(log_amplitude):
        return distortion(channel, 10.0**log_amplitude, frequency)[0] - limit_pct

    low = math.log10(0.5 * low_vpp / gain)
    high = math.log10(0.5 * high_vpp / gain)
    if excess(low) >= 0.0:
        raise ModelError(f"THD exceeds {limit_pct} % already at {1e3 * low_vpp:.0f} mVpp")
    if excess(high) <= 0.0:
        raise ModelError(f"THD stays under {limit_pct} % up to {1e3 * high_vpp:.0f} mVpp")
    root = brentq(excess, low, high, xtol=1e-4)
    return distortion(channel, 10.0**root, frequency)[1]


# ------------------------------------------------------------------------------
# Loop offsets
# ------------------------------------------------------------------------------

# Signs of the added offset on xlp and xfb in each case
OFFSET_CASES = {
    "both_plus":         (1, 1),
    "both_minus":        (-1, -1),
    "lp_plus_fb_minus":  (1, -1),
    "lp_minus_fb_plus":  (-1, 1),
    "lp_plus":           (1, 0),
    "lp_minus":          (-1, 0),
    "fb_plus":           (0, 1),
    "fb_minus":          (0, -1),
}


def offset_cases(channel, shift):
    """The channel with shift added to the offsets of xlp and xfb, as OFFSET_CASES lists."""
    if not (math.isfinite(shift) and shift > 0.0):
        raise ModelError(f"offset shift {shift} must be positive")
    cases = {}
    for name, (forward, feedback) in OFFSET_CASES.items():
        cases[name] = replace(
            channel,
            forward=replace(channel.forward, offset=channel.forward.offset + forward * shift),
            feedback=replace(channel.feedback, offset=channel.feedback.offset + feedback * shift))
    return cases


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise ModelError("no figures to take the worst of")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    name = max(figures, key=figures.get)
    return name, figures[name]


def dynamic_range_db(level_vpp, noise_vrms):
    if level_vpp <= 0.0 or noise_vrms <= 0.0:
        raise ModelError("level and noise must be positive")
    return 20.0 * math.log10(level_vpp / (2.0 * math.sqrt(2.0)) / noise_vrms)
