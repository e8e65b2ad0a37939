import sys

import numpy as np

from nipslew.waveform import DataError, band_exit, columns, parser, read, run, seconds, supply, warn

PROGRAM = "nipslew.settle"
BAND = 1e-3
REST_WINDOW = 1e-6
MIN_STEP = 1e-3
STATIC_FILES = ("settle_bottom.dat", "settle_top.dat")
LEVEL_MATCH = 1e-6


def crossing(scale, values, level, rising):
    beyond = values >= level if rising else values <= level
    if not beyond.any():
        return None
    index = int(np.argmax(beyond))
    if index == 0:
        return float(scale[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(scale[index - 1] + fraction * (scale[index] - scale[index - 1]))


def settling(scale, error, band, start, stop, label):
    exit = band_exit(scale, error, band)
    if exit is None:
        warn(PROGRAM, f"{label} edge not settled within the line ({abs(error[-1]) * 1e3:.3g} mV off)")
        return stop - start
    return exit - start


def static_outputs(folder, filenames=STATIC_FILES):
    # output at each input level from the deck's operating points
    result = []
    for filename in filenames:
        values = columns(folder, filename, ["v(dac)", "v(out)"])
        if len(values["v(dac)"]) != 1:
            raise DataError(f"{filename}: {len(values['v(dac)'])} rows, expected one operating point")
        result.append((float(values["v(dac)"][0]), float(values["v(out)"][0])))
    return result


def static_at(statics, level):
    for input_level, output in statics:
        if abs(input_level - level) <= LEVEL_MATCH * max(1.0, abs(level)):
            return output
    found = ", ".join(f"{input_level:.6g} V" for input_level, _ in statics)
    raise DataError(f"no operating point at the input level {level:.6g} V (found {found})")


def edge(table, start, stop, before, final, tail_after, static=None):
    step = final - before
    label = "rise" if step > 0 else "fall"
    scale, output = table.span(table["v(out)"], start, stop)

    # settling against the input, and against the static output where given
    error = output - final
    band = BAND * abs(step)
    settle = settling(scale, error, band, start, stop, label)
    own = None if static is None else settling(scale, output - static, band, start, stop, f"{label} (own level)")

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

    return label, settle, slew, tail, own


def measure(options, folder):
    first, line, rest = options.first_edge, options.line, options.rest
    if line <= 0 or rest < 0:
        raise DataError("--line must be positive and --rest not negative")
    if not 0 <= options.tail_after < line:
        raise DataError("--tail-after must lie within the line")
    end = first + 2 * line + rest
    table = read(folder, "settle.dat", ["time", "v(dac)", "v(out)", "i(vdd)"])
    table.cover(first - REST_WINDOW, end)
    statics = static_outputs(folder) if options.own_level else None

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
        static = None if statics is None else static_at(statics, final)
        label, *results = edge(table, start, start + line, before, final, options.tail_after, static)
        edges[label] = results

    ends = [first + line, first + 2 * line]
    end_error = max(abs(table.at(table["v(out)"], instant) - table.at(table["v(dac)"], instant))
                    for instant in ends)

    current = supply(table)
    before = table.mean(current, first - REST_WINDOW, first)
    after = table.mean(current, end - REST_WINDOW, end)
    if before <= 0:
        raise DataError(f"{table.filename}: rest current before the edges is {before * 1e6:.6g} uA, "
                        "expected a drawn (positive) current")

    figures = [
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
    if statics is not None:
        figures += [("rise_own_us", edges["rise"][3] * 1e6), ("fall_own_us", edges["fall"][3] * 1e6)]
    return figures


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--first-edge", type=seconds, required=True, help="start of the first edge (s)")
    arguments.add_argument("--line", type=seconds, required=True, help="line time (s)")
    arguments.add_argument("--rest", type=seconds, required=True, help="hold after the last line (s)")
    arguments.add_argument("--tail-after", type=seconds, required=True,
                           help="start of the tail window after each edge (s)")
    arguments.add_argument("--own-level", action="store_true",
                           help="also settle each edge around the output's operating point at its final input")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
