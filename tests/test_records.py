import pathlib
import sys
import types

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

from records import (columns_allowed, design_fingerprint, inl_residuals, layout_area_um2, layout_mim_um2,  # noqa: E402
                     linearity_currents, margin, model_outputs, netlist_mim_um2, parse_run, phases_deck, run_figures,
                     noise_section, stale, start_section, where, worst)
from throic import MeasurementError  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
TZ_ROW = {"name": "transimpedance", "min": 36.9375, "max": 38.0625}
NOISE_ROW = {"name": "noise", "max": 30000}

SAID = """noise tt temp=-40.0: readout_e=19552, cint_pf=1.3093
row noise, met on the schematic: 19552 e- rms (at most 30000) at tt temp=-40.0
row noise_stretch, missed on the schematic: 19552 e- rms (at most 20000) at tt temp=-40.0
Not a sign-off. Schematic of ref, inj, shf; runs in build/records/noise/tt_-40/spec
"""


def test_linearity_currents_span_the_range():
    currents = linearity_currents()
    assert len(currents) >= 50
    assert currents[0] == pytest.approx(0.01)
    assert currents[-1] == pytest.approx(8.0)
    assert currents == sorted(set(currents))


def test_margin_is_negative_outside_either_bar():
    assert margin(37.5, TZ_ROW) == pytest.approx(0.5625)
    assert margin(38.5, TZ_ROW) == pytest.approx(-0.4375)
    assert margin(36.5, TZ_ROW) == pytest.approx(-0.4375)
    assert margin(31000, NOISE_ROW) == pytest.approx(-1000)


def test_worst_transimpedance_in_either_order():
    assert worst([37.4, 38.2], TZ_ROW) == 38.2
    assert worst([38.2, 37.4], TZ_ROW) == 38.2
    assert worst([36.8, 37.9], TZ_ROW) == 36.8
    assert worst([37.9, 36.8], TZ_ROW) == 36.8


def test_worst_of_a_lone_maximum_is_the_largest():
    assert worst([21000, 25000], NOISE_ROW) == 25000
    assert worst([25000, 21000], NOISE_ROW) == 25000


@pytest.mark.parametrize("values, row", [
    ([], TZ_ROW),
    (["x"], TZ_ROW),
    ([float("nan")], TZ_ROW),
    ([37.5], {"name": "bare"}),
])
def test_worst_without_values_or_limit_fails(values, row):
    with pytest.raises(MeasurementError):
        worst(values, row)


def test_residuals_of_a_bow_keep_their_sign():
    residuals = inl_residuals([0, 1, 2], [0.18, 0.21, 0.18])
    assert residuals == pytest.approx([-100 * 0.01 / 0.3, 100 * 0.02 / 0.3, -100 * 0.01 / 0.3])


def test_residuals_of_a_line_are_zero():
    currents = [0.01, 1, 2, 4, 8]
    outputs = [0.18 + 0.0375 * current for current in currents]
    assert inl_residuals(currents, outputs) == pytest.approx([0] * 5, abs=1e-9)


@pytest.mark.parametrize("currents, outputs", [
    ([0, 1], [0.1, 0.2]),
    ([0, 1, 2], [0.1, 0.2]),
    ([0, 1, 2], [0.1, "x", 0.3]),
])
def test_residuals_need_three_readable_points(currents, outputs):
    with pytest.raises(MeasurementError):
        inl_residuals(currents, outputs)


def test_run_summary_gives_verdicts_and_view():
    verdicts, view = parse_run(SAID, "noise", "tt")
    assert verdicts == {"noise": "met", "noise_stretch": "missed"}
    assert view.startswith("extracted ")
    assert view.endswith("schematic ref, inj, shf")
    _, view = parse_run(SAID.replace("Schematic of ref", "Schematic of sg13g2_inv_2, ref"), "noise", "tt")
    assert view.endswith("schematic ref, inj, shf, with the kit's sg13g2_inv_2 netlists")


@pytest.mark.parametrize("said", [
    "noise tt temp=125.0: run failed; see build/x/run.log\nNot a sign-off. Schematic of ref; runs in x\n",
    "noise ss_cold temp=125.0: readout_e=1\nNot a sign-off. Schematic of ref; runs in x\n",
    "noise tt temp=125.0: readout_e=1\n",
    "",
])
def test_run_without_figures_or_view_fails(said):
    with pytest.raises(MeasurementError):
        parse_run(said, "noise", "tt")


def write_run(folder, bench, name, text):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    return run


def test_figures_come_from_the_run_folder(tmp_path):
    run = write_run(tmp_path, "noise", "tt_temp_27.0", "estimate\nreadout_e = 20863\ncint_pf = 1.31\n")
    assert run_figures(tmp_path, "noise", ["readout_e"]) == (run, {"readout_e": 20863.0})


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "noise", "tt_temp_27.0", "readout_e = nothing\n")
    with pytest.raises(MeasurementError):
        run_figures(tmp_path, "noise", ["readout_e"])


def test_two_run_folders_fail(tmp_path):
    write_run(tmp_path, "noise", "tt_temp_27.0", "readout_e = 1\n")
    write_run(tmp_path, "noise", "tt_temp_125.0", "readout_e = 2\n")
    with pytest.raises(MeasurementError):
        run_figures(tmp_path, "noise", ["readout_e"])


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_figures(tmp_path, "noise", ["readout_e"])


def test_phases_are_saved_and_written():
    deck = phases_deck((CASES / "records_frame.sp").read_text()).splitlines()
    phases = " v(rst) v(rstd) v(clamp) v(intg) v(sh)"
    assert deck[1] == ".save v(aout) v(xcol.out)" + phases
    assert deck[4] == "wrdata frame_wave.txt v(xcol.out) v(aout)" + phases


def test_frame_bench_that_writes_nothing_fails():
    with pytest.raises(MeasurementError):
        phases_deck((CASES / "records_frame_garbled.sp").read_text())


def test_netlist_mim_counts_copies_and_units():
    assert netlist_mim_um2(CASES / "records_mim.spice") == pytest.approx(2 * 10 * 20 + 5 * 5)


@pytest.mark.parametrize("name", ["records_mim_garbled.spice", "records_mim_garbled_size.spice",
                                  "records_mim_absent.spice"])
def test_netlist_mim_without_sizes_or_file_fails(name):
    with pytest.raises(MeasurementError):
        netlist_mim_um2(CASES / name)


def gds(path, boxes):
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("top")
    for (layer, datatype), box in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(klayout.db.DBox(*box))
    layout.write(str(path))
    return path


def test_layout_mim_merges_overlaps_and_skips_other_layers(tmp_path):
    boxes = [((36, 0), (0, 0, 10, 20)), ((36, 0), (5, 0, 15, 20)), ((8, 0), (0, 0, 100, 100))]
    path = gds(tmp_path / "block.gds", boxes)
    assert layout_mim_um2(path) == pytest.approx(15 * 20)


def test_layout_without_mim_has_none(tmp_path):
    assert layout_mim_um2(gds(tmp_path / "block.gds", [((8, 0), (0, 0, 10, 10))])) == 0


def test_layout_area_is_the_bounding_box(tmp_path):
    path = gds(tmp_path / "block.gds", [((36, 0), (0, 0, 10, 20)), ((8, 0), (-5, 10, 30, 40))])
    assert layout_area_um2(path) == pytest.approx(35 * 40)


@pytest.mark.parametrize("measure", [layout_mim_um2, layout_area_um2])
def test_missing_or_garbled_layout_fails(tmp_path, measure):
    with pytest.raises(MeasurementError):
        measure(tmp_path / "absent.gds")
    (tmp_path / "garbled.gds").write_text("not a layout")
    with pytest.raises(MeasurementError):
        measure(tmp_path / "garbled.gds")


def test_columns_allowed_by_the_recommended_total():
    assert columns_allowed(3188) == 54
    assert columns_allowed(1594) == 109
    with pytest.raises(MeasurementError):
        columns_allowed(0)


def test_model_outputs_must_match_the_currents(tmp_path):
    model = types.SimpleNamespace(run_model=lambda figures, currents, code, folder: [0.2] * (len(currents) - 1))
    with pytest.raises(MeasurementError):
        model_outputs(model, {}, [1.0, 2.0], 16, tmp_path)


def test_model_is_given_amperes():
    model = types.SimpleNamespace(run_model=lambda figures, currents, code, folder: [0.18 + 37.5e6 * current
                                                                                     for current in currents])
    assert model_outputs(model, {}, [2.0, 8.0], 16, None) == pytest.approx([0.255, 0.48])


def test_fingerprint_follows_the_sources_only(tmp_path):
    (tmp_path / "xschem").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "xschem/opamp.sch").write_text("C {cap_cmim.sym} w=22u\n")
    (tmp_path / "benches/noise.sp").write_text("noise bench\n")
    first = {key: design_fingerprint(key, tmp_path) for key in ("noise", "inl")}
    (tmp_path / "notes.md").write_text("not a source\n")
    assert {key: design_fingerprint(key, tmp_path) for key in ("noise", "inl")} == first
    (tmp_path / "benches/noise.sp").write_text("noise bench, changed\n")
    assert design_fingerprint("noise", tmp_path) != first["noise"]
    assert design_fingerprint("inl", tmp_path) == first["inl"]
    (tmp_path / "xschem/opamp.sch").write_text("C {cap_cmim.sym} w=26u\n")
    assert design_fingerprint("inl", tmp_path) != first["inl"]


def test_records_of_other_sources_are_listed():
    kept = {
        "noise": {"date": "d", "result": [{"corner": "tt", "at": {"temp": 27}, "sources": "noise", "design": "a"},
                                          {"corner": "tt", "at": {"temp": 85}, "sources": "noise", "design": "b"}]},
        "mim": {"date": "d", "result": {"sources": "mim", "design": "c"}},
        "inl": {"date": "d", "result": [{"corner": "ff_hot", "at": {}}]},
    }
    found = stale(kept, {"noise": "a", "mim": "c", "inl": "d"})
    assert len(found) == 2
    assert any("noise at tt, 85 C" in line for line in found)
    assert any("inl at ff_hot" in line and "unknown" in line for line in found)
    assert len(stale(kept, {"noise": "b", "mim": "c", "inl": "d"})) == 2
    assert len(stale(kept, {"noise": "b", "inl": "d"})) == 3


def test_record_conditions_read_as_units():
    assert where({"corner": "ss_cold", "at": {"temp": -40, "vdd": 1.08}}) == "ss_cold, -40 C, 1.08 V"
    assert where({"corner": "tt", "at": {}}) == "tt"


def start_record(corner, error):
    figures = {"shift_sigmas": 4.5, "reference_points": 1, "intended_nb_v": 0.2158, "nb_ramp_v": 0.2159,
               "pb_ramp_v": 0.65, "unit_ramp_na": 94.8, "unit_end_na": 94.3, "start_mv": error}
    return {"corner": corner, "at": {"temp": -40}, "command": f"signoff sim x start_shifted --corner {corner}",
            "view": "schematic ref", "figures": figures}


def test_start_records_judge_each_run_against_the_row():
    lines, failures = start_section([start_record("ss_cold", 0.1), start_record("ff_hot", 5.4)])
    rows = [line for line in lines if line.startswith("| ss_cold") or line.startswith("| ff_hot")]
    assert "| met |" in rows[0] and "| 215.8 | 215.9 |" in rows[0]
    assert "| missed |" in rows[1]
    assert failures == ["start at ff_hot, -40 C: start_mv 5.4 mV, row column_start missed"]


def test_a_failed_start_run_is_listed():
    failed = {"corner": "ss_cold", "at": {"temp": -40}, "command": "signoff sim x", "error": "NB sits at 145 mV"}
    lines, failures = start_section([failed, start_record("ff_hot", 0.1)])
    assert any("run failed" in line for line in lines)
    assert failures == ["start at ss_cold, -40 C: NB sits at 145 mV"]


def test_figures_of_a_command_bench_are_read_from_its_log(tmp_path):
    run = tmp_path / "spec" / "start_shifted" / "ss_cold_temp_-40.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text("start: ramp took 69.8 s of CPU\nstart_mv = 5.4892\nreference_points = 1\n")
    assert run_figures(tmp_path, "start_shifted", ["start_mv", "reference_points"]) == \
        (run, {"start_mv": 5.4892, "reference_points": 1.0})


def noise_record(temp, readout, from_one, from_hundredth):
    return {"corner": "tt", "at": {"temp": temp}, "command": "signoff sim", "view": "schematic inj",
            "verdicts": {"noise": "met", "noise_stretch": "missed"},
            "figures": {"readout_e": readout, "readout_from_1hz_e": from_one, "readout_from_0p01hz_e": from_hundredth}}


NOISE_ROWS = {"noise": {"name": "noise", "max": 30000, "unit": "e- rms"},
              "noise_stretch": {"name": "noise_stretch", "max": 20000, "unit": "e- rms"}}


def test_noise_starts_are_tabled_with_the_margin_of_their_row():
    records = [noise_record(27, 21000, 19000, 23000), noise_record(85, 1, 1, 1), noise_record(125, 24000, 22000, 26000)]
    lines, failures = noise_section(records, NOISE_ROWS)
    assert not failures
    assert "| tt | 125 | 22000 | 24000 | 26000 | 20.0 % |" in lines
    assert "| tt | 27 | 19000 | 21000 | 23000 | -5.0 % |" in lines
    assert not any(line.startswith("| tt | 85 | 1 | 1 | 1 |") for line in lines)


def test_noise_record_without_a_start_fails():
    record = noise_record(125, 24000, 22000, 26000)
    del record["figures"]["readout_from_0p01hz_e"]
    _, failures = noise_section([record], NOISE_ROWS)
    assert any("readout_from_0p01hz_e" in failure for failure in failures)
