import os
import sys

import numpy as np

from nipslew.waveform import DataError, parser, read, run

PROGRAM = "nipslew.psrr"
FIGURES = (("psrr_db", 1e3), ("psrr_100k_db", 1e5))
CURVE = "psrr_curve.csv"

# ngspice steps the sweep by repeated multiplication, so a decade point can
# land a few parts in 1e9 short of its round value
RELATIVE_SLACK = 1e-6


def rejection(table):
    frequency = table["frequency"]
    if frequency[0] <= 0:
        raise DataError(f"{table.filename}: frequencies must be positive")
    magnitude = np.hypot(table["re"], table["im"])
    if np.any(magnitude == 0):
        raise DataError(f"{table.filename}: the output does not move with the supply at all, "
                        "so the ac source is not reaching the buffer")
    return frequency, -20 * np.log10(magnitude)


def at(table, frequency, decibels, point):
    low, high = frequency[0] * (1 - RELATIVE_SLACK), frequency[-1] * (1 + RELATIVE_SLACK)
    if not low <= point <= high:
        raise DataError(f"{table.filename}: data spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                        f"{point:.6g} Hz needed")
    return float(np.interp(np.log10(point), np.log10(frequency), decibels))


def write_curve(folder, frequency, decibels):
    path = os.path.join(folder, CURVE)
    try:
        with open(path, "w") as handle:
            handle.write("frequency_hz,psrr_db\n")
            for pair in zip(frequency, decibels):
                handle.write("%.10e,%.6f\n" % pair)
    except OSError as error:
        raise DataError(f"cannot write {path}: {error.strerror}")


def measure(options, folder):
    table = read(folder, "psrr.dat", ["frequency", "re", "im"])
    frequency, decibels = rejection(table)
    figures = [(name, at(table, frequency, decibels, point)) for name, point in FIGURES]
    write_curve(folder, frequency, decibels)
    return figures


def main(argv=None):
    return run(PROGRAM, parser(PROGRAM), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
