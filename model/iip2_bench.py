import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from jarmix import twotone
from jarmix.spectrum import RecordError, WindowError, phasor, read_record
from model import decks, iip2_decks, mismatch
from model.bench import environment, report, single
from model.spice import RawError, SimulationError, read_raw, run_deck

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SAMPLES = 1000
SEED = 1

# One deterministic slip a deviation, near one standard deviation of the kit's draw for a switch
SLIPS = [("vth", switch, 2e-3) for switch in mismatch.SWITCHES] \
    + [("w", switch, 0.02) for switch in mismatch.SWITCHES] \
    + [("l", switch, 0.02) for switch in mismatch.SWITCHES] \
    + [("l", "load_p", 0.02)]


# INPUT STAGE

def norton_currents(folder):
    i_dc = float(single(read_raw(folder / "held_op.raw")["i_dc"]))
    if not i_dc > 0:
        raise ValueError(f"input stage DC of {i_dc} A into the quad")

    admittances = {key: complex(single(read_raw(folder / f"held_y_{key}.raw")["y"]))
                   for key in ("dm_tone", "dm_high", "cm_low", "cm_high")}
    records = {case: read_record(folder / f"held_{case}.txt") for case in ("inj", "plain")}
    bins = {}
    for case, record in records.items():
        start = record.time[-1] - iip2_decks.WINDOW
        positive, negative = record["ip"], record["in"]
        bins[case] = {
            "tone1": phasor(record.time, (positive - negative) / 2, iip2_decks.TONE1, start, iip2_decks.WINDOW),
            "tone2": phasor(record.time, (positive - negative) / 2, iip2_decks.TONE2, start, iip2_decks.WINDOW),
            "low": phasor(record.time, (positive + negative) / 2, iip2_decks.LOW, start, iip2_decks.WINDOW),
            "high": phasor(record.time, (positive + negative) / 2, iip2_decks.HIGH, start, iip2_decks.WINDOW),
        }
    currents = {"dc": i_dc, "tone1": complex(bins["plain"]["tone1"]), "tone2": complex(bins["plain"]["tone2"])}
    for label in ("low", "high"):
        currents[f"{label}_plain"] = complex(bins["plain"][label])
        currents[f"{label}_injected"] = complex(bins["inj"][label] - bins["plain"][label])
    if abs(currents["low_injected"]) == 0 or abs(currents["high_injected"]) == 0:
        raise WindowError("the runs with and without the injected AC are identical")

    return currents, admittances


def network_admittance(network, frequency):
    omega = 2 * math.pi * frequency
    return network["conductance"] + 1j * omega * network["capacitance"] \
        + 1 / (network["series_resistance"] + 1 / (1j * omega * network["series_capacitance"]))


def dp_network(admittances):
    """A side's conductance and capacitance to AC ground with a series RC beside them, fitted to the DP admittance
    without the quad: common mode at f2 - f1, differential at the tones, and the mean of both at 2f1.

    The input stage's source network makes the DP admittance rise between 20 MHz and the tones, which one
    conductance and one capacitor cannot follow.
    """
    targets = {iip2_decks.LOW: admittances["cm_low"], iip2_decks.TONE1: admittances["dm_tone"],
               iip2_decks.HIGH: (admittances["dm_high"] + admittances["cm_high"]) / 2}
    names = ("conductance", "capacitance", "series_resistance", "series_capacitance")

    def errors(logs):
        network = dict(zip(names, np.exp(logs)))
        parts = [(network_admittance(network, f) - y) / abs(y) for f, y in targets.items()]
        return [value for part in parts for value in (part.real, part.imag)]

    y_tone = targets[iip2_decks.TONE1]
    start = [targets[iip2_decks.LOW].real, y_tone.imag / (2 * math.pi * iip2_decks.TONE1), 1 / y_tone.real, 1e-12]
    if min(start) <= 0:
        raise ValueError(f"DP admittances {admittances} do not fit a passive network")
    fit = least_squares(errors, np.log(start))
    network = dict(zip(names, (float(value) for value in np.exp(fit.x))))
    worst = max(abs(value) for value in errors(fit.x))
    if not fit.success or worst > 0.15:
        raise ValueError(f"the DP network misses the admittances by {100 * worst:.0f} %")
    return network, worst


# QUAD RUNS

R_DC = re.compile(r"@n\.xload\.(xrlp|xrln)\.nr1\[r_dc\]\s*=\s*(\S+)", re.IGNORECASE)


def quad_parts(folder, name):
    """Fundamental and the complex 20 MHz parts of one quad run, plain and injected, and the loads' resistance."""
    result = {}
    fundamentals = []
    for case in ("plain", "inj"):
        runs = {}
        for ph2 in (0, 180):
            record = read_record(folder / f"{name}_quad_{case}_p{ph2}.txt")
            start = record.time[-1] - iip2_decks.WINDOW
            runs[ph2] = {frequency: phasor(record.time, record["vif"], frequency, start, iip2_decks.WINDOW)
                         for frequency in (twotone.IF1, twotone.IF2, twotone.IM2)}
        result[case] = (complex(runs[0][twotone.IM2] - runs[180][twotone.IM2]) / 2,
                        complex(runs[0][twotone.IM2] + runs[180][twotone.IM2]) / 2)
        if10 = (abs(runs[0][twotone.IF1]) + abs(runs[180][twotone.IF1])) / 2
        if30 = (abs(runs[0][twotone.IF2]) + abs(runs[180][twotone.IF2])) / 2
        fundamentals.append(math.sqrt(if10 * if30))
    loads = dict(R_DC.findall((folder / f"{name}_quad.log").read_text()))
    if set(loads) != {"xrlp", "xrln"}:
        raise RawError(f"{name}_quad.log: the loads' resistance is not printed")
    result["loads"] = (float(loads["xrlp"]), float(loads["xrln"]))
    result["fundamental"] = float(np.mean(fundamentals))
    return result


def run_quad(setup, folder, name, netlist_text, currents, network, v_dp, v_vblo):
    netlist = folder / f"{name}_netlist.spice"
    netlist.write_text(netlist_text)
    text = iip2_decks.quad_block(setup, netlist.name, currents, network, v_dp, v_vblo)
    # wrdata names are fixed in the deck, so each case runs under its own prefix
    text = text.replace("wrdata quad_", f"wrdata {name}_quad_")
    run_deck(folder, f"{name}_quad", text)
    return quad_parts(folder, name)


def slopes_of(nominal, perturbations):
    """Change of each complex part per unit deviation, with and without the injected AC."""
    slopes = {"plain": {}, "inj": {}}
    for (kind, target, size), parts in perturbations.items():
        if target == "load_p":
            deviation = mismatch.load_deltas(*parts["loads"])["load"] - mismatch.load_deltas(*nominal["loads"])["load"]
            key = "load"
        else:
            deviation = size
            key = f"{target}_{kind}"
        for case in slopes:
            slopes[case][key] = tuple((parts[case][k] - nominal[case][k]) / deviation for k in range(2))
    return slopes


# REPORT

def distribution(model, switches, load_width, load_length, count=SAMPLES, seed=SEED):
    rng = np.random.default_rng(seed)
    sigmas = mismatch.kit_sigmas(MODELS)
    deltas = mismatch.draw_switches(sigmas, switches, count, rng) \
        | mismatch.draw_loads(sigmas, load_width, load_length, count, rng)
    return {case: mismatch.model_iip2(model, deltas, case) for case in ("inj", "plain")}


def complex_pairs(table):
    return {key: [[value.real, value.imag] for value in pair] for key, pair in table.items()}


def main():
    try:
        setup, folder, _ = environment()
        text = setup.netlist.read_text()
        switches = mismatch.quad_switches(text)
        load_width, load_length = mismatch.load_size(text)

        run_deck(folder, "rest", decks.mixer_rest(setup))
        rest = read_raw(folder / "rest_op.raw")
        v_dp, v_vblo = (float(single(rest[f"v({net})"])) for net in ("dp", "vblo"))

        run_deck(folder, "held", iip2_decks.input_block(setup, v_dp))
        currents, admittances = norton_currents(folder)
        network, fit_error = dp_network(admittances)

        arguments = (currents, network, v_dp, v_vblo)
        nominal = run_quad(setup, folder, "nominal", text, *arguments)
        perturbations = {}
        for slip in SLIPS:
            kind, target, size = slip
            perturbations[slip] = run_quad(setup, folder, f"{target}_{kind}",
                                           mismatch.perturbed(text, kind, target, size), *arguments)
        slopes = slopes_of(nominal, perturbations)
        model = {"fundamental": nominal["fundamental"], "slopes": slopes,
                 "nominal": {case: nominal[case] for case in ("inj", "plain")}}
        spread = distribution(model, switches, load_width, load_length)
    except (SimulationError, RawError, RecordError, WindowError, ValueError, OSError) as error:
        print(f"model_iip2: {error}", file=sys.stderr)
        return 1

    record = {
        "fundamental_v": model["fundamental"],
        "nominal": complex_pairs(model["nominal"]),
        "slopes": {case: complex_pairs(table) for case, table in slopes.items()},
        "currents": {key: [value.real, value.imag] if isinstance(value, complex) else value
                     for key, value in currents.items()},
        "dp_rest": {"network": network, "fit_error": fit_error,
                    **{key: [value.real, value.imag] for key, value in admittances.items()}},
        "switch_devices": {name: [device.name for device in devices] for name, devices in switches.items()},
        "samples": SAMPLES, "seed": SEED,
    }
    (folder / "iip2_model.json").write_text(json.dumps(record, indent=1))

    no_mismatch = {name: 0.0 for name in slopes["inj"]}
    lines = [
        ("iip2_nominal_model_dbm", float(mismatch.model_iip2(model, no_mismatch, "inj")[0])),
        ("iip2_nominal_model_noinj_dbm", float(mismatch.model_iip2(model, no_mismatch, "plain")[0])),
        ("fundamental_mv", model["fundamental"] * 1e3),
        ("low_plain_ua", abs(currents["low_plain"]) * 1e6),
        ("low_injected_ua", abs(currents["low_injected"]) * 1e6),
        ("high_plain_ua", abs(currents["high_plain"]) * 1e6),
        ("high_injected_ua", abs(currents["high_injected"]) * 1e6),
        ("tone1_ua", abs(currents["tone1"]) * 1e6),
        ("dp_rest_capacitance_ff", network["capacitance"] * 1e15),
        ("dp_rest_conductance_ms", network["conductance"] * 1e3),
        ("dp_network_fit_error_percent", fit_error * 100),
    ]
    for case, suffix in (("inj", ""), ("plain", "_noinj")):
        values = spread[case]
        lines += [(f"iip2_model_median{suffix}_dbm", float(np.median(values))),
                  (f"iip2_model_p1{suffix}_dbm", float(np.percentile(values, 1)))]
    lines.append(("improvement_model_median_db", float(np.median(spread["inj"] - spread["plain"]))))
    report(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
