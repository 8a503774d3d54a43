import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from kanfilt import kit, tune
from kanfilt.measure import (MeasureError, cutoff, print_figures, read_number, read_text, read_wrdata,
                             rising_edges)

TARGET_HZ = 1e6
CLOCK_HZ = 32e6
COUNT_PERIODS = 16
SETTLE_PERIODS = 8
FIRST_WAIT = 14e-6
CODES = range(64)
TRIMS = range(4)
CONFIDENCE = 0.90

# logic lines sit at ground or at vdd, which is 1.7 V at least
LOW_MAX = 0.1
HIGH_MIN = 1.6
LINES = 8


@dataclass
class Sample:
    code: int
    trim: int
    replica_hz: float
    replica_above_hz: float
    core_hz: float
    core_above_hz: float
    rail_v: float
    rail_above_v: float
    drift_pct: float


def logic_value(levels):
    """Code and trim from the levels of code0 to code5, trim0 and trim1."""
    levels = np.asarray(levels, float)
    if levels.shape != (LINES,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"expected {LINES} finite logic levels, got {levels.tolist()}")
    bits = []
    for level in levels:
        if abs(level) <= LOW_MAX:
            bits.append(0)
        elif level >= HIGH_MIN:
            bits.append(1)
        else:
            raise MeasureError(f"logic line at {level:g} V is neither low nor high")
    code = sum(bit << index for index, bit in enumerate(bits[:6]))
    return code, bits[6] + 2 * bits[7]


def read_setting(path):
    path = Path(path)
    fields = read_text(path).split()
    try:
        value = float(fields[0]) if len(fields) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not (value.is_integer() and 0 <= value < 256):
        raise MeasureError(f"{path}: expected code + 64 trim, found {' '.join(fields)!r}")
    return int(value) % 64, int(value) // 64


def read_lines(path):
    path = Path(path)
    fields = read_text(path).split()
    try:
        levels = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}: logic levels are not numeric") from None
    try:
        return logic_value(levels)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def window_frequency(edges, first, periods):
    if first + periods >= len(edges):
        raise MeasureError(f"{len(edges)} edges hold no {periods} periods after edge {first}")
    return periods / (edges[first + periods] - edges[first])


def replica_frequencies(time, clock, enable, step):
    """Frequency over 16 periods after the first wait, before the step, and over
    16 periods after 8 more past the step; and the drift between the halves of
    the first window in percent."""
    if not enable + FIRST_WAIT < step:
        raise MeasureError(f"the step at {step:g} s comes before the first wait ends")
    edges = rising_edges(time, clock)
    before = edges[(edges > enable + FIRST_WAIT) & (edges < step)]
    if len(before) < COUNT_PERIODS + 1:
        raise MeasureError(f"{len(before)} edges between the first wait and the step, "
                           f"{COUNT_PERIODS + 1} are needed")
    frequency = window_frequency(before, 0, COUNT_PERIODS)
    half = COUNT_PERIODS // 2
    drift = 100 * (window_frequency(before, half, half) / window_frequency(before, 0, half) - 1)
    after = edges[edges > step]
    above = window_frequency(after, SETTLE_PERIODS, COUNT_PERIODS)
    return frequency, above, drift


def first_crossing(time, signal, name):
    above = np.nonzero(np.asarray(signal) >= (LOW_MAX + HIGH_MIN) / 2)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"{name} never rises inside the record")
    return float(time[above[0]])


def read_run(directory):
    """One run's replica frequencies and core cutoffs, checked against the
    setting that the deck was given."""
    directory = Path(directory)
    code, trim = read_setting(directory / "spread_setting.txt")
    if code + 1 not in CODES:
        raise MeasureError(f"code {code} has no code above it")

    time, clock, enable_line, *lines = read_wrdata(directory / "spread_replica.txt", 2 + LINES)
    enable = first_crossing(time, enable_line, "repl_en")
    step = first_crossing(time, np.abs(lines[0] - lines[0][0]), "the code step")
    start = logic_value([line[0] for line in lines])
    end = logic_value([line[-1] for line in lines])
    if start != (code, trim) or end != (code + 1, trim):
        raise MeasureError(f"replica ran from {start} to {end}, expected {(code, trim)} to {(code + 1, trim)}")
    replica, replica_above, drift = replica_frequencies(time, clock, enable, step)

    cores, rails = [], []
    for name, expected in (("spread_core", (code, trim)), ("spread_core_above", (code + 1, trim))):
        held = read_lines(directory / f"{name}_lines.txt")
        if held != expected:
            raise MeasureError(f"{name} ran at code and trim {held}, expected {expected}")
        frequency, gain = read_wrdata(directory / f"{name}.txt", 1)
        cores.append(cutoff(frequency, gain))
        rails.append(read_number(directory / f"{name}_rail.txt"))
    if not rails[1] > rails[0]:
        raise MeasureError(f"rail {rails[0]:g} V at code {code} and {rails[1]:g} V one code above, not rising")
    return Sample(code, trim, replica, replica_above, cores[0], cores[1], rails[0], rails[1], drift)


def count(frequency):
    return COUNT_PERIODS * CLOCK_HZ / frequency


def predict(sample, threshold):
    """The search's code and the cutoff there, with the count and the core's
    cutoff taken as geometric in the code around the searched setting."""
    counts = count(sample.replica_hz), count(sample.replica_above_hz)
    if not counts[1] < counts[0]:
        raise MeasureError(f"counts {counts[0]:.2f} and {counts[1]:.2f}, the replica is not faster one code above")
    if not threshold > 0:
        raise MeasureError(f"threshold {threshold} is not a count")
    # the largest code whose count exceeds the threshold, a count equal to it is fast
    place = math.log(threshold / counts[0]) / math.log(counts[1] / counts[0])
    code = min(max(sample.code + math.ceil(place) - 1, CODES[0]), CODES[-1])
    step = sample.core_above_hz / sample.core_hz
    return {"count": counts[0], "count_above": counts[1], "code": code,
            "cutoff_hz": sample.core_hz * step ** (code - sample.code),
            "exact_hz": sample.core_hz * step ** place}


def error_pct(frequency):
    return 100 * (frequency / TARGET_HZ - 1)


def own_errors(nominal, threshold):
    """The nominal part's error in percent, as its rounding to whole codes and
    the core's cutoff against 1 MHz where the replica's count meets the
    threshold exactly. Its replica and core terms are zero, since it is the
    reference of every sample's."""
    parts = split(nominal, nominal, threshold)
    exact = error_pct(parts["exact_hz"])
    return {**parts, "exact": exact, "own_rounding": parts["error"] - exact}


def split(sample, nominal, threshold):
    """The sample's predicted error against 1 MHz in percent, as the nominal's
    error, the replica's and the core's shifts from the nominal, and the
    rounding to whole codes, which takes what remains. The rail's own shift
    moves replica and core alike and cancels in the search, so both are taken
    against the nominal moved to the sample's rail along its per-code steps."""
    if (sample.code, sample.trim) != (nominal.code, nominal.trim):
        raise MeasureError(f"sample at {(sample.code, sample.trim)}, nominal at {(nominal.code, nominal.trim)}")
    predicted = predict(sample, threshold)
    expected = predict(nominal, threshold)
    replica_step = nominal.replica_above_hz / nominal.replica_hz
    core_step = nominal.core_above_hz / nominal.core_hz
    # the core's cutoff moves this many times the replica's frequency from one code to the next
    tracking = math.log(core_step) / math.log(replica_step)
    codes = (sample.rail_v - nominal.rail_v) / (nominal.rail_above_v - nominal.rail_v)
    scale = 100 * expected["cutoff_hz"] / TARGET_HZ
    terms = {"systematic": error_pct(expected["cutoff_hz"]),
             "replica": scale * ((nominal.replica_hz * replica_step ** codes / sample.replica_hz) ** tracking - 1),
             "core": scale * (sample.core_hz / (nominal.core_hz * core_step ** codes) - 1)}
    total = error_pct(predicted["cutoff_hz"])
    terms["rounding"] = total - sum(terms.values())
    return {**predicted, "error": total, **terms, "tracking": tracking, "rail_codes": codes}


TERMS = ("error", "replica", "core", "rounding")


def worst(values):
    """The value farthest from zero, the first of equal ones."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values, key=abs)


def statistics(values):
    values = np.asarray(list(values), float)
    if values.size < 2:
        raise MeasureError(f"{values.size} value(s), a sigma needs 2 or more")
    return float(np.mean(values)), float(np.std(values, ddof=1)), worst(values)


def code_room(codes):
    """The lowest and highest code that the samples' searches end on, and
    the codes left between them and the ends of the range."""
    low, high = min(codes), max(codes)
    return (f"codes after the search from {low} to {high}, {low - CODES[0]} codes above code {CODES[0]} "
            f"and {CODES[-1] - high} below code {CODES[-1]}")


def root_sum_square(sigmas):
    sigmas = np.asarray(list(sigmas), float)
    if sigmas.size == 0 or not np.all(np.isfinite(sigmas)) or np.any(sigmas < 0):
        raise MeasureError(f"sigmas {sigmas.tolist()} are not a set of spreads")
    return float(math.sqrt(np.sum(sigmas ** 2)))


def interval(sigma, count, confidence=CONFIDENCE):
    """The bounds of the true sigma from a sample sigma over count values,
    from the chi-square distribution with count - 1 degrees of freedom."""
    if count < 2 or not (math.isfinite(sigma) and sigma >= 0) or not 0 < confidence < 1:
        raise MeasureError(f"no interval for sigma {sigma} over {count} values at {confidence}")
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2.ppf(tail, freedom)))


def headline(corner, errors, samples):
    """The corner's predicted cutoff in one line, its mean error over the
    samples (the systematic term) and its sigma with the interval."""
    mean, sigma, _ = statistics(errors)
    low, high = interval(sigma, len(errors))
    return (f"{corner}: predicted cutoff mean error (systematic) {mean:+.3f} %, sigma {sigma:.3f} % "
            f"({100 * CONFIDENCE:.0f} % interval {low:.3f} to {high:.3f} %), {len(errors)} of {samples} samples")


# the simulated netlists

def read_config(path, seen=()):
    """The tables of a signoff configuration and of the files that it
    includes, whose paths are the project's."""
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path}: included twice")
    try:
        with (kit.ROOT / path).open("rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    tables = [table]
    for name in included:
        tables += read_config(name, (*seen, path))
    return tables


PARASITICS = {"c": "capacitance-only", "rc": "resistance and capacitance"}


def netlists(config):
    """The simulated netlists in words: each drawn cell's own extraction, the
    other cells' schematics."""
    tables = read_config(config)
    drawn, cells, schematic = [], [], None
    for table in tables:
        library = table.get("library", {})
        cells += library.get("cells", [])
        schematic = library.get("schematic", schematic)
        for cell in table.get("cell", []):
            if not cell.get("layout"):
                continue
            if not cell.get("extracted"):
                raise MeasureError(f"{config}: the drawn cell {cell.get('name')} names no extracted netlist")
            kind = cell.get("parasitics", "c")
            if kind not in PARASITICS:
                raise MeasureError(f"{config}: parasitics {kind!r} of {cell.get('name')} is not c or rc")
            drawn.append((cell["name"], cell["extracted"], PARASITICS[kind]))
    if not drawn:
        raise MeasureError(f"{config}: no drawn cell names its extracted netlist")
    if not schematic:
        raise MeasureError(f"{config}: no schematic path for the library's cells")
    names = [name for name, _, _ in drawn]
    others = [cell for cell in cells if cell not in names]
    text = ", ".join(f"{name} as the merged {kind} extraction {path} (each group of drawn fingers one device "
                     f"with nf=1 and m and mult equal to the finger count)" for name, path, kind in drawn)
    return f"{text}, the other cells ({', '.join(others)}) and the levels above them as the schematics {schematic}"


# the yield record

def read_settings(path):
    """Corner, searched code and trim, a row each under a header line."""
    path = Path(path)
    text = read_text(path)
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != ["corner", "code", "trim"]:
        raise MeasureError(f"{path}: the first row must be the header corner code trim")
    settings = {}
    for fields in rows[1:]:
        if len(fields) != 3 or fields[0] in settings or not all(f.isdigit() for f in fields[1:]):
            raise MeasureError(f"{path}: {' '.join(fields)!r} is not a new corner, code and trim")
        code, trim = int(fields[1]), int(fields[2])
        if code + 1 not in CODES or trim not in TRIMS:
            raise MeasureError(f"{path}: code {code} or trim {trim} out of range")
        settings[fields[0]] = (code, trim)
    if not settings:
        raise MeasureError(f"{path}: no corner")
    return settings


def run_folders(directory, corner, samples):
    """The nominal run's folder and each sample's, None where it is missing.
    The nominal and the samples are two signoff sim output folders."""
    directory = Path(directory)
    pattern = f"{corner}_searched_*"
    nominal = sorted((directory / "nominal" / "spec" / "spread").glob(pattern))
    found = {}
    for folder in (directory / "samples" / "spec" / "spread").glob(pattern):
        number = folder.name.rsplit("_sample_", 1)
        if len(number) == 2 and number[1].isdigit():
            found[int(number[1])] = folder
    nominal = nominal[0] if len(nominal) == 1 and "_sample_" not in nominal[0].name else None
    return nominal, [(number, found.get(number)) for number in range(1, samples + 1)]


HEADER = ("sample", "F_mhz", "N", "N_above", "core_mhz", "core_above_mhz", "rail_codes", "k", "f_mhz",
          "error", "replica", "core", "rounding", "drift")


def row(name, sample, parts):
    values = [sample.replica_hz / 1e6, parts["count"], parts["count_above"], sample.core_hz / 1e6,
              sample.core_above_hz / 1e6]
    text = [name] + [f"{value:.5f}" if value < 10 else f"{value:.2f}" for value in values]
    text += [f"{parts['rail_codes']:+.3f}", str(parts["code"]), f"{parts['cutoff_hz'] / 1e6:.5f}"]
    text += [f"{parts[term]:+.3f}" for term in TERMS] + [f"{sample.drift_pct:+.4f}"]
    return "  ".join(text)


def corner_report(directory, corner, setting, samples, threshold):
    """The corner's table and statistics, its headline and the count of
    failed runs."""
    lines = ["", f"corner {corner}, searched code {setting[0]} trim {setting[1]}, threshold {threshold}"]
    nominal_folder, folders = run_folders(directory, corner, samples)
    try:
        if nominal_folder is None:
            raise MeasureError("no single nominal run folder")
        nominal = read_run(nominal_folder)
        if (nominal.code, nominal.trim) != setting:
            raise MeasureError(f"nominal ran at {(nominal.code, nominal.trim)}, the table gives {setting}")
        own = own_errors(nominal, threshold)
    except MeasureError as error:
        lines += [f"nominal failed: {error}", f"{corner}: {samples} samples unjudged without the nominal"]
        return lines, f"{corner}: no figures, the nominal failed", 1 + samples
    lines += [f"nominal part: predicted cutoff {own['cutoff_hz'] / 1e6:.5f} MHz at code {own['code']}, "
              f"error {own['error']:+.3f} %, replica {own['replica']:+.3f} %, core {own['core']:+.3f} %, "
              f"rounding {own['own_rounding']:+.3f} %, core against replica at the exact threshold "
              f"{own['exact']:+.3f} %",
              f"core against replica from one code to the next: {own['tracking']:.4f}",
              "  ".join(HEADER), row("nominal", nominal, own)]
    results, numbers = [], []
    for number, folder in folders:
        try:
            if folder is None:
                raise MeasureError("no run folder")
            sample = read_run(folder)
            parts = split(sample, nominal, threshold)
        except MeasureError as error:
            lines.append(f"sample {number} failed: {error}")
            continue
        results.append(parts)
        numbers.append(number)
        lines.append(row(str(number), sample, parts))
    failures = len(folders) - len(results)
    lines.append(f"{corner}: {len(results)} of {len(folders)} samples measured, {failures} failed")
    if len(results) < 2:
        return lines, f"{corner}: no figures, {len(results)} sample(s) measured", failures
    lines.append("statistic  " + "  ".join(TERMS) + "  f_mhz")
    columns = [[parts[term] for parts in results] for term in TERMS]
    columns.append([parts["cutoff_hz"] / TARGET_HZ - 1 for parts in results])
    stats = [statistics(column) for column in columns]
    lines.append("mean       " + "  ".join(f"{stat[0]:+.3f}" for stat in stats[:-1])
                 + f"  {1 + stats[-1][0]:.5f}")
    lines.append("sigma      " + "  ".join(f"{stat[1]:.3f}" for stat in stats[:-1])
                 + f"  {stats[-1][1]:.5f}")
    # the worst value and, in brackets, its sample
    lines.append("worst      " + "  ".join(
        f"{stat[2]:+.3f} ({numbers[column.index(stat[2])]})" for stat, column in zip(stats[:-1], columns))
        + f"  {1 + stats[-1][2]:.5f} ({numbers[columns[-1].index(stats[-1][2])]})")
    error = stats[0]
    combined = root_sum_square(stat[1] for term, stat in zip(TERMS, stats) if term != "error")
    bounds = [interval(sigma, len(results)) for sigma in (combined, error[1])]
    lines += [f"systematic, the mean error of the parts: {error[0]:+.3f} %",
              f"root-sum-square of the replica, core and rounding sigmas: {combined:.3f} % "
              f"({100 * CONFIDENCE:.0f} % interval {bounds[0][0]:.3f} to {bounds[0][1]:.3f} %)",
              f"sigma of the predicted cutoff: {error[1]:.3f} % "
              f"({100 * CONFIDENCE:.0f} % interval {bounds[1][0]:.3f} to {bounds[1][1]:.3f} %)",
              code_room([parts["code"] for parts in results])]
    return lines, headline(corner, columns[0], samples), failures


def report(directory, settings, samples, threshold, failures=(), config="tb/yield.toml"):
    """The record's lines and the count of failures, a configuration whose
    netlists cannot be named among them."""
    failed = len(failures)
    try:
        simulated = f"netlists of {config}: {netlists(config)}"
    except MeasureError as error:
        simulated = f"netlists failed: {error}"
        failed += 1
    lines = [f"generated by make yield from tb/spread.sp, signoff sim of the replica's frequency at each corner's "
             f"searched code and one above and of the core's cutoff at both, nominal and {samples} samples a corner",
             simulated,
             "terms in percent of 1 MHz, error = the nominal part's error + replica + core + rounding, replica and "
             "core against the nominal moved by the sample's rail shift (rail_codes, in codes), which moves both "
             "alike, rounding what remains, mostly the change of the rounding to whole codes from the nominal "
             "part's, drift the first window's second half against its first in percent",
             "sigma over the samples (n - 1), worst the farthest from zero, f_mhz the predicted cutoff "
             "(its sigma in MHz), intervals of a sigma from the chi-square distribution with n - 1 degrees of "
             "freedom",
             "the headline of each corner, the mean and sigma of the predicted cutoff's error over the samples"]
    body = [f"run failed: {line}" for line in failures]
    for corner, setting in settings.items():
        text, line, count = corner_report(Path(directory) / corner, corner, setting, samples, threshold)
        lines.append(line)
        body += text
        failed += count
    return lines + body, failed


def measure(directory):
    sample = read_run(directory)
    parts = predict(sample, tune.threshold())
    return {"replica_mhz": sample.replica_hz / 1e6, "replica_above_mhz": sample.replica_above_hz / 1e6,
            "count": parts["count"], "count_above": parts["count_above"],
            "core_mhz": sample.core_hz / 1e6, "core_above_mhz": sample.core_above_hz / 1e6,
            "rail_v": sample.rail_v, "rail_above_v": sample.rail_above_v,
            "code": parts["code"], "cutoff_mhz": parts["cutoff_hz"] / 1e6, "drift_pct": sample.drift_pct}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kanfilt.spread")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("measure", help="one run's figures")
    one.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    record = commands.add_parser("report", help="the split of every sample at every corner")
    record.add_argument("runs", help="folder with one signoff sim output folder for each corner")
    record.add_argument("--settings", required=True)
    record.add_argument("--samples", type=int, required=True)
    record.add_argument("--out", required=True)
    record.add_argument("--config", default="tb/yield.toml", help="the signoff configuration that was simulated")
    options = parser.parse_args(arguments)

    if options.command == "measure":
        return print_figures(parser, "spread", measure, options.dir, (MeasureError, tune.TuneError))

    if options.samples < 2:
        parser.exit(2, "spread: a sigma needs 2 samples or more\n")
    try:
        settings = read_settings(options.settings)
        threshold = tune.threshold()
    except (MeasureError, tune.TuneError) as error:
        parser.exit(1, f"spread: {error}\n")
    # signoff sim's own failures, which the yield target lists here
    listed = Path(options.runs) / "failures.txt"
    failures = listed.read_text().splitlines() if listed.exists() else []
    lines, failed = report(options.runs, settings, options.samples, threshold, failures, options.config)
    Path(options.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        print(f"spread: {failed} failure(s), runs or the netlists", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
