import json
import re
from pathlib import Path

import pytest

from suction_gain import amplifier, netlist, sizing

SPEC = "specs/pfb_ota.toml"
SIZING = "build/sizing"
FINGER_UM = 2.0
PINS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN", "VCM", "IBIAS",
        "TRIM[6]", "TRIM[5]", "TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]")
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__res_high_po_0p35"}
RESISTOR = "sky130_fd_pr__res_high_po_0p35"

# mirror outputs: instance prefix, plan entry of the output, plan entry of its reference
MIRRORS = [("mr", "n_ref", "n_ref"), ("pr_sink", "n_ref", "n_ref"),
           ("gc_sink", "vbc_sink", "n_ref"), ("pu_sink", "n_ref", "n_ref"),
           ("m5a", "m5_fixed", "n_ref"), ("m5b", "m5_fixed", "n_ref"),
           ("mp", "p_ref", "p_ref"), ("pu", "p_ref", "p_ref"), ("gn_src", "vbn_source", "p_ref"),
           ("g0_src", "p_ref", "p_ref"), ("gt_src", "tail_source", "p_ref"),
           ("m2a", "m2", "p_ref"), ("m2b", "m2", "p_ref"), ("mf", "fold_source", "p_ref"),
           ("gd_src", "dac_source", "p_ref"),
           ("m0_rep", "m0_replica", "m0_replica"), ("m0", "m0", "m0_replica"),
           ("m5ca", "share_units", "diode_units"), ("m5cb", "share_units", "diode_units"),
           ("md", "diode_units", "diode_units"), ("ml_sink", "servo_sink", "n_ref")]
REFERENCES = {"n_ref": "Xmr_0", "p_ref": "Xmp_0", "m0_replica": "Xm0_rep_0",
              "diode_units": "Xmd_0"}
MIRROR_CASES = [pytest.param(cell, *mirror, id=f"{cell}-{mirror[0]}")
                for cell in ("pfb_ota", "fc_ota") for mirror in MIRRORS
                if not (cell == "fc_ota" and mirror[0] == "gd_src")]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    amplifier.build(sizing.load_spec(SPEC), SIZING, folder)
    return folder


@pytest.fixture(scope="module")
def written(folder):
    cells = {}
    for cell in ("pfb_ota", "fc_ota"):
        plan = json.loads((folder / f"{cell}.json").read_text())["plan"]
        cells[cell] = ((folder / f"{cell}.spice").read_text(), plan)
    return cells


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = dict(item.split("=") for item in fields if "=" in item)
            found[fields[0]] = {"model": next(f for f in fields if f.startswith("sky130")),
                                **{key: float(value) for key, value in values.items()}}
    return found


def transistors(text):
    return {name: device for name, device in instances(text).items()
            if device["model"] != RESISTOR}


def subckts(text):
    """Every subcircuit of a netlist: pins, device lines and instance lines, by name."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            current = found[fields[1]] = {"pins": fields[2:], "devices": {}, "instances": []}
        elif line.startswith(".ends"):
            current = None
        elif current is not None and line.startswith("X"):
            current["devices"][fields[0]] = line
        elif current is not None and line.startswith("x"):
            current["instances"].append(fields)
    return found


def terminals(line):
    fields = line.split()
    model = next(index for index, field in enumerate(fields) if field.startswith("sky130"))
    return fields[1:model]


def sized_lengths():
    lengths = {value["l"] for value in vars(amplifier).values()
               if isinstance(value, dict) and {"device", "l"} <= set(value)}
    for cell in ("pfb_ota", "fc_ota"):
        devices = amplifier.load(f"{SIZING}/{cell}.json")["design"]["devices"]
        lengths |= {device["l"] for device in devices.values()}
    return lengths


# device lines

@pytest.mark.parametrize("cell", ["pfb_ota", "fc_ota"])
def test_every_finger_is_two_um_at_a_sized_length(written, cell):
    lengths = sized_lengths()
    devices = transistors(written[cell][0])
    assert devices
    for name, device in devices.items():
        assert device["nf"] >= 1 and device["nf"] == int(device["nf"]), name
        assert device["w"] / device["nf"] == pytest.approx(FINGER_UM), name
        assert any(device["l"] == pytest.approx(length) for length in lengths), name


@pytest.mark.parametrize("cell", ["pfb_ota", "fc_ota"])
def test_only_kit_devices(written, cell):
    text = written[cell][0]
    devices = instances(text)
    assert {device["model"] for device in devices.values()} <= KIT
    assert set(re.findall(r"sky130\w*", text)) <= KIT
    for name, device in devices.items():
        if device["model"] == RESISTOR:
            assert set(device) == {"model", "l"}, name


@pytest.mark.parametrize("cell", ["pfb_ota", "fc_ota"])
def test_no_multiplier(written, cell):
    text = written[cell][0]
    assert not re.search(r"(^|\s)m\s*=", text, re.IGNORECASE | re.MULTILINE)


def test_pin_order(written):
    for cell, pins in (("pfb_ota", PINS), ("fc_ota", PINS[:10])):
        assert subckts(written[cell][0])[cell]["pins"] == list(pins)


@pytest.mark.parametrize("cell, prefix, output, reference", MIRROR_CASES)
def test_mirror_outputs_are_copies_of_their_reference(written, cell, prefix, output, reference):
    text, plan = written[cell]
    devices = transistors(text)
    names = [name for name in devices if re.fullmatch(rf"X{prefix}_\d+", name)]
    fingers = [int(devices[name]["nf"]) for name in names]
    size = plan[reference]
    assert sum(fingers) == plan[output]
    remainders = [count for count in fingers if count != size]
    assert len(remainders) <= 1 and all(count < size for count in remainders)
    drawn = devices[REFERENCES[reference]]
    assert drawn["nf"] == size
    for name in names:
        assert (devices[name]["model"], devices[name]["l"]) == (drawn["model"], drawn["l"]), name


@pytest.mark.parametrize("cell", ["pfb_ota", "fc_ota"])
def test_servo_folds_are_copies_of_their_reference(written, cell):
    text, plan = written[cell]
    devices = transistors(text)
    size = plan["servo_reference"]
    assert devices["Xml"]["nf"] == size
    for fold in ("mso", "msv"):
        fingers = [int(devices[name]["nf"]) for name in devices
                   if re.fullmatch(rf"X{fold}(_\d+)?", name)]
        remainders = [count for count in fingers if count != size]
        assert len(remainders) <= 1 and all(count < size for count in remainders), fold


# blocks

BLOCK_DEVICES = {
    "core": r"m0_\d+|m1[ab]|m2[ab]_\d+|m3[ab]|m4[ab]|m5c?[ab]_\d+|m6[ab]|q[ab](\d+|_base)",
    "cmfb": r"m[st][ab][12]|rs[ab]|mf_(\d+|casc)|md_(\d+|casc)|m[vu][ab][12]|rv[ab]|ml_sink_\d+"
            r"|ml|ms[ov]_(\d+|casc)|mn[ds]|mcs",
    "bias": r"mr_(\d+|casc)|pr_(sink_\d+|casc)|mp_(\d+|casc)|gc_sink_\d+|dc|rc|pu_(sink_)?\d+"
            r"|gn_src_\d+|dn|rn|g[0t]_(src_\d+|casc)|m1_rep|m0_rep_\d+|ms_rep|mt_rep",
    "trim": r"gd_(src_\d+|casc)|mdr_casc|md_ref|mdac_(casc|base)|sw_base|sw\d+|mdac\d+"
            r"|mq_casc_n|mq_sink|mq_casc|mq|[sp]q\d+",
}
BLOCK_CASES = [("pfb_ota", "pfb", ("bias", "core", "cmfb", "trim")),
               ("fc_ota", "fc", ("bias", "core", "cmfb"))]


def flatten(text, cell):
    """Device lines of a top seen from its pins, inner nets of a block named instance/net."""
    found = subckts(text)
    lines = {}
    for fields in found[cell]["instances"]:
        instance, nets, block = fields[0], fields[1:-1], fields[-1]
        pins = dict(zip(found[block]["pins"], nets))
        for name, line in found[block]["devices"].items():
            seen = [pins.get(net, f"{instance}/{net}") for net in terminals(line)]
            assert name not in lines, name
            lines[name] = seen
    return lines


@pytest.mark.parametrize("cell, prefix, kinds", BLOCK_CASES)
def test_top_is_its_blocks_in_the_order_of_the_flat_netlist(written, cell, prefix, kinds):
    # the kit's mismatch models draw their samples in the order the devices are expanded
    top = subckts(written[cell][0])[cell]
    assert not top["devices"]
    assert [fields[0] for fields in top["instances"]] == [f"x{kind}" for kind in kinds]
    assert [fields[-1] for fields in top["instances"]] == [f"{prefix}_{kind}" for kind in kinds]


@pytest.mark.parametrize("cell, prefix, kinds", BLOCK_CASES)
def test_every_device_is_in_exactly_one_block_with_its_flat_line(written, cell, prefix, kinds):
    found = subckts(written[cell][0])
    blocks = {kind: found[f"{prefix}_{kind}"] for kind in kinds}
    owners = {}
    for kind, block in blocks.items():
        for name in block["devices"]:
            owners.setdefault(name, []).append(kind)
            assert re.fullmatch(BLOCK_DEVICES[kind], name[1:]), (kind, name)
    assert all(len(kinds_of) == 1 for kinds_of in owners.values())

    # each block pin joins the top net of its own name, and no inner net name is used twice,
    # so the flattened top joins exactly the nets that the lines of the blocks name alike
    for fields in found[cell]["instances"]:
        assert fields[1:-1] == found[fields[-1]]["pins"]
    flat = flatten(written[cell][0], cell)
    assert set(flat) == set(owners)
    bare = {}
    for nets in flat.values():
        for net in nets:
            bare.setdefault(net.split("/")[-1], set()).add(net)
    assert all(len(names) == 1 for names in bare.values()), \
        {name: names for name, names in bare.items() if len(names) > 1}
    for kind, block in blocks.items():
        for name, line in block["devices"].items():
            seen = [net.split("/")[-1] for net in flat[name]]
            assert seen == terminals(line), name


@pytest.mark.parametrize("cell, prefix, kinds", BLOCK_CASES)
def test_each_block_file_holds_one_subckt_as_in_the_top(folder, written, cell, prefix, kinds):
    for kind in kinds:
        block = f"{prefix}_{kind}"
        text = (folder / f"{block}.spice").read_text()
        assert list(subckts(text)) == [block]
        assert len(re.findall(r"^\.subckt ", text, re.M)) == 1
        assert len(re.findall(r"^\.ends", text, re.M)) == 1
        body = text.split("\n", 1)[1]
        assert body.startswith(f".subckt {block} ") and body in written[cell][0]


def test_core_pins(written):
    design = amplifier.load(f"{SIZING}/pfb_ota.json")["design"]
    gates = [f"gq{bit}" for bit in range(design["copy_from_bit"], design["trim"]["bits"])]
    base = ["vbq"] if design["copy_base_units"] else []
    assert subckts(written["pfb_ota"][0])["pfb_core"]["pins"] == [
        "VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "vbp", "vbc", "vbn", "vb0", "servo", "cmfb",
        "t", *gates, *base]
    assert subckts(written["fc_ota"][0])["fc_core"]["pins"] == [
        "VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "vbp", "vbc", "vbn", "vb0", "servo", "cmfb"]


@pytest.fixture
def planned():
    spec = sizing.load_spec(SPEC)
    data = amplifier.load(f"{SIZING}/pfb_ota.json")
    data["design"]["devices"]["cmfb"] = amplifier.share_unit(data["design"])
    cmfb = {key: spec[key] for key in ("ibias_ua", "trim_bias_ua", "mirror_ratio", "fixed_share",
                                       "diode_min_ua", "cascode_diode_density")}
    return data, amplifier.plan(data, cmfb)


def test_block_pin_that_no_device_uses_is_refused(planned, monkeypatch):
    monkeypatch.setattr(amplifier, "BIAS_PINS", amplifier.BIAS_PINS + ("vbq",))
    with pytest.raises(amplifier.AmplifierError, match="pfb_bias: no device uses the pin vbq"):
        amplifier.bias_block(*planned)


def test_inner_net_used_by_two_blocks_is_refused(planned, monkeypatch):
    monkeypatch.setattr(amplifier, "CMFB_PINS",
                        tuple(pin for pin in amplifier.CMFB_PINS if pin != "vbt"))
    with pytest.raises(amplifier.AmplifierError, match="vbt must be a pin of every block"):
        amplifier.top(planned[0], amplifier.blocks(*planned))


# resistor length

@pytest.mark.parametrize("ohms, length", [
    (22000.0, 21.14),
    (1462.0, 0.5),          # just inside the shortest drawn length
    (1471.0, 0.51),
    (1e6, 1004.06),
])
def test_resistor_length(ohms, length):
    assert netlist.resistor_length(ohms) == pytest.approx(length)


@pytest.mark.parametrize("ohms", [1460.0, 1e-3, 0, 0.0, -1.0, -22000.0, float("nan"),
                                  float("inf")])
def test_resistor_length_refuses_what_cannot_be_drawn(ohms):
    with pytest.raises(netlist.NetlistError, match="cannot be drawn"):
        netlist.resistor_length(ohms)


# loading and planning

def test_load_missing_file(tmp_path):
    with pytest.raises(amplifier.AmplifierError, match="no sizing at"):
        amplifier.load(tmp_path / "pfb_ota.json")


@pytest.mark.parametrize("text", [
    '{"design": {"devices": ',
    "not json at all",
    "[]",
    '{"design": {"cross": false}}',
])
def test_load_garbled_json(tmp_path, text):
    path = tmp_path / "pfb_ota.json"
    path.write_text(text)
    with pytest.raises(amplifier.AmplifierError, match="is not a sizing of the amplifier"):
        amplifier.load(path)


def test_load_truncated_sizing(tmp_path):
    text = Path(SIZING, "pfb_ota.json").read_text()
    path = tmp_path / "pfb_ota.json"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(amplifier.AmplifierError, match="is not a sizing of the amplifier"):
        amplifier.load(path)


@pytest.mark.parametrize("ratio", [
    1000.0,
    30.0,
    -3.0,
    0.1,
])
def test_plan_refuses_ratio_out_of_reach(ratio):
    spec = sizing.load_spec(SPEC)
    cmfb = {key: spec[key] for key in ("ibias_ua", "trim_bias_ua", "fixed_share",
                                       "diode_min_ua")}
    data = amplifier.load(f"{SIZING}/pfb_ota.json")
    with pytest.raises(amplifier.AmplifierError, match="no split of M5"):
        amplifier.plan(data, dict(cmfb, mirror_ratio=ratio))


@pytest.mark.parametrize("density", [1.0, 5.0])
def test_m3_gate_diode_runs_at_the_spec_density(density):
    """The diode's current per finger over M3's, from the plan's whole fingers, lies within a
    finger's rounding of the spec's density."""
    spec = sizing.load_spec(SPEC)
    cmfb = {key: spec[key] for key in ("ibias_ua", "trim_bias_ua", "mirror_ratio", "fixed_share",
                                       "diode_min_ua")}
    data = amplifier.load(f"{SIZING}/pfb_ota.json")
    data["design"]["devices"]["cmfb"] = amplifier.share_unit(data["design"])
    found = amplifier.plan(data, dict(cmfb, cascode_diode_density=density))
    design = data["design"]
    m3 = design["i3"] / design["devices"]["m3"]["nf"]
    diode = found["vbc_sink"] * found["unit_n"] / found["vbc_diode"]
    assert diode / m3 == pytest.approx(density, rel=0.5)
    assert found["vbc_sink"] >= 2 and found["vbc_diode"] >= 1
    assert found["vbc_ohm"] > 0


def test_denser_m3_gate_diode_puts_less_on_the_resistor():
    spec = sizing.load_spec(SPEC)
    cmfb = {key: spec[key] for key in ("ibias_ua", "trim_bias_ua", "mirror_ratio", "fixed_share",
                                       "diode_min_ua")}
    data = amplifier.load(f"{SIZING}/pfb_ota.json")
    data["design"]["devices"]["cmfb"] = amplifier.share_unit(data["design"])
    drops = []
    for density in (1.0, 5.0):
        found = amplifier.plan(data, dict(cmfb, cascode_diode_density=density))
        drops.append(found["vbc_ohm"] * found["vbc_sink"] * found["unit_n"])
    # at density 1 the resistor carries nearly all of VSD of M2; at 5 about a third
    assert drops[0] > 0.8 * data["design"]["vsd2"]
    assert drops[1] < 0.5 * data["design"]["vsd2"]
