"""Merge the fingers of the extracted drvout"""

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Magic writes one device per gate finger. Each instance of the kit's transistor carries its
# own copy of the binned model, about 0.8 MB, so the lane keeps every finger of a leg as one
# device with nf fingers, the summed width and the summed junctions.

def merge(text):
    devices = {}
    kept = []
    merged_from = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "fet_" in line:
            drain, gate, source, body, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            ends = tuple(sorted((drain, source)))
            key = (model, gate, body, ends, params["l"])
            merged_from += 1
            if key not in devices:
                kept.append(key)
            entry = devices.setdefault(key, {"name": words[0], "drain": drain, "source": source, "nf": 0,
                                             "w": 0.0, "junction": {node: [0.0, 0.0] for node in ends}})
            entry["nf"] += 1
            entry["w"] += float(params["w"])

            # junctions follow their node, since a finger may be written with drain and source swapped
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                entry["junction"][node][0] += float(params.get(area, 0))
                entry["junction"][node][1] += float(params.get(perimeter, 0))
        else:
            kept.append(line)

    # each leg where its first finger stood
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
        else:
            entry = devices[item]
            model, gate, body, _, length = item
            drain_junction = entry["junction"][entry["drain"]]
            source_junction = entry["junction"][entry["source"]]
            sizes = (f"w={entry['w']:.6g} ad={drain_junction[0]:.6g} as={source_junction[0]:.6g} "
                     f"pd={drain_junction[1]:.6g} ps={source_junction[1]:.6g}")
            out.append(f"{entry['name']} {entry['drain']} {gate} {entry['source']} {body} {model} "
                       f"{sizes} l={length} nf={entry['nf']}")
    return "\n".join(out) + "\n", merged_from, len(devices)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "drvout.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "extracted" / "drvout_legs.spice")
    args = parser.parse_args()
    text, fingers, legs = merge(args.netlist.read_text())
    if not re.search(r"^\.subckt drvout ", text, re.M) or legs == 0:
        raise SystemExit(f"merge_fingers: no drvout transistors in {args.netlist}")
    args.out.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {legs} devices, written to {args.out}")


if __name__ == "__main__":
    main()
