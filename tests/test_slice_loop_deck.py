import math
import pathlib
import shutil
import subprocess

import pytest

from synthetic import loop_expected

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ngspice" / "pair_known_loop.spice"

# the stand-in's second pole, 20 kOhm against 5 pF
SECOND_POLE = 1 / (2 * math.pi * 20e3 * 5e-12)


def run_deck(folder, hiz_only):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the slice_loop deck"
    deck = (ROOT / "benches" / "slice_loop.sp").read_text()
    deck = deck.replace(".include ip/nipslew_pair.spice\n", "")
    deck = deck.replace(".include benches/nipslew_pair_open.spice", f".include {CASE}")
    for name in ("panel_ladder", "gamma_references"):
        deck = deck.replace(f".include benches/{name}.spice", f".include {ROOT / 'benches' / f'{name}.spice'}")
    deck = deck.replace("hiz_only=0", f"hiz_only={hiz_only}")
    lines = deck.splitlines()
    lines.insert(1, ".param vdd=5.0")
    (folder / "slice_loop.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run([ngspice, "-b", "slice_loop.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


def test_double_injection_reads_the_loop(tmp_path, bench):
    # a voltage injection alone would read A + 20k/Z(inn), far off near the crossover
    run_deck(tmp_path, 0)
    margin, _, crossover = loop_expected(1e4, 100.0, SECOND_POLE, lowest=1.0)
    result = bench("slice_loop", tmp_path, "--codes", "0", "128")
    assert result.status == 0, result.err
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result.figures["ugf_hz"] == pytest.approx(crossover, rel=5e-3)
    assert result.figures["gain_db"] == pytest.approx(80.0, abs=0.01)
    assert result.figures["crossings"] == 1
    assert result.figures["unstable_loops"] == 0


def test_hiz_cases_alone(tmp_path, bench):
    run_deck(tmp_path, 1)
    assert not list(tmp_path.glob("loop_*_hiz0_*.dat"))
    result = bench("slice_loop", tmp_path, "--codes", "0", "128", "--states", "hiz")
    assert result.status == 0, result.err
    assert result.figures["pm_hiz_deg"] == pytest.approx(loop_expected(1e4, 100.0, SECOND_POLE, lowest=1.0)[0],
                                                         abs=0.3)
