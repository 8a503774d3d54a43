import numpy as np
import pytest

from kanfilt import measure


def clock(periods, first=1e-6, duty=0.5, points=200):
    edges = first + np.concatenate([[0.0], np.cumsum(periods)])
    time, level = [0.0], [0.0]
    for start, period in zip(edges[:-1], periods):
        for t, v in ((start - 1e-10, 0.0), (start, 1.8), (start + duty * period - 1e-10, 1.8),
                     (start + duty * period, 0.0)):
            time.append(t)
            level.append(v)
    time.append(edges[-1] + 0.3e-6)
    level.append(0.0)
    return np.array(time), np.array(level), edges


def test_settling_periods():
    periods = np.array([1.2, 1.1, 1.01, 1.003, 1, 1, 1, 1, 1, 1]) * 1e-6
    time, level, edges = clock(periods)
    assert measure.startup_time(time, level, 0.5e-6) == pytest.approx(edges[3] - 0.5e-6, abs=1e-9)


@pytest.mark.parametrize("where", [1, 5])
def test_late_disturbance_counts_wherever_it_is(where):
    periods = np.ones(12) * 1e-6
    periods[where] = 1.02e-6
    time, level, edges = clock(periods)
    assert measure.startup_time(time, level, 0.0) == pytest.approx(edges[where + 1], abs=1e-9)


def test_rising_edges_not_falling():
    periods = np.ones(10) * 1e-6
    time, level, edges = clock(periods, duty=0.3)
    assert np.allclose(measure.rising_edges(time, level)[:3], edges[:3] - 0.5e-10, atol=1e-9)


def test_edges_before_enable_are_ignored():
    periods = np.array([3.0, 1, 1, 1, 1, 1, 1, 1, 1]) * 1e-6
    time, level, edges = clock(periods)
    assert measure.startup_time(time, level, 2e-6) == pytest.approx(edges[1] - 2e-6, abs=1e-9)


@pytest.mark.parametrize("case", ["flat", "few", "unsettled"])
def test_bad_clock_fails(case):
    if case == "flat":
        time, level = np.linspace(0, 1e-5, 100), np.zeros(100)
    elif case == "few":
        time, level, _ = clock(np.ones(4) * 1e-6)
    else:
        time, level, _ = clock(np.array([1, 1, 1, 1, 1, 1, 1, 1.1, 1, 1]) * 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(time, level, 0.0)


def oscillation(level3=-50.0, amplitude=0.06, disturbed=None, stop=45e-6, step=2e-9):
    # 0.9 MHz at enable, settling to 1 MHz by 4 us, with a third harmonic at level3 dBc
    time = np.arange(0, stop, step)
    frequency = np.where(time < 4e-6, 0.9e6 + 0.1e6 * time / 4e-6, 1e6)
    if disturbed is not None:
        frequency = np.where((time > disturbed) & (time < disturbed + 1e-6), 1.02e6, frequency)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * step)])
    third = amplitude * 10 ** (level3 / 20)
    swing = amplitude * np.sin(phase) + third * np.sin(3 * phase)
    clock = 0.9 + 0.9 * np.tanh(50 * np.sin(phase))
    return time, swing, clock


def write_bench(folder, time, swing, clock, enable=1e-6):
    rows = "\n".join(f" {t:.10e} {v:.10e}" for t, v in zip(time, clock))
    (folder / "replica.txt").write_text(rows + "\n")
    rows = "\n".join(f" {t:.10e} {v:.10e}" for t, v in zip(time, swing))
    (folder / "replica_swing.txt").write_text(rows + "\n")
    (folder / "replica_enable.txt").write_text(f"{enable}\n")


@pytest.mark.parametrize("level3", [-40.0, -55.0])
def test_bench_reads_its_files(tmp_path, level3):
    write_bench(tmp_path, *oscillation(level3))
    figures = measure.bench_replica(tmp_path)
    # the third harmonic in sine phase takes its own amplitude off the peak
    assert figures["amplitude_mv"] == pytest.approx(60 * (1 - 10 ** (level3 / 20)), rel=2e-3)
    assert figures["hd3_dbc"] == pytest.approx(level3, abs=0.3)
    assert figures["frequency_mhz"] == pytest.approx(1.0, abs=1e-3)
    assert 1.0 < figures["startup_us"] < 3.5


def test_peak_swing_is_half_of_peak_to_peak():
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.6 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.peak_swing(time, signal, 1e-6) == pytest.approx(0.05, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.peak_swing(time, signal, 5e-6)


def test_disturbance_inside_measured_periods_fails(tmp_path):
    write_bench(tmp_path, *oscillation(disturbed=35e-6))
    with pytest.raises(measure.MeasureError):
        measure.bench_replica(tmp_path)


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_bad_swing_file_fails(tmp_path, case):
    write_bench(tmp_path, *oscillation())
    if case == "missing":
        (tmp_path / "replica_swing.txt").unlink()
    else:
        (tmp_path / "replica_swing.txt").write_text(" 1.0 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_replica(tmp_path)


def test_garbled_clock_fails(tmp_path):
    write_bench(tmp_path, *oscillation())
    (tmp_path / "replica.txt").write_text(" 1.0 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_replica(tmp_path)
