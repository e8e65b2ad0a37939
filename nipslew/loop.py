import sys

import numpy as np

from nipslew.waveform import DataError, parser, read, run

PROGRAM = "nipslew.loop"
MODES = ("bottom", "low", "mid", "high", "top")
FIGURES = (("pm", "deg"), ("gain", "db"), ("ugf", "hz"), ("gain_ac", "db"), ("gain_dc", "db"))

# The phase is read from the integrator band, where |L| is 100. A sign error
# in the bench puts it near +90 degrees there instead of -90. Below that band
# the sign is left open, because the open-loop gain node of a cascoded class-AB
# stage has a conductance near zero of either sign, which can put a slow
# right-half-plane pole under the dominant pole without touching the margin.
BAND_DB = 40.0
MAX_BAND_ERROR = 45.0
MAX_REST = 0.01


def margins(table):
    frequency = table["frequency"]
    if frequency[0] <= 0:
        raise DataError(f"{table.filename}: frequencies must be positive")
    gain = -(table["re"] + 1j * table["im"])
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise DataError(f"{table.filename}: loop gain is zero")
    decibels = 20 * np.log10(magnitude)
    if decibels[0] < BAND_DB:
        raise DataError(f"{table.filename}: loop gain is below {BAND_DB:g} dB at the lowest "
                        "frequency, so its integrator band cannot be found")
    band = int(np.flatnonzero(decibels < BAND_DB)[0])
    phase = np.degrees(np.angle(gain))
    phase[band:] = phase[band] + np.degrees(np.unwrap(np.radians(phase[band:] - phase[band])))
    if abs(phase[band] + 90) > MAX_BAND_ERROR:
        raise DataError(f"{table.filename}: loop gain phase is {phase[band]:.1f} deg where |L| "
                        "falls through 100, expected near -90")

    below = np.flatnonzero(decibels < 0)
    if below.size == 0:
        raise DataError(f"{table.filename}: loop gain never falls through 1")
    index = int(below[0]) - 1
    fraction = decibels[index] / (decibels[index] - decibels[index + 1])
    logarithm = np.log10(frequency)
    crossover = 10 ** (logarithm[index] + fraction * (logarithm[index + 1] - logarithm[index]))
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(margin), float(decibels[0]), float(crossover)


def dc_gain(table):
    # T is out against the source between out and inn with inp held, so
    # A = T / (1 - T) at a fixed common mode
    transfer, rest = table["transfer_function"][0], table["rest"][0]
    if abs(rest) > MAX_REST:
        raise DataError(f"{table.filename}: out follows the shift by {transfer:.6g}, "
                        "so the loop is not closed")
    if rest == 0:
        raise DataError(f"{table.filename}: 1 - T is zero, the gain cannot be read")
    gain = transfer / rest
    return float(20 * np.log10(abs(gain))), gain < 0


def measure(options, folder):
    results = {}
    negatives = 0
    for mode in MODES:
        table = read(folder, f"loop_{mode}.dat", ["frequency", "re", "im"])
        margin, gain_ac, crossover = margins(table)
        table = read(folder, f"loop_dc_{mode}.dat", ["transfer_function", "rest"], least=1)
        gain_dc, negative = dc_gain(table)
        results[mode] = (margin, min(gain_ac, gain_dc), crossover, gain_ac, gain_dc)
        negatives += int(negative)

    figures = []
    for position, (name, unit) in enumerate(FIGURES):
        figures.append((f"{name}_{unit}", min(results[mode][position] for mode in MODES)))
    for position, (name, unit) in enumerate(FIGURES):
        figures.extend((f"{name}_{mode}_{unit}", results[mode][position]) for mode in MODES)
    figures.append(("negative_points", negatives))
    return figures


def main(argv=None):
    return run(PROGRAM, parser(PROGRAM), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
