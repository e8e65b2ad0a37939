import pytest

from synthetic import function_run
from conftest import assert_failed


@pytest.mark.parametrize("worst", [0, 4, 11])
def test_worst_line(tmp_path, bench, worst):
    residuals = [1e-3 * (-1) ** index for index in range(12)]
    residuals[worst] = -6e-3
    residuals[(worst + 5) % 12] = 4e-3
    options = function_run(tmp_path, residuals)
    result = bench("function", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["err_mv"] == pytest.approx(6.0, rel=1e-4)
    assert result.figures["worst_line"] == worst + 1
    assert f"worst_line = {worst + 1}\n" in result.out


def test_truncated_fails(tmp_path, bench):
    options = function_run(tmp_path, [1e-3] * 10, lines=12)
    result = bench("function", tmp_path, *options)
    assert_failed(result, "truncated")
