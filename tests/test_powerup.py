import pytest

from synthetic import powerup_run
from conftest import assert_failed


@pytest.mark.parametrize("error", [-3e-3, 4.5e-3])
def test_error_magnitude(tmp_path, bench, error):
    options = powerup_run(tmp_path, error)
    result = bench("powerup", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["err_mv"] == pytest.approx(abs(error) * 1e3, rel=1e-6)


def test_window_is_half_microsecond(tmp_path, bench):
    # the output ramp of 0.25 V/us ends 0.25 us into the window
    powerup_run(tmp_path, 0.0)
    result = bench("powerup", tmp_path, "--at", "10.25e-6")
    assert result.status == 0, result.err
    assert result.figures["err_mv"] == pytest.approx(15.625, rel=1e-3)


def test_truncated_fails(tmp_path, bench):
    options = powerup_run(tmp_path, end=15e-6)
    result = bench("powerup", tmp_path, *options)
    assert_failed(result, "truncated")
