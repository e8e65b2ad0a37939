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


def line_parser(program, counted=True):
    # the slice benches' line timing: first line start, line time, line count
    result = parser(program)
    result.add_argument("--start", type=seconds, required=True, help="start of the first line (s)")
    result.add_argument("--line", type=seconds, required=True, help="line time (s)")
    if counted:
        result.add_argument("--lines", type=int, required=True, help="number of lines")
    return result


def read_lines(folder, filename, names, start, line, lines):
    # a slice bench's waveform, checked to hold every line from the first
    if line <= 0 or lines < 1:
        raise DataError("--line must be positive and --lines at least 1")
    table = read(folder, filename, names)
    table.cover(start, start + lines * line)
    return table


def aliases(name):
    name = name.lower()
    result = {name}
    if name.startswith("i(") and name.endswith(")"):
        result.add(name[2:-1] + "#branch")
    if name.startswith("v(") and name.endswith(")"):
        result.add(name[2:-1])
    return result


def rows(folder, filename, least=MIN_ROWS):
    # the header's fields and the data rows of an ngspice wrdata file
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
    header = lines[0][1]
    data = lines[1:]
    if len(data) < least:
        raise DataError(f"{filename}: {len(data)} data rows, at least {least} needed")

    table = np.empty((len(data), len(header)))
    for index, (number, fields) in enumerate(data):
        if len(fields) != len(header):
            raise DataError(f"{filename}: line {number} has {len(fields)} columns, expected {len(header)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{filename}: line {number} holds a non-numeric entry")
        if not np.all(np.isfinite(table[index])):
            raise DataError(f"{filename}: line {number} holds a NaN or infinite entry")
    return header, [number for number, fields in data], table


def read(folder, filename, names, ordered=True, least=MIN_ROWS):
    header, numbers, table = rows(folder, filename, least)
    fields = [field.lower() for field in header]
    matches = len(fields) == len(names) and all(
        field in aliases(name) for field, name in zip(fields, names))
    if not matches:
        raise DataError(f"{filename}: header '{' '.join(header)}', expected '{' '.join(names)}'")
    if ordered:
        for index in range(1, len(table)):
            if table[index, 0] <= table[index - 1, 0]:
                raise DataError(f"{filename}: {names[0]} does not increase at line {numbers[index]}")
    return Table(filename, names, table)


def columns(folder, filename, names, least=1):
    # named columns of a wrdata file that may hold more than these
    header, numbers, table = rows(folder, filename, least)
    fields = [field.lower() for field in header]
    result = {}
    for name in names:
        if name.lower() not in fields:
            raise DataError(f"{filename}: no column {name} in '{' '.join(header)}'")
        result[name] = table[:, fields.index(name.lower())]
    return result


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


def band_exit(scale, error, band):
    # time of the last exit from |error| <= band: None while still outside
    # at the end, the first instant if never outside
    outside = np.abs(error) > band
    if outside[-1]:
        return None
    if not outside.any():
        return float(scale[0])
    index = int(np.flatnonzero(outside)[-1])
    limit = np.copysign(band, error[index])
    fraction = (limit - error[index]) / (error[index + 1] - error[index])
    return float(scale[index] + fraction * (scale[index + 1] - scale[index]))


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
