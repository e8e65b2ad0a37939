import sys

from nipslew.waveform import DataError, parser, read, run, seconds, supply

PROGRAM = "nipslew.offset"
NAMES = ["time", "v(inp)", "v(out)", "i(vdd)"]
SUPPLY_WINDOW = 1e-6


def measure(options, folder):
    if options.window <= 0:
        raise DataError("--window must be positive")
    figures = []
    for mode in ("low", "mid", "high"):
        table = read(folder, f"offset_{mode}.dat", NAMES)
        end = table.last if options.end is None else options.end
        error = table["v(out)"] - table["v(inp)"]
        offset = table.mean(error, end - options.window, end)
        before = table.mean(error, end - 2 * options.window, end - options.window)
        # an operating point found by ngspice's transient fallback can still be moving
        if abs(offset - before) > options.max_drift:
            raise DataError(f"{table.filename}: not settled, the offset moved "
                            f"{(offset - before) * 1e3:.4g} mV over the last two windows")
        figures.append((f"{mode}_mv", offset * 1e3))
        if mode == "mid":
            current = table.mean(supply(table), end - SUPPLY_WINDOW, end)
            if current <= 0:
                raise DataError(f"{table.filename}: mean supply current {current * 1e6:.6g} uA is not "
                                "drawn from vdd (check the sign)")
    figures.append(("iq_ua", current * 1e6))
    return figures


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--window", type=seconds, default=0.5e-6, help="averaging window (s)")
    arguments.add_argument("--end", type=seconds, help="end of the run (s), default the last sample")
    arguments.add_argument("--max-drift", type=float, default=0.1e-3,
                           help="largest change between the last two windows (V)")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
