import pytest

from synthetic import BOOST_LEVELS, boost_run
from conftest import assert_failed


def test_rest_values(tmp_path, bench):
    boost_run(tmp_path, drivers=(8e-6, 9.5e-6))
    result = bench("boost", tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    assert figures["boost_rest_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["boost_high_ua"] == pytest.approx(0.04, rel=1e-6)
    assert figures["iq_ua"] == pytest.approx(14.0, rel=1e-6)
    assert figures["ndrv_ua"] == pytest.approx(8.0, rel=1e-6)
    assert figures["pdrv_ua"] == pytest.approx(9.5, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_level_in_either_order(tmp_path, bench, order):
    names = list(BOOST_LEVELS)
    values = sorted(BOOST_LEVELS.values())[::order]
    boost_run(tmp_path, boosts=dict(zip(names, values)))
    result = bench("boost", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["boost_rest_ua"] == pytest.approx(0.3, rel=1e-6)


def test_off_diode_leakage_reads_zero(tmp_path, bench):
    boost_run(tmp_path, boosts={name: -1e-12 for name in BOOST_LEVELS})
    result = bench("boost", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["boost_rest_ua"] == 0.0


def test_driver_sign_fails(tmp_path, bench):
    boost_run(tmp_path, drivers=(9e-6, -9e-6))
    result = bench("boost", tmp_path)
    assert_failed(result, "pdrv")


def test_missing_level_fails(tmp_path, bench):
    boost_run(tmp_path)
    (tmp_path / "boost_top.dat").unlink()
    result = bench("boost", tmp_path)
    assert_failed(result, "boost_top.dat")
