#!/usr/bin/env python3
"""Burst trains on the envelope model"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import sequence

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "gersa_envelope.osdi"

# Each wake-up as the sequencer gives it from a release 1 ns after a rising edge.
# A release edge starts at each burst's start, so every event follows half an edge later.
EDGE = sequence.EDGE
EVENTS = sequence.events("after")
STAGE_ENABLE = EVENTS["stage_enable"]
FAST_CHARGE_OPEN = EVENTS["fast_charge_open"]
READY = EVENTS["ready"] + EDGE / 2
FIRST_RELEASE = 20e-9

LENGTH = 10e-3
TRAINS = [
    ("100 us every 1 ms", 100e-6, 1e-3),
    ("10 us every 100 us", 10e-6, 100e-6),
]

# A -25 dBm tone into 50 ohm, as the chain bench uses
INPUT_AMPLITUDE = math.sqrt(2 * 50 * 10 ** (-25 / 10) * 1e-3)


class BurstError(Exception):
    pass


def releases(burst, period):
    count = int(round(LENGTH / period))
    return [FIRST_RELEASE + index * period for index in range(count)], burst


def control_sources(starts, burst):
    """power_down, stage_enable and fast_charge for every burst of a train."""
    down, enable, charge = [(0, "{vdd}")], [(0, 0)], [(0, "{vdd}")]
    for start in starts:
        stop = start + burst
        down += [(start, "{vdd}"), (start + EDGE, 0), (stop, 0), (stop + EDGE, "{vdd}")]
        enable += [(start + STAGE_ENABLE, 0), (start + STAGE_ENABLE + EDGE, "{vdd}"), (stop, "{vdd}"), (stop + EDGE, 0)]
        charge += [(start + FAST_CHARGE_OPEN, "{vdd}"), (start + FAST_CHARGE_OPEN + EDGE, 0), (stop, 0), (stop + EDGE, "{vdd}")]
    return [f"vpower_down power_down 0 {sequence.pwl(down)}",
            f"vstage_enable stage_enable 0 {sequence.pwl(enable)}",
            f"vfast_charge fast_charge 0 {sequence.pwl(charge)}"]


def write_deck(path, card, name, starts, burst):
    lines = [f"GERSA envelope model, bursts of {name}", f".include {card}", "",
             "vsupply vdd 0 {vdd}", f"vin in 0 dc {INPUT_AMPLITUDE:.6g}", *control_sources(starts, burst),
             "nenvelope in fast_charge stage_enable power_down out vdd 0 envelope", "",
             ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", "option method=gear", f"tran 10n {LENGTH:g} 0 100n",
             "let v_out = v(out)", "let i_supply = -i(vsupply)", "wrdata train.txt v_out i_supply",
             ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def read_train(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BurstError(f"cannot read {path}: {error}") from error
    if header != ["time", "v_out", "i_supply"] or data.ndim != 2 or data.shape[1] != 3 or len(data) < 2:
        raise BurstError(f"{path}: expected columns time, v_out and i_supply")
    if data[-1, 0] < LENGTH * (1 - 1e-9):
        raise BurstError(f"{path}: the run stops at {data[-1, 0]:g} s")
    return data[:, 0], data[:, 1], data[:, 2]


def window_energy(time, current, volts, start, stop):
    chosen = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[chosen], [stop]))
    values = np.interp(points, time, current)
    return volts * float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def summarise(time, output, current, starts, burst, volts):
    """Average current, energy per wake-up and gains of one train."""
    ready = [20 * math.log10(np.interp(start + READY, time, output) / INPUT_AMPLITUDE) for start in starts]
    settled = [20 * math.log10(np.interp(start + burst - 1e-9, time, output) / INPUT_AMPLITUDE) for start in starts]
    wake = [window_energy(time, current, volts, start + EDGE / 2, start + READY) for start in starts]
    return {
        "bursts": len(starts),
        "burst_us": burst * 1e6,
        "average_ua": window_energy(time, current, 1.0, 0.0, LENGTH) / LENGTH * 1e6,
        "wake_energy_nj": sum(wake) / len(wake) * 1e9,
        "ready_gain_low_db": min(ready),
        "ready_gain_high_db": max(ready),
        "settled_gain_db": sum(settled) / len(settled),
    }


def run_train(folder, card, name, burst, period, volts):
    starts, burst = releases(burst, period)
    stem = re.sub(r"\W+", "_", name).strip("_")
    deck = folder / f"{stem}.sp"
    write_deck(deck, card, name, starts, burst)
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\n")
    print(f"bursts: {name}, {len(starts)} bursts in {LENGTH * 1e3:g} ms", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout or "aborted" in result.stdout:
        raise BurstError(f"{deck}: ngspice failed, see {stem}.log")
    time, output, current = read_train(folder / "train.txt")
    return summarise(time, output, current, starts, burst, volts)


def card_volts(card):
    match = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", card.read_text())
    if not match:
        raise BurstError(f"{card} gives no vdd")
    return float(match.group(1))


def write_table(path, rows, label):
    lines = [
        ".. Generated by model/bursts.py from the envelope model fitted at the typical corner (make bursts).",
        "",
        f"Model figures, with the parameters that the model bench fitted at tt on the {label}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Train",
        "     - Bursts",
        "     - Average supply current (uA)",
        "     - Energy per wake-up (nJ)",
        "     - Gain at each burst's ready edge (dB)",
        "     - Settled gain (dB)",
    ]
    for name, row in rows:
        lines += [
            f"   * - {name}",
            f"     - {row['bursts']}",
            f"     - {row['average_ua']:.1f}",
            f"     - {row['wake_energy_nj']:.3f}",
            f"     - {row['ready_gain_low_db']:.2f} to {row['ready_gain_high_db']:.2f}",
            f"     - {row['settled_gain_db']:.2f}",
        ]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("card", type=Path, help="model.inc written by the model bench")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--output", type=Path)
    parser.add_argument("--label", help="the fitting run, as the table should name it")
    arguments = parser.parse_args()
    if arguments.output and not arguments.label:
        raise BurstError("a table needs --label to name the fitting run")
    if not arguments.card.is_file():
        raise BurstError(f"no model card at {arguments.card}")
    if not OSDI.is_file():
        raise BurstError(f"{OSDI} is not built")
    arguments.folder = arguments.folder.resolve()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    volts = card_volts(arguments.card)
    rows = []
    for name, burst, period in TRAINS:
        row = run_train(arguments.folder, arguments.card.resolve(), name, burst, period, volts)
        rows.append((name, row))
        print(f"bursts: {name}: average {row['average_ua']:.1f} uA, {row['wake_energy_nj']:.3f} nJ a wake-up, "
              f"gain at ready {row['ready_gain_low_db']:.2f} to {row['ready_gain_high_db']:.2f} dB, "
              f"settled {row['settled_gain_db']:.2f} dB", flush=True)
    if arguments.output:
        write_table(arguments.output, rows, arguments.label)


if __name__ == "__main__":
    try:
        main()
    except BurstError as error:
        print(f"bursts: {error}", file=sys.stderr)
        sys.exit(1)
