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


def test_spread_gives_a_quiet_net_the_wide_space_on_both_sides():
    quiet_space = matched.QUIET_SPACE
    places = matched.spread(["a", "q", "b"], 0, 260, 140, ["q"])
    assert places == {"a": 0, "q": 260 + quiet_space, "b": 2 * (260 + quiet_space)}
    places = matched.spread(["q", "a", "b"], 0, 260, 140, ["q"], -1)
    assert places == {"q": 0, "a": -(260 + quiet_space), "b": -(260 + quiet_space) - 400}
    assert matched.spread(["a", "b"], 100, 260, 140, []) == {"a": 100, "b": 500}


@pytest.mark.parametrize("end", ["top", "bottom"])
def test_short_strip_keeps_one_mcon_at_its_end(tmp_path, end):
    drawing = primitives.Drawing("short")
    gates = [(-200, 2200)] * 2
    primitives.mos_row(drawing, 0, 0, 2000, 500, gates, {1: end})
    layer = regions(drawing, tmp_path)
    mcons = layer(rules.MCON)
    per_strip = {}
    for cut in mcons.each():
        per_strip.setdefault(cut.bbox().center().x, []).append(cut.bbox().center().y)
    counts = [len(ys) for _, ys in sorted(per_strip.items())]
    assert counts[1] == 1 and counts[0] == counts[2] > 1
    short = per_strip[sorted(per_strip)[1]][0]
    whole = per_strip[sorted(per_strip)[0]]
    assert short == (max(whole) if end == "top" else min(whole))


def quiet_mirror(quiet):
    spec = mirror([matched.MirrorRow(500, ["vbn"] * 5)])
    spec.quiet = quiet
    return matched.draw_mirror(spec)


def risers_under(layer, drawn, net):
    """Met1 under the left bus of `net` that does not rise to it through a via."""
    ys = [y for name, side, y, _ in drawn.exits if name == net and side == "left"]
    half = rules.MET2_VIA_WIDTH // 2
    box = layer(rules.DIFF).bbox()
    bus = db.Region()
    for y in ys:
        bus += layer(rules.MET2) & db.Region(db.Box(box.left, y - half, 0, y + half))
    under = layer(rules.MET1).interacting(bus)
    return under - under.interacting(layer(rules.VIA1) & bus)


def test_quiet_mirror_bus_is_crossed_by_no_other_riser(tmp_path):
    drawn = quiet_mirror(["ya", "yb"])
    layer = regions(drawn.drawing, tmp_path)
    assert risers_under(layer, drawn, "ya").is_empty()
    # the other net's bus runs over the row
    diff = layer(rules.DIFF).bbox()
    ys = [y for net, _, y, _ in drawn.exits if net == "OUTN"]
    assert ys and all(diff.bottom < y < diff.top for y in ys)


def test_without_quiet_nets_the_outer_risers_cross_the_inner_bus(tmp_path):
    drawn = quiet_mirror([])
    layer = regions(drawn.drawing, tmp_path)
    assert not risers_under(layer, drawn, "OUTN").is_empty()


def test_quiet_mirror_halves_are_mirror_images(tmp_path):
    drawn = quiet_mirror(["ya", "yb"])
    layer = regions(drawn.drawing, tmp_path)
    for name in ("LI", "MCON", "MET1", "VIA1", "MET2"):
        shapes = layer(getattr(rules, name))
        assert (shapes ^ mirrored(shapes)).is_empty(), name


def test_quiet_pair_keeps_its_source_over_the_rows_and_its_drains_apart():
    spec = pair(fingers=4)
    spec.quiet = ["DA", "DB"]
    drawn = matched.draw_pair(spec)
    stack = matched.pair_stack(spec)
    sources = sorted({y for net, _, y, _ in drawn.exits if net == "S"})
    assert len(sources) == 2
    assert stack.bottom_y0 < sources[0] < stack.bottom_y1
    assert stack.top_y0 < sources[1] < stack.top_y1
    upper = {net: y for net, _, y, _ in drawn.exits if net in ("DA", "DB") and y > 0}
    assert abs(upper["DA"] - upper["DB"]) == rules.MET2_VIA_WIDTH + matched.QUIET_SPACE


@pytest.mark.parametrize("quiet", [["ya"], ["OUTN"]])
def test_island_ends_avoid_a_quiet_net(quiet):
    half = matched.Half("OUTN", "ya")
    even = matched.island_strips(half, 4, quiet)
    assert even[0] == even[-1] and even[0] not in quiet
    # an odd count leaves one end on each net
    odd = matched.island_strips(half, 3, quiet)
    assert {odd[0], odd[-1]} == {"OUTN", "ya"}
    assert matched.island_strips(half, 4)[0] == "ya"
