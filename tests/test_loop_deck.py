import pathlib
import shutil
import subprocess

import pytest

from synthetic import MODES

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ngspice" / "known_gain.spice"


def test_loop_bench_on_known_gain(tmp_path, bench):
    # the loop deck as committed, with the buffer swapped for a known amplifier
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the loop deck"
    deck = (ROOT / "benches" / "loop.sp").read_text()
    deck = deck.replace(".include ip/nipslew.spice", f".include {CASE}")
    deck = deck.replace(".include benches/panel_ladder.spice",
                        f".include {ROOT / 'benches' / 'panel_ladder.spice'}")
    lines = deck.splitlines()
    lines.insert(1, ".param vdd=5.0")
    (tmp_path / "loop.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run([ngspice, "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    result = bench("loop", tmp_path)
    assert result.status == 0, result.err
    for mode in MODES:
        assert result.figures[f"gain_dc_{mode}_db"] == pytest.approx(70.0, abs=0.01)
        assert result.figures[f"gain_ac_{mode}_db"] == pytest.approx(70.0, abs=0.01)
        assert result.figures[f"pm_{mode}_deg"] == pytest.approx(90.0, abs=1.0)
