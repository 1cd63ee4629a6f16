import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import results  # noqa: E402

CONFIG = """
[[spec]]
name = "sleep_pm"
figure = "loop.pm_sleep"
min = 45
unit = "deg"

[[spec]]
name = "sleep_iq"
figure = "iq.iq_sleep"
max = 6
unit = "uA"
corners = ["tt"]

[[spec]]
name = "model_ugf"
figure = "model.ugf_error_pct"
max = 25
unit = "%"
"""


def write(tmp_path, values):
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return str(tmp_path / "values.csv"), str(tmp_path / "config.toml")


@pytest.mark.parametrize("first, second", [("87.2", "69.4"), ("69.4", "87.2")])
def test_least_and_greatest_per_corner(tmp_path, first, second):
    values, config = write(tmp_path, f"sleep_pm,tt temp=0,{first},deg,x\nsleep_pm,tt temp=85,{second},deg,x\n"
                                     "sleep_pm,ff_hot temp=85,65.7,deg,x\nsleep_iq,tt,1.556,uA,x\n"
                                     "model_ugf,tt,3.1,%,x\nmodel_ugf,tt,6.0,%,x\n")
    lines = results.table(results.spec_rows(config), results.read_values(values)).splitlines()
    assert lines[2] == "| sleep_pm | loop | at least 45 | deg | 69.4 to 87.2 | not run | 65.7 | extracted core |"
    assert lines[3] == "| sleep_iq | iq | at most 6 | uA | 1.556 | not judged | not judged | extracted core |"
    assert lines[4] == "| model_ugf | model | at most 25 | % | 3.1 to 6 | not run | not run | model |"


def test_garbled_value_fails(tmp_path):
    values, config = write(tmp_path, "sleep_pm,tt,fast,deg,x\n")
    with pytest.raises(results.ResultsError):
        results.read_values(values)


def test_missing_corner_fails(tmp_path):
    values, config = write(tmp_path, "sleep_pm,,65.7,deg,x\n")
    with pytest.raises(results.ResultsError):
        results.read_values(values)


def test_missing_file_fails(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "results.py"), str(tmp_path / "none.csv"),
                             str(tmp_path / "config.toml")], capture_output=True)
    assert result.returncode == 1
