# ==============================================================================
# datasheet_tables.py    electrical characteristics tables from a sign-off run
# ==============================================================================

import argparse
import csv
import math
import os
import re
import sys
import tomllib

COLUMNS = ("row", "where", "value", "unit", "netlist")

# Command benches simulate no netlist of the configuration, so their view
# cannot be read from the run and is named here.
COMMAND_VIEWS = {
    "model":     "model",
    "sequencer": "RTL",
    "flow":      "routed netlist",
}

WHERE = re.compile(
    r"(?P<corner>[A-Za-z0-9_]+)"
    r"(?: sample (?P<sample>[0-9]+))?"
    r"(?P<at>(?: [A-Za-z_][A-Za-z0-9_]*=[^ ,]+)*)"
    r"(?:, (?P<statistic>[a-z0-9/]+) of (?P<count>[0-9]+) samples)?")


class Failure(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_config(path, seen=()):
    if path in seen:
        raise Failure(f"{path} includes itself")
    if not os.path.isfile(path):
        raise Failure(f"no configuration at {path}")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise Failure(f"{path}: {error}")

    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = []
    for include in includes:
        parts += read_config(include, seen + (path,))
    return parts + [(path, data)]


def load_config(path):
    config = {"path": path, "corners": {}, "specs": {}, "benches": {}}
    for source, data in read_config(path):
        for corner in data.get("corner", []):
            config["corners"].setdefault(corner["name"], corner)
        for bench in data.get("bench", []):
            config["benches"][bench["name"]] = bench
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise Failure(f"{source}: row {spec['name']} has no limit")
            spec = dict(spec, source=source)
            spec["locked"] = source.endswith(".limits.toml")
            spec["bench"] = spec["figure"].split(".")[0]
            config["specs"][spec["name"]] = spec
    if not config["corners"]:
        raise Failure(f"{path} defines no corner")
    return config


# ------------------------------------------------------------------------------
# Values of one run
# ------------------------------------------------------------------------------

def extracted_cells(values_path):
    folder = os.path.join(os.path.dirname(os.path.dirname(values_path)), "netlists")
    if not os.path.isdir(folder):
        raise Failure(f"no netlists folder beside {values_path}, so the view is unknown")
    return sorted(name[:-len(".spice")] for name in os.listdir(folder)
                  if name.endswith(".spice") and not name.endswith(".schematic.spice"))


def read_values(config, values_path):
    if not os.path.isfile(values_path):
        raise Failure(f"no values at {values_path}")
    with open(values_path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise Failure(f"{values_path} is empty")
    header = lines[0]
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise Failure(f"{values_path} has no column {', '.join(missing)}")
    index = {column: header.index(column) for column in COLUMNS}

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{values_path}:{number}"
        if len(fields) != len(header):
            raise Failure(f"{place}: {len(fields)} fields, expected {len(header)}")
        line = {column: fields[index[column]] for column in COLUMNS}

        spec = config["specs"].get(line["row"])
        if spec is None:
            raise Failure(f"{place}: row {line['row']!r} is not in {config['path']}")
        where = WHERE.fullmatch(line["where"])
        if where is None:
            raise Failure(f"{place}: cannot read where {line['where']!r}")
        if where["corner"] not in config["corners"]:
            raise Failure(f"{place}: corner {where['corner']!r} is not in {config['path']}")
        try:
            value = float(line["value"])
        except ValueError:
            raise Failure(f"{place}: value {line['value']!r} is not a number")
        if not math.isfinite(value):
            raise Failure(f"{place}: value {line['value']!r} is not finite")
        if line["unit"] != spec.get("unit", ""):
            raise Failure(f"{place}: unit {line['unit']!r}, the row has {spec.get('unit', '')!r}")
        if line["netlist"] not in ("schematic", "layout", "configured"):
            raise Failure(f"{place}: unknown netlist {line['netlist']!r}")

        values.append({"spec": spec, "corner": where["corner"], "value": value,
                       "netlist": line["netlist"]})
    if not values:
        raise Failure(f"{values_path} holds no values")
    return values


def read_pending(path):
    if not os.path.isfile(path):
        raise Failure(f"no pending list at {path}")
    items = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split(None, 1)
            if len(fields) != 2:
                raise Failure(f"{path}:{number}: an item without a reason")
            items.append(fields)
    return items


# ------------------------------------------------------------------------------
# Cells of the tables
# ------------------------------------------------------------------------------

def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(spec, values):
    return min(values, key=lambda value: margin(spec, value))


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    digits = 2 - math.floor(math.log10(abs(value)))
    return f"{value:.{digits}f}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def parameter_text(spec):
    text = spec.get("about", spec["name"])
    conditions = []
    for name, setting in spec.get("at", {}).items():
        unit = {"temp": " C", "vdd": " V"}.get(name)
        conditions.append(f"{setting:g}{unit}" if unit else f"{name} = {setting}")
    if "samples" in spec:
        statistic = spec.get("statistic", "worst")
        conditions.append(f"{statistic} of {spec['samples']} samples")
    if conditions:
        text += f" ({', '.join(conditions)})"
    return text[0].upper() + text[1:]


def view_text(spec, netlists, drawn, benches):
    bench = benches.get(spec["bench"], {})
    if "command" in bench:
        if spec["bench"] not in COMMAND_VIEWS:
            raise Failure(f"no view is known for the command bench {spec['bench']}")
        return COMMAND_VIEWS[spec["bench"]]
    views = []
    if "layout" in netlists:
        views.append("extracted")
    if "schematic" in netlists:
        views.append(f"schematic, extracted {', '.join(drawn)}" if drawn else "schematic")
    return "; ".join(views)


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def gather(runs):
    rows = []
    corners = []
    for config, values_path in runs:
        values = read_values(config, values_path)
        drawn = extracted_cells(values_path) if any(
            value["netlist"] == "schematic" for value in values) else []
        for name in config["corners"]:
            if name not in corners and any(value["corner"] == name for value in values):
                corners.append(name)

        for name, spec in config["specs"].items():
            own = [value for value in values if value["spec"] is spec]
            # A run with --corner may hold a row at corners outside its own,
            # and those figures are shown too.
            allowed = list(spec.get("corners", config["corners"]))
            for value in own:
                if value["corner"] not in allowed:
                    allowed.append(value["corner"])
            cells = {}
            for corner in allowed:
                found = [value["value"] for value in own if value["corner"] == corner]
                cells[corner] = number(worst(spec, found)) if found else "no figure"
            netlists = {value["netlist"] for value in own}
            rows.append({
                "spec":   spec,
                "config": config,
                "cells":  cells,
                "view":   view_text(spec, netlists, drawn, config["benches"]) if own else "not run",
            })
    return rows, corners


def table(title, introduction, rows, corners):
    shown = [corner for corner in corners if any(corner in row["cells"] for row in rows)]
    lines = [introduction, "", f".. list-table:: {title}", "   :header-rows: 1", ""]
    header = ["Row", "Parameter", "Limit"] + shown + ["View"]
    body = [header]
    for row in rows:
        spec = row["spec"]
        body.append([f"``{spec['name']}``", escape(parameter_text(spec)),
                     escape(limit_text(spec))]
                    + [row["cells"].get(corner, "") for corner in shown]
                    + [row["view"]])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines + [""]


def corner_table(runs, corners, run_name):
    definitions = {}
    for config, _ in runs:
        for name, corner in config["corners"].items():
            definitions.setdefault(name, corner)
    lines = [f"The corners held by the {escape(run_name)} are given below.", "",
             ".. list-table:: Corners", "   :header-rows: 1", "",
             "   * - Corner", "     - Process", "     - Supply (V)",
             "     - Temperature (C)", "     - Resistors and capacitors"]
    for name in corners:
        corner = definitions[name]
        passives = corner.get("res", "nominal")
        if corner.get("cap", passives) != passives:
            passives = f"{passives} R, {corner['cap']} C"
        lines += [f"   * - {name}", f"     - {corner['process']}",
                  f"     - {corner['vdd']:g}", f"     - {corner['temp']:g}",
                  f"     - {passives}"]
    return lines + [""]


def pending_table(items):
    lines = ["Every item below is open. Its reason is given as the pending list "
             "of the sign-off states it.", "",
             ".. list-table:: Open items", "   :header-rows: 1", "",
             "   * - Item", "     - Reason"]
    for key, reason in items:
        lines += [f"   * - ``{key}``", f"     - {escape(reason)}"]
    return lines + [""]


def render(runs, run_name, pending):
    rows, corners = gather(runs)
    if not corners:
        raise Failure("the run holds no corner")

    def is_deck(row):
        return "deck" in row["config"]["benches"].get(row["spec"]["bench"], {})

    specification = [row for row in rows if row["spec"]["locked"] and is_deck(row)
                     and not row["spec"].get("stretch")]
    own = [row for row in rows if not row["spec"]["locked"] and is_deck(row)
           and not row["spec"].get("stretch")]
    stretch = [row for row in rows if is_deck(row) and row["spec"].get("stretch")]
    logic = [row for row in rows if not is_deck(row)]

    sources = ", ".join(path for _, path in runs)
    lines = [
        ".. " + "=" * 76,
        ".. datasheet_tables.rst    generated by scripts/datasheet_tables.py",
        ".. " + "=" * 76,
        "",
        f".. Generated from the values of the {run_name} ({sources}).",
        ".. Regenerate it with scripts/datasheet_tables.py rather than editing it.",
        "",
    ]
    lines += [".. part: characteristics", ""]
    lines += corner_table(runs, corners, run_name)

    run = escape(run_name)
    lines += table(
        "Specification",
        f"The rows of the specification are given below, from the {run}. A row with "
        "mismatch samples shows the worst sample at each corner.",
        specification, corners)
    if own:
        lines += table(
            "Own rows",
            f"The project adds the rows below, from the same run.",
            own, corners)
    if stretch:
        lines += table(
            "Stretch rows",
            f"Stretch rows are printed and gate nothing. Their figures from the same "
            "run are given below.",
            stretch, corners)
    if logic:
        lines += table(
            "Model and logic",
            "The model and the sequencer are judged by command benches, which run "
            "once and print their figures at tt. Their rows from the same run are "
            "given below.",
            logic, corners)
    lines += [".. part: open items", ""]
    lines += pending_table(pending)
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(
        description="electrical characteristics tables from signoff's values.csv")
    parser.add_argument("--run", required=True,
                        help='the run, as the datasheet names it ("CI run of commit 1234567")')
    parser.add_argument("--values", nargs=2, action="append", required=True,
                        metavar=("CONFIG", "VALUES_CSV"),
                        help="a configuration and the values.csv of its run")
    parser.add_argument("--pending", required=True, help="the pending list of the sign-off")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv[1:])

    try:
        runs = [(load_config(config), values) for config, values in arguments.values]
        text = render(runs, arguments.run, read_pending(arguments.pending))
    except (Failure, KeyError, TypeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    temporary = arguments.output + ".partial"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
