#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py    latch-up tie distance and wide-metal spacing
# ---------------------------------------------------------------------------

import math
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    sys.exit(f"rules: klayout.db cannot be imported ({error}); run under $PYTHON_EXE")

DEFAULT_LAYOUTS = ["build/layout/preamp.gds", "build/layout/trimdac.gds"]
SHOWN           = 5

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
CONT        = (6, 0)

# Each level is (width above, parallel run above, least space), in um.
WIDE_RULES = [
    ("Metal1",    (8, 0),   [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("Metal2",    (10, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal3",    (30, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal4",    (50, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal5",    (67, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

TIE_REACH     = 20.0
CIRCLE_POINTS = 256

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Layout input
# ---------------------------------------------------------------------------

def read_layout(path):
    try:
        with open(path, "rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}")
    if start != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    for top in tops:
        if top.bbox().empty():
            raise RuleError(f"{path}: top cell {top.name} is empty")
    return layout, tops


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def place(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
            f"({box.right * scale:.3f}, {box.top * scale:.3f})")


# ---------------------------------------------------------------------------
# LU.b tie distance
# ---------------------------------------------------------------------------
# N+ area: Activ under neither pSD nor nSD:block, outside NWell and
# PWell:block, so in the substrate's PWell.
# Substrate tie: Activ under pSD, outside NWell and PWell:block, with a Cont
# on it.
# Every point of N+ must lie within 20 um of a tie. The ties are grown by a
# circle, so corners are measured in true distance. The circle is a 256-gon
# with its corners on the radius, so a point up to 2 nm inside the limit can
# be flagged.

def tie_circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup_violations(layout, top):
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    wells = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)

    nplus = (activ - psd - flat(layout, top, NSD_BLOCK)) - wells
    ties = ((activ & psd) - wells).overlapping(flat(layout, top, CONT))

    reach = ties.minkowski_sum(tie_circle(to_dbu(layout, TIE_REACH)))
    far = (nplus - reach).merged()
    shown = [f"N+ beyond {TIE_REACH:g} um of a substrate tie at {place(layout, polygon.bbox())}"
             for _, polygon in zip(range(SHOWN), far.each())]
    return far.count(), shown, nplus.count(), ties.count()


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
# The wide part of a line is what survives an opening by half the width
# threshold. Every gap under the space limit with a facing run of at least
# the run threshold is found first, and a gap is kept where the part of
# either facing edge on a wide line is longer than the run.
# Markers that touch or overlap, such as one gap found at two levels, are
# merged, so each gap counts once.

def wide_part(layout, metal, width):
    threshold = to_dbu(layout, width)
    if threshold % 2:
        raise RuleError(f"width threshold {width} um is no even number of database units")
    half = threshold // 2
    return metal.sized(-half).sized(half) & metal


def wide_space_violations(layout, top, name, layer, levels):
    metal = flat(layout, top, layer).merged()
    markers = db.Region()
    gaps = []

    for width, run, space in levels:
        wide = wide_part(layout, metal, width)
        if wide.is_empty():
            continue
        run_limit = to_dbu(layout, run)
        pairs = metal.space_check(to_dbu(layout, space), False, db.Metrics.Projection,
                                  None, run_limit + 1, None, True)
        for pair in pairs.each():
            beside = max(db.Edges(pair.first).and_(wide).length(),
                         db.Edges(pair.second).and_(wide).length())
            if beside > run_limit:
                marker = pair.polygon(0)
                markers.insert(marker)
                gaps.append((marker.bbox(), pair.distance(), space))

    markers.merge()
    shown = []
    for _, polygon in zip(range(SHOWN), markers.each()):
        box = polygon.bbox()
        inside = [gap for gap in gaps if box.contains(gap[0].p1) and box.contains(gap[0].p2)]
        distance = min(gap[1] for gap in inside) * layout.dbu
        limit = max(gap[2] for gap in inside)
        shown.append(f"{name} space {distance:.3f} um beside a wide line, under "
                     f"{limit:g} um, at {place(layout, box)}")
    return markers.count(), shown


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(paths):
    totals = {"LU.b": 0, "wide-metal space": 0}
    shown = {"LU.b": [], "wide-metal space": []}

    for path in paths:
        layout, tops = read_layout(path)
        for top in tops:
            where = f"{os.path.basename(path)} {top.name}"
            count, places, areas, ties = latchup_violations(layout, top)
            print(f"rules: {where}: N+ areas {areas}, substrate ties {ties}", file=sys.stderr)
            totals["LU.b"] += count
            shown["LU.b"] += [f"{where}: {text}" for text in places]
            for name, layer, levels in WIDE_RULES:
                count, places = wide_space_violations(layout, top, name, layer, levels)
                totals["wide-metal space"] += count
                shown["wide-metal space"] += [f"{where}: {text}" for text in places]

    for title, total in totals.items():
        for text in shown[title][:SHOWN]:
            print(f"rules: {title}: {text}", file=sys.stderr)
        if total > SHOWN:
            print(f"rules: {title}: {total - SHOWN} more", file=sys.stderr)

    print(f"lu_b_violations = {totals['LU.b']}")
    print(f"wide_space_violations = {totals['wide-metal space']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or DEFAULT_LAYOUTS)
    except RuleError as error:
        sys.exit(f"rules: {error}")
