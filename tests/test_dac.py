import numpy as np
import pytest

from conftest import assert_failed
from nipslew.dac import TAPS, tap_names, walked_codes

LSB = (5.0 / 2 - 0.3) / 255


def ideal(side, supply=5.0):
    sign = 1 if side == "p" else -1
    lsb = (supply / 2 - 0.3) / 255
    return supply / 2 + sign * (0.1 + lsb * np.arange(TAPS))


def bow(height):
    # tap error largest at mid-string, a fraction of an LSB on each step
    return height * LSB * np.sin(np.pi * np.arange(TAPS) / (TAPS - 1))


def bump(height, tap=100):
    error = np.zeros(TAPS)
    error[tap] = height * LSB
    return error


def dac_run(folder, errors=None, pin_errors=None, codes=None, supply=5.0, drift=None):
    # one row a code, as the dc sweep writes it, with the sweep index in front
    errors = errors or {}
    pin_errors = pin_errors or {}
    codes = walked_codes() if codes is None else codes
    lsb = (supply / 2 - 0.3) / 255
    taps = {side: ideal(side, supply) + errors.get(side, 0) for side in "pn"}
    names = ["index", "v(code_p)", "v(code_n)", "v(vdd)", "v(col_a)", "v(col_b)"] + tap_names("p") + tap_names("n")
    rows = []
    for index, code in enumerate(codes):
        moved = {side: taps[side].copy() for side in "pn"}
        if drift is not None and index == drift[0]:
            moved["p"][drift[1]] += drift[2] * lsb
        pins = [moved[side][code] + pin_errors.get((side, code), 0) * lsb for side in "pn"]
        rows.append([index, code, code, supply] + pins + list(moved["p"]) + list(moved["n"]))
    with open(folder / "dac.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .12e}" for value in row) + "\n")
    return []


def edit(folder, change):
    path = folder / "dac.dat"
    lines = change(path.read_text().splitlines())
    path.write_text("\n".join(lines) + "\n")


def test_ideal(tmp_path, bench):
    result = bench("dac", tmp_path, *dac_run(tmp_path))
    assert result.status == 0, result.err
    for name in ("inl_lsb", "dnl_lsb", "pin_err_lsb"):
        assert result.figures[name] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bowed", ["p", "n"])
def test_bow_and_bump(tmp_path, bench, bowed):
    # a bow gives INL alone, a lone tap gives INL and DNL alike
    bumped = "n" if bowed == "p" else "p"
    errors = {bowed: bow(0.4), bumped: bump(-0.2)}
    result = bench("dac", tmp_path, *dac_run(tmp_path, errors=errors))
    assert result.status == 0, result.err
    assert result.figures["inl_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert result.figures["dnl_lsb"] == pytest.approx(0.2, rel=0.02)


@pytest.mark.parametrize("worst", ["p", "n"])
def test_worst_string(tmp_path, bench, worst):
    other = "n" if worst == "p" else "p"
    errors = {worst: bump(0.3, tap=77), other: bump(-0.1, tap=150)}
    result = bench("dac", tmp_path, *dac_run(tmp_path, errors=errors))
    assert result.status == 0, result.err
    assert result.figures["inl_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert result.figures["dnl_lsb"] == pytest.approx(0.3, rel=1e-3)


def test_end_reference_offset_is_not_inl(tmp_path, bench):
    # a tilted string (both ends moved) has no INL against its own end points
    tilt = 0.5 * LSB * np.arange(TAPS) / (TAPS - 1)
    result = bench("dac", tmp_path, *dac_run(tmp_path, errors={"p": tilt, "n": -tilt}))
    assert result.status == 0, result.err
    assert result.figures["inl_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("worst", [("p", 16), ("n", 16), ("p", 254), ("n", 0)])
def test_worst_pin(tmp_path, bench, worst):
    side, code = worst
    other = ("n" if side == "p" else "p", 127)
    pin_errors = {worst: -0.3, other: 0.12}
    result = bench("dac", tmp_path, *dac_run(tmp_path, pin_errors=pin_errors))
    assert result.status == 0, result.err
    assert result.figures["pin_err_lsb"] == pytest.approx(0.3, rel=1e-4)
    assert result.figures["inl_lsb"] == pytest.approx(0, abs=1e-6)


def test_lsb_of_the_string(tmp_path, bench):
    # at 4.5 V an LSB is 7.6 mV, not 8.6 mV
    dac_run(tmp_path, supply=4.5, pin_errors={("p", 64): 0.2}, errors={"n": bump(0.15, tap=3)})
    result = bench("dac", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["pin_err_lsb"] == pytest.approx(0.2, rel=1e-3)
    # the bump was written in 5 V LSBs
    assert result.figures["dnl_lsb"] == pytest.approx(0.15 * LSB / ((4.5 / 2 - 0.3) / 255), rel=1e-3)


def test_missing_code_fails(tmp_path, bench):
    dac_run(tmp_path, codes=[code for code in walked_codes() if code != 32])
    assert_failed(bench("dac", tmp_path), "missing [32]")


def test_repeated_code_fails(tmp_path, bench):
    dac_run(tmp_path, codes=[code if code != 32 else 64 for code in walked_codes()])
    assert_failed(bench("dac", tmp_path), "missing [32]")


def test_extra_code_fails(tmp_path, bench):
    dac_run(tmp_path, codes=walked_codes() + [64])
    assert_failed(bench("dac", tmp_path), "each walked code once")


def test_missing_file_fails(tmp_path, bench):
    dac_run(tmp_path)
    (tmp_path / "dac.dat").unlink()
    assert_failed(bench("dac", tmp_path), "dac.dat")


def test_sides_with_other_codes_fail(tmp_path, bench):
    dac_run(tmp_path)

    def change(lines):
        fields = lines[5].split()
        fields[2] = f"{3.0: .12e}"
        lines[5] = " ".join(fields)
        return lines
    edit(tmp_path, change)
    assert_failed(bench("dac", tmp_path), "codes differ")


@pytest.mark.parametrize("row", [0, 9])
def test_moving_taps_fail(tmp_path, bench, row):
    # a tap that moves between codes means a leaky tree or a wrong deck
    dac_run(tmp_path, drift=(row, 100, 0.2 if row else -0.2))
    result = bench("dac", tmp_path)
    assert_failed(result, "move by 0.2 LSB")


def test_wrong_supply_fails(tmp_path, bench):
    # a 5 V string under a 5.5 V supply: the references were not the bench's
    dac_run(tmp_path)

    def change(lines):
        for number in range(1, len(lines)):
            fields = lines[number].split()
            fields[3] = f"{5.5: .12e}"
            lines[number] = " ".join(fields)
        return lines
    edit(tmp_path, change)
    assert_failed(bench("dac", tmp_path), "a step")


@pytest.mark.parametrize("damage", ["header", "text", "short", "empty", "header only"])
def test_garbled_file_fails(tmp_path, bench, damage):
    dac_run(tmp_path)

    def change(lines):
        if damage == "header":
            lines[0] = lines[0].replace("v(xslice.tp100)", "v(xslice.tp1000)")
        elif damage == "text":
            lines[3] = lines[3].replace("e", "x", 1)
        elif damage == "short":
            lines[3] = " ".join(lines[3].split()[:-1])
        elif damage == "empty":
            lines = []
        else:
            lines = lines[:1]
        return lines
    edit(tmp_path, change)
    assert_failed(bench("dac", tmp_path), "dac.dat")


def test_swapped_levels_show(tmp_path, bench):
    # levels 3 and 4 swapped on the positive side: code 8 gives tap 16 and so on
    def swapped(code):
        bit3, bit4 = code >> 3 & 1, code >> 4 & 1
        return code & ~0b11000 | bit3 << 4 | bit4 << 3
    pin_errors = {("p", code): float(ideal("p")[swapped(code)] - ideal("p")[code]) / LSB
                  for code in walked_codes()}
    result = bench("dac", tmp_path, *dac_run(tmp_path, pin_errors=pin_errors))
    assert result.status == 0, result.err
    assert result.figures["pin_err_lsb"] == pytest.approx(8, rel=1e-6)
