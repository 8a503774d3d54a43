from kanfilt import core, synth

FINGERS = 5
DAMPING_FINGERS = 1


def netlist(design=None):
    design = design or synth.design()
    # half the filter's mean state capacitance, coefficient one, so the loop runs at w0
    capacitance = FINGERS * core.UNIT_CAPACITANCE * 1e15
    lines = [".subckt kf_replica vdd rail vss pbias repl_en trim0 trim1 outp outn",
             "xtrim vdd vss trim0 trim1 connect1 connect2 connect3 open1 open2 open3 kf_trim",
             "",
             "* enable logic and header",
             "xpoff off repl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4",
             "xnoff off repl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4",
             "* header 100 um wide drops about 1 mV, 0.3 % of frequency, at the replica's 70 uA",
             "xheader local off rail rail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=29 as=29 pd=120 ps=120",
             "",
             "* integrators and damping",
             f"xforward local vss x2p x2n outp outn kf_gm signal={FINGERS} common={core.common_fingers(FINGERS)}",
             f"xbackward local vss outn outp x2p x2n kf_gm signal={FINGERS} common={core.common_fingers(FINGERS)}",
             f"xdamping local vss outn outp outp outn kf_gm signal={DAMPING_FINGERS} "
             f"common={core.common_fingers(DAMPING_FINGERS)}",
             "xnegative vdd local vss pbias off outp outn kf_negative",
             "",
             "* preset holds x1 apart by the rail while disabled, so the loop starts from a large state",
             "* the pull-up is long, because its drain diode into the unpowered wells leaks while held",
             "xpresetup outp repl_en rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4",
             "xpresetdown outn off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6",
             "",
             "* state capacitors at trim 10"]
    nodes = ["outp outn", "x2p x2n"]
    gate_fingers = [FINGERS + 2 * core.common_fingers(FINGERS) + DAMPING_FINGERS
                    + 3 * core.common_fingers(DAMPING_FINGERS), FINGERS + 2 * core.common_fingers(FINGERS)]
    for state in range(2):
        plus, minus = nodes[state].split()
        parasitic_side = gate_fingers[state] * core.GATE_FF_PER_FINGER + core.WIRE_FF \
            + core.BOTTOM_PLATE_SHARE * capacitance
        lines += core.trimmed_state(state, plus, minus, capacitance, parasitic_side)
    lines += ["", "* estimated wire and bottom-plate loads"]
    for node in ("outp", "outn", "x2p", "x2n"):
        lines.append(f"cwire_{node} {node} vss {core.WIRE_FF + core.BOTTOM_PLATE_SHARE * capacitance:.1f}f")
    lines.append(".ends kf_replica")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    core.write("replica", netlist)
