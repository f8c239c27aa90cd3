#!/usr/bin/env python3
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from jarmix.records import commit, fixed, netlist, read_about, relative, table  # noqa: E402
from jarmix.spectrum import RecordError, read_record  # noqa: E402
from model.band import FIGURES, LO_POINTS, RECORD  # noqa: E402

CONFIG = "signoff/jarmix.toml"
TRANSISTOR_LO = (800e6, 2400e6, 3000e6, 5000e6)
SIGNOFF_LO = 2400e6
GAIN_TOLERANCE_DB = 1.0
TABLE = ROOT / "doc" / "records" / "band.md"
GAIN_PLOT = ROOT / "doc" / "band_gain.png"
FIGURE_PLOT = ROOT / "doc" / "band_figures.png"


# RUNS

@dataclass
class Run:
    name: str
    bench: str
    corner: str
    at: str = ""

    def arguments(self):
        # The two-tone bench also feeds a row of mismatch samples, which signoff sim runs unless told not to
        return [self.bench, "--corner", self.corner, "--samples", "0"] + (["--at", self.at] if self.at else [])

    def command(self, folder):
        return f"signoff sim {CONFIG} {' '.join(self.arguments())} -j 1 --out {folder}/{self.name}"

    def files(self, folder):
        """The run's own folder, which signoff names after the corner and any parameter set with --at."""
        found = [path for path in (folder / self.name / "spec" / self.bench).glob(f"{self.corner}*")
                 if path.is_dir() and "_sample_" not in path.name]
        if len(found) != 1:
            raise ValueError(f"{len(found)} run folders of {self.name} under {folder / self.name}, 1 expected")
        return found[0]


def twotone(lo, corner="typical"):
    suffix = "" if corner == "typical" else f"_{corner}"
    return Run(f"twotone_lo{lo / 1e6:.0f}{suffix}", "twotone", corner, f"flo={lo / 1e9:g}e9")


def runs(corners):
    """The model first at typical, then the transistor points, then the model and the two-tone bench at the
    sign-off LO at the other corners."""
    ordered = sorted(corners, key=lambda corner: corner != "typical")
    model = [Run(f"model_{corner}", "model_band", corner) for corner in ordered]
    transistor = [twotone(lo) for lo in TRANSISTOR_LO] + [Run("s11_typical", "s11", "typical")]
    return model[:1] + transistor + model[1:] + [twotone(SIGNOFF_LO, corner) for corner in ordered[1:]]


# READING

@dataclass
class Results:
    failures: list = field(default_factory=list)
    model: dict = field(default_factory=dict)  # corner -> rows of band.csv
    twotone: dict = field(default_factory=dict)  # (corner, LO) -> figures of the post script
    s11: tuple = None  # frequencies, complex S11
    netlists: dict = field(default_factory=dict)  # run name -> description of its cells


def values_of(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def read_model(run, files, results):
    rows = list(csv.DictReader(open(files / RECORD)))
    if [float(row["lo_hz"]) for row in rows] != [float(lo) for lo in LO_POINTS]:
        raise ValueError(f"{files / RECORD} does not hold the LO points {LO_POINTS}")
    for row in rows:
        if row["error"]:
            results.failures.append(f"{run.name}: LO at {float(row['lo_hz']) / 1e9:.4g} GHz: {row['error']}")
    results.model[run.corner] = rows


def read_twotone(run, files, results):
    lo = float(run.at.split("=")[1])
    records = [read_record(files / f"twotone_p{phase}.txt") for phase in (0, 180)]
    for record in records:
        if not np.allclose(record["lo"], lo):
            raise RecordError(f"{record.source}: the deck ran at LO {record['lo'][0]:.6g} Hz, not {lo:.6g} Hz")
    figures = values_of(files / "post.log")
    for name in ("cg_db", "iip3_dbm"):
        if name not in figures:
            raise ValueError(f"{files / 'post.log'} has no {name}")
    results.twotone[(run.corner, lo)] = figures


def read_s11(run, files, results):
    record = read_record(files / "s11.txt", axis="frequency")
    results.s11 = (record.time, record["s11_re"] + 1j * record["s11_im"])


def read(folder, corners):
    results = Results()
    readers = {"model_band": read_model, "twotone": read_twotone, "s11": read_s11}
    for run in runs(corners):
        status = folder / f"{run.name}.rc"
        if not status.is_file():
            results.failures.append(f"{run.name}: never ran ({status} is missing)")
            continue
        code = status.read_text().strip()
        if code != "0":
            results.failures.append(f"{run.name}: signoff sim exited with {code}, see {folder / run.name}.log")
        try:
            files = run.files(folder)
            readers[run.bench](run, files, results)
            results.netlists[run.name] = netlist(files / "cells.spice")
        except (OSError, ValueError, KeyError) as error:
            results.failures.append(f"{run.name}: {error}")
    return results


# RECORD

def db(value):
    return 20 * math.log10(abs(value))


def model_value(rows, lo, name):
    for row in rows:
        if round(float(row["lo_hz"])) == round(lo) and row.get(name):
            return float(row[name])
    return None


def transistor_s11(results, rf):
    """S11 of the s11 bench at rf, or at the end of its sweep when rf lies beyond it."""
    if results.s11 is None:
        return None, None
    frequencies, s11 = results.s11
    at = min(max(rf, frequencies[0]), frequencies[-1])
    value = np.interp(at, frequencies, s11.real) + 1j * np.interp(at, frequencies, s11.imag)
    return db(value), at


def s11_note(results):
    if results.s11 is None:
        return "The S11 bench was not read, so no S11 is compared."
    start, stop = results.s11[0][0], results.s11[0][-1]
    beyond = [lo + 10e6 for lo in TRANSISTOR_LO if not start <= lo + 10e6 <= stop]
    text = f"The S11 bench sweeps {start / 1e9:.3g} to {stop / 1e9:.3g} GHz"
    if not beyond:
        return text + ", which holds every point."
    points = ", ".join(f"{rf / 1e9:.3g}" for rf in beyond)
    if len(beyond) == 1:
        return text + f", so the point at {points} GHz takes the value at the nearer end of the sweep."
    return text + f", so the points at {points} GHz take the value at the nearer end of the sweep."


def comparison(results):
    rows, met = [], True
    typical = results.model.get("typical", [])
    for lo in TRANSISTOR_LO:
        rf = lo + 10e6
        figures = results.twotone.get(("typical", lo), {})
        gain = (model_value(typical, lo, "cg_db"), figures.get("cg_db"))
        iip3 = (model_value(typical, lo, "iip3_dbm"), figures.get("iip3_dbm"))
        s11_transistor, at = transistor_s11(results, rf)
        s11 = (model_value(typical, lo, "s11_db"), s11_transistor)
        differences = [None if None in pair else pair[0] - pair[1] for pair in (gain, iip3, s11)]
        if differences[0] is None:
            verdict, met = "not compared", False
        elif abs(differences[0]) <= GAIN_TOLERANCE_DB:
            verdict = "pass"
        else:
            verdict, met = "fail", False
        note = "" if at is None or abs(at - rf) < 1 else f" (at {at / 1e9:.3g} GHz)"
        rows.append([f"{lo / 1e9:.2f}", f"{rf / 1e9:.2f}", fixed(gain[0]), fixed(gain[1]), fixed(differences[0]),
                     fixed(iip3[0]), fixed(iip3[1]), fixed(differences[1]), fixed(s11[0]), fixed(s11[1]) + note,
                     fixed(differences[2]), verdict])
    return rows, met


def corner_comparison(corners, results):
    """Gain and IIP3 at the sign-off LO at every corner, model against the two-tone bench."""
    rows = []
    for corner in sorted(corners, key=lambda corner: corner != "typical"):
        model_rows = results.model.get(corner, [])
        figures = results.twotone.get((corner, SIGNOFF_LO), {})
        cells = []
        for name, figure in (("cg_db", "cg_db"), ("iip3_dbm", "iip3_dbm")):
            pair = (model_value(model_rows, SIGNOFF_LO, name), figures.get(figure))
            cells += [*pair, None if None in pair else pair[0] - pair[1]]
        rows.append([corner] + [fixed(value) for value in cells])
    return rows


def write_table(folder, corners, results, path=TABLE):
    about = read_about(folder)
    lines = [
        "# Band sweep",
        "",
        f"Generated by `bench/band_record.py` (`make band`) at commit {commit()} from the runs in "
        f"`{relative(folder)}`, run at commit {about['commit']}. Do not edit by hand.",
        "",
    ]
    lines += table(["Run", "Command", "Netlist"],
                   [[run.name, f"`{run.command(relative(folder))}`", results.netlists.get(run.name, "not read")]
                    for run in runs(corners)])
    lines += [
        "",
        "The model runs its block extraction at each LO, with the RF 10 MHz above it. Gain is the conversion gain "
        "of the model, S11 comes from the SP admittance and the DC block against the 100 ohm differential source, "
        "IIP3 is read as the two-tone bench reads it (tones at LO + 10 MHz and LO + 30 MHz, -25 dBm) and NF is the "
        "model's DSB estimate. The transistor points are the two-tone bench with its LO moved and the S11 bench, "
        "both on the netlists named above.",
        "",
        "## Model against the transistors at typical",
        "",
    ]
    rows, met = comparison(results)
    lines += table(["LO (GHz)", "RF (GHz)", "Gain model (dB)", "Gain transistors (dB)", "Difference (dB)",
                    "IIP3 model (dBm)", "IIP3 transistors (dBm)", "Difference (dB)", "S11 model (dB)",
                    "S11 transistors (dB)", "Difference (dB)", f"Gain within {GAIN_TOLERANCE_DB:g} dB"], rows)
    lines += ["", s11_note(results), ""]
    lines += [f"## Model against the transistors at {SIGNOFF_LO / 1e9:g} GHz, every corner", ""]
    lines += table(["Corner", "Gain model (dB)", "Gain transistors (dB)", "Difference (dB)", "IIP3 model (dBm)",
                    "IIP3 transistors (dBm)", "Difference (dB)"], corner_comparison(corners, results))
    lines.append("")

    for corner in sorted(results.model, key=lambda corner: corner != "typical"):
        rows = []
        for row in results.model[corner]:
            values = [model_value([row], float(row["lo_hz"]), name) for name in FIGURES]
            rows.append([f"{float(row['lo_hz']) / 1e9:.2f}", f"{float(row['rf_hz']) / 1e9:.2f}"]
                        + [fixed(value) for value in values])
        lines += [f"## Model at {corner}", ""]
        lines += table(["LO (GHz)", "RF (GHz)", "Gain (dB)", "S11 (dB)", "IIP3 (dBm)", "NF DSB (dB)"], rows)
        lines.append("")

    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in results.failures] or ["None of the runs failed."]
    if not met:
        lines += ["", f"The model does not meet every transistor point within {GAIN_TOLERANCE_DB:g} dB of gain."]
    lines += ["", "![Model gain against the RF frequency](../band_gain.png)", "",
              "![Model IIP3, NF and S11 against the RF frequency](../band_figures.png)", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return met


# PLOTS

def curves(results, name):
    out = {}
    for corner, rows in results.model.items():
        points = [(float(row["rf_hz"]) / 1e9, float(row[name])) for row in rows if row.get(name)]
        if points:
            out[corner] = np.array(points)
    return out


COLOURS = {"typical": "black", "slow_cold": "tab:blue", "slow_hot": "tab:orange", "fast_hot": "tab:green"}


def draw(results, folder, gain_plot=GAIN_PLOT, figure_plot=FIGURE_PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    source = f"make band, runs in {relative(folder)} at commit {read_about(folder)['commit']}"

    def model_lines(axis, name):
        for corner, points in sorted(curves(results, name).items(), key=lambda item: item[0] == "typical"):
            width = 1.8 if corner == "typical" else 0.9
            axis.plot(points[:, 0], points[:, 1], label=f"model, {corner}", color=COLOURS.get(corner),
                      linewidth=width)

    def transistor_points(axis, name):
        labelled = set()
        for (corner, lo), figures in sorted(results.twotone.items()):
            typical = corner == "typical"
            label = "transistors, typical" if typical else "transistors, other corners"
            axis.plot((lo + 10e6) / 1e9, figures[name], "o" if typical else "s",
                      label=None if label in labelled else label, color="tab:red" if typical else COLOURS.get(corner),
                      markeredgecolor="black", markeredgewidth=0.5)
            labelled.add(label)

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    model_lines(axis, "cg_db")
    transistor_points(axis, "cg_db")
    axis.set(xlabel="RF frequency (GHz)", ylabel="Conversion gain (dB)", xlim=(0.75, 5.05))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.text(0.01, 0.01, source, fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(gain_plot)
    plt.close(figure)

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.0), dpi=100)
    for axis, name, label in zip(axes, ("iip3_dbm", "nf_dsb_db", "s11_db"),
                                 ("IIP3 (dBm)", "DSB noise figure (dB)", "S11 (dB)")):
        model_lines(axis, name)
        axis.set(xlabel="RF frequency (GHz)", ylabel=label, xlim=(0.75, 5.05))
        axis.grid(alpha=0.3)
    transistor_points(axes[0], "iip3_dbm")
    if results.s11 is not None:
        frequencies, s11 = results.s11
        axes[2].plot(frequencies / 1e9, 20 * np.log10(np.abs(s11)), color="tab:red", linewidth=1,
                     label="transistors, typical (S11 bench)")
    for axis in (axes[0], axes[2]):
        axis.legend(fontsize=6)
    figure.text(0.01, 0.01, source, fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(figure_plot)
    plt.close(figure)


def main(arguments):
    if len(arguments) >= 2 and arguments[0] == "jobs":
        for run in runs(arguments[1:]):
            print(run.name, *run.arguments())
        return 0
    if len(arguments) >= 3 and arguments[0] == "record":
        folder, corners = Path(arguments[1]).resolve(), arguments[2:]
        results = read(folder, corners)
        try:
            met = write_table(folder, corners, results)
            draw(results, folder)
        except ValueError as error:
            print(f"band_record: {error}", file=sys.stderr)
            return 1
        print(f"band_record: wrote {TABLE.relative_to(ROOT)}, {GAIN_PLOT.relative_to(ROOT)} and "
              f"{FIGURE_PLOT.relative_to(ROOT)}")
        for failure in results.failures:
            print(f"band_record: {failure}", file=sys.stderr)
        return 0 if met and not results.failures else 1
    print("usage: band_record.py jobs CORNER... | record FOLDER CORNER...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
