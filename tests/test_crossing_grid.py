import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

from euclna import corners  # noqa: E402


def keys(process, hbt="typ", res="typ", cap="typ", vdd=1.4, temp=125, **params):
    table = {"process": process, "vdd": vdd, "temp": temp, "hbt": hbt, "res": res, "cap": cap}
    if params:
        table["params"] = params
    return corners.conditions(table)


# names

@pytest.mark.parametrize("conditions, name", [
    (keys("ff", "bcs", "wcs", "bcs", 1.4, 125), "hbt_bcs_res_wcs_cap_bcs_1v4_125c"),
    (keys("ss", "wcs", "bcs", "wcs", 1.6, -40), "hbt_wcs_res_bcs_cap_wcs_1v6_m40c"),
    (keys("ss", "wcs", "wcs", "bcs", 1.6, -40), "hbt_wcs_res_wcs_cap_bcs_1v6_m40c"),
    (keys("tt", vdd=1.6, temp=125), "tt_1v6_125c"),
    (keys("tt", vdd=1.4, temp=-40), "tt_1v4_m40c"),
])
def test_grid_names(conditions, name):
    assert crossings.grid_name(conditions) == name


@pytest.mark.parametrize("conditions, complaint", [
    (keys("ff", "wcs", "wcs", "wcs"), "no grid corner"),
    (keys("ss", "wcs", "typ", "bcs"), "no grid corner"),
    (keys("tt", "bcs"), "no grid corner"),
    (keys("ss", "wcs", "wcs", "wcs", vdd=1.45), "no grid name"),
    (keys("ss", "wcs", "wcs", "wcs", temp=-40.5), "no grid name"),
    (keys("ss", "wcs", "wcs", "wcs", coil_rdc=1.0), "nominal coils"),
])
def test_no_name_for_a_corner_off_the_grid(conditions, complaint):
    with pytest.raises(ValueError, match=complaint):
        crossings.grid_name(conditions)


def test_the_grid_has_36_corners():
    grid = crossings.grid_corners()
    assert len(grid) == 36
    assert sum(name.startswith("hbt_") for name in grid) == 32
    assert sorted(name for name in grid if name.startswith("tt_")) == [
        "tt_1v4_125c", "tt_1v4_m40c", "tt_1v6_125c", "tt_1v6_m40c"]
    assert sum(found["res"] == "bcs" and found["cap"] == "wcs" for found in grid.values()) == 8
    assert all(found["process"] == {"wcs": "ss", "bcs": "ff", "typ": "tt"}[found["hbt"]] for found in grid.values())


def test_the_grid_file_is_the_grid():
    configuration = corners.load_configuration(crossings.GRID, ROOT)
    locked = [corner["name"] for corner in corners.load_configuration(crossings.LIMITS, ROOT)["corner"]]
    own = [corner for corner in configuration["corner"] if corner["name"] not in locked]
    conditions = {corner["name"]: corners.conditions(corner) for corner in own}
    crossings.check_grid([corner["name"] for corner in own], conditions)


def test_a_wrong_grid_fails():
    grid = crossings.grid_corners()
    names = list(grid)
    with pytest.raises(ValueError, match="missing: tt_1v6_125c"):
        crossings.check_grid(names[:-1], grid)
    with pytest.raises(ValueError, match="listed twice: tt_1v4_m40c"):
        crossings.check_grid(names + ["tt_1v4_m40c"], grid)
    extra = dict(grid, hbt_wcs_res_wcs_cap_wcs_1v5_27c=keys("ss", "wcs", "wcs", "wcs", 1.5, 27))
    with pytest.raises(ValueError, match="off the grid: hbt_wcs_res_wcs_cap_wcs_1v5_27c"):
        crossings.check_grid(names + ["hbt_wcs_res_wcs_cap_wcs_1v5_27c"], extra)
    # res and cap swapped in the keys of one corner
    swapped = dict(grid)
    swapped["hbt_bcs_res_wcs_cap_bcs_1v4_125c"] = keys("ff", "bcs", "bcs", "wcs", 1.4, 125)
    with pytest.raises(ValueError, match="should be named hbt_bcs_res_bcs_cap_wcs_1v4_125c"):
        crossings.check_grid(names, swapped)


# figures over corners

FIGURES = {
    "a": {"s21": 17.2, "nf": 2.1, "s11": -14.0, "s22": -9.5, "mu": 1.21},
    "b": {"s21": 20.9, "nf": 3.6, "s11": -17.5, "s22": -13.0, "mu": 1.18},
    "c": {"s21": 18.4, "nf": 2.9, "s11": -12.5, "s22": -11.0, "mu": 1.25},
}


def test_a_row_over_corners():
    assert corners.figure(FIGURES, "nf", ["c", "a"]) == {"c": 2.9, "a": 2.1}


@pytest.mark.parametrize("value", [None, "18.4", math.nan, math.inf, True])
def test_a_missing_or_garbled_figure_fails(value):
    figures = {name: dict(found) for name, found in FIGURES.items()}
    figures["c"]["s21"] = value
    with pytest.raises(ValueError, match="no number for s21 at c"):
        corners.figure(figures, "s21", ["a", "b", "c"])
    del figures["c"]
    with pytest.raises(ValueError, match="at c"):
        corners.figure(figures, "s21", ["a", "b", "c"])


LIMITS = {"s21": {"min": 15, "corners": None}, "nf": {"max": 5.0, "corners": None},
          "s11": {"max": -8, "corners": None}, "s22": {"max": -8, "corners": None},
          "mu": {"min": 1.0, "strict": True, "corners": None}}


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
@pytest.mark.parametrize("row, sense, expected", [
    ("s21", "min", ("17.20", "a")),
    ("s21", "max", ("20.90", "b")),
    ("nf", "max", ("3.60", "b")),
    ("s11", "max", ("-12.50", "c")),
    ("s22", "max", ("-9.50", "a")),
    ("mu", "min", ("1.180", "b")),
])
def test_extremes_in_both_orders(order, row, sense, expected):
    form = "{:.3f}" if row == "mu" else "{:.2f}"
    assert crossings.extreme(FIGURES, row, sense, order, LIMITS[row], form) == expected


@pytest.mark.parametrize("row, value, sense, expected", [
    ("s21", 14.99, "min", "14.99 miss"),
    ("nf", 5.01, "max", "5.01 miss"),
    ("nf", 5.0, "max", "5.00"),
    ("s22", -7.9, "max", "-7.90 miss"),
    ("mu", 1.0, "min", "1.00 miss"),
])
def test_extremes_past_a_limit_are_marked(row, value, sense, expected):
    figures = {name: dict(found) for name, found in FIGURES.items()}
    figures["c"][row] = value
    assert crossings.extreme(figures, row, sense, ["a", "b", "c"], LIMITS[row], "{:.2f}") == (expected, "c")


def test_an_extreme_without_every_figure_reads_failed():
    figures = {name: dict(found) for name, found in FIGURES.items()}
    del figures["a"]["nf"]
    assert crossings.extreme(figures, "nf", "max", ["a", "b", "c"], LIMITS["nf"], "{:.2f}") == (
        "failed", "no number for nf at a")


def test_spread_cells():
    for order in (["a", "b", "c"], ["c", "b", "a"]):
        assert crossings.spread_cells(FIGURES, order) == ("3.70", "a to b")
    wide = {"a": {"s21": 16.9}, "b": {"s21": 20.95}}
    assert crossings.spread_cells(wide, ["b", "a"]) == ("4.05 miss", "a to b")
    assert crossings.spread_cells({"a": {"s21": 16.9}, "b": {}}, ["a", "b"]) == ("failed", "no number for s21 at b")


# causes

GRID = {
    "hbt_bcs_res_wcs_cap_wcs_1v4_125c": keys("ff", "bcs", "wcs", "wcs", 1.4, 125),
    "hbt_bcs_res_bcs_cap_wcs_1v4_125c": keys("ff", "bcs", "bcs", "wcs", 1.4, 125),
    "hbt_bcs_res_wcs_cap_bcs_1v4_125c": keys("ff", "bcs", "wcs", "bcs", 1.4, 125),
    "hbt_bcs_res_bcs_cap_bcs_1v4_125c": keys("ff", "bcs", "bcs", "bcs", 1.4, 125),
    "hbt_bcs_res_wcs_cap_wcs_1v4_m40c": keys("ff", "bcs", "wcs", "wcs", 1.4, -40),
    "hbt_wcs_res_wcs_cap_wcs_1v4_125c": keys("ss", "wcs", "wcs", "wcs", 1.4, 125),
    "hbt_wcs_res_wcs_cap_wcs_1v4_m40c": keys("ss", "wcs", "wcs", "wcs", 1.4, -40),
}
S21 = dict(zip(GRID, [20.5, 19.4, 19.2, 18.7, 19.0, 17.8, 17.0]))


def test_flips_of_one_key():
    names = list(GRID)
    res = corners.flips(S21, GRID, ["res"])
    assert [(first, second) for first, second, _ in res] == [(names[0], names[1]), (names[2], names[3])]
    assert [round(change, 2) for _, _, change in res] == [-1.1, -0.5]
    cap = corners.flips(S21, GRID, ["cap"])
    assert [(first, second) for first, second, _ in cap] == [(names[0], names[2]), (names[1], names[3])]
    assert [round(change, 2) for _, _, change in cap] == [-1.3, -0.7]
    # res and cap flipped together belong to neither
    assert corners.flips(S21, GRID, ["res", "cap"]) == [(names[0], names[3], pytest.approx(-1.8)),
                                                       (names[1], names[2], pytest.approx(-0.2))]


def test_temperature_flips_hold_the_hbt_corner():
    bcs = corners.flips(S21, GRID, ["temp"], {"hbt": "bcs"})
    assert bcs == [("hbt_bcs_res_wcs_cap_wcs_1v4_125c", "hbt_bcs_res_wcs_cap_wcs_1v4_m40c", pytest.approx(-1.5))]
    wcs = corners.flips(S21, GRID, ["temp"], {"hbt": "wcs"})
    assert wcs == [("hbt_wcs_res_wcs_cap_wcs_1v4_125c", "hbt_wcs_res_wcs_cap_wcs_1v4_m40c", pytest.approx(-0.8))]
    hbt = corners.flips(S21, GRID, ["process", "hbt"])
    assert [round(change, 2) for _, _, change in hbt] == [-2.7, -2.0]


def test_largest_change_by_size_in_both_orders():
    pairs = [("a", "b", 1.2), ("c", "d", -1.9), ("e", "f", 0.4)]
    assert corners.largest_change(pairs) == ("c", "d", -1.9)
    assert corners.largest_change(pairs[::-1]) == ("c", "d", -1.9)
    assert corners.largest_change([("a", "b", 0.3), ("c", "d", -0.2)]) == ("a", "b", 0.3)
    with pytest.raises(ValueError, match="no pair"):
        corners.largest_change([])


def test_cause_rows():
    figures = {name: {"s21": value} for name, value in S21.items()}
    rows = {row[0]: row[1:] for row in crossings.cause_rows(figures, list(GRID), GRID)}
    names = list(GRID)
    assert rows["rppd and rsil"] == ["-1.10", names[0], names[1], "2"]
    assert rows["cmim"] == ["-1.30", names[0], names[2], "2"]
    assert rows["temperature at bcs HBTs"][0] == "-1.50"
    assert rows["temperature at wcs HBTs"][0] == "-0.80"
    assert rows["HBT with process"][0] == "-2.70"
    assert rows["supply"] == ["no pair", "", "", "0"]


def test_cause_rows_fail_without_every_s21():
    figures = {name: {"s21": value} for name, value in S21.items()}
    figures["hbt_wcs_res_wcs_cap_wcs_1v4_m40c"] = {"s21": "17.0"}
    rows = crossings.cause_rows(figures, list(GRID), GRID)
    assert all(row[1] == "failed" and "hbt_wcs_res_wcs_cap_wcs_1v4_m40c" in row[2] for row in rows)


def test_runs_on_the_stage_cells_with_their_paths(tmp_path):
    from sidebench import Run
    run = Run(crossings.GRID, ["sparam"], "tt_1v4_m40c", tmp_path / "sparam")
    assert not crossings.read_stage_netlists(run)
    folder = run.out / "spec" / "sparam" / "tt_1v4_m40c"
    folder.mkdir(parents=True)
    paths = [ROOT / name for name in crossings.STAGE_NETLISTS]
    (folder / "cells.spice").write_text(f'* cells\n.include "{paths[0]}"\n.include "{paths[1]}"\n')
    assert crossings.read_stage_netlists(run)
    extracted = ROOT / "build" / "extracted" / "lna_stage2.spice"
    (folder / "cells.spice").write_text(f'* cells\n.include "{paths[0]}"\n.include "{extracted}"\n')
    assert not crossings.read_stage_netlists(run)


def test_the_grid_section_picks_each_extreme_its_own_way():
    grid = {name: GRID[name] for name in list(GRID)[:2]}
    earlier = {"fast_hot_low": GRID[list(GRID)[3]]}
    figures = {list(grid)[0]: FIGURES["a"], list(grid)[1]: FIGURES["b"], "fast_hot_low": FIGURES["c"]}
    lines = crossings.grid_section(list(grid), grid, list(earlier), earlier, figures, [], LIMITS, "", True)
    rows = {line[:16].strip(): line[16:].split() for line in "\n".join(lines).splitlines()
            if line.startswith(("Lowest", "Highest", "Worst", "S21 spread"))}
    first, second = list(grid)
    assert rows["Lowest S21 (dB)"] == ["17.20", first, "17.20", first]
    assert rows["Highest S21 (dB)"] == ["20.90", second, "20.90", second]
    assert rows["Worst NF (dB)"] == ["3.60", second, "3.60", second]
    assert rows["Worst S11 (dB)"] == ["-14.0", first, "-12.5", "fast_hot_low"]
    assert rows["Worst S22 (dB)"] == ["-9.5", first, "-9.5", first]
    assert rows["Lowest mu"] == ["1.180", second, "1.180", second]
    assert rows["S21 spread (dB)"] == ["3.70", first, "to", second, "3.70", first, "to", second]
