"""Summary of a crossings run: the verdict, every row at every corner, every printed figure and the bench times."""
import csv
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

from sar10.run_times import LOGS, run_seconds

DRIFT_COLUMNS = ["trim_word", "vos_trimmed_mv", "vos_cold_mv", "vos_hot_mv", "vos_low_supply_mv",
                 "vos_high_supply_mv", "drift_abs_max_mv"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def printed_figures(log):
    """Every 'name = number' line of a run's logs, the simulator's and any post script's, in order."""
    figures = []
    for path in [log, log.parent / "post.log"]:
        if path == log or path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures.append((match.group(1), float(match.group(2))))
    return figures


def run_folders(spec):
    """(bench, where, log) of every run, where being the corner and any sample below it."""
    runs = []
    for name in LOGS:
        for log in sorted(spec.rglob(name)):
            parts = log.relative_to(spec).parts
            runs.append((parts[0], "/".join(parts[1:-1]), log))
    return runs


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: summary.py RUN_FOLDER WALL_SECONDS OUT_FOLDER")
    folder, wall, out = Path(sys.argv[1]), int(sys.argv[2]), Path(sys.argv[3])
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise SystemExit(f"{report_path}: missing, so the run gave no verdict")
    report = json.loads(report_path.read_text())
    spec = folder / "spec"
    values = spec / "values.csv"
    if not values.is_file():
        raise SystemExit(f"{values}: missing, so no row was judged")
    runs = run_folders(spec)
    if not runs:
        raise SystemExit(f"{spec}: no run log found")

    rows = defaultdict(dict)
    units = {}
    with open(values) as table:
        for entry in csv.DictReader(table):
            rows[entry["row"]][entry["where"]] = entry["value"]
            units[entry["row"]] = entry["unit"]

    out.mkdir(parents=True, exist_ok=True)
    with open(out / "figures.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["bench", "where", "name", "value", "seconds"])
        for bench, where, log in runs:
            seconds = f"{run_seconds(log):.0f}"
            figures = printed_figures(log)
            if not figures:
                writer.writerow([bench, where, "", "", seconds])
            for name, value in figures:
                writer.writerow([bench, where, name, f"{value:.6g}", seconds])

    lines = [f"# SAR10 crossings: {report.get('verdict', 'no verdict')}", "",
             f"Wall time {wall} s. Every figure of every run is in figures.csv.", "",
             "## Rows", ""]
    for row, found in rows.items():
        unit = f" ({units[row]})" if units[row] else ""
        lines.append(f"- {row}{unit}: " + ", ".join(f"{where} {value}" for where, value in found.items()))
    spec_check = report.get("checks", {}).get("spec", {})
    lines += ["", "## Items", ""]
    lines += [f"- {item.get('status')}: {item.get('name')}: {item.get('text')}"
              for item in spec_check.get("items", [])]

    # A stretch row whose runs give no value is only a note to signoff, so
    # failed runs are collected here as well and fail the target.
    failed = [f"{bench} at {where}" for bench, where, log in runs if not printed_figures(log)]
    failed += [note for note in spec_check.get("notes", []) if "not measured" in note]
    if failed:
        lines += ["", "## Failed runs", ""] + [f"- {text}" for text in failed]

    drift_runs = [(where, dict(printed_figures(log))) for bench, where, log in runs if bench == "trim_drift"]
    if drift_runs:
        lines += ["", "## One-pass trim", "", "| Run | " + " | ".join(DRIFT_COLUMNS) + " |",
                  "|---" * (len(DRIFT_COLUMNS) + 1) + "|"]
        for where, figures in drift_runs:
            cells = [f"{figures[name]:g}" if name in figures else "failed" for name in DRIFT_COLUMNS]
            lines.append(f"| {where} | " + " | ".join(cells) + " |")

    times = defaultdict(list)
    for bench, _, log in runs:
        times[bench].append(run_seconds(log))
    lines += ["", "## Bench times", "", "| Bench | Runs | Longest run (s) | All runs (s) |",
              "|---|---|---|---|"]
    lines += [f"| {bench} | {len(seconds)} | {max(seconds):.0f} | {sum(seconds):.0f} |"
              for bench, seconds in sorted(times.items())]
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        raise SystemExit(f"{len(failed)} failed runs or unmeasured rows")


if __name__ == "__main__":
    main()
