import sys

import matplotlib
import numpy as np

import runs
from nipslew.loop import BAND_DB, MODES
from nipslew.waveform import read

PROGRAM = "loop"
MODE_NAMES = {0: "large mode", 1: "small mode"}
LOAD_NAMES = {0: "large ladder", 1: "small ladder"}


def response(folder, mode):
    table = read(folder, f"loop_{mode}.dat", ["frequency", "re", "im"])
    gain = -(table["re"] + 1j * table["im"])
    decibels = 20 * np.log10(np.abs(gain))
    below = np.flatnonzero(decibels < BAND_DB)
    if below.size == 0:
        raise runs.PlotError(f"{table.filename}: loop gain never falls below {BAND_DB:g} dB")

    # unwrapped from the integrator band, as the loop measurement reads it
    band = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round((phase[band] - np.degrees(np.angle(gain[band]))) / 360)
    return table["frequency"], decibels, phase


def draw(options):
    found = runs.points(options.run, "loop", options.corner)
    margins = {path: runs.value(path, "pm_deg") for path, _ in found}
    worst = min(margins, key=margins.get)
    parameters = dict(found)[worst]
    values = runs.figures(worst)
    mode = int(parameters.get("small_mode", 0))
    load = int(parameters.get("small_load", 0))
    supply = runs.supply(worst)
    levels = {name: f"{level:.2f} V" for name, level in
              zip(MODES, (0.2, 0.3, supply / 2, supply - 0.3, supply - 0.2))}
    weakest = min(MODES, key=lambda name: values[f"pm_{name}_deg"])

    plot = runs.canvas()
    upper, lower = plot.subplots(2, 1, sharex=True, gridspec_kw={
        "left": 0.1, "right": 0.97, "top": 0.88, "bottom": 0.15, "hspace": 0.08})
    colours = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, len(MODES)))
    for name, colour in zip(MODES, colours):
        frequency, decibels, phase = response(worst, name)
        width = 1.8 if name == weakest else 0.9
        label = f"{levels[name]}: {values[f'pm_{name}_deg']:.1f} deg"
        upper.semilogx(frequency, decibels, color=colour, lw=width, label=label)
        lower.semilogx(frequency, phase, color=colour, lw=width)

    crossover = values[f"ugf_{weakest}_hz"]
    for axes in (upper, lower):
        axes.axvline(crossover, color="0.4", lw=0.8, ls=":")
        axes.grid(alpha=0.3, which="both")
    upper.axhline(0, color="0.4", lw=0.8)
    lower.axhline(-180, color="0.4", lw=0.8)
    lower.annotate(f"margin {values['pm_deg']:.1f} deg\nat {crossover / 1e6:.2f} MHz",
                   (crossover, -180 + values["pm_deg"]), xytext=(8, 12), textcoords="offset points",
                   fontsize=8)
    upper.set_ylabel("|loop gain| (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylim(-360, 0)
    lower.set_yticks(range(-360, 1, 90))
    upper.legend(fontsize=7, title="common mode: phase margin", title_fontsize=7, loc="upper right")

    plot.suptitle(f"nipslew follower loop gain, {MODE_NAMES[mode]}, {LOAD_NAMES[load]}", fontsize=12)
    upper.set_title(f"the combination with the least phase margin at {options.corner}, five common modes",
                    fontsize=9)
    runs.caption(plot, f"{runs.command(options.run)}: loop bench at {options.corner}, "
                       f"{MODE_NAMES[mode]}, {LOAD_NAMES[load]}, {runs.netlist(worst)} netlist")
    return plot


def main(argv=None):
    arguments = runs.parser("Loop gain and phase for the worst margin combination.", "nipslew_loop.png")
    return runs.main(PROGRAM, draw, arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
