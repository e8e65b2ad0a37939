import pytest

from conftest import assert_failed

NAMES = ["v(col_a)", "v(col_b)", "v(gp0)", "v(gp8)", "v(gn0)", "v(gn8)"]
REFERENCES = (2.6, 4.8, 2.4, 0.2)


def write_points(folder, errors, codes=(0, 128, 255), rows=1):
    # one operating point a code; errors in volts, positive path then negative
    first_p, last_p, first_n, last_n = REFERENCES
    for code in codes:
        positive = first_p + (last_p - first_p) * code / 255 + errors[code][0]
        negative = first_n + (last_n - first_n) * code / 255 + errors[code][1]
        values = [positive, negative, *REFERENCES]
        with open(folder / f"deviation_{code}.dat", "w") as handle:
            handle.write(" ".join(["v(col_a)", *NAMES]) + "\n")
            for _ in range(rows):
                handle.write(" ".join(f"{value:.12e}" for value in [positive, *values]) + "\n")


ERRORS = {0: (1.2e-3, -0.4e-3), 128: (-2.5e-3, 0.9e-3), 255: (0.3e-3, 3.1e-3)}


def test_known_errors(tmp_path, bench):
    write_points(tmp_path, ERRORS)
    result = bench("deviation", tmp_path)
    assert result.status == 0, result.err
    for code, (positive, negative) in ERRORS.items():
        assert result.figures[f"positive_{code}_mv"] == pytest.approx(positive * 1e3, abs=1e-6)
        assert result.figures[f"negative_{code}_mv"] == pytest.approx(negative * 1e3, abs=1e-6)


def test_columns_not_swapped(tmp_path, bench):
    # a 20 mV error on the negative side must not appear on the positive one
    write_points(tmp_path, {0: (0, 20e-3), 128: (0, 0), 255: (0, 0)})
    result = bench("deviation", tmp_path)
    assert result.figures["positive_0_mv"] == pytest.approx(0, abs=1e-6)
    assert result.figures["negative_0_mv"] == pytest.approx(20, abs=1e-6)


def test_missing_code_fails(tmp_path, bench):
    write_points(tmp_path, ERRORS, codes=(0, 128))
    assert_failed(bench("deviation", tmp_path), "deviation_255.dat")


def test_transient_file_fails(tmp_path, bench):
    write_points(tmp_path, ERRORS, rows=3)
    assert_failed(bench("deviation", tmp_path), "one operating point expected")


def test_garbled_file_fails(tmp_path, bench):
    write_points(tmp_path, ERRORS)
    (tmp_path / "deviation_128.dat").write_text("v(col_a) v(col_a) v(col_b)\n1.0 nan 2.0\n")
    assert_failed(bench("deviation", tmp_path), "deviation_128.dat")
