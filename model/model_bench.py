#!/usr/bin/env python3
"""Envelope model bench"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import extract

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

# Nominal sequence of the block decks and the model deck
RELEASE = 20.5e-9
STAGE_ENABLE = 144.5e-9
FAST_CHARGE_OPEN = 331.5e-9
READY = 20e-9 + 374.5e-9
POWER_DOWN = 1000.5e-9
SETTLED = (850e-9, 1000e-9)
ASLEEP = (2e-9, 18e-9)

# Amplitude steps of the drive deck
STEP = 60e-9
STEPS = 12


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise extract.ExtractionError(f"{name} is not set")
    return value


def run_deck(name, folder, outputs):
    """Run one deck in batch mode and insist on the files that it writes."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    print(f"model: running {name}", flush=True)
    with open(folder / f"{Path(name).stem}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{Path(name).stem}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise extract.ExtractionError(f"{name}: ngspice exited with {result.returncode}")
    for marker in ("simulation(s) aborted", "Error:", "error:"):
        if marker in text:
            raise extract.ExtractionError(f"{name}: '{marker}' in its log")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise extract.ExtractionError(f"{name} wrote no {output}")


def write_corner_include(folder):
    lines = [
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {MODEL / 'gersa_halves.spice'}",
        f".include {ROOT / 'spice' / 'gersa_rf.spice'}",
    ]
    (folder / "corner.inc").write_text("\n".join(lines) + "\n")
    for name in ("leads.inc", "enabled.inc"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    for deck in ("front.sp", "back.sp", "whole.sp", "settle.sp", "drive.sp", "envelope.sp"):
        shutil.copy(MODEL / deck, folder / deck)


def fit_settling(folder):
    data = extract.read_columns(folder / "settle.txt", ["supply_charged", "stages_charged", "stages_filtered"])
    time = data["scale"]
    stages = extract.window_mean(time, data["stages_charged"], *SETTLED)
    stages_filtered = extract.window_mean(time, data["stages_filtered"], *SETTLED)
    supply = extract.window_mean(time, data["supply_charged"], *SETTLED)
    return {
        "tau": extract.settling_constant(time, data["stages_charged"], STAGE_ENABLE, stages),
        "tau_filter": extract.settling_constant(time, data["stages_filtered"], STAGE_ENABLE, stages_filtered),
        "tau_down": extract.settling_constant(time, data["stages_charged"], POWER_DOWN, stages, final=0.0),
        "i_stages": stages,
        "i_idle": supply - stages,
        "i_down": extract.window_mean(time, data["supply_charged"], *ASLEEP),
    }


def fit_compression(folder):
    data = extract.read_columns(folder / "drive.txt", ["v_source", "v_out"])
    incident, delivered = extract.step_amplitudes(data["scale"], data["v_source"], data["v_out"], STEP, STEPS)
    _, vsat, smoothness = extract.fit_rapp(incident, delivered)
    return {"vsat": vsat, "smoothness": smoothness}, incident, delivered


def write_model_card(folder, parameters, volts):
    names = ("gain_db", "vsat", "smoothness", "tau", "tau_filter", "tau_down", "i_stages", "i_idle", "i_down")
    card = " ".join(f"{name}={parameters[name]:.6g}" for name in names)
    (folder / "model.inc").write_text(
        f".param vdd={volts:g}\n.model envelope gersa_envelope {card} threshold={volts / 2:g}\n"
    )


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    volts = float(environment("SIGNOFF_VDD"))
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {volts:g} V", flush=True)
    write_corner_include(folder)

    # Simulate the blocks
    run_deck("front.sp", folder, ["front.txt"])
    run_deck("back.sp", folder, ["back.txt"])
    run_deck("whole.sp", folder, ["whole.s2p"])
    run_deck("settle.sp", folder, ["settle.txt"])
    run_deck("drive.sp", folder, ["drive.txt"])

    # Fit the parameters
    front = extract.read_sparameters(folder / "front.txt", 4, "front")
    back = extract.read_sparameters(folder / "back.txt", 4, "back")
    cascade_db = extract.joined_s21_db(front, back, extract.read_leads(folder / "leads.inc"))
    transistor_db = extract.s21_db(extract.read_network(folder / "whole.s2p"))
    parameters = {"gain_db": cascade_db}
    parameters.update(fit_settling(folder))
    compression, incident, delivered = fit_compression(folder)
    parameters.update(compression)
    write_model_card(folder, parameters, volts)

    # Run the model
    run_deck("envelope.sp", folder, ["sweep.txt", "wake.txt"])
    sweep = extract.read_columns(folder / "sweep.txt", ["v_in", "v_out"])
    model_db = float(20 * np.log10(sweep["v_out"][0] / sweep["v_in"][0]))
    op1db = extract.amplitude_dbm(extract.output_1db(sweep["v_in"], sweep["v_out"]))
    wake = extract.read_columns(folder / "wake.txt", ["v_out", "i_supply"])
    time = wake["scale"]
    settled_out = wake["v_out"][-1]
    ready_out = float(np.interp(READY, time, wake["v_out"]))
    wake_energy = extract.energy(time, wake["i_supply"], volts, RELEASE, READY)

    (folder / "parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": volts, "parameters": parameters,
         "drive": {"incident": incident.tolist(), "delivered": delivered.tolist()}}, indent=2) + "\n")

    print(f"transistor_gain_db = {transistor_db:.3f}")
    print(f"cascade_gain_db = {cascade_db:.3f}")
    print(f"model_gain_db = {model_db:.3f}")
    print(f"gain_error_db = {abs(model_db - transistor_db):.3f}")
    print(f"op1db_dbm = {op1db:.2f}")
    print(f"vsat_v = {parameters['vsat']:.4f}")
    print(f"smoothness = {parameters['smoothness']:.3f}")
    print(f"tau_ns = {parameters['tau'] * 1e9:.2f}")
    print(f"tau_filter_ns = {parameters['tau_filter'] * 1e9:.2f}")
    print(f"tau_down_ns = {parameters['tau_down'] * 1e9:.2f}")
    print(f"stages_ma = {parameters['i_stages'] * 1e3:.3f}")
    print(f"idle_ma = {parameters['i_idle'] * 1e3:.3f}")
    print(f"down_ua = {parameters['i_down'] * 1e6:.3f}")
    print(f"ready_error_db = {abs(20 * np.log10(ready_out / settled_out)):.3f}")
    print(f"wake_energy_nj = {wake_energy * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except extract.ExtractionError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
