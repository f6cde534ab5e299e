"""Guard-ring check: every matched group that the generator lists sits inside a closed, contacted tap ring.

Sign-off does not judge guard rings, so this reads the GDS with KLayout and the group list that the
generator writes beside it (CELL.groups.json). A gap in the tap no wider than one contact pitch is
taken as closed. Every stretch of ring must lie within MAX_CONTACT_GAP_NM of a contact.
"""

import json
import sys
from pathlib import Path

import klayout.db as db

from ..layout.rules import CONTACT_PITCH, LICON, NSDM, PSDM, TAP

IMPLANT = {"p": PSDM, "n": NSDM}

ALLOWED_OPENING_NM = CONTACT_PITCH
MAX_CONTACT_GAP_NM = 1000
SEARCH_NM = 20000            # how far from a group a ring is looked for


class CheckError(Exception):
    pass


def load(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    groups_path = path.with_suffix(".groups.json")
    if not groups_path.is_file():
        raise CheckError(f"{groups_path}: no group list beside the layout")
    try:
        listing = json.loads(groups_path.read_text())
        groups = listing["groups"]
        for group in groups:
            if len(group["box_um"]) != 4 or group["ring"] not in IMPLANT:
                raise ValueError("bad group entry")
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{groups_path}: unreadable group list ({error})")
    if not groups:
        raise CheckError(f"{groups_path}: the list names no group")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0], listing.get("cell", tops[0].name), groups


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def judge(layout, top, group):
    """Returns None when the ring holds, else the reason."""
    dbu = layout.dbu
    x0, y0, x1, y1 = (round(v / dbu) for v in group["box_um"])
    box = db.Box(x0, y0, x1, y1)
    search = round(SEARCH_NM * 1e-3 / dbu)
    near = db.Region(box.enlarged(search, search))
    tap = region(layout, top, TAP) & region(layout, top, IMPLANT[group["ring"]])
    tap = (tap & near).merged()
    if tap.is_empty():
        return "guard ring missing"

    closing = round(ALLOWED_OPENING_NM * 1e-3 / dbu / 2)
    closed = tap.sized(closing).merged()
    target = db.Region(box)
    ring = None
    for polygon in closed.each():
        if polygon.holes() == 0:
            continue
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (target - inside).is_empty():
                ring = polygon
                break
        if ring is not None:
            break
    if ring is None:
        return "guard ring open"

    drawn = tap & db.Region(ring)
    reach = round(MAX_CONTACT_GAP_NM * 1e-3 / dbu / 2)
    contacts = region(layout, top, LICON) & drawn
    if contacts.is_empty():
        return "guard ring has no contacts"
    bare = drawn - contacts.sized(reach)
    if not bare.is_empty():
        where = bare.bbox().center()
        return f"guard ring has no contact near ({where.x * dbu:.3f}, {where.y * dbu:.3f})"
    return None


def check(gds_path):
    layout, top, cell, groups = load(gds_path)
    failures = []
    for group in groups:
        reason = judge(layout, top, group)
        name = group["name"]
        if reason:
            failures.append(f"{cell}: {name}: {reason}")
        else:
            print(f"{cell}: {name}: closed contacted ring")
    return failures


def main(paths):
    failures = []
    if not paths:
        print("guard rings: no layout given", file=sys.stderr)
        return 2
    for path in paths:
        try:
            failures += check(path)
        except CheckError as error:
            print(f"guard rings: {error}", file=sys.stderr)
            return 2
    for line in failures:
        print(line)
    if failures:
        print(f"guard rings: FAIL, {len(failures)} group(s)")
        return 1
    print(f"guard rings: PASS, {len(paths)} layout(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
