import pytest

from conftest import assert_failed

NAMES = ["v(col_a)", "v(col_b)", "v(gp0)", "v(gp8)", "v(gn0)", "v(gn8)"]
REFERENCES = (2.6, 4.8, 2.4, 0.2)
SIZE = 2.2 / 255


def write_block(folder, codes, errors=None):
    # errors: {code: (positive, negative)} in LSB
    errors = errors or {}
    first_p, last_p, first_n, last_n = REFERENCES
    for code in codes:
        positive, negative = errors.get(code, (0.0, 0.0))
        values = [first_p + code * SIZE + positive * SIZE, first_n - code * SIZE + negative * SIZE, *REFERENCES]
        with open(folder / f"codes_{code}.dat", "w") as handle:
            handle.write(" ".join(["v(col_a)", *NAMES]) + "\n")
            handle.write(" ".join(f"{value:.12e}" for value in [values[0], *values]) + "\n")


def test_known_errors(tmp_path, bench):
    write_block(tmp_path, range(31, 64), {40: (0.2, 0.0), 41: (-0.1, 0.3)})
    result = bench("every_code", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["last_code"] == 63
    assert result.figures["positive_err_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert result.figures["negative_err_lsb"] == pytest.approx(0.3, abs=1e-6)
    # steps 39 to 40 (+0.2), 40 to 41 (-0.3), 41 to 42 (+0.1) on the positive side
    assert result.figures["positive_dnl_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert result.figures["negative_dnl_lsb"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("errors", [{3: (0.4, 0), 20: (-0.1, 0)}, {3: (0.1, 0), 20: (-0.4, 0)}])
def test_worst_code_either_order(tmp_path, bench, errors):
    write_block(tmp_path, range(0, 32), errors)
    result = bench("every_code", tmp_path)
    assert result.figures["positive_err_lsb"] == pytest.approx(0.4, abs=1e-6)


def test_missing_code_fails(tmp_path, bench):
    write_block(tmp_path, [code for code in range(31, 64) if code != 50])
    assert_failed(bench("every_code", tmp_path), "consecutive codes")


def test_block_without_code_before_fails(tmp_path, bench):
    write_block(tmp_path, range(32, 64))
    assert_failed(bench("every_code", tmp_path), "consecutive codes")


def test_empty_folder_fails(tmp_path, bench):
    assert_failed(bench("every_code", tmp_path), "found 0")
