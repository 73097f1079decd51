import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tb" / "seq_check.py"
PERIOD = 31.25e-9
FIRST_EDGE = 0.5e-9
LATENCY = 2.5e-9
VDD = 1.8
GAIN = 10 ** (17.9 / 20)
END = 2.9e-6


def load_checker():
    spec = importlib.util.spec_from_file_location("seq_check", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edge(index):
    return FIRST_EDGE + index * PERIOD


def toggles(time, moments, start):
    """A logic trace that starts at start and toggles at each moment with a 1 ns edge."""
    value = np.full(time.size, start * VDD)
    sign = -1 if start else 1
    for moment in moments:
        value += sign * VDD * np.clip((time - moment) / 1e-9 + 0.5, 0, 1)
        sign = -sign
    return value


def waves(release_edge=3, enable_edge=4, open_edge=10, ready_edge=12, pulse_edge=90, tau=50e-9):
    """One wake-up from a release 1 ns after a rising edge, a long READY and a power_down pulse."""
    time = np.arange(0, END, 0.25e-9)
    release = edge(release_edge) + 1e-9
    pulse = edge(pulse_edge) + 10e-9
    enabled = edge(release_edge + enable_edge) + LATENCY
    clk = np.zeros(time.size)
    for index in range(int(END / PERIOD) + 2):
        clk += toggles(time, [edge(index), edge(index) + PERIOD / 2], 0)
    bias = np.where(time > enabled, 1 - np.exp(-np.clip(time - enabled, 0, None) / tau), 0.0)
    bias = np.where(time > pulse + LATENCY, 0.0, bias)
    return {
        "time": time,
        "clk": clk,
        "power_down": toggles(time, [release, pulse], 1),
        "fast_charge": toggles(time, [edge(release_edge + open_edge) + LATENCY, pulse + LATENCY], 1),
        "stage_enable": toggles(time, [enabled, pulse + LATENCY], 0),
        "ready": toggles(time, [edge(release_edge + ready_edge) + LATENCY, pulse + LATENCY], 0),
        "in": np.full(time.size, 0.01),
        "out": 0.01 * GAIN * bias,
    }


def write(path, columns, names=None):
    names = names or list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(path, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), *options, str(path)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: int(value) for name, value in figures.items()}, done.stdout


def expected_checks():
    edges = sum(1 for index in range(200) if edge(index) + 6e-9 <= END - 0.25e-9)
    return 3 + 3 * edges + 3 + 2


def test_reference_follows_the_state_table():
    checker = load_checker()
    reference = checker.Reference()
    reference.power_down()
    reference.release()
    seen = []
    for _ in range(14):
        reference.clock()
        seen.append(reference.state()[1])
    assert [n + 1 for n, outputs in enumerate(seen) if outputs[1]][0] == 4
    assert [n + 1 for n, outputs in enumerate(seen) if not outputs[0]][0] == 10
    assert [n + 1 for n, outputs in enumerate(seen) if outputs[2]][0] == 12


def test_known_answer(tmp_path):
    status, figures, text = run(write(tmp_path / "waves.txt", waves()))
    assert status == 0, text
    assert figures == {"checks": expected_checks(), "failed_checks": 0}, text


def test_one_wake_up_lacks_coverage(tmp_path):
    status, figures, text = run(write(tmp_path / "waves.txt", waves()), "--coverage")
    assert status == 0, text
    assert figures["checks"] == expected_checks() + 9, text
    assert figures["failed_checks"] == 6, text
    assert "no power_down pulse starts in CHARGE" in text
    assert "no release falls with clk low" in text


def test_swapped_edges_fail(tmp_path):
    status, figures, text = run(write(tmp_path / "waves.txt", waves(enable_edge=10, open_edge=4)))
    assert status == 0, text
    assert figures["failed_checks"] == 13, text
    assert text.count("fast_charge is 0, expected 1") == 6
    assert text.count("stage_enable is 0, expected 1") == 6
    assert "gain at the ready edge" in text


def test_ready_one_state_early_fails(tmp_path):
    status, figures, text = run(write(tmp_path / "waves.txt", waves(ready_edge=10)))
    assert status == 0, text
    assert figures["failed_checks"] == 2, text


def test_low_gain_at_ready_fails(tmp_path):
    status, figures, text = run(write(tmp_path / "waves.txt", waves(tau=200e-9)))
    assert status == 0, text
    assert figures["failed_checks"] == 1, text
    assert "gain at the ready edge" in text


def test_short_ready_cannot_settle(tmp_path):
    status, figures, text = run(write(tmp_path / "waves.txt", waves(pulse_edge=40)))
    assert status == 0, text
    assert figures["failed_checks"] == 2, text


@pytest.mark.parametrize("damage", ["missing_column", "garbled_value", "short_row", "empty", "absent"])
def test_unreadable_input_fails(tmp_path, damage):
    columns = waves()
    path = tmp_path / "waves.txt"
    if damage == "missing_column":
        write(path, columns, [name for name in columns if name != "out"])
    elif damage == "garbled_value":
        write(path, columns)
        lines = path.read_text().split("\n")
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    elif damage == "short_row":
        write(path, columns)
        lines = path.read_text().split("\n")
        lines[500] = " ".join(lines[500].split()[:-1])
        path.write_text("\n".join(lines))
    elif damage == "empty":
        path.write_text("")
    status, figures, text = run(path)
    assert status != 0, text
    assert "failed_checks" not in figures, text


def test_stuck_power_down_fails(tmp_path):
    columns = waves()
    columns["power_down"] = np.full(columns["time"].size, VDD)
    status, figures, text = run(write(tmp_path / "waves.txt", columns))
    assert status != 0, text
