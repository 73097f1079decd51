import numpy as np
import pytest

import mirror
from conftest import ROOT, write_table

RATIOS = {"stage1": 25, "stage2": 68.75}
ARGUMENTS = ["--ratio1", "25", "--ratio2", "68.75"]


def currents(reference, stage1, stage2):
    time = np.linspace(0, 3e-6, 301)
    ones = np.ones_like(time)
    return {"time": time, "i_ref": reference * ones, "i_stage1": stage1 * ones, "i_stage2": stage2 * ones}


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_exact_ratios_give_zero():
    _, errors = mirror.mirror_errors(currents(80e-6, 2.0e-3, 5.5e-3), RATIOS, 2.5e-6)
    assert errors["stage1"] == pytest.approx(0, abs=1e-9)
    assert errors["stage2"] == pytest.approx(0, abs=1e-9)


def test_known_error_and_sign():
    reference, errors = mirror.mirror_errors(currents(80e-6, 2.2e-3, 4.4e-3), RATIOS, 2.5e-6)
    assert reference == pytest.approx(80e-6)
    assert errors["stage1"] == pytest.approx(10.0)
    assert errors["stage2"] == pytest.approx(-20.0)


@pytest.mark.parametrize("stage1, stage2, expected", [(2.1e-3, 4.4e-3, 5.0), (1.6e-3, 5.775e-3, -20.0)])
def test_opposite_errors_report_the_named_stage(tmp_path, capsys, stage1, stage2, expected):
    # Both orders of the larger error, so a per-sample worst would show
    path = write_table(tmp_path / "currents.txt", currents(80e-6, stage1, stage2))
    assert mirror.main([str(path)] + ARGUMENTS) == 0
    printed = figures(capsys.readouterr().out)
    assert mirror.REPORTED_STAGE == "stage1"
    assert printed["error_pct"] == pytest.approx(expected)
    assert printed["error1_pct"] == pytest.approx(expected)
    assert printed["error2_pct"] == pytest.approx((stage2 / (68.75 * 80e-6) - 1) * 100)
    assert printed["iref_ua"] == pytest.approx(80.0)


def test_average_skips_the_start():
    table = currents(80e-6, 2.0e-3, 5.5e-3)
    table["i_stage1"] = np.where(table["time"] < 2e-6, 0.0, 2.0e-3)
    _, errors = mirror.mirror_errors(table, RATIOS, 2.5e-6)
    assert errors["stage1"] == pytest.approx(0, abs=1e-6)


def test_dead_reference_fails():
    with pytest.raises(mirror.MeasureError):
        mirror.mirror_errors(currents(0.0, 2.0e-3, 5.5e-3), RATIOS, 2.5e-6)


def test_missing_stage_fails(tmp_path, capsys):
    table = currents(80e-6, 2.0e-3, 5.5e-3)
    del table["i_stage2"]
    path = write_table(tmp_path / "currents.txt", table)
    assert mirror.main([str(path)] + ARGUMENTS) == 1
    assert "no vector i_stage2" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert mirror.main([str(tmp_path / "none.txt")] + ARGUMENTS) == 1
    captured = capsys.readouterr()
    assert "no such file" in captured.err
    assert "error_pct" not in captured.out


def test_garbled_file_fails(capsys):
    assert mirror.main([str(ROOT / "tests" / "cases" / "garbled_currents.txt")] + ARGUMENTS) == 1
    captured = capsys.readouterr()
    assert "unreadable number" in captured.err
    assert "error_pct" not in captured.out
