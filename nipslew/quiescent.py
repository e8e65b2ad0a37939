import sys

from nipslew.waveform import DataError, parser, read, run, seconds, supply

PROGRAM = "nipslew.quiescent"


def measure(options, folder):
    if options.to <= options.start:
        raise DataError("--to must be later than --from")
    table = read(folder, "quiescent.dat", ["time", "i(vdd)"])
    current = table.mean(supply(table), options.start, options.to)
    if current <= 0:
        raise DataError(f"{table.filename}: mean supply current {current * 1e6:.6g} uA is not drawn "
                        "from vdd (check the sign)")
    return [("iq_ua", current * 1e6)]


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--from", dest="start", type=seconds, required=True, help="window start (s)")
    arguments.add_argument("--to", type=seconds, required=True, help="window end (s)")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
