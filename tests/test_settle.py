import math

import pytest

from synthetic import DELAY, HIGH, LOW, settle_run, settle_statics
from conftest import assert_failed

STEP = HIGH - LOW


def settling_us(tau):
    return (DELAY + tau * math.log(1000)) * 1e6


def exponential_slew(tau):
    return 0.6 * STEP / (tau * math.log(4)) * 1e-6


@pytest.mark.parametrize("order", ["fall", "rise"])
def test_exponential_edges(tmp_path, bench, order):
    # the first edge gets the faster time constant, whichever way it goes
    taus = (0.2e-6, 0.6e-6)
    options = settle_run(tmp_path, order=order, taus=taus)
    result = bench("settle", tmp_path, *options)
    assert result.status == 0, result.err
    rise, fall = (taus[1], taus[0]) if order == "fall" else taus
    figures = result.figures
    assert figures["rise_us"] == pytest.approx(settling_us(rise), rel=0.01)
    assert figures["fall_us"] == pytest.approx(settling_us(fall), rel=0.01)
    assert figures["slew_rise_vus"] == pytest.approx(exponential_slew(rise), rel=0.01)
    assert figures["slew_fall_vus"] == pytest.approx(exponential_slew(fall), rel=0.01)
    assert figures["end_err_mv"] < 1e-3
    assert figures["rest_change_pct"] == pytest.approx(0, abs=1e-6)
    assert result.err == ""


@pytest.mark.parametrize("order", ["fall", "rise"])
def test_linear_slew(tmp_path, bench, order):
    slopes = (2e6, 5e6) if order == "rise" else (5e6, 2e6)
    options = settle_run(tmp_path, order=order, slopes=slopes)
    result = bench("settle", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["slew_rise_vus"] == pytest.approx(2.0, rel=1e-3)
    assert result.figures["slew_fall_vus"] == pytest.approx(5.0, rel=1e-3)
    assert result.figures["rise_us"] == pytest.approx(STEP * 0.999 / 2.0, rel=1e-3)
    assert result.figures["fall_us"] == pytest.approx(STEP * 0.999 / 5.0, rel=1e-3)


@pytest.mark.parametrize("order", ["fall", "rise"])
@pytest.mark.parametrize("residuals", [(1.5e-3, -3.5e-3), (-3.5e-3, 1.5e-3)])
def test_end_error_takes_worst_line(tmp_path, bench, order, residuals):
    options = settle_run(tmp_path, order=order, residuals=residuals)
    result = bench("settle", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["end_err_mv"] == pytest.approx(3.5, rel=1e-4)


@pytest.mark.parametrize("order", ["fall", "rise"])
@pytest.mark.parametrize("residuals", [(1.5e-3, -3.5e-3), (-3.5e-3, 1.5e-3)])
def test_tail_takes_worst_edge(tmp_path, bench, order, residuals):
    # fast edges, so only the residual is left after 2.5 us
    options = settle_run(tmp_path, order=order, taus=(0.1e-6, 0.15e-6), residuals=residuals)
    result = bench("settle", tmp_path, *options)
    assert result.status == 0, result.err
    first, second = (100 * abs(value) / STEP for value in residuals)
    rise, fall = (second, first) if order == "fall" else (first, second)
    assert result.figures["tail_rise_pct"] == pytest.approx(rise, rel=1e-3)
    assert result.figures["tail_fall_pct"] == pytest.approx(fall, rel=1e-3)
    assert result.figures["tail_pct"] == pytest.approx(100 * 3.5e-3 / STEP, rel=1e-3)


def test_tail_window_starts_late(tmp_path, bench):
    # a slow edge still 1% off at 1 us and settled by 2.5 us
    tau = 1e-6 / math.log(100)
    options = settle_run(tmp_path, taus=(tau, tau), tail_after=1e-6 + DELAY)
    early = bench("settle", tmp_path, *options).figures["tail_pct"]
    options = settle_run(tmp_path, taus=(tau, tau))
    late = bench("settle", tmp_path, *options).figures["tail_pct"]
    assert early == pytest.approx(1.0, rel=0.01)
    assert late < 0.01


def test_tail_window_outside_line_fails(tmp_path, bench):
    options = settle_run(tmp_path, tail_after=12e-6)
    result = bench("settle", tmp_path, *options)
    assert_failed(result, "--tail-after")


@pytest.mark.parametrize("order", ["fall", "rise"])
@pytest.mark.parametrize("currents, change", [((10e-6, 10.5e-6), 5.0), ((20e-6, 15e-6), 25.0)])
def test_rest_change(tmp_path, bench, order, currents, change):
    options = settle_run(tmp_path, order=order, currents=currents)
    result = bench("settle", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["rest_change_pct"] == pytest.approx(change, rel=1e-6)


@pytest.mark.parametrize("order", ["fall", "rise"])
def test_unsettled_edge_reports_line(tmp_path, bench, order):
    taus = (0.3e-6, 3e-6) if order == "fall" else (3e-6, 0.3e-6)
    options = settle_run(tmp_path, order=order, taus=taus)
    result = bench("settle", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["rise_us"] == pytest.approx(10.0)

    # after an unsettled rise the fall starts closer to its final level
    remaining = STEP * math.exp(-(10e-6 - DELAY) / 3e-6) if order == "rise" else 0.0
    fall = DELAY + 0.3e-6 * math.log((STEP - remaining) / (1e-3 * STEP))
    assert result.figures["fall_us"] == pytest.approx(fall * 1e6, rel=0.002)
    assert "rise edge not settled" in result.err


def test_zero_rest_current_fails(tmp_path, bench):
    options = settle_run(tmp_path, currents=(0.0, 10e-6))
    result = bench("settle", tmp_path, *options)
    assert_failed(result, "rest current")


@pytest.mark.parametrize("levels, message", [
    ((4.8, 2.5, 0.2), "two fall edges"),
    ((0.2, 2.5, 4.8), "two rise edges"),
    ((4.8, 4.8, 0.2), "no input step"),
])
def test_edges_must_be_one_rise_one_fall(tmp_path, bench, levels, message):
    options = settle_run(tmp_path, levels=levels)
    result = bench("settle", tmp_path, *options)
    assert result.status != 0
    assert result.out == ""
    assert message in result.err


def test_truncated_run_fails(tmp_path, bench):
    options = settle_run(tmp_path, rest=4e-6)
    options[options.index("--rest") + 1] = repr(5e-6)
    result = bench("settle", tmp_path, *options)
    assert_failed(result, "truncated")


def test_run_starting_late_fails(tmp_path, bench):
    options = settle_run(tmp_path, first=0.5e-6)
    result = bench("settle", tmp_path, *options)
    assert result.status != 0
    assert result.out == ""


def own_level_run(folder, order, taus, residuals):
    # each edge ends its residual away from the input, and the operating points say so
    options = settle_run(folder, order=order, taus=taus, residuals=residuals)
    first, second = (HIGH, LOW) if order == "rise" else (LOW, HIGH)
    settle_statics(folder, [(first, first + residuals[0]), (second, second + residuals[1])])
    return options + ["--own-level"]


@pytest.mark.parametrize("order", ["fall", "rise"])
def test_own_level_leaves_out_the_static_offset(tmp_path, bench, order):
    # each edge stops 3.5 mV short of its input, which leaves 1.1 mV of the
    # 4.6 mV band against the input and the whole band against its own level
    taus = (0.2e-6, 0.6e-6)
    short = 3.5e-3
    residuals = (short, -short) if order == "fall" else (-short, short)
    options = own_level_run(tmp_path, order, taus, residuals)
    result = bench("settle", tmp_path, *options)
    assert result.status == 0, result.err
    rise, fall = (taus[1], taus[0]) if order == "fall" else taus
    band = 1e-3 * STEP
    against_input = lambda tau: (DELAY + tau * math.log(STEP / (band - short))) * 1e6
    assert result.figures["rise_own_us"] == pytest.approx(settling_us(rise), rel=0.005)
    assert result.figures["fall_own_us"] == pytest.approx(settling_us(fall), rel=0.005)
    assert result.figures["rise_us"] == pytest.approx(against_input(rise), rel=0.005)
    assert result.figures["fall_us"] == pytest.approx(against_input(fall), rel=0.005)


@pytest.mark.parametrize("order", ["fall", "rise"])
def test_own_level_reads_operating_points_by_level(tmp_path, bench, order):
    # the same points in the other files give the same figures
    options = own_level_run(tmp_path, order, (0.2e-6, 0.6e-6), (2e-3, -1e-3))
    before = bench("settle", tmp_path, *options).figures
    bottom, top = (tmp_path / name for name in ("settle_bottom.dat", "settle_top.dat"))
    text = bottom.read_text()
    bottom.write_text(top.read_text())
    top.write_text(text)
    after = bench("settle", tmp_path, *options).figures
    assert after == before


def test_own_level_on_a_slow_drift_fails_the_edge(tmp_path, bench):
    # an output that keeps the offset is settled at once against its own level
    options = own_level_run(tmp_path, "fall", (0.2e-6, 0.2e-6), (6e-3, 6e-3))
    result = bench("settle", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["rise_own_us"] < 2.0
    assert result.figures["rise_us"] == pytest.approx(10.0)


def test_without_own_level_needs_no_operating_points(tmp_path, bench):
    options = settle_run(tmp_path)
    result = bench("settle", tmp_path, *options)
    assert result.status == 0, result.err
    assert "rise_own_us" not in result.figures


def test_own_level_without_operating_points_fails(tmp_path, bench):
    options = settle_run(tmp_path) + ["--own-level"]
    result = bench("settle", tmp_path, *options)
    assert_failed(result, "settle_bottom.dat")


def test_operating_point_at_another_level_fails(tmp_path, bench):
    options = settle_run(tmp_path) + ["--own-level"]
    settle_statics(tmp_path, [(LOW, LOW), (2.5, 2.5)])
    result = bench("settle", tmp_path, *options)
    assert_failed(result, "no operating point at the input level")


def test_operating_point_file_with_two_rows_fails(tmp_path, bench):
    options = settle_run(tmp_path) + ["--own-level"]
    settle_statics(tmp_path, [(LOW, LOW), (HIGH, HIGH)])
    path = tmp_path / "settle_top.dat"
    path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    result = bench("settle", tmp_path, *options)
    assert_failed(result, "expected one operating point")
