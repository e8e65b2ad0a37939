import sys

from nipslew.waveform import DataError, line_parser, read, run

PROGRAM = "nipslew.balance"


def measure(options, folder):
    start, line = options.start, options.line
    if line <= 0:
        raise DataError("--line must be positive")
    table = read(folder, "balance.dat", ["time", "v(col_a)", "v(col_b)", "v(vdd)"])
    ends = (start + line, start + 2 * line)
    table.cover(start, ends[-1])
    middle = table.at(table["v(vdd)"], ends[-1]) / 2

    # the two lines put each column once above and once below mid-rail
    figures = []
    for column in ("col_a", "col_b"):
        levels = [table.at(table[f"v({column})"], instant) for instant in ends]
        if (levels[0] - middle) * (levels[1] - middle) >= 0:
            raise DataError(f"{table.filename}: {column} stays on one side of mid-rail over both lines")
        figures.append((f"{column}_mv", ((levels[0] + levels[1]) / 2 - middle) * 1e3))
    worst = max(abs(value) for _, value in figures)
    return [("balance_mv", worst), *figures]


def main(argv=None):
    return run(PROGRAM, line_parser(PROGRAM, counted=False), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
