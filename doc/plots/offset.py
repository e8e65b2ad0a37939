import sys

import numpy as np

import runs

PROGRAM = "offset"
LEVELS = (("low", ""), ("mid", " (vdd/2)"), ("high", " (vdd-0.3 V)"))
BIN_MV = 0.5


def samples(run, corner, mode):
    found = runs.points(run, "offset", corner, small_mode=mode)
    found = [(path, parameters) for path, parameters in found if "sample" in parameters]
    if not found:
        raise runs.PlotError(f"no offset samples at {corner} small_mode={mode} under {run}")
    return [path for path, _ in sorted(found, key=lambda item: item[1]["sample"])]


def draw(options):
    folders = samples(options.run, options.corner, 0)
    offsets = {name: np.array([runs.value(folder, f"{name}_mv") for folder in folders])
               for name, _ in LEVELS}
    supply = runs.supply(folders[0])
    extent = max(np.max(np.abs(values)) for values in offsets.values())
    edge = BIN_MV * np.ceil(extent / BIN_MV + 0.5)
    bins = np.arange(-edge, edge + BIN_MV / 2, BIN_MV)

    plot = runs.canvas()
    panels = plot.subplots(1, 3, sharey=True, gridspec_kw={
        "left": 0.07, "right": 0.98, "top": 0.85, "bottom": 0.2, "wspace": 0.08})
    levels = {"low": 0.3, "mid": supply / 2, "high": supply - 0.3}
    for axes, (name, label) in zip(panels, LEVELS):
        values = offsets[name]
        axes.hist(values, bins=bins, color="tab:blue", edgecolor="white")
        axes.axvline(0, color="0.4", lw=0.8)
        axes.set_title(f"common mode {levels[name]:.2f} V{label}", fontsize=10)
        axes.set_xlabel("offset, out - inp (mV)")
        axes.text(0.03, 0.97, f"mean {np.mean(values):.2f} mV\nsigma {np.std(values, ddof=1):.2f} mV",
                  transform=axes.transAxes, va="top", fontsize=8)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("samples")

    plot.suptitle(f"nipslew input offset, {len(folders)} mismatch samples, large mode", fontsize=12)
    runs.caption(plot, f"{runs.command(options.run)}: offset bench at {options.corner}, large mode, "
                       f"{runs.netlist(folders[0])} netlist")
    return plot


def main(argv=None):
    arguments = runs.parser("Offset histograms at the three common modes.", "nipslew_offset.png")
    return runs.main(PROGRAM, draw, arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
