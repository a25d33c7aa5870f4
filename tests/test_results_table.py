import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
from results_table import table, worst  # noqa: E402


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_follows_the_bound(values):
    assert worst(values, {"min": 1}) == 3.0
    assert worst(values, {"max": 10}) == 7.0
    assert worst(values, {"min": 2, "max": 6}) == 7.0
    assert worst([-5.5, 4.0], {"min": -6, "max": 6}) == -5.5


def test_table_per_corner(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nmin = 90\nunit = "dB"\n'
                      '[[spec]]\nname = "idd"\nmax = 300\ncorners = ["tt"]\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "gain,tt iamb=0,92,dB,schematic\ngain,tt iamb=2e-05,91,dB,schematic\n"
                      "gain,slow,95,dB,schematic\nidd,tt,280,uA,schematic\n")
    lines = table(config, values).splitlines()
    assert lines[2] == "| gain | >= 90 | 91 | 95 | not measured | dB |"
    assert lines[3] == "| idd | <= 300 | 280 | not held here | not held here |  |"


def test_two_runs_side_by_side(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nmin = 90\nunit = "dB"\n')
    schematic = tmp_path / "schematic.csv"
    schematic.write_text("row,where,value,unit,netlist\ngain,tt,92,dB,schematic\ngain,slow,95,dB,schematic\n")
    extracted = tmp_path / "extracted.csv"
    extracted.write_text("row,where,value,unit,netlist\ngain,tt,91,dB,extracted\n")
    lines = table(config, schematic, extracted).splitlines()
    assert lines[0] == "| row | limit | tt | slow | fast | tt | slow | fast | unit |"
    assert lines[2] == "| gain | >= 90 | 92 | 95 | not measured | 91 | not measured | not measured | dB |"
