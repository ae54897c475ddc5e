import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import results  # noqa: E402

LOG = (CASES / "results_sparam.log").read_text()
CELLS = (CASES / "results_cells.spice").read_text()
LABEL = "lna_stage1 and lna_stage2 extracted with drawn-path inductance; coil and lna_outmatch from their schematic"


def test_netlists_of_a_mixed_run():
    schematic, folder = results.schematic_cells(LOG)
    assert schematic == ["coil", "lna_outmatch"]
    assert folder.as_posix() == "build/signoff/euclna.sim.sparam/spec"
    assert results.path_cells(CELLS) == ["lna_stage1", "lna_stage2"]
    assert results.netlist_label(schematic, results.path_cells(CELLS)) == LABEL


def test_netlists_of_other_runs():
    extracted = LOG.replace("Schematic of coil, lna_outmatch", "Extracted netlists")
    assert results.schematic_cells(extracted)[0] == []
    assert results.netlist_label([], ["lna_stage1"]) == "lna_stage1 extracted with drawn-path inductance"
    assert results.netlist_label(["a", "b", "c"], []) == "a, b and c from their schematic"
    assert results.netlist_label(["coil"], []) == "coil from its schematic"


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("Schematic of coil, lna_outmatch", "Schematic of coil, lna_outmatch, a, b, c and 2 more"),
    LOG.replace("; runs in", " runs in"),
    LOG.replace("Schematic of", "Schematics of"),
    LOG.replace("coil, lna_outmatch", ""),
    LOG + LOG.splitlines()[-1] + "\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(results.NetlistError):
        results.schematic_cells(log)


def test_unknown_or_doubled_netlist_fails():
    with pytest.raises(results.NetlistError, match="make paths did not write"):
        results.path_cells(CELLS.replace("build/paths/lna_stage2", "build/extracted/lna_stage2"))
    with pytest.raises(results.NetlistError, match="both"):
        results.netlist_label(["lna_stage1"], ["lna_stage1", "lna_stage2"])
    with pytest.raises(results.NetlistError, match="no netlist"):
        results.netlist_label([], [])


def test_log_of_another_run_or_a_missing_file_fails(tmp_path):
    spec = tmp_path / "euclna.sim.sparam" / "spec"
    run = spec / "sparam" / "tt"
    run.mkdir(parents=True)
    log = tmp_path / "sparam.log"
    log.write_text(LOG.replace("build/signoff/euclna.sim.sparam/spec", str(spec)))
    with pytest.raises(results.NetlistError, match="cells.spice is missing"):
        results.run_netlists(log, spec, run)
    (run / "cells.spice").write_text(CELLS)
    assert results.run_netlists(log, spec, run) == LABEL
    log.write_text(LOG.replace("build/signoff/euclna.sim.sparam/spec", str(tmp_path / "elsewhere")))
    with pytest.raises(results.NetlistError, match="not in"):
        results.run_netlists(log, spec, run)
    with pytest.raises(results.NetlistError, match="is missing"):
        results.run_netlists(tmp_path / "noise.log", spec, run)
