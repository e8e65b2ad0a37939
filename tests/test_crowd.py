import math

import numpy as np
import pytest

from conftest import assert_failed
from synthetic import grid, write

CHANGE = 1e-6
END = 4e-6
NAMES = ["time", "v(vdd)", "v(xslice.vinp)", "v(xslice.tp16)"]


def level(supply, code):
    return supply / 2 + 0.1 + code * (supply / 2 - 0.3) / 255


def crowd_run(folder, supply=5.0, codes=(255, 16), tau=50e-9, delay=20e-9, bump=None, drift=0.0,
              end=END, hold=1e-6, tap_tau=20e-9, names=NAMES):
    # exponential approach after a delay; bump is (time, height in V), a late
    # disturbance that leaves the band and comes back. The tap is kicked by
    # 100 LSB towards the old code and decays with its own time constant
    scale = grid(end, breaks=[CHANGE, CHANGE + delay])
    before, after = (level(supply, code) for code in codes)
    elapsed = np.clip(scale - CHANGE - delay, 0, None)
    vinp = np.where(scale < CHANGE + delay, before, after + (before - after) * np.exp(-elapsed / tau))
    if bump is not None:
        instant, height = bump
        vinp = vinp + height * np.exp(-((scale - instant) / 30e-9) ** 2)
    vinp = vinp + drift * scale
    kick = 100 * np.sign(before - after) * (supply / 2 - 0.3) / 255
    tap = after + np.where(scale < CHANGE + delay, 0, kick * np.exp(-elapsed / tap_tau))
    write(folder / "crowd.dat", names, scale, np.full_like(scale, supply), vinp, tap)
    return ["--change", repr(CHANGE), "--before", str(codes[0]), "--after", str(codes[1]),
            "--hold", repr(hold)]


def expected_us(supply, codes, tau, delay=20e-9):
    lsb = (supply / 2 - 0.3) / 255
    step = abs(level(supply, codes[0]) - level(supply, codes[1]))
    return (delay + tau * math.log(step / (0.1 * lsb))) * 1e6


def expected_tap_us(tap_tau, delay=20e-9):
    return (delay + tap_tau * math.log(1000)) * 1e6


@pytest.mark.parametrize("tau", [30e-9, 60e-9])
@pytest.mark.parametrize("supply", [4.5, 5.5])
def test_exponential(tmp_path, bench, tau, supply):
    # the tap gets the other time constant, so neither figure can be read from the other
    tap_tau = 90e-9 - tau
    result = bench("crowd", tmp_path, *crowd_run(tmp_path, supply=supply, tau=tau, tap_tau=tap_tau))
    assert result.status == 0, result.err
    assert result.figures["crowd_us"] == pytest.approx(expected_us(supply, (255, 16), tau), rel=0.01)
    assert result.figures["crowd_tap_us"] == pytest.approx(expected_tap_us(tap_tau), rel=0.01)


def test_rising_step(tmp_path, bench):
    codes = (16, 255)
    names = NAMES[:3] + ["v(gp8)"]
    result = bench("crowd", tmp_path, *crowd_run(tmp_path, codes=codes, tau=40e-9, names=names))
    assert result.status == 0, result.err
    assert result.figures["crowd_us"] == pytest.approx(expected_us(5.0, codes, 40e-9), rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_excursion_counts(tmp_path, bench, sign):
    # settled by 0.4 us, then half an LSB off around 1.5 us after the change
    lsb = (5.0 / 2 - 0.3) / 255
    options = crowd_run(tmp_path, tau=40e-9, bump=(CHANGE + 1.5e-6, sign * 0.5 * lsb))
    result = bench("crowd", tmp_path, *options)
    assert result.status == 0, result.err
    # the gaussian falls to 0.1 LSB at 30 ns * sqrt(ln 5) past its peak
    late = 1.5 + 0.030 * math.sqrt(math.log(5))
    assert result.figures["crowd_us"] == pytest.approx(late, abs=0.002)


def test_tap_of_another_code(tmp_path, bench):
    names = NAMES[:3] + ["v(xslice.tp20)"]
    options = crowd_run(tmp_path, codes=(255, 20), names=names)
    result = bench("crowd", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["crowd_tap_us"] == pytest.approx(expected_tap_us(20e-9), rel=0.01)


def test_reference_tap(tmp_path, bench):
    names = NAMES[:3] + ["v(gp1)"]
    options = crowd_run(tmp_path, codes=(255, 32), names=names)
    result = bench("crowd", tmp_path, *options)
    assert result.status == 0, result.err


def test_unsettled_end_fails(tmp_path, bench):
    lsb = (5.0 / 2 - 0.3) / 255
    options = crowd_run(tmp_path, drift=0.2 * lsb / 1e-6)
    assert_failed(bench("crowd", tmp_path, *options), "still moves")


def test_wrong_final_code_fails(tmp_path, bench):
    options = crowd_run(tmp_path, codes=(255, 20))
    options[options.index("--after") + 1] = "16"
    assert_failed(bench("crowd", tmp_path, *options), "from code 16")


def test_tap_of_wrong_code_fails(tmp_path, bench):
    # data of code 20 under the header of tap 16
    options = crowd_run(tmp_path, codes=(255, 20))
    assert_failed(bench("crowd", tmp_path, *options), "header")


def test_wrong_start_code_fails(tmp_path, bench):
    options = crowd_run(tmp_path, codes=(200, 16))
    options[options.index("--before") + 1] = "255"
    assert_failed(bench("crowd", tmp_path, *options), "from code 255")


def test_truncated_run_fails(tmp_path, bench):
    options = crowd_run(tmp_path, end=CHANGE + 0.8e-6)
    assert_failed(bench("crowd", tmp_path, *options), "truncated")


def test_missing_file_fails(tmp_path, bench):
    options = crowd_run(tmp_path)
    (tmp_path / "crowd.dat").unlink()
    assert_failed(bench("crowd", tmp_path, *options), "cannot read")


@pytest.mark.parametrize("damage", ["header", "text", "short"])
def test_garbled_file_fails(tmp_path, bench, damage):
    options = crowd_run(tmp_path)
    path = tmp_path / "crowd.dat"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("v(xslice.vinp)", "v(vinp)")
    elif damage == "text":
        lines[100] = lines[100].replace("e", "x", 1)
    else:
        lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert_failed(bench("crowd", tmp_path, *options), "crowd.dat")
