import math

import pytest

from euclna import corners


def test_worst_in_both_orders():
    rising = {"a": -14.0, "b": -9.0, "c": -12.0, "d": -8.5}
    falling = dict(reversed(list(rising.items())))
    for values in (rising, falling):
        assert corners.worst(values, "max") == ("d", -8.5)
        assert corners.worst(values, "min") == ("a", -14.0)


def test_worst_refuses_bad_input():
    with pytest.raises(ValueError, match="no values"):
        corners.worst({}, "max")
    with pytest.raises(ValueError, match="not finite"):
        corners.worst({"a": 1.0, "b": math.nan}, "min")
    with pytest.raises(ValueError, match="sense"):
        corners.worst({"a": 1.0}, "highest")


def test_spread_in_both_orders():
    values = {"tt": 22.6, "slow_hot": 20.3, "fast_cold": 23.5, "slow_cold": 21.8}
    for ordered in (values, dict(reversed(list(values.items())))):
        width, low, high = corners.spread(ordered)
        assert width == pytest.approx(3.2)
        assert (low, high) == ("slow_hot", "fast_cold")
    with pytest.raises(ValueError, match="two values"):
        corners.spread({"tt": 22.6})


def corner(name, process="tt", vdd=1.5, temp=27, params=None, **models):
    table = {"name": name, "process": process, "vdd": vdd, "temp": temp, **models}
    if params:
        table["params"] = params
    return corners.conditions(table)


CASES = {
    "slow_hot": corner("slow_hot", "ss", 1.4, 125, hbt="wcs", res="wcs", cap="wcs"),
    "slow_hot_fast_passives": corner("slow_hot_fast_passives", "ss", 1.4, 125, hbt="wcs", res="bcs", cap="bcs"),
    "fast_hot_low": corner("fast_hot_low", "ff", 1.4, 125, hbt="bcs", res="bcs", cap="bcs"),
    "slow_hot_high": corner("slow_hot_high", "ss", 1.6, 125, hbt="wcs", res="wcs", cap="wcs"),
    "slow_hot_coil_tc": corner("slow_hot_coil_tc", "ss", 1.4, 125, {"coil_tc": 3530e-6}, hbt="wcs", res="wcs", cap="wcs"),
    "slow_hot_coil_r0": corner("slow_hot_coil_r0", "ss", 1.4, 125, {"coil_rdc": 1.0}, hbt="wcs", res="wcs", cap="wcs"),
    "tt": corner("tt"),
}


def test_defaults_of_a_corner():
    assert CASES["tt"] == {"process": "tt", "vdd": 1.5, "temp": 27.0, "hbt": "typ", "res": "typ", "cap": "typ",
                           "coil_tc": 0.0, "coil_rdc": 0.3}


def test_split_pairs_each_cause():
    s21 = {"slow_hot": 20.0, "slow_hot_fast_passives": 19.0, "fast_hot_low": 21.5, "slow_hot_high": 20.4,
           "slow_hot_coil_tc": 19.2, "slow_hot_coil_r0": 19.9, "tt": 22.6}
    pairs = corners.split(s21, CASES)
    assert pairs["passives"] == [("slow_hot", "slow_hot_fast_passives", pytest.approx(-1.0))]
    assert pairs["HBT"] == [("slow_hot_fast_passives", "fast_hot_low", pytest.approx(2.5))]
    assert pairs["supply"] == [("slow_hot", "slow_hot_high", pytest.approx(0.4))]
    assert pairs["coil temperature coefficient"] == [("slow_hot", "slow_hot_coil_tc", pytest.approx(-0.8))]
    assert pairs["coil DC resistance"] == [("slow_hot", "slow_hot_coil_r0", pytest.approx(-0.1))]
    # tt differs from every other case in more than one cause, and two coil cases differ in two
    assert pairs["temperature"] == []
    assert all("tt" not in pair[:2] for found in pairs.values() for pair in found)


def test_split_leaves_out_a_case_without_a_figure():
    s21 = {"slow_hot": 20.0, "slow_hot_high": 20.4}
    pairs = corners.split(s21, CASES)
    assert pairs["supply"] == [("slow_hot", "slow_hot_high", pytest.approx(0.4))]
    assert sum(len(found) for found in pairs.values()) == 1


@pytest.mark.parametrize("value, limit, expected", [
    (15.0, {"min": 15}, False),
    (14.99, {"min": 15}, True),
    (1.0, {"min": 1.0, "strict": True}, True),
    (1.001, {"min": 1.0, "strict": True}, False),
    (-8.0, {"max": -8}, False),
    (-7.9, {"max": -8}, True),
    (math.nan, {"max": -8}, True),
])
def test_outside(value, limit, expected):
    assert corners.outside(value, limit) is expected


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,tt,23.0928,dB,schematic\nmu,tt lvss=5p,0.98,,schematic\n")
    assert corners.read_values(path) == {("s21", "tt"): 23.0928, ("mu", "tt lvss=5p"): 0.98}


@pytest.mark.parametrize("text, complaint", [
    (None, "missing"),
    ("", "no row, where and value"),
    ("row,where\ns21,tt\n", "no row, where and value"),
    ("row,where,value\ns21,tt,23.1x\n", "line 2 is garbled"),
    ("row,where,value\ns21,tt,23.1\nmu,tt,\n", "line 3 is garbled"),
    ("row,where,value\ns21,tt,nan\n", "not finite"),
])
def test_bad_values_files(tmp_path, text, complaint):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(corners.ValuesError, match=complaint):
        corners.read_values(path)


def test_configuration_adds_up_its_includes(tmp_path):
    (tmp_path / "base.toml").write_text('kind = "models"\n[[corner]]\nname = "tt"\n[models]\nno_liberty = "x"\n')
    (tmp_path / "top.toml").write_text('include = "base.toml"\n[[corner]]\nname = "hot"\n[[spec]]\nname = "s21"\n')
    merged = corners.load_configuration("top.toml", tmp_path)
    assert [corner["name"] for corner in merged["corner"]] == ["tt", "hot"]
    assert merged["kind"] == "models" and merged["spec"] == [{"name": "s21"}]
