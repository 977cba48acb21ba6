# ----------------------------------------------------------------------------
# test_write_spice.py  Decoder netlist from the flow's final Verilog
# ----------------------------------------------------------------------------
import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("write_spice", ROOT / "rtl" / "write_spice.py")
write_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_spice)


@pytest.fixture
def decoder_cases(cases):
    return cases / "decoder"


@pytest.fixture
def kit(decoder_cases):
    return write_spice.read_kit(decoder_cases / "kit.spice")


def variant(decoder_cases, old, new):
    text = (decoder_cases / "routed.v").read_text()
    assert old in text
    return text.replace(old, new, 1)


def subcircuit(netlist):
    lines = netlist.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt lp_decode ")))
    return lines[start:lines.index(".ends lp_decode") + 1]


# ---------------------------------------------------------------- known answer
def test_routed_netlist(decoder_cases, kit):
    netlist = write_spice.write_netlist((decoder_cases / "routed.v").read_text(), kit)
    assert subcircuit(netlist) == [
        ".subckt lp_decode TEST_EN SEL1 SEL0 PD EN SDET SREP SI1 SI3 SLEEP AWAKE VDD VSS",
        "X_0_ n_net1 VSS VSS VDD VDD AWAKE sky130_fd_sc_hd__inv_1",
        "X_1_ n_net1 TEST_EN VSS VSS VDD VDD EN sky130_fd_sc_hd__and2b_2",
        "X_2_ n_net1 SEL0 SEL1 TEST_EN VSS VSS VDD VDD SDET sky130_fd_sc_hd__nor4b_2",
        "X_3_ n_net1 SEL0 SEL1 TEST_EN VSS VSS VDD VDD SI3 sky130_fd_sc_hd__and4b_2",
        "X_4_ n_net1 SEL0 SEL1 TEST_EN VSS VSS VDD VDD SI1 sky130_fd_sc_hd__and4bb_2",
        "X_5_ n_net1 SEL1 TEST_EN SEL0 VSS VSS VDD VDD SREP sky130_fd_sc_hd__and4bb_2",
        "Xinput1 PD VSS VSS VDD VDD n_net1 sky130_fd_sc_hd__clkdlybuf4s15_1",
        "Xoutput2 n_net1 VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__clkdlybuf4s15_1",
        "XFILLER_0_0 VSS VSS VDD VDD sky130_fd_sc_hd__decap_4",
        ".ends lp_decode",
    ]


def test_kit_cells_follow_once(decoder_cases, kit):
    netlist = write_spice.write_netlist((decoder_cases / "routed.v").read_text(), kit)
    subcircuits = [line.split()[1] for line in netlist.splitlines() if line.startswith(".subckt ")]
    assert subcircuits == ["lp_decode", "sky130_fd_sc_hd__and2b_2", "sky130_fd_sc_hd__and4b_2",
                           "sky130_fd_sc_hd__and4bb_2", "sky130_fd_sc_hd__clkdlybuf4s15_1",
                           "sky130_fd_sc_hd__decap_4", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor4b_2"]
    assert "+ X\n" in netlist


def test_continued_kit_header(kit):
    assert kit["sky130_fd_sc_hd__and4bb_2"][0] == ["A_N", "B_N", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert kit["sky130_fd_sc_hd__tapvpwrvgnd_1"][2] is False


def test_constants_tie_to_supplies(decoder_cases, kit):
    text = variant(decoder_cases, ".B(TEST_EN)", ".B(1'b1)")
    text = text.replace(".D(TEST_EN),\n    .X(SI3)", ".D(1'b0),\n    .X(SI3)")
    lines = subcircuit(write_spice.write_netlist(text, kit))
    assert "X_1_ n_net1 VDD VSS VSS VDD VDD EN sky130_fd_sc_hd__and2b_2" in lines
    assert "X_3_ n_net1 SEL0 SEL1 VSS VSS VSS VDD VDD SI3 sky130_fd_sc_hd__and4b_2" in lines


def test_command_writes_file(decoder_cases, tmp_path):
    output = tmp_path / "lp_decode.spice"
    write_spice.main([str(decoder_cases / "routed.v"), str(decoder_cases / "kit.spice"), str(output)])
    assert output.read_text().startswith("* lp_decode.spice")


# ---------------------------------------------------------------- ports
def test_port_missing_from_pin_list_fails(decoder_cases, kit):
    text = variant(decoder_cases, "input [1:0] SEL;", "input [2:0] SEL;")
    with pytest.raises(write_spice.NetlistError, match=r"SEL\[2\]"):
        write_spice.write_netlist(text, kit)


def test_pin_missing_from_ports_fails(decoder_cases, kit):
    text = variant(decoder_cases, "    SREP,\n", "").replace(" output SREP;\n", "")
    with pytest.raises(write_spice.NetlistError, match="SREP"):
        write_spice.write_netlist(text, kit)


def test_assign_joining_two_ports_fails(decoder_cases, kit):
    text = variant(decoder_cases, "assign \\sel_low[0]  = SEL[1];", "assign SLEEP = PD;")
    with pytest.raises(write_spice.NetlistError, match="PD and SLEEP"):
        write_spice.write_netlist(text, kit)


# ---------------------------------------------------------------- cells
def test_unknown_cell_fails(decoder_cases, kit):
    text = variant(decoder_cases, "sky130_fd_sc_hd__inv_1 _0_", "sky130_fd_sc_hd__inv_7 _0_")
    with pytest.raises(write_spice.NetlistError, match="inv_7 is not a kit cell"):
        write_spice.write_netlist(text, kit)


def test_unknown_tap_is_not_an_unknown_cell(decoder_cases, kit):
    text = variant(decoder_cases, "tapvpwrvgnd_1 TAP_1", "tapvpwrvgnd_2 TAP_1")
    assert "TAP_1" not in write_spice.write_netlist(text, kit)


def test_unconnected_input_fails(decoder_cases, kit):
    text = variant(decoder_cases, ".A(PD)", ".A()")
    with pytest.raises(write_spice.NetlistError, match="pin A"):
        write_spice.write_netlist(text, kit)


def test_pin_not_on_cell_fails(decoder_cases, kit):
    text = variant(decoder_cases, ".A(PD)", ".A(PD), .B(PD)")
    with pytest.raises(write_spice.NetlistError, match="no pin B"):
        write_spice.write_netlist(text, kit)


# ---------------------------------------------------------------- garbled files
@pytest.mark.parametrize("old, new", [
    ("endmodule", ""),
    (" output EN;\n", " output EN\n"),
    (".A(PD)", ".A(PD"),
    ("module lp_decode", "module lp_dekode"),
    (" input PD;\n", " input PD;\n #1;\n"),
    ("sky130_fd_sc_hd__inv_1 _0_ (", "sky130_fd_sc_hd__inv_1 _0_ {"),
])
def test_garbled_netlist_fails(decoder_cases, kit, old, new):
    with pytest.raises(write_spice.NetlistError):
        write_spice.write_netlist(variant(decoder_cases, old, new), kit)


def test_command_exits_on_garbled_or_missing_file(decoder_cases, tmp_path):
    garbled = tmp_path / "6_final.v"
    garbled.write_text(variant(decoder_cases, "endmodule", "")[:-200])
    kit_path = str(decoder_cases / "kit.spice")
    for source in (garbled, tmp_path / "none.v"):
        with pytest.raises(SystemExit, match="write_spice"):
            write_spice.main([str(source), kit_path, str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


def test_empty_kit_fails(tmp_path):
    (tmp_path / "kit.spice").write_text("* nothing\n")
    with pytest.raises(write_spice.NetlistError):
        write_spice.read_kit(tmp_path / "kit.spice")
