import numpy as np
import pytest
import skrf

import extract


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_columns_by_name(tmp_path):
    write_table(tmp_path / "run.txt", ["time", "a", "b"], [[0, 1, 2], [1e-9, 3, 4]])
    data = extract.read_columns(tmp_path / "run.txt", ["b", "a"])
    assert list(data["a"]) == [1, 3]
    assert list(data["b"]) == [2, 4]
    assert list(data["scale"]) == [0, 1e-9]


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "run.txt", ["time", "a"], [[0, 1], [1, 2]])
    with pytest.raises(extract.ExtractionError):
        extract.read_columns(tmp_path / "run.txt", ["b"])


def test_garbled_row_fails(tmp_path):
    (tmp_path / "run.txt").write_text("time a\n0 1\n1 nonsense\n")
    with pytest.raises(extract.ExtractionError):
        extract.read_columns(tmp_path / "run.txt", ["a"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(extract.ExtractionError):
        extract.read_columns(tmp_path / "absent.txt", ["a"])


def test_rising_settling_constant():
    time = np.linspace(0, 1e-6, 5001)
    values = np.where(time < 100e-9, 0.0, 7e-3 * (1 - np.exp(-(time - 100e-9) / 40e-9)))
    assert extract.settling_constant(time, values, 100e-9, 7e-3) == pytest.approx(40e-9, rel=0.01)


def test_falling_settling_constant():
    time = np.linspace(0, 1e-6, 5001)
    values = np.where(time < 500e-9, 5e-3, 5e-3 * np.exp(-(time - 500e-9) / 8e-9))
    assert extract.settling_constant(time, values, 500e-9, 5e-3, final=0.0) == pytest.approx(8e-9, rel=0.02)


def test_settling_that_never_arrives_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(extract.ExtractionError):
        extract.settling_constant(time, 0.2 * np.ones_like(time), 100e-9, 1.0)


def test_carrier_amplitude():
    time = np.arange(0, 100e-9, 20e-12)
    values = 0.3 * np.sin(2 * np.pi * 2.44e9 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 4.88e9 * time)
    assert extract.carrier_amplitude(time, values, 20e-9, 60e-9) == pytest.approx(0.3, rel=2e-3)


def test_short_window_fails():
    time = np.arange(0, 100e-9, 20e-12)
    with pytest.raises(extract.ExtractionError):
        extract.carrier_amplitude(time, np.sin(2 * np.pi * 2.44e9 * time), 10e-9, 11e-9)


def test_window_amplitudes():
    time = np.arange(0, 180e-9, 20e-12)
    levels = np.array([0.1, 0.2, 0.4])
    envelope = levels[np.minimum((time // 60e-9).astype(int), 2)]
    carrier = np.sin(2 * np.pi * 2.44e9 * time)
    windows = [(30e-9, 58e-9), (95e-9, 118e-9), (150e-9, 178e-9)]
    incident, delivered = extract.window_amplitudes(time, envelope * carrier, 3 * envelope * carrier, windows)
    assert incident == pytest.approx(levels / 2, rel=2e-3)
    assert delivered == pytest.approx(3 * levels, rel=2e-3)


def test_gain_envelope_of_a_known_tone():
    time = np.arange(0, 60e-9, 20e-12)
    carrier = np.sin(2 * np.pi * 2.44e9 * time)
    centres, gain = extract.gain_envelope(time, 0.1 * carrier, 0.2 * carrier)
    assert gain == pytest.approx(np.full(gain.size, 20 * np.log10(4)), abs=0.01)
    assert centres[0] > 0 and centres[-1] < 60e-9


def test_gain_envelope_without_a_source_fails():
    time = np.arange(0, 60e-9, 20e-12)
    with pytest.raises(extract.ExtractionError):
        extract.gain_envelope(time, np.zeros_like(time), np.sin(2 * np.pi * 2.44e9 * time))


def test_last_time_outside_the_band():
    time = np.linspace(0, 400e-9, 4001)
    gain = 15 + 20 * np.log10(1 - np.exp(-np.clip(time - 100e-9, 0, None) / 30e-9) + 1e-9)
    expected = 100e-9 + 30e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert extract.last_outside(time, gain, 15.0, 0.0) == pytest.approx(expected, abs=0.2e-9)


def test_last_time_outside_takes_the_later_of_two_excursions():
    time = np.linspace(0, 400e-9, 4001)
    dip = np.where((time > 300e-9) & (time < 310e-9), -1.5, 0.0)
    early = np.where(time < 200e-9, -3.0, 0.0) + dip
    late = np.where(time < 100e-9, -3.0, 0.0) + dip
    assert extract.last_outside(time, 15 + early, 15.0, 0.0) == pytest.approx(310e-9, abs=0.2e-9)
    assert extract.last_outside(time, 15 + late, 15.0, 0.0) == pytest.approx(310e-9, abs=0.2e-9)
    assert extract.last_outside(time, 15 + np.where(time < 200e-9, -3.0, 0.0), 15.0, 0.0) == \
        pytest.approx(200e-9, abs=0.2e-9)


def test_gain_above_the_band_counts_as_outside():
    time = np.linspace(0, 400e-9, 4001)
    gain = 15 + np.where(time < 150e-9, 2.0, 0.0)
    assert extract.last_outside(time, gain, 15.0, 0.0) == pytest.approx(150e-9, abs=0.2e-9)


def test_record_that_ends_outside_the_band_fails():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(extract.ExtractionError):
        extract.last_outside(time, 15 + np.where(time < 390e-9, 0.0, -2.0), 15.0, 0.0)
    with pytest.raises(extract.ExtractionError):
        extract.last_outside(time, np.full(time.size, 15.0), 15.0, 0.0)


def test_wake_response_follows_its_equations():
    moments = np.array([50e-9, 130e-9, 200e-9, 210e-9])
    level = extract.wake_response(moments, 100e-9, 200e-9, 30e-9, 0.1, 5e-9, 40e-9)
    left = np.exp(-100 / 30)
    assert level[0] == 0.0
    assert level[1] == pytest.approx(1 - np.exp(-1))
    assert level[2] == pytest.approx(1 - left - 0.1)
    assert level[3] == pytest.approx(1 - left * np.exp(-10 / 40) - 0.1 * np.exp(-2))


def test_wake_response_with_a_closed_level_and_a_slow_onset():
    moments = np.array([130e-9, 200e-9, 203e-9])
    level = extract.wake_response(moments, 100e-9, 200e-9, 30e-9, 0.1, 20e-9, 40e-9, closed_level=1.02,
                                  tau_onset=3e-9)
    held = 1.02 * (1 - np.exp(-100 / 30))
    assert level[0] == pytest.approx(1.02 * (1 - np.exp(-1)))
    assert level[1] == pytest.approx(held)
    dip = 0.1 * ((1 - np.exp(-1)) - (1 - np.exp(-3 / 20)))
    assert level[2] == pytest.approx(1 - (1 - held) * np.exp(-3 / 40) - dip)


def synthetic_wake(tau, step, tau_step, tau_filter, closed_level=1.0, tau_onset=0.0):
    time = np.arange(0, 420e-9, 0.4e-9)
    level = extract.wake_response(time, 130e-9, 317e-9, tau, step, tau_step, tau_filter, closed_level, tau_onset)
    return time, 16 + 20 * np.log10(np.clip(level, 1e-4, None))


@pytest.mark.parametrize("step", [0.11, -0.05])
def test_wake_fit_follows_an_instant_step(step):
    time, gain = synthetic_wake(35e-9, step, 12e-9, 50e-9)
    fitted = extract.fit_wake(time, gain, 16.0, 130e-9, 317e-9, 400e-9)
    assert fitted["tau"] == pytest.approx(35e-9, rel=0.01)
    assert fitted["closed_level"] == pytest.approx(1.0, abs=1e-3)

    # an onset shorter than one envelope window trades against the step's size
    assert fitted["tau_onset"] < 1e-9
    assert fitted["step"] == pytest.approx(step, rel=0.15)
    response = extract.wake_response(time, 130e-9, 317e-9, fitted["tau"], fitted["step"], fitted["tau_step"],
                                     fitted["tau_filter"], fitted["closed_level"], fitted["tau_onset"])
    after = time >= 320e-9
    assert 20 * np.log10(response[after]) == pytest.approx(gain[after] - 16, abs=0.03)


def test_wake_fit_recovers_a_closed_level_and_a_delayed_dip():
    time, gain = synthetic_wake(35e-9, 0.14, 22e-9, 700e-9, closed_level=1.01, tau_onset=1.5e-9)
    fitted = extract.fit_wake(time, gain, 16.0, 130e-9, 317e-9, 400e-9)
    assert fitted["tau"] == pytest.approx(35e-9, rel=0.01)
    assert fitted["closed_level"] == pytest.approx(1.01, abs=1e-3)
    assert fitted["step"] == pytest.approx(0.14, rel=0.05)
    assert fitted["tau_onset"] == pytest.approx(1.5e-9, rel=0.2)
    assert fitted["tau_step"] == pytest.approx(22e-9, rel=0.05)

    # the trough of the fitted response is the envelope's own
    after = time >= 317e-9
    response = extract.wake_response(time, 130e-9, 317e-9, fitted["tau"], fitted["step"], fitted["tau_step"],
                                     fitted["tau_filter"], fitted["closed_level"], fitted["tau_onset"])
    assert np.min(response[after]) == pytest.approx(np.min(10 ** ((gain[after] - 16) / 20)), abs=2e-4)


def test_closed_rise_through_two_points():
    tau, level = extract.closed_rise(60e-9, 1.02 * (1 - np.exp(-2)), 180e-9, 1.02 * (1 - np.exp(-6)))
    assert tau == pytest.approx(30e-9, rel=1e-6)
    assert level == pytest.approx(1.02, rel=1e-6)


def test_closed_rise_that_no_first_order_curve_passes_fails():
    # a later point lower than the earlier one
    with pytest.raises(extract.ExtractionError):
        extract.closed_rise(60e-9, 0.9, 180e-9, 0.85)
    # the later point comes first
    with pytest.raises(extract.ExtractionError):
        extract.closed_rise(180e-9, 0.9, 60e-9, 0.95)


def test_wake_fit_of_a_slow_envelope_uses_the_deficit_at_the_opening():
    time, gain = synthetic_wake(120e-9, 0.0, 12e-9, 60e-9)
    fitted = extract.fit_wake(time, gain, 16.0, 130e-9, 317e-9, 400e-9)
    assert fitted["tau"] == pytest.approx(120e-9, rel=0.02)
    assert fitted["closed_level"] == 1.0
    assert fitted["tau_filter"] == pytest.approx(60e-9, rel=0.05)


def test_wake_fit_of_a_flat_envelope_fails():
    time = np.arange(0, 420e-9, 0.4e-9)
    with pytest.raises(extract.ExtractionError):
        extract.fit_wake(time, np.full(time.size, 16.0), 16.0, 130e-9, 317e-9, 400e-9)


def test_rapp_fit_recovers_its_curve():
    incident = 0.01 * 2 ** np.arange(10)
    delivered = extract.rapp(incident, 6.0, 0.8, 2.5)
    gain, vsat, smoothness = extract.fit_rapp(incident, delivered)
    assert gain == pytest.approx(6.0, rel=0.01)
    assert vsat == pytest.approx(0.8, rel=0.01)
    assert smoothness == pytest.approx(2.5, rel=0.02)


def test_rapp_fit_needs_points():
    with pytest.raises(extract.ExtractionError):
        extract.fit_rapp([0.1, 0.2], [1.0, 2.0])


def test_one_db_point_of_a_rapp_curve():
    incident = np.linspace(1e-4, 1.0, 20001)
    delivered = extract.rapp(incident, 8.0, 0.7, 2.0)
    swept = extract.output_1db(incident, delivered)
    assert swept == pytest.approx(extract.rapp_output_1db(0.7, 2.0), rel=1e-3)
    # the 1 dB point lies below saturation and above half of it for this smoothness
    assert 0.35 < swept < 0.7


def test_sweep_without_compression_fails():
    incident = np.linspace(0.01, 0.1, 10)
    with pytest.raises(extract.ExtractionError):
        extract.output_1db(incident, 5 * incident)


def test_amplitude_in_dbm():
    assert extract.amplitude_dbm(0.224) == pytest.approx(-3.0, abs=0.02)
    assert extract.amplitude_dbm(0.316) == pytest.approx(0.0, abs=0.02)


def series_resistor(ohms):
    frequency = skrf.Frequency(2.43, 2.45, 3, "GHz")
    abcd = np.tile(np.array([[1, ohms], [0, 1]], dtype=complex), (3, 1, 1))
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, 50), z0=50)


def test_cascade_is_not_a_sum_of_decibels():
    single = extract.s21_db(series_resistor(50))
    assert single == pytest.approx(20 * np.log10(100 / 150), abs=1e-6)
    assert extract.cascade_s21_db(series_resistor(50), series_resistor(50)) == pytest.approx(20 * np.log10(100 / 200), abs=1e-6)


def test_gain_at_a_frequency_not_swept_fails():
    with pytest.raises(extract.ExtractionError):
        extract.s21_db(series_resistor(50), 5e9)


def test_energy():
    time = np.linspace(0, 200e-9, 201)
    current = np.where(time < 100e-9, 1e-3, 3e-3)
    assert extract.energy(time, current, 1.8, 0, 100e-9) == pytest.approx(1.8e-3 * 100e-9, rel=0.02)
    assert extract.energy(time, current, 1.8, 100e-9, 200e-9) == pytest.approx(5.4e-3 * 100e-9, rel=0.02)


def four_port(admittance):
    frequency = skrf.Frequency(2.43, 2.45, 3, "GHz")
    return frequency, np.tile(np.array(admittance, dtype=complex), (3, 1, 1))


def test_halves_joined_through_a_shared_ground_lead():
    # input half: R1 from input to output, Rs from output to chip ground
    r1, rs = 20.0, 100.0
    frequency, y_front = four_port([[1 / r1, -1 / r1, 0, 0], [-1 / r1, 1 / r1 + 1 / rs, -1 / rs, 0],
                                    [0, -1 / rs, 1 / rs, 0], [0, 0, 0, 0]])
    front = skrf.Network(frequency=frequency, s=skrf.network.y2s(y_front, 50), z0=50, name="front")
    # output half: a through connection, its ground and supply ports open
    through = np.tile(np.array([[0, 1, 0, 0], [1, 0, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]], dtype=complex), (3, 1, 1))
    back = skrf.Network(frequency=frequency, s=through, z0=50, name="back")
    leads = {"ground": (2.0, 0.1e-9), "supply": (0.5, 1e-9)}

    ground = 2.0 + 2j * np.pi * 2.44e9 * 0.1e-9
    parallel = 1 / (1 / 50 + 1 / (rs + ground))
    expected = 20 * np.log10(abs(2 * parallel / (50 + r1 + parallel)))
    assert extract.joined_s21_db(front, back, leads) == pytest.approx(expected, abs=1e-6)


def sparameter_header(names):
    return ["frequency"] + [f"{part}({name})" for name in names for part in ("real", "imag")]


def test_sparameters_by_column_name(tmp_path):
    names = [f"S_{row}_{column}" for row in (1, 2) for column in (1, 2)]
    rows = [[2.43e9, 0.1, 0.0, 0.0, 0.0, 2.0, 0.5, 0.1, 0.0], [2.44e9, 0.1, 0.0, 0.0, 0.0, 3.0, -0.5, 0.1, 0.0]]
    write_table(tmp_path / "s.txt", sparameter_header(names), rows)
    network = extract.read_sparameters(tmp_path / "s.txt", 2, "half")
    assert network.s[0, 1, 0] == pytest.approx(2.0 + 0.5j)
    assert network.s[1, 1, 0] == pytest.approx(3.0 - 0.5j)
    assert network.s[1, 0, 1] == pytest.approx(0.0)


def test_sparameters_with_a_missing_element_fail(tmp_path):
    names = ["S_1_1", "S_2_1", "S_2_2"]
    write_table(tmp_path / "s.txt", sparameter_header(names), [[2.43e9] + [0.1] * 6, [2.44e9] + [0.1] * 6])
    with pytest.raises(extract.ExtractionError):
        extract.read_sparameters(tmp_path / "s.txt", 2, "half")


def test_garbled_sparameters_fail(tmp_path):
    names = [f"S_{row}_{column}" for row in (1, 2) for column in (1, 2)]
    (tmp_path / "s.txt").write_text(" ".join(sparameter_header(names)) + "\n2.43e9 0.1 0 0 0 2 0.5 0.1 0\n"
                                    "2.44e9 0.1 0 0 0 2 x 0.1 0\n")
    with pytest.raises(extract.ExtractionError):
        extract.read_sparameters(tmp_path / "s.txt", 2, "half")


def test_leads_of_the_bench():
    from conftest import ROOT
    leads = extract.read_leads(ROOT / "benches" / "leads.inc")
    assert leads["supply"] == pytest.approx((0.5, 1e-9))
    assert leads["ground"] == pytest.approx((0.05, 0.1e-9))


def test_settled_steps_from_their_exponential_approach():
    time = np.arange(0, 300e-9, 0.41e-9)
    starts = np.arange(0, 300e-9, 60e-9)
    settled = np.array([17.0, 17.1, 17.3, 16.6, 15.2])
    change = np.array([0.05, 0.3, 0.4, -0.2, 0.3])
    index = np.minimum((time // 60e-9).astype(int), 4)
    gain = settled[index] - change[index] * np.exp(-(time - starts[index]) / 35e-9)
    fitted, tau = extract.settled_steps(time, gain, starts, 60e-9, 12e-9)
    assert fitted == pytest.approx(settled, abs=0.002)
    assert tau == pytest.approx(35e-9, rel=0.01)


def test_settled_steps_need_points_in_each_step():
    time = np.arange(0, 100e-9, 0.41e-9)
    with pytest.raises(extract.ExtractionError):
        extract.settled_steps(time, np.full(time.size, 17.0), [0.0, 60e-9, 120e-9], 60e-9, 12e-9)


def leads_file(path, parameters, ground):
    path.write_text(
        f"* leads\n{parameters}\nvsupply supply 0 {{vdd}}\nlsupply supply supply_lead 1n\n"
        f"rsupply supply_lead vdd 0.5\nlground vss ground_lead {ground}\nrground ground_lead 0 50m\n"
    )
    return path


@pytest.mark.parametrize("parameters, ground, henries", [
    (".param ground_inductance = 0.35n", "{ground_inductance}", 0.35e-9),
    (".param other=2p ground_inductance=400p", "{ground_inductance}", 0.4e-9),
    ("", "250p", 0.25e-9),
])
def test_leads_read_the_ground_parameter(tmp_path, parameters, ground, henries):
    leads = extract.read_leads(leads_file(tmp_path / "leads.inc", parameters, ground))
    assert leads["ground"] == pytest.approx((0.05, henries))
    assert leads["supply"] == pytest.approx((0.5, 1e-9))


@pytest.mark.parametrize("parameters, ground", [
    ("", "{ground_inductance}"),
    (".param ground_inductance = 0.1x", "{ground_inductance}"),
    (".param ground_inductance 0.1n", "{ground_inductance}"),
])
def test_leads_unset_or_garbled_parameter_fails(tmp_path, parameters, ground):
    with pytest.raises(extract.ExtractionError):
        extract.read_leads(leads_file(tmp_path / "leads.inc", parameters, ground))


def test_leads_missing_file_fails(tmp_path):
    with pytest.raises(extract.ExtractionError):
        extract.read_leads(tmp_path / "none.inc")
