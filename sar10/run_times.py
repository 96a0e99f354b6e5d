"""Wall time of each bench in a sign-off run, from its run folders' file times."""
import sys
from collections import defaultdict
from pathlib import Path


LOGS = ("run.log", "command.log")


def run_seconds(log):
    """From the first file that signoff writes into a run folder to its log's last write."""
    files = [path for path in log.parent.iterdir() if path.is_file() and path.name not in LOGS]
    start = min(path.stat().st_mtime for path in files)
    return log.stat().st_mtime - start


def main():
    report = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sar10/report.json")
    spec = report.parent / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no run folders, so no bench times")
    times = defaultdict(list)
    for name in LOGS:
        for log in sorted(spec.rglob(name)):
            bench = log.relative_to(spec).parts[0]
            times[bench].append(run_seconds(log))
    if not times:
        raise SystemExit(f"{spec}: no run log found")
    print("bench times (s): bench, runs, longest run, sum of runs")
    for bench, seconds in sorted(times.items()):
        print(f"  {bench:20s} {len(seconds):4d} {max(seconds):8.0f} {sum(seconds):8.0f}")


if __name__ == "__main__":
    main()
