import sys

import numpy as np

from nipslew.waveform import DataError, parser, read, run, seconds, supply

PROGRAM = "nipslew.charge"
NAMES = ["time", "i(vdd)", "v(share)", "v(vdd)"]
REST_WINDOW = 1e-6

# a plain-mode line must draw at least this above the rest charge
MIN_CHARGE = 1e-12


def charge(table, current, start, stop):
    scale, values = table.span(current, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(scale)))


def check_share(table, start, stop, shared):
    # share must be asserted in every share-mode line and in no plain-mode line
    scale, values = table.span(table["v(share)"], start, stop)
    level = table.at(table["v(vdd)"], start) / 2
    if shared != bool(np.any(values > level)):
        mode = "share" if shared else "plain"
        state = "never" if shared else "is"
        raise DataError(f"{table.filename}: share {state} high in the {mode}-mode line from {start:.6g} s")


def measure(options, folder):
    first, line = options.start, options.line
    plain, shared, skip = options.plain_lines, options.share_lines, options.skip
    if line <= 0:
        raise DataError("--line must be positive")
    if not 0 <= skip < min(plain, shared):
        raise DataError("--skip must leave at least one line of each mode")
    table = read(folder, "slice_charge.dat", NAMES)
    end = first + (plain + shared) * line
    table.cover(first - REST_WINDOW, end)

    current = supply(table)
    rest = table.mean(current, first - REST_WINDOW, first)
    if rest <= 0:
        raise DataError(f"{table.filename}: rest current is {rest * 1e6:.6g} uA, "
                        "expected a drawn (positive) current")

    charges = {False: [], True: []}
    for index in range(plain + shared):
        start = first + index * line
        mode = index >= plain
        check_share(table, start, start + line, mode)
        number = index - plain if mode else index
        if number >= skip:
            charges[mode].append(charge(table, current, start, start + line) - rest * line)

    plain_charge = float(np.mean(charges[False]))
    share_charge = float(np.mean(charges[True]))
    if plain_charge < MIN_CHARGE:
        raise DataError(f"{table.filename}: plain-mode charge above rest is {plain_charge * 1e9:.6g} nC "
                        "a line, so no ratio can be formed")
    return [
        ("charge_ratio_pct", 100 * share_charge / plain_charge),
        ("charge_plain_nc", plain_charge * 1e9),
        ("charge_share_nc", share_charge * 1e9),
        ("rest_ua", rest * 1e6),
    ]


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--start", type=seconds, required=True, help="start of the first line (s)")
    arguments.add_argument("--line", type=seconds, required=True, help="line time (s)")
    arguments.add_argument("--plain-lines", type=int, required=True, help="plain-mode lines, first")
    arguments.add_argument("--share-lines", type=int, required=True, help="share-mode lines, after them")
    arguments.add_argument("--skip", type=int, default=1,
                           help="lines left out at the start of each mode (default 1)")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
