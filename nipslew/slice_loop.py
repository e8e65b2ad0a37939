import sys

from nipslew.loop import margins
from nipslew.waveform import DataError, parser, read, run

PROGRAM = "nipslew.slice_loop"
BUFFERS = ("p", "n")
STATES = {0: "drive", 1: "hiz"}

# the buffer alone has about 90 dB at 1 Hz; a false operating point (a
# buffer at a rail, or the loop break open at dc) leaves far less
MIN_GAIN_DB = 60.0


def measure(options, folder):
    results = []
    for code in options.codes:
        for high, state in STATES.items():
            for buffer in BUFFERS:
                table = read(folder, f"loop_{buffer}_hiz{high}_{code}.dat", ["frequency", "re", "im"])
                margin, gain, crossover = margins(table)
                if gain < MIN_GAIN_DB:
                    raise DataError(f"{table.filename}: loop gain {gain:.1f} dB at the lowest frequency, "
                                    f"at least {MIN_GAIN_DB:g} expected (false operating point?)")
                results.append((code, state, buffer, margin, gain, crossover))

    def worst(keep):
        return min(result[3] for result in results if keep(result))

    figures = [("pm_deg", worst(lambda result: True))]
    figures += [(f"pm_{state}_deg", worst(lambda result, state=state: result[1] == state))
                for state in STATES.values()]
    figures += [(f"pm_{buffer}_deg", worst(lambda result, buffer=buffer: result[2] == buffer))
                for buffer in BUFFERS]
    figures += [(f"pm_code{code}_deg", worst(lambda result, code=code: result[0] == code))
                for code in options.codes]
    figures.append(("gain_db", min(result[4] for result in results)))
    figures.append(("ugf_hz", min(result[5] for result in results)))
    return figures


def code(text):
    value = int(text)
    if not 0 <= value <= 255:
        raise ValueError(text)
    return value


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--codes", type=code, nargs="+", required=True,
                           help="codes of the deck's cases, both sides alike")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
