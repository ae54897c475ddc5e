import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import stability  # noqa: E402
import timestep  # noqa: E402

from euclna import corners  # noqa: E402

SETTINGS = [("1p", "trap"), ("0.5p", "trap"), ("0.25p", "trap")]


def figures(shift_db=0.0, shift_v=0.0):
    values = {"gain": 22.6, "vce": 1.30, "gain_small": 22.6, "gain_m25": 21.9, "ip1db": -23.8, "gain_large": 21.9}
    return {key: value + (shift_v if key == "vce" else shift_db) for key, value in values.items()}


def test_coarsest_setting_that_agrees_with_the_next_finer():
    found = {SETTINGS[0]: figures(0.3), SETTINGS[1]: figures(0.05), SETTINGS[2]: figures()}
    assert timestep.choose(SETTINGS, found, "p1db") == SETTINGS[1]
    # 0.11 dB apart fails, 0.09 dB apart agrees
    found[SETTINGS[0]] = figures(0.16)
    assert timestep.choose(SETTINGS, found, "p1db") == SETTINGS[1]
    found[SETTINGS[0]] = figures(0.14)
    assert timestep.choose(SETTINGS, found, "p1db") == SETTINGS[0]


def test_volts_have_their_own_tolerance():
    found = {SETTINGS[0]: figures(shift_v=0.012), SETTINGS[1]: figures(shift_v=0.001), SETTINGS[2]: figures()}
    assert timestep.choose(SETTINGS, found, "p1db") == SETTINGS[1]
    found[SETTINGS[0]] = figures(shift_v=0.008)
    assert timestep.choose(SETTINGS, found, "p1db") == SETTINGS[0]


def test_no_setting_without_agreement_or_with_a_missing_figure():
    found = {SETTINGS[0]: figures(0.5), SETTINGS[1]: figures(0.2), SETTINGS[2]: figures()}
    assert timestep.choose(SETTINGS, found, "p1db") is None
    found = {SETTINGS[0]: figures(), SETTINGS[1]: figures(), SETTINGS[2]: figures()}
    found[SETTINGS[1]]["ip1db"] = None
    assert timestep.choose(SETTINGS, found, "p1db") is None


def test_each_bench_chooses_on_its_own_figures():
    # the P1dB bench's ip1db moves by 0.2 dB at every halving, the tran bench's figures agree at once
    found = {SETTINGS[0]: figures(), SETTINGS[1]: figures(), SETTINGS[2]: figures()}
    found[SETTINGS[0]]["ip1db"] += 0.4
    found[SETTINGS[1]]["ip1db"] += 0.2
    assert timestep.choose(SETTINGS, found, "tran") == SETTINGS[0]
    assert timestep.choose(SETTINGS, found, "p1db") is None
    found[SETTINGS[0]]["gain_large"] += 0.2
    assert timestep.choose(SETTINGS, found, "tran") == SETTINGS[1]


def test_variant_changes_only_the_step_and_method(tmp_path):
    path = timestep.variant("tran", "0.5p", "gear", tmp_path)
    original = (ROOT / "tb" / "tran.sp").read_text().splitlines()
    copy = path.read_text().splitlines()
    assert copy[0] == original[0]
    assert copy[1].startswith("* tb/tran.sp at a step of 0.5p") and copy[2] == ".options method=gear"
    changed = [(old, new) for old, new in zip(original[1:], copy[3:]) if old != new]
    assert all(old.startswith(".include") or old.split()[0] == "tran" for old, _ in changed)
    assert [new for old, new in changed if old.split()[0] == "tran"] == ["tran 0.5p 41n"]


def test_stability_wiring_by_kind(tmp_path):
    (tmp_path / "lna_stage1.spice").write_text("\n".join([
        "* path netlist", ".subckt lna_stage1 b1 e1_pin c1 vcc vss_pin ib", "Lpath_plate e1_pin e1 8.2e-13",
        "Lpath_x39_e x39_e e1 1.6e-11", "Lpath_x39_c x39_c mid 1e-11", "Lpath_x40_e x40_e e1 1.2e-11",
        "Lpath_x40_c x40_c mid 2e-11", "Lpath_x59_e x59_e e1 1.92e-11", "Lpath_x0_w x0_w vss 7.86e-12",
        "Lpath_ground0_line vss ground0_line_l 2.5e-12", "Lpath_ground0_bar ground0_tap ground0_bar_l 1.885e-11",
        "Lpath_ground1_line vss ground1_line_l 3.5e-12", "Lpathology is no inductor here", ".ends"]) + "\n")
    found = stability.wires(tmp_path)["lna_stage1"]
    assert found == {"plate": [8.2e-13], "lower emitter": [1.6e-11, 1.2e-11], "lower collector": [1e-11, 2e-11],
                     "reference emitter": [1.92e-11], "bypass": [7.86e-12], "ground line": [2.5e-12, 3.5e-12],
                     "ground bar": [1.885e-11]}
    assert stability.wire_cell(found["lower emitter"]) == "12.0 / 14.0 / 16.0 (2)"
    assert stability.wire_cell(found["plate"]) == "0.8"
    assert stability.wire_cell([]) == "none"


def test_stability_wiring_fails_on_an_unknown_path_or_no_netlist(tmp_path):
    with pytest.raises(ValueError, match="no stage netlist"):
        stability.wires(tmp_path)
    (tmp_path / "lna_stage2.spice").write_text("Lpath_x19_q x19_q e2 1e-11\n")
    with pytest.raises(ValueError, match="no known kind"):
        stability.wires(tmp_path)
    (tmp_path / "lna_stage2.spice").write_text("Lpath_x19_e x19_e e2\n")
    with pytest.raises(ValueError, match="not one inductor"):
        stability.wires(tmp_path)


def test_locked_limits_and_their_corners():
    limits = crossings.limits(corners.load_configuration(crossings.CONFIGURATION, ROOT))
    assert limits["s21"]["min"] == 15 and limits["nf"]["max"] == 5.0
    assert limits["mu"]["strict"] and limits["power"]["corners"] == ["tt"]
    assert "s21_highest" not in limits and "ic1" not in limits


@pytest.mark.parametrize("case, value, expected", [
    ("tt", 25.0, "25.0 miss"),
    ("tt_coil_tc", 25.0, "25.0 miss"),
    ("slow_hot", 25.0, "25.0"),
    ("tt", 23.0, "23.0"),
])
def test_power_is_held_at_tt_only(case, value, expected):
    limit = {"max": 24, "corners": ["tt"]}
    text = crossings.cell({case: {"power": value}}, case, "power", "{:.1f}", limit, ["tt", "slow_hot"], False)
    assert text == expected


def test_a_failed_bench_reads_failed():
    assert crossings.cell({"tt": {}}, "tt", "s21", "{:.2f}", {"min": 15, "corners": None}, ["tt"], True) == "failed"


FIGURES_LINE = "p1db fast_cold: ip1db_dbm=-23.753, gain_small_db=22.575, vce_max_v=1.2809"
POST_FAILED = ("tran fast_cold: the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved, "
               "so the bias has not settled; see build/x/post.log")
NOT_MEASURED = ("row ic1, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error: no such vector ic1; "
                "see build/y/run.log")


@pytest.mark.parametrize("bench, lines, expected", [
    ("p1db", ["signoff sim ...", FIGURES_LINE, "Not a sign-off."], None),
    ("tran", ["signoff sim ...", POST_FAILED, "Not a sign-off."],
     "the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved, so the bias has not settled"),
    ("stage1", ["signoff sim ...", NOT_MEASURED], "ngspice: Error: no such vector ic1"),
])
def test_what_went_wrong_in_a_run(tmp_path, bench, lines, expected):
    from sidebench import Run
    run = Run("tb/crossings.toml", [bench], "fast_cold", tmp_path / bench)
    run.log.write_text("\n".join(lines + ["wall seconds: 12.5"]) + "\n")
    assert run.problem() == expected
    assert run.reason() == (expected or "Not a sign-off.")
    assert run.wall_seconds() == 12.5


def test_a_run_that_never_ran_has_a_problem(tmp_path):
    from sidebench import Run
    assert Run("tb/crossings.toml", ["sparam"], "tt", tmp_path / "sparam").problem() == "signoff never ran"


def test_netlists_from_the_verdict_line(tmp_path):
    from sidebench import Run, netlists
    first, second = (Run("tb/p1db.toml", ["p1db"], corner, tmp_path / corner) for corner in ("tt", "fast_cold"))
    first.log.write_text("Not a sign-off. Schematic of coil, lna_outmatch; runs in build/p1db/tt/spec\n")
    second.log.write_text("Not a sign-off. Schematic of lna_outmatch, coil; runs in build/p1db/fast_cold/spec\n")
    assert first.schematics() == {"coil", "lna_outmatch"}
    assert netlists([first, second]) == ("Signoff simulates coil, lna_outmatch as schematics and every other cell "
                                         "as extracted from its layout.")
    second.log.write_text("Not a sign-off. Schematic of coil, lna_stage1, lna_outmatch; runs in x\n")
    assert netlists([first, second]).startswith("Signoff did not report the same netlists")
    second.log.write_text("crashed\n")
    assert second.schematics() is None
    assert netlists([first, second]).startswith("Signoff did not report the same netlists")


def test_the_document_says_when_a_finer_pair_disagrees(tmp_path):
    found = {SETTINGS[0]: figures(0.02), SETTINGS[1]: figures(), SETTINGS[2]: figures(1.3)}
    chosen = {bench: timestep.choose(SETTINGS, found, bench) for bench in timestep.DECKS}
    assert chosen == {"tran": SETTINGS[0], "p1db": SETTINGS[0]}
    found[SETTINGS[0]]["ip1db"] += 0.5
    chosen["p1db"] = timestep.choose(SETTINGS, found, "p1db")
    assert chosen["p1db"] is None
    path = tmp_path / "timestep.rst"
    timestep.write_document(path, SETTINGS, found, {setting: 60.0 for setting in SETTINGS}, chosen, [], "")
    text = " ".join(path.read_text().split())
    assert "For tb/tran.sp the chosen setting is a step of 1p with trap." in text
    assert "finer pair (0.5p against 0.25p) does not agree" in text
    assert "For tb/p1db.sp no setting agrees with the next finer one in every figure" in text
