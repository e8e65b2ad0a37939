import csv
import math
import pathlib
import sys

import numpy as np

import runs

PROGRAM = "slew"
COLUMNS = ("input_mv", "transistor_ua", "model_ua")


def table(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise runs.PlotError(f"{path}: no column {', '.join(missing)} "
                                     f"(expected {','.join(COLUMNS)})")
            rows = []
            for number, row in enumerate(reader, start=2):
                try:
                    values = [float(row[name]) for name in COLUMNS]
                except (TypeError, ValueError):
                    raise runs.PlotError(f"{path}: line {number} holds a non-numeric entry")
                if not all(math.isfinite(value) for value in values):
                    raise runs.PlotError(f"{path}: line {number} holds a NaN or infinite entry")
                rows.append(values)
    except OSError as error:
        raise runs.PlotError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 2:
        raise runs.PlotError(f"{path}: {len(rows)} data rows, at least 2 needed")
    rows = np.array(sorted(rows))
    return {name: rows[:, index] for index, name in enumerate(COLUMNS)}


def draw(options):
    folder = pathlib.Path(options.run) / "model" / options.corner
    values = table(folder / "slew.csv")
    kind = runs.netlist(folder)
    plot = runs.canvas()
    upper, lower = plot.subplots(2, 1, sharex=True, gridspec_kw={
        "height_ratios": (3, 1), "left": 0.1, "right": 0.97, "top": 0.88, "bottom": 0.16, "hspace": 0.08})
    upper.plot(values["input_mv"], values["transistor_ua"], "o-", ms=3.5, lw=1, color="tab:blue",
               label=f"transistors ({kind})")
    upper.plot(values["input_mv"], values["model_ua"], "-", lw=1.6, color="tab:orange",
               label="real-number model")
    lower.plot(values["input_mv"], values["model_ua"] - values["transistor_ua"], "o-", ms=3, lw=1,
               color="tab:red")
    lower.axhline(0, color="0.4", lw=0.8)
    upper.set_ylabel("slew current (uA)")
    lower.set_ylabel("model - transistors\n(uA)", fontsize=8)
    lower.set_xlabel("input difference (mV)")
    upper.legend(fontsize=8, loc="best")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)

    plot.suptitle("nipslew slew current against input difference", fontsize=12)
    upper.set_title(f"transistors beside the model, {options.corner}", fontsize=10)
    runs.caption(plot, f"{runs.command(options.run)}: model bench at {options.corner}, {kind} netlist")
    return plot


def main(argv=None):
    arguments = runs.parser("Slew current of the transistors and of the model.", "nipslew_slew.png")
    return runs.main(PROGRAM, draw, arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
