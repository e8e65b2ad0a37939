import argparse
import pathlib
import re
import sys

from matplotlib.figure import Figure

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nipslew.waveform import DataError

RUN = "build/signoff/nipslew/spec"
BOOST_RUN = "build/signoff/boost/spec"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SIZE = (8.0, 5.0)
DPI = 100
PARAMETER = re.compile(r"_([a-z][a-z_]*?)_(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?=_|$)")


class PlotError(Exception):
    pass


class Figures(dict):
    def __init__(self, path, values):
        super().__init__(values)
        self.path = path

    def __missing__(self, name):
        raise PlotError(f"{self.path} has no figure {name}")


def parser(description, output):
    result = argparse.ArgumentParser(description=description)
    result.add_argument("run", nargs="?", default=RUN, help="run folder (default: %(default)s)")
    result.add_argument("--corner", default="tt", help="corner (default: %(default)s)")
    result.add_argument("--out", default=f"doc/{output}", help="PNG to write (default: %(default)s)")
    return result


def point(name):
    # folder names are the corner followed by NAME_VALUE pairs
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):]
            parameters = {key: float(value) for key, value in PARAMETER.findall(rest)}
            if PARAMETER.sub("", rest):
                break
            return corner, parameters
    raise PlotError(f"cannot read the corner and parameters from the folder name {name}")


def points(run, bench, corner, **wanted):
    folder = pathlib.Path(run) / bench
    if not folder.is_dir():
        raise PlotError(f"{run} holds no {bench} runs ({folder} is missing)")
    found = []
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        name, parameters = point(path.name)
        if name != corner:
            continue
        if any(parameters.get(key) != value for key, value in wanted.items()):
            continue
        found.append((path, parameters))
    if not found:
        condition = " ".join(f"{key}={value:g}" for key, value in wanted.items())
        raise PlotError(f"no {bench} run at {corner} {condition} under {folder}".replace("  ", " "))
    return found


def only(run, bench, corner, **wanted):
    # the one point with exactly these parameters, so partial steps and samples stay out
    found = [(path, parameters) for path, parameters in points(run, bench, corner, **wanted)
             if set(parameters) == set(wanted)]
    if len(found) != 1:
        raise PlotError(f"{len(found)} {bench} runs at {corner} match {wanted} under {run}, expected one")
    return found[0][0]


def figures(folder):
    path = pathlib.Path(folder) / "post.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    result = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            result[name.strip()] = float(value)
        except ValueError:
            raise PlotError(f"{path}: '{line}' is not a figure")
    if not result:
        raise PlotError(f"{path} holds no figures (did the post script fail?)")
    return Figures(path, result)


def value(folder, name):
    return figures(folder)[name]


def netlist(folder):
    path = pathlib.Path(folder) / "cells.spice"
    try:
        with open(path) as handle:
            head = [next(handle, "") for _ in range(5)]
    except OSError as error:
        raise PlotError(f"cannot read {path} to tell extracted from schematic: {error.strerror}")
    return "extracted" if any("extracted by" in line for line in head if line.startswith("*")) else "schematic"


def supply(folder):
    path = pathlib.Path(folder) / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    match = re.search(r"^\.param vdd=([0-9.]+)", text, re.MULTILINE)
    if not match:
        raise PlotError(f"{path} sets no vdd")
    return float(match.group(1))


def command(run):
    # the command that made the run, from the name of its output folder
    path = pathlib.Path(run).resolve()
    if path.name == "spec":
        path = path.parent
    name, simulated, benches = path.name.partition(".sim.")
    config = f"{name}.toml"
    for candidate in (f"signoff/{name}.toml", f"build/{name}.toml"):
        if (ROOT / candidate).is_file():
            config = candidate
            break
    if simulated:
        return f"signoff sim {config} {benches.replace('+', ' ')} (not a sign-off run)"
    return f"signoff run {config}"


def canvas():
    return Figure(figsize=SIZE)


def caption(plot, text):
    plot.text(0.01, 0.01, text, fontsize=8, color="0.3", ha="left", va="bottom")


def save(plot, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})


def main(program, draw, arguments, argv=None):
    options = arguments.parse_args(argv)
    try:
        plot = draw(options)
        save(plot, options.out)
    except (PlotError, DataError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
