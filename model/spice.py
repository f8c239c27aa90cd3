import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


class RawError(ValueError):
    pass


# Lines of an ngspice log that void a run, although ngspice may still exit with 0
FAILURES = re.compile(r"^\s*error\b|simulation interrupted|aborted|timestep too small|"
                      r"no such vector|is not a valid|unknown subckt|could not find|cannot find|"
                      r"unable to find", re.IGNORECASE)


# RUNS

def run_deck(folder, name, text, timeout=900):
    """Write NAME.sp into folder and run it there with ngspice in batch mode, one thread."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: no end after {timeout} s") from None
    log.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURES.search(line):
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    return log


# ASCII RAW FILES

class Plot:
    def __init__(self, source, names, values, kind):
        self.source = str(source)
        self.names = names
        self.kind = kind
        self.vectors = {}
        for index, name in enumerate(names):
            # Repeated names (noise parts listed twice) keep their first column
            self.vectors.setdefault(name, values[:, index])

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def _key(self, name):
        # ngspice wraps a vector made by let in v() or i() by its type when it writes it
        for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
            if key in self.vectors:
                return key
        return None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise RawError(f"{self.source}: no vector {name!r}")
        return self.vectors[key]

    def __contains__(self, name):
        return self._key(name) is not None


def _number(token, complex_values, source):
    try:
        if complex_values:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawError(f"{source}: not a number: {token!r}") from None


def read_raw(path):
    """One plot of an ngspice ASCII raw file (set filetype=ascii, write)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RawError(f"{path}: cannot read ({error})") from None

    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise RawError(f"{path}: no Variables section")

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        flags = header["Flags"]
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable count, point count or flags") from None
    if count < 1 or points < 1:
        raise RawError(f"{path}: {count} variables and {points} points")

    names = []
    for line in lines[start:start + count]:
        tokens = line.split()
        if len(tokens) < 3:
            raise RawError(f"{path}: garbled variable line {line!r}")
        names.append(tokens[1].lower())
    if len(lines) <= start + count or lines[start + count].strip() != "Values:":
        raise RawError(f"{path}: no Values section after {count} variables")

    complex_values = "complex" in flags
    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise RawError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    table = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is labelled {row[0]!r}")
        table[point] = [_number(token, complex_values, path) for token in row[1:]]
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: a value is not finite")
    return Plot(path, names, table, header.get("Plotname", ""))


# NOISE CONTRIBUTIONS

def noise_densities(plot):
    """Output noise density squared (V^2/Hz) of each noise source of a noise plot, at each frequency.

    ngspice lists each source's total as onoise_NAME and its parts as onoise_NAME_PART. The totals must add
    up to onoise_spectrum, so no part is counted twice.
    """
    names = [name[len("onoise_"):] for name in plot.names if name.startswith("onoise_")]
    if "spectrum" not in names:
        raise RawError(f"{plot.source}: no onoise_spectrum")
    names = [name for name in dict.fromkeys(names) if name != "spectrum"]
    known = set(names)
    totals = [name for name in names
              if not any(name.startswith(other + "_") for other in known if other != name)]
    if not totals:
        raise RawError(f"{plot.source}: no noise source")

    densities = {name: np.abs(plot[f"onoise_{name}"]) ** 2 for name in totals}
    spectrum = np.abs(plot["onoise_spectrum"]) ** 2
    if not np.allclose(sum(densities.values()), spectrum, rtol=1e-6, atol=0):
        raise RawError(f"{plot.source}: the sources do not add up to onoise_spectrum")
    return densities
