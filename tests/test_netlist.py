import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from suction_gain import netlist
from suction_gain.junctions import STRIP, junctions
from suction_gain.layout import cells, matched


def parse_devices(text):
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = dict(re.findall(r"(\w+)=([\d.]+)", line))
        devices[line.split()[0]] = {k: float(v) for k, v in fields.items()}
    return devices


def drawn_gates(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    return [(p.bbox().width() * layout.dbu, p.bbox().height() * layout.dbu)
            for p in (poly & diff).each()]


@pytest.mark.parametrize("spec", cells.PAIR_CELLS, ids=lambda s: s.cell)
def test_w_over_nf_is_drawn_finger_width(spec, tmp_path):
    drawing = matched.draw_pair(spec).drawing
    drawing.write(tmp_path / "cell.gds")
    gates = drawn_gates(tmp_path / "cell.gds")
    assert len(gates) == 2 * spec.fingers + 4          # both devices and four dummies
    lengths = {round(g[0], 3) for g in gates}
    widths = {round(g[1], 3) for g in gates}
    assert lengths == {spec.length / 1000}
    assert widths == {spec.finger_width / 1000}

    finger = next(iter(widths))
    devices = parse_devices(netlist.pair_subckt(spec))
    assert len(devices) == 2
    for values in devices.values():
        assert values["nf"] == spec.fingers
        assert values["w"] / values["nf"] == pytest.approx(finger)
        assert values["l"] == pytest.approx(spec.length / 1000)


def test_w_is_total_width():
    line = netlist.mos_line("M1", "d", "g", "s", "b", "nfet_01v8", 4, 2000, 500)
    assert "w=8 l=0.5 nf=4" in line
    assert "sky130_fd_pr__nfet_01v8" in line


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="unknown device"):
        netlist.mos_line("M1", "d", "g", "s", "b", "nokit_nfet", 1, 1000, 150)


def test_cross_pair_gates_are_crossed():
    spec = next(s for s in cells.PAIR_CELLS if s.cell == "cross_pair")
    text = netlist.pair_subckt(spec)
    assert "XM6a XP XN T VSS" in text
    assert "XM6b XN XP T VSS" in text
    assert " m=" not in text


# junctions

@pytest.mark.parametrize("fingers, drains, sources", [(1, 1, 1), (3, 2, 2), (4, 2, 3)])
def test_junction_strips_of_odd_and_even_rows(fingers, drains, sources):
    strip = 2.0 * STRIP
    drain_area, source_area, _, _ = junctions(fingers, 2.0)
    assert drain_area == pytest.approx(drains * strip)
    assert source_area == pytest.approx(sources * strip)


def test_kit_line_carries_the_junctions_of_its_row():
    device = {"device": "nfet_01v8", "nf": 4, "finger_width": 2.0, "l": 0.5}
    line = netlist.kit_line("m1", "d", "g", "s", "b", device)
    assert line.endswith("nf=4 ad=1.1200 as=1.6800 pd=9.1200 ps=13.6800")


def test_netlist_writer_does_not_load_the_tables():
    code = ("import sys\nfrom suction_gain import netlist\n"
            "netlist.kit_line('m1', 'd', 'g', 's', 'b', {'device': 'nfet_01v8', 'nf': 2, "
            "'finger_width': 2.0, 'l': 0.5})\n"
            "print('suction_gain.tables' in sys.modules)")
    source = os.path.join(os.path.dirname(__file__), "..", "src")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=source), check=True)
    assert result.stdout.strip() == "False"
