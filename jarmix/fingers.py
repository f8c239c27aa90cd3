"""Merge the fingers of a Magic extraction back into the schematic's devices, wiring capacitance kept."""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jarmix.spice_values import spice_number

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT = MOS + ("rppd", "cap_cmim")
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}

# a finger's width may differ from the schematic's share by the grid, as 1.335 um against 32/24 um does
WIDTH_TOLERANCE = 0.01


class MergeError(ValueError):
    pass


def number(text):
    try:
        return spice_number(text)
    except ValueError:
        raise MergeError(f"cannot read the number '{text}'") from None


@dataclass
class Device:
    name: str
    nets: list
    model: str
    values: dict = field(default_factory=dict)
    line: str = ""

    def value(self, key):
        if key not in self.values:
            raise MergeError(f"{self.name} has no {key}: '{self.line}'")
        return number(self.values[key])


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    others: list  # wiring capacitors, resistors and anything that is not a kit device, as written


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"continuation with nothing before it: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(text, cell):
    """The .subckt CELL of a flat netlist: its kit devices, and every other element as it is."""
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, words[2:]
        elif inside and keyword.startswith(".ends"):
            inside = False
        elif inside:
            body.append(line.strip())
    if ports is None:
        raise MergeError(f"no .subckt {cell}")
    if inside:
        raise MergeError(f".subckt {cell} has no .ends")

    devices, others = [], []
    for line in body:
        words = line.split()
        if words[0].lower().startswith("."):
            raise MergeError(f"a control line inside .subckt {cell}: '{line}'")
        models = [index for index, word in enumerate(words) if word.lower() in KIT]
        if words[0][0] in "xX" and models:
            where = models[0]
            model = words[where].lower()
            if where - 1 != TERMINALS[model]:
                raise MergeError(f"{model} needs {TERMINALS[model]} nets: '{line}'")
            values = {}
            for word in words[where + 1:]:
                if "=" not in word:
                    raise MergeError(f"unexpected word '{word}' in '{line}'")
                key, value = word.split("=", 1)
                values[key.lower()] = value
            devices.append(Device(words[0], words[1:where], model, values, line))
        elif words[0][0] in "xX":
            raise MergeError(f"a subcircuit that is no kit device: '{line}'")
        else:
            others.append(line)
    return Netlist(cell, ports, devices, others)


def plain(net):
    return net.lower()


def shorted(device):
    return len({plain(net) for net in device.nets}) == 1


def channel(device):
    """Gate, bulk and the unordered pair of channel nets: what fingers of one device share."""
    drain, gate, source, bulk = map(plain, device.nets)
    return device.model, gate, bulk, frozenset((drain, source)), round(device.value("l") * 1e9)


def terminals(device):
    """The nets of a resistor or capacitor as the extraction may order them: a resistor's two ends either way."""
    nets = tuple(map(plain, device.nets))
    if device.model == "rppd":
        return device.model, frozenset(nets[:2]), nets[2]
    return device.model, nets


def merge_fingers(schematic, fingers, nets):
    """One MOS from the fingers dealt to it, with the schematic's name and ng, and summed junctions."""
    drain, gate, source, bulk = schematic.nets
    share = schematic.value("w") / int(schematic.values.get("ng", "1"))
    for finger in fingers:
        if abs(finger.value("w") / share - 1) > WIDTH_TOLERANCE:
            raise MergeError(f"{schematic.name}: a finger of {finger.value('w') * 1e6:.4g} um against "
                             f"{share * 1e6:.4g} um in the schematic")
    sums = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
    for finger in fingers:
        for (area, perimeter), net in ((("ad", "pd"), finger.nets[0]), (("as", "ps"), finger.nets[2])):
            side = "d" if plain(net) == plain(drain) else "s"
            sums[f"a{side}"] += finger.value(area)
            sums[f"p{side}"] += finger.value(perimeter)
    width = sum(finger.value("w") for finger in fingers)
    values = {"w": f"{width * 1e6:.6g}u", "l": fingers[0].values["l"], "ng": str(len(fingers)),
              "ad": f"{sums['ad'] * 1e12:.6g}p", "pd": f"{sums['pd'] * 1e6:.6g}u",
              "as": f"{sums['as'] * 1e12:.6g}p", "ps": f"{sums['ps'] * 1e6:.6g}u"}
    values.update({key: value for key, value in fingers[0].values.items() if key not in values and key not in "wl"})
    return Device(schematic.name, nets, schematic.model, values)


def merge(schematic, extracted):
    """The extraction with the schematic's devices: fingers merged, kit devices renamed, all in schematic order.

    Fingers are grouped by their nets and dealt to the schematic's instances on those nets, ng each. Which finger of
    a group of parallel instances goes to which instance is not traced from the geometry; the instances share every
    net, so it changes nothing that is simulated. A device whose four terminals sit on one net is a dummy and goes.
    """
    groups, dropped = {}, []
    for device in extracted.devices:
        if device.model in MOS and shorted(device):
            dropped.append(device)
        elif device.model in MOS:
            groups.setdefault(channel(device), []).append(device)
        else:
            groups.setdefault(terminals(device), []).append(device)

    spelling = {}
    for device in extracted.devices:
        for net in device.nets:
            spelling.setdefault(plain(net), net)

    def spelt(nets):
        return [spelling.get(plain(net), net) for net in nets]

    merged = []
    for device in schematic.devices:
        if device.model in MOS:
            key = channel(device)
            count = int(device.values.get("ng", "1"))
            fingers = groups.get(key, [])
            if len(fingers) < count:
                raise MergeError(f"{device.name}: {count} fingers in the schematic, {len(fingers)} left in the extraction "
                                 f"on {' '.join(device.nets)}")
            merged.append(merge_fingers(device, fingers[:count], spelt(device.nets)))
            groups[key] = fingers[count:]
        else:
            key = terminals(device)
            found = groups.get(key, [])
            if not found:
                raise MergeError(f"{device.name}: no {device.model} on {' '.join(device.nets)} in the extraction")
            merged.append(Device(device.name, spelt(device.nets), device.model, found[0].values))
            groups[key] = found[1:]

    left = [device for devices in groups.values() for device in devices]
    if left:
        raise MergeError(f"{len(left)} extracted devices belong to no schematic device, the first '{left[0].line}'")
    return Netlist(extracted.name, extracted.ports, merged, extracted.others), dropped


def write(netlist, dropped, source):
    lines = [f"* {netlist.name}, merged from {source} by jarmix.fingers (generated, not committed)",
             f"* {len(dropped)} dummy fingers with every terminal on one net left out",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        values = " ".join(f"{key}={value}" for key, value in device.values.items())
        lines.append(f"{device.name} {' '.join(device.nets)} {device.model} {values}")
    lines += netlist.others
    lines += [f".ends {netlist.name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        schematic = read(args.schematic.read_text(), args.cell)
        extracted = read(args.extracted.read_text(), args.cell)
        merged, dropped = merge(schematic, extracted)
    except (OSError, MergeError) as error:
        sys.exit(f"fingers: {args.cell}: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(write(merged, dropped, args.extracted))
    print(f"{args.cell}: {len(extracted.devices)} extracted devices, {len(merged.devices)} merged, "
          f"{len(dropped)} dummies left out, {len(merged.others)} other elements kept")


if __name__ == "__main__":
    main()
