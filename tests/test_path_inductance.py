import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import path_inductance  # noqa: E402

STAGE = """* lna_stagex, extracted by Magic
.subckt lna_stagex b e1 c vcc vss ib
X0 bc vss cap_cmim l=10u w=10u
X1 vss bc cap_cmim l=10u w=10u
X2 vcc vss cap_cmim l=25u w=25u
X3 snub vss vss rsil l=2.2u w=2u
X4 vcc snub cap_cmim l=52u w=52u
X5 nb e1 cap_cmim l=8u w=8u
X6 c bc mid vss npn13g2 nx=1
X7 c bc mid vss npn13g2 nx=1
X8 mid b e1 vss npn13g2 nx=1
X9 mid b e1 vss npn13g2 nx=1
X10 ib nb e1 vss npn13g2 nx=1
X11 vcc bc vss rppd l=1.2u w=0.5u
Cw0 mid vss 3e-15
Cw1 e1 vss 5e-15
.ends lna_stagex
"""

PATHS = """lna_stagex emitter_paths n=2 max=12.0 mean=8.0 min=4.0
lna_stagex lower emitter=4.00 collector=9.00
lna_stagex lower emitter=12.00 collector=13.00
lna_stagex reference emitter=20.00
lna_stagex plate run=10.00 width=2.00
lna_stagex bypass cap=7.00
lna_stagex bypass cap=11.00
lna_stagex ground line=2.00 bar=4.00 width=2.00 decoupling=1
lna_stagex ground line=3.00 bar=0.00 width=12.00 decoupling=0
"""


def records(text=PATHS, tmp_path=None):
    path = tmp_path / "paths.txt"
    path.write_text(text)
    return path_inductance.read_paths(path)


def test_each_drawn_path_gets_its_own_wire(tmp_path):
    lines = path_inductance.add_paths(STAGE, "lna_stagex", records(tmp_path=tmp_path)["lna_stagex"]).splitlines()
    assert ".subckt lna_stagex b e1_pin c vcc vss_pin ib" in lines
    # a run as wide as the 2 um strap counts at its own length
    assert {"Lpath_plate e1_pin plate_l 1e-11", "Rpath_plate plate_l e1 0.055"} <= set(lines)

    # lower devices in the order listed, each with its emitter path (inductance alone) and collector path
    assert "X8 x8_c b x8_e vss npn13g2 nx=1" in lines
    assert {"Lpath_x8_e x8_e e1 4e-12",
            "Lpath_x8_c x8_c x8_c_l 9e-12", "Rpath_x8_c x8_c_l mid 0.0495",
            "Lpath_x9_e x9_e e1 1.2e-11", "Lpath_x9_c x9_c x9_c_l 1.3e-11"} <= set(lines)
    assert {"Lpath_x10_e x10_e e1 2e-11"} <= set(lines)

    # the cascodes stay on the node, each bypass gets its own wire to the frame
    assert "X6 c bc mid vss npn13g2 nx=1" in lines
    assert {"X0 bc x0_w cap_cmim l=10u w=10u", "X1 bc x1_w cap_cmim l=10u w=10u"} <= set(lines)
    assert {"Lpath_x0_w x0_w x0_w_l 7e-12", "Rpath_x0_w x0_w_l vss 0.0385",
            "Lpath_x1_w x1_w x1_w_l 1.1e-11", "Rpath_x1_w x1_w_l vss 0.0605"} <= set(lines)

    # each row's line from the frame to its tap, the bar from the tap to the pin, the decoupling at the marked tap
    assert {"Lpath_ground0_line vss ground0_line_l 2e-12", "Rpath_ground0_line ground0_line_l ground0_tap 0.011",
            "Lpath_ground0_bar ground0_tap ground0_bar_l 4e-12", "Rpath_ground0_bar ground0_bar_l vss_pin 0.022",
            "Lpath_ground1_line vss ground1_line_l 3e-12", "Lpath_ground1_bar ground1_tap ground1_bar_l 0"} <= set(lines)
    assert {"X2 vcc ground0_tap cap_cmim l=25u w=25u", "X3 snub ground0_tap ground0_tap rsil l=2.2u w=2u"} <= set(lines)

    # a resistor's body tie, the cap to another node and the wiring capacitance stay where they were
    for line in ("X11 vcc bc vss rppd l=1.2u w=0.5u", "X4 vcc snub cap_cmim l=52u w=52u",
                 "X5 nb e1 cap_cmim l=8u w=8u", "Cw0 mid vss 3e-15", "Cw1 e1 vss 5e-15"):
        assert line in lines
    assert sum(line.startswith("Lpath_") for line in lines) == 1 + 4 + 1 + 2 + 4
    # a device's own emitter path carries no resistor
    assert sum(line.startswith("Rpath_") for line in lines) == 1 + 2 + 0 + 2 + 4


@pytest.mark.parametrize("edit, complaint", [
    (lambda text: text.replace("lna_stagex b", "lna_other b"), "no .subckt lna_stagex"),
    (lambda text: text.replace(" e1 ", " emitter ").replace(" e1\n", " emitter\n"), "0 emitter pins"),
    (lambda text: text.replace("X0 bc vss", "X0 bc mid").replace("X1 vss bc", "X1 mid bc"),
     "gives 2 bypass paths of lna_stagex, its netlist has 0"),
    (lambda text: text.replace("X6 c bc mid", "X6 c bc n1").replace("X7 c bc mid", "X7 c bc n2"),
     "cascode nodes, not one"),
    (lambda text: text.replace("X9 mid b e1 vss npn13g2 nx=1\n", ""), "gives 2 lower paths of lna_stagex, its netlist has 1"),
    (lambda text: text.replace("X2 vcc vss", "X2 vcc n3").replace("X3 snub vss vss", "X3 snub n3 vss"),
     "no supply decoupling"),
])
def test_the_netlist_must_match_the_drawn_paths(edit, complaint, tmp_path):
    with pytest.raises(ValueError, match=complaint):
        path_inductance.add_paths(edit(STAGE), "lna_stagex", records(tmp_path=tmp_path)["lna_stagex"])


def test_a_missing_path_kind_fails(tmp_path):
    found = records(PATHS.replace("lna_stagex plate run=10.00 width=2.00\n", ""), tmp_path)["lna_stagex"]
    with pytest.raises(ValueError, match="0 plate paths"):
        path_inductance.add_paths(STAGE, "lna_stagex", found)


def test_a_cell_drawn_without_bypass_keeps_its_vss_pin(tmp_path):
    stage = STAGE.replace("X0 bc vss cap_cmim l=10u w=10u\n", "").replace("X1 vss bc cap_cmim l=10u w=10u\n", "")
    paths = "".join(line + "\n" for line in PATHS.splitlines() if " bypass " not in line and " ground " not in line)
    lines = path_inductance.add_paths(stage, "lna_stagex", records(paths, tmp_path)["lna_stagex"]).splitlines()
    assert ".subckt lna_stagex b e1_pin c vcc vss ib" in lines
    assert "X2 vcc vss cap_cmim l=25u w=25u" in lines
    assert not any(line.startswith("Lpath_ground") for line in lines)
    with pytest.raises(ValueError, match="no ground path of lna_stagex, which has a bypass"):
        paths = "".join(line + "\n" for line in PATHS.splitlines() if " ground " not in line)
        path_inductance.add_paths(STAGE, "lna_stagex", records(paths, tmp_path)["lna_stagex"])


def test_decoupling_needs_exactly_one_marked_row(tmp_path):
    for marks in ("decoupling=0", "decoupling=1"):
        paths = PATHS.replace("decoupling=1", marks).replace("decoupling=0", marks)
        with pytest.raises(ValueError, match="for the decoupling, not one"):
            path_inductance.add_paths(STAGE, "lna_stagex", records(paths, tmp_path)["lna_stagex"])


def test_wide_run_counts_as_a_shorter_strap():
    # Grover's strip: at 28 um a 12 um bar has about two thirds of a 2 um strap's inductance, not a sixth
    assert path_inductance.strap_length(28.0, 12.0) == pytest.approx(18.78, abs=0.01)
    assert path_inductance.strap_length(28.0, 2.0) == pytest.approx(28.0)
    assert path_inductance.strap_length(28.0, 30.0) < path_inductance.strap_length(28.0, 12.0)
    assert path_inductance.strap_length(0.0, 12.0) == 0.0
    with pytest.raises(ValueError, match="width"):
        path_inductance.strap_length(5.0, 0.0)


def test_path_records_are_read_and_checked(tmp_path):
    found = records(tmp_path=tmp_path)["lna_stagex"]
    assert found["lower"] == [{"emitter": 4.0, "collector": 9.0}, {"emitter": 12.0, "collector": 13.0}]
    assert found["ground"] == [{"line": 2.0, "bar": 4.0, "width": 2.0, "decoupling": 1.0},
                               {"line": 3.0, "bar": 0.0, "width": 12.0, "decoupling": 0.0}]
    with pytest.raises(ValueError, match="line 2 is garbled"):
        records(PATHS.replace("emitter=4.00", "emitter=4x00"), tmp_path)
    with pytest.raises(ValueError, match="gives emitter for a lower path"):
        records(PATHS.replace("emitter=4.00 collector=9.00", "emitter=4.00"), tmp_path)
    with pytest.raises(ValueError, match="missing"):
        path_inductance.read_paths(tmp_path / "absent.txt")
