import math
import subprocess

import numpy as np
import pytest

import extract
from conftest import ROOT

OSDI = ROOT / "build" / "model" / "gersa_envelope.osdi"

CARD = ("gain_db=20 vsat=0.6 smoothness=2 tau=30n tau_filter=90n tau_down=4n "
        "i_stages=6m i_idle=0.4m i_down=0.3u threshold=0.9")


def run_model(tmp_path, sources, analysis, outputs, card=CARD):
    """Run the compiled model in a plain ngspice deck and read what it wrote."""
    assert OSDI.is_file(), f"{OSDI} is not built (make model)"
    deck = tmp_path / "probe.sp"
    deck.write_text("\n".join([
        "envelope model probe",
        "vsupply vdd 0 1.8",
        *sources,
        "nenvelope in fast_charge stage_enable power_down out vdd 0 envelope",
        f".model envelope gersa_envelope {card}",
        ".control",
        f"pre_osdi {OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        analysis,
        "let i_supply = -i(vsupply)",
        f"wrdata probe.txt v(out) i_supply {' '.join(outputs)}",
        ".endc",
        ".end",
    ]) + "\n")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(init)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout, result.stdout
    return extract.read_columns(tmp_path / "probe.txt", ["v(out)", "i_supply"] + list(outputs))


ENABLED = ["vfast_charge fast_charge 0 0", "vstage_enable stage_enable 0 1.8", "vpower_down power_down 0 0"]


def test_small_signal_gain_and_rapp_curve(tmp_path):
    data = run_model(tmp_path, ["vin in 0 0"] + ENABLED, "dc vin 1m 400m 1m", [])
    incident, output = data["scale"], data["v(out)"]
    assert 20 * math.log10(output[0] / incident[0]) == pytest.approx(20.0, abs=0.01)
    # ngspice stops its Newton steps within its relative tolerance of 1e-3
    assert output == pytest.approx(extract.rapp(incident, 10.0, 0.6, 2.0), rel=1e-3)


def test_supply_current_when_settled(tmp_path):
    data = run_model(tmp_path, ["vin in 0 1m"] + ENABLED, "dc vin 1m 2m 1m", [])
    assert data["i_supply"][0] == pytest.approx(0.4e-3 + 6e-3, rel=1e-3)


def test_power_down_current(tmp_path):
    sources = ["vin in 0 1m", "vfast_charge fast_charge 0 1.8", "vstage_enable stage_enable 0 0",
               "vpower_down power_down 0 1.8"]
    data = run_model(tmp_path, sources, "dc vin 1m 2m 1m", [])
    assert data["i_supply"][0] == pytest.approx(0.3e-6, rel=1e-3)
    assert data["v(out)"][0] == pytest.approx(0.0, abs=1e-9)


def test_settling_with_fast_charge_then_through_the_filter(tmp_path):
    sources = ["vin in 0 1m", "vfast_charge fast_charge 0 pwl(0 1.8 200n 1.8 200.01n 0)",
               "vstage_enable stage_enable 0 pwl(0 0 100n 0 100.01n 1.8)", "vpower_down power_down 0 0"]
    data = run_model(tmp_path, sources, "tran 0.1n 500n 0 0.1n", ["v(nenvelope#bias)"])
    time, bias = data["scale"], data["v(nenvelope#bias)"]

    # one constant of 30 ns after stage_enable, then 90 ns once fast_charge opens
    assert np.interp(130e-9, time, bias) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert np.interp(160e-9, time, bias) == pytest.approx(1 - math.exp(-2), abs=0.01)
    at_open = np.interp(200e-9, time, bias)
    assert np.interp(290e-9, time, bias) == pytest.approx(1 - (1 - at_open) * math.exp(-1), abs=0.005)

    # gain and supply current both follow the bias
    gain = np.interp(130e-9, time, data["v(out)"]) / 1e-3
    assert gain == pytest.approx(10.0 * np.interp(130e-9, time, bias), rel=0.01)
    current = np.interp(130e-9, time, data["i_supply"])
    assert current == pytest.approx(0.4e-3 + 6e-3 * np.interp(130e-9, time, bias), rel=0.01)


def test_power_down_discharges_fast(tmp_path):
    sources = ["vin in 0 1m", "vfast_charge fast_charge 0 0", "vstage_enable stage_enable 0 1.8",
               "vpower_down power_down 0 pwl(0 0 100n 0 100.01n 1.8)"]
    data = run_model(tmp_path, sources, "tran 0.1n 200n 0 0.1n", ["v(nenvelope#bias)"])
    assert np.interp(104e-9, data["scale"], data["v(nenvelope#bias)"]) == pytest.approx(math.exp(-1), abs=0.02)


WAKE = ["vin in 0 1m", "vfast_charge fast_charge 0 pwl(0 1.8 200n 1.8 200.01n 0)",
        "vstage_enable stage_enable 0 pwl(0 0 100n 0 100.01n 1.8)", "vpower_down power_down 0 0"]


@pytest.mark.parametrize("step", [0.2, -0.1])
def test_fast_charge_step_and_its_recovery(tmp_path, step):
    card = CARD + f" step={step} tau_step=8n"
    data = run_model(tmp_path, WAKE, "tran 0.1n 400n 0 0.1n", ["v(nenvelope#bias)"], card=card)
    time, bias, output = data["scale"], data["v(nenvelope#bias)"], data["v(out)"]

    # the gain follows the bias until fast_charge opens, then steps by the fraction given
    for moment, decay in ((190e-9, 0.0), (201e-9, math.exp(-1 / 8)), (216e-9, math.exp(-16 / 8))):
        level = np.interp(moment, time, bias) - step * decay
        assert np.interp(moment, time, output) / 1e-3 == pytest.approx(10.0 * level, rel=0.01)

    # the supply current follows the bias alone
    current = np.interp(201e-9, time, data["i_supply"])
    assert current == pytest.approx(0.4e-3 + 6e-3 * np.interp(201e-9, time, bias), rel=0.01)


def test_no_step_is_left_in_power_down(tmp_path):
    card = CARD + " step=0.2 tau_step=50n"
    sources = ["vin in 0 1m", "vfast_charge fast_charge 0 pwl(0 1.8 200n 1.8 200.01n 0 300n 0 300.01n 1.8)",
               "vstage_enable stage_enable 0 pwl(0 0 100n 0 100.01n 1.8 300n 1.8 300.01n 0)",
               "vpower_down power_down 0 pwl(0 0 300n 0 300.01n 1.8)"]
    data = run_model(tmp_path, sources, "tran 0.1n 400n 0 0.1n", [], card=card)
    assert np.interp(360e-9, data["scale"], data["v(out)"]) == pytest.approx(0.0, abs=1e-6)


def test_closed_level_and_a_dip_with_an_onset(tmp_path):
    card = CARD + " closed_level=1.05 step=0.2 tau_step=20n tau_onset=3n"
    data = run_model(tmp_path, WAKE, "tran 0.1n 400n 0 0.1n", ["v(nenvelope#bias)"], card=card)
    time, bias, output = data["scale"], data["v(nenvelope#bias)"], data["v(out)"]

    # the bias rises towards closed_level while fast_charge is closed
    assert np.interp(130e-9, time, bias) == pytest.approx(1.05 * (1 - math.exp(-1)), abs=0.01)

    # then the dip falls with tau_onset and recovers with tau_step
    for moment in (201e-9, 203e-9, 210e-9, 240e-9):
        since = (moment - 200e-9) / 1e-9
        dip = 0.2 * ((1 - math.exp(-since / 3)) - (1 - math.exp(-since / 20)))
        level = np.interp(moment, time, bias) - dip
        assert np.interp(moment, time, output) / 1e-3 == pytest.approx(10.0 * level, rel=0.01)

    # and the bias settles back to 1 through tau_filter
    at_open = np.interp(200e-9, time, bias)
    assert np.interp(290e-9, time, bias) == pytest.approx(1 - (1 - at_open) * math.exp(-1), abs=0.005)
