from pathlib import Path

import numpy as np
import pytest

import envelope

F = envelope.CARRIER_HZ


def table_file(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


def test_envelope_of_known_tone():
    time = np.arange(0, 20e-9, 5e-12)
    centres, amplitude = envelope.envelope(time, 0.3 * np.sin(2 * np.pi * F * time + 0.4))
    assert np.allclose(amplitude, 0.3, rtol=2e-3)


def test_envelope_follows_a_step():
    time = np.arange(0, 40e-9, 5e-12)
    amplitude_in = np.where(time < 20e-9, 0.1, 0.2)
    centres, amplitude = envelope.envelope(time, amplitude_in * np.cos(2 * np.pi * F * time))
    assert amplitude[centres < 18e-9].mean() == pytest.approx(0.1, rel=5e-3)
    assert amplitude[centres > 22e-9].mean() == pytest.approx(0.2, rel=5e-3)


def test_envelope_rejects_other_frequencies():
    time = np.arange(0, 20e-9, 5e-12)
    _, amplitude = envelope.envelope(time, 0.3 * np.sin(2 * np.pi * 2 * F * time))
    assert amplitude.max() < 0.01


def compression_case(gain_small, drop_db):
    """Source ramps; the gain falls by drop_db times the square of output over 0.224 V."""
    time = np.arange(0, 120e-9, 5e-12)
    output = np.linspace(0.005, 1.3 * envelope.TARGET_OUTPUT_V, time.size)
    ideal = output * 10 ** (drop_db * (output / envelope.TARGET_OUTPUT_V) ** 2 / 20)
    source = 2 * ideal / gain_small
    carrier = np.sin(2 * np.pi * F * time)
    return {"time": time, "v_source": source * carrier, "v_out": output * carrier}


@pytest.mark.parametrize("drop", [0.5, 2.0])
def test_compression_known_drop(drop):
    result = envelope.compression(compression_case(gain_small=8.0, drop_db=drop))
    assert result["small_signal_db"] == pytest.approx(20 * np.log10(8.0), abs=0.15)
    assert result["compression_db"] == pytest.approx(drop, abs=0.2)


def test_compression_expansion_is_not_hidden():
    case = compression_case(gain_small=8.0, drop_db=-1.5)
    result = envelope.compression(case)
    assert result["expands"]
    assert result["compression_db"] == pytest.approx(1.5, abs=0.2)


def test_compression_fails_below_target():
    case = compression_case(gain_small=8.0, drop_db=0.0)
    case["v_out"] = case["v_out"] * 0.5
    with pytest.raises(envelope.MeasureError, match="never reaches"):
        envelope.compression(case)


def chain_case(wake, release_ns=100.0, ready_ns=312.0, end_ns=900.0, tau_ns=40.0, settled=0.2):
    time = np.arange(0, end_ns * 1e-9, 10e-12)
    supply = np.full_like(time, 1.8)
    power_down = np.where(time < release_ns * 1e-9, 1.8, 0.0)
    ready = np.where(time < (release_ns + ready_ns) * 1e-9, 0.0, 1.8)
    source = 0.03
    # The woken copy rises exponentially, and enters the 1 dB band at wake_ns after the release.
    start = (release_ns + wake) * 1e-9 - tau_ns * 1e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    rise = np.where(time > start, 1 - np.exp(-(time - start) / (tau_ns * 1e-9)), 0.0)
    carrier = np.sin(2 * np.pi * F * time)
    return {"time": time, "v_source": source * carrier, "v_out": settled * rise * carrier,
            "v_power_down": power_down, "v_ready": ready, "v_supply": supply}


def rewake_case(wake, first_ready=True):
    """A wake to ready at 100 ns, power-down from 500 to 600 ns, and the re-wake."""
    case = chain_case(wake, release_ns=600.0, end_ns=1400.0)
    time = case["time"]
    first = (time > 100e-9) & (time < 500e-9)
    case["v_power_down"] = np.where(first, 0.0, case["v_power_down"])
    if first_ready:
        case["v_ready"] = np.where((time > 450e-9) & (time < 500e-9), 1.8, case["v_ready"])
    return case


@pytest.mark.parametrize("wake", [150.0, 300.0])
def test_chain_wake_time(wake):
    result = envelope.wake(chain_case(wake))
    assert result["wake_ns"] == pytest.approx(wake, abs=2.0)
    assert result["ready_ns"] == pytest.approx(312.0, abs=0.5)
    assert result["gain_db"] == pytest.approx(20 * np.log10(2 * 0.2 / 0.03), abs=0.02)


@pytest.mark.parametrize("settled", [0.1, 0.2])
def test_chain_gain_is_the_settled_tail(settled):
    result = envelope.wake(chain_case(200.0, settled=settled))
    assert result["gain_db"] == pytest.approx(20 * np.log10(2 * settled / 0.03), abs=0.02)
    assert result["wake_ns"] == pytest.approx(200.0, abs=2.0)


def test_chain_ready_error_sign_and_size():
    early = envelope.wake(chain_case(wake=350.0, tau_ns=30.0))
    late = envelope.wake(chain_case(wake=150.0))
    assert early["ready_error_db"] > 1.0
    assert late["ready_error_db"] < 0.05


def test_chain_still_moving_at_the_end_fails():
    # with a 200 ns constant the gain still rises by about 0.2 dB over the last 100 ns
    case = chain_case(wake=500.0, tau_ns=200.0)
    with pytest.raises(envelope.MeasureError, match="still moves"):
        envelope.wake(case)


def clock_bumps(case, size_db, edge_ns=0.5, period_ns=31.25, width_ns=2.0):
    """Raise the woken output by size_db for width_ns after every clk edge."""
    phase = np.mod(case["time"] * 1e9 - edge_ns, period_ns)
    case["v_out"] = case["v_out"] * np.where(phase < width_ns, 10 ** (size_db / 20), 1.0)
    return case


def test_chain_clock_bumps_on_a_settled_tail_pass():
    result = envelope.wake(clock_bumps(chain_case(wake=200.0), 0.04))
    assert result["clock_ripple_db"] == pytest.approx(0.04, abs=0.01)
    assert result["tail_spread_db"] < 0.01
    assert result["gain_db"] == pytest.approx(20 * np.log10(2 * 0.2 / 0.03), abs=0.02)


def test_chain_drift_under_clock_bumps_fails():
    # a linear drift of 0.15 dB over the last 200 ns, under the same bumps
    case = chain_case(wake=200.0)
    time = case["time"]
    drift_db = np.clip((time - 700e-9) / 200e-9, 0.0, None) * 0.15
    case["v_out"] = case["v_out"] * 10 ** (drift_db / 20)
    with pytest.raises(envelope.MeasureError, match="still moves"):
        envelope.wake(clock_bumps(case, 0.04))


def test_chain_never_reaching_the_band_fails():
    case = chain_case(wake=200.0)
    case["v_out"] = 0.001 * np.sin(2 * np.pi * F * case["time"])
    with pytest.raises(envelope.MeasureError, match="never outside the band"):
        envelope.wake(case)


def test_chain_dead_copy_fails():
    case = chain_case(wake=200.0)
    case["v_out"] = np.zeros_like(case["time"])
    with pytest.raises(envelope.MeasureError, match="no carrier"):
        envelope.wake(case)


def test_chain_rewake_measures_the_second_release():
    result = envelope.wake(rewake_case(250.0), release_after=550e-9, rewake=True)
    assert result["wake_ns"] == pytest.approx(250.0, abs=2.0)
    assert result["ready_ns"] == pytest.approx(312.0, abs=0.5)


def test_chain_rewake_needs_an_earlier_ready():
    with pytest.raises(envelope.MeasureError, match="no earlier wake"):
        envelope.wake(rewake_case(250.0, first_ready=False), release_after=550e-9, rewake=True)


def test_chain_release_after_skips_first_release():
    case = chain_case(wake=200.0, release_ns=500.0, end_ns=1100.0)
    case["v_power_down"] = np.where((case["time"] > 50e-9) & (case["time"] < 150e-9), 0.0, case["v_power_down"])
    result = envelope.wake(case, release_after=300e-9)
    assert result["wake_ns"] == pytest.approx(200.0, abs=2.0)


def two_release_case(first_wake, second_wake, first_ready=375.0, second_ready=346.0):
    """Two wake-ups in one record, with power-down between them from 880 to 1000 ns."""
    first = chain_case(first_wake, ready_ns=first_ready, end_ns=900.0)
    second = chain_case(second_wake, ready_ns=second_ready, end_ns=900.0)
    sleeping = first["time"] >= 880e-9
    first["v_power_down"] = np.where(sleeping, 1.8, first["v_power_down"])
    first["v_ready"] = np.where(sleeping, 0.0, first["v_ready"])
    for name in ("v_out",):
        first[name] = np.where(sleeping, 0.0, first[name])
    case = {}
    for name in first:
        later = second[name] if name != "time" else second["time"] + 900e-9
        case[name] = np.concatenate((first[name], later))
    return case


def test_chain_window_ends_at_the_next_power_down():
    # the first copy collapses at 880 ns; judged past its window it would never settle
    result = envelope.wake(two_release_case(150.0, 150.0), release_after=50e-9)
    assert result["wake_ns"] == pytest.approx(150.0, abs=2.0)


def test_chain_ready_after_power_down_fails():
    case = two_release_case(150.0, 150.0, first_ready=850.0)
    case["v_ready"] = np.where((case["time"] > 870e-9) & (case["time"] < 1100e-9), 0.0, case["v_ready"])
    with pytest.raises(envelope.MeasureError, match="ready does not rise"):
        envelope.wake(case, release_after=50e-9)


def test_read_table_round_trip(tmp_path):
    case = chain_case(wake=200.0)
    table = envelope.read_table(table_file(tmp_path / "c.txt", case))
    assert set(table) == set(case)


def test_missing_table_fails(tmp_path, capsys):
    assert envelope.main(["compression", str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_truncated_table_fails(capsys):
    case = Path(__file__).parent / "cases" / "truncated_chain.txt"
    assert envelope.main(["compression", str(case)]) == 1
    assert "envelope:" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path, capsys):
    case = chain_case(wake=200.0)
    del case["v_out"]
    assert envelope.main(["compression", str(table_file(tmp_path / "c.txt", case))]) == 1
    assert "no vector v_out" in capsys.readouterr().err


def test_wake_missing_vector_fails():
    case = chain_case(wake=200.0)
    del case["v_ready"]
    with pytest.raises(envelope.MeasureError, match="no vector v_ready"):
        envelope.wake(case)


def test_chain_tone_starting_before_the_release():
    case = chain_case(wake=200.0, release_ns=300.0)
    silent = case["time"] < 250e-9
    for name in ("v_source", "v_out"):
        case[name] = np.where(silent, 0.0, case[name])
    result = envelope.wake(case)
    assert result["wake_ns"] == pytest.approx(200.0, abs=2.0)


def test_stress_stops_at_the_target():
    time = np.linspace(0, 100e-9, 1001)
    table = {"time": time, "ramp_ds": time * 1e7, "flat_dg": np.full_like(time, 0.4)}
    maxima = envelope.stress(table, 50e-9)
    assert maxima["ramp_ds"] == pytest.approx(0.5)
    assert maxima["flat_dg"] == pytest.approx(0.4)


def test_compression_gives_the_target_time():
    result = envelope.compression(compression_case(gain_small=8.0, drop_db=0.5))
    # the output rises linearly from 5 mV to 1.3 times the target over 120 ns
    expected = 120e-9 * (envelope.TARGET_OUTPUT_V - 0.005) / (1.3 * envelope.TARGET_OUTPUT_V - 0.005)
    assert result["target_time"] == pytest.approx(expected, abs=2e-9)


def test_stress_before_the_record_fails():
    table = {"time": np.linspace(10e-9, 20e-9, 11), "ramp_ds": np.zeros(11)}
    with pytest.raises(envelope.MeasureError):
        envelope.stress(table, 5e-9)
