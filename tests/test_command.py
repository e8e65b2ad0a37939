import os
import pathlib
import subprocess
import sys

import pytest

from synthetic import figures, quiescent_run, settle_run

ROOT = pathlib.Path(__file__).resolve().parent.parent


def command(module, *options, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"nipslew.{module}", *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_folder_from_environment(tmp_path):
    options = settle_run(tmp_path)
    result = command("settle", *options, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {
        "rise_us", "fall_us", "slew_rise_vus", "slew_fall_vus", "end_err_mv", "rest_change_pct",
        "tail_pct", "tail_rise_pct", "tail_fall_pct"}


def test_option_overrides_environment(tmp_path):
    good = tmp_path / "good"
    good.mkdir()
    options = quiescent_run(good)
    result = command("quiescent", "--dir", str(good), *options, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["iq_ua"] == pytest.approx(11.0, rel=1e-6)


@pytest.mark.parametrize("module", ["settle", "quiescent", "offset", "loop", "powerup", "function", "boost"])
def test_no_folder_fails(module):
    options = {
        "settle": ["--first-edge", "2e-6", "--line", "1e-5", "--rest", "5e-6", "--tail-after", "2.5e-6"],
        "quiescent": ["--from", "1e-6", "--to", "2e-6"],
        "powerup": ["--at", "2e-5"],
        "function": ["--first-edge", "1e-6", "--line", "5e-6", "--lines", "12"],
    }.get(module, [])
    result = command(module, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_missing_option_fails(tmp_path):
    settle_run(tmp_path)
    result = command("settle", "--first-edge", "2e-6", "--line", "1e-5", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
