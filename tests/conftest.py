import importlib

import pytest

from synthetic import figures


class Outcome:
    def __init__(self, status, out, err):
        self.status = status
        self.out = out
        self.err = err
        self.figures = figures(out) if status == 0 else {}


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
