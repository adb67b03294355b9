# ==============================================================================
# measure.py    Linearity, THD and band-pass measurements
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


MIN_SWEEP_POINTS            = 20
MIN_AC_POINTS               = 10
MIN_THD_SAMPLES             = 4096
SAMPLES_PER_HARMONIC_PERIOD = 64

# Band edges are taken at exactly half power (-3.0103 dB), the level at which
# the analytic second-order edges are defined.
EDGE_DB = 10.0 * math.log10(0.5)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def read_columns(path, ncols=None):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise MeasurementError(
                f"{path}:{number}: {len(rows[-1])} columns, earlier rows have {len(rows[0])}")

    if not rows:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    if ncols is not None and data.shape[1] != ncols:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {ncols}")
    return data


def _vector(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return values


def _tone_record(t, v, frequency):
    """t and v as vectors of one transient record of a tone at frequency."""
    t, v = _vector(t, "t"), _vector(v, "v")
    if t.size != v.size:
        raise MeasurementError(f"t has {t.size} points, v has {v.size}")
    if t.size < 2 or not np.all(np.diff(t) > 0):
        raise MeasurementError("time is not strictly increasing")
    if not (math.isfinite(frequency) and frequency > 0.0):
        raise MeasurementError(f"frequency {frequency} must be positive")
    return t, v


def _ascending(x, y, xname, yname, min_points):
    x = _vector(x, xname)
    y = _vector(y, yname)
    if x.size != y.size:
        raise MeasurementError(f"{xname} has {x.size} points, {yname} has {y.size}")
    if x.size < min_points:
        raise MeasurementError(f"{x.size} points, at least {min_points} are needed")

    step = np.diff(x)
    if np.any(step == 0):
        raise MeasurementError(f"duplicate {xname} points")
    if np.all(step < 0):
        return x[::-1], y[::-1]
    if not np.all(step > 0):
        raise MeasurementError(f"{xname} is not monotonic")
    return x, y


# ------------------------------------------------------------------------------
# Gm linearity
# ------------------------------------------------------------------------------

def gm_curve(vid, iout):
    vid, iout = _ascending(vid, iout, "vid", "iout", 3)
    return vid, np.gradient(iout, vid)


def gm_at_zero(vid, gm):
    vid, gm = _ascending(vid, gm, "vid", "gm", 3)
    if not vid[0] < 0.0 < vid[-1]:
        raise MeasurementError(
            f"sweep {vid[0]:g} to {vid[-1]:g} V does not span vid = 0")
    return float(np.interp(0.0, vid, gm))


def _band_exit(distance, excess):
    # Walk outward from vid = 0 and interpolate the first band exit.
    outside = np.nonzero(excess > 0.0)[0]
    if outside.size == 0:
        return None
    k = outside[0]
    fraction = -excess[k - 1] / (excess[k] - excess[k - 1])
    return distance[k - 1] + fraction * (distance[k] - distance[k - 1])


def linear_edges(vid, gm, tolerance=0.10):
    """Distances from vid = 0 to the first Gm excursion beyond the tolerance,
    on the negative and on the positive side."""
    vid, gm = _ascending(vid, gm, "vid", "gm", MIN_SWEEP_POINTS)
    if not (math.isfinite(tolerance) and tolerance > 0.0):
        raise MeasurementError(f"tolerance {tolerance} must be positive")

    gm0 = gm_at_zero(vid, gm)
    if not gm0 > 0.0:
        raise MeasurementError(f"Gm at vid = 0 is {gm0:g}, not positive")
    excess = np.abs(gm / gm0 - 1.0) - tolerance

    # Each side starts from vid = 0, where the excess is -tolerance.
    exits = []
    for side, label in ((vid < 0.0, "negative"), (vid > 0.0, "positive")):
        distance = np.abs(vid[side])
        order = np.argsort(distance)
        distance = np.concatenate(([0.0], distance[order]))
        side_excess = np.concatenate(([-tolerance], excess[side][order]))
        edge = _band_exit(distance, side_excess)
        if edge is None:
            raise MeasurementError(
                f"Gm stays within {100 * tolerance:g} % to the {label} end of the sweep, "
                "so the sweep is too short to measure the range")
        exits.append(edge)

    return tuple(exits)


def linear_range(vid, gm, tolerance=0.10):
    return 2.0 * min(linear_edges(vid, gm, tolerance))


def linear_range_from_file(path, tolerance=0.10):
    data = read_columns(path, ncols=2)
    vid, gm = gm_curve(data[:, 0], data[:, 1])
    negative, positive = linear_edges(vid, gm, tolerance)
    return {
        "gm0_ns":             1e9 * gm_at_zero(vid, gm),
        "linear_range_mvpp":  2e3 * min(negative, positive),
        "linear_edge_neg_mv": 1e3 * negative,
        "linear_edge_pos_mv": 1e3 * positive,
    }


# ------------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------------

def thd(t, v, frequency, periods=10, harmonics=9):
    t, v = _tone_record(t, v, frequency)
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods {periods} must be a positive whole number")
    if int(harmonics) != harmonics or harmonics < 2:
        raise MeasurementError(f"harmonics {harmonics} must be a whole number of at least 2")
    periods, harmonics = int(periods), int(harmonics)

    # Window of whole periods at the end of the record
    period = 1.0 / frequency
    length = periods * period
    start = t[-1] - length
    if start < t[0] - 1e-6 * period:
        raise MeasurementError(
            f"record of {t[-1] - t[0]:g} s is shorter than {periods} periods ({length:g} s)")
    start = max(start, t[0])

    # Uniform resampling and spectrum
    count = max(MIN_THD_SAMPLES, SAMPLES_PER_HARMONIC_PERIOD * harmonics * periods)
    grid = start + length * np.arange(count) / count
    window = np.interp(grid, t, v)
    spectrum = np.fft.rfft(window - window.mean())
    amplitude = 2.0 * np.abs(spectrum) / count

    fundamental = amplitude[periods]
    if fundamental <= 1e-9 * np.max(np.abs(window)):
        raise MeasurementError(f"no fundamental at {frequency:g} Hz")
    distortion = amplitude[periods * np.arange(2, harmonics + 1)]

    return {
        "thd_pct":         100.0 * math.sqrt(np.sum(distortion**2)) / fundamental,
        "fundamental_vpp": 2.0 * fundamental,
        "vpp":             float(window.max() - window.min()),
    }


# ------------------------------------------------------------------------------
# Band-pass figures
# ------------------------------------------------------------------------------

def _crossing(x, db, level):
    # x and db run outward from the peak sample.
    below = np.nonzero(db < level)[0]
    if below.size == 0:
        return None
    k = below[0]
    fraction = (level - db[k - 1]) / (db[k] - db[k - 1])
    return x[k - 1] + fraction * (x[k] - x[k - 1])


def bandpass(f, mag):
    f, mag = _ascending(f, mag, "f", "mag", MIN_AC_POINTS)
    if np.any(f <= 0.0):
        raise MeasurementError("frequency must be positive")
    if np.any(mag <= 0.0):
        raise MeasurementError("magnitude must be positive")
    x = np.log10(f)
    db = 20.0 * np.log10(mag)

    k = int(np.argmax(db))
    if k == 0 or k == f.size - 1:
        raise MeasurementError(f"peak at the end of the sweep ({f[k]:g} Hz)")

    # Parabola through the three samples about the peak
    a, b, c = np.polyfit(x[k - 1:k + 2] - x[k], db[k - 1:k + 2], 2)
    x0 = x[k] - b / (2.0 * a)
    peak_db = c - b * b / (4.0 * a)

    level = peak_db + EDGE_DB
    if db[k] < level:
        raise MeasurementError("sweep too coarse to resolve the peak")
    low = _crossing(x[k::-1], db[k::-1], level)
    high = _crossing(x[k:], db[k:], level)
    if low is None or high is None:
        side = "lower" if low is None else "upper"
        raise MeasurementError(f"no {side} -3 dB crossing within the sweep")

    f0, f_low, f_high = 10.0**x0, 10.0**low, 10.0**high
    return {
        "f0_hz":        f0,
        "peak_gain_db": peak_db,
        "f_low_hz":     f_low,
        "f_high_hz":    f_high,
        "q":            f0 / (f_high - f_low),
    }

def gain_db(t, vin, vout, frequency, periods=10):
    """Gain of the fundamental from vin to vout over the last whole periods."""
    source = thd(t, vin, frequency, periods)["fundamental_vpp"]
    output = thd(t, vout, frequency, periods)["fundamental_vpp"]
    return 20.0 * math.log10(output / source)


# ------------------------------------------------------------------------------
# Power-up settling
# ------------------------------------------------------------------------------

SAMPLES_PER_PERIOD = 64


def tone_envelope(t, v, frequency, steps_per_period=16):
    """Amplitude of the tone at each step, fitted over one period centred on
    it. The offset, the slope and a linear change of the tone are fitted with
    it, so that neither a moving DC level nor the rise of the tone itself
    biases the amplitude at the centre."""
    t, v = _tone_record(t, v, frequency)
    if int(steps_per_period) != steps_per_period or steps_per_period < 1:
        raise MeasurementError(f"steps per period {steps_per_period} must be a positive whole number")

    period = 1.0 / frequency
    if t[-1] - t[0] < period:
        raise MeasurementError(f"record of {t[-1] - t[0]:g} s is shorter than one period")
    step = period / int(steps_per_period)
    centres = t[0] + period / 2 + step * np.arange(int((t[-1] - t[0] - period) / step + 1e-9) + 1)

    # least-squares fit over each window, phase 0 at its centre
    phase = (np.arange(SAMPLES_PER_PERIOD) + 0.5) / SAMPLES_PER_PERIOD - 0.5
    cosine, sine = np.cos(2 * np.pi * phase), np.sin(2 * np.pi * phase)
    basis = np.column_stack([np.ones_like(phase), phase, cosine, sine, phase * cosine, phase * sine])
    grid = centres[:, None] + period * phase[None, :]
    windows = np.interp(grid, t, v)
    fit = np.linalg.lstsq(basis, windows.T, rcond=None)[0]
    return centres, np.hypot(fit[2], fit[3])


def settling_time(t, v, frequency, tolerance_db=1.0, final_periods=10):
    """Time from the start of the record after which the amplitude of the tone
    stays within tolerance_db of its amplitude over the last final_periods.
    The last excursion counts, whether above or below the band. The first
    window is centred half a period from the start, so a tone that settles
    sooner reads as half a period."""
    if not (math.isfinite(tolerance_db) and tolerance_db > 0.0):
        raise MeasurementError(f"tolerance {tolerance_db} dB must be positive")
    centres, amplitude = tone_envelope(t, v, frequency)
    t = _vector(t, "t")

    final = thd(t, _vector(v, "v"), frequency, final_periods)["fundamental_vpp"] / 2

    # excess over the band in dB, positive outside it
    excess = np.abs(20.0 * np.log10(np.maximum(amplitude, 1e-30) / final)) - tolerance_db
    outside = np.nonzero(excess > 0.0)[0]
    if outside.size == 0:
        settled = centres[0]
    else:
        k = outside[-1]
        if k == centres.size - 1:
            raise MeasurementError("the tone is outside its band at the end of the record")
        fraction = excess[k] / (excess[k] - excess[k + 1])
        settled = centres[k] + fraction * (centres[k + 1] - centres[k])

    final_start = t[-1] - final_periods / frequency
    if settled > final_start:
        raise MeasurementError(
            f"the tone settles at {settled:g} s, inside the final window from {final_start:g} s")
    return {"settle_s": float(settled - t[0]), "final_vpp": 2.0 * final}


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def gain_at(f, mag, frequency):
    """Magnitude at a frequency inside the sweep, straight between points in log-log."""
    f, mag = _ascending(f, mag, "f", "mag", 2)
    if np.any(f <= 0.0) or np.any(mag <= 0.0):
        raise MeasurementError("frequency and magnitude must be positive")
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency:g} Hz is outside the sweep of {f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(frequency), np.log(f), np.log(mag))))


def supply_rejection(f, signal, supply, frequency):
    """Signal gain over supply gain in dB, at the given frequency and at the
    centre frequency of the signal response."""
    f = _vector(f, "f")
    result = bandpass(f, signal)
    rejection = {}
    for name, at in (("tone", frequency), ("f0", result["f0_hz"])):
        rejection[f"psrr_{name}_db"] = 20.0 * math.log10(gain_at(f, signal, at) / gain_at(f, supply, at))
        rejection[f"supply_{name}_db"] = 20.0 * math.log10(gain_at(f, supply, at))
    return {"f0_hz": result["f0_hz"], **rejection}


def rise(f_low, mag_low, f_high, mag_high):
    """Rise of the centre frequency from the sweep at the lower current to
    the one at the higher, in %, with the band-pass figures of the higher."""
    low = bandpass(f_low, mag_low)
    high = bandpass(f_high, mag_high)
    return {"f0_low_hz": low["f0_hz"], "f0_high_hz": high["f0_hz"],
            "rise_pct": 100.0 * (high["f0_hz"] / low["f0_hz"] - 1.0),
            "peak_gain_high_db": high["peak_gain_db"], "q_high": high["q"]}


# ------------------------------------------------------------------------------
# Mismatch statistics
# ------------------------------------------------------------------------------

def three_sigma(values, count):
    """Whichever of mean - 3 sigma and mean + 3 sigma lies farther from zero,
    over exactly count samples, sigma being the sample deviation as signoff's
    statistic 3sigma takes it."""
    values = _vector(values, "samples")
    if int(count) != count or count < 2:
        raise MeasurementError(f"{count} samples expected, at least 2 are needed")
    if values.size != count:
        raise MeasurementError(f"{values.size} samples, expected {count}")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    if sigma == 0.0:
        raise MeasurementError(f"all {count} samples are {mean:g}, so mismatch did not act")
    low, high = mean - 3.0 * sigma, mean + 3.0 * sigma
    return high if abs(high) > abs(low) else low


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _linearity(args):
    result = linear_range_from_file(args.file)
    print(f"gm0_ns = {result['gm0_ns']:.3f}")
    print(f"linear_range_mvpp = {result['linear_range_mvpp']:.1f}")
    print(f"linear_edge_neg_mv = {result['linear_edge_neg_mv']:.1f}")
    print(f"linear_edge_pos_mv = {result['linear_edge_pos_mv']:.1f}")


def _thd(args):
    data = read_columns(args.file, ncols=2)
    result = thd(data[:, 0], data[:, 1], args.frequency, args.periods)
    print(f"thd_pct = {result['thd_pct']:.4f}")
    print(f"out_mvpp = {1e3 * result['fundamental_vpp']:.2f}")


def _shared_axis(path, vectors, axis):
    """Four columns of two vectors written by one wrdata, on one axis."""
    data = read_columns(path, ncols=4)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise MeasurementError(f"{path}: the two {vectors} have different {axis} axes")
    return data


def _gain(args):
    data = _shared_axis(args.file, "signals", "time")
    print(f"gain_db = {gain_db(data[:, 0], data[:, 1], data[:, 3], args.frequency, args.periods):.4f}")


# Band-pass figures as printed for a channel and for channel n of the bank
BANDPASS_FIGURES = [
    # figure          bank name            digits
    ("f0_hz",         "f0_ch{}_hz",         3),
    ("peak_gain_db",  "peak_gain_ch{}_db",  4),
    ("f_low_hz",      "f_low_ch{}_hz",      3),
    ("f_high_hz",     "f_high_ch{}_hz",     3),
    ("q",             "q_ch{}",             4),
]


def _bandpass(args):
    data = read_columns(args.file, ncols=2)
    result = bandpass(data[:, 0], data[:, 1])
    for figure, _, digits in BANDPASS_FIGURES:
        print(f"{figure} = {result[figure]:.{digits}f}")


def bank(f, outputs):
    """Band-pass figures of each channel of the bank, and the ratios of
    neighbouring centres, from one AC sweep of its outputs, ch0 first."""
    if len(outputs) < 2:
        raise MeasurementError("a bank has at least two outputs")
    figures = [bandpass(f, mag) for mag in outputs]
    ratios = [high["f0_hz"] / low["f0_hz"] for high, low in zip(figures, figures[1:])]
    return figures, ratios


def _pairs(data, source, expected):
    """Magnitude columns of a record of frequency and magnitude pairs that
    share one frequency axis, with the axis."""
    if data.ndim != 2 or data.shape[1] % 2 or not expected(data.shape[1] // 2):
        return None
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, 0], data[:, column]):
            raise MeasurementError(f"{source}: the outputs have different frequency axes")
    return data[:, 0], [data[:, column] for column in range(1, data.shape[1], 2)]


def bank_record(data, source):
    """bank() of a record of frequency and magnitude pairs, one pair an
    output, which must share one frequency axis."""
    pairs = _pairs(data, source, lambda count: count >= 2)
    if pairs is None:
        raise MeasurementError(f"{source}: {data.shape[-1]} columns, expected frequency and "
                               "magnitude pairs for two or more outputs")
    return bank(*pairs)


def bank_rejection(data, source, centres):
    """supply_rejection() of each output of the bank at its own centre, from
    a record of the signal and supply responses of every output in turn."""
    pairs = _pairs(data, source, lambda count: count == 2 * len(centres))
    if pairs is None:
        raise MeasurementError(f"{source}: {data.shape[-1]} columns, expected a signal and a "
                               f"supply pair of frequency and magnitude for each of {len(centres)} outputs")
    f, magnitudes = pairs
    return [supply_rejection(f, magnitudes[2 * k], magnitudes[2 * k + 1], centre)
            for k, centre in enumerate(centres)]


def _bank(args):
    # The ratios are left to the trim bench, which counts ch0's MIM top plates once.
    figures, _ = bank_record(read_columns(args.file), args.file)
    for channel, result in enumerate(figures):
        for figure, name, digits in BANDPASS_FIGURES:
            print(f"{name.format(channel)} = {result[figure]:.{digits}f}")


def deviation_db(level, tone, gain):
    """Level of an output against tone * gain, its own small-signal share, in dB."""
    for name, value in (("level", level), ("tone", tone), ("gain", gain)):
        if not (math.isfinite(value) and value > 0.0):
            raise MeasurementError(f"{name} {value!r} must be positive")
    return 20.0 * math.log10(level / (tone * gain))


def _settling(args):
    data = read_columns(args.file, ncols=2)
    result = settling_time(data[:, 0], data[:, 1], args.frequency, args.tolerance)
    print(f"settle_ms = {1e3 * result['settle_s']:.3f}")
    print(f"final_mvpp = {1e3 * result['final_vpp']:.2f}")


def _rejection(args):
    data = _shared_axis(args.file, "responses", "frequency")
    result = supply_rejection(data[:, 0], data[:, 1], data[:, 3], args.frequency)
    print(f"f0_hz = {result['f0_hz']:.3f}")
    print(f"psrr_f0_db = {result['psrr_f0_db']:.3f}")
    print(f"supply_f0_db = {result['supply_f0_db']:.3f}")
    print(f"psrr_tone_db = {result['psrr_tone_db']:.3f}")


def _bank_rejection(args):
    results = bank_rejection(read_columns(args.file), args.file, args.centres)
    for channel, result in enumerate(results):
        print(f"rejection_ch{channel}_db = {result['psrr_tone_db']:.3f}")
    for channel, result in enumerate(results):
        print(f"supply_ch{channel}_db = {result['supply_tone_db']:.3f}")


def _rise(args):
    low = read_columns(args.low, ncols=2)
    high = read_columns(args.high, ncols=2)
    result = rise(low[:, 0], low[:, 1], high[:, 0], high[:, 1])
    print(f"f0_low_hz = {result['f0_low_hz']:.3f}")
    print(f"f0_high_hz = {result['f0_high_hz']:.3f}")
    print(f"rise_pct = {result['rise_pct']:.3f}")
    print(f"peak_gain_high_db = {result['peak_gain_high_db']:.4f}")
    print(f"q_high = {result['q_high']:.4f}")


# Positional arguments of the commands
FILE      = ("file", {})
FREQUENCY = ("frequency", {"type": float, "metavar": "FREQ_HZ"})
PERIODS   = ("periods", {"type": int, "nargs": "?", "default": 10, "metavar": "PERIODS"})
TOLERANCE = ("tolerance", {"type": float, "nargs": "?", "default": 1.0, "metavar": "TOLERANCE_DB"})
LOW       = ("low", {"help": "AC sweep at the lower current"})
HIGH      = ("high", {"help": "AC sweep at the higher current"})
CENTRES   = ("centres", {"type": float, "nargs": "+", "metavar": "FREQ_HZ",
                         "help": "centre of each output, ch0 first"})

# argparse formats help with %, so the percent sign is doubled.
COMMANDS = {
    "linearity":      ("Gm and its 10 %% linear range",                 _linearity,      [FILE]),
    "thd":            ("harmonic distortion of a transient",            _thd,            [FILE, FREQUENCY, PERIODS]),
    "gain":           ("gain of the fundamental, input to output",      _gain,           [FILE, FREQUENCY, PERIODS]),
    "bandpass":       ("centre, edges and Q of an AC sweep",            _bandpass,       [FILE]),
    "bank":           ("band-pass figures of every output of the bank", _bank,           [FILE]),
    "settling":       ("time for a tone to settle after power-up",      _settling,       [FILE, FREQUENCY, TOLERANCE]),
    "rejection":      ("signal gain over supply gain",                  _rejection,      [FILE, FREQUENCY]),
    "bank_rejection": ("signal gain over supply gain of every output",  _bank_rejection, [FILE, CENTRES]),
    "rise":           ("rise of f0 from one AC sweep to another",       _rise,           [LOW, HIGH]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ciegm.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (summary, run, arguments) in COMMANDS.items():
        command = commands.add_parser(name, help=summary)
        for argument, options in arguments:
            command.add_argument(argument, **options)
        command.set_defaults(run=run)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasurementError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
