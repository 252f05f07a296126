import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rutmix.trim_vectors import (
    TrimCase,
    build_cases,
    collect,
    comparator_levels,
    end_cases,
    main,
    read_bench_output,
    read_case,
    read_listed_misses,
    vectors_text,
)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "trim"
LISTED = Path(__file__).parent / "cases" / "trim_search_misses.txt"
CORNERS = ["ff_0c_1v43", "ff_85c_1v43", "ff_hot", "ff_wcs_passives", "pad_20ff", "pad_40ff",
           "ss_0c_1v43", "ss_85c_1v57", "ss_bcs_passives", "ss_cold", "tt"]


def levels_up_to(code):
    """Comparator levels that are high below code and low from it."""
    return tuple(position < code for position in range(16))


# Cases

def test_read_case_known_answer():
    readings, temp_c = read_case(CASES / "ss_cold.txt")
    assert temp_c == 0
    assert readings["current"][0] == pytest.approx(4.40942e-3)
    assert readings["supply"][15] == pytest.approx(1.43)
    assert read_case(CASES / "ff_hot.txt")[1] == 85


def test_read_case_needs_one_number_for_the_temperature(tmp_path):
    table = "\n".join(line for line in (CASES / "tt.txt").read_text().splitlines() if not line.startswith("#"))
    for name, head in [("none", ""), ("two", "# temp_c = 27\n# temp_c = 0\n"),
                       ("word", "# temp_c = warm\n"), ("nan", "# temp_c = nan\n")]:
        path = tmp_path / f"{name}.txt"
        path.write_text(head + table + "\n")
        with pytest.raises(ValueError):
            read_case(path)
    with pytest.raises(ValueError):
        read_case(tmp_path / "absent.txt")


def test_read_case_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text((CASES / "tt.txt").read_text().replace("0.00543826", "0.0054x826"))
    with pytest.raises(ValueError):
        read_case(path)


def test_comparator_levels_at_the_locked_corners():
    # the routine's codes at tt, ss_cold and ff_hot
    for name, code in [("tt", 6), ("ss_cold", 13), ("ff_hot", 2)]:
        picked, levels = comparator_levels(*read_case(CASES / f"{name}.txt"))
        assert picked == code
        assert levels == levels_up_to(code)


def test_comparator_levels_follow_the_temperature():
    readings, temp_c = read_case(CASES / "tt.txt")
    assert comparator_levels(readings, temp_c)[0] == 6
    assert comparator_levels(readings, temp_c + 60)[0] != 6


def test_end_cases_are_clipped_at_both_ends():
    top, bottom = end_cases()
    assert (top.code, top.levels) == (15, levels_up_to(16))
    assert (bottom.code, bottom.levels) == (0, levels_up_to(0))


# Vectors

def test_vectors_put_code_15_leftmost():
    cases = [TrimCase("low", 1, levels_up_to(1), False), TrimCase("high", 15, levels_up_to(15), True)]
    assert vectors_text(cases) == "2\nlow 1 0000000000000001 0\nhigh 15 0111111111111111 1\n"


def test_vectors_refuse_a_bad_case():
    with pytest.raises(ValueError):
        vectors_text([TrimCase("short", 3, levels_up_to(3)[:15], False)])
    with pytest.raises(ValueError):
        vectors_text([TrimCase("wide", 16, levels_up_to(3), False)])


def test_build_cases_from_the_committed_sweeps():
    cases = build_cases(CASES, LISTED)
    assert [case.name for case in cases] == CORNERS + ["every_code_above", "no_code_above"]
    assert all(case.levels == levels_up_to(case.code) for case in cases[:-2])
    assert not any(case.listed for case in cases)


def test_build_cases_marks_a_listed_miss(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# comment\npad_40ff  the proxy crosses one code late\n")
    flags = {case.name: case.listed for case in build_cases(CASES, listed)}
    assert flags["pad_40ff"] and not flags["pad_20ff"]


def test_build_cases_refuses_bad_input(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("nocase  not a case\n")
    with pytest.raises(ValueError):
        build_cases(CASES, listed)
    with pytest.raises(ValueError):
        build_cases(tmp_path / "empty", LISTED)
    folder = tmp_path / "named"
    folder.mkdir()
    shutil.copy(CASES / "tt.txt", folder / "bad-name.txt")
    with pytest.raises(ValueError):
        build_cases(folder, LISTED)
    with pytest.raises(ValueError):
        build_cases(CASES, tmp_path / "absent.txt")


def test_listed_misses_need_a_reason_and_one_line_a_case(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# none\n\ntt  held one code high\n")
    assert read_listed_misses(path) == {"tt": "held one code high"}
    for text in ["tt\n", "tt  one\ntt  two\n"]:
        path.write_text(text)
        with pytest.raises(ValueError):
            read_listed_misses(path)


# Bench output

def output(failures="0", unknowns="0", count=13):
    return (f"cases read {count}\ncase tt: routine code 6, search code 6\n"
            f"failures = {failures}\nreset_unknowns = {unknowns}\n")


def test_bench_output_known_answers_in_both_orders():
    assert read_bench_output(output("2", "5"), 13) == {"failures": 2, "reset_unknowns": 5}
    assert read_bench_output(output("5", "2"), 13) == {"failures": 5, "reset_unknowns": 2}


def test_bench_output_must_be_whole():
    good = output()
    bad = [
        good.replace("failures = 0\n", ""),
        good.replace("reset_unknowns = 0\n", ""),
        output("x"),
        output("-1"),
        output("1.5"),
        output(unknowns=""),
        good + "failures = 0\n",
        good.replace("cases read 13\n", ""),
        output(count=12),
        good + "cases read 13\n",
        "",
    ]
    for text in bad:
        with pytest.raises(ValueError):
            read_bench_output(text, 13)


# Generator

def fake_run(tmp_path, corners):
    folder = tmp_path / "trim_sweep"
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        table = [line for line in (CASES / f"{corner}.txt").read_text().splitlines() if not line.startswith("# Gen")]
        (folder / corner / "trim_case.txt").write_text("\n".join(table) + "\n")
    return folder


def test_collect_writes_each_corner_with_its_origin(tmp_path):
    out = tmp_path / "cases"
    out.mkdir()
    (out / "retired.txt").write_text("old\n")
    names = collect(fake_run(tmp_path, ["tt", "ss_cold"]), out, ["tt", "ss_cold"], "make trim_cases",
                    "schematic of lna")
    assert names == ["ss_cold", "tt"]
    assert sorted(path.name for path in out.iterdir()) == ["ss_cold.txt", "tt.txt"]
    first = (out / "tt.txt").read_text().splitlines()[0]
    assert first.startswith("# Generated by make trim_cases") and "at tt" in first
    assert read_case(out / "ss_cold.txt")[1] == 0


def test_collect_writes_nothing_when_a_corner_is_missing(tmp_path):
    out = tmp_path / "cases"
    run = fake_run(tmp_path, ["tt"])
    with pytest.raises(ValueError):
        collect(run, out, ["tt", "ss_cold"], "make trim_cases")
    assert not out.exists()
    assert main(["collect", str(run), str(out), "--corners", "tt,ss_cold", "--command", "make trim_cases"]) == 1


# The bench itself

def test_bench_passes_the_search_at_every_case(tmp_path):
    result = subprocess.run([sys.executable, "benches/trim_rtl.py"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert read_bench_output(result.stdout, 13) == {"failures": 0, "reset_unknowns": 0}
    assert "case ss_cold: routine code 13, search code 13" in result.stdout


def test_bench_fails_without_icarus(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = subprocess.run([sys.executable, "benches/trim_rtl.py"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "PATH": str(empty)})
    assert result.returncode != 0
    assert "missing tool: iverilog, vvp" in result.stderr
