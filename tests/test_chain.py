import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import chain  # noqa: E402
import envelope  # noqa: E402

F = envelope.CARRIER_HZ
SOURCE = 0.03
SETTLED = 0.2
SETTLED_DB = 20 * np.log10(2 * SETTLED / SOURCE)


def bench_case(release="after", level=SETTLED, tau_ns=40.0, wake_ns=250.0, first_ready=True):
    """The bench's own timing: a wake at 32.75 ns, power-down from 428 ns and the re-wake."""
    rewake = chain.RELEASES[release]
    time = np.arange(0, 1109.375e-9, 10e-12)
    awake = ((time > 32.75e-9) & (time < 428e-9)) | (time > rewake)
    power_down = np.where(awake, 0.0, 1.8)
    ready = np.where((time > rewake + 312e-9) | ((time > 345e-9) & (time < 428e-9)), 1.8, 0.0)
    if not first_ready:
        ready = np.where(time < rewake, 0.0, ready)

    # The re-woken gain enters the 1 dB band at wake_ns after the release
    start = rewake + wake_ns * 1e-9 - tau_ns * 1e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    rise = np.where(time > start, 1 - np.exp(-(time - start) / (tau_ns * 1e-9)), 0.0)
    carrier = np.sin(2 * np.pi * F * time)
    return {"time": time, "v_source": SOURCE * carrier, "v_out": level * rise * carrier,
            "v_power_down": power_down, "v_ready": ready, "v_supply": np.full_like(time, 1.8)}


@pytest.mark.parametrize("release", sorted(chain.RELEASES))
def test_rewake_figures(release):
    print(f"re-wake {release} the edge")
    result = chain.figures(bench_case(release), SETTLED_DB, release)
    assert result["wake_ns"] == pytest.approx(250.0, abs=2.0)
    assert result["ready_ns"] == pytest.approx(312.0, abs=0.5)
    assert result["gain_db"] == pytest.approx(SETTLED_DB, abs=0.02)
    assert result["settled_gap_db"] < 0.02


def test_wrong_settled_level_shows_in_the_gap():
    # a bias that stops short: flat tail, 2 dB low against S21
    result = chain.figures(bench_case(level=SETTLED * 10 ** (-2 / 20)), SETTLED_DB, "after")
    assert result["settled_gap_db"] == pytest.approx(2.0, abs=0.02)
    assert result["settled_gap_db"] > 1.0


def test_copy_still_moving_at_the_end_gives_no_figure():
    with pytest.raises(envelope.MeasureError, match="still moves"):
        chain.figures(bench_case(tau_ns=200.0, wake_ns=450.0), SETTLED_DB, "after")


def test_no_ready_before_the_rewake_gives_no_figure():
    with pytest.raises(envelope.MeasureError, match="no earlier wake"):
        chain.figures(bench_case(first_ready=False), SETTLED_DB, "after")


def test_rewake_is_the_measured_release():
    # a first wake at a quarter of the level must not count
    case = bench_case()
    time = case["time"]
    first = (time > 60e-9) & (time < 428e-9)
    case["v_out"] = np.where(first, SETTLED / 4 * np.sin(2 * np.pi * F * time), case["v_out"])
    assert chain.figures(case, SETTLED_DB, "after")["wake_ns"] == pytest.approx(250.0, abs=2.0)


def resampled(case, time):
    """The same waveforms on other time points."""
    return {name: np.interp(time, case["time"], values) if name != "time" else time
            for name, values in case.items()}


def test_coarse_step_before_the_tone_is_kept():
    # 50 ps up to 5 ns before the tone, 20 ps from there on
    carrier_on = chain.RELEASES["after"] - chain.CARRIER_LEAD
    time = np.concatenate((np.arange(0, carrier_on - 5e-9, 50e-12), np.arange(carrier_on - 5e-9, 1109.375e-9, 20e-12)))
    print(f"{time.size} time points")
    result = chain.figures(resampled(bench_case(), time), SETTLED_DB, "after")
    assert result["wake_ns"] == pytest.approx(250.0, abs=2.0)


@pytest.mark.parametrize("release", sorted(chain.RELEASES))
def test_coarse_step_under_the_tone_gives_no_figure(release):
    # one 30 ps step 40 ns after the tone starts, and a 50 ps step at the end
    carrier_on = chain.RELEASES[release] - chain.CARRIER_LEAD
    for where in (carrier_on + 40e-9, 1109.375e-9 - 50e-12):
        time = np.arange(0, 1109.375e-9 + 1e-15, 10e-12)
        time = time[(time <= where) | (time >= where + 25e-12)]
        with pytest.raises(envelope.MeasureError, match="steps"):
            chain.figures(resampled(bench_case(release), time), SETTLED_DB, release)


def test_record_ending_before_the_tone_gives_no_figure():
    case = bench_case()
    short = case["time"] < 400e-9
    with pytest.raises(envelope.MeasureError, match="ends before the tone"):
        chain.figures({name: values[short] for name, values in case.items()}, SETTLED_DB, "after")


LEAVES = "".join(f".subckt {cell} a b\nR1 a b 1\n.ends\n" for cell in chain.CELLS if cell != "gersa_seq")


@pytest.mark.parametrize("sequencer, passes", [
    (".subckt gersa_seq clk vdd vss\nX1 clk vdd vss sky130_fd_sc_hd__inv_1\n.ends\n"
     ".subckt sky130_fd_sc_hd__inv_1 A VPWR VGND\n.ends\n", True),
    (".subckt gersa_seq clk vdd vss\nX0 y clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n", True),
    (".subckt gersa_seq clk vdd vss\nR1 clk vss 1k\n.ends\n", False),
])
def test_sequencer_netlist(tmp_path, sequencer, passes):
    print("sequencer as kit cells, as extracted transistors, and as neither")
    path = tmp_path / "cells.spice"
    path.write_text(LEAVES + sequencer)
    if passes:
        chain.check_netlist(path)
    else:
        with pytest.raises(chain.extract.ExtractionError):
            chain.check_netlist(path)
