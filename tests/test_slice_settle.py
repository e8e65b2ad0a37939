import math

import numpy as np
import pytest

from synthetic import DELAY, EDGE, grid, write
from conftest import assert_failed

START = 2e-6
LINE = 7.4e-6
SUPPLY = 5.0
NAMES = ["time", "v(col_a)", "v(col_b)", "v(xslice.vinp)", "v(xslice.vinn)", "v(pol)", "v(vdd)"]
# code 255 for two lines, then 128, on both sides
POSITIVE = (4.8, 4.8, 3.7, 3.7)
NEGATIVE = (0.2, 0.2, 1.3, 1.3)
POLS = (1, 0, 1, 0)
FAST = ((0.1e-6, 0.1e-6),) * 4


def settle_run(folder, taus=FAST, residuals=((0.0, 0.0),) * 4, pols=POLS, pol_level=None, end=None):
    # each column approaches its target exponentially after a fixed delay;
    # pol high gives col_a the negative path
    starts = [START + number * LINE for number in range(4)]
    stop = starts[-1] + LINE if end is None else end
    scale = grid(stop, points=40000, breaks=starts + [start + EDGE for start in starts])

    def target(number, column):
        straight = column == 0 if not pols[number] else column == 1
        return POSITIVE[number] if straight else NEGATIVE[number]

    # new codes from each line start, with the deck's edge
    corners = np.ravel([(start, start + EDGE) for start in starts])
    positive = np.interp(scale, corners, np.ravel(list(zip((POSITIVE[0],) + POSITIVE[:-1], POSITIVE))))
    negative = np.interp(scale, corners, np.ravel(list(zip((NEGATIVE[0],) + NEGATIVE[:-1], NEGATIVE))))
    pol = np.full_like(scale, SUPPLY * (1 - pols[0]))
    columns = [np.full_like(scale, POSITIVE[0] if pols[0] else NEGATIVE[0]),
               np.full_like(scale, NEGATIVE[0] if pols[0] else POSITIVE[0])]
    for number, start in enumerate(starts):
        after = scale >= start
        pol[scale >= start + 50e-9] = SUPPLY * pols[number]
        for column in (0, 1):
            level = float(np.interp(start, scale, columns[column]))
            final = target(number, column) + residuals[number][column]
            shape = np.exp(-np.clip(scale[after] - start - DELAY, 0, None) / taus[number][column])
            columns[column][after] = final + (level - final) * shape
    if pol_level is not None:
        pol[scale >= starts[pol_level[0]] + 1e-6] = pol_level[1]
    write(folder / "slice_settle.dat", NAMES, scale, columns[0], columns[1], positive, negative, pol,
          np.full_like(scale, SUPPLY))
    return ["--start", repr(START), "--line", repr(LINE), "--lines", "4"]


def settling_us(tau):
    return (DELAY + tau * math.log(1000)) * 1e6


@pytest.mark.parametrize("slow", [(0, 0), (1, 1), (2, 0), (3, 1)])
def test_worst_column_and_line(tmp_path, bench, slow):
    # one slow column in one line, a middling one elsewhere
    taus = [[0.1e-6, 0.2e-6] for _ in range(4)]
    taus[slow[0]][slow[1]] = 0.6e-6
    other = (slow[0] + 2) % 4
    taus[other][1 - slow[1]] = 0.3e-6
    options = settle_run(tmp_path, taus=taus)
    result = bench("slice_settle", tmp_path, *options)
    assert result.status == 0, result.err
    figures = result.figures
    assert figures["settle_us"] == pytest.approx(settling_us(0.6e-6), rel=0.01)
    for number in range(4):
        expected = settling_us(max(taus[number]))
        assert figures[f"settle_line{number + 1}_us"] == pytest.approx(expected, rel=0.01)
    assert figures["end_err_mv"] < 0.05
    assert result.err == ""


def test_pol_picks_the_path(tmp_path, bench):
    # with pol read the wrong way round every column would miss its target
    settle_run(tmp_path, pols=(0, 1, 0, 1))
    result = bench("slice_settle", tmp_path, "--start", repr(START), "--line", repr(LINE), "--lines", "4")
    assert result.status == 0, result.err
    assert result.figures["settle_us"] == pytest.approx(settling_us(0.1e-6), rel=0.01)


@pytest.mark.parametrize("column", [0, 1])
def test_unsettled_column_gives_the_line(tmp_path, bench, column):
    taus = [[0.1e-6, 0.1e-6] for _ in range(4)]
    taus[2][column] = 3e-6
    options = settle_run(tmp_path, taus=taus)
    result = bench("slice_settle", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["settle_us"] == pytest.approx(LINE * 1e6)
    assert result.figures["settle_line3_us"] == pytest.approx(LINE * 1e6)
    assert f"col_{'ab'[column]} not settled in line 3" in result.err

    # the residue at the end of line 3 is the end error of that line
    step = abs(POSITIVE[2] - NEGATIVE[1]) if column == 1 else abs(NEGATIVE[2] - POSITIVE[1])
    residue = step * math.exp(-(LINE - DELAY) / 3e-6)
    assert result.figures["end_err_line3_mv"] == pytest.approx(residue * 1e3, rel=0.01)


@pytest.mark.parametrize("residuals", [
    ((1.5e-3, 0.0), (0.0, -3.5e-3), (0.5e-3, 0.0), (0.0, 0.0)),
    ((0.0, 0.0), (-0.5e-3, 0.0), (0.0, 1.5e-3), (3.5e-3, 0.0)),
])
def test_end_error_takes_worst(tmp_path, bench, residuals):
    options = settle_run(tmp_path, residuals=residuals)
    result = bench("slice_settle", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["end_err_mv"] == pytest.approx(3.5, rel=1e-3)
    for number, pair in enumerate(residuals, start=1):
        expected = max(abs(value) for value in pair) * 1e3
        assert result.figures[f"end_err_line{number}_mv"] == pytest.approx(expected, rel=1e-3, abs=1e-6)


def test_pol_between_levels_fails(tmp_path, bench):
    options = settle_run(tmp_path, pol_level=(1, 2.5))
    result = bench("slice_settle", tmp_path, *options)
    assert_failed(result, "neither low nor high")


def test_no_step_fails(tmp_path, bench):
    # pol held for a line leaves both columns where they were
    options = settle_run(tmp_path, pols=(1, 1, 0, 1))
    result = bench("slice_settle", tmp_path, *options)
    assert_failed(result, "no step")


def test_truncated_run_fails(tmp_path, bench):
    options = settle_run(tmp_path, end=START + 3.5 * LINE)
    result = bench("slice_settle", tmp_path, *options)
    assert_failed(result, "truncated")


def test_missing_file_fails(tmp_path, bench):
    result = bench("slice_settle", tmp_path, "--start", repr(START), "--line", repr(LINE), "--lines", "4")
    assert_failed(result, "cannot read")


def test_garbled_file_fails(tmp_path, bench):
    options = settle_run(tmp_path)
    path = tmp_path / "slice_settle.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = bench("slice_settle", tmp_path, *options)
    assert_failed(result, "non-numeric")


def test_wrong_header_fails(tmp_path, bench):
    options = settle_run(tmp_path)
    path = tmp_path / "slice_settle.dat"
    text = path.read_text().replace("v(col_b)", "v(col_c)", 1)
    path.write_text(text)
    result = bench("slice_settle", tmp_path, *options)
    assert_failed(result, "header")
