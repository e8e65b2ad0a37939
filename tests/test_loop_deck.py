import pathlib

import pytest

from synthetic import MODES

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ngspice" / "known_gain.spice"


def test_loop_bench_on_known_gain(tmp_path, bench, stand_in):
    stand_in("loop", CASE, tmp_path)

    result = bench("loop", tmp_path)
    assert result.status == 0, result.err
    for mode in MODES:
        assert result.figures[f"gain_dc_{mode}_db"] == pytest.approx(70.0, abs=0.01)
        assert result.figures[f"gain_ac_{mode}_db"] == pytest.approx(70.0, abs=0.01)
        assert result.figures[f"pm_{mode}_deg"] == pytest.approx(90.0, abs=1.0)
