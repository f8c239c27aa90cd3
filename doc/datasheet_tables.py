#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jarmix.records import fixed, table  # noqa: E402

SCRIPT = "doc/datasheet_tables.py"

BEGIN = re.compile(r"^<!-- generated (\w+): (.*) -->$")
END = "<!-- end of generated {} -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RULE = re.compile(r"^:?-+:?$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
AT = re.compile(r"^(\S+)((?: \w+=\S+)+)$")
GOAL = re.compile(r"^spec\.(\w+) - spec\.(\w+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

DECIMALS = {"dB": 2, "dBm": 2, "mW": 2, "mA": 2, "ns": 0, "mV": 0, "deg": 0}
UNITS = {"ua": "uA", "deg": "deg", "db": "dB", "ma": "mA", "mv": "mV", "ns": "ns"}
COLUMNS_PER_TABLE = 6


class TableError(Exception):
    pass


# CONFIGURATION

def load_config(path):
    corners, specs, goals = [], [], []
    files = config_files(Path(path), set())
    for data in files:
        corners += data.get("corner", [])
        specs += data.get("spec", [])
        goals += data.get("goal", [])

    order = {}
    for spec in specs:
        if spec["name"] in order:
            raise TableError(f"{path}: row {spec['name']} defined twice")
        if "statistic" in spec:
            raise TableError(f"{path}: row {spec['name']} has a statistic, which these tables do not show")
        if "min" not in spec and "max" not in spec:
            raise TableError(f"{path}: row {spec['name']} has no limit")
        if not spec.get("about"):
            raise TableError(f"{path}: row {spec['name']} has no about, by which signoff's table names it")
        order[spec["name"]] = spec
    for goal in goals:
        if not goal.get("figure"):
            raise TableError(f"{path}: a goal has no figure")
    if not corners:
        raise TableError(f"{path}: no corner")
    return {"name": files[-1].get("name", Path(path).stem), "corners": [corner["name"] for corner in corners],
            "specs": order, "goals": goals}


def config_files(path, seen):
    if path in seen:
        raise TableError(f"{path}: included twice")
    seen.add(path)
    try:
        with open(ROOT / path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error

    # included files come first, as signoff lists their rows
    included = data.get("include", [])
    files = []
    for name in [included] if isinstance(included, str) else included:
        files += config_files(Path(name), seen)
    return files + [data]


# VALUES

def read_values(path, config):
    names = config["corners"]
    specs = config["specs"]
    figures = {name: {} for name in specs}
    try:
        handle = open(ROOT / path, newline="")
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header {header}, expected {','.join(HEADER)}")
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{line}: {len(fields)} fields, expected {len(HEADER)}")
            row, where, text, unit, netlist = fields
            if row not in specs:
                raise TableError(f"{path}:{line}: row {row} is not in the configuration")
            if unit != specs[row].get("unit", ""):
                raise TableError(f"{path}:{line}: unit {unit!r} for row {row}, expected {specs[row].get('unit')!r}")
            if not netlist:
                raise TableError(f"{path}:{line}: no netlist")
            value = finite(text, f"{path}:{line}")
            corner, sample = place(where, specs[row], names, f"{path}:{line}")
            if sample in figures[row].setdefault(corner, {}):
                raise TableError(f"{path}:{line}: {row} at {where} is listed twice")
            figures[row][corner][sample] = value

    # every row at each of its corners, every sample of a sampled row
    for name, spec in specs.items():
        found = figures[name]
        if "samples" in spec:
            wanted = set(range(1, spec["samples"] + 1))
            if len(found) != 1 or set(next(iter(found.values()), {})) != wanted:
                raise TableError(f"{path}: row {name} lacks its {spec['samples']} samples at one corner")
        else:
            wanted = spec.get("corners", names)
            if set(found) != set(wanted):
                missing = sorted(set(wanted) - set(found))
                extra = sorted(set(found) - set(wanted))
                raise TableError(f"{path}: row {name} missing at {missing}, unexpected at {extra}")
        figures[name] = {corner: [samples[key] for key in sorted(samples)] for corner, samples in found.items()}
    return figures


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: value {text!r} is no number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: value {text!r} is not finite")
    return value


def place(where, spec, corners, context):
    match = SAMPLE.match(where)
    corner, sample = (match[1], int(match[2])) if match else (where, 0)
    corner = strip_at(corner, spec, context)
    if corner not in corners:
        raise TableError(f"{context}: corner {corner!r} is not in the configuration")
    if ("samples" in spec) != bool(match):
        raise TableError(f"{context}: {where!r} does not fit the samples of row {spec['name']}")
    return corner, sample


def strip_at(where, spec, context):
    """The corner of a row run at set parameters (signoff writes 'typical flo=5e9'), checked against its at."""
    wanted = spec.get("at", {})
    match = AT.match(where)
    if not match:
        if wanted:
            raise TableError(f"{context}: {where!r} lacks the parameters {wanted} of row {spec['name']}")
        return where
    found = dict(word.split("=", 1) for word in match[2].split())
    try:
        same = found.keys() == wanted.keys() and all(float(found[key]) == float(wanted[key]) for key in found)
    except ValueError:
        same = False
    if not same:
        raise TableError(f"{context}: {where!r} does not fit the parameters {wanted} of row {spec['name']}")
    return match[1]


# SIGNOFF'S TABLE AND REPORT

def table_path(values):
    return Path(values).parent / "table.md"


def report_path(values):
    return Path(values).parent.parent / "report.json"


def read_table(values, config):
    path = table_path(values)
    try:
        lines = (ROOT / path).read_text().rstrip("\n").splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not lines or split_cells(lines[0]) != TABLE_HEADER:
        raise TableError(f"{path}: header {lines[0] if lines else ''!r}, expected | {' | '.join(TABLE_HEADER)} |")
    rule = split_cells(lines[1]) if len(lines) > 1 else None
    if rule is None or len(rule) != len(TABLE_HEADER) or not all(RULE.match(cell) for cell in rule):
        raise TableError(f"{path}:2: no rule under the header")

    described = {}
    for name, spec in config["specs"].items():
        if spec["about"] in described:
            raise TableError(f"{path}: rows {described[spec['about']]} and {name} share the about {spec['about']!r}")
        described[spec["about"]] = name

    found = {}
    for number_, line in enumerate(lines[2:], start=3):
        context = f"{path}:{number_}"
        fields = split_cells(line)
        if fields is None or len(fields) != len(TABLE_HEADER):
            raise TableError(f"{context}: unparsed line {line!r}")
        entry = dict(zip(TABLE_HEADER, fields))
        name = described.get(entry["Row"])
        if name is None:
            raise TableError(f"{context}: row {entry['Row']!r} matches no row of the configuration")
        if name in found:
            raise TableError(f"{context}: row {name} is listed twice")
        spec = config["specs"][name]
        if entry["Unit"] != spec.get("unit", ""):
            raise TableError(f"{context}: unit {entry['Unit']!r} for row {name}, expected {spec.get('unit')!r}")
        for column in ("Limit", "Status"):
            if not entry[column]:
                raise TableError(f"{context}: no {column} for row {name}")
        place(entry["Where"], spec, config["corners"], context)
        found[name] = {"limit": entry["Limit"], "worst": finite(entry["Worst"], context),
                       "where": entry["Where"], "status": entry["Status"]}

    missing = [name for name in config["specs"] if name not in found]
    if missing:
        raise TableError(f"{path}: no line for row {', '.join(missing)}")
    return found


def split_cells(line):
    line = line.strip()
    if len(line) < 2 or not line.startswith("|") or not line.endswith("|"):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_goals(values, config):
    path = report_path(values)
    try:
        with open(ROOT / path) as handle:
            report = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    name = lookup(path, report, "name")
    if name != config["name"]:
        raise TableError(f"{path}: report of {name!r}, expected {config['name']!r}")
    items = lookup(path, report, "checks", "goals", "items")
    if not isinstance(items, list):
        raise TableError(f"{path}: checks.goals.items is no list")

    goals = {}
    for goal in config["goals"]:
        figure = goal["figure"]
        value = lookup(path, report, "figures", figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{path}: figure {figure} is {value!r}, not a finite number")
        matches = [item for item in items if isinstance(item, dict) and item.get("name") == figure]
        if len(matches) != 1:
            raise TableError(f"{path}: {len(matches)} items of the goals check for {figure}, expected 1")
        status = matches[0].get("status")
        if not isinstance(status, str) or not status:
            raise TableError(f"{path}: the goals check item {figure} has no status")
        if matches[0].get("pending"):
            status += " (pending)"
        goals[figure] = {"value": value, "status": status}
    return goals


def lookup(path, data, *keys):
    for depth, key in enumerate(keys):
        if not isinstance(data, dict) or key not in data:
            raise TableError(f"{path}: no {' / '.join(keys[:depth + 1])}")
        data = data[key]
    return data


# LAYOUT

def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    if "max" in spec:
        return f"at most {number(spec['max'])}"
    return "none"


def number(value):
    return f"{value:g}"


def shown(value, unit, most=None):
    decimals = DECIMALS.get(unit)
    if decimals is None:
        decimals = 0 if value == 0 else max(0, 2 - math.floor(math.log10(abs(value))))
    if most is not None:
        decimals = min(decimals, most)
    return fixed(value, decimals)


def figure_label(spec):
    short = re.split(r", |; | \(", spec["about"], maxsplit=1)[0]
    return f"{short} ({spec['unit']})" if spec.get("unit") else short


def goal_terms(goal, config):
    match = GOAL.match(goal.get("value", ""))
    if not match or match[1] not in config["specs"] or match[2] not in config["specs"]:
        raise TableError(f"goal {goal.get('figure')}: value {goal.get('value')!r} is not spec.ROW - spec.ROW")
    return match[1], match[2]


def goal_unit(first, second):
    units = {first.get("unit"), second.get("unit")}
    if len(units) != 1:
        raise TableError(f"goal of {first['name']} and {second['name']}: units {sorted(units)} differ")
    unit = units.pop()
    return "dB" if unit == "dBm" else unit


# TABLES

def run_inputs(attributes):
    """The configuration, the run's figures and signoff's verdicts on them, and the files they came from."""
    config = load_config(attributes["config"])
    figures = read_values(attributes["values"], config)
    verdicts = read_table(attributes["values"], config)
    return config, figures, verdicts, [attributes["values"], table_path(attributes["values"])]


def corners_block(attributes):
    config, figures, verdicts, sources = run_inputs(attributes)
    names = config["corners"]
    lines = []
    for name, spec in config["specs"].items():
        cells = []
        for corner in names:
            values = figures[name].get(corner)
            if values is None:
                cells.append("")
            elif len(values) > 1:
                cells.append(f"{shown(verdicts[name]['worst'], spec['unit'])}, worst of {len(values)}")
            else:
                cells.append(shown(values[0], spec["unit"]))
        lines.append([f"`{name}`", figure_label(spec), verdicts[name]["limit"]] + cells + [verdicts[name]["status"]])
    out = table(["Row", "Figure", "Limit"] + names + ["Status"], lines, spaced=True)

    if config["goals"]:
        reached = read_goals(attributes["values"], config)
        sources.append(report_path(attributes["values"]))
        lines = []
        for goal in config["goals"]:
            first, second = goal_terms(goal, config)
            unit = goal_unit(config["specs"][first], config["specs"][second])
            result = reached[goal["figure"]]
            lines.append([f"`{goal['figure']}`", f"worst `{first}` less worst `{second}` ({unit})",
                          limit_text(goal), shown(result["value"], unit), result["status"]])
        out += [""] + table(["Goal", "Figure", "Limit", "Value", "Status"], lines, spaced=True)

    notes = fewer_corners(config)
    return sources, out + ([""] + notes if notes else [])


def fewer_corners(config):
    notes = []
    for name, spec in config["specs"].items():
        if "samples" in spec:
            notes.append(f"- `{name}` is judged on {spec['samples']} fixed-seed mismatch samples, "
                         "and the table shows signoff's worst of them.")
        elif "corners" in spec:
            left = [corner for corner in config["corners"] if corner not in spec["corners"]]
            reason = spec.get("reason", "no reason given in the configuration")
            notes.append(f"- `{name}` is not run at {', '.join(left)}: {reason}.")
    return notes


def samples_block(attributes):
    config, figures, verdicts, sources = run_inputs(attributes)
    specs = config["specs"]
    sampled = [name for name, spec in specs.items() if "samples" in spec]
    if not sampled:
        raise TableError(f"{attributes['config']}: no sampled row")
    count = {specs[name]["samples"] for name in sampled}
    if len(count) != 1:
        raise TableError(f"{attributes['config']}: sampled rows differ in their number of samples")
    count = count.pop()
    columns = {name: next(iter(figures[name].values())) for name in sampled}

    differences = []
    for goal in config["goals"]:
        first, second = goal_terms(goal, config)
        if first in columns and second in columns:
            differences.append((first, second, goal_unit(specs[first], specs[second]), goal["figure"]))
    reached = {}
    if differences:
        reached = read_goals(attributes["values"], config)
        sources.append(report_path(attributes["values"]))

    head = ["Sample"] + [f"`{name}` ({specs[name]['unit']})" for name in sampled]
    head += [f"`{first}` less `{second}` ({unit})" for first, second, unit, _ in differences]
    lines = []
    for index in range(count):
        cells = [str(index + 1)] + [shown(columns[name][index], specs[name]["unit"]) for name in sampled]
        cells += [shown(columns[first][index] - columns[second][index], unit)
                  for first, second, unit, _ in differences]
        lines.append(cells)

    # the goal's own figure stands under the differences, as it is worst less worst
    worst_cells = [f"worst of {count}"] + [shown(verdicts[name]["worst"], specs[name]["unit"]) for name in sampled]
    worst_cells += [shown(reached[figure]["value"], unit) for _, _, unit, figure in differences]
    where_cells = ["worst at"] + [verdicts[name]["where"] for name in sampled] + [""] * len(differences)
    return sources, table(head, lines + [worst_cells, where_cells], spaced=True)


def crossings_block(attributes):
    config, figures, verdicts, sources = run_inputs(attributes)
    specs = config["specs"]
    names = list(specs)
    for name in names:
        if "samples" in specs[name]:
            raise TableError(f"{attributes['config']}: sampled row {name} in a crossing table")

    out = []
    for start in range(0, len(names), COLUMNS_PER_TABLE):
        part = names[start:start + COLUMNS_PER_TABLE]
        head = ["Crossing"] + [f"`{name}` ({specs[name]['unit']})" for name in part]
        lines = [["limit"] + [verdicts[name]["limit"] for name in part]]
        for corner in config["corners"]:
            cells = [corner]
            for name in part:
                values = figures[name].get(corner)
                cells.append("" if values is None else shown(values[0], specs[name]["unit"]))
            lines.append(cells)
        lines.append(["worst"] + [shown(verdicts[name]["worst"], specs[name]["unit"]) for name in part])
        lines.append(["worst at"] + [verdicts[name]["where"] for name in part])
        lines.append(["status"] + [verdicts[name]["status"] for name in part])
        out += ([""] if out else []) + table(head, lines, spaced=True)

    notes = fewer_corners(config)
    return sources, out + ([""] + notes if notes else [])


def bench_block(attributes):
    config = load_config(attributes["config"])
    names = [name.strip() for name in attributes["figures"].split(",") if name.strip()]
    if not names:
        raise TableError("bench table with no figure")
    lines = []
    for corner in config["corners"]:
        path = attributes["logs"].format(corner=corner)
        try:
            text = (ROOT / path).read_text()
        except OSError as error:
            raise TableError(f"{path}: {error}") from error
        found = {}
        for number_, line in enumerate(text.splitlines(), start=1):
            match = FIGURE.match(line.strip())
            if not match:
                raise TableError(f"{path}:{number_}: unparsed line {line!r}")
            try:
                found[match[1]] = float(match[2]), places(match[2])
            except ValueError:
                raise TableError(f"{path}:{number_}: value {match[2]!r} is no number") from None
        cells = [corner]
        for name in names:
            if name not in found or not math.isfinite(found[name][0]):
                raise TableError(f"{path}: no finite figure {name}")
            cells.append(shown(found[name][0], unit_of(name), most=found[name][1]))
        lines.append(cells)
    head = ["Corner"] + [f"`{name}` ({unit_of(name)})" for name in names]
    return [attributes["logs"]], table(head, lines, spaced=True)


# decimals as printed, so that a table shows no digit that the log does not hold
def places(text):
    if "e" in text.lower():
        return None
    return len(text.partition(".")[2])


def unit_of(name):
    suffix = name.rsplit("_", 1)[-1]
    if suffix not in UNITS:
        raise TableError(f"figure {name}: no unit known for the suffix {suffix!r}")
    return UNITS[suffix]


BLOCKS = {
    "corners": (corners_block, {"values", "config", "run", "netlist"}),
    "samples": (samples_block, {"values", "config", "run", "netlist"}),
    "crossings": (crossings_block, {"values", "config", "run", "netlist"}),
    "bench": (bench_block, {"logs", "config", "figures", "run", "netlist"}),
}


# DOCUMENT

def parse_attributes(kind, text):
    attributes = {}
    try:
        words = shlex.split(text)
    except ValueError as error:
        raise TableError(f"generated {kind}: {error}") from error
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or key in attributes:
            raise TableError(f"generated {kind}: attribute {word!r} is not one key=value")
        attributes[key] = value
    wanted = BLOCKS[kind][1]
    if set(attributes) != wanted:
        raise TableError(f"generated {kind}: attributes {sorted(attributes)}, expected {sorted(wanted)}")
    return attributes


def source_line(sources, attributes):
    files = [f"`{source}`" for source in sources]
    listed = files[0] if len(files) == 1 else f"{', '.join(files[:-1])} and {files[-1]}"
    verdicts = ""
    if len(files) > 1:
        verdicts = " Row limits, worst values, goal values and every status below are taken from signoff's output."
    return (f"Generated by `{SCRIPT}` from {listed}, written by {attributes['run']} "
            f"({attributes['netlist']}).{verdicts} Edits here are lost when the script runs again.")


def fill(text):
    lines = text.splitlines()
    out = []
    index = 0
    blocks = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        index += 1
        match = BEGIN.match(line.strip())
        if not match:
            continue
        kind = match[1]
        if kind not in BLOCKS:
            raise TableError(f"line {index}: unknown table kind {kind!r}")
        attributes = parse_attributes(kind, match[2])
        end = END.format(kind)
        try:
            stop = next(position for position in range(index, len(lines)) if lines[position].strip() == end)
        except StopIteration:
            raise TableError(f"line {index}: no {end!r}") from None
        if any(BEGIN.match(lines[position].strip()) for position in range(index, stop)):
            raise TableError(f"line {index}: a generated block opens inside another")
        sources, block = BLOCKS[kind][0](attributes)
        out += ["", source_line(sources, attributes), ""] + block + ["", end]
        index = stop + 1
        blocks += 1
    if not blocks:
        raise TableError("no generated block")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's result tables from sign-off runs")
    parser.add_argument("document", type=Path)
    arguments = parser.parse_args()
    try:
        text = arguments.document.read_text()
        result = fill(text)
    except (OSError, TableError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    if result != text:
        arguments.document.write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
