import pytest

from rutmix.datasheet import corner_of, read_values, row_figures, sample_of, worst

CASES = "tests/cases/datasheet"
WINDOW = {"name": "conv_gain_high", "min": 12, "max": 15}
CEILING = {"name": "lo_feedthrough", "max": -40}
FLOOR = {"name": "p1db_low", "min": -20}


def test_worst_of_a_lone_max_is_the_highest_in_both_orders():
    assert worst(CEILING, [-61.0, -48.5]) == (-48.5, -48.5)
    assert worst(CEILING, [-48.5, -61.0]) == (-48.5, -48.5)


def test_worst_of_a_lone_min_is_the_lowest_in_both_orders():
    assert worst(FLOOR, [-13.5, -6.4]) == (-13.5, -13.5)
    assert worst(FLOOR, [-6.4, -13.5]) == (-13.5, -13.5)


def test_worst_of_a_window_is_both_ends():
    assert worst(WINDOW, [13.9, 12.5, 14.6]) == (12.5, 14.6)
    assert worst(WINDOW, [14.6, 12.5, 13.9]) == (12.5, 14.6)


def test_row_without_figure_or_limit_fails():
    with pytest.raises(ValueError):
        worst(WINDOW, [])
    with pytest.raises(ValueError):
        worst({"name": "loose"}, [1.0])


def test_where_cells():
    assert corner_of("tt vdd=1.57") == "tt"
    assert corner_of("ss_cold") == "ss_cold"
    assert sample_of("tt sample 12") == 12
    assert sample_of("tt vdd=1.57") is None


def test_row_figures_per_corner_and_over_samples():
    values = read_values(f"{CASES}/values.csv")
    assert row_figures(WINDOW, values) == {"tt": "13.9 dB", "ss_cold": "12.5 dB", "ff_hot": "14.6 dB"}
    assert row_figures(CEILING, values) == {"tt": "-48.5 dBm, 3 samples"}
    assert row_figures({"name": "vce_max", "max": 1.6}, values) == {"tt": "1.49 V"}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nconv_gain_high,tt,13.9x,dB,schematic\n")
    with pytest.raises(ValueError):
        read_values(garbled)
    no_column = tmp_path / "short.csv"
    no_column.write_text("row,where\nconv_gain_high,tt\n")
    with pytest.raises(ValueError):
        read_values(no_column)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        read_values(empty)


def test_model_record_drops_failed_rows_and_refuses_garbled_ones(tmp_path):
    from rutmix.datasheet import read_record
    record = tmp_path / "codes.csv"
    record.write_text("corner,code,gain_high_db,failure\ntt,0,9.5,\ntt,1,,ngspice failed\n")
    rows = read_record(record, ["code", "gain_high_db"])
    assert [(row["code"], row["gain_high_db"]) for row in rows] == [(0.0, 9.5)]
    record.write_text("corner,code,gain_high_db,failure\ntt,0,nine,\n")
    with pytest.raises(ValueError):
        read_record(record, ["code", "gain_high_db"])
    with pytest.raises(ValueError):
        read_record(record, ["code", "gain_low_db"])
    with pytest.raises(ValueError):
        read_record(tmp_path / "absent.csv", ["code"])
