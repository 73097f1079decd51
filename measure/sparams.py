#!/usr/bin/env python3
"""S-parameter figures from ngspice Touchstone files"""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

CARRIER_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
STABILITY_HZ = (10e6, 10e9)


class MeasureError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from error
    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports} ports, two expected")
    if len(network.f) < 2 or not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: empty or non-finite data")
    return network


def db(values):
    return 20 * np.log10(np.abs(values))


def span(network, low, high):
    frequency = network.f
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(
            f"data from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    return (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))


def at_frequency(network, i, j, frequency):
    span(network, frequency, frequency)
    real = np.interp(frequency, network.f, network.s[:, i, j].real)
    imaginary = np.interp(frequency, network.f, network.s[:, i, j].imag)
    return complex(real, imaginary)


def rollett(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)


def band_figures(network):
    inside = span(network, *BAND_HZ)
    if inside.sum() < 3:
        raise MeasureError("fewer than three points inside the band")
    return {
        "s21_db": float(db(at_frequency(network, 1, 0, CARRIER_HZ))),
        "s11_db": float(np.max(db(network.s[inside, 0, 0]))),
        "s12_db": float(np.max(db(network.s[inside, 0, 1]))),
        "s22_db": float(np.max(db(network.s[inside, 1, 1]))),
    }


def stability_figures(network):
    inside = span(network, *STABILITY_HZ)
    k, delta = rollett(network.s[inside])
    if not np.all(np.isfinite(k)):
        raise MeasureError("Rollett factor is not finite (S12 or S21 is zero)")
    return {"rollett_k": float(np.min(k)), "delta": float(np.max(delta))}


def gain_change(networks):
    gains = [float(db(at_frequency(n, 1, 0, CARRIER_HZ))) for n in networks]
    if len(gains) < 2:
        raise MeasureError("a gain change needs two temperatures or more")
    return {"gain_change_db": max(gains) - min(gains)}, gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", help="Touchstone file of the band sweep")
    parser.add_argument("--wide", help="Touchstone file of the 10 MHz to 10 GHz sweep")
    parser.add_argument("--tempco", nargs="+", help="band sweeps, one for each temperature")
    args = parser.parse_args(argv)
    if not (args.band or args.wide or args.tempco):
        parser.error("give --band, --wide or --tempco")

    figures = {}
    try:
        if args.band:
            print(f"sparams: reading {args.band}")
            figures.update(band_figures(load(args.band)))
        if args.wide:
            print(f"sparams: reading {args.wide}")
            figures.update(stability_figures(load(args.wide)))
        if args.tempco:
            change, gains = gain_change([load(path) for path in args.tempco])
            for path, gain in zip(args.tempco, gains):
                print(f"sparams: {path} gives S21 {gain:.3f} dB")
            figures.update(change)
    except MeasureError as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
