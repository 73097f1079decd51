#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chain  # noqa: E402
import envelope  # noqa: E402
import extract  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
TEMPERATURES = [("cold.s2p", -40), ("room.s2p", 27), ("hot.s2p", 85)]
SIZE = (6.0, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def run_file(runs, bench, corner, name):
    path = Path(runs) / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"no {path}")
    return path


def network(path):
    try:
        return skrf.Network(str(path))
    except Exception as error:
        raise PlotError(f"cannot read {path}: {error}") from error


def save(figure, path, label):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def plot_sparams(runs, output, label):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for corner in CORNERS:
        wide = network(run_file(runs, "sparams", corner, "wide.s2p"))
        band = wide["1.5-3.5ghz"]
        gain.plot(band.f / 1e9, 20 * np.log10(abs(band.s[:, 1, 0])), label=corner)
        match.plot(band.f / 1e9, 20 * np.log10(abs(band.s[:, 0, 0])), label=corner)
    for axes, title, limit in ((gain, "S21 (dB)", 9), (match, "S11 (dB)", -7)):
        axes.axvspan(2.40, 2.48, color="0.92")
        axes.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(title)
        axes.grid(True, linewidth=0.3)
    gain.legend(fontsize=7)
    save(figure, output / "sparams.png", label)


def plot_temperature(runs, output, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = Path(runs) / "spec" / "tempco" / corner
        if not folder.is_dir():
            continue
        points = [(temperature, extract.s21_db(network(run_file(runs, "tempco", corner, name))))
                  for name, temperature in TEMPERATURES]
        axes.plot(*zip(*points), marker="o", label=corner)
    if not axes.lines:
        raise PlotError(f"no tempco run in {runs}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("S21 at 2.44 GHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, output / "gain_temperature.png", label)


def plot_compression(runs, model_runs, output, label):
    table = envelope.read_table(run_file(runs, "compression", "tt", "envelope.txt"))
    time = envelope.column(table, "time")
    times, source = envelope.envelope(time, envelope.column(table, "v_source"))
    _, delivered = envelope.envelope(time, envelope.column(table, "v_out"))
    chosen = times > 60e-9
    power = 10 * np.log10(delivered[chosen] ** 2 / 100 / 1e-3)
    gain = 20 * np.log10(2 * delivered[chosen] / source[chosen])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(power, gain, label="transistors, compression bench")
    if model_runs:
        fitted = json.loads(run_file(model_runs, "model", "tt", "parameters.json").read_text())["parameters"]
        incident = np.logspace(-4, 0, 400)
        model_out = extract.rapp(incident, 10 ** (fitted["gain_db"] / 20), fitted["vsat"], fitted["smoothness"])
        axes.plot(10 * np.log10(model_out ** 2 / 100 / 1e-3), 20 * np.log10(model_out / incident),
                  linestyle="--", label="envelope model")
    axes.axvline(-3, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlim(-30, 10)
    axes.set_ylim(gain.max() - 5, gain.max() + 1)
    axes.set_xlabel("Output power (dBm)")
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, output / "compression.png", label)


def plot_wakeup(runs, output, label):
    table = envelope.read_table(run_file(runs, "chain", "tt", "chain.txt"))
    time = envelope.column(table, "time")
    power_down = envelope.column(table, "v_power_down")
    release = envelope.crossing(time, power_down, power_down[0] / 2, rising=False, after=chain.MEASURED_AFTER)
    settled_db = envelope.wake(table, release_after=chain.MEASURED_AFTER, rewake=True)["gain_db"]
    chosen = time > release - 30e-9
    centres, woken = envelope.envelope(time[chosen], envelope.column(table, "v_out")[chosen])
    _, source = envelope.envelope(time[chosen], envelope.column(table, "v_source")[chosen])
    settled = float(np.median(source)) / 2 * 10 ** (settled_db / 20)
    figure, (amplitude, logic) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True,
                                              gridspec_kw={"height_ratios": [2, 1]})
    amplitude.plot((centres - release) * 1e9, woken * 1e3, label="woken macro, re-wake")
    amplitude.axhline(settled * 1e3, color="0.4", linestyle="--", linewidth=0.8, label="settled level")
    amplitude.set_ylabel("Output amplitude (mV)")
    amplitude.grid(True, linewidth=0.3)
    amplitude.legend(fontsize=7)
    offset = 0
    for name, column in (("ready", "v_ready"), ("stage_enable", "v_stage_enable"),
                         ("fast_charge", "v_fast_charge"), ("power_down", "v_power_down")):
        values = envelope.column(table, column)[chosen]
        logic.plot((time[chosen] - release) * 1e9, values / power_down[0] * 0.8 + offset, linewidth=1)
        logic.text(-28, offset + 0.25, name, fontsize=7)
        offset += 1
    logic.set_yticks([])
    logic.set_xlabel("Time from the power_down release (ns)")
    logic.grid(True, axis="x", linewidth=0.3)
    save(figure, output / "wakeup.png", label)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="output folder of a signoff sim at the typical corner")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corners", type=Path, required=True, help="output folder of a sparams and tempco run at every corner")
    parser.add_argument("--model-runs", type=Path, help="output folder of the model bench")
    parser.add_argument("--label", required=True, help="the run that wrote the data, printed on each plot")
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    plot_sparams(arguments.corners, arguments.output, arguments.label)
    plot_temperature(arguments.corners, arguments.output, arguments.label)
    plot_compression(arguments.runs, arguments.model_runs, arguments.output, arguments.label)
    plot_wakeup(arguments.runs, arguments.output, arguments.label)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, envelope.MeasureError, extract.ExtractionError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
