import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from results_table import datasheet_table, table  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/throic.limits.toml"


def rows(folder, values, pending_text=""):
    pending = folder / "pending"
    pending.write_text(pending_text)
    text = datasheet_table(values, LIMITS, pending, "extracted core")
    return {line.split(" | ")[0].strip("| "): [cell.strip() for cell in line.strip("|").split("|")]
            for line in text.splitlines()[2:]}


def test_each_corner_gets_its_own_column(tmp_path):
    inl = rows(tmp_path, CASES / "records_values.csv")["inl"]
    assert inl[3:6] == ["0.02", "0.61", "0.03"]
    assert inl[6:] == ["inl bench", "extracted core", "missed"]


def test_a_spread_reads_lowest_to_highest(tmp_path):
    tz = rows(tmp_path, CASES / "records_values.csv")["transimpedance"]
    assert tz[3] == "37 to 38 (2 points)"
    assert tz[4:6] == ["", ""]
    assert tz[8] == "met"


def test_a_point_outside_either_bar_is_missed(tmp_path):
    for order in ([36.5, 37.5], [37.5, 36.5], [38.5, 37.5], [37.5, 38.5]):
        values = tmp_path / "values.csv"
        values.write_text("row,where,value,unit,netlist\n" + "".join(
            f"transimpedance,tt temp={index} vdd=1.2,{value},mV/nA,schematic\n" for index, value in enumerate(order)))
        assert rows(tmp_path, values)["transimpedance"][8] == "missed"


def test_stretch_pending_and_unrun_rows_say_so(tmp_path):
    table = rows(tmp_path, CASES / "records_values.csv", "throic:spec:model_agreement  no model yet\n")
    assert table["noise_stretch"][8] == "stretch, missed"
    assert table["model_agreement"][7:] == ["model and extracted core", "met, pending"]
    assert table["power"][7:] == ["", "not yet run"]


def test_garbled_missing_or_misplaced_figures_fail(tmp_path):
    with pytest.raises(SystemExit):
        rows(tmp_path, CASES / "records_values_garbled.csv")
    with pytest.raises(SystemExit):
        rows(tmp_path, tmp_path / "absent.csv")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ninl,hot_corner,0.02,% FS,schematic\n")
    with pytest.raises(SystemExit):
        rows(tmp_path, values)


def test_readme_table_names_each_rows_view_and_verdict(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    text = table(CASES / "records_values.csv", LIMITS, pending, "extracted core")
    found = {line.split(" | ")[0].strip("| "): [cell.strip() for cell in line.strip("|").split("|")]
             for line in text.splitlines()[2:]}
    assert found["inl"][4:] == ["extracted core", "missed"]
    assert found["noise_stretch"][5] == "stretch, missed"
    assert found["model_agreement"][4] == "model and extracted core"


def test_rows_carry_their_benchs_view_and_the_projects_own_rows_are_listed(tmp_path):
    config = tmp_path / "throic.toml"
    config.write_text('[[spec]]\nname = "model_function"\nfigure = "model.signal_v"\nmin = 0.252\nmax = 0.348\n'
                      'unit = "V"\n')
    pending = tmp_path / "pending"
    pending.write_text("")
    text = datasheet_table(CASES / "records_values.csv", LIMITS, pending, "extracted core", config)
    found = {line.split(" | ")[0].strip("| "): [cell.strip() for cell in line.strip("|").split("|")]
             for line in text.splitlines()[2:]}
    assert found["startup"][7] == ""
    assert found["model_function"][1:3] == ["at least 0.252, at most 0.348", "V"]
    readme = table(CASES / "records_values.csv", LIMITS, pending, "extracted core", config)
    assert "| model_function |" in readme


def test_views_of_the_startup_offset_and_model_rows():
    from results_table import bench_view
    assert bench_view({"name": "startup", "figure": "startup.iref_ratio"}, "extracted core") == "reference schematic alone"
    assert bench_view({"name": "offset", "figure": "offset.held_v"}, "extracted core") == "extracted core with mismatch"
    assert bench_view({"name": "model_function", "figure": "model.signal_v"}, "extracted core").startswith("model on")
    assert bench_view({"name": "inl", "figure": "inl.inl_pct"}, "extracted core") == "extracted core"
