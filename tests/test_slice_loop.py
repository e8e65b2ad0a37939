import pytest

from synthetic import loop_expected, loop_file, resonant_file
from conftest import assert_failed

CODES = ("0", "128")
OPTIONS = ["--codes", *CODES]
PLAIN = (1e4, 100.0, 3e6)


def loop_run(folder, loops=None, states=(0, 1)):
    # loops maps (buffer, hiz, code) to a two-pole loop; the rest get PLAIN
    loops = loops or {}
    for code in CODES:
        for high in states:
            for buffer in ("p", "n"):
                loop = loops.get((buffer, high, code), PLAIN)
                loop_file(folder / f"loop_{buffer}_hiz{high}_{code}.dat", *loop)


def margin(loop):
    return loop_expected(*loop, lowest=1.0)[0]


@pytest.mark.parametrize("worst, middle", [
    (("p", 0, "128"), ("n", 1, "0")),
    (("n", 1, "0"), ("p", 0, "128")),
    (("n", 0, "0"), ("p", 1, "0")),
])
def test_worst_case(tmp_path, bench, worst, middle):
    low, mid = (1e4, 100.0, 1e6), (1e4, 100.0, 1.5e6)
    loop_run(tmp_path, {worst: low, middle: mid})
    result = bench("slice_loop", tmp_path, *OPTIONS)
    assert result.status == 0, result.err
    figures = result.figures
    assert figures["pm_deg"] == pytest.approx(margin(low), abs=0.05)

    states = {0: "drive", 1: "hiz"}
    cases = {worst: low, middle: mid}
    for state in (0, 1):
        expected = min([margin(loop) for key, loop in cases.items() if key[1] == state] + [margin(PLAIN)])
        assert figures[f"pm_{states[state]}_deg"] == pytest.approx(expected, abs=0.05)
    for buffer in ("p", "n"):
        expected = min([margin(loop) for key, loop in cases.items() if key[0] == buffer] + [margin(PLAIN)])
        assert figures[f"pm_{buffer}_deg"] == pytest.approx(expected, abs=0.05)
    for code in CODES:
        expected = min([margin(loop) for key, loop in cases.items() if key[2] == code] + [margin(PLAIN)])
        assert figures[f"pm_code{code}_deg"] == pytest.approx(expected, abs=0.05)


def test_known_margin(tmp_path, bench):
    # second pole at the crossover of a one-pole loop gives close to 52 degrees
    loop_run(tmp_path, {("n", 1, "0"): (1e4, 100.0, 1e6)})
    result = bench("slice_loop", tmp_path, *OPTIONS)
    assert result.status == 0, result.err
    assert result.figures["pm_deg"] == pytest.approx(51.83, abs=0.05)
    assert result.figures["ugf_hz"] == pytest.approx(786e3, rel=2e-3)


def test_false_operating_point_fails(tmp_path, bench):
    # a buffer held at a rail keeps a loop gain of a few tens of dB
    loop_run(tmp_path, {("p", 1, "128"): (300.0, 3e3, 3e6)})
    result = bench("slice_loop", tmp_path, *OPTIONS)
    assert_failed(result, "false operating point")


def test_inverted_sign_fails(tmp_path, bench):
    loop_run(tmp_path, {("p", 0, "128"): (-1e4, 100.0, 3e6)})
    result = bench("slice_loop", tmp_path, *OPTIONS)
    assert result.status != 0
    assert result.out == ""


def test_missing_case_fails(tmp_path, bench):
    loop_run(tmp_path)
    (tmp_path / "loop_n_hiz1_128.dat").unlink()
    result = bench("slice_loop", tmp_path, *OPTIONS)
    assert_failed(result, "cannot read")


def test_garbled_loop_fails(tmp_path, bench):
    loop_run(tmp_path)
    path = tmp_path / "loop_p_hiz0_0.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "?", 1)
    path.write_text("\n".join(lines) + "\n")
    result = bench("slice_loop", tmp_path, *OPTIONS)
    assert_failed(result, "non-numeric")


def test_code_out_of_range_fails(tmp_path, bench):
    loop_run(tmp_path)
    with pytest.raises(SystemExit) as stop:
        bench("slice_loop", tmp_path, "--codes", "0", "256")
    assert stop.value.code != 0


@pytest.mark.parametrize("peaks, unstable, least", [
    ({("n", 1, "128"): 40}, 0, 21.07),
    ({("n", 1, "128"): 160}, 1, -2.69),
    ({("n", 1, "128"): 160, ("p", 1, "0"): 160, ("p", 0, "0"): 80}, 2, -2.69),
])
def test_every_crossing_and_encirclement(tmp_path, bench, peaks, unstable, least):
    loop_run(tmp_path)
    for (buffer, high, code), peak_q in peaks.items():
        resonant_file(tmp_path / f"loop_{buffer}_hiz{high}_{code}.dat", peak_q)
    result = bench("slice_loop", tmp_path, *OPTIONS)
    assert result.status == 0, result.err
    figures = result.figures
    assert figures["pm_deg"] == pytest.approx(least, abs=0.3)
    assert figures["pm_hiz_deg"] == pytest.approx(least, abs=0.3)
    assert figures["pm_drive_deg"] == pytest.approx(4.93 if ("p", 0, "0") in peaks else margin(PLAIN), abs=0.3)
    assert figures["unstable_loops"] == unstable
    assert figures["crossings"] == 3
    assert figures["ugf_hz"] == pytest.approx(min(loop_expected(*PLAIN, lowest=1.0)[2], 1.0012e6), rel=2e-3)


def test_hiz_state_alone(tmp_path, bench):
    loop_run(tmp_path, {("p", 1, "0"): (1e4, 100.0, 1e6)}, states=(1,))
    result = bench("slice_loop", tmp_path, *OPTIONS, "--states", "hiz")
    assert result.status == 0, result.err
    figures = result.figures
    assert figures["pm_deg"] == pytest.approx(51.83, abs=0.05)
    assert "pm_drive_deg" not in figures
    assert figures["crossings"] == 1
    assert figures["unstable_loops"] == 0


def test_missing_state_fails(tmp_path, bench):
    loop_run(tmp_path, states=(1,))
    result = bench("slice_loop", tmp_path, *OPTIONS)
    assert_failed(result, "cannot read")
