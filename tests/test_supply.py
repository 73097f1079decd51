import numpy as np
import pytest

import supply
from conftest import ROOT, write_table

VDD = 1.8
RELEASE = 33.25e-9


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def bench_table(ready_after=374e-9, ready_falls=1105e-9):
    """The supply bench's waveforms: released at 33.25 ns, asleep again from 1100 ns."""
    time = np.arange(0, 2110e-9, 0.5e-9)
    power_down = VDD - ramp(time, 32.75e-9, 33.75e-9, 0, VDD) + ramp(time, 1100e-9, 1101e-9, 0, VDD)
    ready = np.zeros_like(time)
    if ready_after is not None:
        rise = RELEASE + ready_after
        ready = ramp(time, rise - 0.5e-9, rise + 0.5e-9, 0, VDD) - ramp(time, ready_falls, ready_falls + 1e-9, 0, VDD)
    awake = (time > 150e-9) & (time < 1102e-9)
    return {
        "time": time,
        "i_supply": np.where(awake, -7.6e-3, -0.15e-6),
        "i_sequencer": np.where(awake, 20e-6, 1e-9),
        "i_stage1": np.where(awake, 2.0e-3, 0.0),
        "i_stage2": np.where(awake, 5.0e-3, 0.0),
        "v_ready": ready,
        "v_power_down": power_down,
    }


def test_known_averages():
    figures = supply.supply_figures(bench_table())
    assert figures["ready_ns"] == pytest.approx(374.0, abs=0.01)
    assert figures["active_ma"] == pytest.approx(7.6)
    assert figures["stage1_ma"] == pytest.approx(2.0)
    assert figures["stage2_ma"] == pytest.approx(5.0)
    assert figures["sequencer_ua"] == pytest.approx(20.0)
    assert figures["bias_ma"] == pytest.approx(0.58)
    assert figures["pd_ua"] == pytest.approx(0.15)


def test_average_interpolates_its_ends():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = 2 * time
    assert supply.window_average(time, value, 0.5, 3.5) == pytest.approx(4.0)
    assert supply.window_average(time, value, 1.0, 2.0) == pytest.approx(3.0)


def test_active_window_only():
    table = bench_table()
    table["i_stage2"] = np.where(table["time"] < 600e-9, 9e-3, table["i_stage2"])
    assert supply.supply_figures(table)["stage2_ma"] == pytest.approx(5.0)


@pytest.mark.parametrize("ready_after, ready_falls", [(401e-9, 1105e-9), (None, 0), (374e-9, 800e-9)])
def test_late_missing_or_dropped_ready_gives_no_figure(tmp_path, capsys, ready_after, ready_falls):
    path = write_table(tmp_path / "supply.txt", bench_table(ready_after, ready_falls))
    assert supply.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "ready" in captured.err
    assert " = " not in captured.out


def test_ready_just_in_time_passes(tmp_path, capsys):
    path = write_table(tmp_path / "supply.txt", bench_table(ready_after=399e-9))
    assert supply.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "ready_ns = 399" in out
    assert "stage1_ma = 2" in out


def test_missing_file_fails(tmp_path, capsys):
    assert supply.main([str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert supply.main([str(ROOT / "tests" / "cases" / "garbled_supply.txt")]) == 1
    assert "non-finite" in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path, capsys):
    table = bench_table()
    del table["v_ready"]
    assert supply.main([str(write_table(tmp_path / "supply.txt", table))]) == 1
    assert "no vector v_ready" in capsys.readouterr().err
