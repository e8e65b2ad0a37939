import pytest

from synthetic import offset_run
from conftest import assert_failed


def test_signed_offsets(tmp_path, bench):
    offset_run(tmp_path)
    result = bench("offset", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["low_mv"] == pytest.approx(1.5, abs=1e-6)
    assert result.figures["mid_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert result.figures["high_mv"] == pytest.approx(0.7, abs=1e-6)
    assert result.figures["iq_ua"] == pytest.approx(12.0, rel=1e-6)


def test_time_weighted_mean(tmp_path, bench):
    # the offset drifts 1 mV/us, so its mean over the last 0.5 us lies 0.25 mV below the end value
    offset_run(tmp_path, slope=1e3)
    result = bench("offset", tmp_path, "--max-drift", "1e-3")
    assert result.status == 0, result.err
    assert result.figures["low_mv"] == pytest.approx(1.25, abs=1e-4)
    assert result.figures["mid_mv"] == pytest.approx(-2.25, abs=1e-4)


def test_window_option(tmp_path, bench):
    offset_run(tmp_path, slope=1e3)
    result = bench("offset", tmp_path, "--window", "1e-6", "--max-drift", "1")
    assert result.status == 0, result.err
    assert result.figures["high_mv"] == pytest.approx(0.2, abs=1e-4)


def test_file_shorter_than_window_fails(tmp_path, bench):
    offset_run(tmp_path)
    offset_run(tmp_path, end=0.4e-6, offsets={"high": 0.7e-3})
    result = bench("offset", tmp_path)
    assert_failed(result, "offset_high.dat")


def test_truncated_before_end_fails(tmp_path, bench):
    offset_run(tmp_path)
    result = bench("offset", tmp_path, "--end", "4e-6")
    assert_failed(result, "truncated")


def test_unsettled_run_fails(tmp_path, bench):
    # 0.4 mV/us moves the offset 0.2 mV between the last two windows
    offset_run(tmp_path)
    offset_run(tmp_path, slope=0.4e3, offsets={"mid": -2.0e-3})
    result = bench("offset", tmp_path)
    assert_failed(result, "not settled")


def test_slow_drift_passes(tmp_path, bench):
    offset_run(tmp_path, slope=0.1e3)
    result = bench("offset", tmp_path)
    assert result.status == 0, result.err
