import re
import shutil
import tomllib
from pathlib import Path

import pytest

from rutmix.gain_estimate import Stage
from rutmix.records import (
    cell_views,
    combinations,
    conditions,
    corner_file,
    costliest,
    crossings_markdown,
    equal_corner,
    extremes,
    factor_settings,
    factor_split,
    factor_steps,
    gain_markdown,
    gain_table_markdown,
    load_config,
    main,
    own_corners,
    read_figures,
    read_status_table,
    row_misses,
    run_folder,
    search_section,
    target_misses,
    verdict,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "records"
SEARCH_CASES = CASES / "search"
FIGURES = {"rx": {"trim_code": 8, "trim_clipped": 0, "gain_high_db": 13.5},
           "band": {"trim_code": 8, "trim_clipped": 0, "gain_58_db": 12.9, "gain_62_db": 14.2},
           "stress": {"vce_max_v": 1.5}}


def config():
    return load_config("records/crossings.toml", root=CASES)


def test_config_and_includes():
    loaded = config()
    assert own_corners(loaded) == ["hot", "cold"]
    assert [corner["name"] for corner in loaded["corner"]] == ["tt", "hot", "cold"]
    assert [spec["name"] for spec in loaded["spec"]] == ["gain", "power", "feedthrough", "stress"]


def test_known_crossings_table():
    text, errors = crossings_markdown("records/crossings.toml", config(), CASES / "run", "make crossings")
    assert text == (CASES / "expected_crossings.md").read_text()
    assert errors == 2


def test_miss_is_marked_and_listed():
    text, _ = crossings_markdown("records/crossings.toml", config(), CASES / "run", "make crossings")
    assert "| gain | at least 12, at most 15 | dB | **16.1 miss** | 13.2 |" in text
    assert "- gain at hot: 16.1 dB against at least 12, at most 15" in text
    # a tt-only row is not a crossing's row
    assert "power" not in text


def test_error_is_recorded_and_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.chdir(CASES)
    output = tmp_path / "crossings.md"
    assert main(["crossings", "records/crossings.toml", "run", str(output)]) == 1
    assert "- stress at cold: 1 of 1 runs gave no value" in output.read_text()


def test_clean_run_passes(tmp_path, monkeypatch):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    shutil.rmtree(run / "cold")
    (run / "cold.log").unlink()
    shutil.copytree(run / "hot", run / "cold")
    shutil.copytree(run / "hot.lo_ft", run / "cold.lo_ft")
    monkeypatch.chdir(CASES)
    assert main(["crossings", "records/crossings.toml", str(run), str(tmp_path / "crossings.md")]) == 0


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(CASES)
    with pytest.raises(ValueError, match="no run folder"):
        crossings_markdown("records/crossings.toml", config(), tmp_path, "make crossings")
    assert main(["crossings", "records/crossings.toml", str(tmp_path), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst |\n|---|---|---|\n| gain | at least 12 | 13 |\n")
    with pytest.raises(ValueError, match="header"):
        read_status_table(table)
    with pytest.raises(ValueError):
        verdict("passed, more or less")


def test_figures_of_a_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim_code = 8\nworst HBT xchip.xq1\ngain_high_db = 13.46\nlevels_dbm -36 -34\n")
    assert read_figures(log) == {"trim_code": 8.0, "gain_high_db": 13.46}
    log.write_text("gain_high_db = nan\n")
    with pytest.raises(ValueError):
        read_figures(log)
    with pytest.raises(ValueError, match="not found"):
        read_figures(tmp_path / "none.log")


# gain table

# Each factor's cost when it alone is at hot's setting, and one more where the HBT and the
# temperature are both there
COSTS = {"MOS": -0.1, "HBT": -1.5, "passives": -0.6, "supply": -0.2, "temperature": -0.4}
INTERACTION = -0.3
CELLS = "* The cells of bench gain_parts\n* lna, extracted by Magic\n.subckt lna a b\n.ends\n* bias\n"


def chain_gain(corner):
    """The cases' chain gain at one corner, from which of hot's settings it holds."""
    tt, hot = (factor_settings({"name": name, **settings}) for name, settings in (
        ("tt", {"process": "tt", "vdd": 1.5, "temp": 27}),
        ("hot", {"process": "ss", "hbt": "wcs", "res": "bcs", "cap": "bcs", "vdd": 1.43, "temp": 85,
                 "params": {"vdd_ctrl": 1.08}})))
    settings = factor_settings(corner)
    at_hot = {factor for factor in COSTS if settings[factor] == hot[factor]}
    assert all(settings[factor] == tt[factor] for factor in set(COSTS) - at_hot)
    gain = 14.0 + sum(COSTS[factor] for factor in at_hot)
    return gain + (INTERACTION if {"HBT", "temperature"} <= at_hot else 0.0)


def gain_runs(tmp_path, skip=(), garble=()):
    """Run folders of the gain table's benches at every corner of the cases' configuration."""
    loaded = load_config("records/lna.toml", root=CASES)
    for corner in loaded["corner"]:
        name = corner["name"]
        gain = chain_gain(corner)
        slow = corner.get("hbt") == "wcs"
        trimmed = {"trim_code": 12 if slow else 6, "trim_clipped": 0, "lna_current_ma": 9.0,
                   "gain_high_db": gain, "lna_gain_high_db": gain + 5.0, "mixer_gain_high_db": -1.0,
                   "if_buffer_gain_high_db": -2.0, "lo_swing_high_v": 0.47, "power_mw": 45.0, "fixed_code": 6,
                   "lna_gain_trimmed_db": gain + 5.02}
        fixed = -1.5 if slow else 0.0
        trimmed.update({"fixed_gain_high_db": gain + fixed, "fixed_lna_gain_high_db": gain + 5.0 + fixed,
                        "fixed_mixer_gain_high_db": -1.0, "fixed_if_buffer_gain_high_db": -2.0})
        trimmed.update({f"lna_gain_code_{code}_db": gain + 5.0 + 0.1 * (code - trimmed["trim_code"])
                        for code in range(16)})
        if name in skip:
            continue
        folder = run_folder(tmp_path / "parts", "gain_parts", name)
        folder.mkdir(parents=True)
        values = "".join(f"{key} = {value:.4g}\n" for key, value in trimmed.items())
        if name in garble:
            values = re.sub(r"(?m)^gain_high_db = .*$", "gain_high_db = twelve", values)
        (folder / "command.log").write_text(values)
        (folder / "cells.spice").write_text(CELLS)
        if not corner["own"]:
            folder = run_folder(tmp_path / "trimmed", "lna_trimmed", name)
            folder.mkdir(parents=True)
            band = {f"lna_s21_{ghz}g_db": 16.0 - 0.2 * (ghz - 60) for ghz in (58, 59, 60, 61, 62)}
            band.update(trim_code=trimmed["trim_code"], lna_peak_ghz=57.5, lna_peak_db=16.5)
            (folder / "command.log").write_text("".join(f"{key} = {value:g}\n" for key, value in band.items()))
    return {"parts": tmp_path / "parts", "trimmed": tmp_path / "trimmed", "stages": tmp_path / "stages"}


def gain_table(runs):
    stages = [(Stage(name="Stage 2", re=3.57, inverse_gm=6.46, load_rppd=(200,), emitter_rppd=(30,)),
               "lna_gain_high_db")]
    factors = {"re": {"wcs": 1.27, "typ": 1.0, "bcs": 0.73}, "rppd": {"wcs": 1.1, "typ": 1.0, "bcs": 0.9}}
    return gain_table_markdown(load_config("records/lna.toml", root=CASES), runs, stages, factors,
                               "make gain_table", run_commit="abc1234", start="tt", end="hot")


def test_known_gain_table(tmp_path):
    text, errors = gain_table(gain_runs(tmp_path))
    assert errors == 0
    assert text == (CASES / "expected_gain_table.md").read_text()


def test_gain_table_split(tmp_path):
    text, _ = gain_table(gain_runs(tmp_path))
    # all five cost -3.1 dB; alone they sum to -2.8, taken last to -3.4
    assert "| HBT | typ to wcs | 12 | -1.50 | +0.00 | +0.00 | -1.50 | 6 | -1.80 | +0.00 | +0.00 | -1.80 |" in text
    assert "| temperature | 27 C to 85 C | 6 | -0.40 | +0.00 | +0.00 | -0.40 | 12 | -0.70 | +0.00 | +0.00 | -0.70 |" in text
    # at the fixed code the HBT costs its 1.5 dB more, which the trim gives back
    assert "| HBT | typ to wcs | -3.00 | +0.00 | +0.00 | -3.00 | -3.30 | +0.00 | +0.00 | -3.30 |" in text
    assert "| Sum of the five |  |  | -2.80 | +0.00 | +0.00 | -2.80 |  | -3.40 | +0.00 | +0.00 | -3.40 |" in text
    assert "| Left to interaction |  |  | -0.30 | +0.00 | +0.00 | -0.30 |  | +0.30 | +0.00 | +0.00 | +0.30 |" in text
    assert "| Change at the trimmed codes | -3.10 | +0.00 | +0.00 | -3.10 |" in text
    assert "| The trim at hot, code 12 against 6 | +1.50 | +0.00 | +0.00 | +1.50 |" in text
    assert ("Moved alone from tt, the five factors add up to -2.80 dB of the chain's gain at the trimmed codes, "
            "and moved last into hot to -3.40 dB.") in text
    assert ("Moved alone from tt, the factor that costs the chain most is the HBT corner at the trimmed codes "
            "(-1.50 dB) and the HBT corner at code 6 (-3.00 dB).") in text
    # a figure outside its row's limits at a locked corner is marked, and only there
    assert "- gain at hot: 10.9 dB against at least 12, at most 15" in text
    assert "at from_tt_hbt" not in text.split("## Misses")[1]
    assert "lna extracted from its layout, and bias from its schematic" in text


def test_factor_split_known_answer():
    steps = {"HBT": ("up_hbt", "down_hbt"), "temperature": ("up_temp", "down_temp")}
    figures = {"start": {"g": 14.0}, "end": {"g": 11.2}, "up_hbt": {"g": 12.5}, "down_hbt": {"g": 13.0},
               "up_temp": {"g": 13.6}, "down_temp": {"g": 11.9}}
    changes, total = factor_split(figures, steps, "g", "start", "end")
    assert total == pytest.approx(-2.8)
    assert changes["HBT"] == pytest.approx((-1.5, -1.8))
    assert changes["temperature"] == pytest.approx((-0.4, -0.7))
    del figures["down_temp"]["g"]
    with pytest.raises(ValueError, match="down_temp"):
        factor_split(figures, steps, "g", "start", "end")


@pytest.mark.parametrize("order", [["HBT", "temperature", "supply"], ["supply", "temperature", "HBT"]])
def test_costliest_factor_in_both_orders(order):
    values = {"HBT": (-1.5, -0.2), "temperature": (-0.4, -0.9), "supply": (0.1, -0.1)}
    changes = {factor: values[factor] for factor in order}
    assert costliest(changes, 0) == ("HBT", -1.5)
    assert costliest(changes, 1) == ("temperature", -0.9)


def test_factor_steps_need_one_corner_each_way():
    loaded = load_config("records/lna.toml", root=CASES)
    corners = loaded["corner"]
    with pytest.raises(ValueError, match="temperature"):
        factor_steps([corner for corner in corners if corner["name"] != "back_temp"], "tt", "hot")
    with pytest.raises(ValueError, match="HBT"):
        twin = dict(next(corner for corner in corners if corner["name"] == "from_tt_hbt"), name="again")
        factor_steps(corners + [twin], "tt", "hot")
    with pytest.raises(ValueError, match="share"):
        factor_steps(corners, "tt", "from_tt_hbt")
    with pytest.raises(ValueError, match="pad_side"):
        factor_settings({"name": "pad", "vdd": 1.5, "temp": 27, "params": {"pad_side": 3.6e-6}})


def test_gain_table_missing_run_is_an_error(tmp_path):
    text, errors = gain_table(gain_runs(tmp_path, skip={"back_mos"}))
    assert errors >= 2
    assert "- gain_parts at back_mos gave no figures" in text
    assert "Every bench gave its figures." not in text


def test_gain_table_garbled_run_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number|not finite"):
        gain_table(gain_runs(tmp_path, garble={"from_tt_supply"}))


def test_cell_views(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    assert cell_views(tmp_path) == {"lna": "extracted", "bias": "schematic"}
    (tmp_path / "cells.spice").write_text(".subckt lna a b\n.ends\n")
    with pytest.raises(ValueError, match="names no cell"):
        cell_views(tmp_path)
    with pytest.raises(ValueError, match="not found"):
        cell_views(tmp_path / "none")


def test_gain_table_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.chdir(CASES)
    arguments = ["gain-table", "--config=records/lna.toml", "--stages=none.toml", "--parts=parts",
                 "--trimmed=trimmed", "--stage-parts=stages", str(tmp_path / "gain_table.md")]
    assert main(arguments) == 1
    assert not (tmp_path / "gain_table.md").exists()


def test_crossings_rejects_a_bench_the_configuration_lacks(tmp_path):
    config = {"bench": [{"name": "rx"}], "spec": [], "corner": [{"name": "x", "own": True}]}
    with pytest.raises(ValueError):
        crossings_markdown("crossings.toml", config, tmp_path, "make crossings", benches={"missing_bench"})


def test_vars_of_includes_merge_and_the_including_file_wins(tmp_path):
    (tmp_path / "base.toml").write_text('[vars]\ntraining = ["tt"]\nvariant = "base"\n')
    (tmp_path / "record.toml").write_text('include = "base.toml"\n[vars]\ntraining = ["tt", "ss_cold"]\n')
    loaded = load_config("record.toml", root=tmp_path)
    assert loaded["vars"] == {"training": ["tt", "ss_cold"], "variant": "base"}
    assert load_config("base.toml", root=tmp_path)["vars"]["training"] == ["tt"]


def test_note_closes_the_first_paragraph():
    text, _ = crossings_markdown("records/crossings.toml", config(), CASES / "run", "make crossings",
                                 note="The last runs were made again.")
    assert "Misses and errors are listed as they came out. The last runs were made again.\n" in text



# the worst-combination search's conditions

def test_thirty_six_conditions_with_mos_and_control_following():
    found = combinations()
    assert len(found) == 36 and len({corner["name"] for corner in found}) == 36
    for corner in found:
        assert corner["process"] == {"typ": "tt", "wcs": "ss", "bcs": "ff"}[corner.get("hbt", "typ")]
        assert corner["params"] == {"vdd_ctrl": {1.43: 1.08, 1.57: 1.32}[corner["vdd"]]}
        assert corner.get("res") == corner.get("cap")
    named = {corner["name"]: corner for corner in found}
    assert named["hbt_wcs_rc_bcs_85c_1v57"] == {"name": "hbt_wcs_rc_bcs_85c_1v57", "process": "ss", "hbt": "wcs",
                                                "res": "bcs", "cap": "bcs", "vdd": 1.57, "temp": 85,
                                                "params": {"vdd_ctrl": 1.32}}
    assert "hbt" not in named["hbt_typ_rc_wcs_0c_1v43"] and named["hbt_typ_rc_wcs_0c_1v43"]["res"] == "wcs"


def test_equal_corner_matches_settings_not_names():
    locked = {"name": "ss_cold", "process": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "vdd": 1.43, "temp": 0,
              "params": {"vdd_ctrl": 1.08}}
    assert equal_corner(locked, combinations()) == "hbt_wcs_rc_wcs_0c_1v43"
    assert equal_corner(dict(locked, params={"vdd_ctrl": 1.2}), combinations()) is None
    assert equal_corner(dict(locked, cap="bcs"), combinations()) is None
    with pytest.raises(ValueError):
        equal_corner({"name": "broken", "process": "ss", "temp": 0}, combinations())


def test_committed_corner_file_is_the_generators():
    base = load_config("records/crossings.toml", root=ROOT)
    text = corner_file("records/crossings.toml", base, "records/combination_corners.toml")
    assert (ROOT / "records/combination_corners.toml").read_text() == text


def test_corner_file_leaves_out_conditions_already_held():
    base = load_config("records/crossings.toml", root=SEARCH_CASES)
    text = corner_file("records/crossings.toml", base, "records/corners.toml")
    corners = tomllib.loads(text)["corner"]
    assert len(corners) == 34
    assert "# hbt_wcs_rc_wcs_0c_1v43 runs as ss_cold" in text
    assert "# hbt_bcs_rc_typ_85c_1v43 runs as hot_low" in text
    generated = {corner["name"]: corner for corner in corners}
    assert generated["hbt_bcs_rc_wcs_0c_1v57"] == {"name": "hbt_bcs_rc_wcs_0c_1v57", "process": "ff", "hbt": "bcs",
                                                   "res": "wcs", "cap": "wcs", "vdd": 1.57, "temp": 0,
                                                   "params": {"vdd_ctrl": 1.32}}


# a project with its runs

def project(tmp_path):
    shutil.copytree(SEARCH_CASES, tmp_path, dirs_exist_ok=True)
    base = load_config("records/crossings.toml", root=tmp_path)
    text = corner_file("records/crossings.toml", base, "records/corners.toml")
    (tmp_path / "records/corners.toml").write_text(text)
    return load_config("records/combinations.toml", root=tmp_path), base


def write_runs(tmp_path, config, base, changes=None, skip=()):
    """command.log files of every bench at every condition, the crossings in their own folders."""
    crossings = {corner["name"] for corner in base["corner"] if corner["own"]}
    changes = changes or {}
    for corner in config["corner"]:
        name = corner["name"]
        folder = tmp_path / "run" / name if name in crossings else tmp_path / "run" / "search"
        for bench, figures in FIGURES.items():
            if (bench, name) in skip:
                continue
            values = dict(figures, **changes.get((bench, name), {}))
            log = run_folder(folder, bench, name, {"vdd": 1.57} if bench == "stress" else None) / "command.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        (folder / "spec" / "values.csv").write_text("row,corner,netlist\ngain,x,schematic\n")
    return {"crossing": tmp_path / "run", "search": tmp_path / "run" / "search"}


def test_conditions_sets_and_training(tmp_path):
    config, base = project(tmp_path)
    found = {item["name"]: item for item in conditions(config, base)}
    assert len(found) == 38
    assert (found["tt"]["set"], found["tt"]["combination"], found["tt"]["training"]) == ("locked", None, True)
    assert (found["ss_cold"]["set"], found["ss_cold"]["combination"], found["ss_cold"]["training"]) == \
        ("locked", "hbt_wcs_rc_wcs_0c_1v43", False)
    assert (found["hot_low"]["set"], found["hot_low"]["training"]) == ("crossing", True)
    assert found["hbt_typ_rc_bcs_0c_1v57"]["set"] == "search"


def test_training_defaults_to_the_locked_corners(tmp_path):
    config, base = project(tmp_path)
    del config["vars"]["training"]
    training = [item["name"] for item in conditions(config, base) if item["training"]]
    assert training == ["tt", "ss_cold"]


@pytest.mark.parametrize("training", [["tt", "nokit_corner"], "tt", [1, 2]])
def test_bad_training_list_fails(tmp_path, training):
    config, base = project(tmp_path)
    config["vars"]["training"] = training
    with pytest.raises(ValueError):
        conditions(config, base)


def test_stale_corner_file_fails(tmp_path):
    config, base = project(tmp_path)
    config["corner"] = [corner for corner in config["corner"] if corner["name"] != "hbt_typ_rc_wcs_85c_1v57"]
    with pytest.raises(ValueError, match="hbt_typ_rc_wcs_85c_1v57"):
        conditions(config, base)


# judging

def test_row_misses_both_sides_and_inside():
    rows = [{"name": "gain", "figure": "rx.gain_high_db", "min": 12, "max": 15},
            {"name": "vce", "figure": "stress.vce_max_v", "max": 1.6}]
    assert row_misses(rows, {"rx": {"gain_high_db": 13.0}, "stress": {"vce_max_v": 1.59}}) == []
    assert row_misses(rows, {"rx": {"gain_high_db": 11.9}, "stress": {"vce_max_v": 1.61}}) == \
        [(rows[0], 11.9), (rows[1], 1.61)]
    assert row_misses(rows, {"rx": {"gain_high_db": 15.1}, "stress": {"vce_max_v": -1.7}}) == [(rows[0], 15.1)]
    with pytest.raises(ValueError, match="vce"):
        row_misses(rows, {"rx": {"gain_high_db": 13.0}, "stress": {}})


def test_plan_targets():
    assert target_misses(2, 12.5, 1.57) == [] and target_misses(12, 14.5) == []
    assert target_misses(0, 13.0) == [("code", 0, "2 to 12")]
    assert [miss[0] for miss in target_misses(1, 12.4, 1.58)] == ["code", "gain", "Vce"]
    assert [miss[0] for miss in target_misses(13, 14.6)] == ["code", "gain"]
    assert target_misses(7, 7.25) == [("gain", 7.25, "12.5 to 14.5 dB")]
    # a gain with its sign swapped is no pass
    assert target_misses(7, -13.5)[0][0] == "gain"


@pytest.mark.parametrize("values", [{"a": 12.1, "b": 14.9, "c": 13.0}, {"c": 13.0, "b": 14.9, "a": 12.1}])
def test_extremes_in_both_orders(values):
    assert extremes(values) == (12.1, "a", 14.9, "b")


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": 1.0, "b": "13"}])
def test_extremes_bad_input_fails(values):
    with pytest.raises(ValueError):
        extremes(values)


def test_run_folder_of_a_row_at_the_high_supply(tmp_path):
    assert run_folder(tmp_path, "stress", "tt", {"vdd": 1.57}) == tmp_path / "spec/stress/tt_vdd_1.57"
    assert run_folder(tmp_path, "rx", "tt") == tmp_path / "spec/rx/tt"
    with pytest.raises(ValueError):
        run_folder(tmp_path, "stress", "tt", {"vdd": [1.43, 1.57]})


# the record's section

def test_search_section_known_misses(tmp_path):
    config, base = project(tmp_path)
    changes = {("rx", "hbt_wcs_rc_bcs_85c_1v57"): {"gain_high_db": 12.3, "trim_code": 13},
               ("band", "hbt_wcs_rc_bcs_85c_1v57"): {"trim_code": 13},
               ("band", "tt"): {"gain_62_db": 15.03},
               ("stress", "hot_low"): {"vce_max_v": 1.58},
               ("stress", "pad"): {"vce_max_v": 1.65}}
    runs = write_runs(tmp_path, config, base, changes)
    text, errors = search_section(config, base, runs)
    assert errors == 0
    assert "| tt | locked | typ | typ | 1.50 V | 27 C | training | 8 | 12.90 | 13.50 | 15.03 | 1.500 | band_62 |" in text
    assert ("| hbt_wcs_rc_bcs_85c_1v57 | search | wcs | bcs | 1.57 V | 85 C | held out | 13 | 12.90 | 12.30 | 14.20 "
            "| 1.500 | plan code, plan gain |") in text
    assert "| hot_low | crossing and search | bcs | typ | 1.43 V | 85 C | training | 8 |" in text
    assert "| ss_cold | locked and search |" in text
    misses = text.split("### Misses of the worst combinations")[1].split("###")[0]
    assert misses.strip().splitlines() == [
        "- band_62 at tt: 15.03 dB against at least 12, at most 15",
        "- plan's Vce at hot_low: 1.58 against at most 1.57 V",
        "- stress at pad: 1.65 V against at most 1.6 at vdd 1.57",
        "- plan's Vce at pad: 1.65 against at most 1.57 V",
        "- plan's code at hbt_wcs_rc_bcs_85c_1v57: 13 against 2 to 12",
        "- plan's gain at hbt_wcs_rc_bcs_85c_1v57: 12.3 against 12.5 to 14.5 dB",
    ]
    assert "| Gain at 60 GHz, dB | 12.30 | hbt_wcs_rc_bcs_85c_1v57 | 13.50 | tt |" in text
    # a tt-only row is not judged at every condition
    assert "power" not in text and "gain_samples" not in text


def test_search_section_counts_a_missing_or_garbled_run(tmp_path):
    config, base = project(tmp_path)
    runs = write_runs(tmp_path, config, base, {("rx", "pad"): {"gain_high_db": "nan"}},
                      skip={("band", "hbt_typ_rc_typ_0c_1v43")})
    text, errors = search_section(config, base, runs)
    assert errors == 2
    assert "- band at hbt_typ_rc_typ_0c_1v43:" in text
    assert "- rx at pad:" in text and "is not finite" in text
    assert "| hbt_typ_rc_typ_0c_1v43 | search | typ | typ | 1.43 V | 0 C | held out | 8 | error | 13.50 | error |" in text


def test_search_section_counts_a_bench_that_stopped_short(tmp_path):
    config, base = project(tmp_path)
    runs = write_runs(tmp_path, config, base)
    log = run_folder(runs["search"], "band", "tt") / "command.log"
    log.write_text("trim_code = 8\ntrim_clipped = 0\ngain_58_db = 12.9\n")
    text, errors = search_section(config, base, runs)
    assert errors == 1
    assert "- band at tt: no gain_62_db in" in text


def test_later_search_run_replaces_an_earlier_one(tmp_path):
    config, base = project(tmp_path)
    runs = write_runs(tmp_path, config, base)
    (run_folder(runs["search"], "band", "tt") / "command.log").write_text("trim_code = 8\n")
    later = tmp_path / "rest"
    log = run_folder(later, "band", "tt") / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("trim_code = 8\ntrim_clipped = 0\ngain_58_db = 12.1\ngain_62_db = 13.2\n")
    (later / "spec" / "values.csv").write_text("row,corner,netlist\nband_62,tt,schematic\n")
    text, errors = search_section(config, base, {"crossing": runs["crossing"], "search": [runs["search"], later]})
    assert errors == 0
    assert "| tt | locked | typ | typ | 1.50 V | 27 C | training | 8 | 12.10 | 13.50 | 13.20 |" in text
    # a stopped run has no values.csv, and the later folder's names the netlist
    (runs["search"] / "spec" / "values.csv").unlink()
    text, errors = search_section(config, base, {"crossing": runs["crossing"], "search": [runs["search"], later]})
    assert errors == 0 and "Its figures are from the schematic." in text
    (later / "spec" / "values.csv").unlink()
    text, errors = search_section(config, base, {"crossing": runs["crossing"], "search": [runs["search"], later]})
    assert errors == 1 and "no search run folder has spec/values.csv" in text
    (later / "spec" / "values.csv").write_text("row,corner,netlist\nband_62,tt,schematic\n")
    # the earlier, broken log alone is an error
    _, errors = search_section(config, base, {"crossing": runs["crossing"], "search": [later, runs["search"]]})
    assert errors == 1


def test_search_section_flags_benches_that_picked_different_codes(tmp_path):
    config, base = project(tmp_path)
    runs = write_runs(tmp_path, config, base, {("band", "tt"): {"trim_code": 9}})
    text, errors = search_section(config, base, runs)
    assert errors == 1
    assert "- the rx and band benches picked codes 8 and 9 at tt" in text


# the search's quick table of trimmed gain

def write_gain_runs(tmp_path, config, changes=None, skip=()):
    for corner in config["corner"]:
        if corner["name"] in skip:
            continue
        values = dict(FIGURES["rx"], **(changes or {}).get(corner["name"], {}))
        log = run_folder(tmp_path / "gain", "gain", corner["name"]) / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    return tmp_path / "gain"


def test_quick_gain_table_known_rows(tmp_path):
    config, base = project(tmp_path)
    run = write_gain_runs(tmp_path, config, {"hbt_wcs_rc_bcs_0c_1v43": {"trim_code": 15, "trim_clipped": 1,
                                                                       "gain_high_db": 11.96},
                                             "hbt_bcs_rc_bcs_0c_1v57": {"trim_code": 3, "gain_high_db": 14.6}})
    text, errors = gain_markdown(config, base, run, "make combinations_gain")
    assert errors == 0
    assert "| ss_cold | locked and search | held out | 8 | 13.50 |  |" in text
    assert ("| hbt_wcs_rc_bcs_0c_1v43 | search | held out | 15 clipped | 11.96 | "
            "gain, plan code, plan gain |") in text
    assert "| hbt_bcs_rc_bcs_0c_1v57 | search | held out | 3 | 14.60 | plan gain |" in text
    assert "| Gain at 60 GHz, dB | 11.96 | hbt_wcs_rc_bcs_0c_1v43 | 14.60 | hbt_bcs_rc_bcs_0c_1v57 |" in text
    assert "| Code | 3 | hbt_bcs_rc_bcs_0c_1v57 | 15 | hbt_wcs_rc_bcs_0c_1v43 |" in text


def test_quick_gain_table_missing_run_fails(tmp_path, monkeypatch):
    config, base = project(tmp_path)
    run = write_gain_runs(tmp_path, config, skip={"pad"})
    text, errors = gain_markdown(config, base, run, "make combinations_gain")
    assert errors == 1 and "- gain at pad:" in text
    monkeypatch.chdir(tmp_path)
    output = tmp_path / "gain.md"
    assert main(["combinations-gain", "records/combinations.toml", "records/crossings.toml", str(run), str(output)]) == 1
    assert output.is_file()


def test_quick_gain_table_without_a_figure_fails(tmp_path):
    config, base = project(tmp_path)
    run = write_gain_runs(tmp_path, config)
    (run_folder(run, "gain", "tt") / "command.log").write_text("trim_code = 8\ntrim_clipped = 0\n")
    text, errors = gain_markdown(config, base, run, "make combinations_gain")
    assert errors == 1 and "has no gain_high_db" in text
