"""Junction areas and perimeters of a row of MOS fingers, as the netlists and tables give them."""

from .layout import rules

STRIP = rules.SD_WIDTH / 1000


def junctions(fingers, finger_width):
    """Drain and source areas and perimeters of a row of fingers, a source strip at the first end.

    An even row has sources at both ends; an odd row ends on a drain, so a single finger has one
    strip of each.
    """
    drains = (fingers + 1) // 2
    sources = fingers + 1 - drains
    area, edge = finger_width * STRIP, 2 * (finger_width + STRIP)
    return drains * area, sources * area, drains * edge, sources * edge
