#!/usr/bin/env python3
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jarmix.records import commit, fixed, last_words, netlist, printed, read_about, relative, table  # noqa: E402
from jarmix.spectrum import read_record  # noqa: E402
from jarmix.twotone import record_lo  # noqa: E402

CONFIG = "signoff/jarmix.toml"
CROSSINGS = "crossings/jarmix_crossings.toml"
BAND_LO = 5e9
SIGNOFF_LO = 2.4e9
SAMPLES = 8
AIM_MARGIN_DB = 1.0
TABLE = ROOT / "doc" / "records" / "band5.md"
FIGURES = ("cg_db", "iip2_dbm", "iip3_dbm")


# RUNS

@dataclass
class Run:
    name: str
    config: str
    corner: str
    lo: float
    samples: int = 0

    def arguments(self):
        return [self.config, "twotone", "--corner", self.corner, "--samples", str(self.samples),
                "--at", f"flo={self.lo / 1e9:g}e9"]

    def command(self, folder):
        return f"signoff sim {' '.join(self.arguments())} -j 1 --out {folder}/{self.name}"


def crossing_corners(config=CROSSINGS):
    with open(ROOT / config, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise ValueError(f"{config}: no corner")
    return corners


def runs(corners):
    """The seeds first, since they run one after the other in one job, then the crossings at both LOs."""
    seeds = [Run(f"seeds_lo{BAND_LO / 1e6:.0f}", CONFIG, "typical", BAND_LO, SAMPLES)]
    crossings = [Run(f"lo{lo / 1e6:.0f}_{corner}", CROSSINGS, corner, lo)
                 for lo in (BAND_LO, SIGNOFF_LO) for corner in corners]
    return seeds + crossings


# LIMITS

def bound(config, row, key="min"):
    """A row's bound from a configuration or the file that it includes."""
    path = ROOT / config
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    specs = [spec for spec in data.get("spec", []) if spec.get("name") == row]
    if not specs and "include" in data:
        return bound(data["include"], row, key)
    if len(specs) != 1 or key not in specs[0]:
        raise ValueError(f"{config}: no row {row} with a {key}")
    return float(specs[0][key])


@dataclass(frozen=True)
class Limits:
    gain_db: float
    iip3_dbm: float
    iip2_dbm: float


def limits():
    return Limits(bound(CROSSINGS, "cg"), bound(CROSSINGS, "iip3"), bound(CONFIG, "iip2"))


# READING

@dataclass
class Point:
    """One two-tone pair: a corner of the crossings, or one seed."""
    label: str
    folder: Path
    figures: dict = None


@dataclass
class Results:
    failures: list = field(default_factory=list)
    crossings: dict = field(default_factory=dict)  # (corner, LO) -> Point
    seeds: list = field(default_factory=list)
    nominal: Point = None  # the seeds' corner without mismatch
    netlists: dict = field(default_factory=dict)  # run name -> description of its cells


def read_point(point, lo, results):
    try:
        figures = printed(point.folder / "post.log", FIGURES)
        records = [read_record(point.folder / f"twotone_p{phase}.txt") for phase in (0, 180)]
        ran = record_lo(*records)
    except (OSError, ValueError) as error:
        results.failures.append(f"{point.label}: {error}")
        return
    if not math.isclose(ran, lo, rel_tol=1e-9):
        results.failures.append(f"{point.label}: the deck ran its LO at {ran / 1e9:.6g} GHz, not {lo / 1e9:g} GHz")
        return
    point.figures = figures


def run_folders(folder, run):
    """The run folders under one run's output, which signoff names after the corner, any --at and the sample."""
    found = sorted(path for path in (folder / run.name / "spec" / "twotone").glob(f"{run.corner}*")
                   if path.is_dir())
    nominal = [path for path in found if "_sample_" not in path.name]
    samples = {}
    for path in found:
        if "_sample_" in path.name:
            text = path.name.rsplit("_sample_", 1)[1]
            if not text.isdigit():
                raise ValueError(f"{path}: no sample number in the folder's name")
            samples[int(text)] = path
    return nominal, samples


def read(folder, corners):
    results = Results()
    for run in runs(corners):
        status = folder / f"{run.name}.rc"
        try:
            code = status.read_text().strip()
        except OSError:
            results.failures.append(f"{run.name}: never ran ({relative(status)} is missing)")
            continue
        if code != "0":
            # A missed row also ends signoff sim with 1, so the figures are still read
            results.failures.append(f"{run.name}: signoff sim exited with {code}: "
                                    f"{last_words(folder / f'{run.name}.log')}")
        try:
            nominal, samples = run_folders(folder, run)
            if run.samples:
                if sorted(samples) != list(range(1, run.samples + 1)):
                    raise ValueError(f"samples {sorted(samples)} under {relative(folder / run.name)}, "
                                     f"1 to {run.samples} expected")
                cells = samples[1] / "cells.spice"
            else:
                if len(nominal) != 1:
                    raise ValueError(f"{len(nominal)} run folders under {relative(folder / run.name)}, 1 expected")
                cells = nominal[0] / "cells.spice"
            results.netlists[run.name] = netlist(cells)
        except (OSError, ValueError) as error:
            results.failures.append(f"{run.name}: {error}")
            continue
        if run.samples:
            if len(nominal) == 1:
                results.nominal = Point(f"{run.name}: no mismatch", nominal[0])
                read_point(results.nominal, run.lo, results)
            for number, path in sorted(samples.items()):
                point = Point(f"{run.name}: sample {number}", path)
                read_point(point, run.lo, results)
                results.seeds.append(point)
        else:
            point = Point(run.name, nominal[0])
            read_point(point, run.lo, results)
            results.crossings[(run.corner, run.lo)] = point
    return results


# FIGURES

def worst(points, name):
    """The point with the lowest figure of those read, or None."""
    found = [point for point in points if point is not None and point.figures is not None]
    return min(found, key=lambda point: point.figures[name]) if found else None


def margin(value, limit):
    return None if value is None else value - limit


def figure(point, name):
    return None if point is None or point.figures is None else point.figures[name]


@dataclass
class Summary:
    label: str
    point: object
    value: float
    limit: float

    @property
    def margin(self):
        return margin(self.value, self.limit)

    @property
    def met(self):
        return self.value is not None and self.value >= self.limit

    @property
    def aimed(self):
        return self.value is not None and self.margin >= AIM_MARGIN_DB


def summaries(corners, results, bounds):
    out = []
    for lo in (BAND_LO, SIGNOFF_LO):
        points = [results.crossings.get((corner, lo)) for corner in corners]
        for name, limit, what in (("cg_db", bounds.gain_db, "gain"), ("iip3_dbm", bounds.iip3_dbm, "IIP3")):
            point = worst(points, name)
            out.append(Summary(f"{what} at LO {lo / 1e9:g} GHz, worst of the crossings", point,
                               figure(point, name), limit))
    point = worst(results.seeds, "iip2_dbm")
    out.append(Summary(f"IIP2 at LO {BAND_LO / 1e9:g} GHz, worst of {SAMPLES} seeds at typical", point,
                       figure(point, "iip2_dbm"), bounds.iip2_dbm))
    return out


def complete(corners, results):
    """Whether every point that the record needs was read."""
    return (len(results.seeds) == SAMPLES and all(point.figures is not None for point in results.seeds)
            and all(results.crossings.get((corner, lo)) is not None
                    and results.crossings[(corner, lo)].figures is not None
                    for corner in corners for lo in (BAND_LO, SIGNOFF_LO)))


# RECORD

def number(value, sign=False):
    return fixed(value, 2, sign)


def where(point):
    if point is None:
        return "not read"
    return point.label


def markdown(folder, about, corners, results, bounds):
    lines = [
        "# Band to 5 GHz at the crossings and over the seeds",
        "",
        f"Generated by `bench/band5_record.py` (`make band5`) at commit {commit()} from the runs in "
        f"`{relative(folder)}`, run at commit {about['commit']}. Do not edit by hand.",
        "",
        f"Every run is the two-tone bench with its LO moved by `--at flo` and the tones at LO + 10 MHz and LO + "
        f"30 MHz, -25 dBm each. The crossings are the {len(corners)} corners of `{CROSSINGS}` with no mismatch, "
        f"at LO {BAND_LO / 1e9:g} GHz and at the sign-off LO of {SIGNOFF_LO / 1e9:g} GHz. The seeds are "
        f"signoff's {SAMPLES} fixed mismatch seeds of `{CONFIG}` at typical, at LO {BAND_LO / 1e9:g} GHz. The "
        f"rows are the specification's: gain at least {bounds.gain_db:g} dB, IIP3 at least {bounds.iip3_dbm:g} "
        f"dBm and IIP2 at least {bounds.iip2_dbm:+g} dBm. The aim is {AIM_MARGIN_DB:g} dB of margin on gain and "
        "IIP3 at every crossing at both LOs.",
        "",
    ]
    lines += table(["Run", "Command", "Netlist"],
                   [[run.name, f"`{run.command(relative(folder))}`", results.netlists.get(run.name, "not read")]
                    for run in runs(corners)])

    lines += ["", "## Summary", ""]
    rows = []
    for summary in summaries(corners, results, bounds):
        if summary.value is None:
            verdict = "not read"
        elif not summary.met:
            verdict = "row missed"
        elif summary.label.startswith("IIP2") or summary.aimed:
            verdict = "met"
        else:
            verdict = f"met, under the {AIM_MARGIN_DB:g} dB aim"
        aim = "" if summary.label.startswith("IIP2") else number(margin(summary.margin, AIM_MARGIN_DB), True)
        rows.append([summary.label, where(summary.point), number(summary.value), f"{summary.limit:g}",
                     number(summary.margin, True), aim, verdict])
    lines += table(["Figure", "Where", "Value", "Row", "Margin (dB)", "Margin less the aim (dB)", "Verdict"], rows)

    lines += ["", "## Crossings", ""]
    rows = []
    for corner in corners:
        cells = [corner]
        for lo in (BAND_LO, SIGNOFF_LO):
            point = results.crossings.get((corner, lo))
            gain, iip3 = figure(point, "cg_db"), figure(point, "iip3_dbm")
            cells += [number(gain), number(margin(gain, bounds.gain_db), True), number(iip3),
                      number(margin(iip3, bounds.iip3_dbm), True)]
        rows.append(cells)
    header = ["Corner"]
    for lo in (BAND_LO, SIGNOFF_LO):
        header += [f"Gain at {lo / 1e9:g} GHz (dB)", "Margin (dB)", f"IIP3 at {lo / 1e9:g} GHz (dBm)", "Margin (dB)"]
    lines += table(header, rows)

    lines += ["", f"## Seeds at LO {BAND_LO / 1e9:g} GHz, typical", ""]
    rows = [[point.label.rsplit(": ", 1)[-1], number(figure(point, "iip2_dbm")),
             number(margin(figure(point, "iip2_dbm"), bounds.iip2_dbm), True), number(figure(point, "cg_db")),
             number(figure(point, "iip3_dbm"))] for point in results.seeds]
    lines += table(["Seed", "IIP2 (dBm)", "Margin (dB)", "Gain (dB)", "IIP3 (dBm)"], rows)
    if results.nominal is not None and results.nominal.figures is not None:
        lines += ["", f"Without mismatch the same run gives IIP2 {number(figure(results.nominal, 'iip2_dbm'), True)} "
                      f"dBm at typical."]

    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in results.failures] or ["None of the runs failed."]
    missed = [summary.label for summary in summaries(corners, results, bounds) if summary.value is not None
              and not summary.met]
    if missed:
        lines += ["", "Rows missed: " + "; ".join(missed) + "."]
    return "\n".join(lines) + "\n"


def record(folder, path=TABLE):
    """Writes the record and returns whether every point was read and every row met."""
    about = read_about(folder)
    corners = about["corners"]
    bounds = limits()
    results = read(folder, corners)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(markdown(folder, about, corners, results, bounds))
    met = all(summary.met for summary in summaries(corners, results, bounds))
    return results, met and complete(corners, results) and not results.failures


def main(arguments):
    try:
        if arguments == ["jobs"]:
            for run in runs(crossing_corners()):
                print(run.name, *run.arguments())
            return 0
        if arguments == ["corners"]:
            print(*crossing_corners())
            return 0
        if len(arguments) in (2, 3) and arguments[0] == "record":
            path = Path(arguments[2]) if len(arguments) == 3 else TABLE
            results, passed = record(Path(arguments[1]).resolve(), path)
            for failure in results.failures:
                print(f"band5_record: {failure}", file=sys.stderr)
            print(f"band5_record: wrote {relative(path)}" + ("" if passed else "; a run failed or a row is missed"))
            return 0 if passed else 1
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"band5_record: {error}", file=sys.stderr)
        return 1
    print("usage: band5_record.py jobs | corners | record FOLDER [TABLE]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
