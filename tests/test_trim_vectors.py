import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rutmix import trim_vectors
from rutmix.trim import CODES, TrimResult, search_code
from rutmix.trim_vectors import (
    TrimCase,
    build_cases,
    case_vectors,
    collect,
    comparator_tables,
    end_cases,
    main,
    read_bench_output,
    read_case,
    read_listed_misses,
    table_decisions,
    vectors_text,
)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "trim"
LISTED = Path(__file__).parent / "cases" / "trim_search_misses.txt"
CORNERS = ["ff_0c_1v43", "ff_85c_1v43", "ff_cold", "ff_hot", "ff_wcs_passives", "pad_20ff", "pad_40ff",
           "ss_0c_1v43", "ss_85c_1v57", "ss_bcs_passives", "ss_cold", "ss_hot", "tt"]
COLUMNS = ("current", "vbe", "vce", "supply", "base", "target", "target_tap")


def stepped_inputs(code):
    """Comparator inputs in volts whose decisions are above below code and not from it."""
    x_target = np.full(CODES, 0.80)
    x_tap = np.full(CODES, 0.83)
    for position in range(CODES):
        if position > 8:
            x_target[position] += 1e-3 if position < code else -1e-3
        if position <= 8:
            x_tap[position] += -1e-3 if position < code else 1e-3
    return x_target, x_tap


def stepped_sweep(code):
    """A made-up sweep whose comparator decisions cross at code."""
    x_target, x_tap = stepped_inputs(code)
    base = 0.85 + 4e-3 * np.arange(CODES)
    return {"current": 5e-3 * 1.05 ** np.arange(CODES), "vbe": base, "vce": np.full(CODES, 0.7),
            "supply": np.full(CODES, 1.5), "base": base, "target": base - x_target, "target_tap": base - x_tap}


def write_sweep(path, readings, temp_c):
    rows = [f"# temp_c = {temp_c:g}", "code " + " ".join(COLUMNS)]
    rows += [" ".join([str(code)] + [f"{readings[name][code]:.9g}" for name in COLUMNS]) for code in range(CODES)]
    path.write_text("\n".join(rows) + "\n")


def chip_routine(monkeypatch):
    """The routine's code taken as the search over the bench's own decisions."""
    monkeypatch.setattr(trim_vectors, "trim", lambda readings: TrimResult(
        code=search_code(table_decisions(*trim_vectors.comparator_inputs(readings))), clipped=False,
        target=float("nan"), readings=()))


# Cases

def test_read_case_known_answer(tmp_path):
    path = tmp_path / "case.txt"
    write_sweep(path, stepped_sweep(6), 85)
    readings, temp_c = read_case(path)
    assert temp_c == 85
    assert readings["target"][0] == pytest.approx(0.05)
    assert readings["target_tap"][15] == pytest.approx(0.85 + 60e-3 - 0.83)


def test_read_case_needs_one_number_for_the_temperature(tmp_path):
    write_sweep(tmp_path / "good.txt", stepped_sweep(6), 27)
    table = "\n".join(line for line in (tmp_path / "good.txt").read_text().splitlines() if not line.startswith("#"))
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
    write_sweep(path, stepped_sweep(6), 27)
    path.write_text(re.sub(r"\n3 \S+", "\n3 0.0054x826", path.read_text()))
    with pytest.raises(ValueError):
        read_case(path)


# Comparator inputs

def test_table_decisions_known_answer():
    x_target, x_tap = stepped_inputs(11)
    assert table_decisions(x_target, x_tap) == tuple(position < 11 for position in range(CODES))


def test_table_decisions_in_both_orders():
    # a reading on the target from 9 up that is higher than code 0 is above, and lower is not;
    # up to 8 a tap reading higher than code 15 is not above, and lower is
    x_target, x_tap = [0] * CODES, [0] * CODES
    x_target[9], x_tap[5] = 5, 5
    decisions = table_decisions(x_target, x_tap)
    assert decisions[9] and not decisions[5]
    x_target[9], x_tap[5] = -5, -5
    decisions = table_decisions(x_target, x_tap)
    assert not decisions[9] and decisions[5]
    # code 8 is read on the tap against code 15
    x_target[8], x_tap[8] = 5, 5
    assert not table_decisions(x_target, x_tap)[8]
    x_target[8], x_tap[8] = -5, -5
    assert table_decisions(x_target, x_tap)[8]


@pytest.mark.parametrize("code", [0, 1, 6, 8, 13, 15])
def test_comparator_tables_in_microvolts(code):
    x_target, x_tap = comparator_tables(stepped_sweep(code))
    assert x_target[0] == 800000 and x_tap[0] == (829000 if code > 0 else 831000)
    assert table_decisions(x_target, x_tap) == tuple(position < code for position in range(CODES))
    assert search_code(table_decisions(x_target, x_tap)) == code


def test_comparator_tables_refuse_a_decision_lost_in_rounding():
    # 0.3 uV above code 0 is higher for the routine, and the same microvolt for the bench
    readings = stepped_sweep(6)
    readings["target"] = readings["target"].copy()
    readings["target"][9] = readings["base"][9] - (0.80 + 0.3e-6)
    with pytest.raises(ValueError):
        comparator_tables(readings)


def test_comparator_tables_refuse_a_missing_input():
    readings = stepped_sweep(6)
    del readings["target_tap"]
    with pytest.raises(ValueError):
        comparator_tables(readings)


def test_case_vectors_take_the_routines_code(monkeypatch):
    monkeypatch.setattr(trim_vectors, "trim",
                        lambda readings: TrimResult(code=9, clipped=False, target=0.0, readings=()))
    code, x_target, x_tap = case_vectors(stepped_sweep(6))
    assert code == 9
    assert (x_target[9], x_tap[2]) == (799000, 829000)


def test_end_cases_are_clipped_at_both_ends():
    top, bottom = end_cases()
    assert (top.name, top.code) == ("every_code_above", 15)
    assert (bottom.name, bottom.code) == ("no_code_above", 0)
    assert table_decisions(top.x_target, top.x_tap) == (True,) * CODES
    assert table_decisions(bottom.x_target, bottom.x_tap) == (False,) * CODES


# Vectors

def test_vectors_list_the_target_then_the_tap_from_code_0():
    x_target = tuple(range(100, 116))
    x_tap = tuple(range(-15, 1))
    text = vectors_text([TrimCase("low", 1, x_target, x_tap, False), TrimCase("high", 15, x_tap, x_target, True)])
    lines = text.splitlines()
    assert lines[0] == "2"
    assert lines[1] == "low 1 0 " + " ".join(map(str, x_target + x_tap))
    assert lines[2].startswith("high 15 1 -15 -14 ") and lines[2].endswith(" 114 115")


def test_vectors_refuse_a_bad_case():
    full = tuple(range(CODES))
    for case in [TrimCase("short", 3, full[:15], full, False), TrimCase("wide", 16, full, full, False),
                 TrimCase("volts", 3, (0.8,) * CODES, full, False)]:
        with pytest.raises(ValueError):
            vectors_text([case])


def test_build_cases_from_the_committed_sweeps():
    cases = build_cases(CASES, LISTED)
    assert [case.name for case in cases] == CORNERS + ["every_code_above", "no_code_above"]
    listed = read_listed_misses(LISTED)
    for case in cases:
        if case.name not in listed:
            assert search_code(table_decisions(case.x_target, case.x_tap)) == case.code, case.name


def test_build_cases_marks_a_listed_miss(tmp_path, monkeypatch):
    chip_routine(monkeypatch)
    folder = tmp_path / "cases"
    folder.mkdir()
    for name, code in [("early", 3), ("late", 12)]:
        write_sweep(folder / f"{name}.txt", stepped_sweep(code), 27)
    listed = tmp_path / "misses.txt"
    listed.write_text("# comment\nlate  the search crosses one code late\n")
    cases = build_cases(folder, listed)
    assert [(case.name, case.code, case.listed) for case in cases] == [
        ("early", 3, False), ("late", 12, True), ("every_code_above", 15, False), ("no_code_above", 0, False)]


def test_build_cases_refuses_bad_input(tmp_path):
    folder = tmp_path / "cases"
    folder.mkdir()
    write_sweep(folder / "tt.txt", stepped_sweep(6), 27)
    listed = tmp_path / "misses.txt"
    listed.write_text("nocase  not a case\n")
    with pytest.raises(ValueError):
        build_cases(folder, listed)
    with pytest.raises(ValueError):
        build_cases(tmp_path / "empty", LISTED)
    with pytest.raises(ValueError):
        build_cases(folder, tmp_path / "absent.txt")
    named = tmp_path / "named"
    named.mkdir()
    shutil.copy(folder / "tt.txt", named / "bad-name.txt")
    with pytest.raises(ValueError):
        build_cases(named, LISTED)
    # a sweep without the target's tap
    old = tmp_path / "old"
    old.mkdir()
    (old / "tt.txt").write_text("\n".join(line.rsplit(" ", 1)[0] for line in (folder / "tt.txt").read_text()
                                          .splitlines() if not line.startswith("#")) + "\n# temp_c = 27\n")
    with pytest.raises(ValueError):
        build_cases(old, LISTED)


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
    for corner, code in corners.items():
        (folder / corner).mkdir(parents=True)
        write_sweep(folder / corner / "trim_case.txt", stepped_sweep(code), 0 if corner == "ss_cold" else 27)
    return folder


def test_collect_writes_each_corner_with_its_origin(tmp_path):
    out = tmp_path / "cases"
    out.mkdir()
    (out / "retired.txt").write_text("old\n")
    names = collect(fake_run(tmp_path, {"tt": 6, "ss_cold": 13}), out, ["tt", "ss_cold"], "make trim_cases",
                    "schematic of lna")
    assert names == ["ss_cold", "tt"]
    assert sorted(path.name for path in out.iterdir()) == ["ss_cold.txt", "tt.txt"]
    first = (out / "tt.txt").read_text().splitlines()[0]
    assert first.startswith("# Generated by make trim_cases") and "at tt" in first
    assert read_case(out / "ss_cold.txt")[1] == 0


def test_collect_writes_nothing_when_a_corner_is_missing(tmp_path):
    out = tmp_path / "cases"
    run = fake_run(tmp_path, {"tt": 6})
    with pytest.raises(ValueError):
        collect(run, out, ["tt", "ss_cold"], "make trim_cases")
    assert not out.exists()
    assert main(["collect", str(run), str(out), "--corners", "tt,ss_cold", "--command", "make trim_cases"]) == 1


# The bench itself

def run_bench(tmp_path, *arguments, path=None):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "benches/trim_rtl.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def run_vectors(tmp_path, cases):
    """The Icarus bench alone on vectors written here."""
    (tmp_path / "vectors.txt").write_text(vectors_text(cases))
    sources = [ROOT / "rtl/trim_search.sv", ROOT / "benches/trim_search_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", *map(str, sources)], cwd=tmp_path, check=True)
    return subprocess.run(["vvp", "-n", "bench.vvp", "+vectors=vectors.txt"], cwd=tmp_path, capture_output=True,
                          text=True, check=True).stdout


def test_bench_passes_the_search_at_every_case(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert read_bench_output(result.stdout, len(CORNERS) + 2) == {"failures": 0, "reset_unknowns": 0}


def test_bench_finds_the_routines_code_on_made_up_sweeps(tmp_path):
    folder = tmp_path / "cases"
    folder.mkdir()
    for code in (3, 12):
        write_sweep(folder / f"crossing_{code}.txt", stepped_sweep(code), 27)
    listed = tmp_path / "misses.txt"
    listed.write_text("")
    result = run_bench(tmp_path, "--cases", folder, "--misses", listed)
    assert result.returncode == 0, result.stdout + result.stderr
    assert read_bench_output(result.stdout, 4) == {"failures": 0, "reset_unknowns": 0}
    codes = re.findall(r"case (\w+): routine code (\d+), search code (\d+)", result.stdout)
    assert codes == [("crossing_12", "12", "12"), ("crossing_3", "3", "3"),
                     ("every_code_above", "15", "15"), ("no_code_above", "0", "0")]


def test_bench_counts_a_miss_unless_listed(tmp_path):
    # the routine's code one over what the comparator's inputs give
    x_target, x_tap = comparator_tables(stepped_sweep(6))
    late = TrimCase("late", 7, x_target, x_tap, False)
    figures = read_bench_output(run_vectors(tmp_path, [late]), 1)
    assert figures["failures"] > 0 and figures["reset_unknowns"] == 0
    output = run_vectors(tmp_path, [TrimCase("late", 7, x_target, x_tap, True)])
    assert read_bench_output(output, 1) == {"failures": 0, "reset_unknowns": 0}
    assert "MISS late: search held code 6, the routine picks 7, a listed miss" in output
    # a listed case that the search meets is a failure
    output = run_vectors(tmp_path, [TrimCase("met", 6, x_target, x_tap, True)])
    assert read_bench_output(output, 1)["failures"] > 0


def test_bench_fails_without_icarus(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_bench(tmp_path, path=str(empty))
    assert result.returncode != 0
    assert "missing tool: iverilog, vvp" in result.stderr
