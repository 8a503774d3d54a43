import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kanfilt.measure import MeasureError, cutoff, print_figures, read_number, read_text, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tb/retune.toml"
BENCH = "retune"

# each corner's own temperature, then 20 degrees away, then the far end of the range
PLAN = {
    "tt": ("tt_47", "tt_70"),
    "ss_cold": ("ss_cold_20", "ss_cold_70"),
    "ff_hot": ("ff_hot_50", "ff_hot_0"),
}
TEMPERATURES = {"tt": 27, "tt_47": 47, "tt_70": 70, "ss_cold": 0, "ss_cold_20": 20, "ss_cold_70": 70,
                "ff_hot": 70, "ff_hot_50": 50, "ff_hot_0": 0}
AIM_PCT = 2.0

WINDOW = re.compile(r"^(search|retune) step (\d+) trim (\d) code (\d+) count (\d+) at ([0-9.]+) us$")
ENDED = re.compile(r"^(search|retune) ended at ([0-9.]+) us with code (\d+) trim (\d) done ([01]) err ([01])$")
SETTING = re.compile(r"^(held|ended|after) (\d+|none) (\d+|none)$")


@dataclass
class Part:
    kind: str
    temperature: float
    held: tuple | None
    held_hz: float | None
    windows: list = field(default_factory=list)
    ended_us: float = 0.0
    code: int = 0
    trim: int = 0
    done: bool = False
    err: bool = False
    after_hz: float | None = None


def read_settings(path):
    """held, ended and after lines of the deck, each a code and trim or none."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = SETTING.match(line.strip())
        if not match or match.group(1) in found:
            raise MeasureError(f"{path}: line {number} is not a new held, ended or after setting: {line!r}")
        name, code, trim = match.groups()
        if (code == "none") != (trim == "none"):
            raise MeasureError(f"{path}: line {number} holds half a setting: {line!r}")
        found[name] = None if code == "none" else (int(code), int(trim))
    if list(found) != ["held", "ended", "after"]:
        raise MeasureError(f"{path}: settings {list(found)}, expected held, ended and after")
    for name, setting in found.items():
        if setting is not None and not (0 <= setting[0] <= 63 and 0 <= setting[1] <= 3):
            raise MeasureError(f"{path}: {name} holds no code and trim: {setting}")
    if found["ended"] is None:
        raise MeasureError(f"{path}: no setting read back after the logic ended")
    return found


def read_log(path):
    """Kind, windows and end of the logic from the run's log."""
    windows = []
    ends = []
    for line in read_text(path).splitlines():
        line = line.strip()
        window = WINDOW.match(line)
        if window:
            kind, step, trim, code, count, time = window.groups()
            if int(step) != len(windows):
                raise MeasureError(f"{path}: window {step} follows {len(windows)} windows")
            windows.append((kind, int(trim), int(code), int(count), float(time)))
        ended = ENDED.match(line)
        if ended:
            kind, time, code, trim, done, err = ended.groups()
            ends.append((kind, float(time), int(code), int(trim), done == "1", err == "1"))
    if len(ends) != 1:
        raise MeasureError(f"{path}: {len(ends)} end lines of the logic, expected 1")
    kind = ends[0][0]
    if any(window[0] != kind for window in windows):
        raise MeasureError(f"{path}: windows of another kind than the {kind}")
    if ends[0][4] == ends[0][5]:
        raise MeasureError(f"{path}: the {kind} ended with done and err both {int(ends[0][4])}")
    return kind, windows, ends[0][1:]


def measure(directory):
    directory = Path(directory)
    settings = read_settings(directory / "retune_settings.txt")
    kind, windows, (ended_us, code, trim, done, err) = read_log(directory / "run.log")
    finished, failed, _ = _end(directory / "retune_end.txt")
    if (bool(finished), bool(failed)) != (done, err):
        raise MeasureError(f"the logic ended with done {int(done)} err {int(err)}, the circuit read "
                           f"done {int(finished)} err {int(failed)}")
    if settings["ended"] != (code, trim):
        raise MeasureError(f"the logic ended on {(code, trim)}, the circuit read {settings['ended']}")
    if (kind == "retune") != (settings["held"] is not None):
        raise MeasureError(f"a {kind} with held setting {settings['held']}")
    if done != (settings["after"] is not None) or (done and settings["after"] != (code, trim)):
        raise MeasureError(f"after the {kind} the response ran at {settings['after']}, the logic ended on "
                           f"{(code, trim)} with done {int(done)}")
    if kind == "retune" and any(window[1] != settings["held"][1] for window in windows):
        raise MeasureError("the retune counted at another trim than the held one")
    part = Part(kind, read_number(directory / "retune_temperature.txt"), settings["held"], None, windows,
                ended_us, code, trim, done, err)
    if part.held is not None:
        part.held_hz = cutoff(*read_wrdata(directory / "held_ac.txt", 1))
    if done:
        part.after_hz = cutoff(*read_wrdata(directory / "after_ac.txt", 1))
    return part


def _end(path):
    fields = read_text(path).split()
    if len(fields) != 3:
        raise MeasureError(f"{path}: expected done, err and time, found {len(fields)} fields")
    try:
        finished, failed, stopped = (float(value) for value in fields)
    except ValueError:
        raise MeasureError(f"{path}: not numeric: {fields}") from None
    if finished not in (0, 1) or failed not in (0, 1):
        raise MeasureError(f"{path}: done and err are not logic values: {fields}")
    return finished, failed, stopped


def figures(part):
    values = {"temperature_c": part.temperature, "code": part.code, "trim": part.trim,
              "windows": len(part.windows), "time_us": part.ended_us, "done": int(part.done),
              "err": int(part.err)}
    if part.held_hz is not None:
        values["held_mhz"] = part.held_hz / 1e6
    if part.after_hz is not None:
        values["after_mhz"] = part.after_hz / 1e6
    return values


def error_pct(frequency):
    return (frequency / 1e6 - 1) * 100


def simulate(corner, retune, held, out):
    """One search or retune in its own signoff sim, the run folder's part read back."""
    out = Path(out)
    arguments = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0",
                 "--at", f"retune={retune}", "--at", f"held_code={held[0]}", "--at", f"held_trim={held[1]}",
                 "--out", str(out)]
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.with_suffix(".log"), "w") as log:
        subprocess.run(arguments, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)
    folders = sorted((out / "spec" / BENCH).glob(f"{corner}_*"))
    if len(folders) != 1:
        raise MeasureError(f"{out}: {len(folders)} run folders of {corner}, expected 1")
    part = measure(folders[0])
    if abs(part.temperature - TEMPERATURES[corner]) > 1e-6:
        raise MeasureError(f"{folders[0]}: ran at {part.temperature:g} C, {corner} is at {TEMPERATURES[corner]} C")
    return part


def corner_record(corner, build):
    """Search at the corner, retune 20 degrees away, retune or search at the far end."""
    lines = []
    near, far = PLAN[corner]
    build = Path(build) / corner
    try:
        search = simulate(corner, 0, (0, 0), build / "search")
        lines.append(describe(corner, "search", search))
        if not search.done:
            raise MeasureError(f"the search at {corner} ended with err")
        held = (search.code, search.trim)
        for name in (near, far):
            part = simulate(name, 1, held, build / f"{name}_retune")
            lines.append(describe(name, "retune", part))
            if part.err:
                part = simulate(name, 0, (0, 0), build / f"{name}_search")
                lines.append(describe(name, "search", part))
                if not part.done:
                    raise MeasureError(f"the search at {name} ended with err")
            held = (part.code, part.trim)
    except (MeasureError, OSError) as error:
        lines.append(f"{corner}: failed, {error}")
        return lines, False
    return lines, True


COLUMNS = ("corner", "temp_c", "kind", "held", "held_mhz", "windows", "time_us", "end", "found", "after_mhz",
           "codes:counts")


def describe(corner, kind, part):
    """One row of the record, the cutoffs with their error from 1 MHz."""
    held = "-" if part.held is None else f"{part.held[0]}/{part.held[1]:02b}"
    held_mhz = "-" if part.held_hz is None else f"{part.held_hz / 1e6:.4f} ({error_pct(part.held_hz):+.1f} %)"
    after = "-" if part.after_hz is None else f"{part.after_hz / 1e6:.4f} ({error_pct(part.after_hz):+.1f} %)"
    steps = " ".join(f"{window[2]}:{window[3]}" for window in part.windows)
    fields = [corner, f"{part.temperature:.0f}", kind, held, held_mhz, str(len(part.windows)),
              f"{part.ended_us:.1f}", "done" if part.done else "err", f"{part.code}/{part.trim:02b}", after, steps]
    return "  ".join(f"{value:<{width}}" for value, width in zip(fields, WIDTHS)).rstrip()


WIDTHS = (10, 6, 6, 5, 16, 7, 7, 4, 5, 16, 0)


def record(build, out, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda corner: corner_record(corner, build), PLAN))
    lines = [
        "generated by make retune-record, signoff sim of tb/retune.sp (extracted core, the other blocks "
        "schematic) with kf_tune in Icarus, each part its own ngspice process",
        "the search at each corner's temperature, then with the code held the retune 20 degrees away and at the "
        f"far end of the range, or the full search where the retune raised err; aim {AIM_PCT:g} % after each",
    ]
    lines.append("  ".join(f"{name:<{width}}" for name, width in zip(COLUMNS, WIDTHS)).rstrip())
    for corner_lines, _ in results:
        lines.extend(corner_lines)
    Path(out).write_text("\n".join(lines) + "\n")
    return all(ok for _, ok in results)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kanfilt.retune")
    commands = parser.add_subparsers(dest="command", required=True)
    reading = commands.add_parser("measure", help="figures of one run folder")
    reading.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    recording = commands.add_parser("record", help="the retune at every corner")
    recording.add_argument("--build", default=str(ROOT / "build/retune"))
    recording.add_argument("--out", default=str(ROOT / "runs/retune.txt"))
    recording.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(arguments)

    if options.command == "record":
        ok = record(options.build, options.out, options.jobs)
        print(Path(options.out).read_text(), end="")
        return 0 if ok else 1
    return print_figures(parser, "retune", lambda directory: figures(measure(directory)), options.dir)


if __name__ == "__main__":
    sys.exit(main())
