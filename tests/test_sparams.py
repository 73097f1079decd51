import numpy as np
import pytest
import skrf

import sparams


def write_network(path, frequency, s11, s21, s12, s22):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    network.write_touchstone(str(path.with_suffix("")))
    return path


def band(path, s11=0.2, s21=4.0, s12=0.01, s22=0.1):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    ones = np.ones_like(frequency)
    return write_network(path, frequency, s11 * ones, s21 * ones, s12 * ones, s22 * ones)


def test_band_figures_known_values(tmp_path):
    figures = sparams.band_figures(sparams.load(band(tmp_path / "a.s2p")))
    assert figures["s21_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)
    assert figures["s12_db"] == pytest.approx(-40.0, abs=1e-6)


def test_s21_is_not_s12(tmp_path):
    figures = sparams.band_figures(sparams.load(band(tmp_path / "a.s2p", s21=2.0, s12=0.5)))
    assert figures["s21_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["s12_db"] == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_s11_in_band_either_order(tmp_path, order):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    s11 = np.linspace(0.1, 0.4, 31)[::order]
    path = write_network(tmp_path / "a.s2p", frequency, s11, 3 + 0 * s11, 0.01 + 0 * s11, 0.1 + 0 * s11)
    figures = sparams.band_figures(sparams.load(path))
    inside = (frequency >= 2.40e9) & (frequency <= 2.48e9)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(s11[inside].max()), abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_least_k_and_greatest_delta_either_order(tmp_path, order):
    frequency = np.logspace(7, 10, 40)
    s21 = np.linspace(2.0, 8.0, 40)[::order]
    ones = np.ones_like(frequency)
    path = write_network(tmp_path / "w.s2p", frequency, 0.3 * ones, s21, 0.01 * ones, 0.3 * ones)
    k, delta = sparams.rollett(sparams.load(path).s)
    figures = sparams.stability_figures(sparams.load(path))
    assert figures["rollett_k"] == pytest.approx(k.min(), rel=1e-4)
    assert figures["delta"] == pytest.approx(delta.max(), rel=1e-4)
    # the worst point is the one of largest loop gain
    assert figures["rollett_k"] == pytest.approx(k[np.argmax(s21)], rel=1e-4)


def test_rollett_of_known_network():
    s = np.array([[[0.5, 0.1], [2.0, 0.5]]], dtype=complex)
    k, delta = sparams.rollett(s)
    # delta = 0.25 - 0.2 = 0.05, K = (1 - 0.25 - 0.25 + 0.0025) / 0.4
    assert delta[0] == pytest.approx(0.05)
    assert k[0] == pytest.approx(1.25625)


def test_gain_change_both_orders(tmp_path):
    cold = sparams.load(band(tmp_path / "c.s2p", s21=4.0))
    hot = sparams.load(band(tmp_path / "h.s2p", s21=2.0))
    for networks in ([cold, hot], [hot, cold]):
        change, _ = sparams.gain_change(networks)
        assert change["gain_change_db"] == pytest.approx(6.0206, abs=1e-3)


def test_band_not_covered_fails(tmp_path):
    frequency = np.linspace(2.3e9, 2.45e9, 16)
    ones = np.ones_like(frequency)
    path = write_network(tmp_path / "n.s2p", frequency, 0.1 * ones, 2 * ones, 0.01 * ones, 0.1 * ones)
    with pytest.raises(sparams.MeasureError):
        sparams.band_figures(sparams.load(path))


def test_missing_file_fails(tmp_path, capsys):
    assert sparams.main(["--band", str(tmp_path / "none.s2p")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    from pathlib import Path
    case = Path(__file__).parent / "cases" / "garbled.s2p"
    assert sparams.main(["--band", str(case)]) == 1
    assert "sparams:" in capsys.readouterr().err


def test_prints_figures(tmp_path, capsys):
    assert sparams.main(["--band", str(band(tmp_path / "a.s2p"))]) == 0
    out = capsys.readouterr().out
    assert "s21_db = 12.0412" in out
