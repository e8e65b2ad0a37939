import sys

import numpy as np

import runs
from nipslew.offset import NAMES, SUPPLY_WINDOW
from nipslew.waveform import read, supply

PROGRAM = "rest_current"
MODES = ((0, "large mode", "tab:blue"), (1, "small mode", "tab:orange"))
LEVELS = (("low", "0.3 V"), ("mid", "vdd/2"), ("high", "vdd-0.3 V"))
BOOST_LIMIT_UA = 0.5
# a remainder printed as exactly zero is drawn at this floor on the log axis
FLOOR_UA = 1e-12


def samples(run, bench, corner, mode):
    found = [(path, parameters) for path, parameters in runs.points(run, bench, corner, small_mode=mode)
             if "sample" in parameters]
    if not found:
        raise runs.PlotError(f"no {bench} samples at {corner} small_mode={mode} under {run}")
    return [path for path, _ in sorted(found, key=lambda item: item[1]["sample"])]


def rest(folder, level):
    table = read(folder, f"offset_{level}.dat", NAMES)
    return table.mean(supply(table), table.last - SUPPLY_WINDOW, table.last) * 1e6


def draw(options):
    plot = runs.canvas()
    panels = plot.subplots(1, 3, gridspec_kw={
        "left": 0.07, "right": 0.98, "top": 0.85, "bottom": 0.2, "wspace": 0.38})
    kinds = set()
    for axes, (mode, label, _) in zip(panels, MODES):
        folders = samples(options.run, "offset", options.corner, mode)
        kinds.add(runs.netlist(folders[0]))
        currents = {level: np.array([rest(folder, level) for folder in folders]) for level, _ in LEVELS}
        low = min(values.min() for values in currents.values())
        high = max(values.max() for values in currents.values())
        bins = np.linspace(np.floor(low), np.ceil(high), 13)
        for level, name in LEVELS:
            values = currents[level]
            axes.hist(values, bins=bins, histtype="step", lw=1.4,
                      label=f"{name}: {values.mean():.1f}, sigma {values.std(ddof=1):.1f}")
        axes.set_title(f"rest current, {label}", fontsize=10)
        axes.set_xlabel("supply current (uA)")
        axes.legend(fontsize=7, title="input: mean, sigma (uA)", title_fontsize=7, loc="upper right")
        axes.grid(alpha=0.3)
        axes.set_ylim(0, axes.get_ylim()[1] * 1.45)
    panels[0].set_ylabel("samples")

    boost = panels[2]
    boost_kinds = set()
    for mode, label, colour in MODES:
        folders = samples(options.boost_run, "boost_rest", options.corner, mode)
        boost_kinds.add(runs.netlist(folders[0]))
        values = np.array([runs.value(folder, "boost_rest_ua") for folder in folders])
        boost.semilogy(np.arange(1, len(values) + 1), np.maximum(values, FLOOR_UA), "o", ms=3.5,
                       color=colour, label=label)
    boost.axhline(BOOST_LIMIT_UA, color="tab:red", lw=1, ls="--", label=f"row limit {BOOST_LIMIT_UA} uA")
    boost.set_ylim(FLOOR_UA / 2, 10)
    boost.set_title("boost remainder, worst input", fontsize=10)
    boost.set_xlabel("mismatch sample")
    boost.set_ylabel("remainder (uA)")
    boost.legend(fontsize=7, loc="center right")
    boost.grid(alpha=0.3)

    plot.suptitle("nipslew rest current over mismatch", fontsize=12)
    runs.caption(plot, f"rest current: {runs.command(options.run)}, offset bench, {options.corner}, "
                       f"{' and '.join(sorted(kinds))} netlist\n"
                       f"boost remainder: {runs.command(options.boost_run)}, boost_rest bench, "
                       f"{options.corner}, {' and '.join(sorted(boost_kinds))} netlist")
    return plot


def main(argv=None):
    arguments = runs.parser("Rest current and boost remainder over mismatch.", "nipslew_rest_current.png")
    arguments.add_argument("boost_run", nargs="?", default=runs.BOOST_RUN,
                           help="run folder of the boost configuration (default: %(default)s)")
    return runs.main(PROGRAM, draw, arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
