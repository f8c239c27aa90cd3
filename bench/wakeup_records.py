#!/usr/bin/env python3
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jarmix.records import described, fixed, last_words, leaves, printed, read_about, relative, table  # noqa: E402
from jarmix.spectrum import read_record  # noqa: E402
from jarmix.wakeup import (NODES, REST_LEAD, SETTLE_BAND, SETTLE_DB, SETTLE_HOLD, characterise,  # noqa: E402
                           envelope)

BENCH = "wakeup_toggle"
CORE = ("cg_pair", "im2_injector", "quad")
REPLICA = ("sink", "input", "switch", "bleed", "aux", "tail")
SIGNAL_PATH = ("sink", "input", "switch")
PLOT_SPAN_NS = 160

LABELS = {
    "pd": "PD, power-down line and IF header gate",
    "ng": "NG, core NMOS gate",
    "pg": "PG, gate of every bias source",
    "vg": "VG, input pair gates",
    "vbn": "VBN, sink gates",
    "vba": "VBA, aux pair gates",
    "vbb": "VBB, injector tail gate",
    "vbp": "VBP, bleed gates",
    "vblo": "VBLO, LO gate bias",
    "lgcm": "LGP and LGN, common mode",
    "spcm": "SP and SN, common mode",
    "dpcm": "DP and DN, common mode",
    "ifcm": "IFP and IFN, common mode",
}

SHORT = {name: name.upper() for name in NODES} | {
    "lgcm": "LGP/LGN common mode",
    "spcm": "SP/SN common mode",
    "dpcm": "DP/DN common mode",
    "ifcm": "IF common mode",
}

DEVICES = {
    "sink": "sink (VBN)",
    "input": "input device (VG)",
    "switch": "switch (VBLO)",
    "bleed": "bleed source (VBP)",
    "aux": "aux device (VBA)",
    "tail": "injector tail (VBB)",
}


class RunError(ValueError):
    pass


@dataclass
class Run:
    corner: str
    folder: Path
    netlist: str = ""
    result: object = None
    tracks: object = None
    gm_id: dict = None
    error: str = ""


# RUN FOLDERS

def netlist_kind(folder):
    # The deck's cells name each leaf that signoff took from its extraction
    path = folder / "cells.spice"
    try:
        extracted = {name for name, mark in leaves(path) if mark}
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error})") from None
    if extracted >= set(CORE):
        return "extracted core"
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(sorted(extracted))


def replica_gm_id(folder):
    values = printed(folder / "run.log", [f"{device}_gm_id_per_v" for device in REPLICA])
    return {device: values[f"{device}_gm_id_per_v"] for device in REPLICA}


def read_run(runs, corner):
    run = Run(corner, runs / corner / "spec" / BENCH / corner)
    status = runs / f"{corner}.status"
    try:
        code = status.read_text().strip()
    except OSError:
        run.error = "no exit status, the run did not finish"
        return run
    if code != "0":
        run.error = f"signoff sim exited with {code}: {last_words(runs / f'{corner}.log')}"
        return run
    try:
        run.netlist = netlist_kind(run.folder)
        run.gm_id = replica_gm_id(run.folder)
        reference = read_record(run.folder / "wakeup_ref.txt")
        record = read_record(run.folder / "wakeup_toggle.txt")
        run.result = characterise(reference, record)
        run.tracks = envelope(reference, record)
    except ValueError as error:
        run.result = None
        run.error = str(error)
    return run


# TABLES

def settle_rows(good, pick):
    rows = []
    for index, name in enumerate(NODES):
        rows.append([LABELS[name]] + [pick(run, index) for run in good])
    return rows


def settle_cell(node):
    if node.settled:
        return f"{node.settle_ns:.1f}"
    return f"not held, ends {fixed((node.end_v - node.final_v) * 1e3, 1, sign=True)} mV off"


def slowest_cell(result, nodes):
    slowest = result.slowest(nodes)
    cell = f"{SHORT[slowest.name]} {slowest.settle_ns:.1f}" if slowest else "none settled"
    unsettled = result.unsettled(nodes)
    if unsettled:
        cell += f"; not held: {', '.join(SHORT[node.name] for node in unsettled)}"
    return cell


def timing(good):
    if not good:
        return "No run was measured, so the EN edges are not known here."
    result = good[0].result
    first, second = result.wakeups.first.edge_ns, result.wakeups.second.edge_ns
    return (f"In each run EN rises at {first:.0f} ns, falls at {result.fall_ns:.0f} ns and rises again at "
            f"{second:.0f} ns, so the second wake-up follows {second - result.fall_ns:.0f} ns of power-down.")


def signal_error(good, band_mv):
    # The sink, input device and switch carry the whole signal current. The bleed source is kept apart,
    # because where it runs in weak inversion it carries little of it.
    if not good:
        return ""
    most, where = max((run.gm_id[device], run.corner) for run in good for device in SIGNAL_PATH)
    bleed, bleed_where = max((run.gm_id["bleed"], run.corner) for run in good)
    return (f"The sink, input device and switch of the bias replica run at gm/Id of at most {most:.3g} per V "
            f"({where}, table below), so {band_mv:.3g} mV moves the current of the signal path by at most "
            f"{most * band_mv / 10:.2g} %. The bleed source reaches {bleed:.3g} per V ({bleed_where}).")


def markdown(runs, about, records, plot):
    good = [run for run in records if not run.error]
    failed = [run for run in records if run.error]
    netlists = sorted({run.netlist for run in good})
    band_mv = SETTLE_BAND * 1e3
    target = "wakeup-crossings" if "crossings" in about["config"] else "wakeup-records"

    lines = [
        "# Wake-up characterisation",
        "",
        f"Generated by `bench/wakeup_records.py` at commit {described()} from the runs in `{relative(runs)}` "
        f"(`make {target}`, bench `{BENCH}` of `{about['config']}`, run at commit {about['commit']}, "
        f"{' and '.join(netlists) or 'no netlist read'}). Do not edit by hand.",
        "",
        timing(good) + " A reference run starts enabled from its operating point and gives the final gain "
        "and the final level of each node, as means over its last 100 ns.",
        "",
        f"The gain is the IF tone (50 MHz) over the RF tone in a window of one IF period that slides by 1 ns, "
        f"and a wake-up ends at the end of the first window from which the gain stays within {SETTLE_DB} dB "
        "of the reference's final gain, as in the sign-off wake-up bench. The window makes this figure read up "
        "to 20 ns late. The windows of the second part of the record sit on their own 1 ns grid, so the two "
        "wake-ups differ by a fraction of a nanosecond where the circuit wakes alike.",
        "",
        f"Each node is filtered by centred means over one LO and one RF period, which remove the LO and RF "
        f"ripple without delay. It is settled from the first time after which it stays within {band_mv:.3g} mV "
        f"of its final level, and it must be held there for at least {SETTLE_HOLD * 1e9:.3g} ns before its part "
        f"of the record ends. The band is a fifth of the sign-off bench's 10 mV. "
        + signal_error(good, band_mv),
        "",
        "## Wake-up",
        "",
    ]

    corners = [run.corner for run in good]
    rows = []
    for run in records:
        if run.error:
            rows.append([run.corner, run.netlist or "", "failed", "", "", "", "", "", "", ""])
            continue
        result = run.result
        wakeups = result.wakeups
        final = wakeups.first.final_gain_db
        rows.append([
            run.corner, run.netlist,
            f"{wakeups.first.wake_ns:.1f}", f"{wakeups.second.wake_ns:.1f}",
            f"{wakeups.second.wake_ns - wakeups.first.wake_ns:+.1f}",
            f"{final:.2f}",
            " / ".join(fixed(wakeup.end_gain_db - final, 3, sign=True) for wakeup in (wakeups.first, wakeups.second)),
            slowest_cell(result, result.first), slowest_cell(result, result.second),
            f"{relative(run.folder)}",
        ])
    lines += table(["Corner", "Netlist", "First wake-up (ns)", "Second wake-up (ns)", "Second less first (ns)",
                    "Final gain (dB)", "Gain at each part's end less final (dB)",
                    f"Slowest node, first edge (ns to {band_mv:.3g} mV)",
                    f"Slowest node, second edge (ns to {band_mv:.3g} mV)", "Run folder"], rows)

    unsettled = [(run, node) for run in good for nodes in (run.result.first, run.result.second)
                 for node in run.result.unsettled(nodes)]
    if unsettled:
        lines += ["", f"A node that is not held within {band_mv:.3g} mV by the end of its part of the record "
                  "(300 ns after its edge) has no settling time. Its offset at that end stands in the tables "
                  "below, and the gain at the part's end above shows what it costs."]

    if plot:
        lines += ["", f"![Gain envelope after the EN edge]({plot})", "",
                  "The plot shows the gain less its final value against the end of each window, for both "
                  "edges at every corner that was measured."]

    if good:
        lines += ["", f"## Bias nodes after the first edge (ns to {band_mv:.3g} mV)", ""]
        lines += table(["Node"] + corners, settle_rows(good, lambda run, index: settle_cell(run.result.first[index])))
        lines += ["", f"## Bias nodes after the second edge (ns to {band_mv:.3g} mV)", ""]
        lines += table(["Node"] + corners, settle_rows(good, lambda run, index: settle_cell(run.result.second[index])))
        sleep = good[0].result.wakeups.second.edge_ns - good[0].result.fall_ns
        lines += ["", "## Node levels (V)", "",
                  f"Each cell gives the final level, the level {REST_LEAD * 1e9:.3g} ns before the first edge "
                  f"(its rest in power-down) and the level {REST_LEAD * 1e9:.3g} ns before the second edge, "
                  f"after {sleep:.0f} ns of power-down.", ""]
        lines += table(["Node"] + corners, settle_rows(good, lambda run, index: (
            f"{fixed(run.result.first[index].final_v, 3)} / {fixed(run.result.first[index].rest_v, 3)} / "
            f"{fixed(run.result.second[index].rest_v, 3)}")))
        lines += ["", "## Bias replica gm/Id (1/V)", "",
                  "From the reference run's last point. The replica runs at the core's current densities, "
                  f"so gm/Id times {band_mv:.3g} mV is the relative current error that the band leaves.", ""]
        lines += table(["Device (gate node)"] + corners,
                       [[DEVICES[device]] + [f"{run.gm_id[device]:.2f}" for run in good] for device in REPLICA])

    lines += ["", "## Failed runs", ""]
    if failed:
        lines += [f"- {run.corner}: {run.error}" for run in failed]
    else:
        lines += ["Every run finished and was measured."]
    return "\n".join(lines) + "\n"


# PLOT

def draw(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    good = [run for run in records if not run.error]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, index, title in zip(axes, (0, 1), ("First wake-up", "Second wake-up")):
        axis.axhspan(-SETTLE_DB, SETTLE_DB, color="0.9")
        for run in good:
            time, gain = run.tracks[index]
            keep = (time >= 0) & (time <= PLOT_SPAN_NS * 1e-9)
            axis.plot(time[keep] * 1e9, gain[keep], label=run.corner, linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.set_xlim(0, PLOT_SPAN_NS)
        axis.set_ylim(-6, 2)
        axis.set_xlabel("Window end after EN edge (ns)", fontsize=8)
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("Gain less final gain (dB)", fontsize=8)
    axes[1].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record of the toggled wake-up runs")
    parser.add_argument("runs", type=Path)
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--plot", type=Path)
    options = parser.parse_args(argv)

    try:
        about = read_about(options.runs)
    except ValueError as error:
        print(f"wakeup_records: {error}", file=sys.stderr)
        return 1
    records = [read_run(options.runs, corner) for corner in about["corners"]]

    plot = None
    if options.plot and any(not run.error for run in records):
        options.plot.parent.mkdir(parents=True, exist_ok=True)
        draw(records, options.plot)
        plot = Path(os.path.relpath(options.plot.resolve(), options.table.resolve().parent))
    options.table.parent.mkdir(parents=True, exist_ok=True)
    options.table.write_text(markdown(options.runs, about, records, plot))

    for run in records:
        if run.error:
            print(f"wakeup_records: {run.corner}: {run.error}", file=sys.stderr)
    print(f"wakeup_records: {len(records) - sum(bool(run.error) for run in records)} of {len(records)} "
          f"corners recorded in {options.table}")
    return 1 if any(run.error for run in records) else 0


if __name__ == "__main__":
    sys.exit(main())
