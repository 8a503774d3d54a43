import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.signal as filters

from kanfilt import measure
from kanfilt.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TONE = 200e3
PERIOD = 1 / TONE
OMEGA = 2 * math.pi * TONE


def write_wrdata(path, scale, *vectors):
    lines = []
    for index, point in enumerate(scale):
        fields = []
        for vector in vectors:
            value = vector[index]
            fields.append(point)
            fields += [value.real, value.imag] if np.iscomplexobj(vector) else [value]
        lines.append("".join(f"{field: .8e} " for field in fields))
    Path(path).write_text("\n".join(lines) + "\n")


def uneven_time(stop, step, seed, marks=()):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((time[time < stop], [stop], marks)))


def butterworth(frequency, corner=1e6):
    numerator, denominator = filters.butter(3, 2 * math.pi * corner, analog=True)
    return filters.freqs(numerator, denominator, 2 * math.pi * frequency)[1]


def sweep(points_per_decade=20, offset=0.37):
    return 10 ** (4 + (np.arange(3 * points_per_decade) + offset) / points_per_decade)


def run_measure(bench, directory=None, environment=None):
    command = [sys.executable, "-m", "kanfilt.measure", bench]
    if directory is not None:
        command += ["--dir", str(directory)]
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


@pytest.fixture
def command(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def call(bench, directory=None, environment=None):
        for name, value in (environment or {}).items():
            monkeypatch.setenv(name, value)
        arguments = [bench] if directory is None else [bench, "--dir", str(directory)]
        try:
            code = measure.main(arguments)
        except SystemExit as stop:
            code = stop.code
        output = capsys.readouterr()
        return subprocess.CompletedProcess(arguments, code, output.out, output.err)

    return call


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# read_wrdata

def test_read_real_vectors(tmp_path):
    time = np.array([0.0, 1e-9, 2.5e-9])
    first, second = np.array([0.1, -0.2, 0.3]), np.array([1.0, 2.0, -3.0])
    write_wrdata(tmp_path / "tran.txt", time, first, second)
    scale, *vectors = measure.read_wrdata(tmp_path / "tran.txt", 2)
    assert np.array_equal(scale, time)
    assert np.array_equal(vectors[0], first)
    assert np.array_equal(vectors[1], second)


def test_read_complex_vector(tmp_path):
    frequency = np.array([1e4, 1e5, 1e6])
    gain = np.array([1 - 0.5j, -0.25 + 2j, 3j])
    write_wrdata(tmp_path / "ac.txt", frequency, gain)
    scale, vector = measure.read_wrdata(tmp_path / "ac.txt", 1)
    assert np.array_equal(scale, frequency)
    assert np.array_equal(vector, gain)


GOOD = " 1.00000000e+04  5.00000000e-01 \n 2.00000000e+04  4.00000000e-01 \n"


@pytest.mark.parametrize(
    "text, columns",
    [
        ("", 1),
        ("\n\n", 1),
        (GOOD.replace("4.00000000e-01", "4.0000x000e-01"), 1),
        (GOOD + " 3.00000000e+04 \n", 1),
        (GOOD.replace("4.00000000e-01", "nan"), 1),
        (GOOD, 2),
        (" frequency v(out)\n" + GOOD, 1),
        (GOOD.replace("\n", "\n\n", 1), 1),
        (" 1 2 3 1 2 3\n 2 2 3 2 2 3\n", 3),
        (" 1 2 3 1 2 3\n 2 2 3 2.5 2 3\n", 2),
    ],
    ids=["empty", "blank", "garbled", "ragged", "nan", "columns", "header", "two_sweeps",
         "complex_as_real", "scale"],
)
def test_read_bad_file(tmp_path, text, columns):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, columns)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


def test_read_number(tmp_path):
    path = tmp_path / "enable.txt"
    path.write_text("2.5E-06\n")
    assert measure.read_number(path) == 2.5e-6
    for text in ("", "2e-6 3e-6", "enable = 2e-6", "inf"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            measure.read_number(path)
    with pytest.raises(MeasureError):
        measure.read_number(tmp_path / "absent.txt")


# cutoff and attenuation

@pytest.mark.parametrize("form", [lambda gain: gain, np.abs, lambda gain: -0.5 * gain])
def test_butterworth(form):
    frequency = sweep()
    gain = form(butterworth(frequency))
    assert measure.cutoff(frequency, gain) == pytest.approx(1e6, rel=1e-4)
    rejection = measure.attenuation(frequency, gain, 3e6)
    assert rejection == pytest.approx(10 * math.log10(730), abs=0.01)
    assert rejection == pytest.approx(28.6, abs=0.1)


def dip(frequency, centre, depth):
    return -depth * np.exp(-((np.log10(frequency / centre) / 0.2) ** 2))


def dip_edge(centre, depth):
    return centre * 10 ** (-0.2 * math.sqrt(math.log(depth / measure.HALF_POWER_DB)))


@pytest.mark.parametrize("first, second", [(4.0, 20.0), (20.0, 4.0)])
def test_cutoff_takes_first_crossing(first, second):
    frequency = sweep(points_per_decade=50)
    level = dip(frequency, 1e5, first) + dip(frequency, 1e6, second)
    gain = 10 ** (level / 20)
    assert measure.cutoff(frequency, gain) == pytest.approx(dip_edge(1e5, first), rel=1e-4)


def test_cutoff_refers_to_lowest_frequency():
    frequency = sweep(points_per_decade=50)
    peaking = 10 ** (-dip(frequency, 1e5, 2.0) / 20)
    gain = butterworth(frequency) * peaking
    assert measure.cutoff(frequency, gain) == pytest.approx(1e6, rel=1e-4)


def test_cutoff_without_crossing():
    frequency = sweep()
    with pytest.raises(MeasureError, match="never falls"):
        measure.cutoff(frequency, butterworth(frequency, corner=1e9))
    numerator, denominator = filters.butter(3, 2 * math.pi * 1e6, btype="high", analog=True)
    high_pass = filters.freqs(numerator, denominator, 2 * math.pi * frequency)[1]
    with pytest.raises(MeasureError):
        measure.cutoff(frequency, high_pass)


def test_gain_bad_input():
    frequency = sweep()
    gain = butterworth(frequency)
    with pytest.raises(MeasureError, match="outside"):
        measure.attenuation(frequency, gain, 20e6)
    with pytest.raises(MeasureError, match="monotonic"):
        measure.cutoff(frequency[::-1], gain[::-1])
    with pytest.raises(MeasureError):
        measure.cutoff(frequency, gain[:-1])
    with pytest.raises(MeasureError):
        measure.cutoff([], [])
    broken = gain.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.cutoff(frequency, broken)


# integrated noise

def test_white_noise():
    frequency = 10 ** (3 + np.arange(81) / 20)
    density = np.full(frequency.size, 10e-9)
    total = measure.integrated_noise(frequency, density, 1e3, 2e6)
    assert total == pytest.approx(14.1386e-6, rel=1e-5)
    assert measure.integrated_noise(frequency, density, 1e4, 1e5) == pytest.approx(3e-6, rel=1e-9)


def test_flicker_noise():
    frequency = 10 ** (3 + np.arange(81) / 20)
    density = np.sqrt(1e-14 / frequency)
    assert measure.integrated_noise(frequency, density, 1e3, 2e6) == pytest.approx(
        math.sqrt(1e-14 * math.log(2000)), rel=1e-9
    )
    white_and_flicker = np.sqrt(1e-16 * (1 + 1e5 / frequency))
    assert measure.integrated_noise(frequency, white_and_flicker, 1e3, 2e6) == pytest.approx(
        math.sqrt(1e-16 * (2e6 - 1e3 + 1e5 * math.log(2000))), rel=2e-3
    )


def test_noise_bad_input():
    frequency = 10 ** (3 + np.arange(61) / 20)
    density = np.full(frequency.size, 10e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.integrated_noise(frequency, density, 1e3, 2e6)
    with pytest.raises(MeasureError, match="outside"):
        measure.integrated_noise(frequency, density, 500, 1e5)
    with pytest.raises(MeasureError, match="reversed"):
        measure.integrated_noise(frequency, density, 1e5, 1e4)
    negative = density.copy()
    negative[3] = -1e-9
    with pytest.raises(MeasureError, match="non-negative"):
        measure.integrated_noise(frequency, negative, 1e3, 1e5)
    swapped = frequency.copy()
    swapped[[4, 5]] = swapped[[5, 4]]
    with pytest.raises(MeasureError, match="monotonic"):
        measure.integrated_noise(swapped, density, 1e3, 1e5)


# harmonic distortion

def distorted(time, second=0.0, third=0.01):
    phase = OMEGA * time
    harmonics = second * np.sin(2 * phase) + third * np.sin(3 * phase - 1.1)
    signal = 0.3 + np.sin(phase + 0.4) + harmonics
    # a start-up glitch sits ahead of the last whole periods
    return signal + np.where(time < 0.25 * PERIOD, 0.5, 0.0)


def test_third_harmonic():
    time = uneven_time(10.3 * PERIOD, PERIOD / 100, seed=1)
    level = measure.harmonic_distortion(time, distorted(time), TONE, 0.0)
    assert level == pytest.approx(-40.0, abs=0.01)


def test_picks_requested_harmonic():
    time = uneven_time(10.3 * PERIOD, PERIOD / 100, seed=2)
    signal = distorted(time, second=0.03)
    second = measure.harmonic_distortion(time, signal, TONE, 0.0, 2)
    assert second == pytest.approx(20 * math.log10(0.03), abs=0.01)
    assert measure.harmonic_distortion(time, signal, TONE, 0.0, 3) == pytest.approx(-40.0, abs=0.01)


def ringing(time):
    # the filter's start transient, a decaying 1 MHz ring, ahead of a -40 dBc third harmonic
    phase = OMEGA * time
    start = np.exp(-time / 1e-6) * np.sin(2 * math.pi * 1e6 * time)
    return np.sin(phase + 0.4) + 0.01 * np.sin(3 * phase - 1.1) - start


def test_start_transient_is_left_out():
    time = uneven_time(10 * PERIOD, PERIOD / 100, seed=9)
    signal = ringing(time)
    assert measure.harmonic_distortion(time, signal, TONE, 10e-6) == pytest.approx(-40.0, abs=0.01)
    # the whole record holds the transient, which reads about 5 dB worse
    assert measure.harmonic_distortion(time, signal, TONE, 0.0) > -36


@pytest.mark.parametrize("early, late", [(0.03, 0.001), (0.001, 0.03)])
def test_distortion_takes_periods_after_settling(early, late):
    time = uneven_time(12 * PERIOD, PERIOD / 100, seed=10, marks=[4 * PERIOD])
    third = np.where(time < 4 * PERIOD, early, late)
    signal = np.sin(OMEGA * time) + third * np.sin(3 * OMEGA * time)
    level = measure.harmonic_distortion(time, signal, TONE, 3.5 * PERIOD)
    assert level == pytest.approx(20 * math.log10(late), abs=0.01)


def test_distortion_bad_input():
    time = uneven_time(3.9 * PERIOD, PERIOD / 100, seed=3)
    with pytest.raises(MeasureError, match="whole period"):
        measure.harmonic_distortion(time, distorted(time), TONE, 0.0)
    time = uneven_time(10 * PERIOD, PERIOD / 100, seed=4)
    with pytest.raises(MeasureError, match="whole period"):
        measure.harmonic_distortion(time, distorted(time), TONE, 6.5 * PERIOD)
    with pytest.raises(MeasureError, match="outside"):
        measure.harmonic_distortion(time, distorted(time), TONE, 11 * PERIOD)
    coarse = np.linspace(0, 10 * PERIOD, 41)
    with pytest.raises(MeasureError, match="too few"):
        measure.harmonic_distortion(coarse, distorted(coarse), TONE, 0.0)
    with pytest.raises(MeasureError, match="monotonic"):
        measure.harmonic_distortion(time[::-1], distorted(time), TONE, 0.0)


# mean over whole periods

@pytest.mark.parametrize("early, late", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_whole_periods_mean(early, late):
    time = uneven_time(10.4 * PERIOD, PERIOD / 50, seed=11, marks=[3 * PERIOD])
    signal = np.where(time < 3 * PERIOD, early, late) + 0.2e-3 * np.sin(OMEGA * time + 0.3)
    mean = measure.whole_periods_mean(time, signal, TONE, 3 * PERIOD)
    assert mean == pytest.approx(late, rel=1e-4)


def test_whole_periods_mean_bad_input():
    time = uneven_time(4 * PERIOD, PERIOD / 50, seed=12)
    signal = np.ones_like(time)
    with pytest.raises(MeasureError, match="no whole period"):
        measure.whole_periods_mean(time, signal, TONE, 3.5 * PERIOD)
    with pytest.raises(MeasureError, match="outside"):
        measure.whole_periods_mean(time, signal, TONE, -PERIOD)
    broken = signal.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.whole_periods_mean(time, broken, TONE, 0.0)


# tone

@pytest.mark.parametrize("phase", [0.5, -0.5])
def test_tone(phase):
    time = uneven_time(6 * PERIOD, PERIOD / 50, seed=5)
    signal = 0.1 + 0.3 * np.sin(OMEGA * time + phase)
    amplitude, fitted = measure.tone(time, signal, TONE, 1.3 * PERIOD, 4.1 * PERIOD)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert fitted == pytest.approx(phase, abs=1e-9)


@pytest.mark.parametrize("early, late", [(1.0, 2.0), (2.0, 1.0)])
def test_tone_window(early, late):
    time = uneven_time(10 * PERIOD, PERIOD / 50, seed=6, marks=[5 * PERIOD])
    signal = np.where(time < 5 * PERIOD, early, late) * np.sin(OMEGA * time)
    amplitude, _ = measure.tone(time, signal, TONE, 0, 5 * PERIOD)
    assert amplitude == pytest.approx(early, rel=1e-3)
    amplitude, _ = measure.tone(time, signal, TONE, 5 * PERIOD, 10 * PERIOD)
    assert amplitude == pytest.approx(late, rel=1e-3)


def test_tone_bad_input():
    time = uneven_time(6 * PERIOD, PERIOD / 50, seed=7)
    signal = np.sin(OMEGA * time)
    with pytest.raises(MeasureError, match="shorter"):
        measure.tone(time, signal, TONE, PERIOD, 1.9 * PERIOD)
    with pytest.raises(MeasureError, match="reversed"):
        measure.tone(time, signal, TONE, 4 * PERIOD, PERIOD)
    with pytest.raises(MeasureError, match="outside"):
        measure.tone(time, signal, TONE, 2 * PERIOD, 7 * PERIOD)


# settling error

ENABLE = 1e-6
AFTER = 4e-6
AMPLITUDE = 0.5


def wake(error, length=40e-6, marks=()):
    stop = ENABLE + length
    time = uneven_time(stop, PERIOD / 100, seed=8, marks=[ENABLE, ENABLE + AFTER, *marks])
    elapsed = time - ENABLE
    settled = 0.05 + AMPLITUDE * np.sin(OMEGA * time + 0.3) + 0.02 * np.sin(3 * OMEGA * time)
    return time, np.where(elapsed >= 0, settled + error(elapsed), 0.0)


def decaying(elapsed):
    return 0.05 * np.exp(-elapsed / 1e-6)


def bump(elapsed, centre, height):
    return height * AMPLITUDE * np.exp(-(((elapsed - centre) / 0.1e-6) ** 2))


def settle(time, signal, enable=ENABLE):
    return measure.settling_error(time, signal, TONE, enable, AFTER, 4)


def test_decaying_error():
    time, signal = wake(decaying)
    assert settle(time, signal) == pytest.approx(100 * 0.05 * math.exp(-4) / AMPLITUDE, rel=1e-6)


def test_growing_error_is_large():
    time, signal = wake(lambda elapsed: 0.0005 * np.exp(elapsed / 8e-6))
    assert settle(time, signal) > 8


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_settling_takes_worst(first, second):
    def error(elapsed):
        return bump(elapsed, 8e-6, first) + bump(elapsed, 14e-6, second)

    time, signal = wake(error, marks=[ENABLE + 8e-6, ENABLE + 14e-6])
    assert settle(time, signal) == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("centre, counted", [(3.5e-6, False), (4.5e-6, True)])
def test_settling_starts_after_delay(centre, counted):
    def error(elapsed):
        return decaying(elapsed) + bump(elapsed, centre, 0.5)

    time, signal = wake(error, marks=[ENABLE + centre])
    expected = 100 * 0.05 * math.exp(-(centre if counted else AFTER) / 1e-6) / AMPLITUDE
    assert settle(time, signal) == pytest.approx(expected + (50 if counted else 0), rel=1e-4)


def test_settling_bad_input():
    time, signal = wake(decaying, length=AFTER + 4.9 * PERIOD)
    with pytest.raises(MeasureError, match="shorter"):
        settle(time, signal)
    time, signal = wake(decaying, length=AFTER + 5.1 * PERIOD)
    assert settle(time, signal) < 1
    with pytest.raises(MeasureError, match="outside"):
        settle(time, signal, enable=60e-6)
    with pytest.raises(MeasureError):
        measure.settling_error(time, signal, TONE, ENABLE, AFTER, 0)


def settle_time(time, signal):
    return measure.settling_time(time, signal, TONE, ENABLE, 4, 6.0)


def wide_bump(elapsed, centre, height):
    return height * AMPLITUDE * np.exp(-(((elapsed - centre) / 1e-6) ** 2))


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time(sign):
    time, signal = wake(lambda elapsed: sign * decaying(elapsed))
    assert settle_time(time, signal) == pytest.approx(1e-6 * math.log(10 / 6), rel=2e-3)


@pytest.mark.parametrize("first, second", [(0.08, 0.12), (0.12, 0.08)])
def test_settling_time_takes_last_excursion(first, second):
    def error(elapsed):
        return decaying(elapsed) + wide_bump(elapsed, 6e-6, first) - wide_bump(elapsed, 10e-6, second)

    time, signal = wake(error)
    expected = 10e-6 + 1e-6 * math.sqrt(math.log(second / 0.06))
    assert settle_time(time, signal) == pytest.approx(expected, abs=5e-9)


def test_settling_time_ignores_small_excursion():
    time, signal = wake(lambda elapsed: decaying(elapsed) + wide_bump(elapsed, 10e-6, 0.05))
    assert settle_time(time, signal) == pytest.approx(1e-6 * math.log(10 / 6), rel=2e-3)


def test_settling_time_bad_input():
    time, signal = wake(lambda elapsed: decaying(elapsed) + bump(elapsed, 30e-6, 0.3))
    with pytest.raises(MeasureError, match="settled periods"):
        settle_time(time, signal)
    time, signal = wake(lambda elapsed: 0.0005 * np.exp(elapsed / 8e-6))
    with pytest.raises(MeasureError, match="settled periods"):
        settle_time(time, signal)
    time, signal = wake(decaying)
    broken = signal.copy()
    broken[400] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        settle_time(time, broken)
    with pytest.raises(MeasureError, match="tolerance"):
        measure.settling_time(time, signal, TONE, ENABLE, 4, 0.0)
    time, signal = wake(decaying, length=4.9 * PERIOD)
    with pytest.raises(MeasureError, match="shorter"):
        settle_time(time, signal)


# settings of each analysis

SETTINGS = "search 34 2\nac 34 2\nnoise 34 2\nwake 34 2\nuntrimmed 32 2\nfar 34 2\n"


def test_settings():
    settings = {"search": (34, 2), "ac": (34, 2), "noise": (34, 2), "wake": (34, 2),
                "untrimmed": (32, 2), "far": (34, 2)}
    assert measure.parse_settings(SETTINGS) == settings
    measure.check_settings(settings)


@pytest.mark.parametrize(
    "text, message",
    [
        (SETTINGS.replace("noise 34 2", "noise 32 2"), "noise ran at"),
        (SETTINGS.replace("wake 34 2", "wake 34 1"), "wake ran at"),
        (SETTINGS.replace("untrimmed 32 2", "untrimmed 34 2"), "untrimmed"),
        (SETTINGS.replace("far 34 2", "far 32 2"), "far ran at"),
    ],
    ids=["noise_untrimmed", "wake_trim", "untrimmed_held", "far_untrimmed"],
)
def test_settings_mixed(text, message):
    with pytest.raises(MeasureError, match=message):
        measure.check_settings(measure.parse_settings(text))


@pytest.mark.parametrize(
    "text",
    [
        "",
        SETTINGS.replace("noise 34 2\n", ""),
        SETTINGS.replace("far 34 2\n", ""),
        SETTINGS.replace("ac 34 2", "ac 34"),
        SETTINGS.replace("ac 34 2", "ac 3x 2"),
        SETTINGS.replace("ac 34 2", "ac 64 2"),
        SETTINGS.replace("ac 34 2", "ac 34.5 2"),
        SETTINGS.replace("ac 34 2", "noise 34 2"),
        SETTINGS.replace("search 34 2\nac 34 2", "ac 34 2\nsearch 34 2"),
    ],
    ids=["empty", "missing", "far_missing", "short", "garbled", "range", "fraction", "twice", "order"],
)
def test_settings_bad(text):
    with pytest.raises(MeasureError):
        measure.parse_settings(text)


# command line

def filter_run(folder):
    frequency = sweep(points_per_decade=40, offset=0)
    write_wrdata(folder / "filter_ac.txt", frequency, butterworth(frequency))
    write_wrdata(folder / "untrimmed_ac.txt", frequency, butterworth(frequency, corner=1.25e6))
    write_wrdata(folder / "far_ac.txt", frequency, butterworth(frequency, corner=0.9e6))
    (folder / "far_temperature.txt").write_text("7.000000e+01\n")
    spot = 10 ** (3 + np.arange(81) / 20)
    write_wrdata(folder / "noise.txt", spot, np.full(spot.size, 10e-9))
    time, output = wake(decaying)
    source = 0.25 * np.sin(OMEGA * time)
    current = np.where(time < ENABLE + 3e-6, 2e-3, 0.5e-3) + 0.1e-3 * np.sin(OMEGA * time)
    write_wrdata(folder / "wake.txt", time, output, source, current)
    (folder / "wake_enable.txt").write_text(f"{ENABLE:e}\n")
    (folder / "settings.txt").write_text(SETTINGS)


FIGURES = {
    "f3db_mhz": pytest.approx(1.0, rel=1e-4),
    "atten_3mhz_db": pytest.approx(10 * math.log10(730), abs=0.01),
    "f3db_untrimmed_mhz": pytest.approx(1.25, rel=1e-4),
    "noise_uvrms": pytest.approx(14.1386, rel=1e-5),
    "settle_err_pct": pytest.approx(100 * 0.05 * math.exp(-4) / AMPLITUDE, rel=1e-4),
    "settle_us": pytest.approx(math.log(10 / 6), rel=2e-3),
    "gain_db": pytest.approx(20 * math.log10(AMPLITUDE / 0.25), abs=2e-3),
    "hd3_dbc": pytest.approx(20 * math.log10(0.02 / AMPLITUDE), abs=0.01),
    "active_ma": pytest.approx(0.5, rel=1e-3),
    "f3db_held_far_mhz": pytest.approx(0.9, rel=1e-4),
    "held_far_temp_c": 70.0,
}


def test_command_reads_environment(tmp_path, command):
    filter_run(tmp_path)
    result = command("filter", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert figures(result) == FIGURES


def test_command_needs_folder(command):
    result = command("filter")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "name", ["settings.txt", "filter_ac.txt", "untrimmed_ac.txt", "noise.txt", "wake.txt",
             "wake_enable.txt", "far_ac.txt", "far_temperature.txt"]
)
def test_command_missing_file(tmp_path, command, name):
    filter_run(tmp_path)
    (tmp_path / name).unlink()
    result = command("filter", tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


def test_command_garbled_file(tmp_path, command):
    filter_run(tmp_path)
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[1] = lines[1].replace("e", "x", 1)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    result = command("filter", tmp_path)
    assert result.returncode != 0
    assert "line 2" in result.stderr
    assert result.stdout == ""


def test_command_held_code_lost(tmp_path, command):
    filter_run(tmp_path)
    (tmp_path / "settings.txt").write_text(SETTINGS.replace("wake 34 2", "wake 32 2"))
    result = command("filter", tmp_path)
    assert result.returncode != 0
    assert "wake ran at" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("temperature", ["27", "-70", "7e+01 0", "seventy"])
def test_command_far_temperature_not_an_end(tmp_path, command, temperature):
    filter_run(tmp_path)
    (tmp_path / "far_temperature.txt").write_text(temperature + "\n")
    result = command("filter", tmp_path)
    assert result.returncode != 0
    assert "far_temperature.txt" in result.stderr
    assert result.stdout == ""


def test_command_needs_low_start(tmp_path, command):
    filter_run(tmp_path)
    frequency = 10 ** (5 + np.arange(41) / 20)
    write_wrdata(tmp_path / "untrimmed_ac.txt", frequency, butterworth(frequency))
    result = command("filter", tmp_path)
    assert result.returncode != 0
    assert "sweep starts" in result.stderr


# a doubly terminated ladder on each side is an exact Butterworth response,
# and the behavioural sources give known distortion, settling, gain and current
DECK = """measure readback
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
rsp inp ap 1k
c1p ap 0 159.1549p
l1p ap bp 318.3099u
c2p bp 0 159.1549p
rlp bp 0 1k
rsn inn an 1k
c1n an 0 159.1549p
l1n an bn 318.3099u
c2n bn 0 159.1549p
rln bn 0 1k
bout wout 0 v = u(time-2u)*(0.1*sqrt(3)*(sin(2*pi*200k*time) + 0.01*sin(6*pi*200k*time + 0.7))
+ + 0.02*exp(-(time-2u)/1u))
bin win 0 v = 0.1*sin(2*pi*200k*time)
bcurrent current 0 v = 0.5m + 2m*exp(-(time-2u)/1u)*u(time-2u)
btemperature temperature 0 v = temper
.temp 27
.control
set num_threads=1
echo "search 34 2" > settings.txt
echo "ac 34 2" >> settings.txt
ac dec 50 10k 10meg
wrdata filter_ac.txt v(bp)-v(bn)
echo "noise 34 2" >> settings.txt
noise v(bp,bn) vinp dec 20 1k 10meg
setplot previous
wrdata noise.txt onoise_spectrum
noise v(bp,bn) vinp lin 4000 1k 2meg
echo $&onoise_total > total.txt
echo "wake 34 2" >> settings.txt
tran 10n 50u 0 10n
wrdata wake.txt v(wout) v(win) v(current)
let enable = 2e-6
echo $&enable > wake_enable.txt
echo "untrimmed 32 2" >> settings.txt
alter c1p = 127.3239p
alter c2p = 127.3239p
alter c1n = 127.3239p
alter c2n = 127.3239p
alter l1p = 254.6479u
alter l1n = 254.6479u
ac dec 50 10k 10meg
wrdata untrimmed_ac.txt v(bp)-v(bn)
echo "far 34 2" >> settings.txt
alter c1p = 176.8388p
alter c2p = 176.8388p
alter c1n = 176.8388p
alter c2n = 176.8388p
alter l1p = 353.6777u
alter l1n = 353.6777u
option temp=70
op
let far = v(temperature)
echo $&far > far_temperature.txt
ac dec 50 10k 10meg
wrdata far_ac.txt v(bp)-v(bn)
.endc
.end
"""


def test_ngspice_readback(tmp_path, command):
    (tmp_path / "deck.sp").write_text(DECK)
    run = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Error" not in run.stdout + run.stderr

    total = measure.read_number(tmp_path / "total.txt")
    crossing = math.log(100 * 0.02 / (0.1 * math.sqrt(3)) / 6)
    assert figures(run_measure("filter", tmp_path)) == {
        "f3db_mhz": pytest.approx(1.0, rel=1e-3),
        "atten_3mhz_db": pytest.approx(10 * math.log10(730), abs=0.05),
        "f3db_untrimmed_mhz": pytest.approx(1.25, rel=1e-3),
        "noise_uvrms": pytest.approx(total * 1e6, rel=3e-3),
        "settle_err_pct": pytest.approx(100 * 0.02 * math.exp(-4) / (0.1 * math.sqrt(3)), rel=0.02),
        "settle_us": pytest.approx(crossing, rel=0.02),
        "gain_db": pytest.approx(10 * math.log10(3), abs=0.01),
        "hd3_dbc": pytest.approx(-40.0, abs=0.05),
        "active_ma": pytest.approx(0.5, rel=1e-3),
        "f3db_held_far_mhz": pytest.approx(0.9, rel=1e-3),
        "held_far_temp_c": 70.0,
    }
