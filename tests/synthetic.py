import numpy as np

LOW = 0.2
HIGH = 4.8
EDGE = 100e-9
DELAY = 50e-9


def write(path, names, *columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names).rstrip() + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .12e}" for value in row) + "\n")


def grid(end, points=20000, breaks=(), seed=1):
    generator = np.random.default_rng(seed)
    scale = np.concatenate(([0.0, end], generator.uniform(0, end, points), breaks))
    return np.unique(scale[(scale >= 0) & (scale <= end)])


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def settle_run(folder, order="fall", taus=(0.3e-6, 0.5e-6), residuals=(0.0, 0.0),
               currents=(10e-6, 10e-6), first=2e-6, line=10e-6, rest=5e-6, slopes=None, levels=None,
               tail_after=2.5e-6):
    if levels is None:
        levels = (HIGH, LOW, HIGH) if order == "fall" else (LOW, HIGH, LOW)
    end = first + 2 * line + rest
    edges = [first, first + line]
    scale = grid(end, breaks=edges + [edge + EDGE for edge in edges])
    dac = np.interp(scale, [0, first, first + EDGE, first + line, first + line + EDGE, end],
                    [levels[0], levels[0], levels[1], levels[1], levels[2], levels[2]])

    # exponential approach after a fixed delay, or a linear ramp of known slope
    output = np.full_like(scale, levels[0])
    for index, (edge, target) in enumerate(zip(edges, levels[1:])):
        after = scale >= edge
        level = float(np.interp(edge, scale, output))
        final = target + residuals[index]
        elapsed = scale[after] - edge
        if slopes is None:
            shape = np.exp(-np.clip(elapsed - DELAY, 0, None) / taus[index])
            output[after] = final + (level - final) * shape
        else:
            ramp = level + np.sign(final - level) * slopes[index] * elapsed
            output[after] = np.minimum(ramp, final) if final > level else np.maximum(ramp, final)

    # rest current before the edges, a boost during slewing, a new rest level late in the hold
    drawn = np.full_like(scale, currents[0])
    for edge in edges:
        drawn[(scale > edge) & (scale < edge + 1e-6)] = 300e-6
    drawn[scale >= first + 2 * line + 1e-6] = currents[1]

    write(folder / "settle.dat", ["time", "v(dac)", "v(out)", "i(vdd)"], scale, dac, output, -drawn)
    return ["--first-edge", repr(first), "--line", repr(line), "--rest", repr(rest),
            "--tail-after", repr(tail_after)]


def settle_statics(folder, points, names=("settle_bottom.dat", "settle_top.dat")):
    # the settle deck's operating points: (input, output) at each input level
    for name, (level, output) in zip(names, points):
        write(folder / name, ["dac", "v(dac)", "v(out)"], [level], [level], [output])


def loop_gain(frequency, gain, first_pole, second_pole):
    return gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def loop_expected(gain, first_pole, second_pole, lowest):
    # |L| = 1 is a quadratic in f squared
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - gain ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / first_pole) + np.arctan(crossover / second_pole))
    low = 20 * np.log10(abs(loop_gain(lowest, gain, first_pole, second_pole)))
    return margin, low, crossover


def loop_file(path, gain, first_pole, second_pole, frequency=None):
    if frequency is None:
        frequency = np.logspace(0, 9, 901)
    ratio = -loop_gain(frequency, gain, first_pole, second_pole)
    write(path, ["frequency", "re", "im"], frequency, ratio.real, ratio.imag)


def quiescent_run(folder, sign=-1.0, end=10e-6):
    # 10 uA with a 2 uA/us ramp from 4 us on
    scale = grid(end, points=3000, breaks=[4e-6])
    drawn = 10e-6 + 2.0 * np.clip(scale - 4e-6, 0, None)
    write(folder / "quiescent.dat", ["time", "i(vdd)"], scale, sign * drawn)
    return ["--from", "2e-6", "--to", "6e-6"]


OFFSETS = {"low": 1.5e-3, "mid": -2.0e-3, "high": 0.7e-3}
COMMON_MODES = {"low": 0.3, "mid": 2.5, "high": 4.7}


def offset_run(folder, end=3e-6, offsets=OFFSETS, slope=0.0):
    # samples crowd near the end so a plain sample mean would be biased
    scale = end * (1 - np.geomspace(1, 1e-4, 3000)) / (1 - 1e-4)
    scale = np.unique(np.concatenate((scale, [end])))
    for mode, offset in offsets.items():
        inp = np.full_like(scale, COMMON_MODES[mode])
        settled = offset + slope * (scale - end)
        out = inp + np.where(scale < end - 1.2e-6, 0.1, settled)
        current = np.where(scale < end - 1.5e-6, 50e-6, 12e-6)
        write(folder / f"offset_{mode}.dat", ["time", "v(inp)", "v(out)", "i(vdd)"], scale, inp, out, -current)
    return []


MODES = ("bottom", "low", "mid", "high", "top")
LEVELS = {"bottom": 0.2, "low": 0.3, "mid": 2.5, "high": 4.7, "top": 4.8}


def loop_dc_file(path, gain, level):
    # transfer from a dc source between out and inn to out, inp held at level
    write(path, ["transfer_function", "rest"], [gain / (1 + gain)], [1 / (1 + gain)])


def loop_run(folder, loops=((1e4, 100.0, 3e6),) * 5, dc_gains=None):
    if dc_gains is None:
        dc_gains = [loop[0] for loop in loops]
    for mode, loop, gain in zip(MODES, loops, dc_gains):
        loop_file(folder / f"loop_{mode}.dat", *loop)
        loop_dc_file(folder / f"loop_dc_{mode}.dat", gain, LEVELS[mode])
    return []


def powerup_run(folder, error=1e-3, end=25e-6):
    # the output ramps up with the supply for 10 us, then holds its error
    scale = grid(end, points=5000, breaks=[10e-6])
    inp = np.full_like(scale, 2.5)
    out = np.where(scale < 10e-6, scale / 10e-6 * 2.5, 2.5 + error)
    write(folder / "powerup.dat", ["time", "v(inp)", "v(out)"], scale, inp, out)
    return ["--at", "20e-6"]


def function_run(folder, residuals=(1e-3,) * 12, lines=None, first=1e-6, line=5e-6):
    lines = len(residuals) if lines is None else lines
    end = first + len(residuals) * line
    starts = first + line * np.arange(len(residuals))
    scale = grid(end, points=20000, breaks=np.concatenate((starts, starts + EDGE)))

    # a new level each line, and an output that ends every line off by its residual
    levels = LOW + (HIGH - LOW) * ((np.arange(len(residuals)) * 7) % 12) / 11
    dac = np.interp(scale, np.repeat(starts, 2) + np.tile([0, EDGE], len(starts)), np.repeat(levels, 2))
    dac[scale < first] = 2.5
    offset = np.zeros_like(scale)
    previous = 0.0
    for start, residual in zip(starts, residuals):
        inside = scale >= start
        offset[inside] = previous + (residual - previous) * np.clip((scale[inside] - start) / 1e-6, 0, 1)
        previous = residual
    write(folder / "function.dat", ["time", "v(dac)", "v(out)"], scale, dac, dac + offset)
    return ["--first-edge", repr(first), "--line", repr(line), "--lines", str(lines)]


BOOST_LEVELS = {"bottom": 1e-12, "low": 2e-9, "mid": 5e-12, "high": 0.04e-6, "top": 0.3e-6}


def boost_run(folder, boosts=BOOST_LEVELS, drivers=(9e-6, 9e-6), supply=14e-6, end=2e-6):
    # the first microsecond still settles towards the rest values
    scale = grid(end, points=2000)
    settling = np.where(scale < end - 1e-6, 5.0, 1.0)
    for mode, boost in boosts.items():
        write(folder / f"boost_{mode}.dat", ["time", "i(vdd)", "boost", "ndrv", "pdrv"], scale,
              -supply * settling, boost * settling, drivers[0] * settling, drivers[1] * settling)
    return []


def resonant_loop(frequency, peak_q, resonance=40e6, gain=1e4, first_pole=100.0, second_pole=2e8):
    # a two-pole loop with a peak at the resonance: the pole pair's Q over
    # the zero pair's Q of 0.5 sets its height
    def pair(quality):
        ratio = frequency / resonance
        return 1 + 1j * ratio / quality - ratio ** 2
    return loop_gain(frequency, gain, first_pole, second_pole) * pair(0.5) / pair(peak_q)


def resonant_closed_poles(peak_q, resonance=40e6, gain=1e4, first_pole=100.0, second_pole=2e8):
    # roots of D + N for L = N / D, in s
    w = 2 * np.pi * resonance
    numerator = gain * np.array([1 / w ** 2, 1 / (0.5 * w), 1.0])
    denominator = np.polymul(np.polymul([1 / (2 * np.pi * first_pole), 1.0], [1 / (2 * np.pi * second_pole), 1.0]),
                             [1 / w ** 2, 1 / (peak_q * w), 1.0])
    return np.roots(np.polyadd(denominator, numerator))


def resonant_file(path, peak_q):
    frequency = np.logspace(0, 9, 9001)
    ratio = -resonant_loop(frequency, peak_q)
    write(path, ["frequency", "re", "im"], frequency, ratio.real, ratio.imag)
