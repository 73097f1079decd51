import pytest

import sequence


def test_events_after_a_rising_edge():
    events = sequence.events("after")
    assert events["stage_enable"] == pytest.approx(124.0e-9)
    assert events["fast_charge_open"] == pytest.approx(311.5e-9)
    assert events["ready"] == pytest.approx(374.0e-9)


def test_events_before_a_rising_edge_come_28_25_ns_earlier():
    after, before = sequence.events("after"), sequence.events("before")
    for name in after:
        assert after[name] - before[name] == pytest.approx(28.25e-9)


def test_counts_follow_the_rtl(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("parameter int CHARGE_CYCLES = 2,\nparameter int ENABLE_CYCLES = 4,\nparameter int READY_CYCLES  = 3\n")
    events = sequence.events("after", rtl)
    assert events["stage_enable"] == pytest.approx(30.25e-9 + 4 * 31.25e-9)
    assert events["fast_charge_open"] == pytest.approx(30.25e-9 + 8 * 31.25e-9)
    assert events["ready"] == pytest.approx(30.25e-9 + 11 * 31.25e-9)


def test_rtl_without_a_count_fails(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("parameter int CHARGE_CYCLES = 1,\nparameter int READY_CYCLES = 2\n")
    with pytest.raises(sequence.SequenceError):
        sequence.events("after", rtl)
    with pytest.raises(sequence.SequenceError):
        sequence.events("after", tmp_path / "absent.sv")


def test_unknown_phase_fails():
    with pytest.raises(sequence.SequenceError):
        sequence.events("during")


def test_control_points_centre_each_edge_on_its_event():
    points = sequence.control_points(5e-9, "before", stop=400e-9)
    down = points["power_down"]
    assert [time for time, _ in down] == pytest.approx([0, 4.5e-9, 5.5e-9, 399.5e-9, 400.5e-9])
    assert [value for _, value in down] == ["{vdd}", "{vdd}", 0, 0, "{vdd}"]
    enable = points["stage_enable"]
    assert (enable[1][0] + enable[2][0]) / 2 == pytest.approx(5e-9 + 95.75e-9)
    assert enable[2][1] == "{vdd}"
    charge = points["fast_charge"]
    assert (charge[1][0] + charge[2][0]) / 2 == pytest.approx(5e-9 + 283.25e-9)
    assert [value for _, value in charge] == ["{vdd}", "{vdd}", 0, 0, "{vdd}"]
    assert all(later[0] > earlier[0] for earlier, later in zip(enable, enable[1:]))
