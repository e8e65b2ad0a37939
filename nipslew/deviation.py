import sys

from nipslew.levels import ideal
from nipslew.waveform import DataError, columns, parser, run

PROGRAM = "nipslew.deviation"
CODES = (0, 128, 255)
NAMES = ["v(col_a)", "v(col_b)", "v(gp0)", "v(gp8)", "v(gn0)", "v(gn8)"]


def measure(options, folder):
    figures = []
    for code in CODES:
        filename = f"deviation_{code}.dat"
        table = columns(folder, filename, NAMES)
        if len(table[NAMES[0]]) != 1:
            raise DataError(f"{filename}: {len(table[NAMES[0]])} rows, one operating point expected")
        values = {name: float(vector[0]) for name, vector in table.items()}

        # pol low: the positive path drives col_a, the negative path col_b
        positive = values["v(col_a)"] - ideal(code, values["v(gp0)"], values["v(gp8)"])
        negative = values["v(col_b)"] - ideal(code, values["v(gn0)"], values["v(gn8)"])
        figures.append((f"positive_{code}_mv", positive * 1e3))
        figures.append((f"negative_{code}_mv", negative * 1e3))
    return figures


def main(argv=None):
    return run(PROGRAM, parser(PROGRAM), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
