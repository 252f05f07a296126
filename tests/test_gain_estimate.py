import math
from pathlib import Path

import pytest

from rutmix.gain_estimate import (
    Stage,
    build_stage,
    npn_re,
    re_factors,
    rppd_factors,
    spice_number,
)

CASES = Path(__file__).parent / "cases" / "estimate"


def read(path):
    return (CASES / ("hbt_model.lib" if path == "$HBT_MODEL" else path)).read_text()


def test_kit_factors():
    assert re_factors(read("corner_hbt.lib")) == {"wcs": 1.27, "typ": 1.0, "bcs": 0.73}
    factors = rppd_factors(read("corner_res.lib"))
    assert factors["wcs"] == pytest.approx(1.1)
    assert factors["bcs"] == pytest.approx(0.9)
    assert factors["typ"] == 1.0


def test_npn_re_scales_with_emitters():
    assert npn_re(read("hbt_model.lib"), 8) == pytest.approx(3.565)
    assert npn_re(read("hbt_model.lib"), 2) == pytest.approx(14.26)


def test_degenerated_stage_known_answer():
    # 200 / (30 + 3.57 + 6.46) at typical; rppd parts and 1/gm x1.1, re x1.27
    stage = Stage(name="stage", re=3.57, inverse_gm=6.46, load_rppd=(200,), emitter_rppd=(30,))
    assert stage.gain() == pytest.approx(200 / 40.03)
    expected = 20 * math.log10((220 / (33 + 3.57 * 1.27 + 7.106)) / (200 / 40.03))
    assert stage.shift_db(1.27, 1.1) == pytest.approx(expected)
    assert -0.2 < stage.shift_db(1.27, 1.1) < 0
    assert stage.shift_db(0.73, 1.0) > 0 > stage.shift_db(1.27, 1.0)


def test_follower_loses_gain_with_re():
    stage = Stage(name="follower", re=3.57, inverse_gm=8.6, load_fixed=(50,), follower=True)
    assert stage.gain() == pytest.approx(50 / 62.17)
    assert stage.shift_db(1.27, 1.0) == pytest.approx(20 * math.log10((50 / (50 + 8.6 + 3.57 * 1.27)) / (50 / 62.17)))


def test_stage_from_netlist():
    entry = {"name": "amp", "current_ma": 4.0, "frequency": 60e9, "device": "stage.spice:amp:XQ1",
             "load": ["stage.spice:amp:XRload"], "emitter": ["stage.spice:amp:XRdegen", "stage.spice:amp:XLdegen"]}
    values = {"stage.spice:amp:XRload": 150.0, "stage.spice:amp:XRdegen": 25.0}
    stage = build_stage(entry, read, values.__getitem__)
    assert stage.re == pytest.approx(3.565)
    assert stage.inverse_gm == pytest.approx(0.025852 / 4e-3)
    assert stage.load_rppd == (150.0,) and stage.emitter_rppd == (25.0,)
    reactance = 2 * math.pi * 60e9 * 170e-12
    assert stage.emitter_fixed == pytest.approx(complex(reactance / 10, reactance))


def test_stage_of_separate_units():
    entry = {"name": "amp", "current_ma": 4.0, "device": "stage.spice:amp:XQ1", "units": 4}
    stage = build_stage(entry, read, lambda reference: 1.0)
    assert stage.re == pytest.approx(3.565 / 4)
    assert stage.inverse_gm == pytest.approx(0.025852 / 4e-3)
    for units in (0, 2.5, "8", True):
        entry["units"] = units
        with pytest.raises(ValueError, match="units"):
            build_stage(entry, read, lambda reference: 1.0)


def test_spice_numbers():
    assert spice_number("170p") == pytest.approx(170e-12)
    assert spice_number("4.4e-6") == pytest.approx(4.4e-6)
    assert spice_number("60g") == pytest.approx(60e9)
    with pytest.raises(ValueError):
        spice_number("abc")


def test_garbled_corner_library_fails():
    text = read("corner_hbt.lib").replace(".param vbic_re = 1.27", ".param vbic_re = 1.27x")
    with pytest.raises(ValueError, match="vbic_re"):
        re_factors(text)
    with pytest.raises(ValueError, match="res_wcs"):
        rppd_factors(read("corner_res.lib").replace(".LIB res_wcs", ".LIB res_worst"))


def test_missing_instance_and_wrong_device_fail():
    entry = {"name": "amp", "current_ma": 4.0, "device": "stage.spice:amp:XQ9"}
    with pytest.raises(ValueError, match="XQ9"):
        build_stage(entry, read, lambda reference: 1.0)
    entry["device"] = "stage.spice:amp:XRload"
    with pytest.raises(ValueError, match="not npn13g2"):
        build_stage(entry, read, lambda reference: 1.0)
