"""What the side benches' scripts share: running signoff sim two at a time, and writing RST tables."""

import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from euclna import corners  # noqa: E402

# at most two simulations at once, each on one core
JOBS = 2

# the last line of every run's log
WALL = "wall seconds:"


class Run:
    """One signoff sim of one or more benches, with its own output folder and log."""

    def __init__(self, configuration, benches, corner, out, extra=(), cores=1):
        self.configuration = configuration
        self.benches = list(benches)
        self.corner = corner
        self.out = Path(out)
        self.command = ["signoff", "sim", str(configuration), *self.benches, "--corner", corner,
                        "--samples", "0", "-j", str(cores), "--out", str(self.out), *extra]
        self.log = self.out.with_name(self.out.name + ".log")
        self.seconds = None

    def __call__(self):
        self.out.parent.mkdir(parents=True, exist_ok=True)
        began = time.monotonic()
        with self.log.open("w") as log:
            log.write(" ".join(self.command) + "\n")
            log.flush()
            subprocess.run(self.command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)
            self.seconds = time.monotonic() - began
            log.write(f"{WALL} {self.seconds:.1f}\n")
        return self

    def wall_seconds(self):
        """How long the run took, from this session or from the line that ends its log."""
        if self.seconds is None and self.log.is_file():
            found = re.search(rf"^{WALL} (\S+)$", self.log.read_text(errors="replace"), re.MULTILINE)
            self.seconds = float(found[1]) if found else None
        return self.seconds

    def values(self):
        """{(row, where): value} of the run; empty when signoff wrote no values file."""
        try:
            return corners.read_values(self.out / "spec" / "values.csv")
        except corners.ValuesError:
            return {}

    def schematics(self):
        """The cells that signoff says it simulated as schematics, or None where its log does not say."""
        if not self.log.is_file():
            return None
        found = re.search(r"Schematic of ([^;]+);", self.log.read_text(errors="replace"))
        return frozenset(name.strip() for name in found[1].split(",")) if found else None

    def problem(self):
        """What signoff said went wrong in a run, or None where it printed only figures."""
        if not self.log.is_file():
            return "signoff never ran"
        text = self.log.read_text(errors="replace")
        for line in text.splitlines():
            found = re.search(r"not measured: (?:\d+ of \d+ runs gave no value: )?(?:at [^,]+, )?(.*?)(?:; see \S+)?$", line)
            if found:
                return found[1].strip()
        for bench in self.benches:
            for line in text.splitlines():
                found = re.match(rf"{re.escape(bench)} \S+(?: \S+=\S+)*: (.*?)(?:; see \S+)?$", line)
                if found and not re.fullmatch(r"\w+=\S+?(, \w+=\S+?)*", found[1]):
                    return found[1].strip()
        return None

    def reason(self):
        """Why a run gave no value: signoff's own words, or else the end of the log."""
        problem = self.problem()
        if problem:
            return problem
        lines = [line.strip() for line in self.log.read_text(errors="replace").splitlines()[1:]
                 if line.strip() and not line.startswith(WALL)]
        return lines[-1] if lines else "signoff printed nothing"


def run_all(runs, jobs=JOBS):
    """Run every Run, jobs at a time, longest first as listed; print one line as each ends."""
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for run in pool.map(lambda run: run(), runs):
            print(f"{run.out.relative_to(ROOT) if run.out.is_absolute() else run.out}: {run.seconds:.0f} s", flush=True)
    return time.monotonic() - began


def table(header, rows):
    """An RST simple table."""
    cells = [list(map(str, header))] + [list(map(str, row)) for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


def corner_rows(locked, runs, figures, mark=None):
    """A table row a corner: each (row, label, format) figure of its run, "failed" where the run gave none, and
    what mark(row, corner, value) adds after a value."""
    rows = []
    for corner in locked:
        values = runs[corner].values()
        cells = [corner]
        for row, _, form in figures:
            value = values.get((row, corner))
            if value is None:
                cells.append("failed")
                continue
            cells.append(form.format(value) + (mark(row, corner, value) if mark else ""))
        rows.append(cells)
    return rows


def netlists(runs):
    """A sentence on the netlists that signoff simulated in these runs."""
    kinds = {run.schematics() for run in runs}
    if None in kinds or len(kinds) != 1:
        return "Signoff did not report the same netlists for every run."
    cells = sorted(kinds.pop())
    return (f"Signoff simulates {', '.join(cells)} as {'a schematic' if len(cells) == 1 else 'schematics'} and every "
            "other cell as extracted from its layout.")


def heading(text, mark="="):
    return f"{text}\n{mark * len(text)}"


def paragraph(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)
