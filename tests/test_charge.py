import numpy as np
import pytest

from synthetic import grid, write
from conftest import assert_failed

START = 2e-6
LINE = 7.4e-6
SUPPLY = 5.0
REST = 30e-6
OPTIONS = ["--start", repr(START), "--line", repr(LINE), "--plain-lines", "3", "--share-lines", "3"]


def charge_run(folder, charges=(2e-9, 1.5e-9, 1.5e-9, 1.3e-9, 1e-9, 1e-9), rest=REST, shared=(0, 0, 0, 1, 1, 1),
               sign=-1.0, end=None):
    # rest current throughout, and each line's charge above it as a 1 us
    # pulse early in the line
    starts = [START + number * LINE for number in range(len(charges))]
    stop = starts[-1] + LINE if end is None else end
    breaks = starts + [start + 1e-6 for start in starts]
    scale = grid(stop, points=30000, breaks=breaks)
    drawn = np.full_like(scale, rest)
    share = np.zeros_like(scale)
    for start, charge, high in zip(starts, charges, shared):
        pulse = (scale > start) & (scale < start + 1e-6)
        drawn[pulse] += charge / 1e-6
        if high:
            share[(scale > start + 50e-9) & (scale < start + 0.5e-6)] = SUPPLY
    write(folder / "slice_charge.dat", ["time", "i(vdd)", "v(share)", "v(vdd)"],
          scale, sign * drawn, share, np.full_like(scale, SUPPLY))
    return OPTIONS


def test_known_ratio(tmp_path, bench):
    charge_run(tmp_path)
    result = bench("charge", tmp_path, *OPTIONS)
    assert result.status == 0, result.err
    # the first line of each mode is left out
    assert result.figures["charge_ratio_pct"] == pytest.approx(100 * 1.0 / 1.5, rel=2e-3)
    assert result.figures["charge_plain_nc"] == pytest.approx(1.5, rel=2e-3)
    assert result.figures["charge_share_nc"] == pytest.approx(1.0, rel=2e-3)
    assert result.figures["rest_ua"] == pytest.approx(30.0, rel=1e-6)


@pytest.mark.parametrize("charges", [(2e-9, 1.2e-9, 1.8e-9, 1.3e-9, 0.8e-9, 1.2e-9),
                                     (2e-9, 1.8e-9, 1.2e-9, 1.3e-9, 1.2e-9, 0.8e-9)])
def test_lines_are_averaged(tmp_path, bench, charges):
    charge_run(tmp_path, charges=charges)
    result = bench("charge", tmp_path, *OPTIONS)
    assert result.status == 0, result.err
    assert result.figures["charge_ratio_pct"] == pytest.approx(100 * 1.0 / 1.5, rel=2e-3)


def test_every_line_without_skip(tmp_path, bench):
    charge_run(tmp_path)
    result = bench("charge", tmp_path, *OPTIONS, "--skip", "0")
    assert result.status == 0, result.err
    assert result.figures["charge_plain_nc"] == pytest.approx(5.0 / 3, rel=2e-3)
    assert result.figures["charge_share_nc"] == pytest.approx(3.3 / 3, rel=2e-3)


@pytest.mark.parametrize("rest", [10e-6, 100e-6])
def test_rest_charge_is_removed(tmp_path, bench, rest):
    # 100 uA over a line is 0.74 nC, enough to move the ratio far off if kept
    charge_run(tmp_path, rest=rest)
    result = bench("charge", tmp_path, *OPTIONS)
    assert result.status == 0, result.err
    assert result.figures["charge_ratio_pct"] == pytest.approx(100 * 1.0 / 1.5, rel=2e-3)
    assert result.figures["rest_ua"] == pytest.approx(rest * 1e6, rel=1e-6)


def test_reversed_sign_fails(tmp_path, bench):
    charge_run(tmp_path, sign=1.0)
    result = bench("charge", tmp_path, *OPTIONS)
    assert_failed(result, "rest current")


@pytest.mark.parametrize("shared, message", [
    ((1, 1, 1, 0, 0, 0), "share is high in the plain-mode line"),
    ((0, 0, 0, 1, 0, 1), "share never high in the share-mode line"),
])
def test_share_in_wrong_lines_fails(tmp_path, bench, shared, message):
    charge_run(tmp_path, shared=shared)
    result = bench("charge", tmp_path, *OPTIONS)
    assert_failed(result, message)


def test_no_plain_charge_fails(tmp_path, bench):
    charge_run(tmp_path, charges=(0.0, 0.0, 0.0, 1e-9, 1e-9, 1e-9))
    result = bench("charge", tmp_path, *OPTIONS)
    assert_failed(result, "no ratio")


def test_truncated_run_fails(tmp_path, bench):
    charge_run(tmp_path, end=START + 5.5 * LINE)
    result = bench("charge", tmp_path, *OPTIONS)
    assert_failed(result, "truncated")


def test_missing_file_fails(tmp_path, bench):
    result = bench("charge", tmp_path, *OPTIONS)
    assert_failed(result, "cannot read")


def test_garbled_file_fails(tmp_path, bench):
    charge_run(tmp_path)
    path = tmp_path / "slice_charge.dat"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:20]
    path.write_text("\n".join(lines) + "\n")
    result = bench("charge", tmp_path, *OPTIONS)
    assert_failed(result, "columns")
