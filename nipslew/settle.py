import sys

import numpy as np

from nipslew.waveform import DataError, band_exit, parser, read, run, seconds, supply, warn

PROGRAM = "nipslew.settle"
BAND = 1e-3
REST_WINDOW = 1e-6
MIN_STEP = 1e-3


def crossing(scale, values, level, rising):
    beyond = values >= level if rising else values <= level
    if not beyond.any():
        return None
    index = int(np.argmax(beyond))
    if index == 0:
        return float(scale[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(scale[index - 1] + fraction * (scale[index] - scale[index - 1]))


def edge(table, start, stop, before, final, tail_after):
    step = final - before
    label = "rise" if step > 0 else "fall"
    scale, output = table.span(table["v(out)"], start, stop)

    # settling
    error = output - final
    band = BAND * abs(step)
    exit = band_exit(scale, error, band)
    if exit is None:
        warn(PROGRAM, f"{label} edge not settled within the line ({abs(error[-1]) * 1e3:.3g} mV off)")
        settle = stop - start
    else:
        settle = exit - start

    # slew between 20% and 80%
    times = []
    for part in (0.2, 0.8):
        instant = crossing(scale, output, before + part * step, step > 0)
        if instant is None:
            raise DataError(f"{table.filename}: output never reaches {part:.0%} of the {label} step")
        times.append(instant)
    if times[1] <= times[0]:
        raise DataError(f"{table.filename}: no 20% to 80% interval on the {label} edge")
    slew = 0.6 * abs(step) / (times[1] - times[0])

    # largest error late in the line
    late = scale >= start + tail_after
    if not late.any():
        raise DataError(f"{table.filename}: the line is shorter than --tail-after")
    tail = float(np.max(np.abs(error[late]))) / abs(step)

    return label, settle, slew, tail


def measure(options, folder):
    first, line, rest = options.first_edge, options.line, options.rest
    if line <= 0 or rest < 0:
        raise DataError("--line must be positive and --rest not negative")
    if not 0 <= options.tail_after < line:
        raise DataError("--tail-after must lie within the line")
    end = first + 2 * line + rest
    table = read(folder, "settle.dat", ["time", "v(dac)", "v(out)", "i(vdd)"])
    table.cover(first - REST_WINDOW, end)

    # direction from the data, never from the order
    starts = [first, first + line]
    levels = [table.at(table["v(dac)"], instant) for instant in (first, first + line, end)]
    for start, before, final in zip(starts, levels, levels[1:]):
        if abs(final - before) < MIN_STEP:
            raise DataError(f"{table.filename}: no input step at {start:.6g} s")
    if (levels[1] - levels[0]) * (levels[2] - levels[1]) > 0:
        label = "rise" if levels[1] > levels[0] else "fall"
        raise DataError(f"{table.filename}: two {label} edges, expected one rise and one fall")

    edges = {}
    for start, before, final in zip(starts, levels, levels[1:]):
        label, settle, slew, tail = edge(table, start, start + line, before, final, options.tail_after)
        edges[label] = (settle, slew, tail)

    ends = [first + line, first + 2 * line]
    end_error = max(abs(table.at(table["v(out)"], instant) - table.at(table["v(dac)"], instant))
                    for instant in ends)

    current = supply(table)
    before = table.mean(current, first - REST_WINDOW, first)
    after = table.mean(current, end - REST_WINDOW, end)
    if before <= 0:
        raise DataError(f"{table.filename}: rest current before the edges is {before * 1e6:.6g} uA, "
                        "expected a drawn (positive) current")

    return [
        ("rise_us", edges["rise"][0] * 1e6),
        ("fall_us", edges["fall"][0] * 1e6),
        ("slew_rise_vus", edges["rise"][1] * 1e-6),
        ("slew_fall_vus", edges["fall"][1] * 1e-6),
        ("end_err_mv", end_error * 1e3),
        ("rest_change_pct", 100 * abs(after - before) / before),
        ("tail_pct", 100 * max(edges["rise"][2], edges["fall"][2])),
        ("tail_rise_pct", 100 * edges["rise"][2]),
        ("tail_fall_pct", 100 * edges["fall"][2]),
    ]


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--first-edge", type=seconds, required=True, help="start of the first edge (s)")
    arguments.add_argument("--line", type=seconds, required=True, help="line time (s)")
    arguments.add_argument("--rest", type=seconds, required=True, help="hold after the last line (s)")
    arguments.add_argument("--tail-after", type=seconds, required=True,
                           help="start of the tail window after each edge (s)")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
