import json

import pytest

from suction_gain.checks import guard_rings
from suction_gain.layout import primitives as P
from suction_gain.layout import rules as R

DEVICE = (0, 0, 4000, 2000)
RING = (-1500, -1500, 5500, 3500)


def group(name="M1", box=DEVICE, ring="p"):
    return {"name": name, "devices": [name + "a", name + "b"], "ring": ring,
            "box_um": [v / 1000 for v in box]}


def devices(drawing, box=DEVICE, kind="p"):
    drawing.rect(R.DIFF, *box)
    grow = R.rule("nsd.5a")
    implant = R.NSDM if kind == "p" else R.PSDM
    drawing.rect(implant, box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)


def save(tmp_path, drawing, groups):
    path = tmp_path / "cell.gds"
    drawing.write(path)
    path.with_suffix(".groups.json").write_text(json.dumps({"cell": "cell", "groups": groups}))
    return path


def redraw(drawing, keep):
    """A copy of `drawing` holding only the rectangles for which keep(layer, box) is true."""
    copy = P.Drawing(drawing.cell.name)
    for layer, box in drawing.boxes:
        if keep(layer, box):
            copy.rect(layer, *box)
    return copy


def ringed(kind="p", contacts=True):
    drawing = P.Drawing("cell")
    devices(drawing, kind=kind)
    P.ring(drawing, RING, kind, contacts=contacts)
    if kind == "n":
        well = R.rule("difftap.10")
        drawing.rect(R.NWELL, RING[0] - well, RING[1] - well, RING[2] + well, RING[3] + well)
    return drawing


def with_gap(gap):
    """The ring with a cut of `gap` nm through the tap of its top side."""
    drawing = ringed()
    cut_x0 = 2000
    cut_x1 = cut_x0 + gap
    top = RING[3] - R.RING_TAP
    kept = redraw(drawing, lambda layer, box: not (layer == R.TAP and box[1] == top))
    kept.rect(R.TAP, RING[0], top, cut_x0, RING[3])
    kept.rect(R.TAP, cut_x1, top, RING[2], RING[3])
    return kept


def run(capsys, *paths):
    code = guard_rings.main([str(p) for p in paths])
    out = capsys.readouterr()
    return code, out.out + out.err


def test_closed_ring_passes(tmp_path, capsys):
    code, text = run(capsys, save(tmp_path, ringed(), [group()]))
    assert code == 0, text
    assert "cell: M1: closed contacted ring" in text


def test_ntap_ring_in_nwell_passes(tmp_path, capsys):
    code, text = run(capsys, save(tmp_path, ringed("n"), [group(ring="n")]))
    assert code == 0, text


def test_ring_of_wrong_implant_is_missing(tmp_path, capsys):
    code, text = run(capsys, save(tmp_path, ringed("p"), [group(ring="n")]))
    assert code == 1
    assert "guard ring missing" in text


def test_gap_just_inside_allowed_opening_passes(tmp_path, capsys):
    gap = guard_rings.ALLOWED_OPENING_NM - R.GRID
    code, text = run(capsys, save(tmp_path, with_gap(gap), [group()]))
    assert code == 0, text


def test_gap_at_allowed_opening_passes(tmp_path, capsys):
    code, text = run(capsys, save(tmp_path, with_gap(guard_rings.ALLOWED_OPENING_NM), [group()]))
    assert code == 0, text


def test_gap_just_past_allowed_opening_fails(tmp_path, capsys):
    gap = guard_rings.ALLOWED_OPENING_NM + R.GRID
    code, text = run(capsys, save(tmp_path, with_gap(gap), [group()]))
    assert code == 1
    assert "cell: M1: guard ring open" in text


def test_missing_ring_fails(tmp_path, capsys):
    drawing = P.Drawing("cell")
    devices(drawing)
    code, text = run(capsys, save(tmp_path, drawing, [group()]))
    assert code == 1
    assert "cell: M1: guard ring missing" in text


def test_ring_without_contacts_fails(tmp_path, capsys):
    code, text = run(capsys, save(tmp_path, ringed(contacts=False), [group()]))
    assert code == 1
    assert "no contacts" in text


def contact_gap(gap):
    """The ring with top-side contacts cleared over a stretch, then one contact `gap` nm right of
    the last kept one on the left."""
    drawing = ringed()
    y = RING[3] - R.RING_TAP // 2
    tops = sorted(box for layer, box in drawing.boxes
                  if layer == R.LICON and (box[1] + box[3]) // 2 == y)
    middle = len(tops) // 2
    cleared = tops[middle:middle + 4]
    left_edge = tops[middle - 1][2]
    kept = redraw(drawing, lambda layer, box: not (layer == R.LICON and box in cleared))
    half = R.CONTACT // 2
    kept.rect(R.LICON, left_edge + gap, y - half, left_edge + gap + R.CONTACT, y + half)
    return kept


def test_contacts_just_inside_the_spacing_pass(tmp_path, capsys):
    gap = guard_rings.MAX_CONTACT_GAP_NM - R.GRID
    code, text = run(capsys, save(tmp_path, contact_gap(gap), [group()]))
    assert code == 0, text


def test_contacts_just_past_the_spacing_fail(tmp_path, capsys):
    gap = guard_rings.MAX_CONTACT_GAP_NM + R.GRID
    code, text = run(capsys, save(tmp_path, contact_gap(gap), [group()]))
    assert code == 1
    assert "no contact near" in text


@pytest.mark.parametrize("order", [0, 1])
def test_the_unringed_group_is_named_in_either_order(tmp_path, capsys, order):
    drawing = ringed()
    far = (40000, 0, 44000, 2000)
    devices(drawing, far)
    groups = [group("M1"), group("M6", far)]
    if order:
        groups.reverse()
    code, text = run(capsys, save(tmp_path, drawing, groups))
    assert code == 1
    assert "cell: M6: guard ring missing" in text
    assert "cell: M1: closed contacted ring" in text


def test_missing_layout_is_an_error(tmp_path, capsys):
    code, text = run(capsys, tmp_path / "none.gds")
    assert code == 2
    assert "no such layout" in text


def test_garbled_gds_is_an_error(tmp_path, capsys):
    path = save(tmp_path, ringed(), [group()])
    path.write_bytes(b"this is not a stream file\n" * 20)
    code, text = run(capsys, path)
    assert code == 2
    assert "unreadable GDS" in text


def test_truncated_gds_is_an_error(tmp_path, capsys):
    path = save(tmp_path, ringed(), [group()])
    path.write_bytes(path.read_bytes()[:200])
    code, text = run(capsys, path)
    assert code == 2
    assert "unreadable GDS" in text


def test_missing_group_list_is_an_error(tmp_path, capsys):
    path = save(tmp_path, ringed(), [group()])
    path.with_suffix(".groups.json").unlink()
    code, text = run(capsys, path)
    assert code == 2
    assert "no group list" in text


def test_garbled_group_list_is_an_error(tmp_path, capsys):
    path = save(tmp_path, ringed(), [group()])
    path.with_suffix(".groups.json").write_text('{"groups": [{"name": "M1"')
    code, text = run(capsys, path)
    assert code == 2
    assert "unreadable group list" in text


def test_empty_group_list_is_an_error(tmp_path, capsys):
    code, text = run(capsys, save(tmp_path, ringed(), []))
    assert code == 2
    assert "names no group" in text


def test_no_layout_given_is_an_error(capsys):
    code, text = run(capsys)
    assert code == 2
