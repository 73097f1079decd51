"""Envelope model parameters from block runs"""

import math
import sys
from pathlib import Path

import numpy as np
import skrf
from skrf.circuit import Circuit
from scipy.optimize import brentq, curve_fit, least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from envelope import MeasureError, read_table  # noqa: E402
from envelope import envelope as carrier_envelope  # noqa: E402

CARRIER_HZ = 2.44e9
LOAD_OHM = 50.0
ONE_DB = 10 ** (1 / 20)
BAND_DB = 1.0


class ExtractionError(Exception):
    pass


def integrate(values, time):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def read_columns(path, names):
    """Named columns of an ngspice wrdata file, with its scale as "scale"."""
    try:
        table = read_table(path)
    except MeasureError as error:
        raise ExtractionError(str(error)) from error
    missing = [name for name in names if name not in table]
    if missing:
        raise ExtractionError(f"{path}: no column {', '.join(missing)} in {list(table)}")
    columns = {name: table[name] for name in names}
    columns["scale"] = next(iter(table.values()))
    return columns


def s21_db(network, frequency=CARRIER_HZ):
    index = int(np.argmin(abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > 1e6:
        raise ExtractionError(f"no point within 1 MHz of {frequency / 1e9:g} GHz")
    return float(20 * np.log10(abs(network.s[index, 1, 0])))


def read_network(path):
    try:
        return skrf.Network(str(path))
    except Exception as error:
        raise ExtractionError(f"cannot read {path}: {error}") from error


def cascade_s21_db(front, back, frequency=CARRIER_HZ):
    """S21 of two two-ports joined at their common node, both at 50 ohm."""
    if len(front.f) != len(back.f) or np.any(abs(front.f - back.f) > 1.0):
        raise ExtractionError("the two halves were swept at different frequencies")
    return s21_db(front ** back, frequency)


def read_sparameters(path, ports, name):
    """A network from wrdata columns real(S_1_1) imag(S_1_1) real(S_1_2) ... in row order."""
    elements = [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]
    parts = [f"{part}({element})" for element in elements for part in ("real", "imag")]
    data = read_columns(path, parts)
    values = np.column_stack([data[f"real({element})"] + 1j * data[f"imag({element})"] for element in elements])
    frequency = skrf.Frequency.from_f(data["scale"], unit="hz")
    return skrf.Network(frequency=frequency, s=values.reshape(-1, ports, ports), z0=50, name=name)


def read_leads(path):
    """Series resistance and inductance of the supply and ground leads. A value written
    as {name} is taken from the file's own .param lines."""
    scales = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}

    def number(text):
        for suffix, scale in scales.items():
            if text.endswith(suffix):
                return float(text[: -len(suffix)]) * scale
        return float(text)

    parameters = {}
    elements = {}
    try:
        lines = open(path).read().lower().splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from error

    # Collect the parameters and the four lead elements
    for line in lines:
        fields = line.split()
        if fields and fields[0] == ".param":
            tokens = " ".join(fields[1:]).replace("=", " = ").split()
            if len(tokens) % 3 or any(tokens[index + 1] != "=" for index in range(0, len(tokens), 3)):
                raise ExtractionError(f"{path}: unreadable line '{line}'")
            for index in range(0, len(tokens), 3):
                parameters[tokens[index]] = tokens[index + 2]
        elif len(fields) == 4 and fields[0] in ("lsupply", "rsupply", "lground", "rground"):
            elements[fields[0]] = fields[3]
    if len(elements) != 4:
        raise ExtractionError(f"{path}: expected lsupply, rsupply, lground and rground")

    # Resolve each value, through a parameter where it is one
    values = {}
    for name, text in elements.items():
        if text.startswith("{") and text.endswith("}"):
            if text[1:-1] not in parameters:
                raise ExtractionError(f"{path}: {name} uses {text[1:-1]}, which no .param sets")
            text = parameters[text[1:-1]]
        try:
            values[name] = number(text)
        except ValueError as error:
            raise ExtractionError(f"{path}: {name} has the value '{text}', not a number") from error
    return {"supply": (values["rsupply"], values["lsupply"]), "ground": (values["rground"], values["lground"])}


def lead_network(frequency, ohms, henries, name):
    impedance = ohms + 2j * np.pi * frequency.f * henries
    return skrf.Network(frequency=frequency, s=((impedance - 50) / (impedance + 50)).reshape(-1, 1, 1), z0=50, name=name)


def joined_s21_db(front, back, leads, frequency=CARRIER_HZ):
    """S21 of two four-port halves (input, output, chip ground, chip supply) joined at the
    cut and sharing one ground lead and one supply lead."""
    if front.nports != 4 or back.nports != 4:
        raise ExtractionError("each half needs four ports")
    if len(front.f) != len(back.f) or np.any(abs(front.f - back.f) > 1.0):
        raise ExtractionError("the two halves were swept at different frequencies")
    grid = front.frequency
    ground = lead_network(grid, *leads["ground"], "ground_lead")
    supply = lead_network(grid, *leads["supply"], "supply_lead")
    source = Circuit.Port(grid, "source", z0=50)
    load = Circuit.Port(grid, "load", z0=50)
    connections = [
        [(source, 0), (front, 0)],
        [(front, 1), (back, 0)],
        [(back, 1), (load, 0)],
        [(front, 2), (back, 2), (ground, 0)],
        [(front, 3), (back, 3), (supply, 0)],
    ]
    return s21_db(Circuit(connections).network, frequency)


def crossing_time(time, values, level, after):
    """First time after `after` at which values reach level, rising or falling."""
    start = int(np.searchsorted(time, after))
    if start >= len(time):
        raise ExtractionError(f"no data after {after:g} s")
    rising = values[start] < level
    for index in range(start + 1, len(time)):
        if (values[index] >= level) if rising else (values[index] <= level):
            earlier, later = values[index - 1], values[index]
            fraction = (level - earlier) / (later - earlier) if later != earlier else 0.0
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise ExtractionError(f"never reaches {level:g} after {after:g} s")


def window_mean(time, values, start, stop):
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise ExtractionError(f"fewer than two points from {start:g} to {stop:g} s")
    return integrate(values[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0])


def settling_constant(time, values, start, settled, final=None):
    """First-order constant: time from start until 1 - 1/e of the way from the value at start to settled."""
    initial = float(np.interp(start, time, values))
    if final is None:
        final = settled
    if abs(final - initial) < 1e-12:
        raise ExtractionError("no step to settle")
    level = initial + (1 - math.exp(-1)) * (final - initial)
    return crossing_time(time, values, level, start) - start


def carrier_amplitude(time, values, start, stop, frequency=CARRIER_HZ):
    """Amplitude of the carrier over a window, whole cycles only."""
    period = 1 / frequency
    cycles = math.floor((stop - start) / period)
    if cycles < 4:
        raise ExtractionError(f"window from {start:g} to {stop:g} s holds fewer than four cycles")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise ExtractionError(f"window from {start:g} to {stop:g} s lies outside the run")
    chosen = (time >= start) & (time <= stop)
    points = time[chosen]
    rotated = values[chosen] * np.exp(-2j * np.pi * frequency * points)
    phasor = np.sum((rotated[1:] + rotated[:-1]) * np.diff(points)) / 2 / (points[-1] - points[0])
    return float(2 * abs(phasor))


def window_amplitudes(time, source, output, windows):
    """Incident and output carrier amplitudes over each (start, stop) window of a stepped run."""
    incident, delivered = [], []
    for start, stop in windows:
        incident.append(carrier_amplitude(time, source, start, stop) / 2)
        delivered.append(carrier_amplitude(time, output, start, stop))
    return np.array(incident), np.array(delivered)


def gain_envelope(time, source, output):
    """Window centres and transducer gain in dB of a carrier run, one window a cycle."""
    try:
        centres, incident = carrier_envelope(time, source)
        _, delivered = carrier_envelope(time, output)
    except MeasureError as error:
        raise ExtractionError(str(error)) from error
    if np.any(incident <= 1e-9):
        raise ExtractionError("the source has no carrier in part of the run")
    with np.errstate(divide="ignore"):
        return centres, 20 * np.log10(2 * delivered / incident)


def last_outside(time, gain_db, settled_db, after, band_db=BAND_DB):
    """Last time after `after` at which the gain leaves the band around its settled value.

    The record must end inside the band, so that the time is known."""
    chosen = time >= after
    time, excess = time[chosen], np.abs(np.asarray(gain_db)[chosen] - settled_db) - band_db
    if time.size < 2:
        raise ExtractionError(f"no gain recorded after {after:g} s")
    outside = np.flatnonzero(~(excess <= 0))
    if outside.size == 0:
        raise ExtractionError(f"the gain is never outside {band_db:g} dB of settled after {after:g} s")
    last = outside[-1]
    if last == time.size - 1:
        raise ExtractionError(f"the gain is still outside {band_db:g} dB of settled when the record ends")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def wake_response(time, stage_enable, fast_charge_open, tau, step, tau_step, tau_filter, closed_level=1.0,
                  tau_onset=0.0):
    """Bias level of the model after a release: first order from stage_enable towards
    closed_level, then the dip that the opening of fast_charge makes, and the rest
    towards the settled level through tau_filter. The dip is step times the difference
    of a fall with tau_onset and a recovery with tau_step; a tau_onset of zero makes
    it an instant step."""
    time = np.asarray(time, dtype=float)
    closed = closed_level * (1 - np.exp(-np.clip(time - stage_enable, 0, None) / tau))
    since = np.clip(time - fast_charge_open, 0, None)
    left = 1 - closed_level * (1 - math.exp(-(fast_charge_open - stage_enable) / tau))
    onset = 1 - np.exp(-since / tau_onset) if tau_onset > 0 else 1.0
    dip = step * (onset - (1 - np.exp(-since / tau_step)))
    opened = 1 - left * np.exp(-since / tau_filter) - dip
    return np.where(time < stage_enable, 0.0, np.where(time < fast_charge_open, closed, opened))


def closed_rise(entry, entry_ratio, held, held_ratio):
    """tau and closed_level of a first-order rise from zero that passes through both
    (time, ratio) points, with times counted from stage_enable."""
    if not 0 < entry < held:
        raise ExtractionError("the band entry must come after stage_enable and before the held point")
    target = held_ratio / entry_ratio

    def excess(tau):
        return (1 - math.exp(-held / tau)) / (1 - math.exp(-entry / tau)) - target

    # The ratio of the two points runs from 1 for a fast rise to held / entry for a slow one
    shortest, longest = entry * 1e-3, held * 1e3
    if not excess(shortest) < 0 < excess(longest):
        raise ExtractionError(f"no first-order rise reaches {entry_ratio:.4f} at {entry * 1e9:.1f} ns "
                              f"and {held_ratio:.4f} at {held * 1e9:.1f} ns")
    tau = brentq(excess, shortest, longest, xtol=1e-15, rtol=1e-12)
    return tau, entry_ratio / (1 - math.exp(-entry / tau))


def fit_wake(time, gain_db, settled_db, stage_enable, fast_charge_open, stop):
    """Settling constants, closed level and fast_charge step of the model from a woken envelope.

    Where the envelope enters the 1 dB band before fast_charge opens, tau and
    closed_level give a first-order rise through that entry and through the mean
    level from 6 to 2 ns before the opening. Where it never does, closed_level
    is 1 and tau gives the envelope's deficit just before the opening. step,
    tau_step and tau_filter are a least-squares fit to the deficit from the
    opening to stop."""
    time = np.asarray(time, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    ratio = 10 ** ((gain_db - settled_db) / 20)
    if fast_charge_open - stage_enable < 20e-9 or stop - fast_charge_open < 20e-9:
        raise ExtractionError("the envelope must run at least 20 ns on each side of the opening")
    closed = (time > stage_enable) & (time < fast_charge_open - 2e-9)
    if np.count_nonzero(closed) < 10:
        raise ExtractionError("too few envelope points between stage_enable and the opening")
    outside = np.flatnonzero(~(np.abs(gain_db[closed] - settled_db) <= BAND_DB))
    closed_time = time[closed]
    if outside.size == 0:
        raise ExtractionError("the envelope is inside the band from stage_enable on")
    held = closed & (time >= fast_charge_open - 6e-9)
    if np.count_nonzero(held) < 2:
        raise ExtractionError("too few envelope points just before the opening")
    held_ratio = float(np.mean(ratio[held]))
    if outside[-1] < closed_time.size - 1:
        entry = last_outside(closed_time, gain_db[closed], settled_db, stage_enable)
        entry_ratio = float(np.interp(entry, closed_time, ratio[closed]))
        tau, closed_level = closed_rise(entry - stage_enable, entry_ratio,
                                        float(np.mean(time[held])) - stage_enable, held_ratio)
    else:
        deficit = 1 - float(ratio[closed][-1])
        if not 0 < deficit < 1:
            raise ExtractionError("the envelope before the opening lies outside its range")
        tau = (closed_time[-1] - stage_enable) / math.log(1 / deficit)
        closed_level = 1.0

    after = (time >= fast_charge_open) & (time <= stop)
    if np.count_nonzero(after) < 10:
        raise ExtractionError("too few envelope points after the opening")

    # Hold the modelled trough at the envelope's own, because the wake time turns on
    # whether the trough leaves the band. Where the envelope never falls below its
    # level before the opening, the step is left free.
    moments, wanted = time[after], ratio[after]
    lowest = int(np.argmin(wanted))
    trough = float(wanted[lowest]) if 0 < lowest < wanted.size - 1 and wanted[lowest] < held_ratio else None
    grid = np.arange(fast_charge_open, stop, 0.05e-9)

    def level(moment, step, shape):
        tau_step, tau_filter, tau_onset = shape
        return wake_response(moment, stage_enable, fast_charge_open, tau, step, tau_step, tau_filter,
                             closed_level, tau_onset)

    def trough_step(shape):
        def excess(step):
            return float(np.min(level(grid, step, shape))) - trough
        if excess(0.9) >= 0:
            return 0.9
        if excess(-0.5) <= 0:
            return -0.5
        return brentq(excess, -0.5, 0.9, xtol=1e-9)

    def residual(values):
        shape = tuple(values[-3:])
        step = trough_step(shape) if trough is not None else values[0]
        return level(moments, step, shape) - wanted

    # Start from a few recovery constants and keep the closest fit
    best = None
    for guess in (3e-9, 10e-9, 30e-9):
        start = [guess, 40e-9, 1e-9]
        lower, upper, scale = [1e-9, 1e-9, 0.1e-9], [1e-6, 1e-6, 20e-9], [1e-8, 1e-8, 1e-9]
        if trough is None:
            start, lower, upper, scale = [0.02] + start, [-0.5] + lower, [0.9] + upper, [0.01] + scale
        try:
            result = least_squares(residual, start, bounds=(lower, upper), x_scale=scale)
        except ValueError:
            continue
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ExtractionError("the fast_charge step fit failed from every start")
    tau_step, tau_filter, tau_onset = (float(value) for value in best.x[-3:])
    step = trough_step((tau_step, tau_filter, tau_onset)) if trough is not None else float(best.x[0])
    if trough is not None and abs(float(np.min(level(grid, step, (tau_step, tau_filter, tau_onset)))) - trough) > 1e-4:
        raise ExtractionError(f"no step gives the envelope's trough of {trough:.4f}")
    return {"tau": tau, "closed_level": closed_level, "step": step, "tau_step": tau_step,
            "tau_filter": tau_filter, "tau_onset": tau_onset}


def settled_steps(time, gain_db, starts, length, skip):
    """Settled gain of each amplitude step and the constant with which the bias follows.

    Each step's gain is fitted from skip to its end as settled - change exp(-t / tau),
    with one tau for every step, because the same bias network follows the carrier."""
    time = np.asarray(time, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    pieces = []
    for start in starts:
        chosen = (time >= start + skip) & (time <= start + length)
        if np.count_nonzero(chosen) < 10:
            raise ExtractionError(f"too few envelope points in the step at {start:g} s")
        pieces.append((time[chosen] - start, gain_db[chosen]))

    def residual(values):
        tau = values[0]
        return np.concatenate([settled - change * np.exp(-moment / tau) - gain
                               for (moment, gain), settled, change in zip(pieces, values[1::2], values[2::2])])

    guess = [20e-9]
    lower, upper = [2e-9], [200e-9]
    for _, gain in pieces:
        guess += [gain[-1], 0.0]
        lower += [gain[-1] - 3.0, -20.0]
        upper += [gain[-1] + 3.0, 20.0]
    try:
        result = least_squares(residual, guess, bounds=(lower, upper), x_scale=[1e-8] + [0.1] * (2 * len(pieces)))
    except ValueError as error:
        raise ExtractionError(f"settled step fit failed: {error}") from error
    if not result.success:
        raise ExtractionError(f"settled step fit failed: {result.message}")
    return np.array(result.x[1::2]), float(result.x[0])


def rapp(amplitude, gain, vsat, smoothness):
    drive = gain * np.asarray(amplitude, dtype=float)
    return drive / (1 + (drive / vsat) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def fit_rapp(incident, delivered):
    """Gain, saturated output amplitude and smoothness of a Rapp curve."""
    incident = np.asarray(incident, dtype=float)
    delivered = np.asarray(delivered, dtype=float)
    if len(incident) < 4 or np.any(incident <= 0) or np.any(delivered <= 0):
        raise ExtractionError("a Rapp fit needs at least four positive points")
    small_gain = delivered[0] / incident[0]
    guess = (small_gain, 1.5 * delivered.max(), 2.0)
    try:
        values, _ = curve_fit(
            lambda a, g, v, p: np.log(rapp(a, g, v, p)),
            incident, np.log(delivered), p0=guess,
            bounds=([0.1 * small_gain, 0.05 * delivered.max(), 0.3], [10 * small_gain, 100 * delivered.max(), 20.0]),
        )
    except (RuntimeError, ValueError) as error:
        raise ExtractionError(f"Rapp fit failed: {error}") from error
    return tuple(float(value) for value in values)


def rapp_output_1db(vsat, smoothness):
    """Output amplitude of a Rapp curve at 1 dB compression."""
    drive = vsat * (ONE_DB ** (2 * smoothness) - 1) ** (1 / (2 * smoothness))
    return drive / ONE_DB


def amplitude_dbm(amplitude):
    return float(10 * np.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3))


def output_1db(incident, delivered):
    """Output amplitude where the gain has fallen 1 dB below its value at the smallest input."""
    incident = np.asarray(incident, dtype=float)
    delivered = np.asarray(delivered, dtype=float)
    loss = 20 * np.log10((delivered / incident) / (delivered[0] / incident[0]))
    beyond = np.nonzero(loss <= -1)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise ExtractionError("the sweep does not reach 1 dB of compression")
    index = beyond[0]
    fraction = (-1 - loss[index - 1]) / (loss[index] - loss[index - 1])
    return float(delivered[index - 1] + fraction * (delivered[index] - delivered[index - 1]))


def energy(time, current, volts, start, stop):
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise ExtractionError(f"fewer than two points from {start:g} to {stop:g} s")
    return volts * integrate(current[chosen], time[chosen])
