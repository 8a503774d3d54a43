from kanfilt import core, synth

RAILS = [1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.30, 1.35, 1.40, 1.45]
CODES = [63, 56, 48, 40, 32, 24, 16, 8, 0]
FREQUENCIES = [1e6]
# the states swing up to 0.17 V at the specified input
CUBIC_SPAN = 0.2
DC_VECTORS = [f"v(reader{state}p,reader{state}n)" for state in range(4)] + [f"i(esweep{state})" for state in range(1, 4)]
CUBIC_STEP = 0.01

# the short circuit on each cell's outputs, 0.16 ohm at 1 MHz, and 1 kohm that holds them together at DC
# where an offset would drive a cell of net negative output conductance to a rail
SHORT_FARAD = 1e-6
SHORT_OHM = 1e3

# replica runs step the code downwards, so a replica that stops at a low code stays stopped
# the low codes run slowest and get longer segments
REPLICA_START_US = 6.0
REPLICA_SETTLE_US = 2.0


def segment_us(code):
    return 6.0 if code >= 32 else 12.0


# the core's current at its typical rail, 0.45 mA at 1.23 V, loads the replica's rail as in kf_top
CORE_LOAD_OHM = 2700.0


def cell_settings():
    design = synth.design()
    settings = []
    for name, row, column, value in design["cells"]:
        signal = design["fingers"][name]
        settings.append({"name": name, "row": row, "column": column, "sign": 1 if value > 0 else -1,
                         "signal": signal, "common": core.common_fingers(signal), "cross": core.CROSS_UM[name]})
    return settings


def cells_deck(header, netlist):
    lines = ["kanfilt model, transconductor cells and the unit capacitor against the rail",
             f".include {header}", f".include {netlist}", "",
             "vrail rail 0 1.2", ""]
    for cell in cell_settings():
        name = cell["name"]
        instance = f"signal={cell['signal']} common={cell['common']} cross={cell['cross']:g}"
        lines += [f"* {name}, driven with its outputs shorted, then driven at its outputs",
                  f"x{name}d rail 0 {name}dip {name}din {name}dop {name}don kf_gm {instance}",
                  f"e{name}dcm {name}dcm 0 poly(2) {name}dop 0 {name}don 0 0 0.5 0.5",
                  f"v{name}dip {name}dip {name}dcm dc 0 ac 0.5",
                  f"v{name}din {name}din {name}dcm dc 0 ac -0.5",
                  f"v{name}dsense {name}dop {name}dmid 0",
                  f"c{name}dshort {name}dmid {name}don {SHORT_FARAD:g}",
                  f"r{name}dshort {name}dmid {name}don {SHORT_OHM:g}",
                  f"x{name}o rail 0 {name}oip {name}oin {name}oop {name}oon kf_gm {instance}",
                  f"e{name}ocm {name}ocm 0 poly(2) {name}oop 0 {name}oon 0 0 0.5 0.5",
                  f"v{name}oip {name}oip {name}ocm 0",
                  f"v{name}oin {name}oin {name}ocm 0",
                  f"i{name}o {name}oon {name}oop dc 0 ac 1", ""]
    lines += ["* each state node as the core wires it, its writers' outputs swept apart by a floating source",
              "* while their common-mode inverters set its common mode, and one unit finger reading it into 1 kohm",
              "* the common mode moves with the square of the swing, and the reader turns that into its cubic term",
              "xvcm rail 0 trip kf_vcm",
              "vsweep sweep 0 0"]
    for state in range(1, 4):
        for cell in cell_settings():
            if cell["row"] == state - 1:
                lines.append(f"x{cell['name']}n rail 0 trip trip node{state}p node{state}n kf_gm "
                             f"signal={cell['signal']} common={cell['common']} cross={cell['cross']:g}")
        lines += [f"esweep{state} node{state}p node{state}n sweep 0 1",
                  f"xreader{state} rail 0 node{state}p node{state}n reader{state}p reader{state}n kf_gm signal=1 common=2",
                  f"rreader{state} reader{state}p reader{state}n 1k"]
    lines += ["* the input, whose common mode the driving stage holds",
              "esweep0p node0p trip sweep 0 0.5",
              "esweep0n node0n trip sweep 0 -0.5",
              "xreader0 rail 0 node0p node0n reader0p reader0n kf_gm signal=1 common=2",
              "rreader0 reader0p reader0n 1k", "",
              "* one unit capacitor cell of the array",
              f"xmim mimp 0 sky130_fd_pr__cap_mim_m3_1 w={core.UNIT_MIM_UM:g} l={core.UNIT_MIM_UM:g}",
              "vmim mimp 0 dc 0 ac 1", "",
              ".control"]
    names = [cell["name"] for cell in cell_settings()]
    ac_vectors = []
    for name in names:
        ac_vectors += [f"i(v{name}dsense)", f"i(v{name}dip)", f"i(v{name}din)", f"v({name}oop,{name}oon)"]
    ac_vectors.append("i(vmim)")
    for index, rail in enumerate(RAILS):
        lines += [f"alter vrail dc = {rail}",
                  "ac lin 1 1meg 1meg",
                  f"wrdata cells_ac_{index}.txt {' '.join(ac_vectors)}",
                  f"echo rail {index} {rail} > cells_rail_{index}.txt",
                  f"dc vsweep {-CUBIC_SPAN} {CUBIC_SPAN} {CUBIC_STEP}",
                  f"wrdata cells_dc_{index}.txt " + " ".join(DC_VECTORS),
                  "destroy all"]
    lines += ["echo cells done > cells_done.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_lines(code, trim, level):
    bits = [(f"vcode{bit}", (code >> bit) & 1) for bit in range(6)]
    bits += [("vtrim0", trim & 1), ("vtrim1", (trim >> 1) & 1)]
    return [f"alter {source} dc = {value * level:g}" for source, value in bits]


def circuit_includes(header, netlist, root):
    return [f".include {header}", f".include {netlist}",
            f".include {root}/cir/kf_replica.spice", f".include {root}/cir/kf_top.spice",
            f".include {root}/tb/fixture.inc"]


def rail_deck(header, netlist, root, level):
    lines = ["kanfilt model, rail against code with the core as its load"]
    lines += circuit_includes(header, netlist, root)
    lines += ["", ".control"]
    for index, code in enumerate(CODES):
        lines += code_lines(code, 2, level)
        lines += ["op", f"echo {code} $&v(xtop.rail) $&v(xtop.vtap) > rail_{index}.txt", "destroy all"]
    lines += ["echo rail done > rail_done.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def segment_windows():
    # code, start of its segment, start of its window and end, in seconds
    windows = []
    start = 0.0
    for index, code in enumerate(CODES):
        length = REPLICA_START_US if index == 0 else segment_us(code)
        end = start + length + (segment_us(code) if index == 0 else 0.0)
        windows.append((code, start * 1e-6, (end - segment_us(code) + REPLICA_SETTLE_US) * 1e-6, end * 1e-6))
        start = end
    return windows


def replica_stop_us():
    return segment_windows()[-1][3] * 1e6


def code_waveform(bit, level):
    # one segment a code, edges of 1 ns
    points = []
    for code, start, _, _ in segment_windows():
        value = level * ((code >> bit) & 1)
        if points:
            points.append((start, points[-1][1]))
            points.append((start + 1e-9, value))
        else:
            points.append((0.0, value))
    return " ".join(f"{time:.9g} {value:g}" for time, value in points)


def replica_deck(header, netlist, root, trim, level):
    lines = [f"kanfilt model, replica frequency against code at trim {trim}",
             f".include {header}", f".include {netlist}", f".include {root}/cir/kf_replica.spice",
             "* the frequency moves by under 0.05 % against reltol=1e-4, in a third of the time",
             ".options reltol=1e-3", "",
             "* the replica's own rail chain as kf_top wires it, logic through 100 ohm",
             "vvdd vdd 0 {vdd}",
             "vvref vrefsource 0 {vref}",
             "rvref vrefsource vref 1k",
             "ven ensource 0 {vdd}",
             "ren ensource en 100",
             "vreplica replicasource 0 pwl 0 0 1u 0 1.001u {vdd}",
             "rreplica replicasource repl_en 100"]
    for bit in range(6):
        lines += [f"vcode{bit} code{bit}source 0 pwl {code_waveform(bit, level)}",
                  f"rcode{bit} code{bit}source code{bit} 100"]
    for bit in range(2):
        lines += [f"vtrim{bit} trim{bit}source 0 {level * ((trim >> bit) & 1):g}",
                  f"rtrim{bit} trim{bit}source trim{bit} 100"]
    lines += ["xbias vdd 0 vref en pbias kf_bias",
              "xdac vdd 0 vref en code0 code1 code2 code3 code4 code5 vtap kf_dac",
              "xldo vdd 0 en pbias vtap rail kf_ldo",
              "xvcm rail 0 vcm kf_vcm",
              "xreplica vdd rail 0 pbias repl_en trim0 trim1 replicap replican kf_replica",
              "xslicer vdd 0 pbias repl_en replicap replican repl_clk kf_slicer",
              "cwire_rail rail 0 150f",
              "cwire_vtap vtap 0 50f",
              "cwire_pbias pbias 0 50f",
              "cclock repl_clk 0 5f",
              f"rcore rail 0 {CORE_LOAD_OHM:g}",
              "", ".control",
              "save replicap replican rail",
              f"tran 5n {replica_stop_us():g}u 0 20n",
              "let swing = v(replicap) - v(replican)",
              f"wrdata replica_{trim}.txt swing v(rail)",
              f"echo replica done > replica_{trim}_done.txt",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_deck(header, netlist, root, code, trim, level):
    lines = [f"kanfilt model bench, the whole circuit at code {code} and trim {trim}"]
    lines += circuit_includes(header, netlist, root)
    lines += ["", ".control"]
    lines += code_lines(code, trim, level)
    lines += ["save outp outn xtop.rail",
              "ac dec 40 10k 10meg",
              "let response = v(outp) - v(outn)",
              "wrdata transistor_ac.txt response",
              "echo transistor done > transistor_done.txt",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
