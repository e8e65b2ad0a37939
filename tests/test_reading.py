import pytest

from synthetic import boost_run, function_run, loop_run, offset_run, powerup_run, quiescent_run, settle_run

BENCHES = {
    "settle": (settle_run, "settle.dat"),
    "quiescent": (quiescent_run, "quiescent.dat"),
    "offset": (offset_run, "offset_mid.dat"),
    "loop": (loop_run, "loop_high.dat"),
    "powerup": (powerup_run, "powerup.dat"),
    "function": (function_run, "function.dat"),
    "boost": (boost_run, "boost_mid.dat"),
}


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    return lines


def swap_rows(lines, row):
    lines[row], lines[row + 1] = lines[row + 1], lines[row]
    return lines


CORRUPTIONS = {
    "missing": None,
    "empty": lambda lines: [],
    "header only": lambda lines: lines[:1],
    "two rows": lambda lines: lines[:3],
    "no header": lambda lines: lines[1:],
    "wrong header": lambda lines: replace_field(lines, 0, 1, "v(foo)"),
    "text in number": lambda lines: replace_field(lines, 50, 1, "1.5e-3x"),
    "short row": lambda lines: lines[:40] + [" ".join(lines[40].split()[:-1])] + lines[41:],
    "long row": lambda lines: lines[:40] + [lines[40] + " 1.0"] + lines[41:],
    "extra column": lambda lines: [line + " 0" for line in lines],
    "nan": lambda lines: replace_field(lines, 60, -1, "nan"),
    "infinite": lambda lines: replace_field(lines, 60, 1, "-inf"),
    "time backwards": lambda lines: swap_rows(lines, 70),
    "time repeated": lambda lines: lines[:70] + [lines[70]] + lines[70:],
}


@pytest.mark.parametrize("corruption", CORRUPTIONS)
@pytest.mark.parametrize("name", BENCHES)
def test_bad_file_fails(tmp_path, bench, name, corruption):
    builder, filename = BENCHES[name]
    options = builder(tmp_path)
    path = tmp_path / filename
    change = CORRUPTIONS[corruption]
    if change is None:
        path.unlink()
    else:
        lines = change(path.read_text().splitlines())
        path.write_text("".join(line + "\n" for line in lines))
    result = bench(name, tmp_path, *options)
    assert result.status != 0
    assert result.out == ""
    assert filename in result.err
    assert len(result.err.strip().splitlines()) == 1


@pytest.mark.parametrize("name", BENCHES)
def test_clean_file_passes(tmp_path, bench, name):
    builder, filename = BENCHES[name]
    options = builder(tmp_path)
    result = bench(name, tmp_path, *options)
    assert result.status == 0, result.err
    assert result.figures
