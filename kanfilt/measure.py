import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

HALF_POWER_DB = 10 * math.log10(2)
SAMPLES_PER_PERIOD = 256
SETTLED_HARMONICS = 5

# edges that differ only by rounding count as inside the data
EDGE_TOLERANCE = 1e-9


class MeasureError(ValueError):
    pass


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def read_wrdata(path, columns):
    """Read a file in the default wrdata layout, which repeats the scale
    before every vector and writes a complex vector as real and imaginary
    columns. Return the scale and the vectors as a tuple of arrays."""
    path = Path(path)
    if columns < 1:
        raise MeasureError(f"{path}: columns must be at least 1, got {columns}")
    text = read_text(path)

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}: blank line {number} (several sweeps in one file?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            shown = line.strip()[:60]
            raise MeasureError(f"{path}: line {number} is not numeric: {shown!r}") from None
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise MeasureError(
                f"{path}: line {number} has {len(values)} columns, line 1 has {width}"
            )
        rows.append(values)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 1
        raise MeasureError(f"{path}: non-finite value on line {row}")

    # a real vector takes two columns and a complex one three
    if width == 2 * columns:
        stride = 2
    elif width == 3 * columns:
        stride = 3
    else:
        raise MeasureError(
            f"{path}: {width} columns do not hold {columns} vector(s) with repeated scale"
        )
    scale = data[:, 0]
    vectors = []
    for index in range(columns):
        block = data[:, index * stride:(index + 1) * stride]
        if not np.array_equal(block[:, 0], scale):
            raise MeasureError(f"{path}: scale of vector {index + 1} differs from the first")
        vectors.append(block[:, 1] if stride == 2 else block[:, 1] + 1j * block[:, 2])
    return (scale, *vectors)


def read_number(path):
    path = Path(path)
    fields = read_text(path).split()
    if len(fields) != 1:
        raise MeasureError(f"{path}: expected one number, found {len(fields)} fields")
    try:
        value = float(fields[0])
    except ValueError:
        raise MeasureError(f"{path}: {fields[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: value is not finite")
    return value


def _axis(axis, values, name, strict):
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values)
    if axis.ndim != 1 or values.ndim != 1:
        raise MeasureError(f"{name} and its data must be one-dimensional")
    if axis.size < 2:
        raise MeasureError(f"{name} has {axis.size} point(s), at least 2 are needed")
    if values.size != axis.size:
        raise MeasureError(f"{name} has {axis.size} points but the data has {values.size}")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name} or its data holds non-finite values")
    steps = np.diff(axis)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasureError(f"{name} is not monotonic increasing")
    if axis[-1] == axis[0]:
        raise MeasureError(f"{name} spans no interval")
    return axis, values


def _inside(value, axis, name):
    span = axis[-1] - axis[0]
    slack = EDGE_TOLERANCE * max(abs(axis[0]), abs(axis[-1]), span)
    if not (axis[0] - slack <= value <= axis[-1] + slack):
        raise MeasureError(f"{name} {value:g} is outside the data [{axis[0]:g}, {axis[-1]:g}]")
    return min(max(value, axis[0]), axis[-1])


def _gain_db(frequency, gain):
    frequency, gain = _axis(frequency, gain, "frequency", strict=True)
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasureError("gain is zero at some frequency")
    return frequency, 20 * np.log10(magnitude)


def cutoff(frequency, gain):
    frequency, level = _gain_db(frequency, gain)
    target = level[0] - HALF_POWER_DB
    below = np.nonzero(level <= target)[0]
    if below.size == 0:
        raise MeasureError(
            f"gain never falls {HALF_POWER_DB:.4f} dB below its value at {frequency[0]:g} Hz"
        )
    upper = below[0]
    if level[upper] == target:
        return float(frequency[upper])

    # a spline through the sweep keeps a coarse sweep accurate near the corner
    curve = CubicSpline(np.log(frequency), level - target)
    root = brentq(curve, math.log(frequency[upper - 1]), math.log(frequency[upper]), xtol=1e-12)
    return float(math.exp(root))


def attenuation(frequency, gain, at):
    frequency, level = _gain_db(frequency, gain)
    at = _inside(at, frequency, "frequency")
    curve = CubicSpline(np.log(frequency), level)
    return float(level[0] - curve(math.log(at)))


def integrated_noise(frequency, density, low, high):
    frequency, density = _axis(frequency, density, "frequency", strict=True)
    density = np.real_if_close(density)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasureError("noise density must be real and non-negative")
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    if not low < high:
        raise MeasureError(f"band [{low:g}, {high:g}] is empty or reversed")
    low = _inside(low, frequency, "low edge")
    high = _inside(high, frequency, "high edge")

    # power follows a power law between points, as white and 1/f noise do
    power = density.astype(float) ** 2
    log_frequency = np.log(frequency)
    with np.errstate(divide="ignore"):
        log_power = np.log(power)

    def power_at(point):
        index = min(int(np.searchsorted(frequency, point, side="right")) - 1, frequency.size - 2)
        if power[index] == 0 or power[index + 1] == 0:
            return float(np.interp(point, frequency, power))
        return float(np.exp(np.interp(math.log(point), log_frequency, log_power)))

    inner = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inner], [high]))
    levels = np.concatenate(([power_at(low)], power[inner], [power_at(high)]))
    total = 0.0
    for f1, f2, p1, p2 in zip(edges[:-1], edges[1:], levels[:-1], levels[1:]):
        if p1 == 0 or p2 == 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        ratio = math.log(f2 / f1)
        exponent = math.log(p2 / p1) / ratio + 1
        if abs(exponent * ratio) < 1e-9:
            total += p1 * f1 * ratio
        else:
            total += p1 * f1 * math.expm1(exponent * ratio) / exponent
    return math.sqrt(total)


def _resample(time, signal, start, periods, frequency):
    # a cubic spline keeps its own error far below the harmonics, where a
    # straight line between unevenly spaced points would add some
    first = max(int(np.searchsorted(time, start, side="right")) - 3, 0)
    time, signal = time[first:], signal[first:]
    last = np.concatenate((np.diff(time) > 0, [True]))
    spline = CubicSpline(time[last], signal[last])
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) / (SAMPLES_PER_PERIOD * frequency)
    return spline(np.clip(grid, time[0], time[-1]))


def _check_frequency(frequency):
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency must be positive, got {frequency}")


def _check_density(time, start, stop, periods, frequency, least):
    points = np.count_nonzero((time >= start) & (time <= stop))
    if points < least * periods:
        raise MeasureError(
            f"{points} samples over {periods} period(s) of {frequency:g} Hz are too few"
        )


def harmonic_distortion(time, signal, frequency, after, harmonic=3):
    """Level of a harmonic against the fundamental in dBc, from the whole
    periods that end at the record's end and begin no earlier than after,
    so that a start transient before after stays out of the spectrum."""
    time, signal = _axis(time, signal, "time", strict=False)
    signal = np.real_if_close(signal).astype(float)
    _check_frequency(frequency)
    if not (isinstance(harmonic, (int, np.integer)) and 2 <= harmonic < SAMPLES_PER_PERIOD // 2):
        raise MeasureError(f"harmonic must be an integer from 2 to {SAMPLES_PER_PERIOD // 2 - 1}")
    after = _inside(after, time, "settling time")
    period = 1 / frequency
    periods = int(math.floor((time[-1] - after) / period + EDGE_TOLERANCE))
    if periods < 4:
        raise MeasureError(
            f"record holds {periods} whole period(s) after {after:g} s, at least 4 are needed"
        )
    start = time[-1] - periods * period
    _check_density(time, start, time[-1], periods, frequency, 2 * harmonic + 1)

    spectrum = np.abs(np.fft.rfft(_resample(time, signal, start, periods, frequency)))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("signal has no fundamental")
    level = spectrum[periods * harmonic]
    if level == 0:
        return -math.inf
    return float(20 * math.log10(level / fundamental))


def whole_periods_mean(time, signal, frequency, after):
    """Time average of a signal over the whole periods that end at the
    record's end and begin no earlier than after."""
    time, signal = _axis(time, signal, "time", strict=False)
    signal = np.real_if_close(signal).astype(float)
    _check_frequency(frequency)
    after = _inside(after, time, "settling time")
    periods = int(math.floor((time[-1] - after) * frequency + EDGE_TOLERANCE))
    if periods < 1:
        raise MeasureError(f"record holds no whole period after {after:g} s")
    start = time[-1] - periods / frequency
    _check_density(time, start, time[-1], periods, frequency, 4)
    grid = np.concatenate(([start], time[time > start]))
    values = np.interp(grid, time, signal)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (grid[-1] - grid[0]))


def _fit(time, signal, frequency, harmonics, start, stop):
    # trapezoid weights stand in for the uneven time steps, and the fit
    # stays exact for a signal that the basis spans
    inside = (time >= start) & (time <= stop)
    time, signal = time[inside], signal[inside]
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[1:] += steps / 2
    weights[:-1] += steps / 2
    root = np.sqrt(weights)
    basis = _basis(time, frequency, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
    return coefficients


def _basis(time, frequency, harmonics):
    phase = 2 * np.pi * frequency * time
    columns = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        columns += [np.sin(order * phase), np.cos(order * phase)]
    return np.column_stack(columns)


def tone(time, signal, frequency, start, stop):
    """Amplitude and phase in radians of the fundamental, with the signal
    taken as offset + amplitude * sin(2 pi frequency time + phase)."""
    time, signal = _axis(time, signal, "time", strict=False)
    signal = np.real_if_close(signal).astype(float)
    _check_frequency(frequency)
    if not start < stop:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty or reversed")
    start = _inside(start, time, "window start")
    stop = _inside(stop, time, "window stop")
    periods = (stop - start) * frequency
    if periods < 1 - EDGE_TOLERANCE:
        raise MeasureError(f"window of {stop - start:g} s is shorter than one period")
    _check_density(time, start, stop, max(1, round(periods)), frequency, 4)

    _, sine, cosine = _fit(time, signal, frequency, 1, start, stop)
    return float(math.hypot(sine, cosine)), float(math.atan2(cosine, sine))


def _deviation(time, signal, frequency, enable, after, settled_periods):
    # deviation from the waveform fitted to the last periods, as a share of its
    # fundamental, from enable + after on
    time, signal = _axis(time, signal, "time", strict=False)
    signal = np.real_if_close(signal).astype(float)
    _check_frequency(frequency)
    if not (isinstance(settled_periods, (int, np.integer)) and settled_periods >= 1):
        raise MeasureError(f"settled_periods must be a positive integer, got {settled_periods}")
    if after < 0:
        raise MeasureError(f"after must not be negative, got {after:g}")
    begin = enable + after
    _inside(begin, time, "enable + after")
    period = 1 / frequency
    window = settled_periods * period
    if time[-1] - begin < window + period - EDGE_TOLERANCE * period:
        raise MeasureError(
            f"record after {begin:g} s is {time[-1] - begin:g} s, "
            f"shorter than {settled_periods + 1} periods"
        )
    start = time[-1] - window
    _check_density(time, start, time[-1], settled_periods, frequency, 2 * SETTLED_HARMONICS + 2)

    coefficients = _fit(time, signal, frequency, SETTLED_HARMONICS, start, time[-1])
    amplitude = math.hypot(coefficients[1], coefficients[2])
    if amplitude == 0:
        raise MeasureError("settled waveform has no fundamental")
    checked = time >= begin
    settled = _basis(time[checked], frequency, SETTLED_HARMONICS) @ coefficients
    return time[checked], 100 * np.abs(signal[checked] - settled) / amplitude, start


def settling_error(time, signal, frequency, enable, after, settled_periods):
    _, deviation, _ = _deviation(time, signal, frequency, enable, after, settled_periods)
    return float(np.max(deviation))


def settling_time(time, signal, frequency, enable, settled_periods, tolerance):
    """Time from enable until the signal stays within tolerance (in percent
    of the fundamental) of the waveform fitted to its last periods."""
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance}")
    checked, deviation, start = _deviation(time, signal, frequency, enable, 0.0, settled_periods)
    outside = np.nonzero(deviation > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if checked[last] >= start:
        raise MeasureError(
            f"deviation exceeds {tolerance:g} % at {checked[last]:g} s, inside the settled periods"
        )
    # the crossing back into the band, on a straight line between the samples
    fraction = (deviation[last] - tolerance) / (deviation[last] - deviation[last + 1])
    crossing = checked[last] + fraction * (checked[last + 1] - checked[last])
    return float(crossing - enable)


# bench figures

AC_LOWEST = 10e3
ATTENUATION_FREQUENCY = 3e6
NOISE_BAND = (1e3, 2e6)
TONE = 200e3
WAKE_AFTER = 4e-6
WAKE_PERIODS = 4
WAKE_TOLERANCE = 6.0
# the filter's slowest pole is 318 ns, so 10 us after enable its start transient is gone
TONE_SETTLED = 10e-6
UNTRIMMED = (32, 2)
ANALYSES = ("search", "ac", "noise", "wake", "untrimmed", "far")
# the held code at the far end of the range is taken at 0 or 70 C
FAR_TEMPERATURES = (0.0, 70.0)


def _ac(directory, name):
    frequency, gain = read_wrdata(directory / name, 1)
    if frequency[0] > AC_LOWEST * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"{name}: sweep starts at {frequency[0]:g} Hz, above {AC_LOWEST:g} Hz")
    return frequency, gain


def read_settings(path):
    path = Path(path)
    text = read_text(path)
    try:
        return parse_settings(text)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def parse_settings(text):
    """Code and trim of each analysis, one line each as name, code, trim."""
    settings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[0] in settings:
            raise MeasureError(f"line {number} is not a new name, code and trim: {line!r}")
        try:
            code, trim = (float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"line {number} is not numeric: {line!r}") from None
        if not (code.is_integer() and 0 <= code <= 63 and trim.is_integer() and 0 <= trim <= 3):
            raise MeasureError(f"line {number} holds no code and trim: {line!r}")
        settings[fields[0]] = (int(code), int(trim))
    if tuple(settings) != ANALYSES:
        raise MeasureError(f"analyses {list(settings)}, expected {list(ANALYSES)}")
    return settings


def check_settings(settings):
    held = settings["search"]
    for name in ("ac", "noise", "wake", "far"):
        if settings[name] != held:
            raise MeasureError(
                f"{name} ran at code and trim {settings[name]}, the search found {held}"
            )
    if settings["untrimmed"] != UNTRIMMED:
        raise MeasureError(f"untrimmed response ran at {settings['untrimmed']}, not {UNTRIMMED}")


def bench_filter(directory):
    check_settings(read_settings(directory / "settings.txt"))
    frequency, gain = _ac(directory, "filter_ac.txt")
    untrimmed_frequency, untrimmed_gain = _ac(directory, "untrimmed_ac.txt")
    noise_frequency, density = read_wrdata(directory / "noise.txt", 1)
    time, output, source, current = read_wrdata(directory / "wake.txt", 3)
    enable = read_number(directory / "wake_enable.txt")

    stop = float(time[-1])
    start = stop - WAKE_PERIODS / TONE
    out_amplitude, _ = tone(time, output, TONE, start, stop)
    in_amplitude, _ = tone(time, source, TONE, start, stop)
    if in_amplitude == 0:
        raise MeasureError("wake.txt: input tone is zero")
    settled = enable + TONE_SETTLED
    far_frequency, far_gain = _ac(directory, "far_ac.txt")
    far_temperature = read_number(directory / "far_temperature.txt")
    if not any(abs(far_temperature - end) < 1e-6 for end in FAR_TEMPERATURES):
        raise MeasureError(f"far_temperature.txt: {far_temperature:g} C is not an end of the range")
    return {
        "f3db_mhz": cutoff(frequency, gain) / 1e6,
        "atten_3mhz_db": attenuation(frequency, gain, ATTENUATION_FREQUENCY),
        "f3db_untrimmed_mhz": cutoff(untrimmed_frequency, untrimmed_gain) / 1e6,
        "noise_uvrms": integrated_noise(noise_frequency, density, *NOISE_BAND) * 1e6,
        "settle_err_pct": settling_error(time, output, TONE, enable, WAKE_AFTER, WAKE_PERIODS),
        "settle_us": settling_time(time, output, TONE, enable, WAKE_PERIODS, WAKE_TOLERANCE) * 1e6,
        "gain_db": 20 * math.log10(out_amplitude / in_amplitude),
        "hd3_dbc": harmonic_distortion(time, output, TONE, settled, 3),
        "active_ma": whole_periods_mean(time, current, TONE, settled) * 1e3,
        "f3db_held_far_mhz": cutoff(far_frequency, far_gain) / 1e6,
        "held_far_temp_c": far_temperature,
    }


def rising_edges(time, signal):
    time, signal = _axis(time, signal, "time", False)
    signal = np.asarray(signal, float)
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 0:
        raise MeasureError("no edges, the signal is flat")
    level = (low + high) / 2
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def startup_time(time, clock, enable, tolerance=0.005, final_periods=4):
    # time from enable to the first edge after which every period stays within
    # the tolerance of the mean of the last periods
    edges = rising_edges(time, clock)
    edges = edges[edges > enable]
    if len(edges) < final_periods + 3:
        raise MeasureError(f"only {len(edges)} edges after enable")
    periods = np.diff(edges)
    final = np.mean(periods[-final_periods:])
    outside = np.nonzero(np.abs(periods / final - 1) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(periods) - final_periods:
        raise MeasureError("the period has not settled before the last periods")
    return edges[first] - enable


def peak_swing(time, signal, start):
    """Half the peak-to-peak value of a signal from start on."""
    time, signal = _axis(time, signal, "time", strict=False)
    signal = np.real_if_close(signal).astype(float)
    start = _inside(start, time, "start")
    window = signal[time >= start]
    if window.size < 2:
        raise MeasureError(f"fewer than 2 samples after {start:g} s")
    return float((np.max(window) - np.min(window)) / 2)


REPLICA_SETTLED_PERIODS = 16


def bench_replica(directory):
    time, clock = read_wrdata(directory / "replica.txt", 1)
    swing_time, swing = read_wrdata(directory / "replica_swing.txt", 1)
    enable = read_number(directory / "replica_enable.txt")
    startup = startup_time(time, clock, enable)

    # amplitude, frequency and HD3 over the last periods, which must follow the start-up
    edges = rising_edges(time, clock)
    edges = edges[edges > enable]
    if len(edges) < REPLICA_SETTLED_PERIODS + 1:
        raise MeasureError(f"only {len(edges)} edges after enable, "
                           f"{REPLICA_SETTLED_PERIODS + 1} are needed for the settled periods")
    settled = edges[-REPLICA_SETTLED_PERIODS - 1]
    if enable + startup > settled:
        raise MeasureError("the replica settles inside the periods that are measured")
    frequency = REPLICA_SETTLED_PERIODS / (edges[-1] - settled)
    return {
        "startup_us": startup * 1e6,
        "frequency_mhz": frequency / 1e6,
        "amplitude_mv": peak_swing(swing_time, swing, settled) * 1e3,
        "hd3_dbc": harmonic_distortion(swing_time, swing, frequency, settled, 3),
    }


BENCHES = {
    "replica": bench_replica,
    "filter": bench_filter,
}


def print_figures(parser, name, read, directory=None, errors=(MeasureError,)):
    """The figures that read takes from a run folder, $SIGNOFF_DIR unless given, a name = value line each."""
    directory = directory or os.environ.get("SIGNOFF_DIR")
    if not directory:
        parser.exit(2, f"{name}: no run folder, give --dir or set SIGNOFF_DIR\n")
    directory = Path(directory)
    if not directory.is_dir():
        parser.exit(1, f"{name}: {directory} is not a folder\n")
    try:
        figures = read(directory)
    except errors as error:
        parser.exit(1, f"{name}: {error}\n")
    for figure, value in figures.items():
        if not math.isfinite(value):
            parser.exit(1, f"{name}: {figure} is {value}\n")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kanfilt.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    return print_figures(parser, f"measure: {options.bench}", BENCHES[options.bench], options.dir)


if __name__ == "__main__":
    sys.exit(main())
