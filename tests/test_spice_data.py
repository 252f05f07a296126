from pathlib import Path

import numpy as np
import pytest

from rutmix.measure import s11_from_impedance
from rutmix.spice_data import log_failures, read_wrdata

# The case files are ngspice 45 `wrdata` output, trimmed by hand.
#   wrdata_tran_rc.txt   `tran 2p 400p`, `wrdata v(in) v(out)`, rows from 190 ps on, of
#                        V1 in 0 sin(0 3m 5e9 0 0 30); R1 in out 50; C1 out 0 0.2p
#   wrdata_ac_mixed.txt  `ac lin 3 1e9 3e9`, `wrdata v(out) mag(v(out))`, and
#   wrdata_sp.txt        `sp lin 3 1e9 3e9`, `wrdata s_1_1 s_2_1 s_1_2 s_2_2`, of
#                        V1 in 0 ac 1 portnum 1 z0 50; R1 in out 50; C1 out 0 1p;
#                        R2 out out2 10; V2 out2 0 ac 0 portnum 2 z0 50
#   wrdata_code_sweep.txt  `let` vectors current and vbe over `setscale code`, code = vector(16)
CASES = Path(__file__).parent / "cases"
S_NAMES = ["s11", "s21", "s12", "s22"]


def shunt_impedance(freq):
    capacitor = 1 / (2j * np.pi * freq * 1e-12)
    return capacitor * 60 / (capacitor + 60)


def test_real_transient_layout():
    data = read_wrdata(CASES / "wrdata_tran_rc.txt", ["vin", "vout"])
    assert len(data["x"]) == len(data["vin"]) == len(data["vout"]) == 106
    assert data["x"][0] == pytest.approx(1.9056e-10)
    assert data["vin"][0] == pytest.approx(6.752613e-04)
    assert data["vout"][0] == pytest.approx(-2.2146168e-04)
    assert data["vin"].dtype == float


def test_complex_beside_real_vector():
    data = read_wrdata(CASES / "wrdata_ac_mixed.txt", ["vout", "mag"], complex_names=["vout"])
    np.testing.assert_allclose(np.abs(data["vout"]), data["mag"], rtol=1e-6)
    shunt = shunt_impedance(data["x"])
    np.testing.assert_allclose(data["vout"], shunt / (100 + shunt), rtol=1e-6)


def test_s_parameters_against_hand_worked_network():
    data = read_wrdata(CASES / "wrdata_sp.txt", S_NAMES, complex_names=S_NAMES)
    np.testing.assert_array_equal(data["x"], [1e9, 2e9, 3e9])
    expected = s11_from_impedance(50 + shunt_impedance(data["x"]))
    np.testing.assert_allclose(data["s11"], expected, rtol=1e-6)
    np.testing.assert_array_equal(data["s12"], data["s21"])
    assert not np.allclose(data["s22"], data["s11"])


def test_code_sweep_scale():
    data = read_wrdata(CASES / "wrdata_code_sweep.txt", ["current", "vbe"])
    np.testing.assert_array_equal(data["x"], np.arange(16))
    assert data["current"][8] == pytest.approx(10e-3)
    assert data["vbe"][15] == pytest.approx(0.89912841)


def garble(tmp_path, case, edit):
    lines = (CASES / case).read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_token(lines, row, column, token):
    tokens = lines[row].split()
    tokens[column] = token
    return lines[:row] + [" ".join(tokens)] + lines[row + 1:]


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: [],
        lambda lines: [" time v(in) time v(out)"] + lines,
        lambda lines: lines[:3] + [" ".join(lines[3].split()[:3])] + lines[4:],
        lambda lines: replace_token(lines, 5, 3, "1.2e-3x"),
        lambda lines: replace_token(lines, 5, 1, "nan"),
        lambda lines: replace_token(lines, 5, 3, "-inf"),
        lambda lines: replace_token(lines, 5, 2, "1.0e-10"),
        lambda lines: lines[:4] + [""] + lines[4:],
    ],
    ids=["empty", "header", "short row", "non-numeric", "nan", "inf", "scales disagree", "blank line"],
)
def test_garbled_transient_raises(tmp_path, edit):
    path = garble(tmp_path, "wrdata_tran_rc.txt", edit)
    with pytest.raises(ValueError):
        read_wrdata(path, ["vin", "vout"])


def test_trailing_blank_lines_are_accepted(tmp_path):
    path = garble(tmp_path, "wrdata_tran_rc.txt", lambda lines: lines + ["", "  "])
    assert len(read_wrdata(path, ["vin", "vout"])["x"]) == 106


@pytest.mark.parametrize(
    "case, names, complex_names",
    [
        ("wrdata_sp.txt", S_NAMES, []),
        ("wrdata_sp.txt", S_NAMES, ["s11"]),
        ("wrdata_tran_rc.txt", ["vin", "vout"], ["vin"]),
        ("wrdata_tran_rc.txt", ["vin"], []),
        ("wrdata_ac_mixed.txt", ["vout", "mag"], ["mag"]),
    ],
)
def test_wrong_layout_raises(case, names, complex_names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / case, names, complex_names=complex_names)


@pytest.mark.parametrize(
    "names, complex_names",
    [([], []), (["vin", "vin"], []), (["x", "vout"], []), (["vin", "vout"], ["other"])],
)
def test_bad_names_raise(names, complex_names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_tran_rc.txt", names, complex_names=complex_names)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["vin", "vout"])


# Log checks

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node q.xchip.xmixer.x45.qnpn13g2#emitter

Note: Dynamic gmin stepping completed
"""


RECOVERED_AFTER_START = """Warning: singular matrix:  check node q.xchip.xmixer.x45.qnpn13g2#baseBI

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_log_failures_passes_a_singular_matrix_that_gmin_stepping_recovers():
    assert log_failures(RECOVERED) == []
    assert log_failures(RECOVERED_AFTER_START) == []


@pytest.mark.parametrize("text", [
    "Warning: singular matrix:  check node n1\ndoAnalyses: TRAN:  Timestep too small\n",
    "Warning: singular matrix:  check node n1\n",
    "Warning: singular matrix:  check node n1\nNote: Starting dynamic gmin stepping\nWarning: gmin stepping failed\n",
    "Error: no such vector v(out)\n",
    "tran simulation(s) aborted\n",
])
def test_log_failures_counts_every_other_failure(text):
    assert log_failures(text)
