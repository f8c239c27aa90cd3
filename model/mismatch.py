import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jarmix import twotone
from jarmix.spice_values import spice_number

# The quad's four switches by gate and channel nets: S1 and S3 conduct on LGP, S2 and S4 on LGN
SWITCHES = {
    "s1": ("lgp", {"dp", "ifp"}),
    "s2": ("lgn", {"dp", "ifn"}),
    "s3": ("lgp", {"dn", "ifn"}),
    "s4": ("lgn", {"dn", "ifp"}),
}
LOADS = {"load_p": "xrlp", "load_n": "xrln"}
# NETLIST

@dataclass
class Device:
    name: str
    line: int  # index in the subcircuit's lines
    width: float
    length: float


def subcircuit(text, name):
    """Lines of one .subckt of a netlist, and their span in the whole text's lines."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{name}\b", line.strip(), re.IGNORECASE)), None)
    if start is None:
        raise ValueError(f"the netlist has no subcircuit {name}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k].strip(), re.IGNORECASE)),
               None)
    if end is None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return lines, start, end


def parameter(tokens, key):
    for token in tokens:
        if token.lower().startswith(key + "="):
            return spice_number(token.split("=", 1)[1])
    raise ValueError(f"no {key}= in {' '.join(tokens)}")


def quad_switches(text):
    """Devices of each switch of the quad, found by their gate and channel nets; dummies are left out."""
    lines, start, end = subcircuit(text, "quad")
    switches = {name: [] for name in SWITCHES}
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if not tokens or not tokens[0].lower().startswith("x") or "sg13_lv_nmos" not in lines[index].lower():
            continue
        drain, gate, source = (net.lower() for net in tokens[1:4])
        for name, (switch_gate, channel) in SWITCHES.items():
            # a gate already moved by a threshold slip is named GATE_SWITCH
            if gate in (switch_gate, f"{switch_gate}_{name}") and {drain, source} == channel:
                switches[name].append(Device(tokens[0].lower(), index, parameter(tokens, "w"),
                                             parameter(tokens, "l")))
    counts = {name: len(devices) for name, devices in switches.items()}
    if min(counts.values()) == 0 or len(set(counts.values())) != 1:
        raise ValueError(f"quad switches found with {counts} devices")
    return switches


def replace_parameter(line, key, factor):
    def scaled(match):
        return f"{match.group(1)}{spice_number(match.group(2)) * factor:.9g}"
    new, count = re.subn(rf"(\b{key}=)(\S+)", scaled, line, flags=re.IGNORECASE)
    if count != 1:
        raise ValueError(f"{key}= appears {count} times in {line!r}")
    return new


def perturbed(text, kind, target, size):
    """The netlist with one deterministic slip: a switch's threshold, width or length, or one load's length.

    A threshold rise of size volts is a source of -size in series with each gate of the switch.
    """
    lines = text.splitlines()
    if target in SWITCHES:
        _, start, end = subcircuit(text, "quad")
        devices = quad_switches(text)[target]
        if kind == "vth":
            gate = SWITCHES[target][0]
            for device in devices:
                tokens = lines[device.line].split()
                tokens[2] = f"{gate}_{target}"
                lines[device.line] = " ".join(tokens)
            lines.insert(end, f"voffset_{target} {gate}_{target} {gate} dc {-size:.9g}")
        elif kind in ("w", "l"):
            for device in devices:
                lines[device.line] = replace_parameter(lines[device.line], kind, 1 + size)
        else:
            raise ValueError(f"no slip {kind!r} for a switch")
    elif target in LOADS and kind == "l":
        _, start, end = subcircuit(text, "if_load")
        index = next((k for k in range(start + 1, end) if lines[k].split()[:1] == [LOADS[target]]), None)
        if index is None:
            raise ValueError(f"if_load has no {LOADS[target]}")
        lines[index] = replace_parameter(lines[index], "l", 1 + size)
    else:
        raise ValueError(f"no slip {kind!r} for {target!r}")
    return "\n".join(lines) + "\n"


# DRAWS OF ONE SAMPLE

def switch_deltas(values, switches):
    """Mean threshold shift (V) and relative beta and length change of each switch, from its devices' draws.

    values maps (device, parameter) to the drawn delvto, factuo, w and l. Each device carries an equal share of
    its switch's current, so the switch sees the mean of its devices; factuo and width both scale beta.
    """
    deltas = {}
    for name, devices in switches.items():
        deltas[f"{name}_vth"] = float(np.mean([values[(d.name, "delvto")] for d in devices]))
        deltas[f"{name}_w"] = float(np.mean([values[(d.name, "factuo")] - 1 + values[(d.name, "w")] / d.width - 1
                                             for d in devices]))
        deltas[f"{name}_l"] = float(np.mean([values[(d.name, "l")] / d.length - 1 for d in devices]))
    return deltas


def load_deltas(r_positive, r_negative):
    """Deviation of the IFP load from the pair's mean, the IFN load's being its negative; what the two share makes
    no IM2."""
    return {"load": r_positive / ((r_positive + r_negative) / 2) - 1}


# KIT STATISTICS

@dataclass
class KitSigmas:
    delvto: float  # V um
    factuo: float  # um
    dw: float  # m, a device
    dl: float  # m, a device
    rsh: float  # % um
    rw: float  # um^1.5
    rl: float  # um^1.5


def kit_sigmas(models):
    """Local-variation parameters of sg13_lv_nmos and rppd from the kit's mismatch libraries."""
    models = Path(models)

    def read(path, pattern):
        match = re.search(pattern, (models / path).read_text(), re.IGNORECASE)
        if not match:
            raise ValueError(f"{models / path}: no match for {pattern}")
        return float(match.group(1))

    mos = "sg13g2_moslv_mismatch.lib"
    rppd = (models / "resistors_mod_mismatch.lib").read_text()
    block = re.search(r"\.subckt\s+rppd\b(.*?)\.ends", rppd, re.IGNORECASE | re.DOTALL)
    if not block:
        raise ValueError("the kit's resistor mismatch library has no rppd")

    def rppd_value(key):
        match = re.search(rf"\+\s*{key}\s*=\s*([-+0-9.e]+)", block.group(1), re.IGNORECASE)
        if not match:
            raise ValueError(f"rppd has no {key}")
        return float(match.group(1))

    return KitSigmas(
        delvto=read(mos, r"sg13g2_lv_nmos_delvto_mm\s*=\s*([-+0-9.e]+)"),
        factuo=read(mos, r"sg13g2_lv_nmos_factuo_mm\s*=\s*([-+0-9.e]+)"),
        dw=read(mos, r"sg13g2_lv_nmos_dw_mm\s*=\s*([-+0-9.e]+)"),
        dl=read(mos, r"sg13g2_lv_nmos_dl_mm\s*=\s*([-+0-9.e]+)"),
        rsh=rppd_value("smm_rsh"), rw=rppd_value("smm_w"), rl=rppd_value("smm_l"))


def draw_switches(sigmas, switches, count, rng):
    """count samples of each switch's mean deviations, one kit draw a device as the kit's model makes it."""
    columns = {}
    for name, devices in switches.items():
        vth, beta, length = (np.zeros(count) for _ in range(3))
        for device in devices:
            area = device.width * device.length * 1e12  # um^2
            vth += rng.normal(0, sigmas.delvto / math.sqrt(area), count)
            beta += rng.normal(0, sigmas.factuo / math.sqrt(area), count) \
                + rng.normal(0, sigmas.dw, count) / device.width
            length += rng.normal(0, sigmas.dl, count) / device.length
        columns[f"{name}_vth"] = vth / len(devices)
        columns[f"{name}_w"] = beta / len(devices)
        columns[f"{name}_l"] = length / len(devices)
    return columns


def draw_loads(sigmas, width, length, count, rng):
    """count samples of the two loads' deviations from their mean (rsh, w and l as the kit's R3 model draws them)."""
    w_um, l_um = width * 1e6, length * 1e6
    resistances = []
    for _ in range(2):
        rsh = np.exp(0.01 * rng.normal(0, 1, count) * sigmas.rsh / math.sqrt(w_um * l_um))
        w = w_um + rng.normal(0, 1, count) * sigmas.rw / math.sqrt(l_um)
        l = l_um + rng.normal(0, 1, count) * sigmas.rl / math.sqrt(w_um)
        resistances.append(rsh * l / w)
    return load_deltas(*resistances)


# LINEAR IM2 MODEL

def bin_parts(nominal, slopes, deltas):
    """Complex 20 MHz parts (f2 - f1, 2f1 - 2LO) for given deviations: nominal plus each slope times its deviation.

    slopes maps a deviation's name to its pair of complex parts per unit; deltas maps names to arrays or floats.
    """
    missing = set(slopes) - set(deltas)
    if missing:
        raise ValueError(f"no deviation for {sorted(missing)}")
    im2 = nominal[0] + sum(slopes[name][0] * np.asarray(deltas[name]) for name in slopes)
    lo2 = nominal[1] + sum(slopes[name][1] * np.asarray(deltas[name]) for name in slopes)
    return im2, lo2


def bin_bound(nominal, slopes, deltas):
    """Magnitudes that each part cannot exceed when every term adds in phase: the worst case of the slopes' phases."""
    missing = set(slopes) - set(deltas)
    if missing:
        raise ValueError(f"no deviation for {sorted(missing)}")
    return tuple(abs(nominal[k]) + sum(abs(slopes[name][k] * np.asarray(deltas[name])) for name in slopes)
                 for k in range(2))


def model_iip2(model, deltas, case, bound=False):
    """IIP2 of each sample of a linear model (fundamental, nominal parts and slopes); with bound, every term of
    both parts adds in phase."""
    parts = (bin_bound if bound else bin_parts)(model["nominal"][case], model["slopes"][case], deltas)
    im2, lo2 = (np.atleast_1d(part) for part in parts)
    return np.array([twotone.iip2_dbm(model["fundamental"], a, b) for a, b in zip(im2, lo2)])


def load_size(text):
    """Width and length of the IFP load in the netlist's if_load."""
    lines, start, end = subcircuit(text, "if_load")
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if tokens[:1] == [LOADS["load_p"]]:
            return parameter(tokens, "w"), parameter(tokens, "l")
    raise ValueError(f"if_load has no {LOADS['load_p']}")
