import sys

from nipslew.levels import BITS, decode, ideal, lsb
from nipslew.waveform import line_parser, read_lines, run

PROGRAM = "nipslew.slice_function"
# codes and pol are read just before the line ends, clear of the next line's edges
LOGIC_LEAD = 50e-9
BIT_NAMES = [f"v({side}{bit})" for side in ("dp", "dn") for bit in range(BITS)]
NAMES = ["time", "v(col_a)", "v(col_b)", "v(pol)", "v(vdd)",
         "v(gp0)", "v(gp8)", "v(gn0)", "v(gn8)", *BIT_NAMES]


def measure(options, folder):
    start, line, lines = options.start, options.line, options.lines
    table = read_lines(folder, "slice_function.dat", NAMES, start, line, lines)

    errors = []
    for number in range(1, lines + 1):
        instant = start + number * line
        value = {name: table.at(table[name], instant - LOGIC_LEAD) for name in NAMES[3:]}
        for name in ("v(col_a)", "v(col_b)"):
            value[name] = table.at(table[name], instant)
        supply = value["v(vdd)"]
        positive = decode([value[f"v(dp{bit})"] for bit in range(BITS)], supply)
        negative = decode([value[f"v(dn{bit})"] for bit in range(BITS)], supply)
        levels = {"positive": ideal(positive, value["v(gp0)"], value["v(gp8)"]),
                  "negative": ideal(negative, value["v(gn0)"], value["v(gn8)"])}
        sizes = {"positive": lsb(value["v(gp0)"], value["v(gp8)"]),
                 "negative": lsb(value["v(gn0)"], value["v(gn8)"])}

        # pol low: the positive path drives col_a, the negative path col_b
        polarity = decode([value["v(pol)"]], supply)
        driven = {"col_a": "negative" if polarity else "positive",
                  "col_b": "positive" if polarity else "negative"}
        for column, side in driven.items():
            errors.append((abs(value[f"v({column})"] - levels[side]) / sizes[side], number, column))

    worst, number, column = max(errors)
    return [("err_lsb", worst), ("worst_line", number), ("worst_col_b", int(column == "col_b"))]


def main(argv=None):
    return run(PROGRAM, line_parser(PROGRAM), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
