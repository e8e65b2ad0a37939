import pathlib
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

from conftest import assert_failed
from synthetic import write

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "psrr"
PLOTS = ROOT / "doc" / "plots"


def ratio(frequency, rejection_db=100.0, zero=10.0):
    # out against vdd: a flat coupling with a zero, so the rejection falls 20 dB a decade
    return 10 ** (-rejection_db / 20) * (1 + 1j * frequency / zero)


def expected(frequency, rejection_db=100.0, zero=10.0):
    return -20 * np.log10(np.abs(ratio(frequency, rejection_db, zero)))


def psrr_file(folder, frequency=None, **shape):
    if frequency is None:
        frequency = np.logspace(0, 8, 161)
    gain = ratio(frequency, **shape)
    write(folder / "psrr.dat", ["frequency", "re", "im"], frequency, gain.real, gain.imag)
    return folder / "psrr.dat"


def test_known_rejection(tmp_path, bench):
    psrr_file(tmp_path)
    result = bench("psrr", tmp_path)
    assert result.status == 0, result.err
    assert set(result.figures) == {"psrr_db", "psrr_100k_db"}
    assert result.figures["psrr_db"] == pytest.approx(expected(1e3), abs=1e-3)
    assert result.figures["psrr_100k_db"] == pytest.approx(expected(1e5), abs=1e-3)


def test_coarse_sweep_interpolates(tmp_path, bench):
    # three points a decade, none on 1 kHz or 100 kHz; the curve is straight in log f there
    frequency = np.logspace(0.1, 7.1, 22)
    psrr_file(tmp_path, frequency)
    result = bench("psrr", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["psrr_db"] == pytest.approx(expected(1e3), abs=0.01)
    assert result.figures["psrr_100k_db"] == pytest.approx(expected(1e5), abs=0.01)


def test_rounded_decade_point_accepted(tmp_path, bench):
    # the sweep ends a few parts in 1e10 short of 100 kHz, as ngspice's stepping can
    frequency = np.logspace(0, 5, 101)
    frequency[-1] = 99999.99999
    psrr_file(tmp_path, frequency)
    result = bench("psrr", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["psrr_100k_db"] == pytest.approx(expected(1e5), abs=1e-3)


def test_negative_rejection_printed(tmp_path, bench):
    # an output that moves more than the supply gives a negative figure, not a failure
    psrr_file(tmp_path, rejection_db=-6.0, zero=1e9)
    result = bench("psrr", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["psrr_db"] == pytest.approx(-6.0, abs=1e-3)


def test_curve_written(tmp_path, bench):
    frequency = np.logspace(0, 8, 161)
    psrr_file(tmp_path, frequency)
    result = bench("psrr", tmp_path)
    assert result.status == 0, result.err
    lines = (tmp_path / "psrr_curve.csv").read_text().splitlines()
    assert lines[0] == "frequency_hz,psrr_db"
    table = np.loadtxt(lines[1:], delimiter=",")
    assert table[:, 0] == pytest.approx(frequency, rel=1e-9)
    assert table[:, 1] == pytest.approx(expected(frequency), abs=1e-5)


def test_short_sweep_fails(tmp_path, bench):
    psrr_file(tmp_path, np.logspace(0, 4, 81))
    result = bench("psrr", tmp_path)
    assert_failed(result, "100000 Hz needed")
    assert not (tmp_path / "psrr_curve.csv").exists()


def test_sweep_above_1k_fails(tmp_path, bench):
    psrr_file(tmp_path, np.logspace(4, 8, 81))
    result = bench("psrr", tmp_path)
    assert_failed(result, "1000 Hz needed")


def test_missing_file_fails(tmp_path, bench):
    result = bench("psrr", tmp_path)
    assert_failed(result, "cannot read")
    assert "psrr.dat" in result.err


@pytest.mark.parametrize("entry, text", [
    ("nan", "NaN or infinite"),
    ("inf", "NaN or infinite"),
    ("1.0e-3x", "non-numeric"),
])
def test_bad_entry_fails(tmp_path, bench, entry, text):
    path = psrr_file(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[1] = entry
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = bench("psrr", tmp_path)
    assert_failed(result, text)
    assert "line 41" in result.err
    assert len(result.err.strip().splitlines()) == 1


def test_wrong_header_fails(tmp_path, bench):
    path = psrr_file(tmp_path)
    text = path.read_text().replace("re", "v(out)", 1)
    path.write_text(text)
    result = bench("psrr", tmp_path)
    assert_failed(result, "expected 'frequency re im'")


def test_silent_output_fails(tmp_path, bench):
    frequency = np.logspace(0, 8, 161)
    zero = np.zeros_like(frequency)
    write(tmp_path / "psrr.dat", ["frequency", "re", "im"], frequency, zero, zero)
    result = bench("psrr", tmp_path)
    assert_failed(result, "does not move with the supply")


def test_no_folder_fails(monkeypatch, capsys):
    from nipslew import psrr
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert psrr.main([]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_psrr_bench_on_known_rejection(tmp_path, bench, stand_in):
    stand_in("psrr", CASES / "known_rejection.spice", tmp_path)

    result = bench("psrr", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["psrr_db"] == pytest.approx(expected(1e3), abs=0.01)
    assert result.figures["psrr_100k_db"] == pytest.approx(expected(1e5), abs=0.01)


def plot(script, *arguments):
    return subprocess.run([sys.executable, str(PLOTS / script), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def extracted(folder):
    (folder / "cells.spice").write_text("* The cells of bench\n* nipslew, extracted by Magic\n")


def test_slew_plot(tmp_path):
    folder = tmp_path / "run" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "slew.csv", folder)
    extracted(folder)
    result = plot("slew.py", tmp_path / "run", "--out", tmp_path / "slew.png")
    assert result.returncode == 0, result.stderr
    assert png_size(tmp_path / "slew.png") == (800, 500)
    assert (tmp_path / "slew.png").stat().st_size < 100_000


@pytest.mark.parametrize("change, text", [
    (lambda lines: ["input_mv,transistor_ua"] + [line.rsplit(",", 1)[0] for line in lines[1:]], "model_ua"),
    (lambda lines: lines[:3] + ["100,abc,3"] + lines[4:], "line 4 holds a non-numeric"),
    (lambda lines: lines[:3] + ["100,nan,3"] + lines[4:], "NaN"),
    (lambda lines: lines[:2], "at least 2"),
])
def test_slew_plot_bad_csv_fails(tmp_path, change, text):
    folder = tmp_path / "run" / "model" / "tt"
    folder.mkdir(parents=True)
    lines = (CASES / "slew.csv").read_text().splitlines()
    (folder / "slew.csv").write_text("\n".join(change(lines)) + "\n")
    extracted(folder)
    result = plot("slew.py", tmp_path / "run", "--out", tmp_path / "slew.png")
    assert result.returncode != 0
    assert text in result.stderr
    assert not (tmp_path / "slew.png").exists()


def test_psrr_plot(tmp_path, bench):
    run = tmp_path / "spec"
    for mode in (0, 1):
        folder = run / "psrr" / f"tt_small_load_{mode}_small_mode_{mode}"
        folder.mkdir(parents=True)
        psrr_file(folder, rejection_db=100.0 + 6 * mode)
        result = bench("psrr", folder)
        assert result.status == 0, result.err
        (folder / "post.log").write_text(result.out)
        extracted(folder)
    result = plot("psrr.py", run, "--out", tmp_path / "psrr.png")
    assert result.returncode == 0, result.stderr
    assert png_size(tmp_path / "psrr.png") == (800, 500)


def test_psrr_plot_without_bench_fails(tmp_path):
    (tmp_path / "spec" / "settle").mkdir(parents=True)
    result = plot("psrr.py", tmp_path / "spec", "--out", tmp_path / "psrr.png")
    assert result.returncode != 0
    assert "holds no psrr runs" in result.stderr
