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

def write_columns(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(header) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{number:.9e}" for number in row) + "\n")


def diode(level, vdd=5.0):
    # a square-law copy that turns on 1 V below vdd
    return 20e-6 * np.clip(vdd - 1.0 - level, 0, None) ** 2


def mirror_files(folder, vdd=5.0, rest=4.88, capacitance=0.5e-12):
    """rd's sweep: a diode from vdd less 0.4 uA of subtraction that leaves saturation above rest."""
    level = np.arange(vdd - bench.MIRROR_SPAN, vdd - bench.MIRROR_TOP + 1e-9, 0.02)
    own = diode(level, vdd) + 0.4e-6 * np.tanh((rest - level) / 0.05)
    write_columns(folder / "node.dat", ["v-sweep", "v(xboost.rd)", "i(vrd)", "i(vtp)"],
                  zip(level, level, own, diode(level, vdd)))
    count = int(np.floor((bench.MIRROR_SPAN - bench.MIRROR_TOP) / bench.MIRROR_AC_STEP + 1e-6)) + 1
    for k in range(count):
        write_columns(folder / f"node_ac_{k}.dat", ["frequency", "capacitance", "capacitance"],
                      [(1e6, capacitance * (1 + 0.01 * k), 0.0)])


def test_mirror_tables_on_the_grid(tmp_path):
    mirror_files(tmp_path)
    mirror = bench.mirror_tables(tmp_path, 5.0)
    assert mirror["mirror_low"] == pytest.approx(5.0 - bench.MIRROR_SPAN)
    assert mirror["mirror_high"] == pytest.approx(5.0 - bench.MIRROR_TOP)
    assert mirror["mirror_rest"] == pytest.approx(4.88, abs=2e-3)
    grid = np.linspace(mirror["mirror_low"], mirror["mirror_high"], bench.MIRROR_POINTS)
    assert np.allclose(mirror["mirror_boost"], diode(grid), atol=2e-8)
    assert len(mirror["mirror_capacitance"]) == bench.MIRROR_POINTS
    assert mirror["mirror_capacitance"][0] == pytest.approx(0.5e-12)
    assert mirror["mirror_capacitance"][-1] == pytest.approx(0.5e-12 * 1.17, rel=0.01)


def test_mirror_without_a_rest_fails(tmp_path):
    mirror_files(tmp_path, rest=6.0)
    with pytest.raises(bench.BenchError, match="cross zero once"):
        bench.mirror_tables(tmp_path, 5.0)


def test_mirror_with_a_missing_capacitance_fails(tmp_path):
    mirror_files(tmp_path)
    (tmp_path / "node_ac_3.dat").unlink()
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.mirror_tables(tmp_path, 5.0)


def pull_files(folder, gain=0.01, start=0.0):
    # each side pulls gain times its output current from rd, from a rest at start
    gate = np.linspace(0, 1.2, 121)
    for side, sign in (("source", 1.0), ("sink", -1.0)):
        current = start + sign * 2e-3 * gate ** 2
        for index in range(len(bench.pull_levels(5.0))):
            write_columns(folder / f"pull_{side}_{index}.dat", ["v-sweep", "i(vout)", "i(vrd)"],
                          zip(-sign * gate, current, 0.3e-6 - gain * np.abs(current - start)))


def test_pull_levels_close_in_on_both_rails():
    levels = bench.pull_levels(5.0)
    assert levels == sorted(levels)
    assert levels[0] == pytest.approx(0.2) and levels[-1] == pytest.approx(4.8)
    assert levels[len(levels) // 2] == pytest.approx(2.5)
    assert np.allclose(np.array(levels) + np.array(levels[::-1]), 5.0)


def test_pull_rows_start_at_zero_and_pull_both_ways(tmp_path):
    pull_files(tmp_path, start=2e-6)
    rows = bench.pull_rows(tmp_path, 5.0)
    grid = bench.pull_grid()
    assert rows.shape == (len(bench.pull_levels(5.0)), bench.PULL_POINTS)
    assert grid[0] == pytest.approx(-bench.PULL_REACH) and grid[-1] == pytest.approx(bench.PULL_REACH)
    # the kink at rest is resolved on the grid's spacing there, about 4 uA
    assert np.interp(2e-6, grid, rows[4]) == pytest.approx(0.0, abs=0.01 * 4e-6)
    assert np.interp(1e-3, grid, rows[4]) == pytest.approx(-0.01 * (1e-3 - 2e-6), rel=1e-3)
    assert np.interp(-1e-3, grid, rows[4]) == pytest.approx(-0.01 * (1e-3 + 2e-6), rel=1e-3)


def test_pull_rows_need_one_rest(tmp_path):
    pull_files(tmp_path)
    path = tmp_path / "pull_sink_8.dat"
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[2] = "1.0e-3"
    path.write_text("\n".join([lines[0], " ".join(fields), *lines[2:]]) + "\n")
    with pytest.raises(bench.BenchError, match="same rest"):
        bench.pull_rows(tmp_path, 5.0)


def test_static_boost_where_rd_meets_the_pull(tmp_path):
    mirror_files(tmp_path)
    mirror = bench.mirror_tables(tmp_path, 5.0)
    boost = bench.mirror_boost(mirror, np.array([0.0, -1e-6, -10e-6]))
    # at rest rd sits at rest; beyond, the diode carries the pull less the
    # subtraction's 0.4 uA
    assert boost[0] == pytest.approx(0.0, abs=1e-9)
    assert boost[1] == pytest.approx(1e-6 - 0.4e-6, rel=0.03)
    assert boost[2] == pytest.approx(10e-6 - 0.4e-6, rel=0.01)


def test_held_boost_follows_the_gate(tmp_path):
    mirror_files(tmp_path)
    pull_files(tmp_path)
    boost = bench.held_boost(tmp_path, bench.mirror_tables(tmp_path, 5.0))
    # DRIVE of gate gives 2 mA/V^2 DRIVE^2 of output current, of which the
    # sense devices pull a hundredth
    expected = 0.01 * 2e-3 * bench.DRIVE ** 2 - 0.4e-6
    assert boost["source"] == pytest.approx(expected, rel=0.01)
    assert boost["sink"] == pytest.approx(expected, rel=0.01)


def test_held_boost_needs_the_drive(tmp_path):
    mirror_files(tmp_path)
    pull_files(tmp_path)
    middle = len(bench.PULL_EDGES)
    path = tmp_path / f"pull_source_{middle}.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:30]) + "\n")
    with pytest.raises(bench.BenchError, match="does not reach the held drive"):
        bench.held_boost(tmp_path, bench.mirror_tables(tmp_path, 5.0))


def test_follow_capacitance_beyond_the_miller_capacitance():
    tail = list(0.5 * np.linspace(0.2, 4.8, bench.TAIL_LEVELS))
    assert bench.follow_capacitance(3.0e-12, 2.6e-12, tail, 5.0) == pytest.approx(0.8e-12)
    with pytest.raises(bench.BenchError, match="no more than the Miller"):
        bench.follow_capacitance(2.5e-12, 2.6e-12, tail, 5.0)
    with pytest.raises(bench.BenchError, match="does not follow"):
        bench.follow_capacitance(3.0e-12, 2.6e-12, tail[::-1], 5.0)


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
        assert len(mode["mirror_current"]) == bench.MIRROR_POINTS
        assert len(mode["pull"]) == len(bench.pull_levels(mode["vdd"])) * bench.PULL_POINTS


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
    found = bench.lines_settling(tmp_path, "lines.dat", [(0.2, 0.201), (4.8, 4.801)])
    assert len(found) == bench.LINES_EDGES
    # each edge from about 4.6 V off, within 0.1% of the step of its own level
    for number in found:
        assert number == pytest.approx(0.2 * np.log(1000), rel=2e-3)


def test_lines_settling_needs_a_static_output_at_each_level(tmp_path):
    lines_file(tmp_path / "lines.dat", 0.2e-6)
    with pytest.raises(bench.DataError, match="no operating point at the input level 4.8 V"):
        bench.lines_settling(tmp_path, "lines.dat", [(0.2, 0.2)])


def test_lines_settling_needs_a_rise_first(tmp_path):
    lines_file(tmp_path / "lines.dat", 0.2e-6, rising_first=False)
    with pytest.raises(bench.BenchError, match="edge 1"):
        bench.lines_settling(tmp_path, "lines.dat", [(0.2, 0.2), (4.8, 4.8)])


def test_lines_settling_of_a_short_waveform_fails(tmp_path):
    lines_file(tmp_path / "full.dat", 0.2e-6)
    text = (tmp_path / "full.dat").read_text().splitlines()
    (tmp_path / "lines.dat").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(bench.DataError, match="truncated"):
        bench.lines_settling(tmp_path, "lines.dat", [(0.2, 0.2), (4.8, 4.8)])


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


def lines_bench(folder):
    """The include folder with the committed tt parameters, and the sources of tb_lines."""
    simulators()
    include = folder / "include"
    include.mkdir()
    shutil.copy(ROOT / "model" / "params" / "tt.svh", include / "nipslew_params.svh")
    return include, [ROOT / "model" / name for name in ("nipslew.sv", "tb_lines.sv")]


def test_lines_agree_in_both_simulators(tmp_path):
    include, sources = lines_bench(tmp_path)
    # one short rise after 8 us of rest, sampled every 10 ns
    arguments = ["+first=8000", "+line=2000", "+edges=1", "+ramp=20", "+sample=10", "+wave=lines.dat"]
    waves = {}
    for name, simulate in (("verilator", verilator), ("icarus", icarus)):
        folder = tmp_path / name
        folder.mkdir()
        found = bench.figures(simulate(folder, "tb_lines", sources, include, arguments),
                              ("bottom_static_v", "top_static_v"))
        assert found["bottom_static_v"] == pytest.approx(0.2, abs=2e-3)
        assert found["top_static_v"] == pytest.approx(4.8, abs=2e-3)
        waves[name] = np.loadtxt(folder / "lines.dat", skiprows=1)
    assert waves["verilator"].shape == waves["icarus"].shape == (1000, 3)
    assert np.allclose(waves["verilator"], waves["icarus"], rtol=0, atol=1e-6)
    # at rest at 0.2 V before the edge, past 80% of the step 1 us after it
    scale, output = waves["verilator"][:, 0], waves["verilator"][:, 2]
    assert abs(np.interp(7.99e-6, scale, output) - 0.2) < 5e-3
    assert np.interp(9e-6, scale, output) > 0.2 + 0.8 * 4.6


def test_lines_bench_needs_its_plusargs(tmp_path):
    include, sources = lines_bench(tmp_path)
    with pytest.raises(subprocess.CalledProcessError):
        icarus(tmp_path, "tb_lines", sources, include, ["+first=3000"])
