import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# COMMIT

def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def head():
    return git("rev-parse", "--short", "HEAD") or "unknown"


def described():
    return git("describe", "--always", "--dirty") or "unknown"


def commit():
    # A record is written into doc/ before it is committed, so only changes outside doc/ mark the sources
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc")
    return head() + (" with uncommitted changes to the sources" if changed else "")


# PATHS

def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def last_words(path, count=3):
    try:
        lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return f"no log {path.name}"
    return " / ".join(lines[-count:]) or f"{path.name} is empty"


# RUN FILES

def read_about(runs, keys=()):
    """The about file that a make target leaves beside its runs: config, commit, corners and any further keys."""
    path = Path(runs) / "about"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    about = dict(line.split(" = ", 1) for line in lines if " = " in line)
    missing = {"config", "commit", "corners", *keys} - about.keys()
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))}")
    about["corners"] = about["corners"].split()
    if not about["corners"]:
        raise ValueError(f"{path}: no corner")
    return about


def leaves(path):
    """Each leaf of a run's cell file, in its order, and whether signoff took it from an extraction (Magic's or
    the project's own)."""
    found = {}
    # the project's own extraction carries its own "* NAME" line under signoff's header, which is the same leaf
    for name, mark in re.findall(r"^\* (\w+)(, extracted by .+)?$", Path(path).read_text(), re.MULTILINE):
        found[name] = found.get(name, False) or bool(mark)
    return list(found.items())


def netlist(path):
    found = leaves(path)
    extracted = [name for name, mark in found if mark]
    schematic = [name for name, mark in found if not mark]
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}; schematic {', '.join(schematic)}"


def printed(path, names):
    """Figures printed once each as name = number in a run's log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: {name} is {found[0]!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is {found[0]!r}")
    return values


# TEXT

def table(header, rows, spaced=False):
    rule = "| " + " | ".join(["---"] * len(header)) + " |" if spaced else "|" + "---|" * len(header)
    return ["| " + " | ".join(header) + " |", rule] + ["| " + " | ".join(row) + " |" for row in rows]


def fixed(value, digits=2, sign=False):
    # Rounding first keeps -0.004 from printing as -0.00
    if value is None or math.isnan(value):
        return "n/a"
    return f"{round(value, digits) + 0.0:{'+' if sign else ''}.{digits}f}"
