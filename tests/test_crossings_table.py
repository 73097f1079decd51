import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings_table

LOG = """== sf
sparams sf: s21_db=18.146, s11_db=-16.409, s12_db=-36.47, rollett_k=3.4487, delta=0.72908
row s21, met on the schematic: 18.146 dB (at least 9) at sf
startup sf: iref_ua=80.765
mirror sf: iref_ua=80.767, error_pct=-6.702
"""


def test_figures_land_in_their_columns(tmp_path):
    (tmp_path / "sf.log").write_text(LOG)
    (tmp_path / "fs.log").write_text(LOG.replace("sf", "fs").replace("18.146", "12.5"))
    output = tmp_path / "table.rst"
    assert crossings_table.main([str(tmp_path), "fs", "sf", "--output", str(output)]) == 0
    text = output.read_text()
    assert text.index("* - fs") < text.index("* - sf")
    fs_row = text[text.index("* - fs"):text.index("* - sf")]
    assert "- 12.5\n" in fs_row and "- 18.15" not in fs_row
    assert "- -6.702" in text


def test_missing_bench_is_printed_as_not_measured(tmp_path):
    (tmp_path / "sf.log").write_text(LOG.replace("startup sf: iref_ua=80.765\n", ""))
    output = tmp_path / "table.rst"
    assert crossings_table.main([str(tmp_path), "sf", "--output", str(output)]) == 0
    assert "not measured" in output.read_text()


def test_missing_log_fails(tmp_path, capsys):
    assert crossings_table.main([str(tmp_path), "sf", "--output", str(tmp_path / "t.rst")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "sf.log").write_text("sparams sf: s21_db=eighteen\n")
    with pytest.raises(crossings_table.TableError, match="unreadable"):
        crossings_table.read_figures([tmp_path / "sf.log"])
