import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

from jarmix.records import head, table
from model.mismatch import model_iip2

GOAL_DB = 6.0
ROW_DBM = 40.0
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
    """IIP2 of the sign-off's mismatch samples at typical, with and without the injected AC, by seed."""
    found = {"iip2": {}, "iip2_no_injection": {}}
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


# RECORD

def plot(path, results, transistors, improvement):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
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
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP2 against mismatch on the model, against the transistors")
    parser.add_argument("model", help="run folder of the model_iip2 bench at typical")
    parser.add_argument("draws", help="spec folder of the model_draws bench, one folder a sample")
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("out", help="folder for iip2.md (under records/) and the plot")
    parser.add_argument("--run", default="", help="what made the sign-off run, for the record, such as \", signoff run at commit c2dd4bc\"")
    args = parser.parse_args(argv)

    try:
        model = read_model(args.model)
        seeds, deltas = read_seed_draws(args.draws)
        transistors, netlists = read_transistors(args.values)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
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
    plot(png, results, [transistors["iip2"][seed] for seed in common], improvement)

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

    text = f"""<!-- Generated by `python3 -m model.iip2_record` (make iip2-records) at commit {head()}; do not edit. -->
# IIP2 against mismatch, model record

The model is the command bench `model_iip2` run at typical on the netlist that the sign-off simulates (cg_pair,
im2_injector and quad from their extracted layouts, the rest from their schematics), in `{args.model}`. The quad's
and the loads' draws of each seed come from the bench `model_draws` on {len(seeds)} seeds, in `{args.draws}`. The
transistor samples are the sign-off's two-tone benches in `{args.values}` ({', '.join(sorted(netlists))} as signoff
labels them){args.run}.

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

![IIP2 distribution](../{png.name})
"""
    (records / "iip2.md").write_text(text)
    print(f"iip2_record: {records / 'iip2.md'}, {png}; better than the transistors: estimate on seeds "
          f"{better['estimate'] or 'none'}, bound on seeds {better['bound'] or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
