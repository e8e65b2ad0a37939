import sys

import numpy as np

import runs
from nipslew.waveform import read

PROGRAM = "settling"
BAND = 1e-3
ZOOM = 4
CASES = (("large mode, large ladder", 0, "tab:blue"), ("small mode, small ladder", 1, "tab:orange"))


def edges(table):
    # each input step, from the samples where the dac moves
    time, dac = table["time"], table["v(dac)"]
    moving = np.flatnonzero(np.abs(np.diff(dac)) > 1e-6)
    if moving.size == 0:
        raise runs.PlotError(f"{table.filename}: the input never steps")
    groups = np.split(moving, np.flatnonzero(np.diff(time[moving]) > 1e-6) + 1)
    result = []
    for group in groups:
        start, stop = group[0], group[-1] + 1
        result.append((float(time[start]), float(dac[start]), float(dac[stop])))
    return result


def draw(options):
    plot = runs.canvas()
    grid = plot.add_gridspec(2, 2, height_ratios=(1, 1.2), left=0.08, right=0.98, top=0.89,
                             bottom=0.15, hspace=0.45, wspace=0.22)
    full = plot.add_subplot(grid[0, :])
    panels = {"fall": plot.add_subplot(grid[1, 0]), "rise": plot.add_subplot(grid[1, 1])}
    kinds = set()

    for label, mode, colour in CASES:
        folder = runs.only(options.run, "settle", options.corner, small_mode=mode, small_load=mode)
        kinds.add(runs.netlist(folder))
        values = runs.figures(folder)
        table = read(folder, "settle.dat", ["time", "v(dac)", "v(out)", "i(vdd)"])
        time, output = table["time"], table["v(out)"]
        steps = edges(table)
        if len(steps) != 2:
            raise runs.PlotError(f"{table.filename}: {len(steps)} input steps, expected a fall and a rise")

        full.plot(time * 1e6, output, color=colour, lw=1, label=label)
        if mode == 0:
            full.plot(time * 1e6, table["v(dac)"], color="0.5", lw=0.8, ls="--", label="input")

        line = steps[1][0] - steps[0][0]
        for start, before, final in steps:
            end = min(start + line, float(time[-1]))
            kind = "rise" if final > before else "fall"
            band = BAND * abs(final - before)
            inside = (time >= start) & (time <= end)
            axes = panels[kind]
            axes.plot((time[inside] - start) * 1e6, (output[inside] - final) * 1e3, color=colour, lw=1,
                      label=f"{label}, {values[f'{kind}_us']:.2f} us")
            axes.axvline(values[f"{kind}_us"], color=colour, lw=0.8, ls=":")
            if mode == 0:
                axes.axhspan(-band * 1e3, band * 1e3, color="0.85", lw=0)
                axes.set_ylim(-ZOOM * band * 1e3, ZOOM * band * 1e3)
                axes.set_xlim(0, (end - start) * 1e6)

    full.set_xlabel("time (us)")
    full.set_ylabel("out (V)")
    full.set_title("full waveform: a falling and a rising full-swing edge", fontsize=10)
    full.legend(fontsize=7, loc="center right")
    for kind, axes in panels.items():
        name = "falling" if kind == "fall" else "rising"
        axes.set_title(f"error after the {name} edge, 0.1% band shaded", fontsize=10)
        axes.set_xlabel("time after the edge (us)")
        axes.set_ylabel("out - final input (mV)")
        axes.legend(fontsize=7, loc="upper right" if kind == "fall" else "lower right",
                    title="99.9% settling", title_fontsize=7)
        axes.grid(alpha=0.3)
    full.grid(alpha=0.3)

    plot.suptitle("nipslew 99.9% settling", fontsize=12)
    runs.caption(plot, f"{runs.command(options.run)}: settle bench at {options.corner}, "
                       f"{' and '.join(sorted(kinds))} netlist")
    return plot


def main(argv=None):
    arguments = runs.parser("Settling of both edges in both modes.", "nipslew_settling.png")
    return runs.main(PROGRAM, draw, arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
