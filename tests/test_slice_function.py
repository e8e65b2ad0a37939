import numpy as np
import pytest

from conftest import assert_failed
from synthetic import grid, write

START = 4e-6
LINE = 7.4e-6
DELAY = 50e-9
SUPPLY = 5.0
REFERENCES = {"gp0": 2.6, "gp8": 4.8, "gn0": 2.4, "gn8": 0.2}
SIZE = 2.2 / 255
NAMES = ["time", "v(col_a)", "v(col_b)", "v(pol)", "v(vdd)", "v(gp0)", "v(gp8)", "v(gn0)", "v(gn8)",
         *[f"v(dp{bit})" for bit in range(8)], *[f"v(dn{bit})" for bit in range(8)]]


def function_run(folder, positive, negative, errors, lines=3, end=None, pol_level=SUPPLY):
    # line k (1-based) holds codes positive[k-1], negative[k-1]; pol high on odd lines;
    # errors[k-1] = (col_a, col_b) error in LSB at that line's end
    end = START + lines * LINE if end is None else end
    starts = [START + number * LINE for number in range(lines)]
    scale = grid(end, breaks=starts + [start + DELAY for start in starts])
    line = np.clip(np.floor((scale - START) / LINE).astype(int), -1, lines - 1)
    # the columns move 50 ns after the codes, when hiz ends
    moved = np.clip(np.floor((scale - START - DELAY) / LINE).astype(int), -1, lines - 1)
    columns = {name: np.zeros_like(scale) for name in NAMES[1:]}
    columns["v(vdd)"][:] = SUPPLY
    for name, level in REFERENCES.items():
        columns[f"v({name})"][:] = level
    for index, (number, shown) in enumerate(zip(line, moved)):
        if number < 0:
            continue
        pol = number % 2 == 0
        columns["v(pol)"][index] = pol_level if pol else 0
        for bit in range(8):
            columns[f"v(dp{bit})"][index] = SUPPLY * (positive[number] >> bit & 1)
            columns[f"v(dn{bit})"][index] = SUPPLY * (negative[number] >> bit & 1)
        if shown < 0:
            continue
        number = shown
        pol = number % 2 == 0
        high = 2.6 + positive[number] * SIZE
        low = 2.4 - negative[number] * SIZE
        error_a, error_b = errors[number]
        columns["v(col_a)"][index] = (low if pol else high) + error_a * SIZE
        columns["v(col_b)"][index] = (high if pol else low) + error_b * SIZE
    write(folder / "slice_function.dat", NAMES, scale, *[columns[name] for name in NAMES[1:]])


def options(lines=3):
    return ("--start", str(START), "--line", str(LINE), "--lines", str(lines))


def test_known_error(tmp_path, bench):
    function_run(tmp_path, [200, 17, 128], [3, 255, 90], [(0.1, -0.2), (0.05, 0.3), (-0.15, 0.0)])
    result = bench("slice_function", tmp_path, *options())
    assert result.status == 0, result.err
    assert result.figures["err_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert result.figures["worst_line"] == 2
    assert result.figures["worst_col_b"] == 1


@pytest.mark.parametrize("errors", [[(0.4, 0), (0, 0), (0, -0.2)], [(0.2, 0), (0, 0), (0, -0.4)]])
def test_worst_line_either_order(tmp_path, bench, errors):
    function_run(tmp_path, [10, 20, 30], [40, 50, 60], errors)
    result = bench("slice_function", tmp_path, *options())
    assert result.figures["err_lsb"] == pytest.approx(0.4, abs=1e-6)


def test_wrong_polarity_is_seen(tmp_path, bench):
    # col_a carrying the negative level on a pol-low line is a full-swing error
    function_run(tmp_path, [255, 255, 255], [255, 255, 255], [(0, 0)] * 3)
    result = bench("slice_function", tmp_path, *options())
    assert result.figures["err_lsb"] == pytest.approx(0, abs=1e-6)
    (tmp_path / "slice_function.dat").unlink()
    function_run(tmp_path, [255, 255, 255], [255, 255, 255], [(0, 0)] * 3, pol_level=0)
    result = bench("slice_function", tmp_path, *options())
    assert result.figures["err_lsb"] > 500


def test_undecided_pol_fails(tmp_path, bench):
    function_run(tmp_path, [1, 2, 3], [4, 5, 6], [(0, 0)] * 3, pol_level=2.5)
    assert_failed(bench("slice_function", tmp_path, *options()), "neither low nor high")


def test_truncated_run_fails(tmp_path, bench):
    function_run(tmp_path, [1, 2, 3], [4, 5, 6], [(0, 0)] * 3, end=START + 2.5 * LINE)
    assert_failed(bench("slice_function", tmp_path, *options()), "truncated")
