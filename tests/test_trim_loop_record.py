import shutil
from pathlib import Path

import pytest

from rutmix.records import corner_file, load_config, loop_run, main, trim_loop_markdown

CASES = Path(__file__).parent / "cases" / "records"
GOOD = {"routine_code": 8, "loop_code": 8, "search_us": 3.363, "code_error": 0, "loop_gain_db": 13.5}
CELLS = "* The cells of bench trim_loop\n* lna, extracted by Magic\n.subckt lna a b\n.ends\n* bias\n"


def project(tmp_path):
    """The search cases' conditions with the trim loop's rows and 3 samples at tt and ss_cold."""
    shutil.copytree(CASES / "search", tmp_path, dirs_exist_ok=True)
    shutil.copytree(CASES / "loop", tmp_path, dirs_exist_ok=True)
    base = load_config("records/crossings.toml", root=tmp_path)
    (tmp_path / "records/corners.toml").write_text(corner_file("records/crossings.toml", base, "records/corners.toml"))
    return load_config("records/trim_loop.toml", root=tmp_path), base


def labels(config):
    names = [corner["name"] for corner in config["corner"]]
    return names + [f"{corner}_sample_{number}" for corner in ("tt", "ss_cold") for number in (1, 2, 3)]


def write_runs(tmp_path, config, changes=None, skip=()):
    """A run folder of the trim_loop bench at every condition and sample."""
    run = tmp_path / "run"
    for name in labels(config):
        if name in skip:
            continue
        folder = run / "spec" / "trim_loop" / name
        folder.mkdir(parents=True)
        figures = dict(GOOD, **(changes or {}).get(name, {}))
        (folder / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
        (folder / "cells.spice").write_text(CELLS)
    return run


def record(tmp_path, changes=None, skip=()):
    config, base = project(tmp_path)
    return trim_loop_markdown(config, base, write_runs(tmp_path, config, changes, skip), "make trim_loop_records",
                              run_commit="abc1234", jobs=3, minutes=61)


def test_known_table(tmp_path):
    text, errors = record(tmp_path, {
        "hot_low": {"loop_code": 10, "code_error": 2, "loop_gain_db": 15.2},
        "ss_cold_sample_2": {"routine_code": 6, "loop_code": 5, "code_error": -1, "loop_gain_db": 11.95}})
    assert errors == 0
    assert "| tt | locked | typ | typ | 1.50 V | 27 C | 4.4 | 8 | 8 | 0 | 13.50 |  |" in text
    assert ("| hot_low | crossing and search | bcs | typ | 1.43 V | 85 C | 4.4 | 8 | 10 | **+2 miss** | "
            "**15.20 miss** | trim_loop_code, trim_loop_gain |") in text
    assert "| pad | crossing | typ | typ | 1.50 V | 27 C | 3.6 |" in text
    assert "| 2 | 6 | 5 | -1 | **11.95 miss** | trim_loop_gain |" in text
    assert ("Of 44 runs, 44 gave figures. The largest code error is 2 codes, at hot_low. The gain at the search's "
            "code runs from 11.95 dB at ss_cold sample 2 to 15.20 dB at hot_low, and 2 of the 44 runs lie outside "
            "12 to 15 dB. The search raised done 3.36 us after its start pulse.") in text
    assert "| Crossings | 2 | 0 | +2 | 13.50 | 15.20 | 1 | 1 |" in text
    assert "| ss_cold, 3 samples | 3 | 0 | -1 | 11.95 | 13.50 | 0 | 1 |" in text
    assert "- trim_loop_code at hot_low: 2 against at least -1, at most 1" in text
    assert "- trim_loop_gain at ss_cold sample 2: 11.95 dB against at least 12, at most 15" in text
    assert "by `make trim_loop_records` at commit abc1234, whose runs took 61 minutes on 3 cores" in text
    assert "lna extracted from its layout, and bias from its schematic" in text
    assert "Every run gave its figures." in text


@pytest.mark.parametrize("far, near", [("tt", "pad"), ("pad", "tt")])
def test_largest_code_error_by_size_in_both_orders(tmp_path, far, near):
    text, _ = record(tmp_path, {far: {"loop_code": 5, "code_error": -3, "loop_gain_db": 12.5, "search_us": 3.1},
                                near: {"loop_code": 10, "code_error": 2, "loop_gain_db": 14.5}})
    assert f"The largest code error is 3 codes, at {far}." in text
    assert f"from 12.50 dB at {far} to 14.50 dB at {near}" in text
    assert "done between 3.1 and 3.36 us after" in text


def test_no_code_error_is_said_plainly(tmp_path):
    text, errors = record(tmp_path)
    assert errors == 0 and "the search found the routine's code" in text and "0 of the 44 runs lie outside" in text


def test_missing_and_failed_runs_are_listed_as_errors(tmp_path):
    config, base = project(tmp_path)
    run = write_runs(tmp_path, config, skip={"pad", "tt_sample_3"})
    (run / "spec/trim_loop/hot_low/command.log").write_text(
        "Warning: singular matrix:  check node q1\nngspice failed in loop, see /run/loop.log\n")
    (run / "spec/trim_loop/ss_cold/command.log").write_text("ngspice failed in high, see /run/high.log\n")
    (run / "spec/trim_loop/ss_cold_sample_1/command.log").write_text(
        "Traceback (most recent call last):\n    picked = trim(trim_sweep(run))\nValueError: no code\n")
    (run / "spec/trim_loop/tt/command.log").write_text("loop: the search did not raise done\n")
    text, errors = trim_loop_markdown(config, base, run, "make trim_loop_records")
    assert errors == 6
    assert "| pad | crossing | typ | typ | 1.50 V | 27 C | 3.6 | error | error | error | error |  |" in text
    assert "| 3 | error | error | error | error |  |" in text
    assert "- pad: the run did not start" in text
    assert "- tt sample 3: the run did not start" in text
    assert "- hot_low: ngspice failed in loop, see /run/loop.log (Warning: singular matrix:  check node q1)" in text
    assert "- ss_cold: ngspice failed in high, see /run/high.log\n" in text
    assert "- ss_cold sample 1: the bench stopped on ValueError: no code" in text
    assert "- tt: the bench gave no figures: loop: the search did not raise done" in text
    assert "Of 44 runs, 38 gave figures." in text
    assert "| Crossings | 2 | 2 |  |" in text


def test_missing_run_fails_the_command_after_writing(tmp_path, monkeypatch):
    config, _ = project(tmp_path)
    run = write_runs(tmp_path, config, skip={"ss_cold_sample_2"})
    monkeypatch.chdir(tmp_path)
    output = tmp_path / "trim_loop.md"
    assert main(["trim-loop", "records/trim_loop.toml", "records/crossings.toml", str(run), str(output)]) == 1
    assert "- ss_cold sample 2: the run did not start" in output.read_text()
    shutil.copytree(run / "spec/trim_loop/ss_cold_sample_1", run / "spec/trim_loop/ss_cold_sample_2")
    assert main(["trim-loop", "records/trim_loop.toml", "records/crossings.toml", str(run), str(output)]) == 0


@pytest.mark.parametrize("garbled", [
    "routine_code = 8\nloop_code = 8\nsearch_us = 3.363\ncode_error = 0\nloop_gain_db = high\n",
    "routine_code = 8\nloop_code = 8\nsearch_us = 3.363\ncode_error = 0\nloop_gain_db = nan\n",
    "routine_code = 8\nloop_code = 8\ncode_error = 0\n",
    "routine_code = 8\nloop_code = 9\nsearch_us = 3.363\ncode_error = -1\nloop_gain_db = 13.5\n",
    "routine_code = 8\nloop_code = 16\nsearch_us = 3.363\ncode_error = 8\nloop_gain_db = 13.5\n",
    "routine_code = 8\nloop_code = 8.5\nsearch_us = 3.363\ncode_error = 0.5\nloop_gain_db = 13.5\n",
])
def test_garbled_values_file_is_refused(tmp_path, monkeypatch, garbled):
    config, _ = project(tmp_path)
    run = write_runs(tmp_path, config)
    (run / "spec/trim_loop/hot_low/command.log").write_text(garbled)
    with pytest.raises(ValueError):
        loop_run(run / "spec/trim_loop/hot_low")
    monkeypatch.chdir(tmp_path)
    output = tmp_path / "trim_loop.md"
    assert main(["trim-loop", "records/trim_loop.toml", "records/crossings.toml", str(run), str(output)]) == 1
    assert not output.exists()


def test_configuration_without_the_rows_is_refused(tmp_path):
    config, base = project(tmp_path)
    config["spec"] = [spec for spec in config["spec"] if spec["name"] != "trim_loop_code"]
    with pytest.raises(ValueError, match="code_error"):
        trim_loop_markdown(config, base, write_runs(tmp_path, config), "make trim_loop_records")


def test_sample_row_without_corners_is_refused(tmp_path):
    config, base = project(tmp_path)
    del config["spec"][-1]["corners"]
    with pytest.raises(ValueError, match="names no corner"):
        trim_loop_markdown(config, base, write_runs(tmp_path, config), "make trim_loop_records")


@pytest.mark.parametrize("loop, correlation", [((5, 7, 9), "1.00"), ((9, 7, 5), "-1.00"), ((6, 6, 6), None)])
def test_code_spread_over_the_samples(tmp_path, loop, correlation):
    changes = {f"tt_sample_{number}": {"routine_code": routine, "loop_code": found, "code_error": found - routine}
               for number, routine, found in zip((1, 2, 3), (5, 7, 9), loop)}
    text, _ = record(tmp_path, changes)
    words = "Over the samples at tt that gave figures, the routine's code has a sigma of 2.00 codes and the search's "
    if correlation is None:
        assert words + "0.00 codes, and one of them never moved, so they have no correlation." in text
    else:
        assert words + f"2.00 codes, and the two codes correlate by {correlation}." in text
