import pytest

from rutmix.mismatch import markdown, samples, summary

GOOD = {"trim_code": 6, "trim_clipped": 0, "gain_high_db": 14.0, "lna_gain_high_db": 21.6,
        "mixer_gain_high_db": -2.1, "if_buffer_gain_high_db": -2.5, "gain_step_db": 14.6}


def write_sample(root, corner, number, figures):
    folder = root / "spec" / "rx" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_summary_known_answer():
    rows = [dict(GOOD, gain_high_db=value, trim_clipped=clipped)
            for value, clipped in ((12.5, 0), (15.5, 1), (13.0, 0))]
    figures = summary(rows)
    assert figures["least"] == 12.5 and figures["greatest"] == 15.5
    assert figures["mean"] == pytest.approx(41.0 / 3)
    assert figures["sigma"] == pytest.approx(1.6073, abs=1e-4)
    assert figures["clipped"] == 1 and figures["misses"] == 1


def test_samples_in_sample_order(tmp_path):
    # sample 10 sorts before sample 2 as text, so order must come from the number
    for number, gain in ((10, 12.1), (2, 14.9), (1, 13.0)):
        write_sample(tmp_path, "tt", number, dict(GOOD, gain_high_db=gain))
    write_sample(tmp_path, "ss_cold", 1, dict(GOOD, gain_high_db=1.0))
    assert [row["gain_high_db"] for row in samples(tmp_path, "tt")] == [13.0, 14.9, 12.1]


def test_markdown_marks_a_miss(tmp_path):
    write_sample(tmp_path, "tt", 1, dict(GOOD, gain_high_db=11.9))
    write_sample(tmp_path, "tt", 2, GOOD)
    text = markdown([("tt", tmp_path)], "make trim_mismatch")
    assert "| tt | 2 | 11.90 | 14.00 | 12.95 |" in text
    assert text.splitlines()[6].endswith("| 0 | 1 |")


@pytest.mark.parametrize("broken", ["gain_high_db = high\n", "trim_code = 6\n", ""])
def test_samples_garbled_or_missing_raises(tmp_path, broken):
    write_sample(tmp_path, "tt", 1, GOOD)
    folder = tmp_path / "spec" / "rx" / "tt_sample_2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(broken)
    with pytest.raises(ValueError):
        samples(tmp_path, "tt")


def test_samples_needs_two(tmp_path):
    write_sample(tmp_path, "tt", 1, GOOD)
    with pytest.raises(ValueError):
        samples(tmp_path, "tt")


def test_markdown_names_the_extracted_cell(tmp_path):
    write_sample(tmp_path, "tt", 1, GOOD)
    write_sample(tmp_path, "tt", 2, GOOD)
    assert "with the extraction of mixer_core" in markdown([("tt", tmp_path)], "make trim_mismatch", drawn=["mixer_core"])
    assert "on the schematic" in markdown([("tt", tmp_path)], "make trim_mismatch")


def test_summary_in_both_orders():
    rows = [dict(GOOD, gain_high_db=value) for value in (14.9, 11.8, 13.2)]
    for ordered in (rows, rows[::-1]):
        figures = summary(ordered)
        assert (figures["least"], figures["greatest"], figures["misses"]) == (11.8, 14.9, 1)
