from pathlib import Path

import pytest

from suction_gain import cli, extraction

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "merge_pair.spice"
MAGIC = CASES / "merge_pair_magic.spice"


def merge(capsys, tmp_path, extracted=MAGIC, schematic=SCHEMATIC):
    out = tmp_path / "pair.spice"
    code = cli.main(["merge-extraction", "pair", "--extracted", str(extracted),
                     "--schematic", str(schematic), "--out", str(out)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err, out


def devices(path):
    return {device.name: device for device in extraction.read(path, "pair", "merged").devices}


# merging the pair

def test_areas_land_on_the_schematics_sides(capsys, tmp_path):
    code, _, _, out = merge(capsys, tmp_path)
    assert code == 0
    found = devices(out)

    # X0 the schematic's way round, X1 the other way
    first = found["Xm1"].parameters
    assert first["ad"] == pytest.approx(0.3 + 0.5)
    assert first["as"] == pytest.approx(0.11 + 0.17)
    assert first["pd"] == pytest.approx(2.6 + 4.1)
    assert first["ps"] == pytest.approx(1.3 + 1.9)

    # X2 and X4 the other way, X3 the schematic's way
    second = found["Xm2"].parameters
    assert second["ad"] == pytest.approx(0.41 + 0.37 + 0.47)
    assert second["as"] == pytest.approx(0.23 + 0.29 + 0.13)
    assert second["pd"] == pytest.approx(3.3 + 3.7 + 3.9)
    assert second["ps"] == pytest.approx(2.1 + 2.9 + 1.5)


def test_schematic_lines_kept_in_order(capsys, tmp_path):
    _, _, _, out = merge(capsys, tmp_path)
    merged = extraction.read(out, "pair", "merged")
    names = [device.name for device in merged.devices]
    assert names[:2] == ["Xm1", "Xm2"]
    first, second = merged.devices[:2]
    assert (first.drain, first.gate, first.source, first.bulk) == ("OUT", "INP", "tail", "VSS")
    assert first.model == "sky130_fd_pr__nfet_01v8"
    assert (first.width, first.length, first.fingers) == (4, 0.5, 2)
    assert (second.width, second.length, second.fingers) == (6, 1, 3)


def test_written_file(capsys, tmp_path):
    _, _, _, out = merge(capsys, tmp_path)
    lines = out.read_text().splitlines()
    assert lines[0] == (f"* pair: written by suction-gain merge-extraction from {MAGIC} "
                        f"and {SCHEMATIC}")
    assert lines[1] == ".subckt pair VDD VSS INP OUT bias"
    assert lines[-1] == ".ends pair"
    magic = MAGIC.read_text().splitlines()
    assert "X10 tail VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.5" in lines
    wiring = [line for line in magic if line.startswith("Cw")]
    assert [line for line in lines if line.startswith("Cw")] == wiring


def test_dummies_merged_by_net_bulk_model_and_length(capsys, tmp_path):
    _, _, _, out = merge(capsys, tmp_path)
    dummies = [device for device in extraction.read(out, "pair", "merged").devices
               if device.name.startswith("Xdummy")]
    found = {(device.drain, device.bulk, device.model[-9:], device.length):
             (device.width, device.fingers, device.parameters["ad"], device.parameters["as"])
             for device in dummies}
    assert len(dummies) == 4
    assert found[("VDD", "VDD", "pfet_01v8", 1)] == pytest.approx((4, 2, 0.28 + 0.31, 1.9))
    assert found[("VSS", "VSS", "nfet_01v8", 0.5)] == pytest.approx((2, 1, 0.28, 0.7))
    assert found[("VSS", "VSS", "nfet_01v8", 1)] == pytest.approx((2, 1, 0.14, 0))
    assert found[("tail", "VSS", "nfet_01v8", 0.5)] == pytest.approx((2, 1, 0.56, 0.9))
    for device in dummies:
        assert device.drain == device.gate == device.source


def test_table_printed(capsys, tmp_path):
    _, printed, _, out = merge(capsys, tmp_path)
    assert f"merged: {out}" in printed
    assert "wiring capacitance (fF)" in printed
    assert "DIFFERENT" not in printed


# comparison with Magic's netlist

def compared(merged):
    magic = extraction.read(MAGIC, "pair")
    rows, differing = extraction.compare(magic, extraction.read(merged, "pair", "merged"))
    assert extraction.differs(rows, differing) is bool(differing)
    return {row[0]: row[1:] for row in rows}, differing


def test_merged_pair_equals_magics(capsys, tmp_path):
    _, _, _, out = merge(capsys, tmp_path)
    rows, differing = compared(out)
    assert differing == []
    assert rows["devices"][:2] == (10, 6)
    assert rows["wiring capacitance (fF)"] == pytest.approx((2.5, 2.5, "equal"))
    assert rows["width nfet_01v8 l=0.5 (um)"][2] == "equal"
    assert rows["width nfet_01v8 l=1 (um)"][2] == "equal"
    assert rows["width pfet_01v8 l=1 (um)"] == pytest.approx((10, 10, "equal"))
    assert rows["junction area (um2), 4 nets"][2] == "equal on each"
    assert rows["junction perimeter (um), 4 nets"][2] == "equal on each"


def test_lost_or_changed_resistor_differs(capsys, tmp_path):
    _, _, _, out = merge(capsys, tmp_path)
    merged = out.read_text()
    assert compared(out)[0]["other elements"] == (1, 1, "equal")
    resistor = next(line for line in merged.splitlines() if line.startswith("X10 "))
    magic = extraction.read(MAGIC, "pair")
    for changed in ("", resistor.replace("l=3.5", "l=7")):
        out.write_text(merged.replace(resistor, changed))
        rows, differing = extraction.compare(magic, extraction.read(out, "pair", "merged"))
        assert ("other elements", 1, 1 if changed else 0, "DIFFERENT") in rows
        assert extraction.differs(rows, differing)


def test_areas_on_the_wrong_side_differ_on_their_nets():
    rows, differing = compared(CASES / "merge_pair_swapped.spice")
    assert [row[0] for row in differing] == [
        "junction area (um2) on OUT", "junction area (um2) on tail",
        "junction perimeter (um) on OUT", "junction perimeter (um) on tail"]
    assert rows["junction area (um2), 4 nets"][2] == "DIFFERENT"
    assert rows["junction area (um2), 4 nets"][:2] == pytest.approx((8.05, 8.05))


def test_lost_dummy_and_capacitor_differ():
    rows, differing = compared(CASES / "merge_pair_lost.spice")
    assert rows["wiring capacitors"] == (3, 2, "DIFFERENT")
    assert rows["wiring capacitance (fF)"][:2] == pytest.approx((2.5, 2.25))
    assert rows["wiring capacitance (fF)"][2] == "DIFFERENT"
    assert rows["width nfet_01v8 l=1 (um)"] == (2, 0, "DIFFERENT")
    assert [row[0] for row in differing] == ["junction area (um2) on VSS",
                                             "junction perimeter (um) on VSS"]


# finger widths at the tolerance

def test_finger_just_under_tolerance_is_taken(capsys, tmp_path):
    code, printed, _, out = merge(capsys, tmp_path, CASES / "merge_width_under.spice")
    assert code == 0
    assert devices(out)["Xm2"].width == 6
    assert "width pfet_01v8 l=1 (um)                10.0099           10  within 0.5 %" in printed


def test_finger_just_over_tolerance_fails(capsys, tmp_path):
    code, _, error, out = merge(capsys, tmp_path, CASES / "merge_width_over.spice")
    assert code == 2
    assert "Xm2: finger X3 is w=2.0101, +0.505 % off the schematic's 2 per finger" in error
    assert not out.exists()


# fingers that do not add up

def test_missing_finger_fails(capsys, tmp_path):
    code, _, error, out = merge(capsys, tmp_path, CASES / "merge_missing_finger.spice")
    assert code == 2
    assert "Xm2: 2 of 3 fingers found" in error
    assert not out.exists()


def test_leftover_finger_fails(capsys, tmp_path):
    code, _, error, _ = merge(capsys, tmp_path, CASES / "merge_leftover_finger.spice")
    assert code == 2
    assert "X11 (sky130_fd_pr__pfet_01v8 w=2 l=1, OUT bias VDD VDD): no schematic device" in error


def test_dummy_name_taken_by_schematic_fails(capsys, tmp_path):
    code, _, error, _ = merge(capsys, tmp_path, schematic=CASES / "merge_dummy_name.spice")
    assert code == 2
    assert "Xdummy1: the schematic already has a device of this name" in error


# unreadable inputs

@pytest.mark.parametrize("case, says", [
    ("merge_garbled_terminals.spice", "merge_garbled_terminals.spice:7: garbled line, X3 has 3 "
                                      "terminals"),
    ("merge_garbled_value.spice", "merge_garbled_value.spice:7: garbled line, X3 has 'as=0.2.9'"),
    ("merge_unparsed_line.spice", "merge_unparsed_line.spice:14: unparsed line 'M12 "),
    ("merge_other_cell.spice", "merge_other_cell.spice: no subcircuit pair"),
    ("merge_no_ends.spice", "merge_no_ends.spice: no .ends for pair"),
    ("merge_absent.spice", "merge_absent.spice: no such netlist"),
])
def test_unreadable_magic_netlist_fails(capsys, tmp_path, case, says):
    code, _, error, out = merge(capsys, tmp_path, CASES / case)
    assert code == 2
    assert says in error
    assert not out.exists()


def test_missing_schematic_fails(capsys, tmp_path):
    code, _, error, _ = merge(capsys, tmp_path, schematic=CASES / "merge_absent.spice")
    assert code == 2
    assert "merge_absent.spice: no such netlist" in error


def test_numbers_with_scale_suffixes():
    assert extraction.number("2u") == pytest.approx(2e-6)
    assert extraction.number("1.5fF") == pytest.approx(1.5e-15)
    assert extraction.number("3meg") == pytest.approx(3e6)
    assert extraction.number("-4e-3") == pytest.approx(-4e-3)
    for garbled in ("0.2.9", "2x", "", "e5"):
        with pytest.raises(ValueError):
            extraction.number(garbled)
