import sys

from nipslew.waveform import parser, read, run, seconds

PROGRAM = "nipslew.powerup"
WINDOW = 0.5e-6


def measure(options, folder):
    table = read(folder, "powerup.dat", ["time", "v(inp)", "v(out)"])
    error = table.mean(table["v(out)"] - table["v(inp)"], options.at - WINDOW, options.at)
    return [("err_mv", abs(error) * 1e3)]


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--at", type=seconds, required=True, help="end of the averaging window (s)")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
