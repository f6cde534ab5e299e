import json
import math

import numpy as np
import pytest

from suction_gain import lookup, spice, tables
from suction_gain.lookup import Corner, Tables
from suction_gain.tables import TableError

def synthetic(scale=1.0, hump=False, device="nfet_01v8"):
    """A device whose ID goes as 1/L and whose gm/ID falls as 30 / (1 + 5 VGS)."""
    l, vsb, vds, vgs = np.meshgrid(tables.LENGTHS, tables.vsbs(device), tables.vds_grid(),
                                   tables.vgs_grid(), indexing="ij")
    gm_id = 30 / (1 + 5 * vgs)
    if hump:
        gm_id = gm_id + 2.0 * np.exp(-((vgs - 0.8) / 0.03) ** 2)
    current = scale * 1e-6 * (1 + vgs) ** 2 * (1 + 0.1 * vds) * (1 - 0.2 * vsb) / l
    gm = gm_id * current
    return {"id": current, "gm": gm, "gds": gm / (40 * l), "gmbs": 0.2 * gm,
            "vth": 0.5 + 0.1 * vsb + 0 * vgs, "vdsat": 0.05 + 0.1 * vgs,
            "cgg": 2e-15 * l + 0 * vgs, "cgs": 1.5e-15 * l + 0 * vgs, "cgd": 2e-16 + 0 * vgs,
            "cdd": 1e-15 + 0 * vgs, "cjd": 8e-16 + 0 * vgs}


def write_set(folder, entries, kit="sky130A", digest=None):
    """A table set on the real grid, with a manifest checked against the installed kit."""
    folder.mkdir(parents=True, exist_ok=True)
    records = {}
    for (device, process, temp), arrays in entries.items():
        name = tables.stem(device, process, temp)
        path = tables.write_table(folder / f"{name}.npz", device, process, temp, arrays)
        records[name] = {"file": path.name, "sha256": tables.file_digest(path)}
    manifest = {"kit": kit, "devices": sorted({d for d, _, _ in entries}),
                "processes": sorted({p for _, p, _ in entries}),
                "temps": sorted({t for _, _, t in entries}),
                "models_sha256": digest or tables.models_digest(spice.kit_models()),
                "tables": records}
    (folder / "manifest.json").write_text(json.dumps(manifest))
    return folder


@pytest.fixture(scope="module")
def synthetic_set(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic")
    return write_set(folder, {("nfet_01v8", "tt", 27): synthetic(),
                              ("nfet_01v8", "ss", 125): synthetic(scale=0.5),
                              ("nfet_01v8", "ff", -40): synthetic(scale=2.0),
                              ("pfet_01v8", "tt", 27): synthetic(hump=True, device="pfet_01v8")})


@pytest.fixture(scope="module")
def device(synthetic_set):
    return Tables(synthetic_set).device("nfet_01v8", "tt", 27)


# grid nodes and interpolation

def test_grid_node_returns_stored_values(device):
    point = device.at_vgs(0.8, l=0.5, vds=0.6, vsb=0.2)
    current = 1e-6 * 1.8 ** 2 * 1.06 * 0.96 / 0.5
    assert point.id_w == pytest.approx(current / (tables.FINGERS * tables.FINGER_WIDTH), rel=1e-9)
    assert point.gm_id == pytest.approx(30 / 5, rel=1e-9)
    assert point.gm_gds == pytest.approx(40 * 0.5, rel=1e-9)


def test_length_is_interpolated_as_a_power(device):
    inside = device.at_vgs(0.8, l=0.7, vds=0.6, vsb=0.0)
    assert inside.id_w * 0.7 == pytest.approx(device.at_vgs(0.8, l=0.5, vds=0.6).id_w * 0.5,
                                              rel=1e-9)


def test_gm_id_is_inverted_to_vgs(device):
    point = device.at_gm_id(10.0, l=1.0, vds=0.9, vsb=0.0)
    assert point.vgs == pytest.approx(0.4, abs=0.002)
    assert point.gm_id == 10.0


def test_vgs_and_gm_id_lookups_agree(device):
    forward = device.at_gm_id(12.5, l=0.35, vds=0.625, vsb=0.1)
    back = device.at_vgs(forward.vgs, l=0.35, vds=0.625, vsb=0.1)
    assert back.gm_id == pytest.approx(12.5, rel=0.01)
    assert back.id_w == pytest.approx(forward.id_w, rel=0.01)


# edges of the grid

@pytest.mark.parametrize("axis, inside, outside", [
    ("l", 0.15, 0.149), ("l", 4.0, 4.01),
    ("vds", 0.05, 0.049), ("vds", 1.8, 1.801),
    ("vsb", 0.0, -0.001), ("vsb", 1.2, 1.201),
])
def test_query_just_outside_the_grid_fails(device, axis, inside, outside):
    bias = {"l": 1.0, "vds": 0.6, "vsb": 0.2}
    device.at_gm_id(10.0, **{**bias, axis: inside})
    with pytest.raises(TableError, match="outside the table's grid"):
        device.at_gm_id(10.0, **{**bias, axis: outside})


def test_vgs_just_outside_the_grid_fails(device):
    device.at_vgs(1.8, l=1.0, vds=0.6)
    with pytest.raises(TableError, match="VGS = 1.801"):
        device.at_vgs(1.801, l=1.0, vds=0.6)
    with pytest.raises(TableError, match="VGS = -0.001"):
        device.at_vgs(-0.001, l=1.0, vds=0.6)


def test_gm_id_beyond_the_curve_fails(device):
    device.at_gm_id(29.9, l=1.0, vds=0.6)
    with pytest.raises(TableError, match="gm/ID = 30.1 is outside"):
        device.at_gm_id(30.1, l=1.0, vds=0.6)
    device.at_gm_id(3.1, l=1.0, vds=0.6)
    with pytest.raises(TableError, match="gm/ID = 2.9 is outside"):
        device.at_gm_id(2.9, l=1.0, vds=0.6)


def test_nan_query_fails(device):
    with pytest.raises(TableError, match="outside"):
        device.at_gm_id(10.0, l=math.nan, vds=0.6)


def test_gm_id_reached_twice_fails(synthetic_set):
    humped = Tables(synthetic_set).device("pfet_01v8", "tt", 27)
    with pytest.raises(TableError, match="more than once"):
        humped.at_gm_id(7.0, l=1.0, vds=0.6)
    assert humped.at_gm_id(20.0, l=1.0, vds=0.6).vgs == pytest.approx(0.1, abs=0.002)


# worst corner, values unequal in both orders

SLOW = Corner("slow", "ss", 125, 1.62)
FAST = Corner("fast", "ff", -40, 1.98)


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)], ids=["slow_first", "fast_first"])
def test_worst_corner_in_both_orders(synthetic_set, order):
    found = Tables(synthetic_set)
    assert found.worst("nfet_01v8", order, "id_w", True, l=0.5, vds=0.6, vgs=0.8)[0] == "fast"
    assert found.worst("nfet_01v8", order, "id_w", False, l=0.5, vds=0.6, vgs=0.8)[0] == "slow"


@pytest.mark.parametrize("values, largest, expected", [
    ({"a": 1.0, "b": 2.0}, True, "b"), ({"a": 2.0, "b": 1.0}, True, "a"),
    ({"a": 1.0, "b": 2.0}, False, "a"), ({"a": 2.0, "b": 1.0}, False, "b"),
])
def test_pick_in_both_orders(device, values, largest, expected):
    base = device.at_vgs(0.8, l=0.5, vds=0.6)
    points = {name: lookup.OperatingPoint(**{**vars(base), "vdsat": value})
              for name, value in values.items()}
    assert lookup.pick(points, "vdsat", largest)[0] == expected


def test_pick_refuses_nan_and_empty(device):
    base = device.at_vgs(0.8, l=0.5, vds=0.6)
    with pytest.raises(TableError, match="no finite vdsat"):
        lookup.pick({"a": lookup.OperatingPoint(**{**vars(base), "vdsat": math.nan})}, "vdsat", True)
    with pytest.raises(TableError, match="no corners"):
        lookup.pick({}, "vdsat", True)


# missing and garbled inputs

def test_missing_manifest_fails(tmp_path):
    with pytest.raises(TableError, match="no table manifest"):
        Tables(tmp_path)


def test_garbled_manifest_fails(tmp_path):
    (tmp_path / "manifest.json").write_text("{\"kit\": \"sky130A\", ")
    with pytest.raises(TableError, match="not a table manifest"):
        Tables(tmp_path)


def test_missing_table_file_fails(tmp_path):
    folder = write_set(tmp_path, {("nfet_01v8", "tt", 27): synthetic()})
    (folder / "nfet_01v8_tt_27.npz").unlink()
    with pytest.raises(TableError, match="is missing"):
        Tables(folder).device("nfet_01v8", "tt", 27)


def test_table_not_in_the_set_fails(synthetic_set):
    with pytest.raises(TableError, match="no table for nfet_01v8 at sf"):
        Tables(synthetic_set).device("nfet_01v8", "sf", 27)


def test_garbled_table_fails(tmp_path):
    folder = write_set(tmp_path, {("nfet_01v8", "tt", 27): synthetic()})
    path = folder / "nfet_01v8_tt_27.npz"
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0xFF
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match="does not match its manifest"):
        Tables(folder).device("nfet_01v8", "tt", 27)


def test_unreadable_table_fails_even_with_its_digest(tmp_path):
    folder = write_set(tmp_path, {("nfet_01v8", "tt", 27): synthetic()})
    path = folder / "nfet_01v8_tt_27.npz"
    path.write_bytes(path.read_bytes()[:1000])
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["tables"]["nfet_01v8_tt_27"]["sha256"] = tables.file_digest(path)
    (folder / "manifest.json").write_text(json.dumps(manifest))
    with pytest.raises(TableError, match="cannot be read as a table"):
        Tables(folder).device("nfet_01v8", "tt", 27)


def test_table_without_a_quantity_fails(tmp_path):
    folder = tmp_path / "set"
    folder.mkdir()
    arrays = synthetic()
    path = folder / "nfet_01v8_tt_27.npz"
    np.savez(path, l=np.array(tables.LENGTHS), vsb=np.array(tables.NMOS_VSBS),
             vds=tables.vds_grid(),
             vgs=tables.vgs_grid(), width=np.float64(8.0),
             **{key: value for key, value in arrays.items() if key != "gds"})
    manifest = {"kit": "sky130A", "models_sha256": tables.models_digest(spice.kit_models()),
                "tables": {"nfet_01v8_tt_27": {"file": path.name,
                                               "sha256": tables.file_digest(path)}}}
    (folder / "manifest.json").write_text(json.dumps(manifest))
    with pytest.raises(TableError, match="lacks gds"):
        Tables(folder).device("nfet_01v8", "tt", 27)


def test_negative_current_in_a_table_fails(tmp_path):
    arrays = synthetic()
    arrays["id"][0, 0, 0, 0] = -1e-12
    folder = write_set(tmp_path, {("nfet_01v8", "tt", 27): arrays})
    with pytest.raises(TableError, match="not finite and positive"):
        Tables(folder).device("nfet_01v8", "tt", 27)


def test_tables_from_other_models_fail(tmp_path):
    folder = write_set(tmp_path, {("nfet_01v8", "tt", 27): synthetic()}, digest="0" * 64)
    with pytest.raises(TableError, match="other models"):
        Tables(folder)


def test_tables_of_another_kit_fail(tmp_path):
    folder = write_set(tmp_path, {("nfet_01v8", "tt", 27): synthetic()})
    with pytest.raises(TableError, match="built for sky130A, not nokit"):
        Tables(folder, pdk="nokit")


def test_unknown_kit_fails(tmp_path):
    folder = write_set(tmp_path, {("nfet_01v8", "tt", 27): synthetic()}, kit="nokit")
    with pytest.raises(TableError, match="no kit nokit"):
        Tables(folder, pdk="nokit")


# corners of the specification

def test_corners_come_from_the_specification():
    found = {corner.name: corner for corner in lookup.corners("signoff/ota.limits.toml")}
    assert len(found) == 7
    assert (found["ss_hot"].process, found["ss_hot"].temp, found["ss_hot"].vdd) == ("ss", 125, 1.62)
    assert (found["ff_cold"].process, found["ff_cold"].temp) == ("ff", -40)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "broken.limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n")
    with pytest.raises(TableError, match="no corners read"):
        lookup.corners(path)
    with pytest.raises(TableError, match="no corners read"):
        lookup.corners(tmp_path / "absent.toml")


# lookups by current density

def test_current_density_returns_the_vgs_that_carries_it(device):
    forward = device.at_vgs(0.73, l=0.7, vds=0.625, vsb=0.3)
    back = device.at_id_w(forward.id_w, l=0.7, vds=0.625, vsb=0.3)
    assert back.vgs == pytest.approx(0.73, abs=1e-4)
    assert back.gm_id == pytest.approx(forward.gm_id, rel=1e-3)


def test_current_density_past_the_table_fails(device):
    top = device.at_vgs(1.8, l=1.0, vds=0.6).id_w
    device.at_id_w(0.999 * top, l=1.0, vds=0.6)
    with pytest.raises(TableError, match="ID/W = .* is outside the table"):
        device.at_id_w(1.01 * top, l=1.0, vds=0.6)
    with pytest.raises(TableError, match="outside the table"):
        device.at_id_w(float("nan"), l=1.0, vds=0.6)


def test_pfet_grid_stops_at_its_own_body_bias(synthetic_set):
    pfet = Tables(synthetic_set).device("pfet_01v8", "tt", 27)
    pfet.at_vgs(0.8, l=1.0, vds=0.6, vsb=0.4)
    with pytest.raises(TableError, match="VSB = 0.401"):
        pfet.at_vgs(0.8, l=1.0, vds=0.6, vsb=0.401)
