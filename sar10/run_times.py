"""Wall time of each bench in a sign-off run, from its run folders' file times."""
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    files = [path for path in folder.iterdir() if path.is_file()]
    log = folder / "run.log"
    start = min(path.stat().st_mtime for path in files if path != log)
    return log.stat().st_mtime - start


def main():
    report = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sar10/report.json")
    spec = report.parent / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no run folders, so no bench times")
    times = defaultdict(list)
    for log in sorted(spec.rglob("run.log")):
        bench = log.relative_to(spec).parts[0]
        times[bench].append(run_seconds(log.parent))
    if not times:
        raise SystemExit(f"{spec}: no run.log found")
    print("bench times (s): bench, runs, longest run, sum of runs")
    for bench, seconds in sorted(times.items()):
        print(f"  {bench:20s} {len(seconds):4d} {max(seconds):8.0f} {sum(seconds):8.0f}")


if __name__ == "__main__":
    main()
