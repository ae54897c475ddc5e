import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tb"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))


def bench_deck(bench, lines):
    """tb/BENCH.sp with the amplifier's fixture swapped for lines, so a test runs the bench's own commands."""
    text, swapped = [], 0
    for line in (BENCHES / f"{bench}.sp").read_text().splitlines():
        include = re.match(r"(?i)\.include\s+(\S+)\s*$", line)
        if include and include[1] == "fixture.spice":
            text += lines
            swapped += 1
        elif include:
            text.append(f".include {BENCHES / include[1]}")
        else:
            text.append(line)
    assert swapped == 1, f"tb/{bench}.sp must include fixture.spice exactly once"
    return "\n".join(text) + "\n"


def simulate(bench, lines, folder):
    deck = folder / f"{bench}.sp"
    deck.write_text(bench_deck(bench, lines))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?mi)^\s*(error|fatal)|warning", log), log


def post(bench, folder):
    """Run the bench's post script as signoff does. Returns (exit code, {figure: value}, output)."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run([sys.executable, "-m", f"euclna.{bench}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


@pytest.fixture
def bench(tmp_path):
    """Simulate a bench on a test network and return its post script's figures."""

    def run(name, lines):
        simulate(name, lines, tmp_path)
        code, figures, output = post(name, tmp_path)
        assert code == 0, output
        return figures

    return run
