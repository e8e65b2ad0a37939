import numpy as np
import pytest

from conftest import assert_failed
from synthetic import grid, write

START = 4e-6
LINE = 7.4e-6
DELAY = 50e-9
SUPPLY = 5.0
OPTIONS = ("--start", "4e-6", "--line", "7.4e-6")


def balance_run(folder, levels_a, levels_b, end=START + 2 * LINE):
    # each column steps to its level 50 ns after the line starts, when hiz ends
    moves = [START + DELAY, START + LINE + DELAY]
    scale = grid(end, breaks=moves)

    def column(levels):
        return np.where(scale < moves[0], levels[1], np.where(scale < moves[1], levels[0], levels[1]))
    write(folder / "balance.dat", ["time", "v(col_a)", "v(col_b)", "v(vdd)"],
          scale, column(levels_a), column(levels_b), np.full_like(scale, SUPPLY))


def test_known_balance(tmp_path, bench):
    balance_run(tmp_path, (1.30, 3.7008), (3.6996, 1.3))
    result = bench("balance", tmp_path, *OPTIONS)
    assert result.status == 0, result.err
    assert result.figures["col_a_mv"] == pytest.approx(0.4, abs=1e-6)
    assert result.figures["col_b_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert result.figures["balance_mv"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("errors", [(0.6e-3, -1.4e-3), (-1.4e-3, 0.6e-3)])
def test_worst_column_either_order(tmp_path, bench, errors):
    # each column's mean is off by its error; the worst magnitude is taken
    balance_run(tmp_path, (1.3, 3.7 + 2 * errors[0]), (3.7 + 2 * errors[1], 1.3))
    result = bench("balance", tmp_path, *OPTIONS)
    assert result.figures["balance_mv"] == pytest.approx(1.4, abs=1e-6)


def test_one_sided_column_fails(tmp_path, bench):
    balance_run(tmp_path, (3.0, 3.7), (3.7, 1.3))
    assert_failed(bench("balance", tmp_path, *OPTIONS), "col_a stays on one side")


def test_truncated_run_fails(tmp_path, bench):
    balance_run(tmp_path, (1.3, 3.7), (3.7, 1.3), end=START + 1.5 * LINE)
    assert_failed(bench("balance", tmp_path, *OPTIONS), "truncated")


def test_missing_file_fails(tmp_path, bench):
    assert_failed(bench("balance", tmp_path, *OPTIONS), "balance.dat")
