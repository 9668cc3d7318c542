"""Longest run of each bench in the last signoff run, from its run folders' file times."""

import sys
from pathlib import Path


def run_seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        return None
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(ends) - min(starts)


def report(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        print(f"{root}: no run folders under {spec}, times unknown")
        return
    print(f"{root}:")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = {}
        unknown = []
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(folder)
            if seconds is None:
                unknown.append(folder.name)
            else:
                times[folder.name] = seconds
        if times:
            worst = max(times, key=times.get)
            print(f"  {bench.name:12s} {len(times):3d} runs, longest {times[worst]:6.1f} s ({worst})")
        if unknown:
            print(f"  {bench.name:12s} time unknown, no command file in: {', '.join(unknown)}")
        if not times and not unknown:
            print(f"  {bench.name:12s} no run folders, time unknown")


def main(roots):
    for root in roots or ["build/signoff/shovane"]:
        report(root)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
