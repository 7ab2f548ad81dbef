#!/usr/bin/env python3
"""Datasheet curves from recorded results."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import snm  # noqa: E402

RESULTS = ROOT / "doc" / "results"
PLOTS = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "lubsr6.limits.toml"
with LIMITS.open("rb") as handle:
    CORNER_VDD = {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}
CORNERS = list(CORNER_VDD)
CODES = [("00", "drop_00_mv"), ("01", "drop_01_mv"), ("10", "drop_mid_mv"), ("11", "drop_11_mv")]
BUTTERFLIES = [("rsnm", "read", "sf_0C_1v62"), ("wsnm", "write", "sf_0C_1v62"),
               ("hsnm", "hold", "sf_0C_1v62")]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)\s*$")


def figures(log):
    """Every 'name = number' line of one run's log."""
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def runs(folder, bench, corner):
    """Run folders of one signoff sim call, with their vdd and temp overrides."""
    found = []
    for log in sorted((folder / f"{bench}.{corner}" / "spec" / bench).glob("*/run.log")):
        name = log.parent.name
        vdd = re.search(r"_vdd_([0-9.]+)", name)
        temp = re.search(r"_temp_(-?[0-9.]+)", name)
        found.append((log, float(vdd.group(1)) if vdd else CORNER_VDD[corner],
                      float(temp.group(1)) if temp else None))
    if not found:
        raise SystemExit(f"datasheet_plots: no runs of {bench} at {corner} in {folder}")
    return found


def need(values, name, log):
    if name not in values:
        raise SystemExit(f"datasheet_plots: {log} has no {name}")
    return values[name]


def commit():
    """Short hash of the checkout that the runs were made on."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("datasheet_plots: not a git checkout")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "xschem", "spice", "rtl",
                            "benches", "tools", "layout", "signoff"], cwd=ROOT).returncode
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_table(path, rows):
    with path.open("w", newline="") as handle:
        handle.write(f"# Made by tools/datasheet_runs.sh and tools/datasheet_plots.py --collect"
                     f" on commit {commit()}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"datasheet_plots: wrote {path.relative_to(ROOT)}", file=sys.stderr)


def read_table(path):
    if not path.exists():
        raise SystemExit(f"datasheet_plots: missing {path}; run make datasheet-runs")
    with path.open() as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def collect(folder):
    """Turn the runs of tools/datasheet_runs.sh into the recorded tables."""
    rows = []
    for corner in CORNERS:
        for log, vdd, _ in runs(folder, "read", corner):
            values = figures(log)
            rows.append({"corner": corner, "vdd_v": vdd,
                         "t_access_ns": need(values, "t_access_ns", log),
                         "errors": int(need(values, "errors", log))})
    write_table(RESULTS / "access_vs_supply.csv", rows)

    rows = []
    for corner in ("ff_70C_1v98", "tt_27C_1v80"):
        for log, vdd, temp in runs(folder, "sleep", corner):
            values = figures(log)
            rows.append({"corner": corner, "vdd_v": vdd, "temp_c": temp,
                         "i_retention_na": need(values, "i_retention_na", log),
                         "vdda_v": need(values, "vdda_v", log)})
    write_table(RESULTS / "retention_vs_temp.csv", rows)

    rows = []
    for corner in CORNERS:
        for log, vdd, _ in runs(folder, "rail", corner):
            values = figures(log)
            for code, name in CODES:
                drop = need(values, name, log) / 1000
                rows.append({"corner": corner, "vdd_v": vdd, "trim": code,
                             "vwl_v": round(vdd - drop, 4)})
    write_table(RESULTS / "trim_levels.csv", rows)

    collect_butterflies(folder)


def collect_butterflies(folder):
    """Record the butterfly curves of tools/datasheet_runs.sh in doc/results."""
    target = RESULTS / "butterflies"
    target.mkdir(exist_ok=True)
    for bench, _, corner in BUTTERFLIES:
        log, _, _ = runs(folder, bench, corner)[0]
        for side in ("q", "qb"):
            source = log.parent / f"{bench}_{side}.txt"
            if not source.exists():
                raise SystemExit(f"datasheet_plots: missing {source}")
            shutil.copy(source, target / f"{bench}_{corner}_{side}.txt")
    print(f"datasheet_plots: copied butterflies to {target.relative_to(ROOT)}", file=sys.stderr)


def save(figure, name):
    path = PLOTS / name
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path.relative_to(ROOT)}", file=sys.stderr)


def curves(table, corners, x, y, title, xlabel, ylabel, name, log=False, limit=None,
           swept=None):
    """One curve for each corner of a recorded table."""
    rows = read_table(RESULTS / table)
    figure, axes = plt.subplots(figsize=(5, 3.5))
    draw = axes.semilogy if log else axes.plot
    for corner in corners:
        points = sorted((x(r), float(r[y])) for r in rows if r["corner"] == corner)
        process, temp = corner.split("_")[:2]
        label = {"vdd": f"{process} {temp}", "temp": f"{process}, {CORNER_VDD[corner]} V"}.get(
            swept, f"{process} {temp}, {CORNER_VDD[corner]} V")
        draw(*zip(*points), marker="o", label=label)
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=8)
    save(figure, name)


def plot():
    curves("access_vs_supply.csv", CORNERS, lambda r: float(r["vdd_v"]), "t_access_ns",
           "Read access, extracted slice, nominal devices", "VDD (V)", "access time (ns)",
           "access_vs_supply.png", limit=8, swept="vdd")
    curves("retention_vs_temp.csv", ("ff_70C_1v98", "tt_27C_1v80"), lambda r: float(r["temp_c"]),
           "i_retention_na", "Settled sleep current", "temperature (C)", "retention current (nA)",
           "retention_vs_temp.png", log=True, swept="temp")
    curves("trim_levels.csv", CORNERS, lambda r: r["trim"], "vwl_v", "Read word-line level",
           "TRIM[1:0]", "VWL (V)", "trim_levels.png")

    figure, grid = plt.subplots(1, 3, figsize=(9, 3.2))
    for axes, (bench, mode, corner) in zip(grid, BUTTERFLIES):
        first = RESULTS / "butterflies" / f"{bench}_{corner}_q.txt"
        second = RESULTS / "butterflies" / f"{bench}_{corner}_qb.txt"
        curve_a = snm.read_curve(first)
        curve_b = snm.read_curve(second)
        margin = snm.snm(curve_a, curve_b, mode)
        axes.plot(curve_a[0], curve_a[1], label="Q forced")
        axes.plot(curve_b[1], curve_b[0], label="QB forced")
        axes.set_title(f"{mode}, {corner.split('_')[0]}: {margin * 1000:.0f} mV", fontsize=9)
        axes.set_xlabel("Q (V)")
        axes.set_aspect("equal")
    grid[0].set_ylabel("QB (V)")
    grid[0].legend(fontsize=7)
    save(figure, "butterflies.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--collect", metavar="FOLDER", type=Path,
                        help="first record the runs of tools/datasheet_runs.sh in doc/results")
    parser.add_argument("--collect-butterflies", metavar="FOLDER", type=Path,
                        help="first record only the butterfly runs of tools/datasheet_runs.sh butterflies")
    args = parser.parse_args()
    if args.collect:
        collect(args.collect)
    if args.collect_butterflies:
        collect_butterflies(args.collect_butterflies)
    plot()


if __name__ == "__main__":
    main()
