import math

import numpy as np
import pytest

from kanfilt import spread, tune
from kanfilt.measure import MeasureError

VDD = 1.7
ENABLE = 1e-6
STEP = 35e-6
STOP = 64e-6
THRESHOLD = 518


def count_hz(count):
    return 16 * 32e6 / count


def sample(code=56, trim=3, replica=count_hz(530), replica_step=1.02, core=0.97e6, core_step=1.02,
           rail=1.3, rail_step=0.007, drift=0.0):
    return spread.Sample(code, trim, replica, replica * replica_step, core, core * core_step,
                         rail, rail + rail_step, drift)


def clock_edges(frequency, above, duty=lambda index: 0.5):
    # rising edges at whole periods of the phase, falling edges after the duty's share of each
    edges = []
    time, index = 0.3e-6, 0
    while time < STOP - 0.5e-6:
        rate = frequency if time < STEP else above
        edges.append((time, "rise"))
        edges.append((time + duty(index) / rate, "fall"))
        time += 1 / rate
        index += 1
    return edges


def clock_wave(edges):
    points = [(0.0, 0.0)]
    for time, kind in edges:
        low, high = (0.0, VDD) if kind == "rise" else (VDD, 0.0)
        points += [(time - 0.5e-9, low), (time + 0.5e-9, high)]
    points.append((STOP, points[-1][1]))
    return np.array(points)


def levels(code, trim):
    bits = [(code >> index) & 1 for index in range(6)] + [trim & 1, trim >> 1]
    return [VDD * bit for bit in bits]


def write_wrdata(path, scale, vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


def butterworth(frequency, corner):
    s = 1j * frequency / corner
    return 1.7 / ((s + 1) * (s * s + s + 1))


def write_run(folder, code=56, trim=3, replica=0.98e6, replica_above=1.0e6, core=0.99e6, core_above=1.01e6,
              rail=1.30, rail_above=1.307, duty=lambda index: 0.5):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spread_setting.txt").write_text(f"{code + 64 * trim}\n")
    wave = clock_wave(clock_edges(replica, replica_above, duty))
    time = np.unique(np.concatenate((wave[:, 0], [ENABLE - 0.5e-9, ENABLE + 0.5e-9, STEP - 0.5e-9, STEP + 0.5e-9])))
    clock = np.interp(time, wave[:, 0], wave[:, 1])
    enable = np.where(time < ENABLE, 0.0, VDD)
    before, after = levels(code, trim), levels(code + 1, trim)
    lines = [np.where(time < STEP, low, high) for low, high in zip(before, after)]
    write_wrdata(folder / "spread_replica.txt", time, [clock, enable, *lines])
    frequency = np.logspace(4, math.log10(3e6), 251)
    for name, setting, corner, level in (("spread_core", (code, trim), core, rail),
                                         ("spread_core_above", (code + 1, trim), core_above, rail_above)):
        (folder / f"{name}_lines.txt").write_text(" ".join(f"{value:g}" for value in levels(*setting)) + "\n")
        (folder / f"{name}_rail.txt").write_text(f"{level}\n")
        response = butterworth(frequency, corner)
        np.savetxt(folder / f"{name}.txt",
                   np.column_stack((frequency, response.real, response.imag)))
    return folder


# logic levels

def test_logic_value_reads_code_and_trim():
    assert spread.logic_value(levels(56, 3)) == (56, 3)
    assert spread.logic_value(levels(18, 0)) == (18, 0)
    assert spread.logic_value(levels(1, 2)) == (1, 2)


def test_logic_value_refuses_a_middle_level_and_a_short_list():
    garbled = levels(56, 3)
    garbled[2] = 0.9
    with pytest.raises(MeasureError, match="neither"):
        spread.logic_value(garbled)
    with pytest.raises(MeasureError):
        spread.logic_value(levels(56, 3)[:7])


# replica windows

def test_replica_frequencies_before_and_after_the_step():
    wave = clock_wave(clock_edges(0.98e6, 1.0e6))
    frequency, above, drift = spread.replica_frequencies(wave[:, 0], wave[:, 1], ENABLE, STEP)
    assert frequency == pytest.approx(0.98e6, rel=1e-6)
    assert above == pytest.approx(1.0e6, rel=1e-6)
    assert drift == pytest.approx(0.0, abs=1e-4)


def test_replica_frequencies_use_rising_edges():
    # the high time grows by 1 % of a period each period, so falling edges read about 1 % slow
    wave = clock_wave(clock_edges(0.98e6, 1.0e6, duty=lambda index: 0.2 + 0.01 * (index % 50)))
    frequency, above, _ = spread.replica_frequencies(wave[:, 0], wave[:, 1], ENABLE, STEP)
    assert frequency == pytest.approx(0.98e6, rel=1e-6)
    assert above == pytest.approx(1.0e6, rel=1e-6)


def test_replica_drift_sees_a_slow_start():
    # the second half of the first window runs 0.2 % faster than the first
    edges = []
    time = 15.05e-6
    for index in range(48):
        edges.append((time, "rise"))
        edges.append((time + 0.4e-6, "fall"))
        time += 1e-6 if index < 8 else 1e-6 / 1.002
    wave = clock_wave(edges)
    _, _, drift = spread.replica_frequencies(wave[:, 0], wave[:, 1], ENABLE, STEP)
    assert drift == pytest.approx(0.2, rel=1e-3)


def test_replica_frequencies_need_the_whole_windows():
    wave = clock_wave(clock_edges(0.98e6, 1.0e6))
    with pytest.raises(MeasureError, match="edges"):
        spread.replica_frequencies(wave[:, 0], wave[:, 1], ENABLE, 20e-6)
    late = wave[wave[:, 0] < 50e-6]
    with pytest.raises(MeasureError, match="edges"):
        spread.replica_frequencies(late[:, 0], late[:, 1], ENABLE, STEP)


# the search's code and cutoff

def test_predict_slow_replica_keeps_a_code_above():
    # 530 counts falling 2 % a code exceed 518 one code up (519.4) and not two (509.0)
    parts = spread.predict(sample(replica=count_hz(530), replica_step=1 / 0.98), THRESHOLD)
    assert parts["count"] == pytest.approx(530)
    assert parts["count_above"] == pytest.approx(530 * 0.98)
    assert parts["code"] == 57
    assert parts["cutoff_hz"] == pytest.approx(0.97e6 * 1.02)


def test_predict_fast_replica_gives_a_low_cutoff():
    # 505 counts reach 515.3 one code down and 525.8 two codes down
    parts = spread.predict(sample(replica=count_hz(505), replica_step=1 / 0.98), THRESHOLD)
    assert parts["code"] == 54
    assert parts["cutoff_hz"] == pytest.approx(0.97e6 / 1.02 ** 2)


def test_predict_a_count_equal_to_the_threshold_is_fast():
    parts = spread.predict(sample(replica=count_hz(518), replica_step=1 / 0.98), THRESHOLD)
    assert parts["code"] == 55


def test_predict_clamps_to_the_code_range():
    assert spread.predict(sample(replica=count_hz(4000)), THRESHOLD)["code"] == 63
    assert spread.predict(sample(code=3, replica=count_hz(100)), THRESHOLD)["code"] == 0


def test_predict_refuses_a_replica_that_slows_one_code_up():
    with pytest.raises(MeasureError, match="not faster"):
        spread.predict(sample(replica_step=0.99), THRESHOLD)


# the split

def test_split_of_the_nominal_is_its_systematic_error():
    nominal = sample(replica=count_hz(525), replica_step=1 / 0.98, core_step=1 / 0.98)
    parts = spread.split(nominal, nominal, THRESHOLD)
    assert parts["code"] == 56
    assert parts["systematic"] == pytest.approx(-3.0)
    assert parts["error"] == pytest.approx(-3.0)
    for term in ("replica", "core", "rounding"):
        assert parts[term] == pytest.approx(0.0, abs=1e-9)


def test_split_fast_replica_is_a_negative_term():
    nominal = sample(replica=count_hz(525), replica_step=1 / 0.98, core_step=1 / 0.98)
    fast = sample(replica=count_hz(525) * 1.01, replica_step=1 / 0.98, core_step=1 / 0.98)
    parts = spread.split(fast, nominal, THRESHOLD)
    assert parts["replica"] == pytest.approx(97 * (1 / 1.01 - 1))
    assert parts["core"] == pytest.approx(0.0, abs=1e-9)
    assert parts["error"] == pytest.approx(parts["systematic"] + parts["replica"] + parts["core"]
                                           + parts["rounding"])


def test_split_fast_core_is_a_positive_term():
    nominal = sample(replica=count_hz(525), replica_step=1 / 0.98, core_step=1 / 0.98)
    fast = sample(replica=count_hz(525), replica_step=1 / 0.98, core=0.97e6 * 1.005, core_step=1 / 0.98)
    parts = spread.split(fast, nominal, THRESHOLD)
    assert parts["core"] == pytest.approx(97 * 0.005)
    assert parts["replica"] == pytest.approx(0.0, abs=1e-9)
    assert parts["rounding"] == pytest.approx(0.0, abs=1e-9)
    assert parts["error"] == pytest.approx(-3.0 + 0.485)


def test_split_rail_moves_replica_and_core_alike():
    # the rail one code high moves both one code, and the search lands one code lower on the same cutoff
    nominal = sample(replica=count_hz(525), replica_step=1 / 0.98, core_step=1 / 0.98)
    raised = sample(replica=count_hz(525) / 0.98, replica_step=1 / 0.98, core=0.97e6 / 0.98,
                    core_step=1 / 0.98, rail=1.307)
    parts = spread.split(raised, nominal, THRESHOLD)
    assert parts["rail_codes"] == pytest.approx(1.0)
    assert parts["code"] == 55
    for term in ("replica", "core", "rounding"):
        assert parts[term] == pytest.approx(0.0, abs=1e-9)


def test_split_refuses_another_setting():
    with pytest.raises(MeasureError):
        spread.split(sample(code=55), sample(), THRESHOLD)


# statistics

def test_worst_picks_the_farthest_from_zero_in_either_order():
    assert spread.worst([1.0, -2.0]) == -2.0
    assert spread.worst([-2.0, 1.0]) == -2.0
    assert spread.worst([2.0, -1.0]) == 2.0
    assert spread.worst([-1.0, 2.0]) == 2.0


def test_worst_and_statistics_refuse_empty_or_garbled_values():
    with pytest.raises(MeasureError):
        spread.worst([])
    with pytest.raises(MeasureError):
        spread.worst([1.0, math.nan])
    with pytest.raises(MeasureError):
        spread.statistics([1.0])


def test_statistics_mean_sigma_worst():
    mean, sigma, worst = spread.statistics([1.0, 3.0, -2.0])
    assert mean == pytest.approx(2 / 3)
    assert sigma == pytest.approx(math.sqrt(((1 / 3) ** 2 + (7 / 3) ** 2 + (8 / 3) ** 2) / 2))
    assert worst == 3.0


# run folders

def test_read_run_of_a_written_run(tmp_path):
    run = spread.read_run(write_run(tmp_path / "run"))
    assert (run.code, run.trim) == (56, 3)
    assert run.replica_hz == pytest.approx(0.98e6, rel=1e-6)
    assert run.replica_above_hz == pytest.approx(1.0e6, rel=1e-6)
    assert run.core_hz == pytest.approx(0.99e6, rel=1e-4)
    assert run.core_above_hz == pytest.approx(1.01e6, rel=1e-4)
    assert (run.rail_v, run.rail_above_v) == (1.30, 1.307)


def test_read_run_refuses_a_missing_file(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "spread_core_above.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        spread.read_run(folder)


def test_read_run_refuses_garbled_files(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "spread_core_rail.txt").write_text("rail\n")
    with pytest.raises(MeasureError):
        spread.read_run(folder)
    folder = write_run(tmp_path / "other")
    (folder / "spread_setting.txt").write_text("56.5\n")
    with pytest.raises(MeasureError):
        spread.read_run(folder)


def test_read_run_refuses_a_core_at_another_code(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "spread_core_lines.txt").write_text(" ".join(f"{value:g}" for value in levels(57, 3)) + "\n")
    with pytest.raises(MeasureError, match="expected"):
        spread.read_run(folder)


def test_read_settings(tmp_path):
    table = tmp_path / "settings.txt"
    table.write_text("# searched\ncorner code trim\nss_cold 56 3\nff_hot 18 0\n")
    assert spread.read_settings(table) == {"ss_cold": (56, 3), "ff_hot": (18, 0)}
    for text in ("ss_cold 56 3\n", "corner code trim\nss_cold 63 3\n", "corner code trim\nss_cold 56\n",
                 "corner code trim\nss_cold 56 3\nss_cold 50 3\n", "corner code trim\n"):
        table.write_text(text)
        with pytest.raises(MeasureError):
            spread.read_settings(table)
    with pytest.raises(MeasureError):
        spread.read_settings(tmp_path / "none.txt")


def write_corner(base, corner, samples, missing=()):
    # the nominal part counts just under the logic's threshold and the samples run 1 to 3 % faster
    folder = f"{corner}_searched_code_56.0_searched_trim_3.0"
    nominal = count_hz(tune.threshold() - 1.6)
    write_run(base / corner / "nominal" / "spec" / "spread" / folder, replica=nominal, replica_above=nominal / 0.98)
    for number in range(1, samples + 1):
        if number not in missing:
            replica = nominal * (1 + 0.01 * number)
            write_run(base / corner / "samples" / "spec" / "spread" / f"{folder}_sample_{number}",
                      replica=replica, replica_above=replica * 1.0 / 0.98)


def report(tmp_path, row, samples):
    settings = tmp_path / "settings.txt"
    settings.write_text(f"corner code trim\n{row}\n")
    out = tmp_path / "yield.txt"
    status = spread.main(["report", str(tmp_path), "--settings", str(settings), "--samples", str(samples),
                          "--out", str(out)])
    return status, out.read_text()


def test_report_records_every_sample(tmp_path):
    write_corner(tmp_path, "ss_cold", 2)
    status, text = report(tmp_path, "ss_cold 56 3", 2)
    assert status == 0
    assert text.startswith("generated by make yield")
    assert "ss_cold: 2 of 2 samples measured, 0 failed" in text
    assert "sigma" in text and "worst" in text


def test_report_fails_on_a_missing_sample(tmp_path):
    write_corner(tmp_path, "ss_cold", 3, missing=(2,))
    status, text = report(tmp_path, "ss_cold 56 3", 3)
    assert status == 1
    assert "sample 2 failed: no run folder" in text


def test_report_fails_without_the_nominal_or_on_a_listed_run_failure(tmp_path):
    status, text = report(tmp_path, "ff_hot 18 0", 2)
    assert status == 1
    assert "nominal failed" in text
    write_corner(tmp_path, "ss_cold", 2)
    (tmp_path / "failures.txt").write_text("signoff sim of the samples at ss_cold exited with 1\n")
    status, text = report(tmp_path, "ss_cold 56 3", 2)
    assert status == 1
    assert "run failed: signoff sim of the samples at ss_cold exited with 1" in text



def test_report_gives_the_systematic_mean_and_the_headline(tmp_path):
    write_corner(tmp_path, "ss_cold", 3)
    status, text = report(tmp_path, "ss_cold 56 3", 3)
    assert status == 0
    lines = text.splitlines()
    errors = [float(line.split()[9]) for line in lines if line.split()[:1] in (["1"], ["2"], ["3"])]
    assert len(errors) == 3 and max(errors) - min(errors) > 1.0
    mean = sum(errors) / 3
    systematic = next(line for line in lines if line.startswith("systematic, the mean error of the parts: "))
    assert float(systematic.split()[-2]) == pytest.approx(mean, abs=2e-3)
    nominal = next(line for line in lines if line.startswith("nominal part: "))
    assert f"error {mean:+.3f} %" not in nominal
    headlines = [line for line in lines if line.startswith("ss_cold: predicted cutoff")]
    assert len(headlines) == 1 and lines.index(headlines[0]) < lines.index(nominal)
    assert f"mean error (systematic) {systematic.split()[-2]} %" in headlines[0]
    assert headlines[0].endswith("3 of 3 samples")
    assert "netlists of tb/yield.toml: kf_core as the merged capacitance-only extraction" in text


def test_report_headline_names_a_corner_without_figures(tmp_path):
    write_corner(tmp_path, "ss_cold", 2, missing=(2,))
    status, text = report(tmp_path, "ss_cold 56 3", 2)
    assert status == 1
    assert "ss_cold: no figures, 1 sample(s) measured" in text
    status, text = report(tmp_path, "ff_hot 18 0", 2)
    assert status == 1
    assert "ff_hot: no figures, the nominal failed" in text


def test_report_fails_on_a_configuration_without_the_extracted_netlist(tmp_path):
    write_corner(tmp_path, "ss_cold", 2)
    config = tmp_path / "schematic.toml"
    config.write_text('[library]\ncells = ["kf_core"]\nschematic = "cir/{cell}.spice"\n')
    settings = tmp_path / "settings.txt"
    settings.write_text("corner code trim\nss_cold 56 3\n")
    out = tmp_path / "yield.txt"
    status = spread.main(["report", str(tmp_path), "--settings", str(settings), "--samples", "2",
                          "--out", str(out), "--config", str(config)])
    assert status == 1
    text = out.read_text()
    assert "netlists failed: " in text and "names its extracted netlist" in text
    assert "ss_cold: 2 of 2 samples measured, 0 failed" in text


# nominal part, spreads and intervals

def test_own_errors_of_the_nominal():
    # the count meets 518 half a code above 56, where the cutoff is 0.97 MHz * sqrt(1.02)
    nominal = sample(replica=count_hz(518 / 0.98 ** 0.5), replica_step=1 / 0.98, core_step=1.02)
    own = spread.own_errors(nominal, THRESHOLD)
    assert own["code"] == 56
    assert own["error"] == pytest.approx(-3.0)
    assert own["exact"] == pytest.approx(97 * math.sqrt(1.02) - 100)
    assert own["exact"] == pytest.approx(-2.034, abs=1e-3)
    assert own["own_rounding"] == pytest.approx(-0.966, abs=1e-3)
    assert own["replica"] == pytest.approx(0.0, abs=1e-9)
    assert own["core"] == pytest.approx(0.0, abs=1e-9)


def test_statistics_worst_in_either_order():
    assert spread.statistics([1.0, -3.0])[2] == -3.0
    assert spread.statistics([-3.0, 1.0])[2] == -3.0
    assert spread.statistics([3.0, -1.0])[2] == 3.0
    assert spread.statistics([-1.0, 3.0])[2] == 3.0


def test_root_sum_square():
    assert spread.root_sum_square([0.6, 0.8]) == pytest.approx(1.0)
    assert spread.root_sum_square([1.0, 2.0, 2.0]) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        spread.root_sum_square([])
    with pytest.raises(MeasureError):
        spread.root_sum_square([1.0, math.nan])


def test_interval_of_a_sigma_over_60_samples():
    # chi-square with 59 degrees of freedom is 77.931 at 0.95 and 42.339 at 0.05
    low, high = spread.interval(1.0, 60)
    assert low == pytest.approx(0.870, abs=5e-4)
    assert high == pytest.approx(1.180, abs=5e-4)
    low, high = spread.interval(2.0, 60)
    assert (low, high) == pytest.approx((1.740, 2.361), abs=1e-3)


def test_interval_of_a_sigma_over_3_samples():
    # with 2 degrees of freedom the chi-square quantile is -2 ln(1 - p)
    low, high = spread.interval(1.0, 3)
    assert low == pytest.approx(math.sqrt(2 / (-2 * math.log(0.05))))
    assert high == pytest.approx(math.sqrt(2 / (-2 * math.log(0.95))))
    with pytest.raises(MeasureError):
        spread.interval(1.0, 1)
    with pytest.raises(MeasureError):
        spread.interval(-1.0, 60)


def test_headline():
    # mean 2/3, sigma sqrt(19/3) = 2.517, interval 2.517 * 0.5778 to 2.517 * 4.4154
    line = spread.headline("tt", [1.0, 3.0, -2.0], 3)
    assert line == ("tt: predicted cutoff mean error (systematic) +0.667 %, sigma 2.517 % "
                    "(90 % interval 1.454 to 11.112 %), 3 of 3 samples")
    with pytest.raises(MeasureError):
        spread.headline("tt", [1.0], 3)


# simulated netlists

def test_netlists_of_a_configuration_in_the_cases():
    text = spread.netlists("tests/cases/yield_config.toml")
    assert text.startswith("kf_core as the merged capacitance-only extraction "
                           "build/layout/kf_core.extracted.spice (each group of drawn fingers one device "
                           "with nf=1 and m and mult equal to the finger count)")
    assert "the other cells (kf_gm, kf_trim) and the levels above them as the schematics cir/{cell}.spice" in text


def test_netlists_of_the_yield_configuration():
    assert "build/layout/kf_core.extracted.spice" in spread.netlists("tb/yield.toml")


def test_netlists_refuse_a_configuration_without_an_extraction(tmp_path):
    library = '[library]\ncells = ["kf_gm", "kf_core"]\nschematic = "cir/{cell}.spice"\n'
    cases = {"schematic.toml": library,
             "unnamed.toml": library + '[[cell]]\nname = "kf_core"\nlayout = "build/layout/kf_core.gds"\n',
             "unknown.toml": library + '[[cell]]\nname = "kf_core"\nlayout = "a.gds"\nextracted = "a.spice"\n'
                                       'parasitics = "r"\n',
             "lost.toml": 'include = ["tests/cases/none.toml"]\n' + library,
             "garbled.toml": library + "[[cell]\n"}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasureError):
            spread.netlists(tmp_path / name)
    with pytest.raises(MeasureError, match="cannot read"):
        spread.netlists(tmp_path / "none.toml")


def test_netlists_name_a_resistance_extraction(tmp_path):
    (tmp_path / "rc.toml").write_text('[library]\ncells = ["kf_gm", "kf_core"]\nschematic = "cir/{cell}.spice"\n'
                                      '[[cell]]\nname = "kf_core"\nlayout = "a.gds"\nextracted = "a.spice"\n'
                                      'parasitics = "rc"\n')
    assert spread.netlists(tmp_path / "rc.toml").startswith(
        "kf_core as the merged resistance and capacitance extraction a.spice")


@pytest.mark.parametrize("codes", [[12, 50, 30], [50, 12, 30]])
def test_code_room_names_both_ends(codes):
    assert spread.code_room(codes) == "codes after the search from 12 to 50, 12 codes above code 0 and 13 below code 63"
