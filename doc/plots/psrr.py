import sys

import numpy as np

import runs
from nipslew.psrr import CURVE, FIGURES

PROGRAM = "psrr"
MODE_NAMES = {0: "large mode", 1: "small mode"}
COLOURS = {0: "tab:blue", 1: "tab:orange"}
LOAD_NAMES = {0: "large ladder", 1: "small ladder"}
HEADER = "frequency_hz,psrr_db"


def curve(folder):
    path = folder / CURVE
    try:
        with open(path) as handle:
            header = handle.readline().strip()
            table = np.loadtxt(handle, delimiter=",", ndmin=2)
    except OSError as error:
        raise runs.PlotError(f"cannot read {path}: {error.strerror}")
    except ValueError:
        raise runs.PlotError(f"{path} holds a line that is not two numbers")
    if header != HEADER:
        raise runs.PlotError(f"{path}: header '{header}', expected '{HEADER}'")
    if table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise runs.PlotError(f"{path} holds no usable curve")
    return table[:, 0], table[:, 1]


def draw(options):
    try:
        found = runs.points(options.run, "psrr", options.corner)
    except runs.PlotError as error:
        raise runs.PlotError(f"{error}; until the bench is in this run, give the folder of a "
                             "signoff sim run of psrr (build/signoff/CONFIG.sim.psrr/spec)")
    plot = runs.canvas()
    axes = plot.subplots(gridspec_kw={"left": 0.09, "right": 0.97, "top": 0.88, "bottom": 0.16})
    kinds = set()
    found.sort(key=lambda item: (item[1].get("small_mode", 0), item[1].get("small_load", 0)))
    for folder, parameters in found:
        kinds.add(runs.netlist(folder))
        mode = int(parameters.get("small_mode", 0))
        load = int(parameters.get("small_load", 0))
        frequency, decibels = curve(folder)
        values = runs.figures(folder)
        figures = ", ".join(f"{values[name]:.1f}" for name, _ in FIGURES)
        axes.semilogx(frequency, decibels, lw=1.2, ls="-" if load == 0 else "--", color=COLOURS[mode],
                      label=f"{MODE_NAMES[mode]}, {LOAD_NAMES[load]}: {figures} dB")
        axes.plot([point for _, point in FIGURES], [values[name] for name, _ in FIGURES], "o",
                  ms=4, color=COLOURS[mode])

    for _, point in FIGURES:
        axes.axvline(point, color="0.5", lw=0.8, ls=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection of vdd ripple at out (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, title="at 1 kHz and 100 kHz", title_fontsize=8, loc="upper right")
    axes.set_title(f"follower at vdd/2, 1 V ac on vdd, {options.corner}", fontsize=10)

    plot.suptitle("nipslew supply rejection", fontsize=12)
    runs.caption(plot, f"{runs.command(options.run)}: psrr bench at {options.corner}, "
                       f"{' and '.join(sorted(kinds))} netlist")
    return plot


def main(argv=None):
    arguments = runs.parser("Supply rejection against frequency.", "nipslew_psrr.png")
    return runs.main(PROGRAM, draw, arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
