import pathlib

import pytest

from synthetic import quiescent_run
from conftest import assert_failed

CASES = pathlib.Path(__file__).parent / "cases"


def test_mean_current(tmp_path, bench):
    options = quiescent_run(tmp_path)
    result = bench("quiescent", tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures["iq_ua"] == pytest.approx(11.0, rel=1e-6)


def test_ngspice_layout(bench):
    result = bench("quiescent", CASES / "ngspice", "--from", "0", "--to", "4e-6")
    assert result.status == 0, result.err
    assert result.figures["iq_ua"] == pytest.approx(12.5, rel=1e-9)


def test_reversed_sign_fails(tmp_path, bench):
    options = quiescent_run(tmp_path, sign=1.0)
    result = bench("quiescent", tmp_path, *options)
    assert_failed(result, "sign")


def test_truncated_fails(tmp_path, bench):
    options = quiescent_run(tmp_path, end=5e-6)
    result = bench("quiescent", tmp_path, *options)
    assert_failed(result, "truncated")


def test_empty_window_fails(tmp_path, bench):
    quiescent_run(tmp_path)
    result = bench("quiescent", tmp_path, "--from", "6e-6", "--to", "2e-6")
    assert result.status != 0
    assert result.out == ""
