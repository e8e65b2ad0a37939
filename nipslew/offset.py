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
        offset = table.mean(table["v(out)"] - table["v(inp)"], end - options.window, end)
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
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
