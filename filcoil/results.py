"""Sign-off results record"""

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from filcoil import wrdata
from filcoil.runs import CELLS_FILE, REPORT_FILE, SUBCKT, RunError, read_cells

CONFIGS = ("signoff/filcoil_lna.toml", "signoff/filcoil_lna_core.toml")
OUTPUT = Path("doc/results.md")
BUILD = Path("build/signoff")
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SPEC_CHECKS = ("spec",)
RUN_DECK = "run.sp"

# A parameter that a row's at key set, as values.csv writes it after the corner
CONDITION = re.compile(r"[A-Za-z_]\w*=\S+")

# These commands swap the leaf schematics, each with its wire estimate, for the
# netlist that signoff hands them, so their cells.spice does not say what ran.
SCHEMATIC_BENCHES = ("sparam_schematic", "nf_schematic", "bias_schematic", "codesign", "headroom")

# The model bench fits the Verilog-A model from block runs on its netlist and
# judges the model, so its figures are the model's.
MODEL_BENCHES = ("model",)

# Magic stamps each GDS with the time it was written, so a later make layout
# changes the hash of an unchanged layout. These inputs are listed, not compared.
UNCOMPARED_PREFIX = "build/"


class ResultsError(Exception):
    """A report, its tables or the checkout cannot give a record."""


# Configuration

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ResultsError(f"{path}: file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as fault:
        raise ResultsError(f"{path}: not TOML ({fault})") from None


def read_config(root, name):
    """Return the corners, benches, spec rows and library cells of a configuration and its includes."""
    corners, benches, rows, cells = [], [], [], []
    pending = [name]
    while pending:
        path = pending.pop(0)
        data = read_toml(root / path)
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
        for table, keys in (("corner", {"name"}), ("bench", {"name"}), ("spec", {"name", "figure"})):
            if any(not keys <= entry.keys() for entry in data.get(table, [])):
                raise ResultsError(f"{path}: a [[{table}]] has no {' or '.join(sorted(keys))}")
        corners += [corner["name"] for corner in data.get("corner", [])]
        benches += [bench["name"] for bench in data.get("bench", [])]
        rows += data.get("spec", [])
        cells += data.get("library", {}).get("cells", [])
    if not corners:
        raise ResultsError(f"{name}: no corners")
    return corners, benches, rows, cells


# Run folder

def read_report(folder):
    path = folder / REPORT_FILE
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ResultsError(f"{path}: file not found; run signoff first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as fault:
        raise ResultsError(f"{path}: not JSON ({fault})") from None
    if not isinstance(report, dict):
        raise ResultsError(f"{path}: not a report")
    for key in ("name", "verdict", "checks", "inputs", "not_run"):
        if key not in report:
            raise ResultsError(f"{path}: no '{key}'")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
        raise ResultsError(f"{path}: verdict {report['verdict']} is not that of a whole run")
    if report["not_run"]:
        raise ResultsError(f"{path}: checks not run: {', '.join(map(str, report['not_run']))}")
    if not isinstance(report["inputs"], dict) or not isinstance(report["checks"], dict):
        raise ResultsError(f"{path}: inputs or checks is not a table")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not {"status", "items", "notes"} <= check.keys():
            raise ResultsError(f"{path}: check {name} has no status, items or notes")
        if any(not isinstance(item, dict) or not {"name", "status"} <= item.keys() for item in check["items"]):
            raise ResultsError(f"{path}: an item of check {name} has no name or status")
    return report


def read_values(path, corners):
    """Return the figures of values.csv as {row: {corner: [values]}}."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ResultsError(f"{path}: file not found") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_COLUMNS:
        raise ResultsError(f"{path}: line 1: columns are not {','.join(VALUES_COLUMNS)}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_COLUMNS):
            raise ResultsError(f"{path}: line {number}: {len(fields)} fields, not {len(VALUES_COLUMNS)}")
        row, where, text = fields[:3]

        # Split off a mismatch sample, or the parameters that a row's at key set
        condition = ""
        if " sample " in where:
            corner = where.split(" sample ")[0]
        else:
            corner, _, condition = where.partition(" ")
            if condition and not all(CONDITION.fullmatch(part) for part in condition.split()):
                raise ResultsError(f"{path}: line {number}: '{condition}' is not a list of NAME=VALUE")
        if corner not in corners:
            raise ResultsError(f"{path}: line {number}: '{where}' is no corner of the configuration")
        value = wrdata.parse_number(path, number, text, ResultsError)
        values.setdefault(row, {}).setdefault(corner, []).append((value, condition))
    return values


def read_table(path):
    """Return the rows of signoff's table.md as dictionaries."""
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise ResultsError(f"{path}: file not found") from None

    def cells(line):
        # Split on the bars that are not escaped, as in "Greatest \|delta\|"
        parts = line.strip().replace("\\|", "\0").split("|")
        return [part.strip().replace("\0", "|") for part in parts[1:-1]]

    if len(lines) < 2 or cells(lines[0]) != TABLE_COLUMNS:
        raise ResultsError(f"{path}: line 1: columns are not {', '.join(TABLE_COLUMNS)}")
    table = []
    for number, line in enumerate(lines[2:], 3):
        fields = cells(line)
        if len(fields) != len(TABLE_COLUMNS):
            raise ResultsError(f"{path}: line {number}: {len(fields)} columns, not {len(TABLE_COLUMNS)}")
        table.append(dict(zip(TABLE_COLUMNS, fields)))
    return table


def deck_leaves(path, leaves):
    """Return the leaves that a deck run defines itself, which signoff left as schematics."""
    if not path.is_file():
        return ()
    names = {match.group(1) for match in map(SUBCKT.match, path.read_text(encoding="ascii", errors="replace").splitlines())
             if match}
    return tuple(leaf for leaf in leaves if leaf in names)


def bench_netlist(folder, bench, leaves):
    """Say whether a bench ran the schematics or the extracted cells, from each run's cells.spice and deck."""
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    paths = sorted((folder / "spec" / bench).glob(f"*/{CELLS_FILE}"))
    if not paths:
        raise ResultsError(f"{folder / 'spec' / bench}: no run folder with {CELLS_FILE}")
    found = set()
    for path in paths:
        try:
            extracted, schematic = read_cells(path)
        except RunError as error:
            raise ResultsError(str(error)) from None
        inline = deck_leaves(path.parent / RUN_DECK, leaves)
        found.add((extracted, tuple(dict.fromkeys(schematic + inline))))
    if len(found) > 1:
        raise ResultsError(f"{folder / 'spec' / bench}: runs simulated different cells")
    extracted, schematic = found.pop()
    if not extracted:
        netlist = "schematic"
    elif schematic:
        netlist = f"extracted ({', '.join(schematic)} schematic)"
    else:
        netlist = "extracted"
    if bench in MODEL_BENCHES:
        return f"model, fitted on the {netlist} netlist"
    return netlist


# Checkout

def git(root, *arguments):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise ResultsError(f"git {' '.join(arguments)} in {root}: {result.stderr.strip() or 'failed'}")
    return result.stdout


def checkout(root, output):
    """Return the commit and the changed files of the checkout, the record itself left out."""
    commit = git(root, "rev-parse", "HEAD").strip()
    changed = []
    for line in git(root, "status", "--porcelain", "--untracked-files=all").splitlines():
        name = line[3:]
        if (root / name).resolve() != output.resolve():
            changed.append(name)
    return commit, changed


def compare_inputs(root, report, source):
    """Check the report's inputs against the files now in the checkout."""
    uncompared = []
    for name, digest in sorted(report["inputs"].items()):
        if name.startswith(UNCOMPARED_PREFIX):
            uncompared.append(name)
            continue
        path = root / name
        try:
            now = hashlib.sha256(path.read_bytes()).hexdigest()
        except FileNotFoundError:
            raise ResultsError(f"{source}: input {name} is no longer in the checkout") from None
        if now != digest:
            raise ResultsError(f"{source}: {name} has changed since the run; run signoff again")
    return uncompared


# Record

def number(value):
    return f"{value:.5g}"


def corner_cell(values, samples):
    """Return one corner's cell from its (value, condition) pairs."""
    if values is None:
        return ""
    if any(condition for _, condition in values):
        return ", ".join(f"{number(value)} at {condition}" if condition else number(value)
                         for value, condition in values)
    figures = [value for value, _ in values]
    if len(figures) == 1 and not samples:
        return number(figures[0])
    return f"{number(min(figures))} to {number(max(figures))} ({len(figures)} samples)"


def escape(text):
    return str(text).replace("|", "\\|")


def config_section(root, config, folder, leaves):
    """Return the Markdown of one configuration's run, and the build inputs it did not compare."""
    corners, benches, rows, _ = read_config(root, config)
    report = read_report(folder)
    values = read_values(folder / "spec" / "values.csv", corners)
    table = read_table(folder / "spec" / "table.md")
    uncompared = compare_inputs(root, report, folder / REPORT_FILE)

    # Match signoff's table to the configuration's rows by their words
    by_about = {}
    for row in rows:
        about = row.get("about", row["name"])
        if about in by_about:
            raise ResultsError(f"{config}: rows {by_about[about]['name']} and {row['name']} have the same about")
        by_about[about] = row
    table_path = folder / "spec" / "table.md"
    if len(table) != len(rows):
        raise ResultsError(f"{table_path}: {len(table)} rows where {config} has {len(rows)}")
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise ResultsError(f"{folder / 'spec' / 'values.csv'}: row {unknown[0]} is in no [[spec]] of {config}")
    spec_items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}

    lines = [f"## {report['name']}", "",
             f"`signoff run {config}` ended with SIGNOFF {report['verdict']} (signoff {report.get('version', 'of unknown version')}).", ""]
    lines += ["| Row | Limit | Unit | " + " | ".join(corners) + " | Netlist | Verdict |",
              "|---" * (len(corners) + 5) + "|"]
    netlists = {}
    for entry in table:
        row = by_about.get(entry["Row"])
        if row is None:
            raise ResultsError(f"{table_path}: row '{entry['Row']}' is in no [[spec]] of {config}")
        measured = values.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        if measured and bench not in benches:
            raise ResultsError(f"{config}: row {row['name']} has figures but no bench {bench}")
        if measured and bench not in netlists:
            netlists[bench] = bench_netlist(folder, bench, leaves)

        samples = bool(row.get("samples"))
        cells = [corner_cell(measured.get(corner), samples) for corner in corners]
        verdict = entry["Status"]
        item = spec_items.get(row["name"])
        if item and item.get("pending"):
            verdict += f"; pending: {item['pending']}"
        elif item and item["status"] != "pass":
            verdict += f"; {item['text']}"
        lines.append(f"| {row['name']} | {escape(entry['Limit'])} | {entry['Unit']} | "
                     + " | ".join(cells) + f" | {netlists.get(bench, '') if measured else ''} | {escape(verdict)} |")

    # List every other check and its items
    lines += ["", "| Check | Status | Items |", "|---|---|---|"]
    for name, check in report["checks"].items():
        items = [item for item in check["items"] if name not in SPEC_CHECKS or item["name"] not in
                 {row["name"] for row in rows}]
        if name in SPEC_CHECKS and not items:
            continue
        text = "; ".join(f"{item['name']}: {item['status']}, {item.get('text', '')}" for item in items)
        lines.append(f"| {name} | {check['status']} | {escape(text)} |")

    notes = list(dict.fromkeys(note for check in report["checks"].values() for note in check["notes"]))
    if notes:
        lines += ["", "signoff's notes:", ""] + [f"- {note}" for note in notes]
    return lines, uncompared


def record(root, runs, output):
    """Return the text of the results record."""
    commit, changed = checkout(root, root / output)
    leaves = list(dict.fromkeys(cell for config, _ in runs for cell in read_config(root, config)[3]))
    sections = []
    uncompared = set()
    for config, folder in runs:
        lines, skipped = config_section(root, config, root / folder, leaves)
        sections += [""] + lines
        uncompared |= set(skipped)

    state = ("The working tree had no other change." if not changed
             else "The working tree had uncommitted changes in " + ", ".join(changed) + ".")
    commands = " and ".join(f"`signoff run {config}`" for config, _ in runs)
    header = [
        "# Sign-off results",
        "",
        f"This file is generated by `make results` (`python3 -m filcoil.results`) from the reports of {commands}. "
        "Run signoff again and regenerate it rather than editing it.",
        "",
        f"The runs were made on commit {commit}. {state} "
        "Every source file that the reports list as an input matches the checkout.",
    ]
    if uncompared:
        header += ["", "These inputs were not compared, because Magic writes the time into each GDS: "
                   + ", ".join(sorted(uncompared)) + "."]
    header += ["",
               "Each corner's column holds the figure at that corner, and a row run with mismatch samples gives "
               "their range. Verdicts are signoff's. An extracted row ran the drawn cells from their extraction "
               "(any cell named in brackets from its schematic), and a schematic row ran every leaf schematic with "
               "its wire estimate."]
    return "\n".join(header + sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m filcoil.results", description="Write the sign-off results record.")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root (default: the working folder)")
    parser.add_argument("--config", action="append",
                        help=f"configuration to record, its run in {BUILD}/NAME (default: {', '.join(CONFIGS)})")
    parser.add_argument("--output", type=Path, default=OUTPUT, help=f"record to write (default {OUTPUT})")
    arguments = parser.parse_args(argv)

    configs = arguments.config or CONFIGS
    runs = [(config, BUILD / Path(config).stem) for config in configs]
    try:
        for config, folder in runs:
            print(f"results: reading {folder}")
        text = record(arguments.root, runs, arguments.output)
        path = arguments.root / arguments.output
        path.write_text(text)
    except (ResultsError, OSError) as error:
        print(f"results: error: {error}", file=sys.stderr)
        return 1
    print(f"results: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
