import sys

from nipslew.waveform import DataError, line_parser, read_lines, run

PROGRAM = "nipslew.balance"


def measure(options, folder):
    start, line = options.start, options.line
    table = read_lines(folder, "balance.dat", ["time", "v(col_a)", "v(col_b)", "v(vdd)"], start, line, 2)
    ends = (start + line, start + 2 * line)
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
