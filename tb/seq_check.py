# Sequencer bench check

import argparse
import math
import sys

import numpy as np

COLUMNS = ("time", "clk", "power_down", "fast_charge", "stage_enable", "ready", "in", "out")
OUTPUTS = ("fast_charge", "stage_enable", "ready")
THRESHOLD = 0.9
LOW, HIGH = 0.18, 1.62
CHECK_DELAY = 6e-9
GUARD = 0.75e-9
LATENCY = 4e-9
GAIN_TOLERANCE_DB = 1.0
SETTLED_MIN = 2e-6
SETTLED_SPAN = 1e-6
SETTLED_DRIFT_DB = 0.01
NEAR_EDGE = 3e-9
PHASES = ("clk high", "clk low", "just after an edge", "just before an edge")

# Sequencer states, their outputs (fast_charge, stage_enable, ready) and their length in clk edges
SYNCHRONISER_EDGES = 2
CHARGE_CYCLES = 1
ENABLE_CYCLES = 6
READY_CYCLES = 2
STATES = (
    ("RESET", (1, 0, 0), SYNCHRONISER_EDGES + 1),
    ("CHARGE", (1, 0, 0), CHARGE_CYCLES),
    ("ENABLE", (1, 1, 0), ENABLE_CYCLES),
    ("SETTLE", (0, 1, 0), READY_CYCLES),
    ("READY", (0, 1, 1), None),
)


class Unreadable(Exception):
    pass


class Reference:
    """The wake-up sequence at clock-edge level, from the state table."""

    def __init__(self):
        self.known = False
        self.held = False
        self.edges = 0

    def power_down(self):
        self.known, self.held, self.edges = True, True, 0

    def release(self):
        self.held = False

    def clock(self):
        if self.known and not self.held:
            self.edges += 1

    def state(self):
        if not self.known:
            return None, None
        left = self.edges
        for name, outputs, length in STATES:
            if length is None or left < length:
                return name, outputs
            left -= length


def read(path):
    try:
        with open(path) as data:
            header = data.readline().split()
            rows = [line.split() for line in data if line.strip()]
    except OSError as error:
        raise Unreadable(f"can't read {path}: {error.strerror}") from None
    if tuple(header) != COLUMNS:
        raise Unreadable(f"{path} has the columns {' '.join(header) or 'none'}, not {' '.join(COLUMNS)}")
    if len(rows) < 2:
        raise Unreadable(f"{path} holds {len(rows)} rows")
    for number, row in enumerate(rows, 2):
        if len(row) != len(COLUMNS):
            raise Unreadable(f"{path}, line {number}: {len(row)} values, not {len(COLUMNS)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise Unreadable(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise Unreadable(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(table[:, 0]) < 0) or table[-1, 0] <= table[0, 0]:
        raise Unreadable(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, values, rising):
    """Times at which values cross the threshold, upwards or downwards."""
    above = values > THRESHOLD
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if above[index + 1] != rising:
            continue
        start, end = values[index], values[index + 1]
        fraction = (THRESHOLD - start) / (end - start)
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def level(volts):
    if volts < LOW:
        return 0
    if volts > HIGH:
        return 1
    return None


class Checker:
    def __init__(self, waves):
        self.waves = waves
        self.checks = 0
        self.misses = []
        self.interrupted = set()
        self.phases = set()

    def at(self, name, time):
        return float(np.interp(time, self.waves["time"], self.waves[name]))

    def judge(self, passed, time, text):
        self.checks += 1
        if not passed:
            self.misses.append((time, text))

    def outputs(self, time, expected, where):
        for name, value in zip(OUTPUTS, expected or (None,) * len(OUTPUTS)):
            seen = level(self.at(name, time))
            if expected is None:
                self.judge(False, time, f"{name} checked before any power_down ({where})")
            elif seen is None:
                self.judge(False, time, f"{name} is at {self.at(name, time):.3f} V, between levels ({where})")
            else:
                self.judge(seen == value, time, f"{name} is {seen}, expected {value} ({where})")

    def sequence(self):
        """Every output at every rising clk edge, and at every release."""
        time = self.waves["time"]
        edges = crossings(time, self.waves["clk"], True)
        rises = crossings(time, self.waves["power_down"], True)
        falls = crossings(time, self.waves["power_down"], False)
        if not edges:
            raise Unreadable("clk never rises")
        if not falls:
            raise Unreadable("power_down is never released")
        checks = [edge + CHECK_DELAY for edge in edges if edge + CHECK_DELAY <= time[-1]]

        # Keep power_down away from the edges and the sample points
        for crossing in rises + falls:
            nearest = min(edges, key=lambda edge: abs(edge - crossing))
            self.judge(abs(nearest - crossing) >= GUARD, crossing,
                       f"power_down crosses {abs(nearest - crossing) * 1e9:.2f} ns from a clk edge, so the edge's turn is undefined")
        for rise in rises:
            close = [check for check in checks + falls if rise < check < rise + LATENCY]
            self.judge(not close, rise, "power_down rises too close to a sample point for the outputs to follow")

        # Run the reference through the events in time order
        events = [(rise, 0, "power_down") for rise in rises] + [(fall, 1, "release") for fall in falls]
        events += [(edge, 2, "clock") for edge in edges] + [(check, 3, "check") for check in checks]
        reference = Reference()
        if self.waves["power_down"][0] > THRESHOLD:
            reference.power_down()
        released = None
        for moment, _, kind in sorted(events):
            if kind == "power_down":
                self.interrupted.add(reference.state()[0])
                reference.power_down()
            elif kind == "release":
                self.outputs(moment, reference.state()[1], "before the release")
                reference.release()
                released = moment
                self.phases |= self.phase(moment, edges)
            elif kind == "clock":
                reference.clock()
            else:
                name, expected = reference.state()
                if reference.held or released is None:
                    where = "power-down"
                else:
                    where = f"{name}, {reference.edges} edges after the release at {released * 1e9:.2f} ns"
                self.outputs(moment, expected, where)
        return len(checks), len(falls)

    def phase(self, moment, edges):
        found = {"clk high" if self.at("clk", moment) > THRESHOLD else "clk low"}
        if any(0 < moment - edge < NEAR_EDGE for edge in edges):
            found.add("just after an edge")
        if any(0 < edge - moment < NEAR_EDGE for edge in edges):
            found.add("just before an edge")
        return found

    def coverage(self):
        """A pulse in every state, and releases at both clk levels and on both sides of an edge."""
        for name, _, _ in STATES:
            self.judge(name in self.interrupted, self.waves["time"][-1], f"no power_down pulse starts in {name}")
        for phase in PHASES:
            self.judge(phase in self.phases, self.waves["time"][-1], f"no release falls with {phase}")

    def gain(self):
        """The model's gain at every ready edge against its settled gain."""
        time, ready = self.waves["time"], self.waves["ready"]
        ups = crossings(time, ready, True)
        downs = crossings(time, ready, False)
        spans = [(up, min([down for down in downs if down > up], default=time[-1])) for up in ups]
        longest = max(spans, key=lambda span: span[1] - span[0], default=None)

        settled = None
        if longest is None or longest[1] - longest[0] < SETTLED_MIN:
            length = 0 if longest is None else (longest[1] - longest[0]) * 1e9
            self.judge(False, time[-1], f"no READY lasts {SETTLED_MIN * 1e9:.0f} ns to settle the gain (longest {length:.0f} ns)")
        else:
            end = longest[1] - 10e-9
            settled, earlier = self.gain_db(end), self.gain_db(end - SETTLED_SPAN)
            steady = settled is not None and earlier is not None and abs(settled - earlier) <= SETTLED_DRIFT_DB
            self.judge(steady, end, f"the gain in the long READY drifts from {earlier} to {settled} dB")
            if not steady:
                settled = None

        for up in ups:
            here = self.gain_db(up)
            if settled is None or here is None:
                self.judge(False, up, "the gain at the ready edge can't be compared")
            else:
                self.judge(abs(here - settled) <= GAIN_TOLERANCE_DB, up,
                           f"the gain at the ready edge is {here:.3f} dB against {settled:.3f} dB settled")
        return len(ups), settled

    def gain_db(self, time):
        into, out = self.at("in", time), self.at("out", time)
        if into <= 0 or out <= 0:
            return None
        return 20 * math.log10(out / into)


def main():
    parser = argparse.ArgumentParser(description="Check the sequencer bench's waveforms against the state table")
    parser.add_argument("waves", help="wrdata file with the columns " + " ".join(COLUMNS))
    parser.add_argument("--coverage", action="store_true", help="also fail a state without a pulse or a release phase left out")
    args = parser.parse_args()

    try:
        checker = Checker(read(args.waves))
        edges, releases = checker.sequence()
        ready_edges, settled = checker.gain()
        if args.coverage:
            checker.coverage()
    except Unreadable as error:
        print(f"seq_check: {error}")
        return 2

    settled_text = "none" if settled is None else f"{settled:.3f} dB"
    print(f"seq_check: {edges} clk edges, {releases} releases, {ready_edges} ready edges, settled gain {settled_text}")
    states = [name for name, _, _ in STATES if name in checker.interrupted]
    print(f"seq_check: pulses start in {', '.join(states) or 'no state'}; releases with {', '.join(sorted(checker.phases))}")
    for time, text in checker.misses:
        print(f"miss at {time * 1e9:.2f} ns: {text}")
    print(f"checks = {checker.checks}")
    print(f"failed_checks = {len(checker.misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
