# Results table tests

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results  # noqa: E402


def test_worst_follows_the_limit_in_both_orders():
    upper = {"name": "a", "max": 2.0}
    lower = {"name": "b", "min": 5.0}
    band = {"name": "c", "min": 47.0, "max": 53.0}
    assert results.worst(upper, [1.0, 3.0]) == 3.0
    assert results.worst(upper, [3.0, 1.0]) == 3.0
    assert results.worst(lower, [6.0, 4.0]) == 4.0
    assert results.worst(lower, [4.0, 6.0]) == 4.0
    assert results.worst(band, [48.0, 52.5]) == 52.5
    assert results.worst(band, [52.5, 48.0]) == 52.5


def test_samples_fold_into_their_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nx,tt sample 1,1.5,ps,schematic\n"
                      "x,tt sample 2,2.5,ps,schematic\nx,ss,4,ps,schematic\n")
    found = results.load_values(values)
    assert found[("x", "tt")] == [1.5, 2.5]
    assert found[("x", "ss")] == [4.0]


def test_missed_value_is_bold():
    rows = [{"name": "x", "figure": "pump.x", "max": 2.0, "unit": "%"}]
    text = results.table(rows, {("x", "tt"): [1.0], ("x", "ss"): [2.5]})
    assert "| 1 |" in text and "**2.5**" in text


@pytest.mark.parametrize("content", ["row,where\nx,tt\n", "row,where,value\nx,tt,many\n"])
def test_garbled_values_fail(tmp_path, content):
    values = tmp_path / "values.csv"
    values.write_text(content)
    with pytest.raises(SystemExit):
        results.load_values(values)


def test_missing_values_fail(tmp_path):
    command = [sys.executable, "tools/results.py", str(tmp_path / "absent.csv")]
    done = subprocess.run(command, cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True)
    assert done.returncode != 0
