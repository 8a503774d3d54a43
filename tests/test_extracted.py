import pytest

from kanfilt import extracted

NETLIST = """* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell out vss in
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=3.6
X1 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=3.6
X2 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3
+ as=0.2 ps=1 w=1 l=3.6
X3 out in mid vss sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.35
X4 mid in vss vss sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.35
X5 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1.03 l=3.6
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=3.6
C0 out vss 1.5f
C1 mid in 0.25f $ **FLOATING
.ends
"""


def fets(devices):
    return [device for device in devices if "fet" in device["model"]]


def test_three_fingers_merge_into_one_device():
    _, devices, _ = extracted.read(NETLIST)
    merged = extracted.merge(devices)
    fingers = [device for device in fets(merged) if device["parameters"]["nf"] == 3]
    assert len(fingers) == 1
    assert fingers[0]["parameters"]["w"] == pytest.approx(3.0)
    assert fingers[0]["nodes"] == ["out", "in", "vss", "vss"]


def test_swapped_finger_keeps_its_junctions_on_their_nets():
    _, devices, _ = extracted.read(NETLIST)
    finger = next(device for device in extracted.merge(devices) if device["parameters"]["nf"] == 3)
    # the drain is out, where the swapped finger has its source side
    assert finger["parameters"]["ad"] == pytest.approx(0.29 + 0.29 + 0.2)
    assert finger["parameters"]["as"] == pytest.approx(0.29 + 0.29 + 0.4)
    assert finger["parameters"]["pd"] == pytest.approx(2.58 + 2.58 + 1)
    assert finger["parameters"]["ps"] == pytest.approx(2.58 + 2.58 + 3)


def test_series_pair_and_other_finger_width_stay_apart():
    _, devices, capacitors = extracted.read(NETLIST)
    merged = extracted.merge(devices)
    assert len(fets(merged)) == 4
    series = [device for device in merged if "pfet" in device["model"]]
    assert sorted(tuple(device["nodes"][::2]) for device in series) == [("mid", "vss"), ("out", "mid")]
    wide = [device for device in fets(merged) if device["parameters"]["w"] == pytest.approx(1.03)]
    assert len(wide) == 1 and wide[0]["parameters"]["nf"] == 1
    assert len([device for device in merged if "cap_mim" in device["model"]]) == 1
    assert [capacitor[3] for capacitor in capacitors] == pytest.approx([1.5e-15, 0.25e-15])


def test_shorted_dummies_are_dropped():
    _, devices, _ = extracted.read(NETLIST)
    merged = extracted.merge(devices)
    assert not [device for device in merged if set(device["nodes"]) == {"vss"}]
    assert len(merged) == 5


def test_written_subcircuit_takes_the_schematic_port_order(tmp_path):
    source = tmp_path / "cell.magic.spice"
    source.write_text(NETLIST)
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell in out vss\n.ends cell\n")
    out = tmp_path / "cell.extracted.spice"
    assert extracted.write(source, schematic, out) == (9, 5, 2)
    text = out.read_text()
    assert ".subckt cell in out vss" in text
    assert "C1 mid in 0.25f" in text
    # the merged fingers as one finger's width and junctions, counted by m and mult
    line = next(line for line in text.splitlines() if line.startswith("X") and " out in vss vss " in line
                and "w=1 " in line)
    assert "nf=1 m=3 mult=3" in line
    assert "ad=0.26 " in line and "as=0.326667 " in line
    assert "nf=3" not in text and "w=3 " not in text


def test_wrong_ports_fail(tmp_path):
    source = tmp_path / "cell.magic.spice"
    source.write_text(NETLIST)
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell in out vdd\n.ends cell\n")
    with pytest.raises(extracted.ExtractionError):
        extracted.write(source, schematic, tmp_path / "out.spice")


def test_piece_without_a_device_fails(tmp_path):
    source = tmp_path / "cell.magic.spice"
    source.write_text(NETLIST.replace(".ends", "C2 m3_100_200# out 0.3f\nC3 m3_100_200# vss 0.1f\n.ends"))
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell in out vss\n.ends cell\n")
    with pytest.raises(extracted.ExtractionError, match="m3_100_200#"):
        extracted.write(source, schematic, tmp_path / "out.spice")


def test_floating_lists_only_nodes_without_a_device():
    ports, devices, capacitors = extracted.read(NETLIST.replace(".ends", "C2 loose out 0.3f\n.ends"))
    assert extracted.floating(ports, devices, capacitors) == ["loose"]
    assert extracted.floating(ports, devices, capacitors[:-1]) == []


@pytest.mark.parametrize("line", [
    "X7 out in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6",
    "X7 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=three",
    "R0 out vss 100",
    "X7 out in vss vss nfet w=1 l=3.6",
])
def test_garbled_line_fails(line):
    with pytest.raises(extracted.ExtractionError):
        extracted.read(NETLIST.replace(".ends", line + "\n.ends"))


def test_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted.write(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path / "out.spice")
    with pytest.raises(extracted.ExtractionError):
        extracted.read(NETLIST.replace(".ends", ""))


def test_differential_wiring_load():
    capacitors = [("C0", "p", "n", 100e-15), ("C1", "p", "vss", 40e-15), ("C2", "vss", "n", 60e-15),
                  ("C3", "q", "vss", 500e-15)]
    assert extracted.wiring(capacitors, "p", "n") == pytest.approx(125e-15)
    assert extracted.wiring(capacitors, "n", "p") == pytest.approx(125e-15)


STATES = [("C0", "outp", "outn", 300e-15), ("C1", "outp", "vss", 400e-15), ("C2", "outn", "vss", 392e-15),
          ("C3", "outp", "x2n", 6e-15), ("C4", "outn", "x2p", 7e-15), ("C5", "x2p", "vss", 500e-15),
          ("C6", "x2n", "vss", 500e-15), ("C7", "x2p", "x2n", 80e-15), ("C8", "x3p", "vss", 50e-15),
          ("C9", "x3n", "vss", 50e-15)]


def test_side_loads_keep_each_side_apart():
    loads = extracted.side_loads(STATES, "outp", "outn")
    assert loads["outp"]["vss"] == pytest.approx(400e-15)
    assert loads["outn"]["vss"] == pytest.approx(392e-15)
    assert loads["outp"]["other"] == pytest.approx(6e-15)
    assert loads["outn"]["other"] == pytest.approx(7e-15)


def test_couplings_between_states_are_listed_one_by_one():
    result = extracted.couplings(STATES, extracted.STATES)
    assert result == {("outp", "x2n"): pytest.approx(6e-15), ("outn", "x2p"): pytest.approx(7e-15)}


@pytest.mark.parametrize("first, second", [(400e-15, 389e-15), (389e-15, 400e-15)])
def test_unbalanced_side_fails_in_either_order(first, second):
    capacitors = [("C1", "outp", "vss", first), ("C2", "outn", "vss", second)]
    failures = extracted.unbalanced(capacitors, [("outp", "outn")])
    assert [(plus, minus, kind) for plus, minus, kind, _, _ in failures] == [("outp", "outn", "vss")]


def test_balanced_sides_pass():
    assert extracted.unbalanced(STATES) == []


def test_per_unit_figures():
    coupling, side = extracted.per_unit(STATES, "x2p", "x2n", 10)
    assert coupling == pytest.approx(8e-15)
    assert side == pytest.approx((507e-15 + 506e-15) / 2 / 10)


def balance(tmp_path, outp_ff, monkeypatch):
    netlist = tmp_path / "core.spice"
    netlist.write_text(f".subckt kf_core outp outn x2p x2n x3p x3n vss\nC0 outp vss {outp_ff}f\nC1 outn vss 400f\n"
                       "C2 x2p vss 500f\nC3 x2n vss 500f\nC4 x3p vss 550f\nC5 x3n vss 550f\n.ends kf_core\n")
    monkeypatch.setattr("sys.argv", ["extracted", "--balance", str(netlist)])
    extracted.main()


def test_balance_command_fails_on_one_heavy_side(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="differ by more than 10 fF"):
        balance(tmp_path, 411, monkeypatch)
    balance(tmp_path, 409, monkeypatch)


def test_balance_command_fails_on_a_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["extracted", "--balance", str(tmp_path / "missing.spice")])
    with pytest.raises(OSError):
        extracted.main()
