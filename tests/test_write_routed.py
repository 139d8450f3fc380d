import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import write_routed  # noqa: E402
import write_spice  # noqa: E402

DEF = CASES / "routed_ctrl.def"
# A written SPEF case for the nets of routed_ctrl.def, in the form the flow's extraction takes:
# total capacitance per net, one net with its connection and capacitance sections, one escaped
# name. Each test writes it to its own folder.
SPEF_TEXT = """\
*SPEF "ieee 1481-1999"
*DESIGN "golds_ctrl"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 fire
*3 low
*4 seg[1]
*5 seg[2]
*6 mid\\[3\\]
*7 seg[3]
*8 seg[4]

*PORTS
clk I
fire I
low I
seg[1] O
seg[2] O
seg[3] O
seg[4] O

*D_NET *1 0.0042
*CONN
*P clk I
*I clkinv:A I *L 0.0017
*CAP
1 *1 0.0042
*RES
*END

*D_NET *2 0.0011
*END

*D_NET *3 0.0013
*END

*D_NET *4 0.0020
*END

*D_NET *5 0.0006
*END

*D_NET *6 0.0003
*END

*D_NET *7 0.0009
*END

*D_NET *8 0.0005
*END
"""
KIT = CASES / "routed_kit.spice"


def spef_case(tmp_path, text=SPEF_TEXT):
    path = tmp_path / "case.spef"
    path.write_text(text)
    return path


def written(tmp_path, def_text=None, spef_text=None):
    def_file = DEF
    if def_text is not None:
        def_file = tmp_path / "case.def"
        def_file.write_text(def_text)
    spef_file = spef_case(tmp_path, SPEF_TEXT if spef_text is None else spef_text)
    output = tmp_path / "golds_ctrl.sp"
    result = write_routed.write(def_file, spef_file, KIT, output)
    return result, output.read_text().splitlines()


def subckt(lines):
    start = lines.index(next(line for line in lines if line.startswith(".subckt golds_ctrl")))
    return lines[start:lines.index(".ends golds_ctrl") + 1]


# NETLIST

def test_ports_in_top_level_order(tmp_path):
    _, lines = written(tmp_path)
    assert subckt(lines)[0].split()[2:] == [
        "VDD", "VSS", "CLK", "RST_N", "FIRE", "LOW", "SEG1", "SEG2", "SEG3", "SEG4", "SEG5",
        "PSM", "CODE0", "CODE1", "CODE2", "WEND"]


def test_cells_and_pins(tmp_path):
    (counts, empty, cells, nets, total), lines = written(tmp_path)
    body = subckt(lines)
    instances = [line.split() for line in body if line.startswith("X")]
    assert cells == len(instances) == 6
    assert ["CLK", "VSS", "VSS", "VDD", "VDD", "SEG1", "sky130_fd_sc_hd__inv_1"] in \
        [words[1:] for words in instances]
    # escaped DEF names join the right pins
    assert ["LOW", "VSS", "VSS", "VDD", "VDD", "w_mid_3_", "sky130_fd_sc_hd__inv_1"] in \
        [words[1:] for words in instances]
    assert ["w_mid_3_", "VSS", "VSS", "VDD", "VDD", "SEG3", "sky130_fd_sc_hd__inv_1"] in \
        [words[1:] for words in instances]
    tie = next(words for words in instances if words[-1].endswith("conb_1"))
    assert tie[5] == "SEG4" and tie[6].startswith("open")
    assert counts == {"logic": 4, "tie": 1, "decap": 1, "tap": 1, "fill": 1}
    assert empty == {"tap", "fill"}
    assert not any("tapvpwrvgnd" in line or "fill_2" in line for line in body)
    assert ".subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR" in lines


def test_wire_loads(tmp_path):
    (_, _, _, nets, total), lines = written(tmp_path)
    loads = [line.split() for line in subckt(lines) if line.startswith("CW")]
    assert nets == len(loads) == 8
    assert all(words[2] == "VSS" for words in loads)
    values = {words[1]: words[3] for words in loads}
    assert values["CLK"] == "4.2000f"
    assert values["w_mid_3_"] == "0.3000f"
    assert values["SEG1"] == "2.0000f"
    assert total == pytest.approx(10.9e-15, rel=1e-9)


def test_femtofarad_unit(tmp_path):
    text = SPEF_TEXT.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    text = text.replace("*D_NET *1 0.0042", "*D_NET *1 4.2")
    _, lines = written(tmp_path, spef_text=text)
    assert "CW0 CLK VSS 4.2000f" in lines
    assert "CW1 FIRE VSS 0.0011f" in lines


# GARBLED OR MISSING INPUT

def test_net_without_capacitance_fails(tmp_path):
    text = SPEF_TEXT.replace("*D_NET *6 0.0003\n*END\n", "")
    with pytest.raises(SystemExit, match="no capacitance"):
        written(tmp_path, spef_text=text)


def test_unknown_capacitance_unit_fails(tmp_path):
    text = SPEF_TEXT.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF")
    with pytest.raises(SystemExit, match="C_UNIT"):
        written(tmp_path, spef_text=text)


def test_truncated_def_fails(tmp_path):
    text = DEF.read_text()
    with pytest.raises(SystemExit, match="NETS"):
        written(tmp_path, def_text=text[:text.index("END NETS")])


def test_short_component_list_fails(tmp_path):
    text = DEF.read_text().replace("COMPONENTS 8 ;", "COMPONENTS 9 ;")
    with pytest.raises(SystemExit, match="COMPONENTS declares 9"):
        written(tmp_path, def_text=text)


def test_garbled_connection_fails(tmp_path):
    text = DEF.read_text().replace("( lowinv A )", "( lowinv A")
    with pytest.raises(SystemExit, match="unparsed"):
        written(tmp_path, def_text=text)


def test_unconnected_input_fails(tmp_path):
    text = DEF.read_text().replace("    - low ( PIN low ) ( lowinv A ) + USE SIGNAL ;\n",
                                   "    - low ( PIN low ) + USE SIGNAL ;\n")
    with pytest.raises(SystemExit, match="pin A of lowinv"):
        written(tmp_path, def_text=text)


def test_missing_port_fails(tmp_path):
    text = DEF.read_text().replace("PINS 16 ;", "PINS 15 ;")
    text = text.replace("    - wend + NET wend + DIRECTION OUTPUT + USE SIGNAL ;\n", "")
    with pytest.raises(SystemExit, match="WEND"):
        written(tmp_path, def_text=text)


def test_cell_outside_kit_fails(tmp_path):
    text = DEF.read_text().replace("outinv sky130_fd_sc_hd__inv_1", "outinv sky130_fd_sc_hd__inv_8")
    with pytest.raises(SystemExit, match="not in the kit"):
        written(tmp_path, def_text=text)


def test_input_loads(tmp_path):
    inputs = tmp_path / "inputs.sp"
    write_routed.write(DEF, spef_case(tmp_path), KIT, tmp_path / "golds_ctrl.sp", inputs)
    lines = inputs.read_text().splitlines()
    body = lines[lines.index(".subckt golds_ctrl_inputs VDD VSS CLK RST_N FIRE LOW"):]
    cells = [line.split()[1] for line in body if line.startswith("X")]
    loads = [line.split()[1:] for line in body if line.startswith("CW")]
    assert sorted(cells) == ["CLK", "FIRE", "LOW"]
    assert sorted(loads) == [["CLK", "VSS", "4.2000f"], ["FIRE", "VSS", "1.1000f"],
                             ["LOW", "VSS", "1.3000f"]]
    assert body[-1] == ".ends golds_ctrl_inputs"


def test_kinds():
    kinds = {cell: write_routed.kind_of("sky130_fd_sc_hd__" + cell) for cell in [
        "dlclkp_1", "dlygate4sd3_1", "clkdlybuf4s50_1", "dfrtp_1", "dlxtp_1", "clkbuf_16",
        "buf_4", "conb_1", "decap_3", "diode_2", "tapvpwrvgnd_1", "fill_8", "nand2_1", "or2b_4"]}
    assert kinds == {
        "dlclkp_1": "clock gate", "dlygate4sd3_1": "delay cell", "clkdlybuf4s50_1": "delay cell",
        "dfrtp_1": "flop", "dlxtp_1": "latch", "clkbuf_16": "clock buffer", "buf_4": "buffer",
        "conb_1": "tie", "decap_3": "decap", "diode_2": "antenna diode", "tapvpwrvgnd_1": "tap",
        "fill_8": "fill", "nand2_1": "logic", "or2b_4": "logic"}


def test_antenna_diode_stops(tmp_path):
    text = DEF.read_text().replace("COMPONENTS 8 ;", "COMPONENTS 9 ;")
    text = text.replace("END COMPONENTS", "    - ANTENNA_1 sky130_fd_sc_hd__diode_2 + PLACED ( 13000 1000 ) N ;\nEND COMPONENTS")
    text = text.replace("    - low ( PIN low ) ( lowinv A ) + USE SIGNAL ;",
                        "    - low ( PIN low ) ( lowinv A ) ( ANTENNA_1 DIODE ) + USE SIGNAL ;")
    with pytest.raises(SystemExit, match="diode"):
        written(tmp_path, def_text=text)


# PARALLEL FINGERS

def test_parallel_fingers_merge():
    cell = [
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X",
        "X0 X n VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        "X1 VGND n X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        "X2 X n VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X3 VPWR n X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=2",
        "X4 VPWR n X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=2",
        "X5 n A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        "R0 VGND n sky130_fd_pr__res_generic_po w=480000u l=45000u",
        ".ends",
    ]
    merged = write_spice.merge_parallel(cell)
    assert merged[0] == cell[0] and merged[-1] == ".ends"
    # the drain and source of a finger may be written either way round
    assert merged[1] == cell[1] + " m=2"
    assert cell[2] not in merged
    # another width, another gate, or an m= already given: not merged
    assert cell[3] in merged and cell[6] in merged
    assert cell[4] in merged and cell[5] in merged
    assert cell[7] in merged
    assert len(merged) == len(cell) - 1


def test_kit_devices_get_junctions_from_their_width():
    # 0.65 um: ad = 0.29 x 0.65 um2, pd = 2 (0.65 + 0.29) um; a resistor is left alone
    line = "X2 X n VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=3"
    assert write_spice.with_junctions(line) == line + " ad=0.1885 as=0.1885 pd=1.88 ps=1.88"
    wide = write_spice.with_junctions("X3 VPWR n X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")
    assert wide.endswith(" ad=0.29 as=0.29 pd=2.58 ps=2.58")
    resistor = "R0 VGND n sky130_fd_pr__res_generic_po w=480000u l=45000u"
    assert write_spice.with_junctions(resistor) == resistor


def test_kit_device_without_width_or_with_junctions_stops():
    with pytest.raises(SystemExit):
        write_spice.with_junctions("X0 a b c d sky130_fd_pr__nfet_01v8 l=150000u")
    with pytest.raises(SystemExit):
        write_spice.with_junctions("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.1")
