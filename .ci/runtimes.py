"""Longest run of each bench in the last signoff run, from its run folders' file times."""

import sys
from pathlib import Path

LIMIT_S = 120


def run_seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        return None
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(ends) - min(starts)


def main(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        print(f"no run folders under {spec}", file=sys.stderr)
        return 1
    status = 0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = {}
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(folder)
            if seconds is None:
                print(f"{bench.name} {folder.name}: no command file, time unknown", file=sys.stderr)
                status = 1
                continue
            times[folder.name] = seconds
        if not times:
            continue
        worst = max(times, key=times.get)
        flag = "" if times[worst] <= LIMIT_S else f"  over {LIMIT_S} s"
        print(f"{bench.name:12s} {len(times):3d} runs, longest {times[worst]:6.1f} s ({worst}){flag}")
        if times[worst] > LIMIT_S:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/shovane"))
