import sys

from nipslew.waveform import DataError, parser, read, run, seconds, supply

PROGRAM = "nipslew.boost"
MODES = ("bottom", "low", "mid", "high", "top")
NAMES = ["time", "i(vdd)", "boost", "ndrv", "pdrv"]


def measure(options, folder):
    if options.window <= 0:
        raise DataError("--window must be positive")
    rests = {}
    for mode in MODES:
        table = read(folder, f"boost_{mode}.dat", NAMES)
        end = table.last
        values = {name: table.mean(table[name], end - options.window, end)
                  for name in ("boost", "ndrv", "pdrv")}
        values["supply"] = table.mean(supply(table), end - options.window, end)
        for name in ("ndrv", "pdrv", "supply"):
            if values[name] <= 0:
                raise DataError(f"{table.filename}: {name} current {values[name] * 1e6:.4g} uA "
                                "is not positive (check the sign)")
        rests[mode] = values

    # the remainder through the summing diode never goes negative; a small
    # negative reading is leakage of the off diode
    worst = max(MODES, key=lambda mode: rests[mode]["boost"])
    middle = rests["mid"]
    return [
        ("boost_rest_ua", max(rests[worst]["boost"], 0.0) * 1e6),
        ("iq_ua", middle["supply"] * 1e6),
        ("ndrv_ua", middle["ndrv"] * 1e6),
        ("pdrv_ua", middle["pdrv"] * 1e6),
    ] + [(f"boost_{mode}_ua", rests[mode]["boost"] * 1e6) for mode in MODES]


def main(argv=None):
    arguments = parser(PROGRAM)
    arguments.add_argument("--window", type=seconds, default=0.5e-6, help="averaging window (s)")
    return run(PROGRAM, arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
