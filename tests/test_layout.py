import klayout.db as db
import pytest

from suction_gain.layout import matched, primitives, rules
from suction_gain.layout.matched import Device, PairSpec


def centroid(owners, letter):
    places = [i for i, o in enumerate(owners) if o == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("per_row", [1, 2, 3, 4, 5, 6])
def test_two_rows_share_one_centroid(per_row):
    top, _ = matched.row_pattern(per_row)
    swap = {"A": "B", "B": "A"}
    bottom = [swap[o] for o in top]
    assert top.count("A") == top.count("B") == per_row
    both = top + bottom
    a = (sum(i for i, o in enumerate(top) if o == "A") + sum(i for i, o in enumerate(bottom) if o == "A"))
    b = (sum(i for i, o in enumerate(top) if o == "B") + sum(i for i, o in enumerate(bottom) if o == "B"))
    assert a == b
    assert len(both) == 4 * per_row


def pair(model="nfet_01v8", fingers=4, width=1000, length=500, source_b="S", body="VSS"):
    return PairSpec(cell="t", group="G", model=model, fingers=fingers, finger_width=width,
                    length=length, a=Device("Ma", "DA", "GA", "S"),
                    b=Device("Mb", "DB", "GB", source_b), body=body,
                    ports=["DA", "DB", "GA", "GB", "S", body])


@pytest.mark.parametrize("fingers", [1, 2, 3, 4, 7, 15])
def test_rows_hold_every_finger_with_one_centroid_across(fingers):
    top, _ = matched.row_owners(fingers)
    bottom = [matched.SWAP[o] for o in top]
    assert len(top) == fingers
    assert top.count("A") + bottom.count("A") == fingers
    assert top.count("B") + bottom.count("B") == fingers
    # along the rows the centroids coincide; across them an odd count leaves one finger over
    places = {"A": 0, "B": 0}
    for row in (top, bottom):
        for index, owner in enumerate(row):
            places[owner] += index
    assert places["A"] == places["B"]
    assert abs(top.count("A") - top.count("B")) == fingers % 2


def test_odd_finger_count_is_drawn(tmp_path):
    drawn = matched.draw_pair(pair(fingers=3))
    layer = regions(drawn.drawing, tmp_path)
    gates = (layer(rules.POLY) & layer(rules.DIFF)).count()
    assert gates == 2 * 3 + 4


def test_zero_fingers_are_refused():
    with pytest.raises(ValueError, match="at least one"):
        matched.draw_pair(pair(fingers=0))


def test_unknown_side_is_refused():
    spec = pair()
    spec.sides = {"DA": "up"}
    with pytest.raises(ValueError, match="side"):
        matched.draw_pair(spec)


def test_pair_must_share_source():
    with pytest.raises(ValueError, match="share its source"):
        matched.draw_pair(pair(source_b="S2"))


def test_drain_strip_between_devices_is_refused():
    with pytest.raises(ValueError, match="drain strip"):
        matched.strip_nets(["A", "B"], True, pair())


def test_finger_below_minimum_width():
    with pytest.raises(ValueError, match="minimum"):
        matched.draw_pair(pair(width=rules.rule("difftap.2") - rules.GRID))


def test_gate_below_minimum_length():
    with pytest.raises(ValueError, match="minimum"):
        matched.draw_pair(pair(length=rules.rule("poly.1a") - 2 * rules.GRID))


def test_off_grid_rectangle_is_refused():
    drawing = primitives.Drawing("grid")
    with pytest.raises(ValueError, match="grid"):
        drawing.rect(rules.MET1, 0, 0, 142, 500)


def regions(drawing, tmp_path):
    drawing.write(tmp_path / "c.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "c.gds"))
    top = layout.top_cell()
    return lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def test_pmos_pair_sits_in_nwell_with_an_ntap_ring(tmp_path):
    drawn = matched.draw_pair(pair(model="pfet_01v8", body="VDD"))
    drawing, group = drawn.drawing, drawn.group
    layer = regions(drawing, tmp_path)
    assert group["ring"] == "n"
    well = layer(rules.NWELL)
    diff = layer(rules.DIFF)
    tap = layer(rules.TAP)
    grow = rules.rule("difftap.8")
    assert (diff.sized(grow) - well).is_empty()
    assert (tap.sized(rules.rule("difftap.10")) - well).is_empty()
    assert (tap - layer(rules.NSDM)).is_empty()
    assert (diff - layer(rules.PSDM)).is_empty()


def test_nmos_pair_has_no_nwell(tmp_path):
    drawn = matched.draw_pair(pair())
    drawing, group = drawn.drawing, drawn.group
    layer = regions(drawing, tmp_path)
    assert group["ring"] == "p"
    assert layer(rules.NWELL).is_empty()
    assert (layer(rules.TAP) - layer(rules.PSDM)).is_empty()
    assert (layer(rules.DIFF) - layer(rules.NSDM)).is_empty()


def test_gates_and_strips_keep_contact_spacing(tmp_path):
    drawing = matched.draw_pair(pair(length=150, width=420, fingers=2)).drawing
    layer = regions(drawing, tmp_path)
    gate = layer(rules.POLY) & layer(rules.DIFF)
    contacts = layer(rules.LICON) & layer(rules.DIFF)
    assert gate.separation_check(contacts, rules.rule("licon.11")).is_empty()
    assert not contacts.is_empty()


def test_gate_length_that_puts_centres_off_grid_is_refused():
    with pytest.raises(ValueError, match="off the"):
        matched.draw_pair(pair(length=155))


def test_runs_split_at_every_change_in_both_orders():
    assert matched.runs(["a", "a", "b"]) == [("a", 0, 1), ("b", 2, 2)]
    assert matched.runs(["b", "a", "a"]) == [("b", 0, 0), ("a", 1, 2)]


def mirror(rows, model="nfet_01v8"):
    return matched.MirrorSpec("m", "M4", model, 2000, rows, matched.Half("OUTN", "ya"),
                              matched.Half("OUTP", "yb"), ["m4a", "m4b"], ["vbn"])


def mirrored(layer):
    return layer.transformed(db.Trans(db.Trans.M90))


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8"])
def test_mirror_group_halves_are_mirror_images(tmp_path, model):
    drawn = matched.draw_mirror(mirror([matched.MirrorRow(500, ["vbn"] * 5)], model))
    layer = regions(drawn.drawing, tmp_path)
    for name in ("DIFF", "POLY", "LICON", "LI", "MCON", "MET1", "VIA1", "MET2", "TAP"):
        shapes = layer(getattr(rules, name))
        assert (shapes ^ mirrored(shapes)).is_empty(), name


def test_mirror_rows_on_one_gate_share_a_trunk(tmp_path):
    rows = [matched.MirrorRow(500, ["vbn"] * 3), matched.MirrorRow(500, ["vbn"] * 2)]
    drawn = matched.draw_mirror(mirror(rows))
    layer = regions(drawn.drawing, tmp_path)
    gates = (layer(rules.POLY) & layer(rules.DIFF))
    assert gates.count() == 2 * (3 + 2) + 2 * 4
    # one met2 bus per row for the gate, both reached by one met1 trunk through a via each
    trunk = layer(rules.MET1).interacting(layer(rules.VIA1)).interacting(layer(rules.MET2))
    assert any(p.bbox().height() > 3000 for p in trunk.each())


def test_mirror_exits_leave_on_their_own_side():
    drawn = matched.draw_mirror(mirror([matched.MirrorRow(1000, ["vbn"] * 4)]))
    sides = {(net, side) for net, side, _, _ in drawn.exits}
    assert sides == {("OUTN", "left"), ("ya", "left"), ("OUTP", "right"), ("yb", "right")}
