import argparse
import pathlib

import numpy as np

from kanfilt import cells, core, kit

RAILS = np.round(np.arange(1.00, 1.4501, 0.025), 3)


def inverter(name, gate, drain, unit, fingers=1):
    wn, ln, wp, lp, stack = unit["wn"], unit["ln"], unit["wp"], unit["lp"], unit["stack"]
    lines = [f"xn{name} {drain} {gate} 0 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l={ln} nf=1 m={fingers} mult={fingers}"]
    node = drain
    for level in range(stack):
        source = "rail" if level == stack - 1 else f"{name}s{level}"
        lines.append(f"xp{name}{level} {node} {gate} {source} rail sky130_fd_pr__pfet_01v8_lvt "
                     f"w={wp} l={lp} nf=1 m={fingers} mult={fingers}")
        node = source
    return "\n".join(lines) + "\n"


def sweep_deck(corner, unit):
    # gm and output conductance at the trip point by +/-1 mV differences
    deck = "unit inverter against the rail\n" + kit.header(corner)
    deck += "vrail rail 0 1.2\n" + inverter("a", "vc", "vc", unit)
    deck += "vup gup vc 1m\nvdown gdown vc -1m\nefollow follow 0 vc 0 1\n"
    deck += "vmup dup follow 0\nvmdown ddown follow 0\n"
    deck += "vdrain dlift follow 1m\nvmlift dlift2 dlift 0\n"
    deck += inverter("u", "gup", "dup", unit) + inverter("d", "gdown", "ddown", unit)
    deck += inverter("o", "vc", "dlift2", unit)
    deck += f""".control
set num_threads=1
dc vrail {RAILS[0]} {RAILS[-1]} 0.025
let gm = (i(vmdown) - i(vmup)) / 2e-3
let go = -i(vmlift) / 1e-3
let current = -i(vrail) / 4
wrdata table.txt v(vc) gm go current
.endc
.end
"""
    return deck


def sweep(corner, unit, folder):
    kit.run(sweep_deck(corner, unit), folder)
    data = np.loadtxt(pathlib.Path(folder) / "table.txt")
    return {"rail": data[:, 0], "vc": data[:, 1], "gm": data[:, 3], "go": data[:, 5],
            "current": data[:, 7]}


def rail_for(table, gm):
    if not table["gm"][0] <= gm <= table["gm"][-1]:
        return None
    return float(np.interp(gm, table["gm"], table["rail"]))


UNIT = cells.UNIT
MIM_SHIFT = {"nom": 1.0, "high": 1.115, "low": 0.89}


def trim_factor(trim):
    # each group is the trim step of the whole state at trim 10, as core.capacitors sizes it
    return 1 + core.TRIM_STEP * (core.connected(trim) - 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    for key, value in UNIT.items():
        parser.add_argument(f"--{key}", type=type(value), default=value)
    args = parser.parse_args()
    unit = {key: getattr(args, key) for key in UNIT}
    corners = kit.corners()
    summary = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        table = sweep(corner, unit, f"{args.out}/{corner}")
        print(corner)
        for row in zip(table["rail"], table["vc"], table["gm"], table["go"], table["current"]):
            rail, vc, gm, go, current = row
            print(f"  {rail:.3f} V  vc {vc:.3f}  gm {gm * 1e6:6.2f} uS  gm/go {gm / go:5.1f}"
                  f"  {current * 1e6:6.3f} uA  gm/i {gm / current:5.1f}")
        shift = MIM_SHIFT[corners[corner].get("cap", "nom")]
        rails = [rail_for(table, core.UNIT_GM * shift * trim_factor(trim)) for trim in range(4)]
        summary.append((corner, shift, rails))
    print(f"rail for the unit gm of {core.UNIT_GM * 1e6:.2f} uS, by trim (- is outside 1.00 to 1.45 V)")
    for corner, shift, rails in summary:
        text = "  ".join(f"{trim:02b} {rail:.3f}" if rail else f"{trim:02b}   -  " for trim, rail in
                         zip(range(4), rails))
        print(f"  {corner:8} mim x{shift:.3f}  {text}")


if __name__ == "__main__":
    main()
