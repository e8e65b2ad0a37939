import sys

from nipslew.loop import stability
from nipslew.waveform import DataError, parser, read, run

PROGRAM = "nipslew.slice_loop"
BUFFERS = ("p", "n")
STATES = {0: "drive", 1: "hiz"}

# the buffer alone has about 90 dB at 1 Hz; a false operating point (a
# buffer at a rail, or the loop break open at dc) leaves far less
MIN_GAIN_DB = 60.0


def measure(options, folder):
    states = {high: state for high, state in STATES.items() if state in options.states}
    results = []
    for code in options.codes:
        for high, state in states.items():
            for buffer in BUFFERS:
                table = read(folder, f"loop_{buffer}_hiz{high}_{code}.dat", ["frequency", "re", "im"])
                loop = stability(table)
                if loop.gain < MIN_GAIN_DB:
                    raise DataError(f"{table.filename}: loop gain {loop.gain:.1f} dB at the lowest frequency, "
                                    f"at least {MIN_GAIN_DB:g} expected (false operating point?)")
                results.append(({"code": code, "state": state, "buffer": buffer}, loop))

    def worst(**case):
        return min(loop.margin for where, loop in results
                   if all(where[key] == value for key, value in case.items()))

    figures = [("pm_deg", worst())]
    figures += [(f"pm_{state}_deg", worst(state=state)) for state in states.values()]
    figures += [(f"pm_{buffer}_deg", worst(buffer=buffer)) for buffer in BUFFERS]
    figures += [(f"pm_code{code}_deg", worst(code=code)) for code in options.codes]
    loops = [loop for _, loop in results]
    figures.append(("gain_db", min(loop.gain for loop in loops)))
    figures.append(("ugf_hz", min(loop.crossover for loop in loops)))
    figures.append(("crossings", max(loop.crossings for loop in loops)))
    figures.append(("unstable_loops", sum(loop.encirclements != 0 for loop in loops)))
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
    arguments.add_argument("--states", choices=STATES.values(), nargs="+", default=list(STATES.values()),
                           help="states of the deck's cases: drive (hiz low), hiz (hiz high)")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
