import pathlib

import pytest

from nipslew.waveform import columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ngspice" / "offset_follower.spice"
OPTIONS = ["--first-edge", "6e-6", "--line", "7.4e-6", "--rest", "6e-6", "--tail-after", "2.5e-6", "--own-level"]


def test_settle_bench_on_a_follower_with_offset(tmp_path, bench, stand_in):
    stand_in("settle", CASE, tmp_path)

    # each operating point is the follower's output at its own input level
    for name, level in (("settle_bottom.dat", 0.2), ("settle_top.dat", 4.8)):
        point = columns(str(tmp_path), name, ["v(dac)", "v(out)"])
        assert point["v(dac)"][0] == pytest.approx(level, abs=1e-9)
        assert point["v(out)"][0] - point["v(dac)"][0] == pytest.approx(3e-3, abs=1e-6)

    # a linear follower settles both edges alike against its own level; 3 mV
    # above the input, the falling edge comes down to the band against the
    # input late and the rising edge comes up to it early
    result = bench("settle", tmp_path, *OPTIONS)
    assert result.status == 0, result.err
    figures = result.figures
    assert figures["rise_own_us"] == pytest.approx(figures["fall_own_us"], rel=0.01)
    assert figures["fall_us"] > 1.1 * figures["fall_own_us"]
    assert figures["rise_us"] < figures["rise_own_us"] / 1.1
