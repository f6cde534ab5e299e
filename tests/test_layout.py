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


def test_odd_finger_count_is_refused():
    with pytest.raises(ValueError, match="do not split"):
        matched.draw_pair(pair(fingers=3))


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
    drawing, group = matched.draw_pair(pair(model="pfet_01v8", body="VDD"))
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
    drawing, group = matched.draw_pair(pair())
    layer = regions(drawing, tmp_path)
    assert group["ring"] == "p"
    assert layer(rules.NWELL).is_empty()
    assert (layer(rules.TAP) - layer(rules.PSDM)).is_empty()
    assert (layer(rules.DIFF) - layer(rules.NSDM)).is_empty()


def test_gates_and_strips_keep_contact_spacing(tmp_path):
    drawing, _ = matched.draw_pair(pair(length=150, width=420, fingers=2))
    layer = regions(drawing, tmp_path)
    gate = layer(rules.POLY) & layer(rules.DIFF)
    contacts = layer(rules.LICON) & layer(rules.DIFF)
    assert gate.separation_check(contacts, rules.rule("licon.11")).is_empty()
    assert not contacts.is_empty()


def test_gate_length_that_puts_centres_off_grid_is_refused():
    with pytest.raises(ValueError, match="off the"):
        matched.draw_pair(pair(length=155))
