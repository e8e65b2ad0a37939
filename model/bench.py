import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
import types
from pathlib import Path

import numpy as np

from nipslew import settle
from nipslew.loop import dc_gain, margins
from nipslew.waveform import DataError, columns, read

PROGRAM = "model.bench"
ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
DECKS = MODEL / "decks"
PARAMETERS = MODEL / "params"

MODES = {"large": {"small_mode": 0, "small_load": 0}, "small": {"small_mode": 1, "small_load": 1}}
LEVELS = ("bottom", "mid", "top")
TAIL_LEVELS = 11
GATE_STEPS = 7
DRIVE = 0.5
# the boost's mirror node rd: swept from 1.8 V below vdd to 20 mV below it,
# resampled on MIRROR_POINTS, its capacitance read every 0.1 V; the pulls
# are read with rd held 0.7 V below vdd, where the copies are off and the
# subtraction devices saturated
MIRROR_SPAN = 1.8
MIRROR_TOP = 0.02
MIRROR_POINTS = 61
MIRROR_AC_STEP = 0.1
MIRROR_HOLD = 0.7
# what the sense devices pull, on output currents spaced evenly in
# asinh(i / PULL_SCALE) up to a full-swing edge into the large ladder's
# first 1.7 kOhm section, about 3 mA, at output levels this far from either
# rail and at vdd/2: the driver that carries the current leaves saturation
# within a few tenths of a volt of its rail
PULL_EDGES = (0.2, 0.4, 0.7, 1.2)
PULL_POINTS = 61
PULL_SCALE = 20e-6
PULL_REACH = 3e-3
SLEW_POINTS = 81
SLEW_SCALE = 0.02
SLOPE_WINDOW = 0.015
OFFSET_SAMPLES = 8
DRAW_SEED = 1
LEAST_BOOST = 0.2e-6
LARGEST_MARGIN = 89.0
SIMULATORS = ("verilator", "icarus")
# alternating full-swing lines from rest at 0.2 V, the transistors in
# decks/lines.sp and the model in tb_lines.sv: the first edge rises after a
# rest that settles the model from its start at vdd-0.2 V
LINES_FIRST = 12e-6
LINE = 7.4e-6
LINES_EDGES = 4
LINES_RAMP = 20e-9
LINES_SAMPLE = 5e-9
LINES_TAIL = 2.5e-6
# the lines run between 0.2 V and vdd-0.2 V
BOTTOM = 0.2
FIGURES = ("large_rise_us", "large_fall_us", "small_rise_us", "small_fall_us", "slew_rise_vus",
           "slew_fall_vus", "small_slew_rise_vus", "small_slew_fall_vus")
# a parameter that may be zero is compared on the scale of another
SCALES = {"offset_nominal": "offset_sigma"}


class BenchError(Exception):
    pass


# reading

def table(path, names):
    """Columns of an ngspice wrdata file by name; the scale column is ignored."""
    path = Path(path)
    try:
        return columns(str(path.parent), path.name, names)
    except DataError as error:
        raise BenchError(str(error))


def value(path, name):
    return float(table(path, [name])[name][0])


def figures(text, names):
    """The 'name = number' lines of a simulator's output, every name needed."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unparsed figure line '{line.strip()}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the simulator output")
    for name, number in found.items():
        if not math.isfinite(number) or number < 0:
            raise BenchError(f"figure {name} = {number} was not measured")
    return found


# running

def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    result = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(result[name]).is_file():
            raise BenchError(f"{name} {result[name]} is not a file")
    if not Path(result["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR {result['SIGNOFF_DIR']} is not a folder")
    try:
        result["vdd"] = float(result["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {result['SIGNOFF_VDD']} is not a number")
    return result


def tools():
    for tool in ("ngspice", "verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")


def write_deck(name, folder, values):
    text = (DECKS / name).read_text()
    for key, setting in values.items():
        text = text.replace(f"@{key}@", str(setting))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise BenchError(f"{name}: no value for {' '.join(left)}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def run(command, folder, log, what):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True)
    text = (folder / log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{what} failed with status {result.returncode}, see {folder / log}")
    return text


def log_error(text):
    for line in text.splitlines():
        if re.search(r"error|fatal|no such vector|no such variable", line, re.IGNORECASE):
            return line.strip()
    return None


def spice(name, folder, values, outputs):
    deck = write_deck(name, folder, values)
    text = run(["ngspice", "-b", str(deck)], folder, deck.stem + ".log", f"ngspice {deck}")
    line = log_error(text)
    if line:
        raise BenchError(f"ngspice {deck}: {line}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"ngspice {deck} wrote no {output}")


def mismatch_header(header, seed):
    text = Path(header).read_text()
    text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise BenchError(f"{header}: expected one '.param MC_MM_SWITCH=0' and one '.option seed=N' line")
    return text


# parameters

def mirror_tables(folder, vdd):
    """rd's own current, the boost and rd's capacitance on a grid of rd, and rd at rest."""
    data = table(folder / "node.dat", ["v(xboost.rd)", "i(vrd)", "i(vtp)"])
    level, own, boost = data["v(xboost.rd)"], data["i(vrd)"], data["i(vtp)"]
    if np.any(np.diff(level) <= 0):
        raise BenchError("node.dat: rd does not rise through the sweep")
    grid = np.linspace(vdd - MIRROR_SPAN, vdd - MIRROR_TOP, MIRROR_POINTS)
    if level[0] > grid[0] + 1e-6 or level[-1] < grid[-1] - 1e-6:
        raise BenchError("node.dat: the sweep does not cover the grid of rd")
    own, boost = np.interp(grid, level, own), np.interp(grid, level, boost)
    if boost.max() < LEAST_BOOST:
        raise BenchError("node.dat: rd's sweep holds no boost")
    # rest: where rd's own current, falling with rd, crosses zero
    below = np.flatnonzero((own[:-1] > 0) & (own[1:] <= 0))
    if below.size != 1:
        raise BenchError("node.dat: rd's own current does not cross zero once")
    k = int(below[0])
    rest = float(grid[k] + own[k] * (grid[k + 1] - grid[k]) / (own[k] - own[k + 1]))
    count = int(math.floor((MIRROR_SPAN - MIRROR_TOP) / MIRROR_AC_STEP + 1e-6)) + 1
    ac_levels = vdd - MIRROR_SPAN + MIRROR_AC_STEP * np.arange(count)
    capacitance = np.array([value(folder / f"node_ac_{k}.dat", "capacitance") for k in range(count)])
    if np.any(capacitance <= 0):
        raise BenchError("node_ac: rd's capacitance is not positive")
    return {"mirror_low": float(grid[0]), "mirror_high": float(grid[-1]), "mirror_rest": rest,
            "mirror_current": list(own), "mirror_boost": list(boost),
            "mirror_capacitance": list(np.interp(grid, ac_levels, capacitance))}


def pull_levels(vdd):
    return [*PULL_EDGES, vdd / 2, *(vdd - edge for edge in reversed(PULL_EDGES))]


def pull_grid():
    reach = math.asinh(PULL_REACH / PULL_SCALE)
    return PULL_SCALE * np.sinh(np.linspace(-reach, reach, PULL_POINTS))


def pull_rows(folder, vdd):
    """The change of the current into rd against output current, both gates at rest for zero, at each level."""
    result = []
    for index, level in enumerate(pull_levels(vdd)):
        sides = [table(folder / f"pull_{side}_{index}.dat", ["i(vout)", "i(vrd)"]) for side in ("sink", "source")]
        sink, source = ((data["i(vout)"], data["i(vrd)"]) for data in sides)
        # both sweeps start from the gates at rest, equal to the solver's precision
        spread = max(np.ptp(sink[0]), np.ptp(source[0])), max(np.ptp(sink[1]), np.ptp(source[1]))
        if abs(sink[0][0] - source[0][0]) > 1e-5 * spread[0] or abs(sink[1][0] - source[1][0]) > 1e-5 * spread[1]:
            raise BenchError(f"pull_*_{index}.dat: the two sweeps do not start from the same rest")
        current = np.concatenate([sink[0][::-1], source[0][1:]])
        pulled = np.concatenate([sink[1][::-1], source[1][1:]]) - source[1][0]
        if np.any(np.diff(current) <= 0):
            raise BenchError(f"pull_*_{index}.dat: output current is not monotonic in the gate drive "
                             f"at {level:.3g} V")
        result.append(np.interp(pull_grid(), current, pulled))
    return np.array(result)


def held_boost(folder, mirror):
    """The boost of the held slew tables, each with one gate DRIVE from rest: the pull follows the gate alone."""
    result = {}
    middle = len(PULL_EDGES)
    for side in ("source", "sink"):
        data = table(folder / f"pull_{side}_{middle}.dat", ["v-sweep", "i(vrd)"])
        shift, pulled = np.abs(data["v-sweep"] - data["v-sweep"][0]), data["i(vrd)"]
        if shift[-1] < DRIVE or np.any(np.diff(shift) <= 0):
            raise BenchError(f"pull_{side}_{middle}.dat: the gate sweep does not reach the held drive of {DRIVE} V")
        result[side] = float(mirror_boost(mirror, np.interp(DRIVE, shift, pulled) - pulled[0])[0])
        if result[side] < LEAST_BOOST:
            raise BenchError(f"the held {side} drive does not turn the boost on")
    return result


def mirror_boost(mirror, pulled):
    """Static boost for pulls from rd: rd settles where its own current meets the pull."""
    grid = np.linspace(mirror["mirror_low"], mirror["mirror_high"], MIRROR_POINTS)
    own, boost = np.array(mirror["mirror_current"]), np.array(mirror["mirror_boost"])
    result = []
    for each in np.atleast_1d(pulled):
        net = own + each
        negative = np.flatnonzero(net <= 0)
        if negative.size == 0:
            level = grid[-1]
        elif negative[0] == 0:
            level = grid[0]
        else:
            k = int(negative[0])
            level = grid[k - 1] + net[k - 1] * (grid[k] - grid[k - 1]) / (net[k - 1] - net[k])
        result.append(np.interp(level, grid, boost))
    return np.array(result)


def slew_grid(vdd):
    reach = vdd - 0.25
    limit = np.arcsinh(reach / SLEW_SCALE)
    return reach, SLEW_SCALE * np.sinh(np.linspace(-limit, limit, SLEW_POINTS))


def zero_crossing(difference, current):
    order = np.argsort(difference)
    difference, current = difference[order], current[order]
    change = np.flatnonzero(np.diff(np.sign(current)) > 0)
    if change.size != 1:
        raise BenchError("the slew current at rest does not cross zero once")
    k = int(change[0])
    return float(difference[k] - current[k] * (difference[k + 1] - difference[k]) / (current[k + 1] - current[k]))


def held(folder, level, state):
    return held_file(folder / f"held_{level}_{state}.dat")


def held_file(path):
    merged = table(path, ["v(inp)", "v(out)", "i(vhold)", "i(vfb)", "i(vfd)"])
    difference = merged["v(inp)"] - merged["v(out)"]
    order = np.argsort(difference)
    # positive: current the folding nodes give toward a rising output
    slew = -(merged["i(vfb)"] + merged["i(vfd)"])
    return difference[order], slew[order], merged["i(vhold)"][order]


def slew_tables(folder, vdd, boost):
    """Rest slew current, and the slew current per ampere of boost with either driver driven."""
    reach, grid = slew_grid(vdd)
    rows = {"rest": [], "source": [], "sink": []}
    slopes, points = [], None
    for level in LEVELS:
        difference, slew, _ = held(folder, level, "rest")
        centre = zero_crossing(difference, slew)
        difference = difference - centre
        rest = np.interp(grid, difference, slew)
        near = np.abs(difference) <= SLOPE_WINDOW
        if near.sum() < 3:
            raise BenchError(f"too few rest points near zero at the {level} level")
        slopes.append(float(np.polyfit(difference[near], slew[near], 1)[0]))
        rows["rest"].append(rest)

        # a held fb or fd takes the cascode's gain away, which leaves the
        # drive's own pull at zero difference: each driven table starts from zero
        measured = {}
        for state in ("source", "sink"):
            held_difference, held_slew, _ = held(folder, level, state)
            held_difference = held_difference - centre
            shifted = held_slew - np.interp(0.0, held_difference, held_slew)
            reference = np.full_like(held_difference, boost[state])
            gain = (shifted - np.interp(held_difference, difference, slew)) / reference
            rows[state].append(np.interp(grid, held_difference, gain))
            measured[state] = (held_difference, reference, held_slew)
        if level == "mid":
            source, sink = measured["source"], measured["sink"]
            upper, lower = source[0] >= 0, sink[0] < 0
            points = {"difference": np.concatenate([sink[0][lower], source[0][upper]]),
                      "centre": centre,
                      "source": np.concatenate([np.zeros(lower.sum()), source[1][upper]]),
                      "sink": np.concatenate([sink[1][lower], np.zeros(upper.sum())]),
                      "transistor": np.concatenate([sink[2][lower], source[2][upper]])}
    return reach, {name: np.array(row) for name, row in rows.items()}, slopes, points


def follow_capacitance(steered, miller, tail, vdd):
    """Tail capacitance of the model's slewing term: the steered output's charge per volt into the folding
    nodes beyond the Miller capacitance, over the tail's slope against its gate at vdd/2."""
    step = (vdd - 0.4) / (TAIL_LEVELS - 1)
    middle = TAIL_LEVELS // 2
    slope = (tail[middle + 1] - tail[middle - 1]) / (2 * step)
    if slope <= 0:
        raise BenchError("the tail node does not follow its gate at vdd/2")
    if steered <= miller:
        raise BenchError(f"the steered output takes {steered * 1e12:.3g} pF, no more than the Miller "
                         f"capacitance of {miller * 1e12:.3g} pF")
    return (steered - miller) / slope


def stage_fit(folder):
    data = table(folder / "stage.dat", ["v(shift)", "i(vhold)"])
    drive, current = -data["v(shift)"], data["i(vhold)"]
    best = None
    for quiescent in np.geomspace(0.1e-6, 1e-3, 600):
        shape = np.arcsinh(current / (2 * quiescent))
        voltage = (shape @ drive) / (shape @ shape)
        residual = np.sum((voltage * shape - drive) ** 2)
        if best is None or residual < best[0]:
            best = (residual, quiescent, voltage)
    if best[2] <= 0:
        raise BenchError("stage.dat: output current does not grow with the gate drive")
    return best[1], best[2]


def gate_charge(folder):
    sides = []
    for side, sign in (("source", 1.0), ("sink", -1.0)):
        gate, current, capacitance = [], [], []
        for step in range(GATE_STEPS):
            data = table(folder / f"gate_{side}_{step}.dat", [f"v(xbuffer.{'pu' if side == 'source' else 'pd'})",
                                                                "i(vhold)"])
            gate.append(next(iter(data.values()))[0])
            current.append(data["i(vhold)"][0])
            capacitance.append(value(folder / f"gate_{side}_{step}_ac.dat", "capacitance"))
        gate, capacitance = np.array(gate), np.array(capacitance)
        moved = np.concatenate(([0.0], np.cumsum(0.5 * (capacitance[1:] + capacitance[:-1]) * np.abs(np.diff(gate)))))
        sides.append((np.array(current), sign * moved))
    source, sink = sides
    currents = np.concatenate([sink[0][:0:-1], source[0]])
    charges = np.concatenate([sink[1][:0:-1], source[1]])
    if np.any(np.diff(currents) <= 0):
        raise BenchError("gate charge sweeps: output current is not monotonic in the gate drive")
    return currents, charges


def loop_figures(folder, level):
    pm, _, crossover = margins(read(str(folder), f"loop_{level}.dat", ["frequency", "re", "im"]))
    gain_db, negative = dc_gain(read(str(folder), f"loop_dc_{level}.dat", ["transfer_function", "rest"], least=1))
    if negative:
        raise BenchError(f"loop_dc_{level}.dat: negative open-loop dc gain")
    return pm, crossover, gain_db


def derive(folder, vdd, samples, draws):
    result = {"vdd": vdd}

    # rest states
    rest = [table(folder / f"rest_l{k}.dat", ["v(inp)", "v(out)", "v(xbuffer.pu)", "v(xbuffer.pd)",
                                              "v(xbuffer.tn)", "v(xbuffer.tp)"]) for k in range(TAIL_LEVELS)]
    result["tail_n"] = [float(state["v(xbuffer.tn)"][0]) for state in rest]
    result["tail_p"] = [float(state["v(xbuffer.tp)"][0]) for state in rest]
    nominal = []
    for name in ("low", "l5", "high"):
        state = table(folder / f"rest_{name}.dat", ["v(inp)", "v(out)"])
        nominal.append(float(state["v(out)"][0] - state["v(inp)"][0]))
    result["offset_nominal"] = nominal
    result["offset_sigma"] = [float(np.std(samples[:, k], ddof=1)) for k in range(3)]
    result["offset_draw"] = [float(draw) for draw in draws]

    # boost: the mirror node rd and what the sense devices pull from it
    mirror = mirror_tables(folder, vdd)
    result.update(mirror)
    result["pull_level"] = pull_levels(vdd)
    result["pull_scale"] = PULL_SCALE
    result["pull_reach"] = PULL_REACH
    result["pull"] = list(pull_rows(folder, vdd).ravel())

    # slew tables
    reach, rows, slopes, points = slew_tables(folder, vdd, held_boost(folder, mirror))
    result["slew_scale"] = SLEW_SCALE
    result["slew_reach"] = reach
    result["rest_slew"] = list(rows["rest"].ravel())
    result["source_slew"] = list(rows["source"].ravel())
    result["sink_slew"] = list(rows["sink"].ravel())
    _, grid = slew_grid(vdd)
    middle_row = rows["rest"][1]
    saturation = middle_row[-1]
    steer = np.flatnonzero((grid > 0) & (middle_row >= math.tanh(1.0) * saturation))
    if saturation <= 0 or steer.size == 0:
        raise BenchError("the rest slew current at vdd/2 does not saturate")
    result["steer_width"] = float(grid[steer[0]])

    # loop: miller capacitance from the crossover, second pole from the margin
    capacitances, periods = [], []
    for level, slope in zip(LEVELS, slopes):
        pm, crossover, gain_db = loop_figures(folder, level)
        omega = 2 * math.pi * crossover
        period = math.tan(math.radians(90 - min(pm, LARGEST_MARGIN))) / omega
        capacitances.append(slope / (omega * math.hypot(1, omega * period)))
        periods.append(period)
        if level == "mid":
            result["leak"] = slope / 10 ** (gain_db / 20)
    result["miller"] = float(np.mean(capacitances))
    result["second_pole"] = float(1 / np.mean(periods))

    # output stage
    result["quiescent"], result["class_ab_voltage"] = stage_fit(folder)
    result["peak_source"] = value(folder / "peak_source.dat", "i(vhold)")
    result["peak_sink"] = -value(folder / "peak_sink.dat", "i(vhold)")
    if result["peak_source"] <= 0 or result["peak_sink"] <= 0:
        raise BenchError("peak output currents have the wrong sign")
    # the tail that follows the output: a fall's steered state for the n
    # tail, a rise's for the p tail, each per volt of the tail at vdd/2
    for tail, state in (("n", "bottom"), ("p", "top")):
        result[f"tail_{tail}_capacitance"] = follow_capacitance(
            value(folder / f"steered_{state}.dat", "capacitance"), result["miller"], result[f"tail_{tail}"], vdd)
    currents, charges = gate_charge(folder)
    result["charge_current"] = list(currents)
    result["charge"] = list(charges)
    return result, points


# parameter file

ORDER = ("vdd", "miller", "leak", "second_pole", "quiescent", "class_ab_voltage", "peak_source", "peak_sink",
         "mirror_low", "mirror_high", "mirror_rest", "pull_scale", "pull_reach", "tail_n_capacitance",
         "tail_p_capacitance", "steer_width", "offset_nominal", "offset_sigma", "offset_draw", "slew_scale",
         "slew_reach", "rest_slew", "source_slew", "sink_slew", "mirror_current", "mirror_boost",
         "mirror_capacitance", "pull_level", "pull", "tail_n", "tail_p", "charge_current", "charge")


def parameter_text(modes, origin):
    lines = [f"// {line}" for line in origin]
    vdd = modes["large"]["vdd"]
    lines.append(f"`define NIPSLEW_VDD {vdd:.6g}")
    for index, mode in enumerate(MODES):
        lines.append(f"{'if' if index == 0 else 'end else if'} (SMALL == {MODES[mode]['small_mode']}) begin")
        for name in ORDER:
            entry = modes[mode][name]
            if isinstance(entry, list):
                for k, number in enumerate(entry):
                    lines.append(f"  {name}[{k}] = {number:.9e};")
            else:
                lines.append(f"  {name} = {entry:.9e};")
    lines.append("end")
    return "\n".join(lines) + "\n"


def parse_parameters(text):
    modes, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("//") or line.startswith("`define") or line == "end":
            continue
        match = re.fullmatch(r"(?:end else )?if \(SMALL == (\d)\) begin", line)
        if match:
            current = modes.setdefault(int(match.group(1)), {})
            continue
        match = re.fullmatch(r"(\w+)(?:\[(\d+)\])? = (\S+);", line)
        if not match or current is None:
            raise BenchError(f"parameter file line {number} not understood: '{line}'")
        try:
            number_value = float(match.group(3))
        except ValueError:
            raise BenchError(f"parameter file line {number} holds a non-numeric value")
        if match.group(2) is None:
            current[match.group(1)] = number_value
        else:
            current.setdefault(match.group(1), {})[int(match.group(2))] = number_value
    if not modes:
        raise BenchError("parameter file holds no mode")
    return {mode: {name: ([entry[k] for k in sorted(entry)] if isinstance(entry, dict) else entry)
                   for name, entry in names.items()} for mode, names in modes.items()}


def largest_change(new, old):
    """Largest change of any parameter in percent, arrays on their own largest magnitude."""
    worst, where = 0.0, ""
    for mode in new:
        if mode not in old:
            raise BenchError(f"the committed parameters have no mode SMALL == {mode}")
        for name, entry in new[mode].items():
            if name not in old[mode]:
                raise BenchError(f"the committed parameters have no {name}")
            previous = np.atleast_1d(np.array(old[mode][name], dtype=float))
            current = np.atleast_1d(np.array(entry, dtype=float))
            if previous.shape != current.shape:
                raise BenchError(f"{name} has {current.size} entries, the committed file {previous.size}")
            scale_name = SCALES.get(name, name)
            scale = float(np.max(np.abs(np.atleast_1d(np.array(old[mode][scale_name], dtype=float)))))
            change = float(np.max(np.abs(current - previous)))
            if change == 0:
                continue
            if scale == 0:
                raise BenchError(f"{name} changed from a committed scale of zero")
            if 100 * change / scale > worst:
                worst, where = 100 * change / scale, f"{name} (SMALL == {mode})"
    return worst, where


# simulators

def run_testbench(simulator, folder, include, top, sources, plusargs):
    """Compile and run one testbench of the model; the text that it prints."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(MODEL / name) for name in sources]
    if simulator == "verilator":
        objects = folder / f"obj_{top}"
        run(["verilator", "--binary", "--timing", "-O3", "-j", "1", "--top-module", top, "-Mdir", str(objects),
             f"-I{include}", "-o", top, *sources], folder, f"compile_{top}.log", "verilator")
        return run([str(objects / top), *plusargs], folder, f"{top}.log", f"the Verilator {top}")
    run(["iverilog", "-g2012", f"-I{include}", "-s", top, "-o", str(folder / f"{top}.vvp"), *sources],
        folder, f"compile_{top}.log", "iverilog")
    return run(["vvp", "-n", str(folder / f"{top}.vvp"), *plusargs], folder, f"{top}.log", f"the Icarus {top}")


def simulate_model(simulator, folder, include, points, result):
    text = run_testbench(simulator, folder, include, "tb_nipslew", ("nipslew.sv", "edge_meter.sv", "tb_nipslew.sv"),
                         [f"+points={points}", f"+slew={result}"])
    return figures(text, FIGURES)


def lines_pwl():
    """Points of the lines deck's source, levels as the deck's parameters."""
    points, level = ["0 {bottom}"], "{bottom}"
    for k in range(LINES_EDGES):
        start = LINES_FIRST + k * LINE
        target = "{top}" if k % 2 == 0 else "{bottom}"
        points += [f"{start:.9g} {level}", f"{start + LINES_RAMP:.9g} {target}"]
        level = target
    return " ".join(points)


def lines_end():
    return LINES_FIRST + LINES_EDGES * LINE


def lines_settling(folder, filename, statics):
    """Each edge's 99.9% settling around the static output at its final level (us), first edge first;
    statics holds (input level, static output) pairs."""
    data = read(str(folder), filename, ["time", "v(dac)", "v(out)"])
    data.cover(LINES_FIRST - 0.5 * LINE, lines_end())
    result = []
    for k in range(LINES_EDGES):
        start = LINES_FIRST + k * LINE
        before, final = (data.at(data["v(dac)"], start + offset * LINE) for offset in (-0.5, 0.5))
        if (final > before) != (k % 2 == 0) or abs(final - before) < 1.0:
            raise BenchError(f"{filename}: edge {k + 1} is not the full-swing {'rise' if k % 2 == 0 else 'fall'}")
        static = settle.static_at(statics, final)
        _, _, _, _, own = settle.edge(data, start, start + LINE, before, final, LINES_TAIL, static)
        result.append(own * 1e6)
    return result


def simulate_lines(simulator, folder, include, vdd):
    """The model over the lines: each edge's settling and its static outputs."""
    plusargs = [f"+first={round(LINES_FIRST * 1e9)}", f"+line={round(LINE * 1e9)}", f"+edges={LINES_EDGES}",
                f"+ramp={round(LINES_RAMP * 1e9)}", f"+sample={round(LINES_SAMPLE * 1e9)}", "+wave=lines.dat"]
    text = run_testbench(simulator, folder, include, "tb_lines", ("nipslew.sv", "tb_lines.sv"), plusargs)
    statics = figures(text, ("bottom_static_v", "top_static_v"))
    return lines_settling(folder, "lines.dat", [(BOTTOM, statics["bottom_static_v"]),
                                                (vdd - BOTTOM, statics["top_static_v"])])


def relative_difference(first, second):
    worst = 0.0
    for name in first:
        scale = max(abs(first[name]), abs(second[name]))
        if scale > 0:
            worst = max(worst, 100 * abs(first[name] - second[name]) / scale)
    return worst


def origin_lines(setting):
    netlist = Path(setting["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    kind = "extracted netlist" if "extracted" in "\n".join(text.splitlines()[:3]) else "netlist"
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    folder = Path(setting["SIGNOFF_DIR"])
    try:
        folder = folder.resolve().relative_to(ROOT)
    except ValueError:
        pass
    return [f"generated by model/bench.py at corner {setting['SIGNOFF_CORNER']}; do not edit",
            f"from the runs in {folder}, {kind} sha256 {digest}",
            "regenerate with model/update_params.sh"]


def main():
    began = time.monotonic()
    try:
        setting = environment()
        tools()
        folder = Path(setting["SIGNOFF_DIR"]).resolve()
        corner, vdd = setting["SIGNOFF_CORNER"], setting["vdd"]
        committed = PARAMETERS / f"{corner}.svh"
        draws = np.random.default_rng(DRAW_SEED).standard_normal(3)

        modes, points = {}, None
        for mode, switches in MODES.items():
            work = folder / mode
            common = {"HEADER": setting["SIGNOFF_HEADER"], "NETLIST": setting["SIGNOFF_NETLIST"], "ROOT": ROOT,
                      "SMALL_MODE": switches["small_mode"], "SMALL_LOAD": switches["small_load"]}
            spice("held.sp", work, {**common, "DRIVE": DRIVE}, ["peak_sink.dat"])
            spice("loop.sp", work, common, ["loop_dc_top.dat"])
            rest = table(work / "rest_l5.dat", ["v(xbuffer.pu)", "v(xbuffer.pd)"])
            spice("boost.sp", work, {**common, "REST_PU": f"{rest['v(xbuffer.pu)'][0]:.6f}",
                                     "REST_PD": f"{rest['v(xbuffer.pd)'][0]:.6f}",
                                     "HOLD": f"{vdd - MIRROR_HOLD:.6f}",
                                     "PULL_LEVELS": " ".join(f"{level:.6g}" for level in pull_levels(vdd))},
                  [f"pull_sink_{len(pull_levels(vdd)) - 1}.dat", "node.dat"])
            samples = []
            for seed in range(1, OFFSET_SAMPLES + 1):
                sample = work / f"sample_{seed}"
                sample.mkdir(parents=True, exist_ok=True)
                header = sample / "header_mismatch.spice"
                header.write_text(mismatch_header(setting["SIGNOFF_HEADER"], seed))
                spice("offset.sp", sample, {**common, "HEADER": header}, ["offset_high.dat"])
                row = []
                for name in ("low", "mid", "high"):
                    data = table(sample / f"offset_{name}.dat", ["v(inp)", "v(out)"])
                    row.append(float(data["v(out)"][0] - data["v(inp)"][0]))
                samples.append(row)
            modes[mode], mode_points = derive(work, vdd, np.array(samples), draws)
            if mode == "large":
                points = mode_points

        # transistors, large mode with the large ladder
        work = folder / "settle"
        spice("settle.sp", work, {"HEADER": setting["SIGNOFF_HEADER"], "NETLIST": setting["SIGNOFF_NETLIST"],
                                  "ROOT": ROOT, "SMALL_MODE": 0, "SMALL_LOAD": 0}, ["settle.dat"])
        options = types.SimpleNamespace(first_edge=6e-6, line=7.4e-6, rest=0.0, tail_after=2.5e-6, own_level=False)
        transistor = dict(settle.measure(options, str(work)))
        work = folder / "lines"
        spice("lines.sp", work, {"HEADER": setting["SIGNOFF_HEADER"], "NETLIST": setting["SIGNOFF_NETLIST"],
                                 "ROOT": ROOT, "PWL": lines_pwl(), "STOP": f"{lines_end():.9g}"},
              ["lines_top.dat"])
        transistor_lines = lines_settling(work, "lines.dat",
                                          settle.static_outputs(str(work), ("lines_bottom.dat", "lines_top.dat")))

        # parameters against the committed ones
        include = folder / "include"
        include.mkdir(exist_ok=True)
        text = parameter_text(modes, origin_lines(setting))
        (include / "nipslew_params.svh").write_text(text)
        (folder / "nipslew_params.svh").write_text(text)

        # model in both simulators
        point_file = folder / "slew_points.txt"
        point_file.write_text("".join(f"{d:.9e} {source:.9e} {sink:.9e}\n" for d, source, sink in
                                      zip(points["difference"], points["source"], points["sink"])))
        results = {}
        for simulator in SIMULATORS:
            results[simulator] = simulate_model(simulator, folder / simulator, include, point_file,
                                                folder / simulator / "slew.txt")
            edges = simulate_lines(simulator, folder / simulator, include, vdd)
            results[simulator].update({f"lines_edge{k + 1}_us": number for k, number in enumerate(edges)})
        model = results["verilator"]
        disagreement = relative_difference(results["verilator"], results["icarus"])

        # slew table beside the transistors
        modelled = np.loadtxt(folder / "verilator" / "slew.txt", ndmin=2)
        if modelled.shape != (len(points["difference"]), 2):
            raise BenchError("the model wrote a slew table of the wrong size")
        with open(folder / "slew.csv", "w") as handle:
            handle.write("input_mv,transistor_ua,model_ua\n")
            for difference, current, modelled_current in zip(points["difference"] + points["centre"],
                                                             points["transistor"], modelled[:, 1]):
                handle.write(f"{difference * 1e3:.6g},{current * 1e6:.6g},{modelled_current * 1e6:.6g}\n")

        # the committed file is read last, so that a first run still leaves
        # its parameters for model/update_params.sh
        if not committed.is_file():
            raise BenchError(f"no committed parameters {committed.relative_to(ROOT)}")
        change, where = largest_change(parse_parameters(text), parse_parameters(committed.read_text()))

        errors = [abs(model[f"large_{edge}_us"] - transistor[f"{edge}_us"]) / transistor[f"{edge}_us"]
                  for edge in ("rise", "fall")]
        line_errors = [abs(model[f"lines_edge{k + 1}_us"] - number) / number
                       for k, number in enumerate(transistor_lines)]
        worst_line = int(np.argmax(line_errors))
        print(f"{PROGRAM}: {time.monotonic() - began:.0f} s; largest parameter change in {where or 'none'}",
              file=sys.stderr)
    except (BenchError, DataError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    except (OSError, ValueError, ArithmeticError) as error:
        print(f"{PROGRAM}: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    report = [("error_pct", 100 * max(errors))]
    report += [(name, model[name]) for name in FIGURES]
    report += [("transistor_rise_us", transistor["rise_us"]), ("transistor_fall_us", transistor["fall_us"]),
               ("lines_error_pct", 100 * line_errors[worst_line]), ("lines_worst_edge", worst_line + 1),
               ("lines_model_us", model[f"lines_edge{worst_line + 1}_us"]),
               ("lines_transistor_us", transistor_lines[worst_line]),
               ("param_change_pct", change), ("sim_diff_pct", disagreement)]
    for name, number in report:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
