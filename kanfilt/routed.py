import argparse
import os
import pathlib
import re

from kanfilt.kit import ROOT

CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBRARY = CELLS / "spice/sky130_fd_sc_hd.spice"
# the direction of each cell's pins, from the kit's Verilog models of the cells
DIRECTIONS = CELLS / "verilog/sky130_fd_sc_hd__blackbox.v"
# the order of kf_tune's ports in the rtl, which the sleep deck follows
PORTS = ["clk", "rst_n", "en", "start", "track", "repl_clk", "code", "trim", "repl_en", "busy", "done", "err"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"({IDENTIFIER})\s*(?:\[(\d+)\])?")
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
PIN = re.compile(rf"\.\s*({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
RANGE = re.compile(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]")


class RoutedError(ValueError):
    pass


def cells(text):
    ports, devices, name = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            ports[name] = words[2:]
            devices[name] = 0
        elif head == ".ends":
            name = None
        elif name is not None and not words[0].startswith("+"):
            devices[name] += 1
    return ports, devices


def directions(text):
    """Direction of each pin of each cell in the kit's Verilog models."""
    found = {}
    for cell, body in re.findall(r"^\s*module\s+(\w+)\s*\(.*?\);(.*?)^\s*endmodule", text, re.M | re.S):
        pins = {}
        for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", body, re.M):
            for name in names.split(","):
                pins[name.strip()] = direction
        found[cell] = pins
    return found


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    # an escaped identifier ends at white space, which a split at semicolons keeps
    return [part.strip() for part in re.split(r";|\bendmodule\b", text) if part.strip()]


def net_name(text, line):
    text = text.strip()
    match = NET.fullmatch(text)
    if not match:
        raise RoutedError(f"unread net {text!r} in: {line}")
    base, bit = match.groups()
    base = base.lstrip("\\")
    return base if bit is None else f"{base}[{bit}]"


def read(text):
    module, ports, widths, instances, aliases = None, [], {}, [], []
    for line in statements(text):
        words = line.split()
        head = words[0]
        if head == "module":
            match = re.fullmatch(rf"module\s+({IDENTIFIER})\s*\((.*)\)", line, re.S)
            if not match or module is not None:
                raise RoutedError(f"unread module line: {line}")
            module = match.group(1)
            ports = [name.strip() for name in match.group(2).split(",") if name.strip()]
        elif head in ("input", "output", "inout", "wire"):
            rest = line[len(head):]
            bits = RANGE.search(rest)
            names = RANGE.sub(" ", rest)
            for name in names.split(","):
                name = name.strip()
                if not re.fullmatch(IDENTIFIER, name):
                    raise RoutedError(f"unread declaration: {line}")
                if head != "wire":
                    high, low = (int(bits.group(1)), int(bits.group(2))) if bits else (None, None)
                    widths[name] = (head, high, low)
        elif head == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", line, re.S)
            if not match:
                raise RoutedError(f"unread assignment: {line}")
            aliases.append((net_name(match.group(1), line), net_name(match.group(2), line)))
        else:
            match = INSTANCE.fullmatch(line)
            if not match:
                raise RoutedError(f"unread line: {line}")
            cell, name, body = match.groups()
            pins = {}
            for pin, net in PIN.findall(body):
                if net:
                    pins[pin] = net_name(net, line)
            if PIN.sub("", body).replace(",", "").strip():
                raise RoutedError(f"unread connection in: {line}")
            instances.append({"cell": cell, "name": name.lstrip("\\"), "pins": pins})
    if module is None:
        raise RoutedError("no module")
    missing = [port for port in ports if port not in widths]
    if missing:
        raise RoutedError(f"ports without a direction: {missing}")
    return module, [(port, *widths[port]) for port in ports], instances, aliases


def port_bits(ports):
    # a bus port is written bit by bit from its lowest bit, code[0] as code0
    bits = []
    for name, _, high, low in ports:
        if high is None:
            bits.append((name, name))
        else:
            for bit in range(min(high, low), max(high, low) + 1):
                bits.append((f"{name}[{bit}]", f"{name}{bit}"))
    return bits


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(verilog, library, models, order=None):
    module, ports, instances, aliases = read(verilog)
    pins_of = directions(models)
    if order is not None:
        if sorted(order) != sorted(port[0] for port in ports):
            raise RoutedError(f"ports {[port[0] for port in ports]} differ from {order}")
        ports = sorted(ports, key=lambda port: order.index(port[0]))
    cell_ports, device_count = cells(library)
    bits = port_bits(ports)
    names = dict(bits)

    # an assignment joins two nets, named after the port where there is one
    joined = {}
    for left, right in aliases:
        keep, drop = (left, right) if left in names or right not in names else (right, left)
        joined[drop] = keep

    def node(net):
        while net in joined:
            net = joined[net]
        if net not in names:
            candidate = spice_name(net)
            if candidate in names.values() or candidate in ("vdd", "vss"):
                raise RoutedError(f"net {net} clashes with another as {candidate}")
            names[net] = candidate
        return names[net]

    lines, dropped = [], {}
    # every net that an input pin reads must be driven by a cell or by an input port
    driven = {name for _, name in port_bits([port for port in ports if port[1] == "input"])}
    read_by = {}
    for instance in instances:
        cell = instance["cell"]
        if cell not in cell_ports:
            raise RoutedError(f"cell {cell} of {instance['name']} is not in the library")
        if device_count[cell] == 0:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        unknown = set(instance["pins"]) - set(cell_ports[cell])
        if unknown:
            raise RoutedError(f"pins {sorted(unknown)} of {instance['name']} are not on {cell}")
        if cell not in pins_of:
            raise RoutedError(f"cell {cell} of {instance['name']} has no pin directions")
        nodes = []
        for pin in cell_ports[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            direction = pins_of[cell].get(pin)
            if direction is None:
                raise RoutedError(f"pin {pin} of {cell} has no direction")
            if pin in instance["pins"]:
                nodes.append(node(instance["pins"][pin]))
                if direction == "input":
                    read_by.setdefault(nodes[-1], instance["name"])
                else:
                    driven.add(nodes[-1])
            elif direction == "input":
                # a floating gate leaks and may switch, so the sleep bench would read a wrong current
                raise RoutedError(f"input {pin} of {instance['name']} ({cell}) is not connected")
            else:
                # an unused output, such as a flip-flop's Q_N, floats on its own node
                nodes.append(f"open_{spice_name(instance['name'])}_{pin.lower()}")
        lines.append(f"x{spice_name(instance['name'])} {' '.join(nodes)} {cell}")
    if not lines:
        raise RoutedError("no cell with devices")
    undriven = sorted(net for net in read_by if net not in driven)
    if undriven:
        raise RoutedError(f"net {undriven[0]} into {read_by[undriven[0]]} has no driver"
                          + (f", nor have {len(undriven) - 1} more" if len(undriven) > 1 else ""))

    header = [f"* {module} routed by the kit's flow, {len(lines)} cells on the kit's standard-cell models"]
    for cell, count in sorted(dropped.items()):
        header.append(f"* dropped {count} {cell}, which has no devices")
    header.append(f".subckt {module} vdd vss {' '.join(name for _, name in bits)}")
    return "\n".join(header + lines + [f".ends {module}"]) + "\n", len(lines), dropped


def write(source, out, library=LIBRARY, order=None, models=DIRECTIONS):
    source, library, models = pathlib.Path(source), pathlib.Path(library), pathlib.Path(models)
    for path in (source, library, models):
        if not path.is_file():
            raise RoutedError(f"missing {path}")
    text, count, dropped = convert(source.read_text(), library.read_text(), models.read_text(), order)
    # the library is included so that plain ngspice runs read the deck as it is
    pathlib.Path(out).write_text(f".include {library}\n" + text)
    return count, dropped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", nargs="?", default=str(ROOT / "build/flow/kf_tune.routed.v"))
    parser.add_argument("--library", default=str(LIBRARY))
    parser.add_argument("--out", default=str(ROOT / "build/flow/kf_tune.spice"))
    parser.add_argument("--models", default=str(DIRECTIONS))
    parser.add_argument("--ports", nargs="+", default=PORTS)
    args = parser.parse_args()
    count, dropped = write(args.source, args.out, args.library, args.ports, args.models)
    print(f"cells {count}, dropped {sum(dropped.values())} without devices")


if __name__ == "__main__":
    main()
