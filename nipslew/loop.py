import collections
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


Loop = collections.namedtuple("Loop", "margin gain crossover crossings encirclements")


def stability(table):
    # The margin is read at every unity crossing, as the angle between L and
    # -1 there, and the worst counts. Stability is Nyquist's: the net number
    # of times L crosses the negative real axis left of -1, which must be
    # zero for a loop that is stable when open; a loop that fails it gets
    # the negative of its least margin.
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
    if decibels[-1] >= 0:
        raise DataError(f"{table.filename}: loop gain is still {decibels[-1]:.1f} dB at the highest "
                        "frequency, so crossings above it cannot be ruled out")
    band = int(np.flatnonzero(decibels < BAND_DB)[0])
    phase = np.degrees(np.angle(gain))
    phase[band:] = phase[band] + np.degrees(np.unwrap(np.radians(phase[band:] - phase[band])))
    if abs(phase[band] + 90) > MAX_BAND_ERROR:
        raise DataError(f"{table.filename}: loop gain phase is {phase[band]:.1f} deg where |L| "
                        "falls through 100, expected near -90")

    logarithm = np.log10(frequency)
    crossings = []
    for index in np.flatnonzero(np.diff(np.signbit(decibels))):
        fraction = decibels[index] / (decibels[index] - decibels[index + 1])
        at = 10 ** (logarithm[index] + fraction * (logarithm[index + 1] - logarithm[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((float(at), float(180 - abs((angle + 180) % 360 - 180))))

    encirclements = 0
    imaginary = gain.imag
    for index in np.flatnonzero(np.diff(np.signbit(imaginary))):
        fraction = imaginary[index] / (imaginary[index] - imaginary[index + 1])
        real = gain.real[index] + fraction * (gain.real[index + 1] - gain.real[index])
        if real < -1:
            encirclements += 1 if imaginary[index] > 0 else -1

    margin = min(angle for _, angle in crossings)
    if encirclements:
        margin = -margin
    return Loop(margin, float(decibels[0]), crossings[0][0], len(crossings), encirclements)


def margins(table):
    loop = stability(table)
    return loop.margin, loop.gain, loop.crossover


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
