import argparse
import math
import re
import sys
from pathlib import Path

BENCH = "temperature"
TEMPERATURES = (0, 27, 70)
AIM_PCT = 2.0
# signoff sim prints the bench, the corner and the --at values before the figures
LINE = re.compile(rf"^{BENCH} (?P<corner>\w+)(?P<at>( \w+=[-+.\deE]+)*): (?P<figures>.*)$")
NAMES = ("f3db_mhz", "rail_v") + tuple(f"{name}_{temperature}" for temperature in TEMPERATURES
                                       for name in ("f3db_mhz", "rail_v"))


class TemperatureError(ValueError):
    pass


def read_corner(text, corner):
    """Held code, trim, rail and cutoff of one corner from a signoff sim log."""
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["corner"] != corner:
            continue
        at = dict(item.split("=", 1) for item in match["at"].split())
        pairs = [item.split("=", 1) for item in match["figures"].split(", ")]
        if not all(len(pair) == 2 for pair in pairs):
            raise TemperatureError(f"{corner}: unreadable figures: {match['figures']}")
        printed = {name.strip(): value.strip() for name, value in pairs}
        values = {}
        for name in NAMES:
            if name not in printed:
                raise TemperatureError(f"{corner}: no {name}")
            try:
                value = float(printed[name])
            except ValueError:
                raise TemperatureError(f"{corner}: {name} is {printed[name]!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise TemperatureError(f"{corner}: {name} is {value}")
            values[name] = value
        for name in ("held_code", "held_trim"):
            if name not in at:
                raise TemperatureError(f"{corner}: no {name} in the run's settings")
            values[name] = int(float(at[name]))
        return values
    raise TemperatureError(f"{corner}: no figures of the {BENCH} bench")


def slope_mv_per_c(values):
    """Rail slope over the range, from its ends."""
    first, last = TEMPERATURES[0], TEMPERATURES[-1]
    return 1e3 * (values[f"rail_v_{last}"] - values[f"rail_v_{first}"]) / (last - first)


def drift_pct(values, temperature):
    """Held code's cutoff at a temperature against its cutoff at the run's own temperature."""
    return 100 * (values[f"f3db_mhz_{temperature}"] / values["f3db_mhz"] - 1)


def table(measured, first_line):
    width = max([len("corner")] + [len(corner) for corner in measured]) + 2
    lines = [first_line, ""]
    lines.append("rail in V at 0, 27 and 70 C, slope in mV per degree from 0 to 70 C")
    lines.append(f"{'corner':{width}}{'code':>6}{'trim':>6}{'0 C':>10}{'27 C':>10}{'70 C':>10}{'slope':>9}")
    for corner, values in measured.items():
        lines.append(f"{corner:{width}}{values['held_code']:>6}{format(values['held_trim'], '02b'):>6}"
                     + "".join(f"{values[f'rail_v_{temperature}']:>10.4f}" for temperature in TEMPERATURES)
                     + f"{slope_mv_per_c(values):>+9.3f}")
    lines.append("")
    lines.append("cutoff in MHz at the run's own temperature and at 0, 27 and 70 C, "
                 "each with its change from the first in %")
    lines.append(f"{'corner':{width}}{'own':>9}" + "".join(f"{f'{temperature} C':>10}{'change':>9}"
                                                     for temperature in TEMPERATURES) + f"{'worst':>8}")
    worst = {}
    for corner, values in measured.items():
        drifts = [drift_pct(values, temperature) for temperature in TEMPERATURES]
        worst[corner] = max(drifts, key=abs)
        lines.append(f"{corner:{width}}{values['f3db_mhz']:>9.4f}"
                     + "".join(f"{values[f'f3db_mhz_{temperature}']:>10.4f}{drift:>+9.2f}"
                               for temperature, drift in zip(TEMPERATURES, drifts))
                     + f"{worst[corner]:>+8.2f}")
    lines.append("")
    if worst:
        missed = [corner for corner, value in worst.items() if abs(value) > AIM_PCT]
        held = [corner for corner in worst if corner not in missed]
        aim = f"the aim of {AIM_PCT:g} % over 0 to 70 C"
        if held and missed:
            verdict = f"holds {aim} at {', '.join(held)} and misses it at {', '.join(missed)}"
        elif held:
            verdict = f"holds {aim} at {', '.join(held)}"
        else:
            verdict = f"misses {aim} at {', '.join(missed)}"
        largest = max(worst, key=lambda corner: abs(worst[corner]))
        lines.append(f"The held code {verdict}, the largest change being {worst[largest]:+.2f} % at {largest}.")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kanfilt.temperature")
    parser.add_argument("logs", help="folder of the signoff sim logs, one CORNER.log a corner")
    parser.add_argument("--corners", required=True, help="corners by name, separated by commas")
    parser.add_argument("--first-line", required=True, help="the record's first line")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)

    corners = [corner for corner in options.corners.split(",") if corner]
    if not corners:
        parser.exit(2, "temperature: no corners given\n")
    measured = {}
    errors = []
    for corner in corners:
        path = Path(options.logs) / f"{corner}.log"
        try:
            measured[corner] = read_corner(path.read_text(), corner)
        except OSError as error:
            errors.append(f"{path}: cannot read ({error.strerror})")
        except TemperatureError as error:
            errors.append(f"{path}: {error}")
    lines = table(measured, options.first_line)
    lines += [f"Not measured, {error}." for error in errors]
    Path(options.out).write_text("\n".join(lines) + "\n")
    for error in errors:
        print(f"temperature: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
