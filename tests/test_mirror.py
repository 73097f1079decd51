import numpy as np
import pytest

import mirror


def currents(reference, stage1, stage2):
    time = np.linspace(0, 3e-6, 301)
    ones = np.ones_like(time)
    return {"time": time, "i_ref": reference * ones, "i_stage1": stage1 * ones, "i_stage2": stage2 * ones}


def test_exact_ratios_give_zero():
    _, errors, worst = mirror.mirror_errors(currents(80e-6, 2.0e-3, 5.5e-3), {"stage1": 25, "stage2": 68.75}, 2.5e-6)
    assert worst == pytest.approx(0, abs=1e-9)


def test_known_error_and_sign():
    _, errors, worst = mirror.mirror_errors(currents(80e-6, 2.2e-3, 5.5e-3), {"stage1": 25, "stage2": 68.75}, 2.5e-6)
    assert errors["stage1"] == pytest.approx(10.0)
    assert worst == pytest.approx(10.0)
    _, _, low = mirror.mirror_errors(currents(80e-6, 1.0e-3, 5.5e-3), {"stage1": 25, "stage2": 68.75}, 2.5e-6)
    assert low == pytest.approx(-50.0)


@pytest.mark.parametrize("first, second", [(2.1e-3, 4.4e-3), (1.6e-3, 5.775e-3)])
def test_worst_in_either_order(first, second):
    _, errors, worst = mirror.mirror_errors(currents(80e-6, first, second), {"stage1": 25, "stage2": 68.75}, 2.5e-6)
    expected = max(errors.values(), key=abs)
    assert worst == pytest.approx(expected)
    assert abs(worst) == pytest.approx(20.0)


def test_average_skips_the_start():
    table = currents(80e-6, 2.0e-3, 5.5e-3)
    table["i_stage1"] = np.where(table["time"] < 2e-6, 0.0, 2.0e-3)
    _, errors, _ = mirror.mirror_errors(table, {"stage1": 25, "stage2": 68.75}, 2.5e-6)
    assert errors["stage1"] == pytest.approx(0, abs=1e-6)


def test_dead_reference_fails():
    with pytest.raises(mirror.MeasureError):
        mirror.mirror_errors(currents(0.0, 2.0e-3, 5.5e-3), {"stage1": 25, "stage2": 68.75}, 2.5e-6)


def test_missing_file_fails(tmp_path, capsys):
    assert mirror.main([str(tmp_path / "none.txt"), "--ratio1", "25", "--ratio2", "68.75"]) == 1
    assert "no such file" in capsys.readouterr().err
