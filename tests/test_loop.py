import numpy as np
import pytest

from synthetic import (MODES, loop_dc_file, loop_expected, loop_file, loop_run, resonant_closed_poles,
                       resonant_file)
from conftest import assert_failed

# gain, first pole and second pole; the least gain, margin and crossover sit in different loops
LOOPS = [
    (3e3, 500.0, 4e6),
    (3e4, 50.0, 1.2e6),
    (1e4, 60.0, 2e6),
    (2e4, 80.0, 3e6),
    (5e3, 300.0, 2.5e6),
]


@pytest.mark.parametrize("loops", [LOOPS, LOOPS[::-1], LOOPS[1:] + LOOPS[:1]])
def test_two_pole_loops(tmp_path, bench, loops):
    loop_run(tmp_path, loops)
    expected = {mode: loop_expected(*loop, lowest=1.0) for mode, loop in zip(MODES, loops)}
    result = bench("loop", tmp_path)
    assert result.status == 0, result.err
    figures = result.figures

    for mode, (margin, gain, crossover) in expected.items():
        assert figures[f"pm_{mode}_deg"] == pytest.approx(margin, abs=0.05)
        assert figures[f"gain_{mode}_db"] == pytest.approx(gain, abs=1e-3)
        assert figures[f"ugf_{mode}_hz"] == pytest.approx(crossover, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(min(value[0] for value in expected.values()), abs=0.05)
    assert figures["gain_db"] == pytest.approx(min(value[1] for value in expected.values()), abs=1e-3)
    assert figures["ugf_hz"] == pytest.approx(min(value[2] for value in expected.values()), rel=2e-3)


def test_known_margin(tmp_path, bench):
    # second pole at the crossover of a one-pole loop gives close to 52 degrees
    loop_run(tmp_path, [(1e4, 100.0, 1e6)] * 5)
    result = bench("loop", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["pm_deg"] == pytest.approx(51.83, abs=0.05)
    assert result.figures["ugf_hz"] == pytest.approx(786e3, rel=2e-3)
    assert result.figures["gain_db"] == pytest.approx(80.0, abs=1e-3)


def test_no_crossing_fails(tmp_path, bench):
    loop_run(tmp_path)
    loop_file(tmp_path / "loop_mid.dat", 1e4, 100.0, 3e6, frequency=np.logspace(0, 5, 501))
    result = bench("loop", tmp_path)
    assert_failed(result, "still 20.0 dB at the highest frequency")


def test_gain_below_one_fails(tmp_path, bench):
    loop_run(tmp_path)
    loop_file(tmp_path / "loop_high.dat", 0.5, 100.0, 3e6)
    result = bench("loop", tmp_path)
    assert_failed(result, "below 40 dB at the lowest frequency")


def test_inverted_sign_fails(tmp_path, bench):
    loop_run(tmp_path, [(-1e4, 100.0, 3e6)] * 5, dc_gains=[1e4] * 5)
    result = bench("loop", tmp_path)
    assert result.status != 0
    assert result.out == ""


def test_slow_right_half_plane_pole(tmp_path, bench):
    # -A / (1 - s/p1) / (1 + s/p2) has the margin of its left-half-plane twin
    frequency = np.logspace(0, 9, 901)
    twin = 1e4 / ((1 + 1j * frequency / 30.0) * (1 + 1j * frequency / 1e6))
    flipped = -1e4 / ((1 - 1j * frequency / 30.0) * (1 + 1j * frequency / 1e6))
    loop_run(tmp_path)
    for name, gain in (("loop_low.dat", twin), ("loop_mid.dat", flipped), ("loop_high.dat", twin)):
        ratio = -gain
        np.savetxt(tmp_path / name, np.column_stack([frequency, ratio.real, ratio.imag]),
                   header="frequency re im", comments="")
    result = bench("loop", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["pm_mid_deg"] == pytest.approx(result.figures["pm_low_deg"], abs=0.05)
    assert result.figures["gain_mid_db"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("point", MODES)
@pytest.mark.parametrize("lower", ["ac", "dc"])
def test_gain_takes_lower_estimate(tmp_path, bench, point, lower):
    # 80 dB on one side, 74 dB on the other at one point
    low, high = 10 ** (74 / 20), 1e4
    loops = [(1e4, 100.0, 3e6)] * 5
    gains = [1e4] * 5
    index = MODES.index(point)
    if lower == "ac":
        loops[index] = (low, 100.0, 3e6)
    else:
        gains[index] = low
    loop_run(tmp_path, loops, dc_gains=gains)
    result = bench("loop", tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    assert figures["gain_db"] == pytest.approx(74.0, abs=0.01)
    assert figures[f"gain_{point}_db"] == pytest.approx(74.0, abs=0.01)
    assert figures[f"gain_{lower}_db"] == pytest.approx(74.0, abs=0.01)
    other = "dc" if lower == "ac" else "ac"
    assert figures[f"gain_{other}_{point}_db"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("points", [("top",), ("bottom", "mid")])
def test_negative_dc_gain_counted(tmp_path, bench, points):
    # the magnitude still counts for the gain, the sign is counted apart
    loop_run(tmp_path)
    for point in points:
        loop_dc_file(tmp_path / f"loop_dc_{point}.dat", -3e4, 2.5)
    result = bench("loop", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["negative_points"] == len(points)
    assert result.figures[f"gain_dc_{points[0]}_db"] == pytest.approx(89.54, abs=0.01)
    assert result.figures["gain_db"] == pytest.approx(80.0, abs=0.01)


def test_open_dc_loop_fails(tmp_path, bench):
    # a follower that does not follow: out stays put while inn is stepped
    loop_run(tmp_path)
    loop_dc_file(tmp_path / "loop_dc_low.dat", 0.5, 0.3)
    result = bench("loop", tmp_path)
    assert_failed(result, "loop is not closed")


def test_missing_dc_file_fails(tmp_path, bench):
    loop_run(tmp_path)
    (tmp_path / "loop_dc_bottom.dat").unlink()
    result = bench("loop", tmp_path)
    assert_failed(result, "loop_dc_bottom.dat")


@pytest.mark.parametrize("peak_q, margin", [(40, 21.07), (80, 4.93), (160, -2.69)])
def test_margin_at_every_crossing(tmp_path, bench, peak_q, margin):
    # the peak near 40 MHz crosses unity twice more; at Q = 160 the closed
    # loop has a right-half-plane pair, so its margin reads negative
    assert (max(resonant_closed_poles(peak_q).real) > 0) == (margin < 0)
    loop_run(tmp_path)
    resonant_file(tmp_path / "loop_high.dat", peak_q)
    result = bench("loop", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["pm_high_deg"] == pytest.approx(margin, abs=0.3)
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result.figures["ugf_high_hz"] == pytest.approx(1.0012e6, rel=2e-3)
