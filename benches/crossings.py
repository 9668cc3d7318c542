"""Run every block testbench at the crossing corners and write their figures to doc/crossings.md."""

import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
LIMITS = "signoff/shovane.limits.toml"
OUTPUT = ROOT / "doc" / "crossings.md"
PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+)")

NOTE = """\
# Crossing runs

Before the corners count as closed, each block testbench is run once at the crossings that
the specification's ranges allow, outside CI. The slow process is taken cold and the fast
process hot, both at the lowest supply of the trip range, and the passives are taken against
the transistors (low with slow and cold, high with fast and hot). The figures are printed by
the testbenches and are not judged here, so every figure is to be read against the block's
own targets. A figure that a run prints more than once (for example at each temperature) is
given as its least and greatest value (a..b).

Note that a testbench which sets its own supply sees only the process, temperature and
passives of a corner.

This file is written by `benches/crossings.py` (`make crossings`) from {source}.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
{corners}
"""


def crossing_corners():
    """Corners that the crossing configuration adds to the signed-off ones."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    signed = {corner["name"] for corner in limits.get("corner", [])}
    corners = [corner for corner in config.get("corner", []) if corner["name"] not in signed]
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not benches:
        raise SystemExit(f"{CONFIG} has no crossing corners or no testbenches")
    return corners, benches


def run(bench, corner):
    """Figures printed by one run, as printed, or the reason that the run failed."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return command, None, f"could not start signoff: {error}", 0.0
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in result.stdout.splitlines()
             if line.startswith(prefix)]
    if result.returncode != 0:
        last = lines[-1] if lines else (output.strip().splitlines() or ["no output"])[-1]
        return command, None, f"exit status {result.returncode}: {last}", seconds
    if len(lines) != 1:
        return command, None, f"{len(lines)} result lines for {bench} at {corner}", seconds

    # A line that is not wholly name=value pairs is signoff's reason for a failed run.
    fields = [field.strip() for field in lines[0].split(",")]
    pairs = [PAIR.fullmatch(field) for field in fields]
    if not all(pairs):
        return command, None, lines[0], seconds
    # A figure printed more than once in a run is shown as its least and greatest value.
    figures = {}
    for match in pairs:
        try:
            for end in match.group(2).split("..", 1):
                float(end)
        except ValueError:
            return command, None, f"unreadable value in {match.group(0)}", seconds
        figures[match.group(1)] = match.group(2)
    return command, figures, None, seconds


def source():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if not commit:
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes to circuits or benches" if dirty else "")


def passives(corner):
    if "res" not in corner and "cap" not in corner:
        return "typical"
    return f"{corner.get('res', 'typical')} and {corner.get('cap', 'typical')}"


def block_section(bench, corners, results):
    names = []
    for _, figures, _, _ in results:
        for name in figures or {}:
            if name not in names:
                names.append(name)
    header = "| Figure | " + " | ".join(corner["name"] for corner in corners) + " |"
    rule = "|---|" + "---|" * len(corners)
    rows = [header, rule]
    for name in names:
        cells = []
        for _, figures, _, _ in results:
            if figures is None:
                cells.append("failed")
            else:
                cells.append(figures.get(name, "not printed"))
        rows.append(f"| {name} | " + " | ".join(cells) + " |")
    if not names:
        rows.append("| (none) | " + " | ".join("failed" for _ in corners) + " |")

    commands = []
    for corner, (command, figures, reason, seconds) in zip(corners, results):
        line = f"- {corner['name']}: `{' '.join(command)}`, {seconds:.0f} s"
        if figures is None:
            line += f", failed ({reason})"
        commands.append(line)
    return f"## {bench}\n\n" + "\n".join(rows) + "\n\n" + "\n".join(commands) + "\n"


def main():
    corners, benches = crossing_corners()
    corner_rows = "\n".join(
        f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
        f"{passives(corner)} |" for corner in corners)
    sections = [NOTE.format(source=source(), corners=corner_rows)]
    failed = 0
    for bench in benches:
        results = []
        for corner in corners:
            result = run(bench, corner["name"])
            command, figures, reason, seconds = result
            status = "failed: " + reason if figures is None else f"{len(figures)} figures"
            print(f"{bench} {corner['name']}: {status} ({seconds:.0f} s)", flush=True)
            failed += figures is None
            results.append(result)
        sections.append(block_section(bench, corners, results))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(sections))
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {failed} of {len(benches) * len(corners)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
