import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import crossings_table  # noqa: E402
import headroom_table  # noqa: E402

CONFIG = ('[[corner]]\nname = "cold"\n[[corner]]\nname = "hot"\n'
          '[[spec]]\nname = "eye"\nmin = 50\nunit = "%"\n[[spec]]\nname = "zero"\nmin = -6\nmax = 6\n')


@pytest.mark.parametrize("order", [(55.0, 61.0), (61.0, 55.0)])
def test_crossings_worst_per_corner(tmp_path, order):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      f"eye,cold iamb=0,{order[0]},%,schematic\neye,cold iamb=2e-05,{order[1]},%,schematic\n"
                      "zero,cold,-5.5,%,schematic\nzero,cold,4,%,schematic\n")
    lines = crossings_table.table(config, values).splitlines()
    assert lines[3] == "| cold | 55 | -5.5 |"
    assert lines[4] == "| hot | not measured | not measured |"


def test_crossings_without_rows_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "cold"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        crossings_table.table(config, values)


@pytest.mark.parametrize("order", [(140.0, 87.0), (87.0, 140.0)])
def test_headroom_names_the_worst(tmp_path, order):
    log = tmp_path / "slow" / "spec" / "headroom" / "slow" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"margin xota.xtail {order[0]} mV\nmargin xservo.xmtail {order[1]} mV\n")
    text = headroom_table.page(tmp_path)
    worst = "xota.xtail" if order[0] < order[1] else "xservo.xmtail"
    assert f"| slow | 87 | {worst} | {worst} (87) |" in text


def test_headroom_log_without_margins_fails(tmp_path):
    log = tmp_path / "tt" / "spec" / "headroom" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("ngspice: Error: no such device\n")
    with pytest.raises(SystemExit):
        headroom_table.page(tmp_path)


DATASHEET_CONFIG = ('[[bench]]\nname = "ac"\n[[spec]]\nname = "bw"\nfigure = "ac.bw_mhz"\nmin = 7\nunit = "MHz"\n'
                    '[[spec]]\nname = "model_bw"\nfigure = "model.bw_error_pct"\nmax = 10\nunit = "%"\n')
DATASHEET_PARAMETERS = [("bw", "Equalized bandwidth", "3 MHz pole"), ("model_bw", "Model error", "3 MHz pole")]


@pytest.mark.parametrize("order", [(8.3, 7.1), (7.1, 8.3)])
def test_datasheet_min_typ_max_and_source(tmp_path, order):
    import datasheet_table
    config = tmp_path / "iritia.toml"
    config.write_text(DATASHEET_CONFIG)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      f"bw,tt iamb=0,9.5,MHz,extracted\nbw,slow iamb=0,{order[0]},MHz,extracted\n"
                      f"bw,fast iamb=0,{order[1]},MHz,extracted\nmodel_bw,tt,3.2,%,extracted\n")
    lines = datasheet_table.table(config, [values], DATASHEET_PARAMETERS).splitlines()
    assert lines[2] == "| Equalized bandwidth | 3 MHz pole | 7.1 | 9.5 | 9.5 | >= 7 | MHz | schematic |"
    assert lines[3] == "| Model error | 3 MHz pole | 3.2 | 3.2 | 3.2 | <= 10 | % | model |"


def test_datasheet_unreadable_value_fails(tmp_path):
    import datasheet_table
    config = tmp_path / "iritia.toml"
    config.write_text(DATASHEET_CONFIG)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nbw,tt,fast,MHz,extracted\n")
    with pytest.raises(SystemExit):
        datasheet_table.table(config, [values], DATASHEET_PARAMETERS)


def test_datasheet_needs_its_markers(tmp_path):
    import datasheet_table
    config = tmp_path / "iritia.toml"
    config.write_text(DATASHEET_CONFIG)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nbw,tt,9.5,MHz,extracted\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# sheet\nno markers\n")
    with pytest.raises(SystemExit):
        datasheet_table.main(["--config", str(config), "--run", "a run", str(sheet), str(values)])


def test_datasheet_names_the_drawn_cells(tmp_path):
    import datasheet_table
    config = tmp_path / "iritia.toml"
    config.write_text(DATASHEET_CONFIG + '[[cell]]\nname = "iritia_core"\nlayout = "core.gds"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nbw,tt,9.5,MHz,schematic\nmodel_bw,tt,3.2,%,schematic\n")
    lines = datasheet_table.table(config, [values], DATASHEET_PARAMETERS).splitlines()
    assert lines[2].endswith("| extracted iritia_core |")
    assert lines[3].endswith("| model |")
