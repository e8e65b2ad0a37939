import os
import re
import sys

from nipslew.levels import ideal, lsb
from nipslew.waveform import DataError, columns, parser, run

PROGRAM = "nipslew.every_code"
BLOCK = 32
NAMES = ["v(col_a)", "v(col_b)", "v(gp0)", "v(gp8)", "v(gn0)", "v(gn8)"]
PATTERN = re.compile(r"codes_(\d+)\.dat$")


def measure(options, folder):
    try:
        found = sorted(int(match.group(1)) for match in map(PATTERN.match, os.listdir(folder)) if match)
    except OSError as error:
        raise DataError(f"cannot list {folder}: {error.strerror}")
    # a block of 32 codes, with the code before it where there is one
    if not found or found != list(range(found[0], found[-1] + 1)) or \
            found[-1] % BLOCK != BLOCK - 1 or len(found) != BLOCK + (found[0] > 0):
        raise DataError(f"expected a block of {BLOCK} consecutive codes, found {len(found)} "
                        f"from {found[0] if found else 'none'}")

    # pol low: the positive path drives col_a, the negative path col_b
    pins = {"positive": [], "negative": []}
    for code in found:
        table = columns(folder, f"codes_{code}.dat", NAMES)
        value = {name: float(vector[0]) for name, vector in table.items()}
        for side, column, first, last in (("positive", "v(col_a)", "v(gp0)", "v(gp8)"),
                                          ("negative", "v(col_b)", "v(gn0)", "v(gn8)")):
            size = lsb(value[first], value[last])
            error = (value[column] - ideal(code, value[first], value[last])) / size
            pins[side].append((error, value[column] / size))

    figures = [("last_code", found[-1])]
    for side, points in pins.items():
        errors = [error for error, _ in points]
        steps = [abs(after[1] - before[1]) - 1 for before, after in zip(points, points[1:])]
        figures.append((f"{side}_err_lsb", max(abs(error) for error in errors)))
        figures.append((f"{side}_dnl_lsb", max(abs(step) for step in steps)))
    return figures


def main(argv=None):
    return run(PROGRAM, parser(PROGRAM), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
