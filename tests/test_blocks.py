import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from suction_gain import amplifier
from suction_gain.layout import blocks, rules

CASE = json.loads((Path(__file__).parent / "cases" / "core_sizing.json").read_text())


def core(tmp_path, change=None):
    design, plan = copy.deepcopy(CASE["design"]), copy.deepcopy(CASE["plan"])
    if change:
        change(design, plan)
    drawing, records = blocks.draw_core(design, plan, "pfb_core")
    drawing.write(tmp_path / "pfb_core.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "pfb_core.gds"))
    return layout, records, design, plan


def region(layout, layer):
    index = layout.find_layer(*layer)
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def planned_gates(design, plan):
    """Gates that the core's plan draws, dummies included."""
    devices = design["devices"]
    fingers = (plan["m0"] + 2 * devices["m1"]["nf"] + 2 * devices["m6"]["nf"]
               + 2 * (2 ** 5 - 1) + 2 * plan["m2"] + 2 * devices["m3"]["nf"]
               + 2 * devices["m4"]["nf"] + 2 * plan["m5_fixed"] + 2 * plan["share_units"])
    # a dummy at each end of every row: two rows of each pair, two islands of each mirror row
    rows = 2 + 2 + 2 * (4 + 2 + 2 + 1 + 1 + 2)
    return fingers + 2 * rows


def drawn_gates(layout):
    return (region(layout, rules.POLY) & region(layout, rules.DIFF)).count()


def test_core_holds_every_finger_of_the_plan(tmp_path):
    layout, _, design, plan = core(tmp_path)
    assert drawn_gates(layout) == planned_gates(design, plan)


def test_core_diffusion_is_mirror_symmetric(tmp_path):
    layout, _, _, _ = core(tmp_path)
    diff = region(layout, rules.DIFF)
    assert (diff ^ diff.transformed(db.Trans(db.Trans.M90))).is_empty()


def test_core_labels_exactly_its_pins(tmp_path):
    layout, _, design, _ = core(tmp_path)
    texts = set()
    for layer in rules.LABEL.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            texts.add(shape.text_string)
    assert texts == set(amplifier.core_pins(design))


def test_every_matched_group_is_listed(tmp_path):
    _, records, _, _ = core(tmp_path)
    names = [record["name"] for record in records]
    assert names == ["M1", "M6", "M2", "M3", "M4", "M5"]


def grow(design, plan):
    design["devices"]["m6"]["nf"] = 35


def test_grown_cross_pair_is_drawn(tmp_path):
    layout, _, design, plan = core(tmp_path, grow)
    assert drawn_gates(layout) == planned_gates(design, plan)


def test_grown_count_fails_a_core_drawn_without_the_grown_fingers(tmp_path):
    # the core as a generator that ignored the grown count would draw it
    layout, _, design, plan = core(tmp_path)
    grown = copy.deepcopy(design)
    grow(grown, plan)
    assert planned_gates(grown, plan) - drawn_gates(layout) == 2 * (35 - 1)


def test_odd_tail_is_refused(tmp_path):
    def odd(design, plan):
        plan["m0"] += 1

    with pytest.raises(blocks.BlockError, match="do not split"):
        core(tmp_path, odd)


def test_mixed_finger_widths_are_refused(tmp_path):
    def narrow(design, plan):
        design["devices"]["m3"]["finger_width"] = 1.0

    with pytest.raises(blocks.BlockError, match="fingers"):
        core(tmp_path, narrow)


def test_missing_plan_fails(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"design": CASE["design"]}))
    with pytest.raises(blocks.BlockError, match="no sizing"):
        blocks.load(sizing, tmp_path / "absent.json")


def test_garbled_sizing_fails(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text("{not json")
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps({"plan": CASE["plan"]}))
    with pytest.raises(blocks.BlockError):
        blocks.load(sizing, plan)


def test_envelope_rises_to_the_widest_ring_and_falls_after_it():
    assert blocks.envelope([9, 4, 16, 26, 15]) == [9, 9, 16, 26, 15]
    assert blocks.envelope([15, 26, 16, 4, 9]) == [15, 26, 16, 9, 9]
    assert blocks.envelope([4, 9]) == [4, 9]
    assert blocks.envelope([9, 4]) == [9, 4]


def rings_of(*halves):
    """Rings centred on the axis, 8 um tall and 2 um apart."""
    return [(-half, 10000 * index, half, 10000 * index + 8000)
            for index, half in enumerate(halves)]


@pytest.mark.parametrize("halves", [(9000, 4000, 16000), (16000, 4000, 9000)])
def test_hugging_line_keeps_its_margin_and_jogs_between_rings(tmp_path, halves):
    from suction_gain.layout import primitives
    drawing = primitives.Drawing("hug")
    rings = rings_of(*halves)
    exits = [("xa", 10000 * index + 4000, -halves[index], index) for index in range(3)]
    places = blocks.hugging_line(drawing, exits, rings, "left")
    reach = blocks.envelope(list(halves))
    for index in range(3):
        assert places[index] - reach[index] - blocks.LINE // 2 == blocks.HUG_MARGIN
    drawing.write(tmp_path / "hug.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "hug.gds"))
    line = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*rules.MET1))).merged()
    assert line.count() == 1
    # nothing of the line lies within the margin of a ring
    for ring in rings:
        keep_out = db.Box(ring[0] - blocks.HUG_MARGIN + 5, ring[1], ring[2], ring[3])
        assert (line & db.Region(keep_out)).is_empty()
    jogs = [p.bbox() for p in line.each()][0]
    assert jogs.bottom == 4000 - rules.rule("via.1a") // 2 - rules.rule("via.5a")
    assert jogs.top == 24000 + rules.rule("via.1a") // 2 + rules.rule("via.5a")


def test_hugging_line_on_one_ring_is_straight(tmp_path):
    from suction_gain.layout import primitives
    drawing = primitives.Drawing("hug")
    rings = rings_of(9000, 16000)
    exits = [("xb", 3000, 9000, 0), ("xb", 6000, 9000, 0)]
    places = blocks.hugging_line(drawing, exits, rings, "right")
    assert list(places) == [0]
    (box,) = [b for layer, b in drawing.boxes if layer == rules.MET1]
    assert box[0] > 9000 and box[3] - box[1] == 3000 + 2 * (rules.rule("via.1a") // 2 +
                                                             rules.rule("via.5a"))


def test_even_rows_are_asked_for_and_kept_within_the_half_width():
    counts = [len(row.gates) for row in blocks.split_rows(["vbp"] * 58, 500, True)]
    assert counts == [30, 28]
    assert [len(row.gates) for row in blocks.split_rows(["vbp"] * 58, 500)] == [29, 29]
    # an odd total cannot be split in even rows
    assert [len(row.gates) for row in blocks.split_rows(["vbp"] * 31, 500, True)] == [16, 15]
    for count in (58, 60, 62, 120):
        rows = blocks.split_rows(["vbp"] * count, 500, True)
        assert sum(len(row.gates) for row in rows) == count
        assert all(len(row.gates) % 2 == 0 for row in rows)
        most = (blocks.HALF_WIDTH - rules.SD_WIDTH) // (rules.SD_WIDTH + 500) - 2
        assert all(len(row.gates) <= most for row in rows)
