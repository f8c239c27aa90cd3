from pathlib import Path

import pytest

from jarmix.fingers import MergeError, main, merge, number, read, write

CASES = Path(__file__).parent / "cases" / "fingers"


def cases():
    return (CASES / "schematic.sp").read_text(), (CASES / "extracted.spice").read_text()


def merged(extracted_text=None):
    schematic, extracted = cases()
    return merge(read(schematic, "cell"), read(extracted_text or extracted, "cell"))


def by_name(netlist):
    return {device.name: device for device in netlist.devices}


def test_three_fingers_become_one():
    netlist, _ = merged()
    one = by_name(netlist)["xone"]
    assert one.nets == ["B", "G", "A", "VSS"]
    assert one.value("w") == pytest.approx(6e-6)
    assert one.values["ng"] == "3"


def test_junctions_follow_the_schematic_drain():
    one = by_name(merged()[0])["xone"]
    # two fingers have their drain on B, one its source: 0.5 + 0.5 + 0.5 pF on B, 1 + 0.5 + 1 on A
    assert one.value("ad") == pytest.approx(1.5e-12)
    assert one.value("as") == pytest.approx(2.5e-12)
    assert one.value("pd") == pytest.approx(9e-6)
    assert one.value("ps") == pytest.approx(15e-6)


def test_two_parallel_instances_stay_two():
    devices = by_name(merged()[0])
    assert devices["xtwoa"].values["ng"] == devices["xtwob"].values["ng"] == "2"
    assert devices["xtwoa"].value("w") + devices["xtwob"].value("w") == pytest.approx(8e-6)
    total = sum(devices[name].value("ad") + devices[name].value("as") for name in ("xtwoa", "xtwob"))
    assert total == pytest.approx(4e-12)


def test_schematic_order_and_names():
    netlist, dropped = merged()
    assert [device.name for device in netlist.devices] == ["xone", "xtwoa", "xtwob", "xres", "xcap"]
    assert len(dropped) == 1


def test_resistor_ends_either_way_and_capacitors_kept():
    netlist, _ = merged()
    assert by_name(netlist)["xres"].values == {"l": "5u", "w": "1u", "b": "0"}
    assert netlist.others == ["Cw0 A B 2.5e-15", "Cw1 G VSS 1.25e-15", "Rfloat0 n_9 0 1e15"]


def test_written_netlist_reads_back():
    netlist, dropped = merged()
    again = read(write(netlist, dropped, "case"), "cell")
    assert [device.name for device in again.devices] == [device.name for device in netlist.devices]
    assert again.others == netlist.others


def test_a_missing_finger_fails():
    _, extracted = cases()
    with pytest.raises(MergeError, match="xone"):
        merged(extracted.replace("X6 B G A VSS", "X6 B G B VSS"))


def test_an_extra_device_fails():
    _, extracted = cases()
    with pytest.raises(MergeError, match="belong to no schematic device"):
        merged(extracted.replace("Cw0", "X11 B VSS cap_cmim l=10u w=10u\nCw0"))


def test_a_finger_of_the_wrong_width_fails():
    _, extracted = cases()
    with pytest.raises(MergeError, match="finger of 4 um"):
        merged(extracted.replace("ad=0.5p pd=3u as=1p ps=6u w=2u", "ad=0.5p pd=3u as=1p ps=6u w=4u", 1))


def test_garbled_input_fails():
    _, extracted = cases()
    with pytest.raises(MergeError, match="cannot read"):
        merged(extracted.replace("w=2u", "w=two", 1))
    with pytest.raises(MergeError, match="no .subckt"):
        merged("* nothing here\n")
    with pytest.raises(MergeError, match="no .ends"):
        merged(extracted.replace(".ends cell", ""))


def test_numbers():
    assert number("1.335u") == pytest.approx(1.335e-6)
    assert number("2meg") == pytest.approx(2e6)
    assert number("0.10276n") == pytest.approx(1.0276e-10)


def test_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="fingers: cell"):
        main(["cell", str(CASES / "schematic.sp"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
