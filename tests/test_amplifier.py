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
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    amplifier.build(sizing.load_spec(SPEC), SIZING, folder)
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
        header = next(line for line in written[cell][0].splitlines()
                      if line.startswith(".subckt"))
        assert header.split() == [".subckt", cell, *pins]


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
