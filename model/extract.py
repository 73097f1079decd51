"""Envelope model parameters from block runs"""

import math
import sys
from pathlib import Path

import numpy as np
import skrf
from skrf.circuit import Circuit
from scipy.optimize import curve_fit, least_squares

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


def wake_response(time, stage_enable, fast_charge_open, tau, step, tau_step, tau_filter):
    """Bias level of the model after a release: first order from stage_enable, then the step
    when fast_charge opens, decaying with tau_step, and the rest through tau_filter."""
    time = np.asarray(time, dtype=float)
    closed = 1 - np.exp(-np.clip(time - stage_enable, 0, None) / tau)
    since = np.clip(time - fast_charge_open, 0, None)
    left = math.exp(-(fast_charge_open - stage_enable) / tau)
    opened = 1 - left * np.exp(-since / tau_filter) - step * np.exp(-since / tau_step)
    return np.where(time < stage_enable, 0.0, np.where(time < fast_charge_open, closed, opened))


def fit_wake(time, gain_db, settled_db, stage_enable, fast_charge_open, stop):
    """Settling constants and fast_charge step of the model from a woken envelope.

    tau puts the model into the 1 dB band when the envelope enters it before
    fast_charge opens, or, where it never does, gives the envelope's deficit just
    before the opening. step, tau_step and tau_filter are a least-squares fit to
    the deficit from the opening to stop."""
    time = np.asarray(time, dtype=float)
    ratio = 10 ** ((np.asarray(gain_db, dtype=float) - settled_db) / 20)
    if fast_charge_open - stage_enable < 20e-9 or stop - fast_charge_open < 20e-9:
        raise ExtractionError("the envelope must run at least 20 ns on each side of the opening")
    closed = (time > stage_enable) & (time < fast_charge_open - 2e-9)
    if np.count_nonzero(closed) < 10:
        raise ExtractionError("too few envelope points between stage_enable and the opening")
    band = 10 ** (-BAND_DB / 20)
    outside = np.flatnonzero(~(np.abs(gain_db[closed] - settled_db) <= BAND_DB))
    closed_time = time[closed]
    if outside.size == 0:
        raise ExtractionError("the envelope is inside the band from stage_enable on")
    if outside[-1] < closed_time.size - 1:
        entry = last_outside(closed_time, gain_db[closed], settled_db, stage_enable)
        tau = (entry - stage_enable) / math.log(1 / (1 - band))
    else:
        deficit = 1 - float(ratio[closed][-1])
        if not 0 < deficit < 1:
            raise ExtractionError("the envelope before the opening lies outside its range")
        tau = (closed_time[-1] - stage_enable) / math.log(1 / deficit)

    after = (time >= fast_charge_open) & (time <= stop)
    if np.count_nonzero(after) < 10:
        raise ExtractionError("too few envelope points after the opening")

    def deficit(moment, step, tau_step, tau_filter):
        return 1 - wake_response(moment, stage_enable, fast_charge_open, tau, step, tau_step, tau_filter)

    # Start from a few recovery constants and keep the closest fit
    best = None
    for guess in (3e-9, 10e-9, 30e-9):
        try:
            values, _ = curve_fit(deficit, time[after], 1 - ratio[after], p0=(0.02, guess, 40e-9),
                                  bounds=([-0.5, 1e-9, 1e-9], [0.9, 1e-6, 1e-6]), x_scale=(0.01, 1e-8, 1e-8))
        except (RuntimeError, ValueError):
            continue
        cost = float(np.sum((deficit(time[after], *values) - (1 - ratio[after])) ** 2))
        if best is None or cost < best[0]:
            best = (cost, values)
    if best is None:
        raise ExtractionError("the fast_charge step fit failed from every start")
    step, tau_step, tau_filter = (float(value) for value in best[1])
    return {"tau": tau, "step": step, "tau_step": tau_step, "tau_filter": tau_filter}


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
