import sys

import numpy as np

from nipslew.waveform import DataError, band_exit, parser, read, run, seconds

PROGRAM = "nipslew.crowd"
CODES = 255
# band of the settling figure, and the sanity bound on the levels around the change
BAND_LSB = 0.1
LEVEL_LSB = 2.0
INPUT = "v(xslice.vinp)"
REFERENCES = [32 * k for k in range(8)] + [255]


def lsb(supply):
    return (supply / 2 - 0.3) / CODES


def level(supply, code):
    return supply / 2 + 0.1 + code * lsb(supply)


def tap_name(code):
    if code in REFERENCES:
        return f"v(gp{REFERENCES.index(code)})"
    return f"v(xslice.tp{code})"


def settling(table, name, change, final, band):
    # time after the change at which the named net last leaves the band
    scale, values = table.span(table[name], change, table.last)
    exit = band_exit(scale, values - final, band)
    if exit is None or exit == scale[0]:
        raise DataError(f"{table.filename}: {name} never leaves the band after the change")
    return exit - change


def measure(options, folder):
    change, hold = options.change, options.hold
    if hold <= 0:
        raise DataError("--hold must be positive")
    for code in (options.before, options.after):
        if not 0 <= code <= CODES:
            raise DataError(f"code {code} lies outside 0 to {CODES}")
    tap = tap_name(options.after)
    table = read(folder, "crowd.dat", ["time", "v(vdd)", INPUT, tap])
    table.cover(0, change + hold)
    if table.last - hold <= change:
        raise DataError(f"{table.filename}: the run ends {table.last - change:.6g} s after the change, "
                        f"less than the --hold of {hold:.6g} s")
    supply = table.at(table["v(vdd)"], table.last)
    step = lsb(supply)
    band = BAND_LSB * step

    figures = []
    # the buffer input moves from the old code; the tap holds its own and is disturbed
    for name, label, first in ((INPUT, "crowd_us", options.before), (tap, "crowd_tap_us", options.after)):
        # levels on either side of the change, against the ideal codes
        before = table.at(table[name], change)
        final = table.at(table[name], table.last)
        for moment, value, code in (("before the change", before, first),
                                    ("at the end", final, options.after)):
            error = (value - level(supply, code)) / step
            if abs(error) > LEVEL_LSB:
                raise DataError(f"{table.filename}: {name} {moment} is {value:.6g} V, "
                                f"{error:+.3g} LSB from code {code}")

        # the last part of the run must itself be settled, or its end is no final value
        scale, tail = table.span(table[name], table.last - hold, table.last)
        drift = float(np.max(np.abs(tail - final)))
        if drift > band / 2:
            raise DataError(f"{table.filename}: {name} still moves by {drift / step:.3g} LSB "
                            f"in the last {hold:.6g} s")
        figures.append((label, settling(table, name, change, final, band) * 1e6))
    return figures


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--change", type=seconds, required=True, help="start of the code change (s)")
    arguments.add_argument("--before", type=int, required=True, help="code before the change")
    arguments.add_argument("--after", type=int, required=True, help="code after the change")
    arguments.add_argument("--hold", type=seconds, required=True,
                           help="end window that must already be settled (s)")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
