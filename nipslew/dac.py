import sys

import numpy as np

from nipslew.waveform import DataError, columns, parser, run

PROGRAM = "nipslew.dac"
TAPS = 256
BITS = 8
REFERENCES = [32 * k for k in range(8)] + [255]
# the string's taps may move between the operating points by this much
# (decoder leakage), and its LSB differ from the references' by this
# fraction, before the data are refused
TAP_AGREEMENT_LSB = 0.05
LSB_RANGE = 0.1


def walked_codes():
    ones = [1 << bit for bit in range(BITS)]
    return [0, TAPS - 1] + ones + [TAPS - 1 - code for code in ones]


def tap_names(side):
    names = [f"v(xslice.t{side}{code})" for code in range(TAPS)]
    for index, code in enumerate(REFERENCES):
        names[code] = f"v(g{side}{index})"
    return names


def string(taps, label, supply):
    # endpoint lsb, tap and step errors against the line between codes 0 and 255
    lsb = (taps[-1] - taps[0]) / (TAPS - 1)
    ideal = (supply / 2 - 0.3) / (TAPS - 1)
    if abs(abs(lsb) / ideal - 1) > LSB_RANGE:
        raise DataError(f"{label} string: {abs(lsb) * 1e3:.4g} mV a step, "
                        f"the references give {ideal * 1e3:.4g} mV")
    line = taps[0] + lsb * np.arange(TAPS)
    inl = np.max(np.abs(taps - line)) / abs(lsb)
    dnl = np.max(np.abs(np.diff(taps) / lsb - 1))
    return abs(lsb), inl, dnl


def measure(options, folder):
    filename = "dac.dat"
    sides = {"p": ("positive", "v(col_a)"), "n": ("negative", "v(col_b)")}
    names = ["v(code_p)", "v(code_n)", "v(vdd)", "v(col_a)", "v(col_b)"] + tap_names("p") + tap_names("n")
    data = columns(folder, filename, names)

    # exactly the walked codes, each once, the same on both sides
    codes = [int(round(value)) for value in data["v(code_p)"]]
    if list(data["v(code_n)"]) != list(data["v(code_p)"]):
        raise DataError(f"{filename}: the two sides' codes differ")
    if sorted(codes) != sorted(walked_codes()):
        missing = sorted(set(walked_codes()) - set(codes))
        raise DataError(f"{filename}: codes {codes}, missing {missing}" if missing else
                        f"{filename}: codes {codes}, expected each walked code once")

    supply = float(data["v(vdd)"][0])
    figures = {"inl": 0.0, "dnl": 0.0, "pin": 0.0}
    for side, (label, pin) in sides.items():
        taps = np.column_stack([data[name] for name in tap_names(side)])
        lsb, inl, dnl = string(taps[0], label, supply)
        drift = np.max(np.abs(taps - taps[0])) / lsb
        if drift > TAP_AGREEMENT_LSB:
            raise DataError(f"{filename}: {label} taps move by {drift:.3g} LSB between the codes")
        figures["inl"] = max(figures["inl"], inl)
        figures["dnl"] = max(figures["dnl"], dnl)

        # pin against the tap its code selects, at the same operating point
        for row, code in enumerate(codes):
            error = abs(data[pin][row] - taps[row, code]) / lsb
            figures["pin"] = max(figures["pin"], float(error))

    return [
        ("inl_lsb", float(figures["inl"])),
        ("dnl_lsb", float(figures["dnl"])),
        ("pin_err_lsb", figures["pin"]),
    ]


def main(argv=None):
    return run(PROGRAM, parser(PROGRAM), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
