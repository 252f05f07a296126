import pytest

from rutmix.mismatch import main, markdown, samples, summary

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
    rows, failed = samples(tmp_path, "tt")
    assert [row["gain_high_db"] for row in rows] == [13.0, 14.9, 12.1] and failed == []


def test_markdown_marks_a_miss(tmp_path):
    write_sample(tmp_path, "tt", 1, dict(GOOD, gain_high_db=11.9))
    write_sample(tmp_path, "tt", 2, GOOD)
    text, errors = markdown([("tt", tmp_path)], "make trim_mismatch")
    assert "| tt | 2 | 11.90 | 14.00 | 12.95 |" in text and errors == 0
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
    assert "with the extraction of mixer_core" in markdown([("tt", tmp_path)], "make trim_mismatch", drawn=["mixer_core"])[0]
    assert "on the schematic" in markdown([("tt", tmp_path)], "make trim_mismatch")[0]


def test_summary_in_both_orders():
    rows = [dict(GOOD, gain_high_db=value) for value in (14.9, 11.8, 13.2)]
    for ordered in (rows, rows[::-1]):
        figures = summary(ordered)
        assert (figures["least"], figures["greatest"], figures["misses"]) == (11.8, 14.9, 1)


def write_failed_sample(root, corner, number):
    folder = root / "spec" / "rx" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain_high_db = 13.1\nngspice failed in low, see /run/low.log\n")


def test_failed_run_is_listed_and_left_out(tmp_path):
    write_sample(tmp_path, "ss_hot", 1, dict(GOOD, gain_high_db=12.0))
    write_failed_sample(tmp_path, "ss_hot", 2)
    write_sample(tmp_path, "ss_hot", 3, dict(GOOD, gain_high_db=13.0))
    rows, failed = samples(tmp_path, "ss_hot")
    assert [row["gain_high_db"] for row in rows] == [12.0, 13.0]
    assert failed == [(2, "ngspice failed in low, see /run/low.log")]
    text, errors = markdown([("ss_hot", tmp_path)], "make trim_mismatch")
    assert errors == 1 and "| ss_hot | 2 of 3 | 12.00 | 13.00 |" in text
    assert "- ss_hot sample 2: ngspice failed in low" in text


def test_main_writes_the_record_then_fails_on_a_failed_run(tmp_path, monkeypatch):
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["lna"]\n')
    write_sample(tmp_path, "tt", 1, GOOD)
    write_sample(tmp_path, "tt", 2, GOOD)
    write_failed_sample(tmp_path, "tt", 3)
    output = tmp_path / "record.md"
    monkeypatch.setattr("rutmix.mismatch.revision", lambda: "abc1234")
    assert main([str(output), f"tt={tmp_path}", "--command", "make trim_mismatch", "--config", str(config)]) == 1
    assert "## Errors" in output.read_text()
