import os
import subprocess

from conftest import ROOT


def test_missing_kit_stops_before_any_tool(tmp_path):
    kit_root = tmp_path / "nokit"
    kit_root.mkdir()
    netlists = tmp_path / "netlist"
    done = subprocess.run(["make", "-C", str(ROOT), "netlists", f"NETLIST_DIR={netlists}"],
                          env=os.environ | {"PDK_ROOT": str(kit_root)}, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2, done.stdout + done.stderr
    assert f"kit is not at {kit_root}/ihp-sg13g2" in done.stderr
    assert "xschem" not in done.stdout + done.stderr
    assert not netlists.exists()
