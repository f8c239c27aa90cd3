#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jarmix.records import commit, fixed, last_words, netlist, printed, read_about, relative, table  # noqa: E402

BENCH = "startup"
ROW = "startup_quad"
FIGURES = ("quad_ma", "idd_ma", "core_ua", "core_start_us", "ramp_us")


@dataclass
class Run:
    corner: str
    ramp_s: float
    folder: Path = None
    netlist: str = ""
    figures: dict = None

    @property
    def name(self):
        return f"{self.corner}, ramp {self.ramp_s * 1e6:g} us"


@dataclass
class Results:
    runs: list = field(default_factory=list)
    failures: list = field(default_factory=list)


# RUN FOLDERS

def ramps_of(about):
    try:
        ramps = [float(word) for word in about["ramps"].split(",")]
    except ValueError:
        raise ValueError(f"ramps {about['ramps']!r} are not numbers") from None
    if not ramps or not all(math.isfinite(ramp) and ramp > 0 for ramp in ramps):
        raise ValueError(f"ramps {about['ramps']!r} are not positive times")
    return sorted(ramps)


def folders(runs, corner):
    """The run folders of one corner by their ramp, which signoff puts in each folder's name."""
    found = {}
    for path in sorted((runs / corner / "spec" / BENCH).glob(f"{corner}_ramp_*")):
        try:
            found[float(path.name.removeprefix(f"{corner}_ramp_"))] = path
        except ValueError:
            raise ValueError(f"{path}: no ramp in the folder's name") from None
    return found


def read_run(run, results):
    try:
        run.netlist = netlist(run.folder / "cells.spice")
        figures = printed(run.folder / "run.log", FIGURES)
    except (OSError, ValueError) as error:
        results.failures.append(f"{run.name}: {error}")
        return
    if not math.isclose(figures["ramp_us"], run.ramp_s * 1e6, rel_tol=1e-6):
        results.failures.append(f"{run.name}: the deck ran a {figures['ramp_us']:g} us ramp")
        return
    run.figures = figures


def read(runs, about):
    results = Results()
    ramps = ramps_of(about)
    for corner in about["corners"]:
        status = runs / f"{corner}.status"
        try:
            code = status.read_text().strip()
        except OSError:
            code = None
        corner_runs = [Run(corner, ramp) for ramp in ramps]
        results.runs += corner_runs
        if code is None:
            results.failures.append(f"{corner}: no exit status, the runs did not finish")
        elif code != "0":
            # A missed limit also ends signoff sim with 1, so the figures are still read
            results.failures.append(f"{corner}: signoff sim exited with {code}: {last_words(runs / f'{corner}.log')}")
        try:
            found = folders(runs, corner)
        except ValueError as error:
            results.failures.append(f"{corner}: {error}")
            continue
        for run in corner_runs:
            match = [ramp for ramp in found if math.isclose(ramp, run.ramp_s, rel_tol=1e-6)]
            if not match:
                results.failures.append(f"{run.name}: no run folder under {relative(runs / corner)}")
                continue
            run.folder = found.pop(match[0])
            read_run(run, results)
        for ramp in found:
            results.failures.append(f"{corner}: a run at a ramp of {ramp * 1e6:g} us, which the about file "
                                    "does not list")
    return results


def row_bound(config):
    with open(ROOT / config, "rb") as handle:
        specs = [spec for spec in tomllib.load(handle).get("spec", []) if spec.get("name") == ROW]
    if len(specs) != 1 or "min" not in specs[0]:
        raise ValueError(f"{config}: no row {ROW} with a min")
    return specs[0]["min"]


# RECORD

def netlist_text(runs):
    kinds = {}
    for run in runs:
        if run.figures is not None:
            kinds.setdefault(run.netlist, []).append(run.name)
    if not kinds:
        return "No run was read, so no netlist is known."
    if len(kinds) == 1:
        return f"Every run that was read simulated the same netlist, from its cell file: {next(iter(kinds))}."
    return "The runs simulated different netlists, from their cell files: " + "; ".join(
        f"{kind} ({', '.join(names)})" for kind, names in kinds.items()) + "."


def markdown(runs, about, results, bound):
    rows = []
    for run in results.runs:
        cells = [run.corner, f"{run.ramp_s * 1e6:g}"]
        if run.figures is None:
            cells += ["failed", "", "", ""]
        else:
            figures = run.figures
            cells += [fixed(figures["quad_ma"]), fixed(figures["idd_ma"]), fixed(figures["core_ua"], 1),
                      fixed(figures["core_start_us"])]
        cells.append(f"`{relative(run.folder)}`" if run.folder else "")
        rows.append(cells)

    lines = [
        "# Start-up on slow and fast supply ramps",
        "",
        f"Generated by `bench/ramps_record.py` (`make ramps`) at commit {commit()} from the runs in "
        f"`{relative(runs)}` (bench `{BENCH}` of `{about['config']}`, run at commit {about['commit']}). "
        "Do not edit by hand.",
        "",
        "The start-up bench ramps VDD from zero with EN tied to it and every node at zero, and runs on for 10 us "
        "after the ramp. The currents are means over its last microsecond. The quad current a side is the IF "
        "header's current less what the baseband inputs draw, halved. A bleed loop that latched with the bleed "
        "taking the whole input current leaves it near zero while the supply current looks normal. The core start "
        "is the time from the start of the ramp at which the core device of the bias reaches half its final "
        f"current. The sign-off row `{ROW}` holds the quad current after the bench's own 10 us ramp to at least "
        f"{bound:g} mA a side.",
        "",
        netlist_text(results.runs),
        "",
    ]
    lines += table(["Corner", "Ramp (us)", "Quad current a side (mA)", "Supply current (mA)", "Core current (uA)",
                    "Core start (us)", "Run folder"], rows)
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in results.failures] or ["Every run finished and printed every figure."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record of the start-up runs on supply ramps")
    parser.add_argument("runs", type=Path)
    parser.add_argument("--table", type=Path, required=True)
    options = parser.parse_args(argv)

    try:
        about = read_about(options.runs, ["ramps"])
        bound = row_bound(about["config"])
        results = read(options.runs, about)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"ramps_record: {error}", file=sys.stderr)
        return 1

    options.table.parent.mkdir(parents=True, exist_ok=True)
    options.table.write_text(markdown(options.runs, about, results, bound))
    for failure in results.failures:
        print(f"ramps_record: {failure}", file=sys.stderr)
    read_runs = sum(run.figures is not None for run in results.runs)
    print(f"ramps_record: {read_runs} of {len(results.runs)} runs recorded in {options.table}")
    return 1 if results.failures else 0


if __name__ == "__main__":
    sys.exit(main())
