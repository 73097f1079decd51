"""Envelope model parameters from block runs"""

import math

import numpy as np
import skrf
from skrf.circuit import Circuit
from scipy.optimize import curve_fit

CARRIER_HZ = 2.44e9
LOAD_OHM = 50.0
ONE_DB = 10 ** (1 / 20)


class ExtractionError(Exception):
    pass


def integrate(values, time):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing:
        raise ExtractionError(f"{path}: no column {', '.join(missing)} in {header}")
    if len(rows) < 2:
        raise ExtractionError(f"{path}: fewer than two rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ExtractionError(f"{path}: unreadable row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ExtractionError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise ExtractionError(f"{path}: value that is not finite")
    columns = {name: data[:, header.index(name)] for name in names}
    columns["scale"] = data[:, 0]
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
    """A network from wrdata columns S_1_1 S_1_2 ... in row order, each as real and imaginary parts."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from error
    expected = [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]
    if header[1::2] != expected or header[2::2] != expected or data.ndim != 2 or data.shape[1] != 1 + 2 * ports ** 2:
        raise ExtractionError(f"{path}: columns are not S_1_1 to S_{ports}_{ports} as real and imaginary pairs")
    matrix = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, ports, ports)
    frequency = skrf.Frequency.from_f(data[:, 0], unit="hz")
    return skrf.Network(frequency=frequency, s=matrix, z0=50, name=name)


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


def step_amplitudes(time, source, output, step, count):
    """Incident and output carrier amplitudes over the last half of each amplitude step."""
    incident, delivered = [], []
    for index in range(count):
        start, stop = (index + 0.5) * step, (index + 1) * step
        incident.append(carrier_amplitude(time, source, start, stop) / 2)
        delivered.append(carrier_amplitude(time, output, start, stop))
    return np.array(incident), np.array(delivered)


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
