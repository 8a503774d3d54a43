import pathlib
import re
import sys
import tomllib

from kanfilt import kit

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>.*)$")


def figures(text, bench, corner):
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match["bench"] == bench and match["corner"] == corner:
            pairs = [item.split("=", 1) for item in match["figures"].split(", ")]
            if not all(len(pair) == 2 for pair in pairs):
                raise ValueError(f"{bench}: unreadable figures: {match['figures']}")
            return {name.strip(): value.strip() for name, value in pairs}
    raise ValueError(f"{bench}: no figures at {corner}")


def limits():
    with open(kit.LIMITS, "rb") as handle:
        return tomllib.load(handle)["spec"]


def table(corner, benches, folder="build/benches"):
    rows = []
    measured = {}
    for bench in benches:
        text = (pathlib.Path(folder) / corner / f"{bench}.log").read_text()
        for name, value in figures(text, bench, corner).items():
            measured[f"{bench}.{name}"] = value
    for spec in limits():
        if spec["figure"] not in measured or spec.get("samples"):
            continue
        if "corners" in spec and corner not in spec["corners"]:
            continue
        bound = " ".join(part for part in (f">= {spec['min']}" if "min" in spec else "",
                                           f"<= {spec['max']}" if "max" in spec else "") if part)
        rows.append((spec["name"], spec["figure"], bound or "printed", measured[spec["figure"]],
                     spec.get("unit", "")))
    return rows, measured


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    corner, benches = argv[0], argv[1:]
    rows, measured = table(corner, benches)
    print(f"extracted core, the other blocks schematic, corner {corner}")
    print(f"{'row':18} {'figure':28} {'limit':14} {'value':>10} unit")
    for name, figure, bound, value, unit in rows:
        print(f"{name:18} {figure:28} {bound:14} {value:>10} {unit}")
    others = sorted(set(measured) - {row[1] for row in rows})
    for figure in others:
        print(f"{'':18} {figure:28} {'':14} {measured[figure]:>10}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
