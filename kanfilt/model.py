import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kanfilt import core, extracted, kit, measure, model_decks, tune

ROOT = Path(__file__).resolve().parent.parent
PARALLEL = 2
TIMEOUT_S = 600

# least peak differential swing of a running replica in its window
LIVE_SWING_V = 0.02


class ModelError(RuntimeError):
    pass


def run(deck, folder, name, timeout=TIMEOUT_S):
    try:
        kit.run(deck, folder, timeout, name, done=f"{name}_done.txt")
    except RuntimeError as error:
        raise ModelError(str(error)) from None


def run_all(jobs, folder):
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = [pool.submit(run, deck, folder, name) for name, deck in jobs]
        for future in futures:
            future.result()


# cells against the rail

def read_cells(folder):
    cells = model_decks.cell_settings()
    rails = []
    table = {cell["name"]: [] for cell in cells}
    unit = []
    mim = []
    for index, rail in enumerate(model_decks.RAILS):
        data = measure.read_wrdata(Path(folder) / f"cells_ac_{index}.txt", 4 * len(cells) + 1)
        frequency, vectors = data[0], data[1:]
        at = int(np.argmin(abs(frequency - 1e6)))
        omega = 2 * math.pi * frequency[at]
        for number, cell in enumerate(cells):
            short, plus, minus, open_output = (vector[at] for vector in vectors[4 * number:4 * number + 4])
            output = 1 / open_output
            table[cell["name"]].append({
                "gm": short.real / cell["signal"],
                "conductance": output.real,
                "output_capacitance": output.imag / omega,
                "input_capacitance": ((minus - plus) / 2).imag / omega})
        mim.append(-vectors[-1][at].imag / omega)
        sweep, *vectors = measure.read_wrdata(Path(folder) / f"cells_dc_{index}.txt", len(model_decks.DC_VECTORS))
        # the input's cubic term, then each state's as its reader sees it, and its writers' swing loss
        readers = [cubic_fit(sweep, vector / 1e3) for vector in vectors[:4]]
        writers = [odd_fit(sweep, -vector)[1] for vector in vectors[4:]]
        unit.append([reader[1] for reader in readers] + writers)
        rails.append(rail)
    return {"rails": np.array(rails), "cells": table, "cubic": np.array(unit), "mim": np.array(mim)}


def odd_fit(drive, current):
    """Fit i = a1 v + a3 v^3 + a5 v^5 to a differential transfer, return (a1, a3)."""
    drive = np.asarray(drive, float)
    current = np.asarray(current, float)
    if drive.size < 7 or drive.shape != current.shape:
        raise ModelError("a cubic fit needs seven or more points of drive and current")
    basis = np.stack([drive, drive ** 3, drive ** 5], axis=1)
    (linear, third, _), *_ = np.linalg.lstsq(basis, current, rcond=None)
    return float(linear), float(third)


def cubic_fit(drive, current):
    """Fit i = g (v - k v^3 + ...) to a differential transfer, return (g, k)."""
    linear, third = odd_fit(drive, current)
    if not linear > 0:
        raise ModelError(f"the transfer has no positive slope ({linear:g})")
    return linear, -third / linear


def rail_fit(codes, rails):
    """Rail = zero + step x code by least squares, with the largest residual."""
    codes = np.asarray(codes, float)
    rails = np.asarray(rails, float)
    if codes.size < 2 or codes.shape != rails.shape:
        raise ModelError("a rail fit needs two or more codes")
    step, zero = np.polyfit(codes, rails, 1)
    residual = float(np.max(abs(zero + step * codes - rails)))
    return float(zero), float(step), residual


def local_line(rails, values, rail):
    """Value and slope at rail from the two sweep points around it."""
    rails = np.asarray(rails, float)
    values = np.asarray(values, float)
    if not rails[0] <= rail <= rails[-1]:
        raise ModelError(f"rail {rail:.4f} V lies outside the sweep {rails[0]:g} to {rails[-1]:g} V")
    upper = min(max(int(np.searchsorted(rails, rail)), 1), len(rails) - 1)
    slope = (values[upper] - values[upper - 1]) / (rails[upper] - rails[upper - 1])
    return float(values[upper - 1] + slope * (rail - rails[upper - 1])), float(slope)


def read_rail(folder):
    codes, rails = [], []
    for index, code in enumerate(model_decks.CODES):
        fields = (Path(folder) / f"rail_{index}.txt").read_text().split()
        if len(fields) != 3 or int(fields[0]) != code:
            raise ModelError(f"rail_{index}.txt does not hold code {code} and its rail")
        codes.append(code)
        rails.append(float(fields[1]))
    return codes, rails


# replica

def crossings(time, signal):
    """Zero crossings of a signal, with their direction (1 rising, -1 falling)."""
    sign = np.signbit(signal)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    share = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index]), np.where(sign[index], 1, -1)


def replica_frequency(time, swing, start, stop):
    """Frequency from the whole periods between start and stop, or from its half periods when a slow
    replica gives fewer than two, and 0 for a replica that has stopped."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ModelError(f"no data between {start:g} and {stop:g} s")
    edges, direction = crossings(time[inside], swing[inside])
    if edges.size < 2 or np.ptp(swing[inside]) / 2 < LIVE_SWING_V:
        return 0.0
    rising = edges[direction > 0]
    if rising.size >= 3:
        return float((rising.size - 1) / (rising[-1] - rising[0]))
    return float((edges.size - 1) / (2 * (edges[-1] - edges[0])))


def read_replica(folder, trim):
    time, swing, _ = measure.read_wrdata(Path(folder) / f"replica_{trim}.txt", 2)
    return [(trim, code, replica_frequency(time, swing, start, stop))
            for code, _, start, stop in model_decks.segment_windows()]


# wiring of the drawn core

def core_block(netlist):
    """The kf_core subcircuit in the netlist that signoff gives the bench."""
    text = Path(netlist).read_text()
    found = re.findall(r"^\.subckt\s+kf_core\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if len(found) != 1:
        raise ModelError(f"{netlist} holds {len(found)} subcircuits kf_core, not one")
    return found[0]


def wiring_loads(text):
    """Differential wiring load of each state pair and of each state's trim group, in farad, from the
    extracted core, every other net taken as ground."""
    try:
        _, devices, capacitors = extracted.read(text)
    except extracted.ExtractionError as error:
        raise ModelError(f"kf_core is no capacitance extraction: {error}") from None
    states = {node: state for state, pair in enumerate(core.NODES) for node in pair.split()}

    # a group's plates are the nets of its unit capacitors, and its switches tie them to their state
    plates = {}
    owners = {}
    for device in devices:
        nodes = device["nodes"]
        if extracted.kind(device["model"]) == "cap_mim" and not set(nodes) & states.keys():
            pair = tuple(sorted(nodes))
            plates[pair] = plates.get(pair, 0) + 1
        elif extracted.kind(device["model"]) == "fet":
            for near, far in ((nodes[0], nodes[2]), (nodes[2], nodes[0])):
                if near in states:
                    owners.setdefault(far, set()).add(states[near])
    groups = [[], [], []]
    for pair, units in plates.items():
        owner = owners.get(pair[0], set()) | owners.get(pair[1], set())
        if len(owner) != 1:
            raise ModelError(f"the capacitors between {pair[0]} and {pair[1]} switch onto {len(owner)} states")
        groups[owner.pop()].append((units, extracted.wiring(capacitors, *pair)))
    units = {capacitor["state"]: capacitor["units"] for capacitor in core.capacitors() if "group" in capacitor}
    for state, found in enumerate(groups):
        if sorted(count for count, _ in found) != [units[state]] * core.TRIM_GROUPS:
            raise ModelError(f"state {state + 1} has trim groups of {sorted(count for count, _ in found)} units, "
                             f"the core {core.TRIM_GROUPS} of {units[state]}")
    pairs = [pair.split() for pair in core.NODES]
    if any(node not in {net for _, first, second, _ in capacitors for net in (first, second)}
           for pair in pairs for node in pair):
        raise ModelError("a state net carries no extracted capacitance")
    state_wiring = [extracted.wiring(capacitors, *pair) for pair in pairs]
    group_wiring = [float(np.mean([load for _, load in found])) for found in groups]
    return state_wiring, group_wiring


# parameters

def state_capacitance(cells, rail, mim, wiring):
    """Capacitance of each state with every trim group open, and each group's, in farad."""
    settings = model_decks.cell_settings()
    device = [0.0, 0.0, 0.0]
    for cell in settings:
        values = cells[cell["name"]]
        output, _ = local_line(model_decks.RAILS, [value["output_capacitance"] for value in values], rail)
        device[cell["row"]] += output
        if cell["column"] is not None:
            gate, _ = local_line(model_decks.RAILS, [value["input_capacitance"] for value in values], rail)
            device[cell["column"]] += gate
    # the extracted wiring of the state nets holds none of a group's, whose plates carry their own
    state_wiring, group_wiring = wiring
    base, group = [0.0] * 3, [0.0] * 3
    for capacitor in core.capacitors():
        state = capacitor["state"]
        if capacitor.get("group") == 1:
            group[state] = capacitor["units"] * mim + group_wiring[state]
        elif "group" not in capacitor:
            base[state] += capacitor["units"] * mim + state_wiring[state] + device[state]
    return base, group, device


def fit(blocks, codes, rails, code, wiring):
    zero, step, residual = rail_fit(codes, rails)
    rail = zero + step * code
    cells = blocks["cells"]
    settings = model_decks.cell_settings()
    gm_per_cell = {cell["name"]: local_line(blocks["rails"], [value["gm"] for value in cells[cell["name"]]], rail)
                   for cell in settings}
    gm = float(np.mean([value[0] for value in gm_per_cell.values()]))
    slope = float(np.mean([value[1] for value in gm_per_cell.values()]))
    loss = [0.0, 0.0, 0.0]
    for cell in settings:
        conductance, _ = local_line(blocks["rails"], [value["conductance"] for value in cells[cell["name"]]], rail)
        loss[cell["row"]] += conductance / gm
    mim, _ = local_line(blocks["rails"], blocks["mim"], rail)
    base, group, device = state_capacitance(cells, rail, mim, wiring)
    cubic = [local_line(blocks["rails"], blocks["cubic"][:, column], rail)[0] for column in range(7)]
    input_capacitance, _ = local_line(blocks["rails"], [value["input_capacitance"] for value in cells["gb3"]], rail)
    fingers = {cell["name"]: cell["sign"] * cell["signal"] for cell in settings}
    parameters = {
        "rail_zero": zero, "rail_step": step, "gm_reference": gm, "rail_reference": rail, "gm_slope": slope,
        "cubic_input": cubic[0], "cubic1": cubic[1], "cubic2": cubic[2], "cubic3": cubic[3],
        "loss1": loss[0], "loss2": loss[1], "loss3": loss[2],
        "swing_loss1": cubic[4] / gm, "swing_loss2": cubic[5] / gm, "swing_loss3": cubic[6] / gm,
        "capacitance1": base[0], "capacitance2": base[1], "capacitance3": base[2],
        "group1": group[0], "group2": group[1], "group3": group[2],
        "input_capacitance": input_capacitance,
        "fingers12": fingers["g12"], "fingers21": fingers["g21"], "fingers23": fingers["g23"],
        "fingers32": fingers["g32"], "fingers33": fingers["g33"], "fingersb3": fingers["gb3"]}
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
    return parameters, {"rail_residual": residual, "mim": mim, "device": device}


def model_card(parameters):
    lines = [".model kanfilt_model kanfilt_model"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def write_table(path, rows, corner):
    lines = [f"{corner} {trim} {code} {frequency / 1e6:.4f}" for trim, code, frequency in sorted(rows)]
    Path(path).write_text("\n".join(lines) + "\n")


def rtl_search(folder, rows, corner):
    """kf_tune's RTL in Icarus with a replica that follows the fitted table."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    table = Path(folder) / "search_table.txt"
    tune.write_table(table, rows, corner, "python3 -m kanfilt.model bench, replica frequency from short replica runs")
    result = tune.search(table.resolve(), corner, Path(folder) / "search")
    for step in result["steps"]:
        print(f"model search: step {step['step']} trim {step['trim']} code {step['code']}, count {step['count']}")
        if step["step"] == 1 and result["kept"] is not None:
            print(f"model search: bit 5 kept from the count of trim {result['kept']} at code 32")
    print(f"model search: ended at {result['time_us']:.1f} us with code {result['code']} and trim {result['trim']}, "
          f"{len(result['steps'])} windows")
    if result["err"] or not result["done"]:
        raise ModelError(f"the RTL search ended with err at code {result['code']}, trim {result['trim']}")
    return result["code"], result["trim"]


def compile_model(folder):
    target = Path(folder) / "kanfilt.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "kanfilt.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target.resolve()


def model_deck(osdi, parameters_file, code, trim, analyses, name):
    lines = [f"kanfilt model at code {code} and trim {trim}",
             ".include " + str(parameters_file),
             "vcommon common 0 0.6",
             "vinp sourcep common dc 0 ac 0.5",
             "vinn sourcen common dc 0 ac -0.5",
             "rinp sourcep inp 1k",
             "rinn sourcen inn 1k",
             f"nfilter inp inn outp outn kanfilt_model code={code} trim={trim}",
             "cloadp outp 0 0.2p",
             "cloadn outn 0 0.2p",
             "", ".control", f"pre_osdi {osdi}"]
    lines += analyses
    lines += [f"echo done > {name}_done.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


AC_LINES = ["ac dec 40 10k 10meg", "let response = v(outp) - v(outn)"]


def cutoff_mhz(path):
    frequency, response = measure.read_wrdata(path, 1)
    return measure.cutoff(frequency, response) / 1e6


def bench(folder, header, netlist, corner, level):
    folder = Path(folder)
    wiring = wiring_loads(core_block(netlist))
    print("model wiring of the states from the extraction: "
          + ", ".join(f"{value * 1e15:.0f} fF" for value in wiring[0])
          + ", of a trim group: " + ", ".join(f"{value * 1e15:.0f} fF" for value in wiring[1]))

    decks = [("cells", model_decks.cells_deck(header, netlist)),
             ("rail", model_decks.rail_deck(header, netlist, ROOT, level))]
    decks += [(f"replica_{trim}", model_decks.replica_deck(header, netlist, ROOT, trim, level)) for trim in range(4)]
    run_all(decks, folder)

    blocks = read_cells(folder)
    codes, rails = read_rail(folder)
    rows = [row for trim in range(4) for row in read_replica(folder, trim)]
    write_table(folder / "replica_table.txt", rows, corner)
    code, trim = rtl_search(folder, rows, corner)

    parameters, details = fit(blocks, codes, rails, code, wiring)
    parameters_file = folder / "model_parameters.inc"
    table = [f"* replica trim {trim} code {code} {frequency / 1e6:.4f} MHz" for trim, code, frequency in sorted(rows)]
    parameters_file.write_text("\n".join(table) + "\n" + model_card(parameters))
    for name, value in parameters.items():
        print(f"model parameter {name} {value:.6g}")
    print(f"model rail fit: largest residual {details['rail_residual'] * 1e3:.2f} mV")
    print(f"model unit capacitor {details['mim'] * 1e15:.2f} fF")
    print("model device capacitance of the states: "
          + ", ".join(f"{value * 1e15:.0f} fF" for value in details["device"]))

    osdi = compile_model(folder)
    run_all([("model", model_deck(osdi, parameters_file, code, trim,
                                  AC_LINES + ["wrdata model_ac.txt response"], "model")),
             ("transistor", model_decks.transistor_deck(header, netlist, ROOT, code, trim, level))], folder)
    model = cutoff_mhz(folder / "model_ac.txt")
    transistor = cutoff_mhz(folder / "transistor_ac.txt")
    error = abs(model - transistor) / transistor * 100
    print(f"model_code = {code}")
    print(f"model_trim = {trim}")
    print(f"model_f3db_mhz = {model:.4f}")
    print(f"transistor_f3db_mhz = {transistor:.4f}")
    print(f"cutoff_err_pct = {error:.3f}")
    return error


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the kanfilt model from block simulations")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the model bench at signoff's corner")
    arguments = parser.parse_args(arguments)
    try:
        if arguments.command == "bench":
            environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}")
                           for name in ("dir", "header", "netlist", "corner", "vdd")}
            missing = [name for name, value in environment.items() if not value]
            if missing:
                raise ModelError("signoff's environment lacks " + ", ".join(missing))
            bench(environment["dir"], environment["header"], environment["netlist"], environment["corner"],
                  float(environment["vdd"]))
    except (ModelError, measure.MeasureError, tune.TuneError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
