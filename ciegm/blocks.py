# ==============================================================================
# blocks.py    Channel model parameters from block simulations
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ciegm import measure
from ciegm.cells import SCALE
from ciegm.model import SILENT, Buffer, Channel, ModelError, Node, Ota, Spectrum, Swing

# Mirror lag and pin admittances are averaged over this band about f0, well
# below the second pole of the mirrors.
FIT_BAND_HZ  = (100.0, 2000.0)
NOISE_SPAN   = (100.0, 1250.0)

# The swing deck holds each input level for one second and ramps the output
# up between 0.05 s and 0.95 s of it; the table is read on 50 mV steps.
SWING_SLOT_S = 1.0
SWING_RAMP_S = (0.05, 0.95)
SWING_STEP_V = 0.05

# The fixtures feed 100 nA to the bias bank, whose diode is 52 - code LSB
# against a tail unit's 9, so the two input branches of an OTA carry
# 2 * 9/35 of it together at the nominal code. The output mirrors of ota_f0
# are 7:5.
IREF_A       = 100e-9
NOMINAL_CODE = 17
MIRROR_RATIO = {"ota": 1.0, "ota_f0": 1.4}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def _columns(path, ncols):
    try:
        return measure.read_columns(path, ncols)
    except measure.MeasurementError as error:
        raise ModelError(str(error)) from None


def read_printed(path, names=None):
    """Every value of the 'name = number' lines of a log, by name in the order
    printed, of the given names only where names are given."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or (names is not None and match.group(1) not in names):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: {match.group(1)} is not a number ({match.group(2)})") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: {match.group(1)} is {value}")
        printed.setdefault(match.group(1), []).append(value)
    return printed


def read_figures(path, names):
    """The last 'name = number' line of each name in an ngspice log, every
    name required."""
    found = {name: values[-1] for name, values in read_printed(path, names).items()}
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_complex(path, count):
    """Frequency and `count` complex vectors written by one wrdata."""
    data = _columns(path, 3 * count)
    f = data[:, 0]
    for k in range(1, count):
        if not np.array_equal(data[:, 3 * k], f):
            raise ModelError(f"{path}: vector {k + 1} has another frequency axis")
    if f.size < 10 or not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise ModelError(f"{path}: frequency axis is not a positive ascending sweep")
    if f[0] > FIT_BAND_HZ[0] or f[-1] < FIT_BAND_HZ[1]:
        raise ModelError(f"{path}: sweep does not cover {FIT_BAND_HZ[0]:g} to {FIT_BAND_HZ[1]:g} Hz")
    return f, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def read_spectrum(path):
    data = _columns(path, 2)
    f, density = data[:, 0], data[:, 1]
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise ModelError(f"{path}: frequency axis is not a positive ascending sweep")
    if f[0] > NOISE_SPAN[0] or f[-1] < NOISE_SPAN[1]:
        raise ModelError(f"{path}: spectrum does not cover {NOISE_SPAN[0]:g} to {NOISE_SPAN[1]:g} Hz")
    if np.any(density <= 0):
        raise ModelError(f"{path}: noise density must be positive")
    return Spectrum(f, density)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def _band(f):
    band = (f >= FIT_BAND_HZ[0]) & (f <= FIT_BAND_HZ[1])
    if np.count_nonzero(band) < 3:
        raise ModelError("fewer than 3 points in the fitting band")
    return band


def capacitance(f, admittance):
    band = _band(f)
    return float(np.mean(admittance[band].imag / (2.0 * math.pi * f[band])))


def conductance(f, admittance):
    return float(np.mean(admittance[_band(f)].real))


def mirror_lag(f, transadmittance):
    """Time constant of G0/(1 + j w tau), from 1/G = (1 + j w tau)/G0."""
    band = _band(f)
    inverse = 1.0 / transadmittance[band]
    return float(np.mean(inverse.imag / (inverse.real * 2.0 * math.pi * f[band])))


def centred_curve(vid, current):
    """The transfer curve shifted so that it crosses zero at zero input."""
    if current[-1] <= current[0]:
        raise ModelError("transfer curve falls with the input: Gm is negative")
    crossings = np.nonzero((current[:-1] <= 0.0) & (current[1:] > 0.0))[0]
    if crossings.size != 1:
        raise ModelError(f"transfer curve crosses zero {crossings.size} times, expected once")
    k = crossings[0]
    zero = vid[k] - current[k] * (vid[k + 1] - vid[k]) / (current[k + 1] - current[k])
    return vid - zero, current


def node(f, admittance):
    """C in series with R, beside a wire capacitance, fitted to the node admittance."""
    omega = 2.0 * math.pi * f
    reference = np.argmin(np.abs(f - 600.0))
    impedance = 1.0 / admittance[reference]
    start = np.log([-1.0 / (omega[reference] * impedance.imag),
                    max(impedance.real, 1.0), 1e-15])

    def residual(parameters):
        c, r, wire = np.exp(parameters)
        model = 1j * omega * wire + 1j * omega * c / (1.0 + 1j * omega * r * c)
        error = model / admittance - 1.0
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, start, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.01:
        raise ModelError("node admittance does not fit C in series with R beside a capacitance")
    c, r, wire = np.exp(fit.x)
    return Node(capacitor=float(c), resistor=float(r), wire=float(wire))


def ramp(vid, currents):
    """The rising part of a transfer ramp, after its starting hold."""
    start = int(np.nonzero(vid <= vid[0])[0][-1])
    vid, currents = vid[start:], currents[start:]
    if vid.size < 20 or not np.all(np.diff(vid) > 0):
        raise ModelError("transfer ramp does not rise steadily")
    return vid, currents


def swing_table(time, vid, out, current):
    """The change of output current from its value at OUT = VCM, on a grid.

    Each input level is read on its output ramp and resampled to 50 mV steps.
    """
    phase = np.mod(time, SWING_SLOT_S)
    rising = (phase >= SWING_RAMP_S[0] - 1e-9) & (phase <= SWING_RAMP_S[1] + 1e-9)
    slots = np.floor(time[rising] / SWING_SLOT_S).astype(int)
    vid, out, current = vid[rising], out[rising], current[rising]
    if np.unique(slots).size < 2:
        raise ModelError("swing record holds fewer than two input levels")

    low = math.ceil(np.max([out[slots == k].min() for k in np.unique(slots)]) / SWING_STEP_V - 1e-6)
    high = math.floor(np.min([out[slots == k].max() for k in np.unique(slots)]) / SWING_STEP_V + 1e-6)
    out_axis = SWING_STEP_V * np.arange(low, high + 1)
    if not low < 0 < high:
        raise ModelError("swing record does not hold OUT = VCM")

    levels, rows = [], []
    for k in np.unique(slots):
        inside = slots == k
        if np.ptp(vid[inside]) > 1e-6 or not np.all(np.diff(out[inside]) > 0):
            raise ModelError(f"swing record: input level {k + 1} is not held under a rising output")
        levels.append(float(np.mean(vid[inside])))
        rows.append(np.interp(out_axis, out[inside], current[inside]))
    table = np.array(rows)
    return np.array(levels), out_axis, table - table[:, [-low]]


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def pin_law(f, low, centre, high, step):
    """Slope and bend of a pin capacitance from its values at -step, 0 and +step."""
    below, above = capacitance(f, low), capacitance(f, high)
    return (above - below) / (2.0 * step), (above + below - 2.0 * centre) / (2.0 * step * step)


def tail_sum(code=NOMINAL_CODE):
    """Current of both input branches of an OTA at a trim code."""
    if not (isinstance(code, int) and 0 <= code <= 31):
        raise ModelError(f"trim code {code!r} is not 0 to 31")
    return 2.0 * IREF_A * 9 / (52 - code)


def ota(curve, swing, ac, driven, offset, noise, ratio, pins=None, tail=None):
    """One OTA as one of the biquad's four uses it, driven at inp or inn.

    curve:  input voltage and output current of the fine sweep at OUT = VCM
    swing:  input and output axes and the change of current from the coarse sweep
    ac:     frequency and the five vectors of the AC run
    pins:   frequency, the admittances of inp and inn each below and above
            VCM, and the step between them
    """
    drive, current = curve
    if driven == "inn":
        drive, current = -drive[::-1], current[::-1]
    vid, current = centred_curve(drive, current)
    shift = vid[0] - drive[0]

    f, (gm_p, gm_n, y_inp, y_inn, y_out) = ac
    c_inp, c_inn = capacitance(f, y_inp), capacitance(f, y_inn)
    laws = {"pin_inp": (0.0, 0.0), "pin_inn": (0.0, 0.0)}
    if pins is not None:
        f_pins, (inp_low, inp_high, inn_low, inn_high), step = pins
        laws = {"pin_inp": pin_law(f_pins, inp_low, c_inp, inp_high, step),
                "pin_inn": pin_law(f_pins, inn_low, c_inn, inn_high, step)}
    return Ota(
        vid=vid,
        current=current,
        offset=offset,
        lag=mirror_lag(f, gm_p if driven == "inp" else gm_n),
        g_out=conductance(f, y_out),
        c_out=capacitance(f, y_out),
        c_inp=c_inp,
        c_inn=c_inn,
        **laws,
        noise=noise,
        swing=None if swing is None else Swing(swing[0] + shift, swing[1], swing[2]),
        tail=tail_sum() if tail is None else tail,
        ratio=ratio,
    )


def channel(directory, temperature, code=NOMINAL_CODE, scale=1, small_signal=False):
    """The channel from the files that the model's decks write in one folder.

    scale is the segment factor of a lower channel of the bank, whose tails
    carry 1/scale of ch0's current. A small-signal channel needs neither the
    swing nor the noise decks: its cells are silent and their output stages
    plain conductances from the AC run.
    """
    directory = Path(directory)
    if scale not in SCALE.values():
        raise ModelError(f"segment factor {scale!r} is none of the bank's")
    tail = tail_sum(code) / scale
    op = read_figures(directory / "op.log", ["vos_ota_mv", "vos_ota_f0_mv", "shift_buffer_mv"])

    dc = _columns(directory / "model_dc.txt", 10)
    vid, currents = ramp(dc[:, 1], dc[:, 3::2])
    if small_signal:
        swing_ota = swing_ota_f0 = None
    else:
        sweep = _columns(directory / "model_swing.txt", 8)
        swing_ota = swing_table(sweep[:, 0], sweep[:, 1], sweep[:, 3], sweep[:, 5])
        swing_ota_f0 = swing_table(sweep[:, 0], sweep[:, 1], sweep[:, 3], sweep[:, 7])

    ac_ota = read_complex(directory / "model_ac_ota.txt", 5)
    ac_ota_f0 = read_complex(directory / "model_ac_ota_f0.txt", 5)
    step = read_figures(directory / "ac.log", ["pin_step_v"])["pin_step_v"]
    if not step > 0.0:
        raise ModelError(f"{directory / 'ac.log'}: pin step must be positive")
    pins_ota = (*read_complex(directory / "model_ac_pins_ota.txt", 4), step)
    pins_ota_f0 = (*read_complex(directory / "model_ac_pins_ota_f0.txt", 4), step)
    if not small_signal:
        noise_ota = read_spectrum(directory / "model_noise_ota.txt")
        noise_ota_f0 = read_spectrum(directory / "model_noise_ota_f0.txt")
        noise_buffer = read_spectrum(directory / "model_noise_buffer.txt")
    else:
        noise_ota = noise_ota_f0 = noise_buffer = SILENT
    offset_ota = 1e-3 * op["vos_ota_mv"]
    offset_ota_f0 = 1e-3 * op["vos_ota_f0_mv"]

    small = (swing_ota, ac_ota)
    large = (swing_ota_f0, ac_ota_f0)
    ratio_ota, ratio_ota_f0 = MIRROR_RATIO["ota"], MIRROR_RATIO["ota_f0"]
    input_cell = ota((vid, currents[:, 0]), *small, "inp", offset_ota, noise_ota, ratio_ota, pins_ota, tail)
    damping = ota((vid, currents[:, 1]), *small, "inn", offset_ota, noise_ota, ratio_ota, pins_ota, tail)
    forward = ota((vid, currents[:, 2]), *large, "inp", offset_ota_f0, noise_ota_f0, ratio_ota_f0, pins_ota_f0, tail)
    feedback = ota((vid, currents[:, 3]), *large, "inn", offset_ota_f0, noise_ota_f0, ratio_ota_f0, pins_ota_f0, tail)

    f, (gain, y_in) = read_complex(directory / "model_ac_buffer.txt", 2)
    buffer = Buffer(gain=float(np.mean(gain[_band(f)].real)), shift=1e-3 * op["shift_buffer_mv"],
                    c_in=capacitance(f, y_in), noise=noise_buffer)

    f, (y_bp, y_lp) = read_complex(directory / "model_passive.txt", 2)
    return Channel(input=input_cell, damping=damping, forward=forward, feedback=feedback,
                   bp=node(f, y_bp), lp=node(f, y_lp), buffer=buffer, temperature=temperature)
