import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import verilog_to_spice  # noqa: E402

CASES = Path(__file__).parent / "cases"
KIT = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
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
