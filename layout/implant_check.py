# Implant enclosure of diffusion and tap, rules nsd.5a and psd.5a
#
# nsdm (psdm) encloses every diffusion or tap under it by 0.125 um, except at an edge
# where it butts against the other implant (a butted junction). The kit's KLayout deck
# in libs.tech has no such rule, and Magic's deck types the diffusion by the implant
# over it without checking the drawn implant's edge, so this check stands in for both.
#
#   $PYTHON_EXE layout/implant_check.py LAYOUT.gds
#
# prints a line for each rule with its count and up to four places, and exits 1 when
# either count is not zero, 2 when the layout can't be read or holds no diffusion.
import sys

import klayout.db as db

from gro_pair import IMPLANT_ENCLOSURE as ENCLOSURE_NM, LAYERS

DIFF, TAP, NSDM, PSDM = (LAYERS[name] for name in ("diff", "tap", "nsdm", "psdm"))


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def misses(layout, cell):
    """Pieces of diffusion or tap that lie under an implant closer than ENCLOSURE_NM to
    its edge, where the other implant is not within ENCLOSURE_NM, for each rule."""
    dbu = layout.dbu
    enclosure = round(ENCLOSURE_NM / 1000 / dbu)
    active = (region(layout, cell, DIFF) + region(layout, cell, TAP)).merged()
    if active.is_empty():
        raise ValueError("no diffusion or tap drawn: nothing to check")
    nsdm, psdm = region(layout, cell, NSDM), region(layout, cell, PSDM)
    found = {}
    for name, implant, other in (("nsd.5a", nsdm, psdm), ("psd.5a", psdm, nsdm)):
        near_edge = (active & implant) - implant.sized(-enclosure)
        found[name] = list((near_edge - other.sized(enclosure)).each())
    return found


def main(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"implant_check: can't read {path}: {error}")
        return 2
    if len(layout.top_cells()) != 1:
        print(f"implant_check: {path} needs one top cell, has {len(layout.top_cells())}")
        return 2
    cell = layout.top_cell()
    try:
        found = misses(layout, cell)
    except ValueError as error:
        print(f"implant_check: {path}: {error}")
        return 2
    for name, pieces in found.items():
        places = ", ".join(f"({p.bbox().center().x * layout.dbu:.2f}, {p.bbox().center().y * layout.dbu:.2f})"
                           for p in pieces[:4])
        print(f"{name}: {len(pieces)}" + (f" at {places}" if pieces else ""))
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: implant_check.py LAYOUT.gds")
    sys.exit(main(sys.argv[1]))
