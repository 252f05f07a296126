import csv

from rutmix.model_records import CODE_BENCHES, CORNERS, collect, main, markdown

PARAMETER_HEADER = ["code", "tank_r"]


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)


def complete_run(root):
    for corner in CORNERS:
        for offset, bench in enumerate(CODE_BENCHES):
            rows = [[code, "13.5", "-1.0", ""] for code in range(offset, 16, 2)]
            write(root / "spec" / bench / corner / "model_codes.csv",
                  ["code", "gain_high_db", "gain_low_db", "failure"], rows)
        band = root / "spec/model_band" / corner
        write(band / "model_band.csv", ["range", "lo", "rf_ghz", "lo_ghz", "gain_db"],
              [["high", "lo_fixed", 60, 55, "14.0"], ["high", "lo_moved", 60, 55, "14.0"]])
        write(band / "model_compression.csv", ["range", "input_dbm", "output_dbm", "gain_db"],
              [["high", -40, "-26", "14.0"]])
        write(band / "model_parameters.csv", PARAMETER_HEADER, [[6, "189"]])
        (band / "command.log").write_text("trim_code = 6\np1db_high_dbm = -23.4\np1db_low_dbm = -11.0\n")


def test_complete_run_has_no_failures(tmp_path):
    complete_run(tmp_path)
    data, failures = collect(tmp_path)
    assert failures == []
    assert len(data["codes"]) == 16 * len(CORNERS)
    text = markdown(data, failures, "make model_records")
    assert "13.50 (trim)" in text and "No run failed." in text and "-23.4" in text


def test_failed_code_and_missing_file_are_recorded(tmp_path):
    complete_run(tmp_path)
    write(tmp_path / "spec" / CODE_BENCHES[0] / "tt" / "model_codes.csv",
          ["code", "gain_high_db", "gain_low_db", "failure"], [[0, "", "", "ngspice failed in mixer"]])
    (tmp_path / "spec/model_band/ff_hot/model_band.csv").unlink()
    data, failures = collect(tmp_path)
    assert any("code 0: ngspice failed in mixer" in failure for failure in failures)
    assert any("ff_hot" in failure and "model_band.csv is missing" in failure for failure in failures)
    assert main([str(tmp_path), str(tmp_path / "out.md"), str(tmp_path / "data")]) == 1
    text = (tmp_path / "out.md").read_text()
    assert "failed" in text and "ngspice failed in mixer" in text
