import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "trim_comparator.sp"
STAND_IN = ROOT / "tests" / "cases" / "comparator" / "ideal_comparator.spice"


def run_bench(tmp_path, offset, sign=1, tap_only=0):
    """The bench deck on the ideal stand-in, at the typical supplies; returns its figures."""
    assert shutil.which("ngspice"), "missing tool: ngspice"
    title, body = BENCH.read_text().split("\n", 1)
    deck = tmp_path / "bench.sp"
    deck.write_text(f"{title}\n.param vdd=1.5 vdd_ctrl=1.2\n"
                    f".param comparator_offset={offset} comparator_sign={sign} comparator_tap_only={tap_only}\n"
                    f".include {STAND_IN}\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(comparator_\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("offset", [0.123e-3, -0.2e-3])
def test_threshold_known_answer(tmp_path, offset):
    figures = run_bench(tmp_path, offset)
    assert figures["comparator_error_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert figures["comparator_step_errors"] == 0


def test_offset_past_a_step_is_one_step_error(tmp_path):
    figures = run_bench(tmp_path, 0.5e-3)
    assert figures["comparator_step_errors"] == 1
    assert figures["comparator_error_mv"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("offset, pinned", [(3e-3, 99), (-3e-3, -99)])
def test_threshold_out_of_range_is_pinned(tmp_path, offset, pinned):
    assert run_bench(tmp_path, offset)["comparator_error_mv"] == pinned


def test_inverted_output_fails_both_steps(tmp_path):
    figures = run_bench(tmp_path, 0, sign=-1)
    assert figures["comparator_step_errors"] == 2
    assert abs(figures["comparator_error_mv"]) == 99


def test_target_select_ignored_is_one_step_error(tmp_path):
    figures = run_bench(tmp_path, 0, tap_only=1)
    assert figures["comparator_step_errors"] == 1
    assert figures["comparator_error_mv"] == pytest.approx(0, abs=0.01)


def test_missing_cell_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text(BENCH.read_text().replace("\n", "\n.param vdd=1.5 vdd_ctrl=1.2\n", 1))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode != 0 and "unknown subckt" in result.stdout + result.stderr
    assert "comparator_error_mv" not in result.stdout
