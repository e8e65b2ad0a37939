import argparse
import math
import os
import sys

import numpy as np

# time limits may differ from the data by the rounding of the printed digits
RELATIVE_SLACK = 1e-7
MIN_ROWS = 3


class DataError(Exception):
    pass


def seconds(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite time: {text}")
    return value


def parser(program):
    result = argparse.ArgumentParser(prog=program)
    result.add_argument("--dir", help="run folder with the data files (default: $SIGNOFF_DIR)")
    return result


def aliases(name):
    name = name.lower()
    result = {name}
    if name.startswith("i(") and name.endswith(")"):
        result.add(name[2:-1] + "#branch")
    if name.startswith("v(") and name.endswith(")"):
        result.add(name[2:-1])
    return result


def read(folder, filename, names, ordered=True, least=MIN_ROWS):
    path = os.path.join(folder, filename)
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise DataError(f"{filename} is not a text file")
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise DataError(f"{filename} is empty")

    header = [field.lower() for field in lines[0][1]]
    matches = len(header) == len(names) and all(
        field in aliases(name) for field, name in zip(header, names))
    if not matches:
        raise DataError(f"{filename}: header '{' '.join(lines[0][1])}', expected '{' '.join(names)}'")

    rows = lines[1:]
    if len(rows) < least:
        raise DataError(f"{filename}: {len(rows)} data rows, at least {least} needed")
    table = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise DataError(f"{filename}: line {number} has {len(fields)} columns, expected {len(names)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{filename}: line {number} holds a non-numeric entry")
        if not np.all(np.isfinite(table[index])):
            raise DataError(f"{filename}: line {number} holds a NaN or infinite entry")
        if ordered and index and table[index, 0] <= table[index - 1, 0]:
            raise DataError(f"{filename}: {names[0]} does not increase at line {number}")
    return Table(filename, names, table)


class Table:
    def __init__(self, filename, names, table):
        self.filename = filename
        self.scale = table[:, 0]
        self.columns = {name: table[:, index] for index, name in enumerate(names)}

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def first(self):
        return float(self.scale[0])

    @property
    def last(self):
        return float(self.scale[-1])

    def cover(self, start, stop):
        slack = RELATIVE_SLACK * max(abs(start), abs(stop))
        if start < self.first - slack or stop > self.last + slack:
            raise DataError(
                f"{self.filename}: data spans {self.first:.6g} to {self.last:.6g} s, "
                f"{start:.6g} to {stop:.6g} s needed (truncated waveform?)")
        return max(start, self.first), min(stop, self.last)

    def at(self, values, instant):
        instant = self.cover(instant, instant)[0]
        return float(np.interp(instant, self.scale, values))

    def span(self, values, start, stop):
        start, stop = self.cover(start, stop)
        inside = (self.scale > start) & (self.scale < stop)
        scale = np.concatenate(([start], self.scale[inside], [stop]))
        return scale, np.interp(scale, self.scale, values)

    def mean(self, values, start, stop):
        if stop <= start:
            raise DataError(f"{self.filename}: empty averaging window {start:.6g} to {stop:.6g} s")
        scale, values = self.span(values, start, stop)
        if scale[-1] <= scale[0]:
            raise DataError(f"{self.filename}: no data between {start:.6g} and {stop:.6g} s")
        area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(scale))
        return float(area / (scale[-1] - scale[0]))


def supply(table):
    return -table["i(vdd)"]


def warn(program, message):
    print(f"{program}: warning: {message}", file=sys.stderr)


def run(program, arguments, measure, argv):
    options = arguments.parse_args(argv)
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: error: no data folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(options, folder)
    except DataError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{program}: error: {name} is not a finite number", file=sys.stderr)
            return 1
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0
