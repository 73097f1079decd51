#!/usr/bin/env python3
"""Envelope model bench"""

import json
import math
import os
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

import extract
import sequence

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

# Wake-up runs of the RF core: release at 5 ns, run (a) powered down again at the
# end. The tone starts 1 ns before the release, so that the power-down current is
# read without it.
RELEASE = 5e-9
TONE_START = RELEASE - 1e-9
ASLEEP = (1e-9, 3.5e-9)
WAKE_END = {"after": RELEASE + 404e-9, "before": RELEASE + 384e-9}
POWER_DOWN = RELEASE + 388e-9

# A -25 dBm tone from 50 ohm, as the chain bench uses
TONE_EMF = 35.57e-3

# Amplitude steps of the enabled core: the -25 dBm tone, then one near -3 dBm
# output that is held out of the Rapp fit to judge the model, then three that
# reach compression. The bias follows each step with a constant of about 35 ns
# at ss_cold, so each step's settled gain is fitted from its approach.
HELD_OUT_V = 0.224
LARGE_OUTPUTS_V = (0.45, 0.7, 0.95)
STEP_S = 60e-9
SKIP_S = 12e-9
RAMP_S = 1e-9
HELD_OUT = 1
TRANSIENT_OFFSET_DB = 0.2

MODEL_END = 800e-9


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise extract.ExtractionError(f"{name} is not set")
    return value


def run_deck(name, folder, outputs, bench="model"):
    """Run one deck in batch mode, insist on the files that it writes and report its time."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    print(f"{bench}: running {name}", flush=True)
    started = clock.monotonic()
    with open(folder / f"{Path(name).stem}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = clock.monotonic() - started
    text = (folder / f"{Path(name).stem}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise extract.ExtractionError(f"{name}: ngspice exited with {result.returncode}")
    for marker in ("simulation(s) aborted", "Error:", "error:"):
        if marker in text:
            raise extract.ExtractionError(f"{name}: '{marker}' in its log")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise extract.ExtractionError(f"{name} wrote no {output}")
    print(f"{bench}: {name} ran in {seconds:.1f} s", flush=True)
    return seconds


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
    for deck in ("front.sp", "back.sp", "whole.sp"):
        shutil.copy(MODEL / deck, folder / deck)


def control_sources(release, phase, stop=None, through=True, suffix=""):
    """PWL sources of power_down, stage_enable and fast_charge, through 100 ohm for the transistors."""
    lines = []
    for net, points in sequence.control_points(release, phase, stop).items():
        if through:
            lines += [f"v{net} {net}_drive 0 {sequence.pwl(points)}", f"r{net} {net}_drive {net} 100"]
        else:
            lines.append(f"v{net}{suffix} {net}{suffix} 0 {sequence.pwl(points)}")
    return lines


TRANSIENT = [
    ".control",
    "set num_threads=1",
    "set wr_singlescale",
    "set wr_vecnames",
    "option numdgt=9",
    "* The trapezoidal rule, because Gear's rule at 20 ps read the -25 dBm tone",
    "* 0.48 dB below it at tt, where S21 is 0.1 dB above it",
    "option klu method=trap rshunt=1e12 abstol=1e-10 vntol=1e-5",
]

WRITE = [
    "let v_source = v(source_emf)",
    "let v_out = v(rf_out)",
    "let i_supply = -i(vsupply)",
    "let i_stages = i(l.xdut.l1) + i(l.xdut.l2)",
]

SAVE = ".save v(source_emf) v(rf_out) vsupply#branch l.xdut.l1#branch l.xdut.l2#branch"


def write_wake_deck(folder, phase):
    """One wake-up of gersa_rf with the sequencer's outputs for a release phase and a -25 dBm tone."""
    stop = POWER_DOWN if phase == "after" else None
    lines = [
        f"GERSA RF core woken by the sequencer's outputs, release {phase} a rising clock edge",
        ".include corner.inc",
        ".include leads.inc",
        "",
        *control_sources(RELEASE, phase, stop),
        "",
        f"vsource source_emf 0 sin(0 {TONE_EMF:g} {extract.CARRIER_HZ:g} {TONE_START:g})",
        "rsource source_emf rf_in 50",
        "rload rf_out 0 50",
        "xdut rf_in rf_out vdd vss power_down fast_charge stage_enable gersa_rf",
        SAVE,
        "",
        *TRANSIENT,
        f"tran 20p {WAKE_END[phase]:.12g} 0 20p",
        *WRITE,
        f"wrdata wake_{phase}.txt v_source v_out i_supply i_stages",
        ".endc",
        ".end",
    ]
    (folder / f"wake_{phase}.sp").write_text("\n".join(lines) + "\n")


def step_levels(s21_db):
    """Source EMF of each amplitude step, set from the core's S21 at this corner.

    The transient gain at -3 dBm output lies about 0.2 dB below S21 at tt, so the
    gain is taken that much lower to land the held-out step near -3 dBm output."""
    gain = 10 ** ((s21_db - TRANSIENT_OFFSET_DB) / 20)
    return [TONE_EMF] + [2 * output / gain for output in (HELD_OUT_V,) + LARGE_OUTPUTS_V]


def write_steps_deck(folder, levels):
    points = [(0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        points += [(index * STEP_S, levels[index - 1]), (index * STEP_S + RAMP_S, level)]
    points.append((len(levels) * STEP_S, levels[-1]))
    lines = [
        "GERSA RF core held enabled, carrier in amplitude steps",
        ".include corner.inc",
        ".include leads.inc",
        ".include enabled.inc",
        "",
        "* Envelope of the source EMF, each step reached in 1 ns",
        f"venvelope envelope 0 {sequence.pwl(points)}",
        f"bsource source_emf 0 v = v(envelope) * sin(2 * pi * {extract.CARRIER_HZ:g} * time)",
        "rsource source_emf rf_in 50",
        "rload rf_out 0 50",
        "xdut rf_in rf_out vdd vss power_down fast_charge stage_enable gersa_rf",
        SAVE,
        "",
        *TRANSIENT,
        f"tran 20p {len(levels) * STEP_S:.12g} 0 20p",
        *WRITE,
        "wrdata steps.txt v_source v_out i_supply i_stages",
        ".endc",
        ".end",
    ]
    (folder / "steps.sp").write_text("\n".join(lines) + "\n")


def write_model_deck(folder, volts):
    lines = [
        "GERSA envelope model, gain sweep and two wake-ups",
        ".include model.inc",
        "",
        "* Swept copy, held enabled",
        "vsupply_swept vdd_swept 0 {vdd}",
        "vin_swept in_swept 0 dc 1m",
        "vcharge_swept charge_swept 0 0",
        "venable_swept enable_swept 0 {vdd}",
        "vdown_swept down_swept 0 0",
        "nswept in_swept charge_swept enable_swept down_swept out_swept vdd_swept 0 envelope",
    ]
    for phase in ("after", "before"):
        lines += [
            "",
            f"* Copy woken by the sequencer's outputs, release {phase} a rising clock edge",
            f"vsupply_{phase} vdd_{phase} 0 {{vdd}}",
            f"vin_{phase} in_{phase} 0 dc {TONE_EMF / 2:g}",
            *control_sources(RELEASE, phase, through=False, suffix=f"_{phase}"),
            f"n{phase} in_{phase} fast_charge_{phase} stage_enable_{phase} power_down_{phase} out_{phase} "
            f"vdd_{phase} 0 envelope",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "dc vin_swept 0.1m 2 0.1m",
        "let v_in = v(in_swept)",
        "let v_out = v(out_swept)",
        "wrdata sweep.txt v_in v_out",
        "* Gear's rule, because the trapezoidal rule cut the step to tens of",
        "* femtoseconds once the bias had settled (design note \"Envelope model runs\")",
        "option method=gear",
        f"tran 0.1n {MODEL_END:g} 0 0.1n",
        "let v_after = v(out_after)",
        "let v_before = v(out_before)",
        "let i_after = -i(vsupply_after)",
        "wrdata wake.txt v_after v_before i_after",
        ".endc",
        ".end",
    ]
    (folder / "envelope.sp").write_text("\n".join(lines) + "\n")


def cycle_mean(time, values):
    """Values averaged over one carrier cycle, on a uniform grid."""
    period = 1 / extract.CARRIER_HZ
    grid = np.arange(time[0], time[-1], period / 32)
    samples = np.interp(grid, time, values)
    kernel = np.ones(32) / 32
    return grid[16:-16], np.convolve(samples, kernel, mode="same")[16:-16]


def toned(run):
    """Time, source and output of a wake-up run from the start of its tone."""
    chosen = run["scale"] >= TONE_START
    return run["scale"][chosen], run["v_source"][chosen], run["v_out"][chosen]


def fit_currents(wake, steps):
    """Stage, idle and power-down currents and the power-down constant."""
    start = STEP_S - math.floor((STEP_S - SKIP_S) * extract.CARRIER_HZ) / extract.CARRIER_HZ
    stop = STEP_S
    stages = extract.window_mean(steps["scale"], steps["i_stages"], start, stop)
    supply = extract.window_mean(steps["scale"], steps["i_supply"], start, stop)
    asleep = extract.window_mean(wake["scale"], wake["i_supply"], *ASLEEP)
    grid, stage_current = cycle_mean(wake["scale"], wake["i_stages"])
    before = float(np.interp(POWER_DOWN - 1e-9, grid, stage_current))
    tau_down = extract.settling_constant(grid, stage_current, POWER_DOWN, before, final=0.0)
    return {"i_stages": stages, "i_idle": supply - stages, "i_down": asleep, "tau_down": tau_down}


def write_model_card(folder, parameters, volts):
    names = ("gain_db", "vsat", "smoothness", "tau", "tau_filter", "tau_down", "closed_level", "step", "tau_step",
             "tau_onset", "i_stages", "i_idle", "i_down")
    card = " ".join(f"{name}={parameters[name]:.6g}" for name in names)
    (folder / "model.inc").write_text(
        f".param vdd={volts:g}\n.model envelope gersa_envelope {card} threshold={volts / 2:g}\n"
    )


def model_compression(sweep, output):
    """Compression of the model's swept copy at an output amplitude, in dB."""
    incident, delivered = sweep["v_in"], sweep["v_out"]
    beyond = np.flatnonzero(delivered >= output)
    if beyond.size == 0 or beyond[0] == 0 or np.any(np.diff(delivered[:beyond[0] + 1]) <= 0):
        raise extract.ExtractionError(f"the model's sweep does not rise steadily to {output:.3f} V")
    reach = beyond[0] + 1
    needed = float(np.interp(output, delivered[:reach], incident[:reach]))
    return float(20 * np.log10((delivered[0] / incident[0]) / (output / needed)))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    volts = float(environment("SIGNOFF_VDD"))
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {volts:g} V", flush=True)
    write_corner_include(folder)
    times = {}

    # Simulate the halves and the whole core at the carrier
    times["front.sp"] = run_deck("front.sp", folder, ["front.txt"])
    times["back.sp"] = run_deck("back.sp", folder, ["back.txt"])
    times["whole.sp"] = run_deck("whole.sp", folder, ["whole.s2p"])
    front = extract.read_sparameters(folder / "front.txt", 4, "front")
    back = extract.read_sparameters(folder / "back.txt", 4, "back")
    cascade_db = extract.joined_s21_db(front, back, extract.read_leads(folder / "leads.inc"))
    transistor_db = extract.s21_db(extract.read_network(folder / "whole.s2p"))

    # Simulate the amplitude steps and both wake-ups
    levels = step_levels(transistor_db)
    write_steps_deck(folder, levels)
    times["steps.sp"] = run_deck("steps.sp", folder, ["steps.txt"])
    for phase in ("after", "before"):
        write_wake_deck(folder, phase)
        times[f"wake_{phase}.sp"] = run_deck(f"wake_{phase}.sp", folder, [f"wake_{phase}.txt"])

    # Settled gain and compression of the enabled core
    names = ["v_source", "v_out", "i_supply", "i_stages"]
    steps = extract.read_columns(folder / "steps.txt", names)
    centres, gain_steps = extract.gain_envelope(steps["scale"], steps["v_source"], steps["v_out"])
    settled_steps, tau_follow = extract.settled_steps(centres, gain_steps, [index * STEP_S for index in range(len(levels))],
                                                      STEP_S, SKIP_S)
    incident = np.array(levels) / 2
    delivered = incident * 10 ** (settled_steps / 20)
    settled_db = float(settled_steps[0])
    fitted = [index for index in range(len(levels)) if index != HELD_OUT]
    _, vsat, smoothness = extract.fit_rapp(incident[fitted], delivered[fitted])
    transistor_compression = float(settled_steps[0] - settled_steps[HELD_OUT])
    if abs(20 * np.log10(delivered[HELD_OUT] / HELD_OUT_V)) > 0.5:
        raise extract.ExtractionError(f"the held-out step gave {delivered[HELD_OUT]:.3f} V, not about {HELD_OUT_V} V")

    # Fit the settling to the wake-up of release (a)
    after = extract.read_columns(folder / "wake_after.txt", names)
    events = {phase: sequence.events(phase) for phase in ("after", "before")}
    centres, gain_after = extract.gain_envelope(*toned(after))
    settling = extract.fit_wake(centres, gain_after, settled_db, RELEASE + events["after"]["stage_enable"],
                                RELEASE + events["after"]["fast_charge_open"], POWER_DOWN - 2e-9)
    parameters = {"gain_db": cascade_db, "vsat": vsat, "smoothness": smoothness}
    parameters.update(settling)
    parameters.update(fit_currents(after, steps))
    write_model_card(folder, parameters, volts)

    # Run the model
    write_model_deck(folder, volts)
    times["envelope.sp"] = run_deck("envelope.sp", folder, ["sweep.txt", "wake.txt"])
    sweep = extract.read_columns(folder / "sweep.txt", ["v_in", "v_out"])
    model_db = float(20 * np.log10(sweep["v_out"][0] / sweep["v_in"][0]))
    model_settled_out = float(np.interp(TONE_EMF / 2, sweep["v_in"], sweep["v_out"]))
    model_settled_db = float(20 * np.log10(model_settled_out / (TONE_EMF / 2)))
    op1db = extract.amplitude_dbm(extract.output_1db(sweep["v_in"], sweep["v_out"]))
    model_compression_db = model_compression(sweep, float(delivered[HELD_OUT]))
    wake = extract.read_columns(folder / "wake.txt", ["v_after", "v_before", "i_after"])
    model_time = wake["scale"]
    wake_energy = extract.energy(model_time, wake["i_after"], volts, RELEASE, RELEASE + events["after"]["ready"])

    # Judge the model on release (b), which it was not fitted to
    before = extract.read_columns(folder / "wake_before.txt", names)
    centres, gain_before = extract.gain_envelope(*toned(before))
    ready = RELEASE + events["before"]["ready"]
    wakes = {}
    try:
        wakes["transistor"] = extract.last_outside(centres, gain_before, settled_db, RELEASE)
    except extract.ExtractionError as error:
        print(f"model: no transistor wake time, {error}")
    transistor_ready_db = float(np.interp(ready, centres, gain_before)) - settled_db
    tail = centres >= centres[-1] - 20e-9
    tail_db = float(np.median(gain_before[tail]))
    with np.errstate(divide="ignore"):
        model_gain = 20 * np.log10(np.abs(wake["v_before"]) / (TONE_EMF / 2))
    try:
        wakes["model"] = extract.last_outside(model_time, model_gain, model_settled_db, RELEASE)
    except extract.ExtractionError as error:
        print(f"model: no model wake time, {error}")
    model_ready_gain = float(np.interp(ready, model_time, model_gain))
    model_ready_db = model_ready_gain - model_settled_db

    (folder / "parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": volts, "parameters": parameters,
         "steps": {"incident": incident.tolist(), "delivered": delivered.tolist()}, "deck_seconds": times},
        indent=2) + "\n")

    for name, seconds in times.items():
        print(f"model: {name} took {seconds:.0f} s")
    print(f"transistor_gain_db = {transistor_db:.3f}")
    print(f"cascade_gain_db = {cascade_db:.3f}")
    print(f"model_gain_db = {model_db:.3f}")
    print(f"settled_gain_db = {settled_db:.3f}")
    print(f"tail_gain_db = {tail_db:.3f}")
    print(f"gain_error_db = {max(abs(model_settled_db - tail_db), abs(model_db - transistor_db)):.3f}")
    print(f"op1db_dbm = {op1db:.2f}")
    print(f"vsat_v = {vsat:.4f}")
    print(f"smoothness = {smoothness:.3f}")
    print(f"tau_follow_ns = {tau_follow * 1e9:.2f}")
    print(f"tau_ns = {parameters['tau'] * 1e9:.2f}")
    print(f"tau_filter_ns = {parameters['tau_filter'] * 1e9:.2f}")
    print(f"closed_level = {parameters['closed_level']:.4f}")
    print(f"step_pct = {parameters['step'] * 100:.2f}")
    print(f"tau_onset_ns = {parameters['tau_onset'] * 1e9:.2f}")
    print(f"tau_step_ns = {parameters['tau_step'] * 1e9:.2f}")
    print(f"tau_down_ns = {parameters['tau_down'] * 1e9:.2f}")
    print(f"stages_ma = {parameters['i_stages'] * 1e3:.3f}")
    print(f"idle_ma = {parameters['i_idle'] * 1e3:.3f}")
    print(f"down_ua = {parameters['i_down'] * 1e6:.3f}")

    # Leave out a wake time that the record cannot give, so that its row fails unmeasured
    for name, moment in wakes.items():
        print(f"{name}_wake_ns = {(moment - RELEASE) * 1e9:.1f}")
    if len(wakes) == 2:
        print(f"wake_error_ns = {abs(wakes['model'] - wakes['transistor']) * 1e9:.1f}")
    print(f"transistor_ready_db = {transistor_ready_db:.3f}")
    print(f"model_ready_db = {model_ready_db:.3f}")
    print(f"ready_agreement_db = {abs(model_ready_db - transistor_ready_db):.3f}")
    print(f"ready_error_db = {abs(model_ready_gain - settled_db):.3f}")
    print(f"compression_output_v = {delivered[HELD_OUT]:.4f}")
    print(f"transistor_compression_db = {transistor_compression:.3f}")
    print(f"model_compression_db = {model_compression_db:.3f}")
    print(f"compression_error_db = {abs(model_compression_db - transistor_compression):.3f}")
    print(f"wake_energy_nj = {wake_energy * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (extract.ExtractionError, sequence.SequenceError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
