#!/usr/bin/env python3
"""Carrier envelope figures from ngspice transients"""

import argparse
import sys
from pathlib import Path

import numpy as np

CARRIER_HZ = 2.44e9
TARGET_OUTPUT_V = 0.224
WINDOW_CYCLES = 4
SAMPLES_PER_CYCLE = 32
BAND_DB = 1.0
SETTLED_DB = 0.05
SETTLED_WINDOW_S = 100e-9
CLOCK_HZ = 32e6


class MeasureError(Exception):
    pass


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice can write a breakpoint twice; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name} (have {', '.join(table)})")
    return table[name]


def envelope(time, value, carrier_hz=CARRIER_HZ, cycles=WINDOW_CYCLES):
    """Amplitude at the carrier over windows of whole cycles, one cycle apart.

    Returns the window centres and the amplitudes.
    """
    period = 1.0 / carrier_hz
    step = period / SAMPLES_PER_CYCLE
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    samples = np.interp(grid, time, value)
    length = cycles * SAMPLES_PER_CYCLE
    if count < length:
        raise MeasureError("the record is shorter than one window")
    phasor = samples * np.exp(-2j * np.pi * carrier_hz * grid)
    cumulative = np.concatenate(([0], np.cumsum(phasor)))
    starts = np.arange(0, count - length + 1, SAMPLES_PER_CYCLE)
    amplitude = 2 * np.abs(cumulative[starts + length] - cumulative[starts]) / length
    centres = grid[starts] + (length - 1) * step / 2
    return centres, amplitude


def gain_db(output_amplitude, source_amplitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(2 * output_amplitude / source_amplitude)


def crossing(time, value, level, rising, after=None):
    """First time the value crosses the level in the given sense."""
    above = value > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    for index in edges:
        if above[index + 1] != rising:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or at > after:
            return at
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.3g}" + (f" after {after:.4g} s" if after else ""))


def compression(table, source="v_source", output="v_out", target=TARGET_OUTPUT_V, settle=5e-9):
    time = column(table, "time")
    centres, source_amplitude = envelope(time, column(table, source))
    _, output_amplitude = envelope(time, column(table, output))
    valid = (centres > time[0] + settle) & (source_amplitude > 0)
    centres, source_amplitude, output_amplitude = centres[valid], source_amplitude[valid], output_amplitude[valid]
    gain = gain_db(output_amplitude, source_amplitude)

    small = output_amplitude <= 0.3 * target
    if small.sum() < 3:
        raise MeasureError("fewer than three windows below 0.3 of the target output")
    reference = float(np.median(gain[small]))
    reached = np.flatnonzero(output_amplitude >= target)
    if reached.size == 0:
        raise MeasureError(f"the output never reaches {target} V (largest {output_amplitude.max():.4g} V)")
    first = reached[0]
    at_target = float(np.interp(target, output_amplitude[first - 1:first + 1], gain[first - 1:first + 1])) \
        if first > 0 else float(gain[first])
    return {
        "small_signal_db": reference,
        "target_gain_db": at_target,
        "compression_db": abs(reference - at_target),
        "expands": at_target > reference,
        "target_time": float(centres[first]),
    }


def stress(table, until):
    """Largest value of every column up to a time, such as a device voltage up to the target output."""
    time = column(table, "time")
    before = time <= until
    if before.sum() < 2:
        raise MeasureError(f"no samples before {until:.4g} s")
    return {name: float(np.max(values[before])) for name, values in table.items() if name != "time"}


def wake(table, source="v_source", woken="v_out", power_down="v_power_down", ready="v_ready",
         supply="v_supply", release_after=0.0, rewake=False):
    """Figures of the first release of power_down after a time, up to the next power-down.

    The settled reference is the woken copy's own gain over the last 100 ns of the window,
    whose mean over one clock period must stay within 0.05 dB.
    """
    time = column(table, "time")
    half = float(np.median(column(table, supply))) / 2
    control = column(table, power_down)
    release = crossing(time, control, half, rising=False, after=release_after)
    try:
        end = crossing(time, control, half, rising=True, after=release)
    except MeasureError:
        end = time[-1]
    ready_level = column(table, ready)
    if rewake:
        try:
            crossing(time[time < release], ready_level[time < release], half, rising=True)
        except MeasureError as error:
            raise MeasureError("no earlier wake reached ready before the measured release") from error
    ready_at = crossing(time, ready_level, half, rising=True, after=release)
    if ready_at >= end:
        raise MeasureError(f"ready does not rise before power-down returns at {end:.4g} s")

    centres, source_amplitude = envelope(time, column(table, source))
    _, woken_amplitude = envelope(time, column(table, woken))

    # judge only the windows between the release and the next power-down
    window = WINDOW_CYCLES / CARRIER_HZ
    kept = (centres > release) & (centres + window / 2 <= end)
    centres, source_amplitude, woken_amplitude = centres[kept], source_amplitude[kept], woken_amplitude[kept]
    if centres.size == 0:
        raise MeasureError("no envelope window follows the release")
    if np.any(source_amplitude <= 1e-9):
        raise MeasureError("the source has no carrier after the release")
    gain = gain_db(woken_amplitude, source_amplitude)

    # settled reference from the flat tail
    per_clock = int(round(CARRIER_HZ / CLOCK_HZ))
    last_centre = centres[-1]
    tail = np.flatnonzero(centres >= last_centre - SETTLED_WINDOW_S)
    if tail.size < 3 or tail[0] < per_clock or centres[0] > last_centre - SETTLED_WINDOW_S:
        raise MeasureError("the record is shorter than the settled window and one clock period before it")
    reach = slice(tail[0] - per_clock + 1, None)
    if not np.all(np.isfinite(gain[reach])):
        raise MeasureError("the woken copy has no carrier over the last 100 ns")

    # Judge drift on means over one clock period, because every clk edge puts a
    # bump of a few hundredths of a dB and about 2 ns on the output that no
    # settling of the bias makes
    cumulative = np.concatenate(([0.0], np.cumsum(gain[reach])))
    trailing = (cumulative[per_clock:] - cumulative[:-per_clock]) / per_clock
    spread = float(np.max(trailing) - np.min(trailing))
    ripple = float(np.max(gain[tail]) - np.min(gain[tail]))
    if spread > SETTLED_DB:
        raise MeasureError(f"the woken gain still moves by {spread:.3f} dB over the last 100 ns")
    settled = float(np.median(gain[tail]))

    difference = gain - settled
    outside = np.flatnonzero(~(np.abs(difference) <= BAND_DB))
    if outside.size == 0:
        raise MeasureError("the envelope is never outside the band after the release")
    last_outside = centres[outside[-1]] + window / 2

    ready_difference = float(np.interp(ready_at, centres, difference))
    return {
        "gain_db": settled,
        "wake_ns": (last_outside - release) * 1e9,
        "ready_ns": (ready_at - release) * 1e9,
        "ready_error_db": abs(ready_difference),
        "tail_spread_db": spread,
        "clock_ripple_db": ripple,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["compression"])
    parser.add_argument("table", help="wrdata file with a header line")
    parser.add_argument("--stress", help="compression: wrdata file of device voltages, whose maxima up to "
                                         "the target output are printed in V")
    args = parser.parse_args(argv)
    try:
        print(f"envelope: reading {args.table}")
        table = read_table(args.table)
        result = compression(table)
        if result.pop("expands"):
            print("envelope: the gain expands at the target output")
        until = result.pop("target_time") + WINDOW_CYCLES / CARRIER_HZ / 2
        if args.stress:
            print(f"envelope: reading {args.stress}")
            for name, value in stress(read_table(args.stress), until).items():
                result[f"{name}_max_v"] = value
    except MeasureError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
