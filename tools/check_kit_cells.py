#!/usr/bin/env python3
"""Extracted kit cells against the kit netlists"""

import argparse
import collections
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from extract_kit_cells import KIT_PREFIX, CELL_PREFIX  # noqa: E402

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Magic names the latch pass devices by their own model, which the kit
# netlist lists as plain nfet_01v8 of the same size.
SAME_DEVICE = {"sky130_fd_pr__special_nfet_01v8": "sky130_fd_pr__nfet_01v8"}


def length_um(text):
    text = text.lower()
    if text.endswith("u"):
        return round(float(text[:-1]) * 1e-6, 4)
    return round(float(text), 4)


def subckts(path, wanted=None):
    cells, name = {}, None
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1] if wanted is None or words[1] in wanted else None
            if name is None:
                continue
            cells[name] = {"ports": words[2:], "devices": collections.Counter()}
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and words[0][0] in "xX":
            nodes = words[1:5]
            model = words[5]
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            drain, gate, source, body = nodes
            key = (SAME_DEVICE.get(model, model), tuple(sorted((drain, source))), gate, body,
                   length_um(values["w"]), length_um(values["l"]))
            cells[name]["devices"][key] += 1
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="SPICE file written by tools/extract_kit_cells.py")
    args = parser.parse_args()

    kit_path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE
    extracted = subckts(args.extracted)
    kit = subckts(kit_path, {KIT_PREFIX + name[len(CELL_PREFIX):] for name in extracted})
    failures = 0

    # Compare ports and every device with its terminals, W and L
    for name, cell in sorted(extracted.items()):
        kit_name = KIT_PREFIX + name[len(CELL_PREFIX):]
        reference = kit.get(kit_name)
        if reference is None:
            print(f"{name}: no {kit_name} in the kit netlist")
            failures += 1
            continue
        problems = []
        if cell["ports"] != reference["ports"]:
            problems.append(f"ports {' '.join(cell['ports'])} against {' '.join(reference['ports'])}")
        extra = cell["devices"] - reference["devices"]
        missing = reference["devices"] - cell["devices"]
        problems += [f"extra device {key}" for key in extra.elements()]
        problems += [f"missing device {key}" for key in missing.elements()]
        count = sum(cell["devices"].values())
        if problems:
            failures += 1
            print(f"{name}: {len(problems)} differences from {kit_name}")
            for problem in problems:
                print(f"  {problem}")
        else:
            print(f"{name}: {count} devices match {kit_name}")

    print(f"cells_differing = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
