import pytest

from kanfilt import routed

# written the way the flow's write_verilog writes a routed design
NETLIST = r"""module pair (a,
    y,
    bus);
 input a;
 output y;
 output [1:0] bus;

 wire \state[0] ;
 wire _1_;

 sky130_fd_sc_hd__inv_1 _0_ (.A(a),
    .Y(\state[0] ));
 sky130_fd_sc_hd__dfrtp_1 \state_reg[1]$_DFF_  (.CLK(\state[0] ),
    .D(a),
    .RESET_B(_1_),
    .Q(bus[1]));
 sky130_fd_sc_hd__inv_1 _2_ (.A(a),
    .Y(_1_));
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_1 ();
 assign y = \state[0] ;
 assign bus[0] = _1_;
endmodule
"""

LIBRARY = """* cells as the kit writes them
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__decap_4 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=1.05e+06u
.ends
"""


# pin directions as the kit's Verilog models of the cells give them
MODELS = """module sky130_fd_sc_hd__inv_1 (
    Y,
    A
);

    output Y;
    input  A;

    supply1 VPWR;
    supply0 VGND;
endmodule
module sky130_fd_sc_hd__dfrtp_1 (
    Q      ,
    CLK    ,
    D      ,
    RESET_B
);

    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;

endmodule
module sky130_fd_sc_hd__decap_4 ();

    supply1 VPWR;
    supply0 VGND;
endmodule
"""


def lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_two_cells_on_the_library_pin_order():
    text, count, dropped = routed.convert(NETLIST, LIBRARY, MODELS)
    body = lines(text)
    assert body[0] == ".subckt pair vdd vss a y bus0 bus1"
    # the assignments name the inner nets after the ports that they drive
    assert "x_0_ a vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in body
    assert "xstate_reg_1___DFF_ y a bus0 vss vss vdd vdd bus1 sky130_fd_sc_hd__dfrtp_1" in body
    assert "x_2_ a vss vss vdd vdd bus0 sky130_fd_sc_hd__inv_1" in body
    assert body[-1] == ".ends pair"
    assert count == 4


def test_cells_without_devices_are_dropped_and_decap_kept():
    text, count, dropped = routed.convert(NETLIST, LIBRARY, MODELS)
    assert dropped == {"sky130_fd_sc_hd__fill_1": 1, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    assert "xFILLER_0_1 vss vss vdd vdd sky130_fd_sc_hd__decap_4" in text
    assert "* dropped 1 sky130_fd_sc_hd__fill_1, which has no devices" in text


def test_unused_output_floats_alone():
    netlist = NETLIST.replace(".Q(bus[1])", ".Q()")
    text, _, _ = routed.convert(netlist, LIBRARY, MODELS)
    assert "vdd open_state_reg_1___DFF__q sky130_fd_sc_hd__dfrtp_1" in text


def test_ports_follow_the_given_order():
    text, _, _ = routed.convert(NETLIST, LIBRARY, MODELS, ["bus", "y", "a"])
    assert ".subckt pair vdd vss bus0 bus1 y a" in text


def test_port_missing_from_the_order_fails():
    with pytest.raises(routed.RoutedError):
        routed.convert(NETLIST, LIBRARY, MODELS, ["bus", "a"])


def test_garbled_line_fails():
    garbled = NETLIST.replace(".D(a),", ".D(a) junk,")
    with pytest.raises(routed.RoutedError):
        routed.convert(garbled, LIBRARY, MODELS)


def test_pin_not_on_the_cell_fails():
    with pytest.raises(routed.RoutedError):
        routed.convert(NETLIST.replace(".Y(", ".Z("), LIBRARY, MODELS)


def test_cell_not_in_the_library_fails():
    with pytest.raises(routed.RoutedError):
        routed.convert(NETLIST.replace("inv_1 _0_", "inv_2 _0_"), LIBRARY, MODELS)


def test_missing_file_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    models = tmp_path / "cells.v"
    models.write_text(MODELS)
    source = tmp_path / "pair.v"
    source.write_text(NETLIST)
    with pytest.raises(routed.RoutedError):
        routed.write(tmp_path / "absent.v", tmp_path / "out.spice", library, models=models)
    with pytest.raises(routed.RoutedError):
        routed.write(source, tmp_path / "out.spice", library, models=tmp_path / "absent.v")
    assert not (tmp_path / "out.spice").exists()


def test_written_file_includes_the_library(tmp_path):
    source, library, models = tmp_path / "pair.v", tmp_path / "cells.spice", tmp_path / "cells.v"
    source.write_text(NETLIST)
    library.write_text(LIBRARY)
    models.write_text(MODELS)
    routed.write(source, tmp_path / "pair.spice", library, models=models)
    text = (tmp_path / "pair.spice").read_text()
    assert text.splitlines()[0] == f".include {library}"
    assert ".subckt pair vdd vss a y bus0 bus1" in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".D(a),\n", ""),
    lambda text: text.replace(".D(a),", ".D(),"),
    lambda text: text.replace(".RESET_B(_1_),", ""),
])
def test_unconnected_input_fails(change):
    with pytest.raises(routed.RoutedError, match="is not connected"):
        routed.convert(change(NETLIST), LIBRARY, MODELS)


def test_input_on_a_net_without_driver_fails():
    # without _2_, nothing drives the reset net, which the output port bus[0] only reads
    netlist = NETLIST.replace(" sky130_fd_sc_hd__inv_1 _2_ (.A(a),\n    .Y(_1_));\n", "")
    assert netlist != NETLIST
    with pytest.raises(routed.RoutedError, match=r"net bus0 into state_reg\[1\]\$_DFF_ has no driver"):
        routed.convert(netlist, LIBRARY, MODELS)


def test_cell_without_directions_fails():
    models = MODELS.replace("module sky130_fd_sc_hd__inv_1", "module sky130_fd_sc_hd__inv_9")
    with pytest.raises(routed.RoutedError, match="no pin directions"):
        routed.convert(NETLIST, LIBRARY, models)
    models = MODELS.replace("    input  D      ;\n", "")
    with pytest.raises(routed.RoutedError, match="pin D of sky130_fd_sc_hd__dfrtp_1 has no direction"):
        routed.convert(NETLIST, LIBRARY, models)


def test_directions_of_the_kit_cells():
    found = routed.directions(MODELS)
    assert found["sky130_fd_sc_hd__inv_1"] == {"Y": "output", "A": "input"}
    assert found["sky130_fd_sc_hd__dfrtp_1"] == {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"}
    assert found["sky130_fd_sc_hd__decap_4"] == {}
