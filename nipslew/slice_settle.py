import sys

from nipslew.levels import decode
from nipslew.waveform import DataError, band_exit, line_parser, read_lines, run, warn

PROGRAM = "nipslew.slice_settle"
BAND = 1e-3
MIN_STEP = 1e-3
NAMES = ["time", "v(col_a)", "v(col_b)", "v(xslice.vinp)", "v(xslice.vinn)", "v(pol)", "v(vdd)"]
COLUMNS = ("a", "b")


def settling(table, column, start, stop, target):
    scale, values = table.span(table[column], start, stop)
    step = target - values[0]
    if abs(step) < MIN_STEP:
        raise DataError(f"{table.filename}: {column} has no step in the line from {start:.6g} s")
    exit = band_exit(scale, values - target, BAND * abs(step))
    return (None if exit is None else exit - start), step


def targets(table, instant):
    # pol low: the positive path drives col_a, the negative path col_b
    supply = table.at(table["v(vdd)"], instant)
    pol = table.at(table["v(pol)"], instant)
    if supply <= 0:
        raise DataError(f"{table.filename}: supply is {supply:.6g} V at {instant:.6g} s")
    positive = table.at(table["v(xslice.vinp)"], instant)
    negative = table.at(table["v(xslice.vinn)"], instant)
    try:
        high = decode([pol], supply)
    except DataError as error:
        raise DataError(f"{table.filename}: pol at {instant:.6g} s: {error}")
    if high:
        return {"a": negative, "b": positive}
    return {"a": positive, "b": negative}


def measure(options, folder):
    first, line, lines = options.start, options.line, options.lines
    table = read_lines(folder, "slice_settle.dat", NAMES, first, line, lines)

    times, errors = [], []
    for number in range(1, lines + 1):
        start = first + (number - 1) * line
        stop = start + line
        final = targets(table, stop)
        worst, error = 0.0, 0.0
        for column in COLUMNS:
            name = f"v(col_{column})"
            settle, step = settling(table, name, start, stop, final[column])
            residue = table.at(table[name], stop) - final[column]
            if settle is None:
                warn(PROGRAM, f"col_{column} not settled in line {number} "
                     f"({abs(residue) * 1e3:.3g} mV off at its end, band {BAND * abs(step) * 1e3:.3g} mV)")
                settle = line
            worst = max(worst, settle)
            error = max(error, abs(residue))
        times.append(worst)
        errors.append(error)

    figures = [("settle_us", max(times) * 1e6)]
    figures += [(f"settle_line{number}_us", value * 1e6) for number, value in enumerate(times, start=1)]
    figures.append(("end_err_mv", max(errors) * 1e3))
    figures += [(f"end_err_line{number}_mv", value * 1e3) for number, value in enumerate(errors, start=1)]
    return figures


def main(argv=None):
    return run(PROGRAM, line_parser(PROGRAM), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
