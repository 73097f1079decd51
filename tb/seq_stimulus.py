# Sequencer bench stimulus

import argparse
import math
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sequence  # noqa: E402

SEED = 2440
PERIOD = sequence.CLOCK_PERIOD
EDGE = sequence.EDGE
FIRST_EDGE = EDGE / 2
VDD = 1.8
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# Release offsets from a rising clk edge
RELEASES = {
    "after": (sequence.RELEASE_OFFSET["after"],) * 2,
    "before": (sequence.RELEASE_OFFSET["before"],) * 2,
    "high": (4e-9, 12e-9),
    "low": (19e-9, 28e-9),
}

# A pulse in each state starts after one of these edges, counted from the release
PULSE_EDGES = {
    "RESET": range(1, 3),
    "CHARGE": range(3, 4),
    "ENABLE": range(4, 10),
    "SETTLE": range(10, 12),
    "READY": range(12, 15),
}

# Release phase and the state that the following pulse interrupts
CASES = [
    ("after", "READY"),
    ("before", "RESET"),
    ("high", "CHARGE"),
    ("low", "ENABLE"),
    ("after", "SETTLE"),
    ("before", "READY"),
    ("high", "ENABLE"),
    ("low", "READY"),
    ("after", "RESET"),
    ("before", "SETTLE"),
    ("high", "READY"),
    ("low", "CHARGE"),
    ("before", "ENABLE"),
    ("high", "SETTLE"),
    ("low", "RESET"),
]

LONG_READY = 3e-6


def edge(index):
    return FIRST_EDGE + index * PERIOD


def next_edge(time):
    return max(0, math.floor((time - FIRST_EDGE) / PERIOD) + 1)


def release_after(time, phase, chooser):
    low, high = RELEASES[phase]
    offset = chooser.uniform(low, high)
    index = next_edge(time - offset)
    return edge(index) + offset


def stop_time(deck):
    """The end of the deck's transient, so that the schedule fits in it."""
    with open(deck) as text:
        found = re.search(r"(?m)^\s*tran\s+\S+\s+([0-9.]+)([munp]?)\b", text.read())
    if not found:
        sys.exit(f"seq_stimulus: {deck} has no tran line")
    return float(found[1]) * UNITS[found[2]]


def schedule(seed, stop):
    """Pulse start and release times of power_down, which starts high."""
    chooser = random.Random(seed)
    pulses, start = [], 0.0
    for phase, state in CASES:
        release = release_after(start + chooser.choice((6e-9, 70e-9, 120e-9)), phase, chooser)
        first = next_edge(release)
        index = first + chooser.choice(PULSE_EDGES[state]) - 1
        pulses.append((start, release))
        start = edge(index) + chooser.uniform(8e-9, 29e-9)

    # End on one long READY, cut by a last pulse
    release = release_after(start + 40e-9, "after", chooser)
    pulses.append((start, release))
    last = edge(next_edge(release + LONG_READY)) + chooser.uniform(8e-9, 29e-9)
    if last + 200e-9 > stop:
        sys.exit(f"seq_stimulus: the schedule ends at {last * 1e6:.3f} us, past the run of {stop * 1e6:.3f} us")
    pulses.append((last, stop))
    return pulses


def pwl(pulses, stop):
    points = [(0.0, VDD)]
    for start, release in pulses:
        if start > 0:
            points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD)]
        if release < stop:
            points += [(release - EDGE / 2, VDD), (release + EDGE / 2, 0.0)]
    return points


def main():
    parser = argparse.ArgumentParser(description="Write the power_down source of the sequencer bench")
    parser.add_argument("output")
    parser.add_argument("--deck", default="tb/seq_bench.sp")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args()

    stop = stop_time(args.deck)
    pulses = schedule(args.seed, stop)
    high = PERIOD / 2 - EDGE
    lines = [f"* Sequencer bench stimulus, written by tb/seq_stimulus.py with seed {args.seed}",
             f"vclk clk 0 PULSE(0 {VDD:g} 0 {EDGE * 1e9:g}n {EDGE * 1e9:g}n {high * 1e9:.4f}n {PERIOD * 1e9:g}n)",
             "vpower_down power_down 0 PWL("]
    lines += [f"+ {time * 1e9:.4f}n {volts:g}" for time, volts in pwl(pulses, stop)]
    lines.append("+ )")
    with open(args.output, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"seq_stimulus: {len(pulses) - 1} releases, last pulse at {pulses[-1][0] * 1e6:.3f} us")


if __name__ == "__main__":
    main()
