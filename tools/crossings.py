#!/usr/bin/env python3
"""Corner crossings of the lubsr6 blocks."""

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings/lubsr6_crossings.toml"
ROW_FILES = ("signoff/lubsr6.limits.toml", "signoff/lubsr6.toml", CONFIG)
OUT = ROOT / "build" / "crossings"
RESULT = ROOT / "doc" / "results" / "crossings.csv"
COMMAND = "make crossings"

CORNERS = ("ss_0C_1v62", "ss_70C_1v62", "ff_70C_1v62", "ff_0C_1v98",
           "ff_70C_1v98_rc_high", "ss_0C_1v62_rc_low")

HIGH_SUPPLY = ("ff_0C_1v98", "ff_70C_1v98_rc_high")

# bench, parallel runs, corners, supply; the macro benches hold about 2.5 GB each
# The read rows are at 1.62 V, so the read bench runs once more at the high-supply crossings.
BENCHES = (("rail", 6, CORNERS, None), ("rsnm", 6, CORNERS, None), ("wsnm", 6, CORNERS, None),
           ("hsnm", 3, CORNERS, None), ("read", 3, CORNERS, None), ("read", 2, HIGH_SUPPLY, 1.98),
           ("sleep", 3, CORNERS, None))

# rows whose bench runs with mismatch are judged here on the nominal cell
NOMINAL = {"rsnm", "wsnm", "hsnm"}

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", re.M)


def read_rows():
    """Bounds of every row, keyed by its figure, and the supply of every corner."""
    bounds = {}
    supplies = {}
    for name in ROW_FILES:
        with open(ROOT / name, "rb") as handle:
            data = tomllib.load(handle)
        for corner in data.get("corner", []):
            supplies[corner["name"]] = corner["vdd"]
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            bounds.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return bounds, supplies


def tree_state():
    """Commit and the design files that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", "xschem", "spice", "rtl",
                             "benches", "tools/gen_benches.py"],
                            cwd=ROOT, capture_output=True, text=True).stdout
    changed = []
    for path in sorted(line[3:] for line in status.splitlines() if line.strip()):
        blob = subprocess.run(["git", "hash-object", path], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip()[:10]
        changed.append(f"{path} (blob {blob})" if blob else path)
    return commit, changed


def figures(folder):
    """Figures that a run printed, from its deck's log and its post script's."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for name, value in FIGURE_LINE.findall(path.read_text(errors="replace")):
                try:
                    found[name] = float(value)
                except ValueError:
                    pass
    return found


def judge(value, bounds):
    verdicts = []
    for _, low, high in bounds:
        verdicts.append((low is None or value >= low) and (high is None or value <= high))
    return "met" if all(verdicts) else "missed"


def limit_text(bounds):
    parts = []
    for name, low, high in bounds:
        span = []
        if low is not None:
            span.append(f">= {low:g}")
        if high is not None:
            span.append(f"<= {high:g}")
        parts.append(f"{name} {' and '.join(span)}")
    return "; ".join(parts)


def main():
    bounds, supplies = read_rows()
    commit, changed = tree_state()
    rows = []
    failed = False

    # run each bench once at every crossing
    for bench, jobs, corners, supply in BENCHES:
        label = bench if supply is None else f"{bench}_{supply:g}v"
        out = OUT / label
        print(f"crossings: {label} at {len(corners)} corners, {jobs} at a time", flush=True)
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
                   "--samples", "0", "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
        if supply is not None:
            command += ["--at", f"vdd={supply:g}"]
        OUT.mkdir(parents=True, exist_ok=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (OUT / f"{label}.log").write_text(result.stdout + result.stderr)

        # collect the figures of each corner's run
        for corner in corners:
            runs = sorted((out / "spec" / bench).glob(f"{corner}*"))
            runs = [run for run in runs if run.name == corner or run.name.startswith(corner + "_vdd_")]
            if not runs:
                print(f"crossings: {bench} {corner}: no run folder", flush=True)
                rows.append([bench, corner, "", "", "", "no run", ""])
                failed = True
                continue
            for run in runs:
                supply = run.name.split("_vdd_")[1] if "_vdd_" in run.name else f"{supplies[corner]:g}"
                found = figures(run)
                if not found:
                    print(f"crossings: {bench} {corner}: no figures, see {run.relative_to(ROOT)}", flush=True)
                    rows.append([bench, corner, supply, "", "", "no figures", ""])
                    failed = True
                for name, value in found.items():
                    key = f"{bench}.{name}"
                    if key not in bounds:
                        rows.append([bench, corner, supply, name, f"{value:g}", "", ""])
                        continue
                    status = judge(value, bounds[key])
                    if bench in NOMINAL:
                        status += ", nominal cell"
                    rows.append([bench, corner, supply, name, f"{value:g}", status, limit_text(bounds[key])])
                    print(f"crossings: {bench} {corner}: {name} = {value:g} ({status})", flush=True)

    # write the table
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    with open(RESULT, "w", newline="") as handle:
        handle.write(f"# generated by `{COMMAND}` (tools/crossings.py, {CONFIG}), schematic, no mismatch\n")
        handle.write(f"# tree: commit {commit}" + (f", with uncommitted changes in {', '.join(changed)}" if changed else ", clean") + "\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "vdd_v", "figure", "value", "status", "row"])
        writer.writerows(rows)
    print(f"crossings: wrote {RESULT.relative_to(ROOT)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
