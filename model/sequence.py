"""Sequencer edge times"""

import re
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl" / "gersa_seq.sv"

CLOCK_PERIOD = 31.25e-9
EDGE = 1e-9

# Two edges for the reset synchroniser and one to leave reset come before CHARGE
LEAVE_RESET = 3

# Release 1 ns after a rising clock edge, or 2 ns before one
RELEASE_OFFSET = {"after": 1e-9, "before": -2e-9}

# First rising clock edge after each release
FIRST_EDGE = {phase: -offset % CLOCK_PERIOD for phase, offset in RELEASE_OFFSET.items()}


class SequenceError(Exception):
    pass


def counts(path=RTL):
    """CHARGE_CYCLES, ENABLE_CYCLES and READY_CYCLES as the RTL declares them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SequenceError(f"cannot read {path}: {error}") from error
    found = {}
    for name in ("CHARGE_CYCLES", "ENABLE_CYCLES", "READY_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise SequenceError(f"{path} declares no {name}")
        found[name] = int(match.group(1))
    return found


def events(phase, path=RTL):
    """stage_enable, fast_charge opening and ready, in seconds after the release."""
    if phase not in FIRST_EDGE:
        raise SequenceError(f"no release phase {phase!r}")
    cycles = counts(path)
    enable_edge = LEAVE_RESET + cycles["CHARGE_CYCLES"]
    open_edge = enable_edge + cycles["ENABLE_CYCLES"]
    ready_edge = open_edge + cycles["READY_CYCLES"]
    first = FIRST_EDGE[phase]
    return {
        "stage_enable": first + (enable_edge - 1) * CLOCK_PERIOD,
        "fast_charge_open": first + (open_edge - 1) * CLOCK_PERIOD,
        "ready": first + (ready_edge - 1) * CLOCK_PERIOD,
    }


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def control_points(release, phase, stop=None, path=RTL):
    """Breakpoints of power_down, stage_enable and fast_charge for one wake-up.

    Every edge is 1 ns long and centred on its event. A stop time puts the
    macro back into power-down."""
    times = events(phase, path)
    half = EDGE / 2
    high, low = "{vdd}", 0

    def rise(at, before, after):
        return [(at - half, before), (at + half, after)]

    down = [(0, high)] + rise(release, high, low)
    enable = [(0, low)] + rise(release + times["stage_enable"], low, high)
    charge = [(0, high)] + rise(release + times["fast_charge_open"], high, low)
    if stop is not None:
        down += rise(stop, low, high)
        enable += rise(stop, high, low)
        charge += rise(stop, low, high)
    return {"power_down": down, "stage_enable": enable, "fast_charge": charge}
