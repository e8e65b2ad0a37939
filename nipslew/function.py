import sys

from nipslew.waveform import DataError, parser, read, run, seconds

PROGRAM = "nipslew.function"


def measure(options, folder):
    first, line, lines = options.first_edge, options.line, options.lines
    if line <= 0 or lines < 1:
        raise DataError("--line must be positive and --lines at least 1")
    table = read(folder, "function.dat", ["time", "v(dac)", "v(out)"])
    table.cover(first, first + lines * line)

    errors = []
    for number in range(1, lines + 1):
        instant = first + number * line
        errors.append(abs(table.at(table["v(out)"], instant) - table.at(table["v(dac)"], instant)))
    worst = max(range(lines), key=errors.__getitem__)
    return [("err_mv", errors[worst] * 1e3), ("worst_line", worst + 1)]


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--first-edge", type=seconds, required=True, help="first input change (s)")
    arguments.add_argument("--line", type=seconds, required=True, help="line time (s)")
    arguments.add_argument("--lines", type=int, required=True, help="number of lines")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
