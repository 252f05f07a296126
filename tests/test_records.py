import shutil
from pathlib import Path

import pytest

from rutmix.records import (
    crossings_markdown,
    load_config,
    main,
    own_corners,
    read_figures,
    read_status_table,
    verdict,
)

CASES = Path(__file__).parent / "cases" / "records"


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

def gain_table(monkeypatch, runs=None):
    from rutmix.gain_estimate import Stage
    from rutmix.records import gain_table_markdown

    monkeypatch.chdir(CASES)
    configs = {"crossings": config(), "lna": load_config("records/lna.toml", root=CASES)}
    runs = runs or {name: f"gain/{name}" for name in ("rx", "fixed", "trimmed", "parts")}
    stages = [(Stage(name="Stage 2", re=3.57, inverse_gm=6.46, load_rppd=(200,), emitter_rppd=(30,)),
               "lna_gain_high_db")]
    factors = {"re": {"wcs": 1.27, "typ": 1.0, "bcs": 0.73}, "rppd": {"wcs": 1.1, "typ": 1.0, "bcs": 0.9}}
    return gain_table_markdown(configs, runs, stages, factors, "make gain_table")


def test_known_gain_table(monkeypatch):
    text, errors = gain_table(monkeypatch)
    assert text == (CASES / "expected_gain_table.md").read_text()
    # cold has no rx run
    assert errors == 1


def test_gain_table_rows(monkeypatch):
    text, _ = gain_table(monkeypatch)
    # 200 / (30 + 3.57 x 0.73 + 6.46) against 200 / 40.03 is +0.21 dB
    assert "| hot | 0.73 | 1.00 | +0.21 | +0.92 |" in text
    assert "| HBT wcs | 8 | 11.90 | -3.30 | 52.5 | 16.00 | 10.00 |" in text
    assert "| hot | 0 clipped | 9.50 | 22.00 | -1.90 | -2.40 | 0.48 | **15.50 miss** |" in text
    assert "- gain at hot: 15.5 dB against at least 12, at most 15" in text


def test_gain_table_without_runs_fails(monkeypatch, tmp_path):
    runs = {name: str(tmp_path / name) for name in ("rx", "fixed", "trimmed", "parts")}
    text, errors = gain_table(monkeypatch, runs)
    assert errors >= 5
    assert "Every bench gave its figures." not in text


def test_gain_table_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.chdir(CASES)
    runs = [f"--{name}=gain/{name}" for name in ("rx", "fixed", "trimmed", "parts")]
    arguments = ["gain-table", "--crossings=records/crossings.toml", "--lna=records/lna.toml",
                 "--stages=none.toml"] + runs + [str(tmp_path / "gain_table.md")]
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
