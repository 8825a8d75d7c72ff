"""drvout layout picture"""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parents[1]

# layer, colour, opacity, in drawing order
LAYERS = [
    ((64, 20), "#d8c8a0", 0.5, "nwell"),
    ((65, 20), "#3a9a3a", 0.8, "diffusion"),
    ((65, 44), "#6b8e23", 0.8, "tap"),
    ((86, 20), "#f0d0e0", 0.5, "rpm"),
    ((66, 20), "#d03030", 0.8, "poly"),
    ((67, 20), "#8060c0", 0.35, "li"),
    ((68, 20), "#3060d0", 0.35, "met1"),
    ((69, 20), "#d08020", 0.45, "met2"),
    ((70, 20), "#20a0a0", 0.35, "met3"),
    ((71, 20), "#707070", 0.35, "met4"),
]


def polygons(cell):
    """flattened polygons of the cell, by layer"""
    found = {}
    for polygon in cell.get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return found


def draw(axis, shapes, title):
    for layer, colour, alpha, name in LAYERS:
        if layer in shapes:
            axis.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    axis.autoscale()
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(title, fontsize=10)


def main():
    parser = argparse.ArgumentParser(description="Plot the drvout layout")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "drvout.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "drvout_layout.png")
    args = parser.parse_args()

    # read the stage and one slice
    library = gdstk.read_gds(str(args.gds))
    cells = {cell.name: cell for cell in library.cells}
    print(f"plot: reading {args.gds}")
    figure, (whole, single) = plt.subplots(1, 2, figsize=(11, 5.2), gridspec_kw={"width_ratios": [1.45, 1]})
    draw(whole, polygons(cells["drvout"]), "drvout: four units of four segment slices, spines on the left")
    draw(single, polygons(cells["drvout_slice"]), "one slice: PMOS row, resistors, NMOS row")
    single.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=110)
    print(f"plot: wrote {args.out}")


if __name__ == "__main__":
    main()
