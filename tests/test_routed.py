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


def lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_two_cells_on_the_library_pin_order():
    text, count, dropped = routed.convert(NETLIST, LIBRARY)
    body = lines(text)
    assert body[0] == ".subckt pair vdd vss a y bus0 bus1"
    # the assignments name the inner nets after the ports that they drive
    assert "x_0_ a vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in body
    assert "xstate_reg_1___DFF_ y a bus0 vss vss vdd vdd bus1 sky130_fd_sc_hd__dfrtp_1" in body
    assert body[-1] == ".ends pair"
    assert count == 3


def test_cells_without_devices_are_dropped_and_decap_kept():
    text, count, dropped = routed.convert(NETLIST, LIBRARY)
    assert dropped == {"sky130_fd_sc_hd__fill_1": 1, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    assert "xFILLER_0_1 vss vss vdd vdd sky130_fd_sc_hd__decap_4" in text
    assert "* dropped 1 sky130_fd_sc_hd__fill_1, which has no devices" in text


def test_unused_output_floats_alone():
    netlist = NETLIST.replace(".Q(bus[1])", ".Q()")
    text, _, _ = routed.convert(netlist, LIBRARY)
    assert "vdd open_state_reg_1___DFF__q sky130_fd_sc_hd__dfrtp_1" in text


def test_ports_follow_the_given_order():
    text, _, _ = routed.convert(NETLIST, LIBRARY, ["bus", "y", "a"])
    assert ".subckt pair vdd vss bus0 bus1 y a" in text


def test_port_missing_from_the_order_fails():
    with pytest.raises(routed.RoutedError):
        routed.convert(NETLIST, LIBRARY, ["bus", "a"])


def test_garbled_line_fails():
    garbled = NETLIST.replace(".D(a),", ".D(a) junk,")
    with pytest.raises(routed.RoutedError):
        routed.convert(garbled, LIBRARY)


def test_pin_not_on_the_cell_fails():
    with pytest.raises(routed.RoutedError):
        routed.convert(NETLIST.replace(".Y(", ".Z("), LIBRARY)


def test_cell_not_in_the_library_fails():
    with pytest.raises(routed.RoutedError):
        routed.convert(NETLIST.replace("inv_1 _0_", "inv_2 _0_"), LIBRARY)


def test_missing_file_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    with pytest.raises(routed.RoutedError):
        routed.write(tmp_path / "absent.v", tmp_path / "out.spice", library)
    assert not (tmp_path / "out.spice").exists()


def test_written_file_includes_the_library(tmp_path):
    source, library = tmp_path / "pair.v", tmp_path / "cells.spice"
    source.write_text(NETLIST)
    library.write_text(LIBRARY)
    routed.write(source, tmp_path / "pair.spice", library)
    text = (tmp_path / "pair.spice").read_text()
    assert text.splitlines()[0] == f".include {library}"
    assert ".subckt pair vdd vss a y bus0 bus1" in text
