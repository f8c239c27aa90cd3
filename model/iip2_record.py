import argparse
import cmath
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from jarmix.records import commit, netlist, read_about, relative, table
from jarmix.trim import CODES_FILE, TrimError, read_codes
from model import iip2_trim
from model.mismatch import model_iip2

GOAL_DB = 6.0
ROW_DBM = 40.0
TRIMMED_ROW_DBM = 60.0  # the trimmed row at typical
SAMPLE = re.compile(r"typical_sample_(\d+)$")


# INPUTS

def read_model(folder):
    record = json.loads((Path(folder) / "iip2_model.json").read_text())

    def pairs(entries):
        return {key: tuple(complex(*part) for part in value) for key, value in entries.items()}

    return {"fundamental": record["fundamental_v"],
            "nominal": {case: tuple(complex(*part) for part in parts) for case, parts in record["nominal"].items()},
            "slopes": {case: pairs(entries) for case, entries in record["slopes"].items()},
            "currents": record["currents"]}


def read_seed_draws(folder):
    """Deviations of every mismatch sample by seed, from the draws runs' folders."""
    draws = {}
    for path in sorted(Path(folder).glob("typical_sample_*/draws.json")):
        match = SAMPLE.search(path.parent.name)
        if match:
            draws[int(match.group(1))] = json.loads(path.read_text())
    if not draws:
        raise ValueError(f"{folder}: no draws of any sample")
    seeds = sorted(draws)
    if seeds != list(range(1, len(seeds) + 1)):
        raise ValueError(f"{folder}: samples {seeds[:3]}..{seeds[-3:]} are not 1 to {len(seeds)} without a gap")
    names = sorted(draws[1])
    if any(sorted(values) != names for values in draws.values()):
        raise ValueError(f"{folder}: the samples do not print one set of deviations")
    return seeds, {name: np.array([draws[seed][name] for seed in seeds]) for name in names}


def read_transistors(values_csv):
    """IIP2 of the sign-off's mismatch samples at typical, with and without the injected AC, and trimmed where the
    run has the trimmed bench, by seed."""
    found = {"iip2": {}, "iip2_no_injection": {}, "iip2_trimmed": {}}
    with open(values_csv, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise ValueError(f"{values_csv}: not a sign-off values table")
    netlists = set()
    for row in rows:
        match = re.fullmatch(r"typical sample (\d+)", row["where"])
        if row["row"] in found and match:
            found[row["row"]][int(match.group(1))] = float(row["value"])
            netlists.add(row["netlist"])
    if not found["iip2"] or found["iip2"].keys() != found["iip2_no_injection"].keys():
        raise ValueError(f"{values_csv}: no matching iip2 and iip2_no_injection samples")
    return found, netlists


# MODEL

def worst_of_groups(values, size=8):
    """Worst of each consecutive group of size samples, as signoff's row sees one group."""
    count = len(values) // size
    return np.min(np.asarray(values)[:count * size].reshape(count, size), axis=1)


# TRIM

def trim_results(model, deltas, gate_step, gate_limit):
    """Untrimmed and trimmed IIP2 of every seed for the load lever, the gate lever and both, with their codes."""
    slopes = model["slopes"]["inj"]
    load = iip2_trim.load_lever(slopes)
    gate = iip2_trim.gate_lever(slopes, step=gate_step, limit=gate_limit)
    results = {}
    for name, levers in (("load", [load]), ("gate", [gate]), ("both", [load, gate])):
        untrimmed, codes, values = iip2_trim.trimmed(model, deltas, levers)
        results[name] = {"levers": levers, "codes": codes, "iip2": values}
    results["untrimmed"] = {"levers": [], "codes": None, "iip2": untrimmed}
    return results


def phasor_text(value):
    return f"{abs(value) * 1e9:.2f} nV at {math.degrees(cmath.phase(value)):+.0f} deg"


def trim_section(model, seeds, deltas, results, transistors, transistor_codes, gate_step):
    """The record's trim section: levers, distribution and the sign-off's 8 seeds against the transistors."""
    load, gate = results["both"]["levers"]
    common = sorted(set(transistors["iip2_trimmed"]) & set(transistor_codes) & set(seeds))
    if len(common) < 8:
        raise ValueError(f"only {len(common)} seeds hold model draws, a transistor code and a trimmed transistor "
                         f"sample")
    index = [seeds.index(seed) for seed in common]

    # LEVERS
    lever_rows = []
    for lever, what in ((load, f"IF load balance, {100 * iip2_trim.LOAD_STEP:.2f} % of one load's conductance a "
                               f"code, +-{load.limit} (the circuit's)"),
                        (gate, f"s1's gate offset, {gate_step * 1e3:.2f} mV a code, +-{gate.limit} (a study)")):
        ratio = lever.slope[1] / lever.slope[0]
        lever_rows.append([what, phasor_text(lever.slope[0]), phasor_text(lever.slope[1]),
                           f"{abs(ratio):.2f} at {math.degrees(cmath.phase(ratio)):+.0f} deg"])

    # DISTRIBUTION
    def stats(values, codes=None, levers=()):
        cells = [f"{np.median(values):+.2f}", f"{np.percentile(values, 10):+.2f}",
                 f"{np.percentile(values, 1):+.2f}", f"{np.min(values):+.2f}",
                 f"{100 * np.mean(values < TRIMMED_ROW_DBM):.1f} %"]
        if codes is None:
            return cells + [""]
        ends = np.any(np.abs(codes) == np.array([lever.limit for lever in levers]), axis=1)
        return cells + [f"{100 * np.mean(ends):.1f} %"]

    labels = {"untrimmed": "Untrimmed", "load": "Load lever", "gate": "Gate lever", "both": "Both levers"}
    distribution = []
    for name in ("untrimmed", "load", "gate", "both"):
        entry = results[name]
        distribution.append([labels[name]] + stats(entry["iip2"], entry["codes"], entry["levers"]))
    for name in ("untrimmed", "load", "gate", "both"):
        groups = worst_of_groups(results[name]["iip2"])
        distribution.append([f"{labels[name]}, worst of each 8 consecutive seeds ({len(groups)} groups)"]
                            + stats(groups))

    # THE SIGN-OFF'S 8 SEEDS
    at_transistor = iip2_trim.at_codes(model, {name: values[index] for name, values in deltas.items()},
                                       [load], [transistor_codes[seed] for seed in common])
    rows, code_error, own_error, their_error, same_sign = [], [], [], [], 0
    for k, (seed, position) in enumerate(zip(common, index)):
        code = transistor_codes[seed]
        model_code = int(results["load"]["codes"][position, 0])
        transistor = transistors["iip2_trimmed"][seed]
        own = results["load"]["iip2"][position]
        code_error.append(model_code - code)
        own_error.append(own - transistor)
        their_error.append(at_transistor[k] - transistor)
        same_sign += np.sign(model_code) == np.sign(code)
        both = results["both"]["codes"][position]
        rows.append([str(seed), f"{transistors['iip2'][seed]:+.2f}", f"{results['untrimmed']['iip2'][position]:+.2f}",
                     f"{code:+d}", f"{model_code:+d}", f"{transistor:+.2f}", f"{own:+.2f}", f"{at_transistor[k]:+.2f}",
                     f"{int(results['gate']['codes'][position, 0]):+d}", f"{results['gate']['iip2'][position]:+.2f}",
                     f"{int(both[0]):+d}, {int(both[1]):+d}", f"{results['both']['iip2'][position]:+.2f}"])
    worst = {"transistors": min(transistors["iip2_trimmed"][seed] for seed in common),
             **{name: min(results[name]["iip2"][position] for position in index) for name in ("load", "gate", "both")}}

    text = f"""## Trimmed distribution

Each seed's estimate is trimmed by the code, searched over every integer code, that gives the least
|f2 - f1| + |2f1 - 2LO| of the 20 MHz bin with injection. Each lever moves both complex parts along a fixed phasor a
code, which comes from the model's own slopes: the load lever is minus half its step times the slope of the load
deviation (a positive code lowers the IFP load), and the gate lever is minus its step times the slope of s1's
threshold, since an offset +d on s1's gate (LGP, on DP) is its threshold lowered by d. With both levers the search
covers the whole grid of both codes. The bound is not trimmed, because a trim works by cancelling phasors.

Change of the 20 MHz parts a code, and the ratio of the 2f1 - 2LO part to the f2 - f1 part:

{chr(10).join(table(["Lever", "f2 - f1", "2f1 - 2LO", "Ratio"], lever_rows))}

IIP2 in dBm over {len(seeds)} seeds, estimate with injection. "At a range end" is the share of seeds whose best code
sits at the end of a lever's range.

{chr(10).join(table(["Case", "Median (dBm)", "10 %", "1 %", "Least", f"Below +{TRIMMED_ROW_DBM:.0f} dBm",
                    "At a range end"], distribution))}

The sign-off's 8 seeds, IIP2 in dBm, the transistors' load codes and trimmed figures from the trim search and the
`trimmed` bench. "Model, own code" is the estimate trimmed at the model's best load code, and "model, their code" the
estimate at the transistors' code.

{chr(10).join(table(["Seed", "Transistors, code 0", "Model, code 0", "Transistor code", "Model code",
                    "Transistors, trimmed", "Model, own code", "Model, their code", "Gate code", "Model, gate",
                    "Load and gate codes", "Model, both"], rows))}

Worst of 8 trimmed: transistors {worst['transistors']:+.2f} dBm, model {worst['load']:+.2f} dBm with the load lever,
{worst['gate']:+.2f} dBm with the gate lever and {worst['both']:+.2f} dBm with both. The model's load codes lie
{min(code_error):+d} to {max(code_error):+d} codes from the transistors' and have their sign on {same_sign} of 8
seeds. Trimmed at its own codes the model reads {min(own_error):+.2f} to {max(own_error):+.2f} dB from the
transistors' trimmed figures, and at their codes {min(their_error):+.2f} to {max(their_error):+.2f} dB.
"""
    curves = [(labels[name].lower(), results[name]["iip2"]) for name in ("untrimmed", "load", "gate", "both")]
    return text, {"curves": curves, "transistors": [transistors["iip2_trimmed"][seed] for seed in common]}


# RECORD

def plot(path, results, transistors, improvement, trim):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right, third) = plt.subplots(1, 3, figsize=(12.0, 3.2), dpi=100)
    every = np.concatenate(list(results.values()))
    bins = np.linspace(min(every.min(), ROW_DBM) - 1, min(every.max(), 90), 50)
    for (kind, case), label in ((("estimate", "inj"), "estimate, with injection"),
                                (("estimate", "plain"), "estimate, injected AC removed"),
                                (("bound", "inj"), "bound, with injection")):
        left.hist(results[kind, case], bins=bins, histtype="step", label=label)
    for value in transistors:
        left.axvline(value, color="black", linewidth=0.6, alpha=0.7)
    left.axvline(ROW_DBM, color="red", linestyle="--", linewidth=1)
    left.set_xlabel("IIP2 (dBm)")
    left.set_ylabel("seeds")
    left.set_title("model, one value a seed; black lines: transistors on 8 seeds", fontsize=8)
    left.legend(fontsize=7)
    right.hist(improvement, bins=40)
    right.axvline(GOAL_DB, color="red", linestyle="--", linewidth=1)
    right.set_xlabel("improvement from the injected AC (dB)")
    right.set_ylabel("seeds")
    right.set_title("improvement, estimate", fontsize=8)
    for label, values in trim["curves"]:
        ordered = np.sort(values)
        third.plot(ordered, np.arange(1, len(ordered) + 1) / len(ordered), label=label)
    lowest = 1 / len(trim["curves"][0][1])
    third.plot(trim["transistors"], np.full(len(trim["transistors"]), lowest), "k|", markersize=10,
               label="transistors, load trim, 8 seeds")
    third.axvline(TRIMMED_ROW_DBM, color="red", linestyle="--", linewidth=1)
    third.set_yscale("log")
    third.set_ylim(lowest / 2, 1)
    third.set_xlabel("IIP2 (dBm)")
    third.set_ylabel("share of seeds at or below")
    third.set_title("trimmed, estimate, best code a seed", fontsize=8)
    third.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP2 against mismatch on the model, against the transistors")
    parser.add_argument("model", help="run folder of the model_iip2 bench at typical")
    parser.add_argument("draws", help="spec folder of the model_draws bench, one folder a sample")
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("out", help="folder for iip2.md (under records/) and the plot")
    parser.add_argument("--run", default="", help="what made the sign-off run, for the record, such as "
                                                   "\"signoff run at commit c2dd4bc\"")
    parser.add_argument("--about", required=True, help="folder of the about file that make leaves beside the runs")
    parser.add_argument("--codes", default=str(CODES_FILE), help="the transistors' trim codes by seed")
    parser.add_argument("--gate-step", type=float, default=iip2_trim.GATE_STEP * 1e3,
                        help="gate lever step (mV a code)")
    parser.add_argument("--gate-limit", type=int, default=iip2_trim.GATE_LIMIT, help="gate lever range (+- codes)")
    args = parser.parse_args(argv)

    try:
        about = read_about(args.about)
        model_netlist = netlist(Path(args.model) / "cells.spice")
        model = read_model(args.model)
        seeds, deltas = read_seed_draws(args.draws)
        transistors, netlists = read_transistors(args.values)
        transistor_codes = read_codes(args.codes)
        trim = trim_results(model, deltas, args.gate_step * 1e-3, args.gate_limit)
        trim_text, trim_plot = trim_section(model, seeds, deltas, trim, transistors, transistor_codes,
                                            args.gate_step * 1e-3)
    except (OSError, ValueError, KeyError, TrimError, json.JSONDecodeError) as error:
        print(f"iip2_record: {error}", file=sys.stderr)
        return 1

    results = {(kind, case): model_iip2(model, deltas, case, bound=(kind == "bound"))
               for kind in ("estimate", "bound") for case in ("inj", "plain")}
    improvement = results["estimate", "inj"] - results["estimate", "plain"]
    common = sorted(set(transistors["iip2"]) & set(seeds))
    if len(common) < 8:
        print(f"iip2_record: only {len(common)} seeds hold both model draws and transistor samples", file=sys.stderr)
        return 1

    # MODEL AGAINST THE TRANSISTORS, SEED BY SEED
    rows, better = [], {"estimate": [], "bound": []}
    for seed in common:
        index = seeds.index(seed)
        cells = [str(seed)]
        for case, row in (("inj", "iip2"), ("plain", "iip2_no_injection")):
            transistor = transistors[row][seed]
            cells.append(f"{transistor:+.2f}")
            for kind in ("estimate", "bound"):
                value = results[kind, case][index]
                cells.append(f"{value:+.2f} ({value - transistor:+.2f})")
                if value > transistor and seed not in better[kind]:
                    better[kind].append(seed)
        rows.append(cells)
    worst = {"transistors": min(transistors["iip2"][seed] for seed in common)}
    for kind in ("estimate", "bound"):
        worst[kind] = min(results[kind, "inj"][seeds.index(seed)] for seed in common)

    def verdict(kind):
        seeds_better = better[kind]
        if not seeds_better:
            return f"the {kind} is not better than the transistors on any of them"
        return f"the {kind} is better than the transistors on seeds {', '.join(map(str, seeds_better))}"

    records = Path(args.out) / "records"
    records.mkdir(parents=True, exist_ok=True)
    png = Path(args.out) / "iip2_distribution.png"
    plot(png, results, [transistors["iip2"][seed] for seed in common], improvement, trim_plot)

    def stats(values):
        return [f"{np.median(values):+.2f}", f"{np.percentile(values, 10):+.2f}", f"{np.percentile(values, 1):+.2f}",
                f"{np.min(values):+.2f}", f"{100 * np.mean(values < ROW_DBM):.1f} %"]

    distribution = []
    for kind in ("estimate", "bound"):
        for case, label in (("inj", "with injection"), ("plain", "injected AC removed")):
            distribution.append([f"{kind.capitalize()}, {label}"] + stats(results[kind, case]))
        distribution.append([f"{kind.capitalize()}, worst of each 8 consecutive seeds, with injection "
                             f"({len(seeds) // 8} groups)"] + stats(worst_of_groups(results[kind, "inj"])))
    currents = {key: abs(complex(*model["currents"][key])) * 1e6
                for key in ("low_plain", "low_injected", "high_plain", "high_injected")}

    run = f", {args.run.lstrip(', ')}" if args.run.strip(", ") else ""
    text = f"""<!-- Generated by `python3 -m model.iip2_record` (make iip2-records) at commit {commit()}; do not edit. -->
# IIP2 against mismatch, model record

The model is the command bench `model_iip2` run at typical at commit {about['commit']} on the netlist that the
sign-off simulates ({model_netlist}), in `{args.model}`. The quad's and the loads' draws of each seed come from the
bench `model_draws` on {len(seeds)} seeds of the same commit, in `{args.draws}`. The transistor samples are the
sign-off's two-tone benches in `{args.values}` ({', '.join(sorted(netlists))} as signoff labels them){run}, and the
transistors' trim codes are read from `{relative(args.codes)}`.

The estimate adds the terms of each part of the 20 MHz bin with their phases. The bound adds their magnitudes, the
case of every term in phase, and so cannot read better than the model's own terms allow.

Norton currents of the input stage into DP at typical, a side: f2 - f1 {currents['low_plain']:.3f} uA plain and
{currents['low_injected']:.3f} uA injected, 2f1 {currents['high_plain']:.3f} uA plain and
{currents['high_injected']:.3f} uA injected.

## The sign-off's 8 seeds

IIP2 in dBm, with the model less the transistors in parentheses.

{chr(10).join(table(["Seed", "Transistors", "Estimate", "Bound", "Transistors, no injected AC",
                    "Estimate, no injected AC", "Bound, no injected AC"], rows))}

Worst of 8 with injection: transistors {worst['transistors']:+.2f} dBm, estimate {worst['estimate']:+.2f} dBm, bound
{worst['bound']:+.2f} dBm. The model must not be better than the transistors on these seeds: {verdict('bound')}, and
{verdict('estimate')}.

## Distribution over {len(seeds)} seeds

{chr(10).join(table(["Case", "Median (dBm)", "10 %", "1 %", "Least", "Below +40 dBm"], distribution))}

Improvement from the injected AC, estimate, over the same seeds: median {np.median(improvement):+.2f} dB, 10 to 90 %
{np.percentile(improvement, 10):+.2f} to {np.percentile(improvement, 90):+.2f} dB, largest {np.max(improvement):+.2f} dB.
{100 * np.mean(improvement >= GOAL_DB):.1f} % of the seeds reach the specification's {GOAL_DB:.0f} dB goal. The
improvement of the worst of each 8 seeds has a median of
{np.median(worst_of_groups(results['estimate', 'inj']) - worst_of_groups(results['estimate', 'plain'])):+.2f} dB.

{trim_text}
![IIP2 distribution](../{png.name})
"""
    (records / "iip2.md").write_text(text)
    print(f"iip2_record: {records / 'iip2.md'}, {png}; better than the transistors: estimate on seeds "
          f"{better['estimate'] or 'none'}, bound on seeds {better['bound'] or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
