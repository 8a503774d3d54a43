import argparse
import pathlib
import re

from kanfilt.kit import ROOT

TERMINALS = {"fet": 4, "cap_mim": 2}


class ExtractionError(ValueError):
    pass


def kind(model):
    if "fet" in model:
        return "fet"
    if "cap_mim" in model:
        return "cap_mim"
    raise ExtractionError(f"unknown device model {model}")


def parameters(words, line):
    values = {}
    for word in words:
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)([a-z]?)", word)
        if not match:
            raise ExtractionError(f"bad parameter {word!r} in: {line}")
        # lengths and areas are in um, capacitors in farad
        scale = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1.0, "n": 1e-9, "p": 1e-12, "f": 1e-15}.get(match.group(3))
        if scale is None:
            raise ExtractionError(f"bad unit in {word!r} in: {line}")
        values[match.group(1)] = float(match.group(2)) * scale
    return values


def joined(text):
    # continuation lines belong to the line above
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(text):
    ports, devices, capacitors = None, [], []
    ended = False
    for line in joined(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise ExtractionError("more than one subcircuit")
            ports = words[2:]
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            model = next((word for word in words[1:] if "sky130_fd_pr__" in word), None)
            if model is None:
                raise ExtractionError(f"no model in: {line}")
            position = words.index(model)
            if position - 1 != TERMINALS[kind(model)]:
                raise ExtractionError(f"wrong terminal count in: {line}")
            devices.append({"name": words[0], "nodes": words[1:position], "model": model,
                            "parameters": parameters(words[position + 1:], line)})
        elif head.startswith("c") and len(words) == 4:
            value = parameters([f"c={words[3]}"], line)["c"]
            capacitors.append((words[0], words[1], words[2], value))
        else:
            raise ExtractionError(f"unread line: {line}")
    if ports is None or not ended:
        raise ExtractionError("no complete subcircuit")
    return ports, devices, capacitors


def merge(devices):
    # parallel fingers of one device: same model, length, finger width, gate, bulk and diffusion nets
    groups = {}
    order = []
    for device in devices:
        # a dummy with every terminal on one net carries no current and loads nothing
        if len(set(device["nodes"])) == 1:
            continue
        if kind(device["model"]) != "fet":
            key = ("keep", device["name"])
        else:
            drain, gate, source, bulk = device["nodes"]
            values = device["parameters"]
            fingers = values.get("nf", 1.0)
            key = (device["model"], round(values["l"], 4), round(values["w"] / fingers, 4), gate, bulk,
                   frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    merged = []
    for key in order:
        members = groups[key]
        first = members[0]
        if key[0] == "keep":
            merged.append(first)
            continue
        drain, gate, source, bulk = first["nodes"]
        total = {"w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for member in members:
            values = member["parameters"]
            swapped = member["nodes"][0] != drain
            total["w"] += values["w"]
            total["nf"] += int(values.get("nf", 1))
            near, far = ("as", "ad") if swapped else ("ad", "as")
            total["ad"] += values.get(near, 0.0)
            total["as"] += values.get(far, 0.0)
            near, far = ("ps", "pd") if swapped else ("pd", "ps")
            total["pd"] += values.get(near, 0.0)
            total["ps"] += values.get(far, 0.0)
        total["l"] = first["parameters"]["l"]
        total["finger"] = total["w"] / total["nf"]
        merged.append({"name": first["name"], "nodes": [drain, gate, source, bulk], "model": first["model"],
                       "parameters": total})
    return merged


def device_line(device, index):
    values = device["parameters"]
    if kind(device["model"]) == "fet":
        # one finger's width and junctions with m and mult its count, so the kit shifts it as a drawn finger
        count = values["nf"]
        text = (f"w={values['finger']:.6g} l={values['l']:.6g} nf=1 m={count} mult={count} "
                f"ad={values['ad'] / count:.6g} as={values['as'] / count:.6g} "
                f"pd={values['pd'] / count:.6g} ps={values['ps'] / count:.6g}")
    else:
        text = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return f"X{index} {' '.join(device['nodes'])} {device['model']} {text}"


def wiring(capacitors, plus, minus):
    # differential load of a node pair, every other net taken as ground
    between = sides = 0.0
    for _, first, second, value in capacitors:
        nodes = {first, second}
        if nodes == {plus, minus}:
            between += value
        elif nodes & {plus, minus} and len(nodes) == 2:
            sides += value
    return between + sides / 4


STATES = (("outp", "outn"), ("x2p", "x2n"), ("x3p", "x3n"))
SIDE_LIMIT_FF = 10.0


def side_loads(capacitors, plus, minus):
    # each side's load to vss and to every other net, the pair's own coupling apart
    loads = {plus: {"vss": 0.0, "other": 0.0}, minus: {"vss": 0.0, "other": 0.0}}
    for _, first, second, value in capacitors:
        for node, far in ((first, second), (second, first)):
            if node in loads and far not in (plus, minus):
                loads[node]["vss" if far == "vss" else "other"] += value
    return loads


def couplings(capacitors, pairs):
    # every coupling between nodes of two different pairs
    owner = {node: index for index, pair in enumerate(pairs) for node in pair}
    result = {}
    for _, first, second, value in capacitors:
        if first in owner and second in owner and owner[first] != owner[second]:
            key = tuple(sorted((first, second)))
            result[key] = result.get(key, 0.0) + value
    return result


def unbalanced(capacitors, pairs=STATES, limit=SIDE_LIMIT_FF * 1e-15):
    # pairs whose two sides differ by more than the limit in their load to vss
    failures = []
    for plus, minus in pairs:
        loads = side_loads(capacitors, plus, minus)
        for kind in ("vss",):
            values = [loads[node]["vss"] + (loads[node]["other"] if kind == "all" else 0.0) for node in (plus, minus)]
            if abs(values[0] - values[1]) > limit:
                failures.append((plus, minus, kind, values[0], values[1]))
    return failures


def per_unit(capacitors, plus, minus, units):
    # coupling between the pair and each side to the rest, for each unit MIM cell
    between = sum(value for _, first, second, value in capacitors if {first, second} == {plus, minus})
    loads = side_loads(capacitors, plus, minus)
    side = sum(loads[node]["vss"] + loads[node]["other"] for node in (plus, minus)) / 2
    return between / units, side / units


def schematic_ports(path):
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise ExtractionError(f"no subcircuit in {path}")


def floating(ports, devices, capacitors):
    # nodes that only capacitors touch have no dc path, which leaves the operating point singular
    touched = set(ports) | {node for device in devices for node in device["nodes"]}
    return sorted({node for _, first, second, _ in capacitors for node in (first, second)} - touched - {"0"})


def write(source, schematic, out):
    ports, devices, capacitors = read(pathlib.Path(source).read_text())
    name, order = schematic_ports(schematic)
    if sorted(ports) != sorted(order):
        raise ExtractionError(f"ports {ports} differ from the schematic's {order}")
    loose = floating(ports, devices, capacitors)
    if loose:
        raise ExtractionError(f"{len(loose)} nodes without a device or port, first {loose[0]}")
    merged = merge(devices)
    lines = [f"* {name} extracted by Magic with capacitance, parallel fingers merged by python3 -m kanfilt.extracted",
             f"* {len(devices)} drawn devices, {len(merged)} after the merge, {len(capacitors)} capacitors",
             f".subckt {name} {' '.join(order)}"]
    lines += [device_line(device, index) for index, device in enumerate(merged)]
    lines += [f"C{index} {first} {second} {value * 1e15:.6g}f"
              for index, (_, first, second, value) in enumerate(capacitors)]
    lines.append(f".ends {name}")
    pathlib.Path(out).write_text("\n".join(lines) + "\n")
    return len(devices), len(merged), len(capacitors)


def report(capacitors, design_capacitors):
    femto = 1e15
    for plus, minus in STATES:
        loads = side_loads(capacitors, plus, minus)
        print(f"{plus} {minus}: {plus} to vss {loads[plus]['vss'] * femto:.1f} fF, to others "
              f"{loads[plus]['other'] * femto:.1f} fF; {minus} to vss {loads[minus]['vss'] * femto:.1f} fF, "
              f"to others {loads[minus]['other'] * femto:.1f} fF")
    for (first, second), value in sorted(couplings(capacitors, STATES).items()):
        print(f"coupling {first} {second}: {value * femto:.2f} fF")
    units = {capacitor["name"]: capacitor["units"] for capacitor in design_capacitors}
    for index, (plus, minus) in enumerate(STATES):
        coupling, side = per_unit(capacitors, plus, minus, units[f"state{index + 1}"])
        print(f"state {plus} {minus} per unit cell: coupling {coupling * femto:.2f} fF, each side {side * femto:.2f} fF")
    trims = [capacitor for capacitor in design_capacitors if "group" in capacitor]
    figures = [per_unit(capacitors, capacitor["plus"], capacitor["minus"], capacitor["units"]) for capacitor in trims]
    coupling = sum(figure[0] for figure in figures) / len(figures)
    side = sum(figure[1] for figure in figures) / len(figures)
    print(f"trim groups per unit cell, mean of {len(figures)}: coupling {coupling * femto:.2f} fF, "
          f"each side {side * femto:.2f} fF")
    return trims


def ratios(capacitors, design_capacitors):
    # whole states at trim 10 and one group's differential load, from the extraction
    from kanfilt import core, synth
    design = synth.design()
    loads = core.state_loads(design)
    unit = core.unit_mim_ff() * 1e-15
    states, groups = [], []
    for index, (plus, minus) in enumerate(STATES):
        base = next(c for c in design_capacitors if c["name"] == f"state{index + 1}")
        group = next(c for c in design_capacitors if c["name"] == f"trim{index + 1}1")
        gates = loads[index] * core.GATE_FF_PER_FINGER * 1e-15 + (core.LOAD_FF * 1e-15 if index == 0 else 0.0)
        step = group["units"] * unit + wiring(capacitors, group["plus"], group["minus"])
        states.append(base["units"] * unit + gates / 2 + wiring(capacitors, plus, minus) + step)
        groups.append(step)
    core.print_ratios(states, groups, "extracted wiring")


def main():
    from kanfilt import core
    parser = argparse.ArgumentParser()
    parser.add_argument("source", nargs="?", default="build/layout/extract/kf_core.magic.spice")
    parser.add_argument("--schematic", default=str(ROOT / "cir" / "kf_core.spice"))
    parser.add_argument("--out", default="build/layout/kf_core.extracted.spice")
    parser.add_argument("--balance", metavar="NETLIST", help="only hold the merged netlist's sides to the limit")
    args = parser.parse_args()
    if args.balance:
        _, _, parasitics = read(pathlib.Path(args.balance).read_text())
        failures = unbalanced(parasitics)
        for plus, minus, kind, first, second in failures:
            print(f"unbalanced {plus} {minus} ({kind}): {first * 1e15:.1f} against {second * 1e15:.1f} fF")
        if failures:
            raise SystemExit(f"the two sides of a state differ by more than {SIDE_LIMIT_FF:g} fF")
        print(f"every state's two sides within {SIDE_LIMIT_FF:g} fF of each other to vss")
        return
    drawn, merged, capacitors = write(args.source, args.schematic, args.out)
    print(f"drawn devices {drawn}, merged devices {merged}, capacitors {capacitors}")
    _, _, parasitics = read(pathlib.Path(args.out).read_text())
    for plus, minus in STATES:
        print(f"differential wiring load {plus} {minus}: {wiring(parasitics, plus, minus) * 1e15:.0f} fF")
    report(parasitics, core.capacitors())
    ratios(parasitics, core.capacitors())
    failures = unbalanced(parasitics)
    for plus, minus, kind, first, second in failures:
        print(f"unbalanced {plus} {minus} ({kind}): {first * 1e15:.1f} against {second * 1e15:.1f} fF")
    # printed here and raised by make balance, because the planted lvs fault unbalances the sides too
    # and its build must finish for lvs
    if failures:
        print(f"the two sides of a state differ by more than {SIDE_LIMIT_FF:g} fF")


if __name__ == "__main__":
    main()
