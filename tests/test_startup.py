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


def test_bench_reads_its_files(tmp_path):
    time, level, edges = clock(np.array([1.2, 1, 1, 1, 1, 1, 1, 1, 1]) * 1e-6)
    rows = "\n".join(f" {t:.10e} {v:.10e}" for t, v in zip(time, level))
    (tmp_path / "replica.txt").write_text(rows + "\n")
    (tmp_path / "replica_enable.txt").write_text("5e-7\n")
    figures = measure.bench_replica(tmp_path)
    assert figures["startup_us"] == pytest.approx((edges[1] - 5e-7) * 1e6, abs=1e-3)
    (tmp_path / "replica.txt").write_text(" 1.0 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_replica(tmp_path)
