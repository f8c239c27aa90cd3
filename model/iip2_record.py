import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from jarmix import twotone

GOAL_DB = 6.0
ROW_DBM = 40.0
SAMPLE = re.compile(r"typical_sample_(\d+)$")


# INPUTS

def read_model(folder):
    record = json.loads((Path(folder) / "iip2_model.json").read_text())

    def pairs(table):
        return {key: tuple(complex(*part) for part in value) for key, value in table.items()}

    return {"fundamental": record["fundamental_v"],
            "nominal": {case: tuple(complex(*part) for part in parts) for case, parts in record["nominal"].items()},
            "slopes": {case: pairs(table) for case, table in record["slopes"].items()},
            "currents": record["currents"]}


def read_draws(folder):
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

def model_iip2(model, deltas, case):
    im2, lo2 = (np.atleast_1d(part) for part in
                (model["nominal"][case][k] + sum(model["slopes"][case][name][k] * deltas[name]
                                                  for name in model["slopes"][case]) for k in range(2)))
    return np.array([twotone.iip2_dbm(model["fundamental"], a, b) for a, b in zip(im2, lo2)])


def worst_of_groups(values, size=8):
    """Worst of each consecutive group of size samples, as signoff's row sees one group."""
    count = len(values) // size
    return np.min(np.asarray(values)[:count * size].reshape(count, size), axis=1)


# RECORD

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def plot(path, with_injection, without, transistors, improvement):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    bins = np.linspace(min(with_injection.min(), without.min(), ROW_DBM) - 1, min(max(with_injection.max(),
                                                                                      without.max()), 90), 45)
    left.hist(without, bins=bins, histtype="step", label="model, injected AC removed")
    left.hist(with_injection, bins=bins, histtype="step", label="model, with injection")
    for value in transistors:
        left.axvline(value, color="black", linewidth=0.6, alpha=0.7)
    left.axvline(ROW_DBM, color="red", linestyle="--", linewidth=1)
    left.set_xlabel("IIP2 (dBm)")
    left.set_ylabel("samples")
    left.set_title("IIP2, model (1 per seed); lines: transistors, 8 seeds", fontsize=8)
    left.legend(fontsize=7)
    right.hist(improvement, bins=40)
    right.axvline(GOAL_DB, color="red", linestyle="--", linewidth=1)
    right.set_xlabel("improvement from injection (dB)")
    right.set_title("improvement, model", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP2 against mismatch on the model, against the transistors")
    parser.add_argument("model", help="run folder of the model_iip2 bench at typical")
    parser.add_argument("draws", help="spec folder of the model_draws bench, one folder a sample")
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("out", help="folder for iip2.md (under records/) and the plot")
    parser.add_argument("--run", default="", help="what made the sign-off run, for the record")
    args = parser.parse_args(argv)

    try:
        model = read_model(args.model)
        seeds, deltas = read_draws(args.draws)
        transistors, netlists = read_transistors(args.values)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"iip2_record: {error}", file=sys.stderr)
        return 1

    with_injection = model_iip2(model, deltas, "inj")
    without = model_iip2(model, deltas, "plain")
    improvement = with_injection - without
    common = sorted(set(transistors["iip2"]) & set(seeds))
    if len(common) < 8:
        print(f"iip2_record: only {len(common)} seeds hold both model draws and transistor samples", file=sys.stderr)
        return 1

    rows, misses = [], []
    for seed in common:
        index = seeds.index(seed)
        model_pair = (with_injection[index], without[index])
        transistor_pair = (transistors["iip2"][seed], transistors["iip2_no_injection"][seed])
        better = [m > t for m, t in zip(model_pair, transistor_pair)]
        if any(better):
            misses.append(seed)
        rows.append([str(seed), f"{transistor_pair[0]:+.2f}", f"{model_pair[0]:+.2f}",
                     f"{model_pair[0] - transistor_pair[0]:+.2f}", f"{transistor_pair[1]:+.2f}",
                     f"{model_pair[1]:+.2f}", f"{model_pair[1] - transistor_pair[1]:+.2f}",
                     "model better" if any(better) else "not better"])
    worst_t = min(transistors["iip2"][seed] for seed in common)
    worst_m = min(with_injection[seeds.index(seed)] for seed in common)

    groups_inj, groups_plain = worst_of_groups(with_injection), worst_of_groups(without)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    records = Path(args.out) / "records"
    records.mkdir(parents=True, exist_ok=True)
    png = Path(args.out) / "iip2_distribution.png"
    plot(png, with_injection, without, [transistors["iip2"][seed] for seed in common], improvement)

    def stats(values):
        return [f"{np.median(values):+.2f}", f"{np.percentile(values, 10):+.2f}", f"{np.percentile(values, 1):+.2f}",
                f"{np.min(values):+.2f}", f"{100 * np.mean(values < ROW_DBM):.1f} %"]

    text = f"""<!-- Generated by `python3 -m model.iip2_record` (make iip2-records) at commit {commit}; do not edit. -->
# IIP2 against mismatch, model record

The model is `model/iip2_bench.py` run at typical on the netlist that the sign-off simulates (cg_pair, im2_injector
and quad from their extracted layouts, the rest from their schematics): `{args.model}`. The draws of each seed come
from `model/iip2_draws.py`, run on {len(seeds)} seeds (`{args.draws}`). The transistor samples are the sign-off's
two-tone benches in `{args.values}` ({', '.join(sorted(netlists))} as signoff labels them){args.run}.

Input stage at typical, Norton currents into DP a side: f2 - f1 {abs(complex(*model['currents']['low_plain'])) * 1e6:.3f} uA
plain and {abs(complex(*model['currents']['low_injected'])) * 1e6:.3f} uA injected, 2f1
{abs(complex(*model['currents']['high_plain'])) * 1e6:.3f} uA plain and
{abs(complex(*model['currents']['high_injected'])) * 1e6:.3f} uA injected.

## The sign-off's 8 seeds

{table(["Seed", "Transistors (dBm)", "Model (dBm)", "Model less transistors (dB)", "Transistors, no injected AC",
        "Model, no injected AC", "Difference", "Model"], rows)}

Worst of 8 with injection: transistors {worst_t:+.2f} dBm, model {worst_m:+.2f} dBm.
The model must not be better than the transistors on these seeds: {"it is not better on any of them" if not misses
else "it is better on seeds " + ", ".join(map(str, misses)) + ", a miss of this record"}.

## Distribution over {len(seeds)} seeds

| Case | Median (dBm) | 10 % | 1 % | Least | Below +40 dBm |
|---|---|---|---|---|---|
| With injection | {" | ".join(stats(with_injection))} |
| Injected AC removed | {" | ".join(stats(without))} |
| Worst of each 8 consecutive seeds, with injection ({len(groups_inj)} groups) | {" | ".join(stats(groups_inj))} |
| The same, injected AC removed | {" | ".join(stats(groups_plain))} |

Improvement from the injected AC over the same seeds: median {np.median(improvement):+.2f} dB, 10 to 90 %
{np.percentile(improvement, 10):+.2f} to {np.percentile(improvement, 90):+.2f} dB, largest {np.max(improvement):+.2f} dB;
{100 * np.mean(improvement >= GOAL_DB):.1f} % of the seeds reach the specification's {GOAL_DB:.0f} dB goal. The
improvement of the worst of each 8 seeds: median {np.median(groups_inj - groups_plain):+.2f} dB.

![IIP2 distribution](../{png.name})
"""
    (records / "iip2.md").write_text(text)
    print(f"iip2_record: {records / 'iip2.md'}, {png}; model better than transistors on seeds {misses or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
