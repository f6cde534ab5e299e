import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from suction_gain import cli, spice, tables
from suction_gain.junctions import junctions
from suction_gain.lookup import Tables
from suction_gain.tables import TableError

BUILT = Path("build/tables")


@pytest.fixture(scope="module")
def built():
    return Tables(BUILT)


def direct_op(device, process, temp, point, fingers, source=0.3):
    """One kit device at a source away from ground, in its own polarity."""
    sign = -1 if device.startswith("pfet") else 1
    node = f"m.x1.msky130_fd_pr__{device}"
    width = fingers * tables.FINGER_WIDTH
    deck = "\n".join([
        f"* direct operating point of {device}",
        f'.lib "{spice.kit_models()}" {process}',
        f".temp {temp}",
        f"vs s 0 {source}",
        f"vg g 0 {source + sign * point.vgs}",
        f"vd d 0 {source + sign * point.vds}",
        f"vb b 0 {source - sign * point.vsb}",
        f"x1 d g s b sky130_fd_pr__{device} w={width} l={point.l} nf={fingers}",
        ".control", "op",
        f"print @{node}[id] @{node}[gm] @{node}[gds]",
        ".endc", ".end", ""])
    return deck, node


def run_op(tmp_path, device, process, temp, point, fingers):
    deck, node = direct_op(device, process, temp, point, fingers)
    found = spice.figures(spice.run(deck, tmp_path, "op"))
    current, gm, gds = (abs(found[f"@{node}[{key}]"]) for key in ("id", "gm", "gds"))
    return current / (fingers * tables.FINGER_WIDTH), gm / gds, gm / current


# One point per device, off the VDS and VSB grid, on a device of several fingers: the looked-up
# ID/W and gm/gds against ngspice at the same bias (a factor of 2 or VGS and VDS swapped
# moves them far past 2 %).
POINTS = [
    ("nfet_01v8", "tt", 27, 12.0, 0.5, 1.125, 0.1),
    ("pfet_01v8", "ss", 125, 10.0, 1.0, 0.175, 0.0),
    ("nfet_01v8_lvt", "ss", -40, 18.0, 1.0, 0.325, 0.15),
]


@pytest.mark.parametrize("device, process, temp, gm_id, length, vds, vsb", POINTS,
                         ids=[p[0] for p in POINTS])
def test_lookup_against_direct_operating_point(built, tmp_path, device, process, temp, gm_id,
                                               length, vds, vsb):
    point = built.device(device, process, temp).at_gm_id(gm_id, length, vds, vsb)
    id_w, gm_gds, direct_gm_id = run_op(tmp_path, device, process, temp, point, tables.FINGERS)
    assert point.id_w == pytest.approx(id_w, rel=0.02)
    assert point.gm_gds == pytest.approx(gm_gds, rel=0.02)
    assert direct_gm_id == pytest.approx(gm_id, rel=0.02)


def test_exchanged_bias_misses_the_table(built, tmp_path):
    point = built.device("nfet_01v8", "tt", 27).at_gm_id(12.0, 0.5, 1.125, 0.1)
    exchanged = replace(point, vgs=point.vds, vds=point.vgs)
    id_w, gm_gds, _ = run_op(tmp_path, "nfet_01v8", "tt", 27, exchanged, tables.FINGERS)
    assert abs(point.id_w / id_w - 1) > 0.02 and abs(point.gm_gds / gm_gds - 1) > 0.02


def test_capacitances_against_ac_admittance(built, tmp_path):
    """Gate and drain capacitance from the imaginary part of each terminal's admittance."""
    point = built.device("nfet_01v8", "tt", 27).at_gm_id(12.0, 0.5, 1.125, 0.1)
    drain_area, source_area, drain_edge, source_edge = junctions(tables.FINGERS,
                                                                 tables.FINGER_WIDTH)
    device = (f"sky130_fd_pr__nfet_01v8 w={tables.FINGERS * tables.FINGER_WIDTH} l={point.l} "
              f"nf={tables.FINGERS} ad={drain_area} as={source_area} pd={drain_edge} "
              f"ps={source_edge}")
    deck = "\n".join([
        "* gate and drain admittance of nfet_01v8",
        f'.lib "{spice.kit_models()}" tt',
        ".temp 27",
        f"vb b 0 {-point.vsb}",
        f"vg g 0 dc {point.vgs} ac 1",
        f"vd d 0 dc {point.vds}",
        f"x1 d g 0 b {device}",
        f"vg2 g2 0 dc {point.vgs}",
        f"vd2 d2 0 dc {point.vds} ac 1",
        f"x2 d2 g2 0 b {device}",
        ".control", "ac lin 1 1e6 1e6",
        "let cgg = -imag(i(vg))/(2*pi*1e6)", "let cdd = -imag(i(vd2))/(2*pi*1e6)",
        "print cgg", "print cdd",
        ".endc", ".end", ""])
    found = spice.figures(spice.run(deck, tmp_path, "ac"))
    width = tables.FINGERS * tables.FINGER_WIDTH
    assert point.cgg_w * width == pytest.approx(found["cgg"], rel=0.02)
    assert point.cdd_w * width == pytest.approx(found["cdd"], rel=0.02)


def test_manifest_records_models_grid_and_every_table():
    manifest = json.loads((BUILT / "manifest.json").read_text())
    assert manifest["models_sha256"] == tables.models_digest(spice.kit_models())
    assert manifest["models"] == "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
    assert manifest["grid"] == tables.grid()
    assert set(manifest["tables"]) == {tables.stem(*job) for job in tables.jobs()}
    assert len(manifest["tables"]) == 45
    assert manifest["fingers"] == 4 and manifest["finger_width_um"] == 2.0


def test_grid_steps():
    assert tables.vgs_grid()[:3].tolist() == [0.0, 0.025, 0.05]
    assert tables.vgs_grid()[-1] == 1.8 and len(tables.vgs_grid()) == 73
    assert tables.vds_grid()[0] == 0.05 and tables.vds_grid()[-1] == 1.8
    assert len(tables.vds_grid()) == 36


# the deck and its run folder

def test_deck_sweeps_the_pfet_in_its_own_sense():
    text = tables.deck("pfet_01v8", "ss", 125, "/kit/sky130.lib.spice")
    assert text.startswith("* gm/ID table: pfet_01v8 ss 125 C\n")
    assert '.lib "/kit/sky130.lib.spice" ss' in text
    assert ".temp 125" in text
    assert "vg 0 g 0" in text and "vb2 b2 0 0.4" in text
    assert "dc vg 0 1.8 0.025 vd 0.05 1.8 0.05" in text
    assert text.count("sky130_fd_pr__pfet_01v8 w=8 ") == len(tables.LENGTHS) * 3
    assert text.count(" nf=4 ") == len(tables.LENGTHS) * 3


def test_run_folder_sets_the_kit_behaviour(tmp_path):
    spice.run("* empty\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n", tmp_path)
    init = (tmp_path / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in init and "set num_threads=1" in init


def test_failed_deck_fails(tmp_path):
    deck = f'* bad device\n.lib "{spice.kit_models()}" tt\nx1 d g 0 0 sky130_fd_pr__nofet w=1 l=1\n' \
           "vd d 0 1\nvg g 0 1\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path)


def test_unknown_kit_fails_the_build(tmp_path):
    with pytest.raises(TableError, match="no kit nokit"):
        tables.build(tmp_path, pdk="nokit")


# raw files and their conversion

def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                     + np.asarray(rows, dtype="<f8").tobytes())


def test_raw_file_is_read(tmp_path):
    names = ["v(g)", "i(@m.x1.mn[id])", "v(@m.x1.mn[vth])"]
    write_raw(tmp_path / "a.raw", names, [[0.0, 1e-6, 0.4], [0.5, 2e-6, 0.41]])
    vectors = spice.read_raw(tmp_path / "a.raw")
    assert vectors["v(g)"].tolist() == [0.0, 0.5]
    assert vectors["@m.x1.mn[id]"].tolist() == [1e-6, 2e-6]
    assert vectors["@m.x1.mn[vth]"].tolist() == [0.4, 0.41]


def test_truncated_raw_file_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["v(g)", "v(d)"], [[0.0, 1.0], [0.5, 1.5]])
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-8])
    with pytest.raises(spice.SpiceError, match="bytes of data"):
        spice.read_raw(tmp_path / "a.raw")


def test_garbled_raw_header_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises(spice.SpiceError, match="unreadable header"):
        spice.read_raw(tmp_path / "a.raw")
    (tmp_path / "b.raw").write_bytes(b"no header at all")
    with pytest.raises(spice.SpiceError, match="no binary section"):
        spice.read_raw(tmp_path / "b.raw")
    with pytest.raises(spice.SpiceError, match="no raw file"):
        spice.read_raw(tmp_path / "absent.raw")


def test_sweep_with_missing_points_fails():
    with pytest.raises(TableError, match="the sweep has 10 points"):
        tables.convert("nfet_01v8", {"v(g)": np.zeros(10), "v(d)": np.zeros(10)})


def test_sweep_without_a_device_vector_fails():
    vgs, vds = np.meshgrid(tables.vgs_grid(), tables.vds_grid())
    with pytest.raises(TableError, match=r"\[id\] is missing"):
        tables.convert("nfet_01v8", {"v(g)": vgs.ravel(), "v(d)": vds.ravel()})


def test_sweep_on_another_grid_fails():
    vgs, vds = np.meshgrid(tables.vgs_grid(), tables.vds_grid())
    with pytest.raises(TableError, match="not the table's grid"):
        tables.convert("nfet_01v8", {"v(g)": vds.ravel(), "v(d)": vgs.ravel()})


# command line

def test_command_line_refuses_an_unknown_kit(tmp_path, capsys):
    assert cli.main(["tables", "--pdk", "nokit", "--out", str(tmp_path)]) == 1
    assert "no kit nokit" in capsys.readouterr().err


def test_command_line_lookup(capsys):
    assert cli.main(["lookup", "pfet_01v8", "--process", "ss", "--temp", "125", "--l", "1",
                     "--vds", "0.175", "--gm-id", "10"]) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert printed["gm_id"] == 10 and printed["l"] == 1 and printed["id_w"] > 0
