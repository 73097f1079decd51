import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import verilog_to_spice  # noqa: E402

CASES = Path(__file__).parent / "cases"
KIT = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__or2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__clkdlybuf4s15_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__clkinv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__ha_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"],
    "sky130_fd_sc_hd__buf_4": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
}


def lines_of(spice):
    return [line.split() for line in spice.splitlines() if line and not line.startswith("*")]


def test_pins_follow_the_kit_order_not_the_verilog_order():
    spice = verilog_to_spice.convert((CASES / "tiny_mapped.v").read_text(), KIT)
    rows = lines_of(spice)
    assert rows[0] == [".subckt", "tiny", "clk", "d", "reset_n", "q", "vdd", "vss"]
    flop = next(row for row in rows if row[-1] == "sky130_fd_sc_hd__dfrtp_1")
    # the assign joins state[1] to the port q, so the flop drives q directly
    assert flop[1:-1] == ["clk", "_0_", "reset_n", "vss", "vss", "vdd", "vdd", "q"]
    inverter = next(row for row in rows if row[-1] == "sky130_fd_sc_hd__inv_1")
    assert inverter[1:-1] == ["d", "vss", "vss", "vdd", "vdd", "_0_"]


def test_reads_pin_order_from_kit_spice():
    text = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB\n+ VPB VPWR Y\nX0 Y A VPWR VPB p\n.ends\n"
    assert verilog_to_spice.read_cell_pins(text)["sky130_fd_sc_hd__inv_1"] == KIT["sky130_fd_sc_hd__inv_1"]


def test_unknown_cell_fails():
    with pytest.raises(verilog_to_spice.NetlistError, match="not in the kit"):
        verilog_to_spice.convert((CASES / "tiny_mapped.v").read_text(), {"sky130_fd_sc_hd__inv_1": KIT["sky130_fd_sc_hd__inv_1"]})


def test_unread_statement_fails():
    with pytest.raises(verilog_to_spice.NetlistError, match="unread statement"):
        verilog_to_spice.convert((CASES / "unknown_statement.v").read_text(), KIT)


def test_missing_file_fails(tmp_path, capsys):
    code = verilog_to_spice.main([str(tmp_path / "none.v"), str(tmp_path / "kit.spice"), str(tmp_path / "out.spice")])
    assert code == 1
    assert "verilog_to_spice:" in capsys.readouterr().err


def test_routed_netlist_keeps_gate_buffers_and_dummy_load():
    spice = verilog_to_spice.convert((CASES / "routed_fragment.v").read_text(), KIT)
    rows = {row[0]: row for row in lines_of(spice) if row[0].startswith("X")}
    assert rows["Xclock_gate"][1:-1] == ["clk", "net1", "vss", "vss", "vdd", "vdd", "gated_clock"]
    assert rows["Xinput1"][1:-1] == ["power_down", "vss", "vss", "vdd", "vdd", "net1"]
    # the clock tree's dummy load drives nothing
    assert rows["Xclkload0"][-2] == "open_clkload0_Y"
    assert rows["X_65_"][1:-1] == ["count_0", "net1", "vss", "vss", "vdd", "vdd", "_05_", "net2"]
    assert rows["Xcount_0__DFFE_PP0P_"][1:-1] == ["gated_clock", "_05_", "net1", "vss", "vss", "vdd", "vdd", "count_0"]


def test_kit_spice_has_every_routed_cell():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit.is_file():
        pytest.fail(f"no kit cell SPICE at {kit}")
    cell_pins = verilog_to_spice.read_cell_pins(kit.read_text())
    for cell, pins in KIT.items():
        assert cell_pins[cell] == pins


def test_names_that_fold_together_fail():
    text = (CASES / "routed_fragment.v").read_text()
    text = text.replace(" wire _05_;", " wire _05_;\n wire count_0;").replace(".COUT(_05_)", ".COUT(count_0)")
    with pytest.raises(verilog_to_spice.NetlistError, match="count_0"):
        verilog_to_spice.convert(text, KIT)


def test_port_order_follows_the_decks_not_the_flow():
    spice = verilog_to_spice.convert((CASES / "routed_fragment.v").read_text(), KIT,
                                     port_order=["power_down", "clk", "ready"])
    assert lines_of(spice)[0] == [".subckt", "frag", "power_down", "clk", "ready", "vdd", "vss"]


def test_port_order_with_a_missing_port_fails():
    with pytest.raises(verilog_to_spice.NetlistError, match="do not match"):
        verilog_to_spice.convert((CASES / "routed_fragment.v").read_text(), KIT, port_order=["clk", "ready"])
