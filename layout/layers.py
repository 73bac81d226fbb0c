"""Add the resistor layers that Magic leaves out of its GDS."""

import argparse
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("layers: the klayout module is missing; run this with the Python that has it (PYTHON_EXE)")

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Magic writes rhigh without nSD and both poly resistors without EXTBlock. The
# kit's own cells draw both over the resistor's pSD, heads included.
ADDED = {"rhigh": [NSD, EXTBLOCK], "rppd": [EXTBLOCK]}


def resistor_kind(cell):
    for kind in ADDED:
        if cell.name.startswith(kind + "_"):
            return kind
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="GDS written by Magic")
    parser.add_argument("target", help="GDS with the layers added")
    parser.add_argument("--top", default="vm", help="top cell")
    args = parser.parse_args()

    # Read Magic's GDS
    layout = db.Layout()
    try:
        layout.read(args.source)
    except RuntimeError as error:
        sys.exit(f"layers: cannot read {args.source}: {error}")
    if not layout.has_cell(args.top):
        sys.exit(f"layers: {args.source} has no cell {args.top}")
    top = layout.cell(args.top)
    psd = layout.find_layer(*PSD)
    polyres = layout.find_layer(*POLYRES)
    if psd is None or polyres is None:
        sys.exit(f"layers: {args.source} has no pSD or PolyRes shapes, so no resistor was drawn")

    # Copy each resistor cell's pSD to the missing layers
    counts = {kind: 0 for kind in ADDED}
    for index in top.called_cells():
        cell = layout.cell(index)
        kind = resistor_kind(cell)
        if kind is None:
            continue
        if cell.shapes(psd).is_empty() or cell.shapes(polyres).is_empty():
            sys.exit(f"layers: resistor cell {cell.name} lacks pSD or PolyRes")
        region = db.Region(cell.shapes(psd))
        for layer in ADDED[kind]:
            cell.shapes(layout.layer(*layer)).insert(region)
        counts[kind] += 1
    if not all(counts.values()):
        sys.exit(f"layers: expected rhigh and rppd cells in {args.top}, found {counts}")

    # Every resistor body must now be covered
    placed = db.Region(top.begin_shapes_rec(polyres))
    covered = db.Region(top.begin_shapes_rec(layout.layer(*EXTBLOCK)))
    if not (placed - covered).is_empty():
        sys.exit("layers: a resistor body is left without EXTBlock")

    layout.write(args.target)
    print(f"layers: added nSD and EXTBlock to {counts['rhigh']} rhigh cells and EXTBlock to "
          f"{counts['rppd']} rppd cells, wrote {args.target}")


if __name__ == "__main__":
    main()
