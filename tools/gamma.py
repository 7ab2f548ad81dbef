#!/usr/bin/env python3
"""Gamma sweep of the bitcell."""

import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import snm  # noqa: E402

NETLIST = ROOT / "build" / "netlist"
OUT = ROOT / "build" / "gamma"
PLOT = ROOT / "doc" / "plots" / "gamma.png"
TABLE = ROOT / "doc" / "results" / "gamma_tt_1v62.csv"
TEMPLATE = ROOT / "tools" / "gamma_deck.sp"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

VDD = 1.62
STEP = 0.005
WORKERS = 2

# pass gate fixed at 0.42/0.15, long L of 0.35 on the pull-up and pull-down
L_PU = L_PD = 0.35
W_PG, L_PG = 0.42, 0.15
PU_WIDTHS = (0.42, 0.6, 0.84, 1.2)
PD_WIDTHS = (0.42, 0.84, 1.26, 1.68)

DEVICE = re.compile(r"^(XMP[UDG])\d\s.*?\bL=(\S+)\s+W=(\S+)", re.M)


def gamma(w_pu, w_pd):
    strength_pg = W_PG / L_PG
    return (w_pu / L_PU) / strength_pg * (w_pd / L_PD) / strength_pg


def schematic_sizes():
    """Return the (W, L) of pull-up, pull-down and pass gate in the netlisted bitcell."""
    text = (NETLIST / "lubsr6_bitcell.spice").read_text()
    sizes = {}
    for name, length, width in DEVICE.findall(text):
        sizes[name[1:]] = (float(width), float(length))
    if set(sizes) != {"MPU", "MPD", "MPG"}:
        raise SystemExit("gamma: cannot find MPU, MPD and MPG in the bitcell netlist")
    return sizes


def parametrized_cell():
    """Return the bitcell netlist with its widths and lengths as parameters."""
    text = (NETLIST / "lubsr6_bitcell.spice").read_text()
    text = text.replace(".subckt lubsr6_bitcell", ".subckt sized_bitcell")

    def swap(match):
        kind = match.group(1)[2:].lower()
        return match.group(0).replace(f"L={match.group(2)}", f"L={{l_{kind}}}").replace(
            f"W={match.group(3)}", f"W={{w_{kind}}}")

    return DEVICE.sub(swap, text)


def write_deck(name, cases):
    """Write one ngspice deck that loads the models once and loops over cases."""
    points = int(round(VDD / STEP)) + 1
    loop = []
    for index, (w_pu, w_pd) in enumerate(cases):
        case = f"{name}_{index}"
        loop.append(f"""
* case {index}: W_PU {w_pu}, W_PD {w_pd}
alterparam w_pu={w_pu}
alterparam w_pd={w_pd}
reset
op
echo "vwl_v = $&v(wl_read)"
alter rq_read r=1e-3
alter rq_write r=1e-3
dc vforce 0 {VDD} {STEP}
if length(v(qb_read)) = {points}
  wrdata {case}_read_q.txt v(qb_read)
  wrdata {case}_write_q.txt v(qb_write)
end
alter rq_read r=1e12
alter rq_write r=1e12
alter rqb_read r=1e-3
alter rqb_write r=1e-3
dc vforce 0 {VDD} {STEP}
if length(v(q_read)) = {points}
  wrdata {case}_read_qb.txt v(q_read)
  wrdata {case}_write_qb.txt v(q_write)
end
alter rqb_read r=1e12
alter rqb_write r=1e12
""")
    deck = TEMPLATE.read_text()
    deck = deck.replace("@PDK_ROOT@", PDK_ROOT).replace("@VDD@", str(VDD)).replace("@STEP@", str(STEP))
    deck = deck.replace("@L_PU@", str(L_PU)).replace("@L_PD@", str(L_PD))
    deck = deck.replace("@W_PG@", str(W_PG)).replace("@L_PG@", str(L_PG))
    deck = deck.replace("@CELL@", parametrized_cell())
    deck = deck.replace("@RAIL@", (NETLIST / "lubsr6_wl_rail.spice").read_text())
    deck = deck.replace("@CASES@", "".join(loop))
    path = OUT / f"{name}.sp"
    path.write_text(deck)
    return path


def simulate(path):
    print(f"gamma: running {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, capture_output=True, text=True)
    (OUT / f"{path.stem}.log").write_text(result.stdout + result.stderr)
    return result.returncode


def read_vwl(name):
    text = (OUT / f"{name}.log").read_text()
    found = re.findall(r"^vwl_v = (\S+)", text, re.M)
    if not found:
        raise SystemExit(f"gamma: no word-line level in {name}.log")
    return float(found[0])


def margins(case):
    curves = {key: snm.read_curve(OUT / f"{case}_{key}.txt") for key in ("read_q", "read_qb", "write_q", "write_qb")}
    read = snm.snm(curves["read_q"], curves["read_qb"], "read")
    write = snm.snm(curves["write_q"], curves["write_qb"], "write")
    return read, write


def plot(rows, chosen):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    points = sorted(rows, key=lambda row: row["gamma"])
    axes.plot([r["gamma"] for r in points], [r["rsnm_mv"] for r in points], "o", color="tab:blue",
              label="read SNM (underdriven WL)")
    axes.plot([r["gamma"] for r in points], [r["wsnm_mv"] for r in points], "s", color="tab:red",
              label="write SNM (full WL)")
    axes.plot([chosen["gamma"]] * 2, [chosen["rsnm_mv"], chosen["wsnm_mv"]], "k*", markersize=13,
              label=f"chosen, Gamma = {chosen['gamma']:.2f}")
    axes.set_xscale("log")
    axes.xaxis.set_major_locator(matplotlib.ticker.FixedLocator([0.2, 0.3, 0.5, 1.0, 2.0]))
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Gamma = PR x CR")
    axes.set_ylabel("SNM (mV)")
    axes.set_title("make gamma: schematic, tt, 1.62 V, 27 C", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for stale in OUT.glob("*.txt"):
        stale.unlink()

    # set the kit's compatibility mode, which treats W as the total width with nf
    (OUT / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    # check the schematic against the sweep's fixed sizes
    sizes = schematic_sizes()
    if sizes["MPG"] != (W_PG, L_PG) or sizes["MPU"][1] != L_PU or sizes["MPD"][1] != L_PD:
        print(f"gamma: the schematic sizes {sizes} leave the sweep's fixed pass gate or lengths", file=sys.stderr)
        return 1
    chosen_widths = (sizes["MPU"][0], sizes["MPD"][0])

    # split the sizings between the workers
    cases = [(w_pu, w_pd) for w_pu in PU_WIDTHS for w_pd in PD_WIDTHS]
    if chosen_widths not in cases:
        cases.append(chosen_widths)
    groups = [cases[index::WORKERS] for index in range(WORKERS)]
    decks = [write_deck(f"sweep{index}", group) for index, group in enumerate(groups)]

    # simulate, two ngspice runs at once
    with ThreadPoolExecutor(WORKERS) as pool:
        codes = list(pool.map(simulate, decks))
    if any(codes):
        print(f"gamma: ngspice failed (exit codes {codes}), see build/gamma/*.log", file=sys.stderr)
        return 1

    # extract the margins of every case
    vwl = read_vwl("sweep0")
    rows = []
    for index, group in enumerate(groups):
        for number, (w_pu, w_pd) in enumerate(group):
            try:
                read, write = margins(f"sweep{index}_{number}")
            except snm.CurveError as error:
                print(f"gamma: case W_PU={w_pu} W_PD={w_pd}: {error}", file=sys.stderr)
                return 1
            row = {"w_pu": w_pu, "l_pu": L_PU, "w_pd": w_pd, "l_pd": L_PD, "w_pg": W_PG, "l_pg": L_PG,
                   "pr": round((w_pu / L_PU) / (W_PG / L_PG), 4), "cr": round((w_pd / L_PD) / (W_PG / L_PG), 4),
                   "gamma": round(gamma(w_pu, w_pd), 4), "vwl_v": round(vwl, 4),
                   "rsnm_mv": round(read * 1000, 2), "wsnm_mv": round(write * 1000, 2),
                   "chosen": int((w_pu, w_pd) == chosen_widths)}
            rows.append(row)
            print(f"gamma: Gamma {row['gamma']:.3f} (PU {w_pu}, PD {w_pd}): RSNM {row['rsnm_mv']:.1f} mV, "
                  f"WSNM {row['wsnm_mv']:.1f} mV", flush=True)

    # write the table and the plot
    rows.sort(key=lambda row: (row["gamma"], row["w_pu"]))
    with open(TABLE, "w", newline="") as handle:
        handle.write("# generated by tools/gamma.py: lubsr6_bitcell schematic, tt, 27 C, 1.62 V\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    chosen = next(row for row in rows if row["chosen"])
    plot(rows, chosen)
    print(f"gamma: VWL {vwl:.4f} V from lubsr6_wl_rail at the mid code; chosen Gamma {chosen['gamma']:.3f}")
    print(f"gamma: wrote {TABLE.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
