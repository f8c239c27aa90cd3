import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jarmix.spectrum import read_record
from jarmix.twotone import SETTLE, WINDOW, measure, record_lo, record_pin_dbm, split_bins

ROOT = Path(__file__).resolve().parent.parent
PINS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "TRIMS")
MAGNITUDE_BITS = 6
LIMIT = 2 ** MAGNITUDE_BITS - 1
CODES_FILE = ROOT / "bench" / "trim_codes.txt"
PROBE = 16  # probe codes of the search, 0.8 % of the load conductance each way
CODE_LINE = re.compile(r"^\s*(\d+)\s+(-?\d+)\s*$")


class TrimError(ValueError):
    pass


# CODES

def pin_levels(code):
    """Logic level of each TRIM pin for a signed code, in the order of PINS."""
    if not isinstance(code, int) or abs(code) > LIMIT:
        raise TrimError(f"code {code!r} is not an integer within +-{LIMIT}")
    magnitude = abs(code)
    return tuple((magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)) + (int(code < 0),)


def read_codes(path=CODES_FILE):
    """Seed to code, from a file of 'seed code' lines under comment lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read ({error})") from None
    codes = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = CODE_LINE.match(line)
        if not match:
            raise TrimError(f"{path}:{number}: not a 'seed code' line: {line.strip()!r}")
        seed, code = int(match.group(1)), int(match.group(2))
        if seed in codes:
            raise TrimError(f"{path}:{number}: seed {seed} listed twice")
        if abs(code) > LIMIT:
            raise TrimError(f"{path}:{number}: code {code} outside +-{LIMIT}")
        codes[seed] = code
    if not codes:
        raise TrimError(f"{path}: no code")
    return codes


def write_codes(path, codes, about):
    lines = [f"# {line}" for line in about] + ["# seed code"]
    lines += [f"{seed} {codes[seed]}" for seed in sorted(codes)]
    Path(path).write_text("\n".join(lines) + "\n")


# FIT OF THE 20 MHZ BIN

@dataclass
class Fit:
    """Both complex parts of the 20 MHz bin as straight lines in the code, and the fundamental."""
    im2: complex
    im2_slope: complex
    lo2: complex
    lo2_slope: complex
    fundamental: float
    pin_dbm: float
    worst_residual: float  # largest misfit of a measured part, relative to that part

    def iip2_dbm(self, code):
        product = abs(self.im2 + self.im2_slope * code) + abs(self.lo2 + self.lo2_slope * code)
        return self.pin_dbm + 20 * math.log10(self.fundamental / product)

    def best_code(self, limit=LIMIT):
        return max(range(-limit, limit + 1), key=lambda code: (self.iip2_dbm(code), -abs(code)))


def fit(points, pin_dbm):
    """Least-squares lines through (code, Parts) points, at least two distinct codes."""
    codes = np.array([code for code, _ in points], dtype=float)
    if len(set(codes)) < 2:
        raise TrimError(f"a fit needs two codes or more, got {sorted(set(codes))}")
    basis = np.column_stack([np.ones_like(codes), codes])
    lines, residual = {}, 0.0
    for name in ("im2", "lo2"):
        values = np.array([getattr(parts, name) for _, parts in points], dtype=complex)
        solution = np.linalg.lstsq(basis, values, rcond=None)[0]
        lines[name] = solution
        scale = max(np.max(np.abs(values)), 1e-30)
        residual = max(residual, float(np.max(np.abs(basis @ solution - values)) / scale))
    fundamental = float(np.mean([parts.fundamental for _, parts in points]))
    return Fit(complex(lines["im2"][0]), complex(lines["im2"][1]), complex(lines["lo2"][0]),
               complex(lines["lo2"][1]), fundamental, pin_dbm, residual)


# DECKS

def inline(path, seen=()):
    """A bench file with its .include lines of project files replaced by their text."""
    path = Path(path)
    if path in seen:
        raise TrimError(f"{path} includes itself")
    out = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            out.append(inline(ROOT / match.group(1), seen + (path,)))
        else:
            out.append(line)
    return "\n".join(out)


def twotone_deck(header, netlist, codes, tag):
    """The two-tone pair of the twotone bench at each code in turn, in one run, so one seed keeps one draw."""
    stop = SETTLE + WINDOW
    runs = []
    for code in codes:
        for phase in (0, 180):
            runs.append(f"""alterparam code={code}
alterparam ph2={phase}
reset
tran 2p {stop:.6g} 0 5p
linearize
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let lo = 0 * vif + flo_hz
let arf = 0 * vif + arf_v
wrdata {record_name(tag, code, phase)} vif vrf lo arf""")
    pins = " ".join(PINS)
    return f"""jarmix trim: two-tone pairs at TRIM codes {' '.join(str(code) for code in codes)}
.include {header}
.include {netlist}
.include {ROOT / 'ip' / 'jarmix.sp'}
{inline(ROOT / 'bench' / 'twotone_sources.sp')}
{inline(ROOT / 'bench' / 'trim_pins.sp')}
.csparam flo_hz={{flo}}
.csparam arf_v={{arf}}
xdut VDD 0 EN RFP RFN LOP LON IFP IFN {pins} jarmix

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn)
""" + "\n\n".join(runs) + """
.endc
.end
"""


def record_name(tag, code, phase):
    return f"{tag}_c{code}_p{phase}.txt".replace("-", "m")


def read_pair(folder, tag, code):
    records = [read_record(Path(folder) / record_name(tag, code, phase)) for phase in (0, 180)]
    return records


def pair_parts(folder, tag, code):
    records = read_pair(folder, tag, code)
    lo, pin_dbm = record_lo(*records), record_pin_dbm(*records)
    return split_bins(*records, lo=lo)[2], pin_dbm


def pair_figures(folder, tag, code):
    records = read_pair(folder, tag, code)
    return measure(*records, pin_dbm=record_pin_dbm(*records), lo=record_lo(*records))


# SIMULATION UNDER SIGNOFF

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError(f"{', '.join(missing)} not set; the trim benches run under signoff with samples")
    try:
        seed = int(os.environ["SIGNOFF_SEED"])
    except ValueError:
        raise TrimError(f"SIGNOFF_SEED is {os.environ['SIGNOFF_SEED']!r}") from None
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), \
        Path(os.environ["SIGNOFF_DIR"]), seed


def simulate(folder, header, netlist, codes, tag):
    from model.spice import run_deck  # the model's runner: batch mode, one thread, failures read from the log
    run_deck(folder, tag, twotone_deck(header, netlist, codes, tag), timeout=3600)


def search(folder, header, netlist):
    """Code zero and two probes, a fit, then the predicted code and its neighbours; at most seven pairs."""
    measured = {}

    def run(codes, tag):
        codes = [code for code in dict.fromkeys(codes) if code not in measured and abs(code) <= LIMIT]
        if codes:
            simulate(folder, header, netlist, codes, tag)
            for code in codes:
                measured[code] = pair_parts(folder, tag, code)

    run([0, PROBE, -PROBE], "probe")
    pin_dbm = measured[0][1]
    first = fit([(code, parts) for code, (parts, _) in measured.items()], pin_dbm)
    predicted = first.best_code()
    run([predicted - 1, predicted, predicted + 1], "near")

    # Refit on the points nearest the null, where the bin is smallest and a curvature matters most
    nearest = sorted(measured, key=lambda code: abs(code - predicted))[:3]
    second = fit([(code, measured[code][0]) for code in nearest], pin_dbm)
    run([second.best_code()], "check")

    iip2 = {code: parts.iip2_dbm(pin) for code, (parts, pin) in measured.items()}
    best = max(iip2, key=lambda code: (iip2[code], -abs(code)))
    return {"code": best, "iip2_dbm": iip2[best], "iip2_zero_dbm": iip2[0], "predicted": predicted,
            "iip2_predicted_dbm": first.iip2_dbm(predicted), "fit_residual": first.worst_residual,
            "pairs": len(measured), "iip2_by_code": {str(code): value for code, value in sorted(iip2.items())}}


def cpu_seconds():
    import resource
    import time
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def main_search():
    header, netlist, folder, seed = environment()
    result = search(folder, header, netlist) | {"seed": seed}
    (folder / "trim.json").write_text(json.dumps(result, indent=1))
    for name in ("code", "iip2_dbm", "iip2_zero_dbm", "predicted", "iip2_predicted_dbm", "fit_residual", "pairs"):
        print(f"{name} = {result[name]:.6g}")
    print(f"cpu_s = {cpu_seconds():.2f}")


def main_rows(codes_file=CODES_FILE):
    header, netlist, folder, seed = environment()
    codes = read_codes(codes_file)
    if seed not in codes:
        raise TrimError(f"{codes_file}: no code for seed {seed}")
    code = codes[seed]
    simulate(folder, header, netlist, [code], "trimmed")
    figures = pair_figures(folder, "trimmed", code)
    print(f"code = {code}")
    print(figures.report())
    print(f"cpu_s = {cpu_seconds():.2f}")


# CODE FILE FROM A SEARCH RUN

def gather(run_folder):
    """Each sample's search result under a signoff run folder of the search bench."""
    results = {}
    folders = sorted(Path(run_folder).glob("*_sample_*"))
    if not folders:
        raise TrimError(f"{run_folder}: no sample folder")
    for sample in folders:
        path = sample / "trim.json"
        try:
            result = json.loads(path.read_text())
            seed, code = int(result["seed"]), int(result["code"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise TrimError(f"{path}: no search result ({error})") from None
        if abs(code) > LIMIT or seed in results:
            raise TrimError(f"{path}: code {code} or seed {seed} is not valid")
        results[seed] = result
    return results


def record_table(results, run):
    lines = ["# Trim search", "", f"Generated by `python3 -m jarmix.trim codes` from {run}.", "",
             "| Seed | IIP2 at code 0 (dBm) | Fitted code | Fitted IIP2 (dBm) | Code | Trimmed IIP2 (dBm) | Pairs |",
             "|---|---|---|---|---|---|---|"]
    for seed in sorted(results):
        result = results[seed]
        lines.append(f"| {seed} | {result['iip2_zero_dbm']:+.2f} | {result['predicted']} | "
                     f"{result['iip2_predicted_dbm']:+.2f} | {result['code']} | {result['iip2_dbm']:+.2f} | "
                     f"{result['pairs']} |")
    worst_zero = min(result["iip2_zero_dbm"] for result in results.values())
    worst = min(result["iip2_dbm"] for result in results.values())
    lines += ["", f"Worst of {len(results)}: {worst_zero:+.2f} dBm at code 0, {worst:+.2f} dBm trimmed.", ""]
    return "\n".join(lines)


def main_codes(arguments):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m jarmix.trim codes")
    parser.add_argument("run", help="folder of the search bench's samples, such as build/sim/trim/spec/trim_search")
    parser.add_argument("codes", help="code file to write")
    parser.add_argument("--record", help="Markdown record to write")
    parser.add_argument("--about", default="", help="run and commit, for the files' headers")
    options = parser.parse_args(arguments)
    results = gather(options.run)
    write_codes(options.codes, {seed: result["code"] for seed, result in results.items()},
                ["Generated by python3 -m jarmix.trim codes (make trim) from the trim search; do not edit.",
                 options.about or options.run])
    if options.record:
        Path(options.record).write_text(record_table(results, options.about or options.run))
    print(record_table(results, options.about or options.run))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    commands = {"search": lambda: main_search(), "rows": lambda: main_rows(),
                "codes": lambda: main_codes(arguments[1:])}
    if not arguments or arguments[0] not in commands:
        print(f"usage: python3 -m jarmix.trim {{{','.join(commands)}}}", file=sys.stderr)
        return 2
    try:
        commands[arguments[0]]()
    except (TrimError, ValueError, OSError, RuntimeError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
