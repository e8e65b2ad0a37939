import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model import bench
from nipslew.settle import edge
from nipslew.waveform import Table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


# tables and figures

def test_table_reads_named_columns():
    data = bench.table(CASES / "held_mid_rest.dat", ["v(out)", "i(vfd)"])
    assert data["v(out)"][0] == pytest.approx(2.7)
    assert data["i(vfd)"][-1] == pytest.approx(-9e-7)
    assert len(data["v(out)"]) == 6


def test_capacitance_from_complex_columns():
    assert bench.value(CASES / "capacitance.dat", "capacitance") == pytest.approx(6.1557392367e-13)


@pytest.mark.parametrize("name, names, text", [
    ("missing.dat", ["v(out)"], "cannot read"),
    ("held_mid_rest.dat", ["v(xbuffer.pu)"], "no column v(xbuffer.pu)"),
    ("nonnumeric.dat", ["v(out)"], "non-numeric"),
    ("header_only.dat", ["v(out)"], "0 data rows"),
])
def test_table_failures(name, names, text):
    with pytest.raises(bench.BenchError, match=text.replace("(", r"\(").replace(")", r"\)")):
        bench.table(CASES / name, names)


def test_held_slew_current_and_zero():
    difference, slew, current = bench.held_file(CASES / "held_mid_rest.dat")
    assert np.all(np.diff(difference) > 0)
    assert slew[0] == pytest.approx(-1.9e-6)
    assert slew[-1] == pytest.approx(2.0e-6)
    # zero between (-10 mV, -0.18 uA) and (+1 mV, +20 nA), linearly
    assert bench.zero_crossing(difference, slew) == pytest.approx(-0.01 + 0.011 * 0.18 / 0.2, abs=1e-9)


def test_zero_crossing_must_be_single():
    with pytest.raises(bench.BenchError, match="cross zero once"):
        bench.zero_crossing(np.array([-1.0, 0.0, 1.0]), np.array([1.0, 2.0, 3.0]))


def test_figures_parse():
    text = (CASES / "simulator_output.txt").read_text()
    assert bench.figures(text, ("large_rise_us", "large_fall_us")) == {"large_rise_us": 1.5, "large_fall_us": 1.6}


@pytest.mark.parametrize("text, message", [
    ("large_rise_us = 1.5\n", "no figure large_fall_us"),
    ("large_rise_us = 1.5\nlarge_fall_us = -1\n", "was not measured"),
    ("large_rise_us = 1.5\nlarge_fall_us = nan\n", "was not measured"),
    ("large_rise_us = 1.5\nlarge_fall_us = 1.2.3\n", "unparsed figure line"),
])
def test_figure_failures(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.figures(text, ("large_rise_us", "large_fall_us"))


# fits

def test_boost_fit_recovers_clamp():
    current = np.linspace(0, 1e-3, 201)
    boost = np.clip(0.0125 * current - 0.3e-6, 0, 8e-6)
    gain, sub, limit = bench.boost_fit(current, boost)
    assert gain == pytest.approx(0.0125, rel=0.02)
    assert sub == pytest.approx(0.3e-6, rel=0.1)
    assert limit == pytest.approx(8e-6, rel=0.02)


def test_boost_fit_without_boost_fails():
    with pytest.raises(bench.BenchError, match="no boost"):
        bench.boost_fit(np.linspace(0, 1e-3, 50), np.zeros(50))


def test_boost_of_either_driver():
    fit = ((0.01, 0.1e-6, 10e-6), (0.02, 0.2e-6, 5e-6))
    assert bench.boost_at(100e-6, fit) == pytest.approx(0.9e-6)
    assert bench.boost_at(-100e-6, fit) == pytest.approx(1.8e-6)
    assert bench.boost_at(-1e-3, fit) == pytest.approx(5e-6)
    assert bench.boost_at(0.0, fit) == 0


def boost_step_file(path, final, dead, tau, end=2.1e-6):
    # a gate step's boost: nothing until a dead time after the middle of the ramp, then a first-order rise
    time = np.linspace(0, end, 4201)
    start = bench.STEP_START + bench.STEP_RAMP / 2 + dead
    boost = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    with open(path, "w") as handle:
        handle.write(" time i(vtp)\n")
        for instant, flow in zip(time, boost):
            handle.write(f" {instant:.9e} {flow:.9e}\n")
    return path


@pytest.mark.parametrize("dead, tau", [(0.0, 40e-9), (0.0, 120e-9), (50e-9, 30e-9), (30e-9, 90e-9)])
def test_boost_lag_from_a_step(tmp_path, dead, tau):
    path = boost_step_file(tmp_path / "boost_step_source.dat", 10e-6, dead, tau)
    assert bench.boost_lag(path) == pytest.approx(dead + tau, rel=0.02)


def test_boost_lag_still_rising_fails(tmp_path):
    path = boost_step_file(tmp_path / "boost_step_sink.dat", 10e-6, 0.0, 600e-9)
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.boost_lag(path)


def test_boost_lag_without_boost_fails(tmp_path):
    path = boost_step_file(tmp_path / "boost_step_sink.dat", 0.0, 0.0, 50e-9)
    with pytest.raises(bench.BenchError, match="holds no boost"):
        bench.boost_lag(path)


@pytest.mark.parametrize("dead", [-bench.STEP_START, -4e-9])
def test_boost_lag_ahead_of_the_step_fails(tmp_path, dead):
    path = boost_step_file(tmp_path / "boost_step_source.dat", 10e-6, dead, 1e-9)
    with pytest.raises(bench.BenchError, match="leads its gate step"):
        bench.boost_lag(path)


def test_boost_lag_of_a_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.boost_lag(tmp_path / "boost_step_source.dat")


def test_stage_fit_recovers_class_ab_law(tmp_path):
    shift = np.linspace(-0.6, 0.6, 25)
    current = 2 * 10e-6 * np.sinh(-shift / 0.08)
    with open(tmp_path / "stage.dat", "w") as handle:
        handle.write(" time v(shift) i(vhold)\n")
        for k, (drive, flow) in enumerate(zip(shift, current)):
            handle.write(f" {k * 1e-4:.6e} {drive:.9e} {flow:.9e}\n")
    quiescent, voltage = bench.stage_fit(tmp_path)
    assert quiescent == pytest.approx(10e-6, rel=0.02)
    assert voltage == pytest.approx(0.08, rel=0.02)


def test_slew_grid_is_symmetric_and_reaches_the_swing():
    reach, grid = bench.slew_grid(5.0)
    assert reach == pytest.approx(4.75)
    assert grid[0] == pytest.approx(-4.75) and grid[-1] == pytest.approx(4.75)
    assert grid[bench.SLEW_POINTS // 2] == pytest.approx(0.0, abs=1e-15)
    assert np.allclose(grid, -grid[::-1])


# parameter files

def modes():
    result = {}
    for mode, offset in (("large", 0.0), ("small", 1.0)):
        result[mode] = {name: 1.0 + offset for name in bench.ORDER}
        for name in ("offset_nominal", "offset_sigma", "offset_draw"):
            result[mode][name] = [1e-4, 2e-4, 3e-4]
        result[mode]["rest_slew"] = [-2e-6, 0.0, 2e-6]
    return result


def test_parameter_file_round_trip():
    text = bench.parameter_text(modes(), ["generated for a test"])
    assert text.startswith("// generated for a test\n")
    parsed = bench.parse_parameters(text)
    assert parsed[0]["rest_slew"] == pytest.approx([-2e-6, 0.0, 2e-6])
    assert parsed[1]["miller"] == pytest.approx(2.0)
    assert bench.largest_change(parsed, parsed) == (0.0, "")


def test_largest_change_of_a_table_is_on_its_largest_entry():
    old = bench.parse_parameters((CASES / "params_two_modes.svh").read_text())
    new = bench.parse_parameters((CASES / "params_two_modes.svh").read_text())
    new[1]["rest_slew"][1] = 0.5e-6
    change, where = bench.largest_change(new, old)
    assert change == pytest.approx(10.0)
    assert "rest_slew" in where and "SMALL == 1" in where


def test_offset_changes_on_the_scale_of_its_sigma():
    old = bench.parse_parameters((CASES / "params_two_modes.svh").read_text())
    new = bench.parse_parameters((CASES / "params_two_modes.svh").read_text())
    new[0]["offset_nominal"][0] = -0.24e-3
    change, _ = bench.largest_change(new, old)
    assert change == pytest.approx(10.0)


def test_committed_file_without_a_mode_fails():
    old = bench.parse_parameters((CASES / "params_two_modes.svh").read_text())
    new = bench.parse_parameters((CASES / "params_two_modes.svh").read_text())
    del old[1]
    with pytest.raises(bench.BenchError, match="no mode"):
        bench.largest_change(new, old)


def test_garbled_parameter_file_fails():
    with pytest.raises(bench.BenchError, match="line 3 not understood"):
        bench.parse_parameters((CASES / "params_garbled.svh").read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_parameters_are_complete(corner):
    path = ROOT / "model" / "params" / f"{corner}.svh"
    text = path.read_text()
    assert text.startswith(f"// generated by model/bench.py at corner {corner}")
    assert "extracted netlist" in text.splitlines()[1]
    parsed = bench.parse_parameters(text)
    assert set(parsed) == {0, 1}
    for mode in parsed.values():
        assert set(mode) == set(bench.ORDER)
        assert len(mode["rest_slew"]) == 3 * bench.SLEW_POINTS
        assert len(mode["tail_n"]) == bench.TAIL_LEVELS
        assert len(mode["charge"]) == 2 * bench.GATE_STEPS - 1


# decks and environment

def test_ngspice_log_errors():
    assert bench.log_error((CASES / "ngspice_error.log").read_text()) == "PPerror: syntax error in line segment"
    assert bench.log_error((CASES / "ngspice_clean.log").read_text()) is None


def test_mismatch_header():
    text = bench.mismatch_header(CASES / "header.spice", 7)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=7\n" in text
    assert "MC_MM_SWITCH=0" not in text


def test_mismatch_header_without_switch_fails():
    with pytest.raises(bench.BenchError, match="MC_MM_SWITCH"):
        bench.mismatch_header(CASES / "header_without_switch.spice", 1)


def test_deck_with_a_missing_value_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="@NETLIST@"):
        bench.write_deck("offset.sp", tmp_path, {"HEADER": "header.spice", "SMALL_MODE": 0})


def test_environment_must_come_from_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_CORNER"):
        bench.environment()


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "5.0")
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.environment()


def test_lines_source_alternates_from_the_bottom():
    points = bench.lines_pwl().split()
    times, levels = [float(time) for time in points[0::2]], points[1::2]
    assert len(times) == 2 * bench.LINES_EDGES + 1
    assert times == sorted(times) and times[0] == 0
    assert levels[:3] == ["{bottom}", "{bottom}", "{top}"]
    assert levels[-1] == ("{bottom}" if bench.LINES_EDGES % 2 == 0 else "{top}")
    assert times[-1] == pytest.approx(bench.LINES_FIRST + (bench.LINES_EDGES - 1) * bench.LINE + bench.LINES_RAMP)


def lines_file(path, tau, offset=0.0, rising_first=True):
    """Alternating edges that settle with time constant tau onto the level plus offset."""
    step = 1e-9
    scale = np.arange(0, bench.lines_end() + step / 2, step)
    source = np.full_like(scale, 0.2)
    output = np.full_like(scale, 0.2 + offset)
    for k in range(bench.LINES_EDGES):
        start = bench.LINES_FIRST + k * bench.LINE
        up = (k % 2 == 0) == rising_first
        target = 4.8 if up else 0.2
        after = scale >= start
        source[after] = target
        shape = np.exp(-(scale[after] - start) / tau)
        output[after] = target + offset + (output[np.argmax(after) - 1] - target - offset) * shape
    with open(path, "w") as handle:
        handle.write("time v(dac) v(out)\n")
        for row in zip(scale, source, output):
            handle.write(" ".join(f"{number:.9e}" for number in row) + "\n")


def test_lines_settling_of_known_edges(tmp_path):
    lines_file(tmp_path / "lines.dat", 0.2e-6, offset=1e-3)
    found = bench.lines_settling(tmp_path, "lines.dat", {"bottom": 0.201, "top": 4.801})
    assert len(found) == bench.LINES_EDGES
    # each edge from about 4.6 V off, within 0.1% of the step of its own level
    for number in found:
        assert number == pytest.approx(0.2 * np.log(1000), rel=2e-3)


def test_lines_settling_needs_a_rise_first(tmp_path):
    lines_file(tmp_path / "lines.dat", 0.2e-6, rising_first=False)
    with pytest.raises(bench.BenchError, match="edge 1"):
        bench.lines_settling(tmp_path, "lines.dat", {"bottom": 0.2, "top": 4.8})


def test_lines_settling_of_a_short_waveform_fails(tmp_path):
    lines_file(tmp_path / "full.dat", 0.2e-6)
    text = (tmp_path / "full.dat").read_text().splitlines()
    (tmp_path / "lines.dat").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(bench.DataError, match="truncated"):
        bench.lines_settling(tmp_path, "lines.dat", {"bottom": 0.2, "top": 4.8})


def test_bench_without_signoff_exits_nonzero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run through signoff" in result.stderr


# simulators; CI has both, and a missing one fails

def simulators():
    missing = [tool for tool in ("verilator", "iverilog", "vvp") if shutil.which(tool) is None]
    assert not missing, f"{', '.join(missing)} not on the PATH"


def verilator(folder, top, sources, include=None, arguments=()):
    command = ["verilator", "--binary", "--timing", "-O3", "-j", "1", "--top-module", top, "-Mdir",
               str(folder / "obj"), "-o", top, *map(str, sources)]
    if include:
        command.insert(1, f"-I{include}")
    subprocess.run(command, cwd=folder, check=True, capture_output=True, text=True)
    return subprocess.run([str(folder / "obj" / top), *arguments], cwd=folder, check=True,
                          capture_output=True, text=True).stdout


def icarus(folder, top, sources, include=None, arguments=()):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(folder / f"{top}.vvp"), *map(str, sources)]
    if include:
        command.insert(1, f"-I{include}")
    subprocess.run(command, cwd=folder, check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(folder / f"{top}.vvp"), *arguments], cwd=folder, check=True,
                          capture_output=True, text=True).stdout


def reference_edge(before, final, ringing):
    step = 0.1e-9
    scale = np.arange(0, 4.1e-6, step)
    elapsed = np.clip(scale - 1e-6 - 0.05e-9, 0, None)
    shape = np.exp(-elapsed / 0.2e-6) * (np.cos(2 * np.pi * 2e6 * elapsed) if ringing else 1.0)
    output = np.where(scale < 1e-6 + 0.05e-9, before, final + (before - final) * shape)
    table = Table("edge", ["time", "v(dac)", "v(out)", "i(vdd)"],
                  np.column_stack([scale, np.full_like(scale, final), output, np.zeros_like(scale)]))
    _, settle, slew, _, _ = edge(table, 1e-6, 4e-6, before, final, 2.5e-6)
    return settle * 1e6, slew * 1e-6


def test_edge_meter_matches_the_settle_measurement(tmp_path):
    simulators()
    sources = [ROOT / "model" / "edge_meter.sv", CASES / "tb_edge.sv"]
    fall = reference_edge(4.8, 0.2, False)
    rise = reference_edge(0.2, 4.8, True)
    assert fall[0] == pytest.approx(0.2 * np.log(1000), rel=1e-3)
    for name, simulate in (("verilator", verilator), ("icarus", icarus)):
        folder = tmp_path / name
        folder.mkdir()
        found = bench.figures(simulate(folder, "tb_edge", sources), ("fall_us", "fall_vus", "rise_us", "rise_vus"))
        assert found["fall_us"] == pytest.approx(fall[0], rel=1e-3)
        assert found["fall_vus"] == pytest.approx(fall[1], rel=1e-3)
        assert found["rise_us"] == pytest.approx(rise[0], rel=1e-3)
        assert found["rise_vus"] == pytest.approx(rise[1], rel=1e-3)


def test_model_agrees_in_both_simulators(tmp_path):
    simulators()
    include = tmp_path / "include"
    include.mkdir()
    shutil.copy(ROOT / "model" / "params" / "tt.svh", include / "nipslew_params.svh")
    sources = [ROOT / "model" / name for name in ("nipslew.sv", "edge_meter.sv", "tb_nipslew.sv")]
    results = {}
    for name, simulate in (("verilator", verilator), ("icarus", icarus)):
        folder = tmp_path / name
        folder.mkdir()
        results[name] = bench.figures(simulate(folder, "tb_nipslew", sources, include), bench.FIGURES)
    assert bench.relative_difference(results["verilator"], results["icarus"]) < 1.0
    # settling within the line, slew no faster than the full step over the input's 100 ns edge
    for name, number in results["verilator"].items():
        bound = 7.4 if name.endswith("_us") else 4.6 / 0.1
        assert 0 < number < bound, name
