"""Wiring capacitance between the signal nets of a drawn leaf, and its mismatch under the leaf's symmetries."""
import argparse
import sys
from itertools import combinations
from pathlib import Path

from jarmix import fingers
from jarmix.spice_values import spice_number

# nets to tabulate, and the swaps that leave the circuit unchanged, for each drawn leaf
CELLS = {
    "quad": (["DP", "DN", "LGP", "LGN", "IFP", "IFN", "VSS"], ["DP=DN,IFP=IFN", "LGP=LGN,IFP=IFN"]),
    "cg_pair": (["SP", "SN", "DP", "DN", "VG", "VBN", "VSS"], ["SP=SN,DP=DN"]),
    "im2_injector": (["SP", "SN", "DP", "DN", "GAP", "GAN", "VBA", "VBB", "VBP", "VDD", "VSS"],
                     ["SP=SN,DP=DN,GAP=GAN"]),
}


class CouplingError(ValueError):
    pass


def logical_lines(text):
    """The netlist's lines with continuations joined, less blank and comment lines."""
    try:
        lines = fingers.logical_lines(text)
    except fingers.MergeError as error:
        raise CouplingError(str(error)) from None
    return [line.strip() for line in lines if line.strip() and not line.strip().startswith("*")]


def read(text, cell=None):
    """Name, ports and summed capacitance of each pair of nets in one subcircuit."""
    name, ports, couplings, inside = None, [], {}, False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise CouplingError(f"subcircuit without a name: '{line}'")
            if inside:
                raise CouplingError(f"subcircuit inside {name}: '{line}'")
            inside = cell is None or fields[1] == cell
            if inside:
                if name is not None:
                    raise CouplingError(f"a second subcircuit {fields[1]} in the netlist")
                name, ports = fields[1], [port.upper() for port in fields[2:]]
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4 or "=" in fields[3]:
                raise CouplingError(f"capacitor without two nets and a value: '{line}'")
            try:
                value = spice_number(fields[3])
            except ValueError:
                raise CouplingError(f"cannot read the value of '{line}'") from None
            if value < 0:
                raise CouplingError(f"negative capacitance: '{line}'")
            first, second = fields[1].upper(), fields[2].upper()
            if first != second:
                pair = frozenset((first, second))
                couplings[pair] = couplings.get(pair, 0.0) + value
    if name is None:
        raise CouplingError(f"no subcircuit {cell}" if cell else "no subcircuit in the netlist")
    return name, ports, couplings


def swaps(text):
    mapping = {}
    for item in text.split(","):
        first, _, second = item.partition("=")
        first, second = first.strip().upper(), second.strip().upper()
        if not first or not second or first == second or first in mapping or second in mapping:
            raise CouplingError(f"cannot read the swap '{text}'")
        mapping[first], mapping[second] = second, first
    return mapping


def check_nets(nets, ports, couplings, symmetries):
    known = set(ports).union(*couplings) if couplings else set(ports)
    missing = [net for net in nets if net not in known]
    if missing:
        raise CouplingError(f"net {', '.join(missing)} is neither a port nor on a wiring capacitor")
    for mapping in symmetries:
        outside = sorted(set(mapping) - set(nets))
        if outside:
            raise CouplingError(f"swap of {', '.join(outside)}, which is not a tabulated net")


def value(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0)


def total(couplings, net):
    return sum(capacitance for pair, capacitance in couplings.items() if net in pair)


def mismatches(couplings, nets, mapping):
    """(pair, image pair, value, image value) for each pair of nets that the swap moves, each once."""
    rows, seen = [], set()
    for first, second in combinations(nets, 2):
        pair = frozenset((first, second))
        image = frozenset((mapping.get(first, first), mapping.get(second, second)))
        if image == pair or pair in seen:
            continue
        seen.update((pair, image))
        image_first, image_second = mapping.get(first, first), mapping.get(second, second)
        rows.append(((first, second), (image_first, image_second), value(couplings, first, second),
                     value(couplings, image_first, image_second)))
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row[2] - row[3]), default=None)


def percent(first, second):
    mean = (first + second) / 2
    return 100 * abs(first - second) / mean if mean > 0 else 0.0


def report(path, name, couplings, nets, symmetries):
    femto = 1e15
    lines = [f"{name} wiring capacitance (fF) from {path}", ""]
    lines.append("| Net | " + " | ".join(nets) + " | Total |")
    lines.append("|---" * (len(nets) + 2) + "|")
    for net in nets:
        cells = ["" if other == net else f"{value(couplings, net, other) * femto:.3f}" for other in nets]
        lines.append(f"| {net} | " + " | ".join(cells) + f" | {total(couplings, net) * femto:.2f} |")
    for text, mapping in symmetries:
        rows = mismatches(couplings, nets, mapping)
        lines += ["", f"Symmetry {text}", "", "| Pair | fF | Image | fF | Mismatch (fF) | Mismatch (%) |",
                  "|---|---|---|---|---|---|"]
        for pair, image, first, second in rows:
            lines.append(f"| {'-'.join(pair)} | {first * femto:.3f} | {'-'.join(image)} | {second * femto:.3f} | "
                         f"{(second - first) * femto:+.3f} | {percent(first, second):.1f} |")
        largest = worst(rows)
        if largest:
            lines += ["", f"largest mismatch: {'-'.join(largest[0])} against {'-'.join(largest[1])}, "
                          f"{abs(largest[2] - largest[3]) * femto:.3f} fF"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jarmix.couplings", description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", help="subcircuit to read (default: the only one)")
    parser.add_argument("--nets", help="comma-separated nets (default: the leaf's signal nets)")
    parser.add_argument("--swap", action="append", help="a symmetry as A=B,C=D (repeatable)")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise CouplingError(f"no netlist at {args.netlist}")
        name, ports, couplings = read(args.netlist.read_text(), args.cell)
        default_nets, default_swaps = CELLS.get(name, (None, []))
        nets = [net.strip().upper() for net in args.nets.split(",")] if args.nets else default_nets
        if not nets:
            raise CouplingError(f"no nets are known for {name}; give --nets")
        texts = args.swap if args.swap else default_swaps
        symmetries = [(text, swaps(text)) for text in texts]
        check_nets(nets, ports, couplings, [mapping for _, mapping in symmetries])
    except CouplingError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1
    print(report(args.netlist, name, couplings, nets, symmetries))
    return 0


if __name__ == "__main__":
    sys.exit(main())
