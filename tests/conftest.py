import importlib
import pathlib
import shutil
import subprocess

import pytest

from synthetic import figures


class Outcome:
    def __init__(self, status, out, err):
        self.status = status
        self.out = out
        self.err = err
        self.figures = figures(out) if status == 0 else {}


ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture
def stand_in():
    # a committed bench deck run by ngspice with the buffer swapped for a known circuit
    def call(name, circuit, folder):
        ngspice = shutil.which("ngspice")
        assert ngspice, f"ngspice is needed to run the {name} deck"
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        deck = deck.replace(".include ip/nipslew.spice", f".include {circuit}")
        deck = deck.replace(".include benches/panel_ladder.spice",
                            f".include {ROOT / 'benches' / 'panel_ladder.spice'}")
        lines = deck.splitlines()
        lines.insert(1, ".param vdd=5.0")
        (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        run = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=120)
        assert run.returncode == 0, run.stdout + run.stderr
    return call


@pytest.fixture
def bench(capsys):
    def call(name, folder, *options):
        module = importlib.import_module(f"nipslew.{name}")
        status = module.main(["--dir", str(folder), *options])
        captured = capsys.readouterr()
        return Outcome(status, captured.out, captured.err)
    return call


def assert_failed(result, text):
    assert result.status != 0
    assert result.out == ""
    assert text in result.err
