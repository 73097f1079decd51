import math

import numpy as np
import pytest

import bursts


def test_trains_fill_ten_milliseconds():
    starts, burst = bursts.releases(10e-6, 100e-6)
    assert len(starts) == 100
    assert starts[1] - starts[0] == pytest.approx(100e-6)
    assert burst == 10e-6


def test_window_energy_between_samples():
    time = np.array([0.0, 1e-6, 2e-6])
    current = np.array([1e-3, 1e-3, 3e-3])
    # 1 mA over the first 0.5 us, at 1.8 V
    assert bursts.window_energy(time, current, 1.8, 0.0, 0.5e-6) == pytest.approx(1.8 * 1e-3 * 0.5e-6)
    # the ramp from 1 to 3 mA averages 2 mA
    assert bursts.window_energy(time, current, 1.0, 1e-6, 2e-6) == pytest.approx(2e-3 * 1e-6)


def test_summary_of_a_known_train():
    starts, burst = [20e-9, 1e-3 + 20e-9], 100e-6
    time = np.linspace(0, bursts.LENGTH, 200001)
    gain = 10 ** (18 / 20)
    output = np.full_like(time, gain * bursts.INPUT_AMPLITUDE)
    current = np.full_like(time, 0.5e-3)
    row = bursts.summarise(time, output, current, starts, burst, 2.0)
    assert row["ready_gain_low_db"] == pytest.approx(18.0, abs=1e-6)
    assert row["settled_gain_db"] == pytest.approx(18.0, abs=1e-6)
    assert row["average_ua"] == pytest.approx(500.0, rel=1e-6)
    assert row["wake_energy_nj"] == pytest.approx(2.0 * 0.5e-3 * (bursts.READY - bursts.EDGE / 2) * 1e9, rel=1e-3)


def test_low_gain_at_one_ready_edge_is_the_low_figure():
    starts, burst = [20e-9, 1e-3 + 20e-9], 100e-6
    time = np.linspace(0, bursts.LENGTH, 200001)
    output = np.full_like(time, 8 * bursts.INPUT_AMPLITUDE)
    output[np.abs(time - (starts[1] + bursts.READY)) < 1e-7] = 4 * bursts.INPUT_AMPLITUDE
    row = bursts.summarise(time, output, np.zeros_like(time), starts, burst, 1.8)
    assert row["ready_gain_low_db"] == pytest.approx(20 * math.log10(4), abs=1e-6)
    assert row["ready_gain_high_db"] == pytest.approx(20 * math.log10(8), abs=1e-6)


def test_short_or_garbled_train_fails(tmp_path):
    (tmp_path / "train.txt").write_text("time v_out i_supply\n0 0 0\n1e-3 0 0\n")
    with pytest.raises(bursts.BurstError):
        bursts.read_train(tmp_path / "train.txt")
    (tmp_path / "train.txt").write_text("time v_out\n0 0\n0.01 0\n")
    with pytest.raises(bursts.BurstError):
        bursts.read_train(tmp_path / "train.txt")


def test_table_names_its_fitting_run(tmp_path):
    row = {"bursts": 10, "burst_us": 100.0, "average_ua": 751.4, "wake_energy_nj": 2.858,
           "ready_gain_low_db": 18.1, "ready_gain_high_db": 18.12, "settled_gain_db": 18.16}
    table = tmp_path / "table.rst"
    bursts.write_table(table, [("100 us every 1 ms", row)], "extracted layout, make bursts at abc1234")
    text = table.read_text()
    assert "make bursts at abc1234" in text
    assert "751.4" in text and "18.10 to 18.12" in text
