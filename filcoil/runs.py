"""Sign-off run folders"""

import re
from pathlib import Path

FULL_RUN = Path("build/signoff/filcoil_lna")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CELLS_FILE = "cells.spice"
REPORT_FILE = "report.json"

SUBCKT = re.compile(r"\.subckt\s+(\S+)", re.IGNORECASE)


class RunError(Exception):
    """A run folder or one of its files is missing or unusable."""


def describe_root(root):
    """Return the command that made a signoff build folder, or say that it was no sign-off run."""
    root = Path(root)
    if (root / REPORT_FILE).is_file():
        return f"signoff run signoff/{root.name}.toml"
    return f"runs in {root}, not a sign-off run"


class Runs:
    """Bench run folders, spec/BENCH/CORNER, found under one or more signoff build folders."""

    def __init__(self, roots, label=None):
        self.roots = [Path(root) for root in roots]
        for root in self.roots:
            if not root.is_dir():
                raise RunError(f"{root}: run folder not found")
        self.label = label

    def root(self, bench):
        """Return the one build folder that holds runs of bench."""
        found = [root for root in self.roots if (root / "spec" / bench).is_dir()]
        if not found:
            names = ", ".join(str(root) for root in self.roots)
            raise RunError(f"no {bench} runs under {names}")
        if len(found) > 1:
            raise RunError(f"{bench} runs under both {found[0]} and {found[1]}")
        return found[0]

    def folder(self, bench, corner):
        """Return the run folder of bench at corner."""
        folder = self.root(bench) / "spec" / bench / corner
        if not folder.is_dir():
            raise RunError(f"{folder}: run folder not found")
        return folder

    def source(self, bench):
        """Return the command that made the runs of bench, with {bench} in a label filled in."""
        if self.label:
            return self.label.replace("{bench}", bench)
        return describe_root(self.root(bench))

    def netlists(self, bench, corners=CORNERS):
        """Return the extracted and the schematic cells that a deck bench simulated at every corner."""
        seen = None
        for corner in corners:
            path = self.folder(bench, corner) / CELLS_FILE
            cells = read_cells(path)
            if seen is not None and cells != seen:
                raise RunError(f"{path}: cells differ from the other corners of {bench}")
            seen = cells
        return seen

    def describe(self, bench, corners=CORNERS):
        """Return one line naming the bench, the run and the netlists it simulated."""
        extracted, schematic = self.netlists(bench, corners)
        parts = []
        if extracted:
            parts.append(f"{', '.join(extracted)} extracted")
        if schematic:
            parts.append(f"{', '.join(schematic)} schematic")
        return f"{bench} bench of {self.source(bench)} ({'; '.join(parts)})"


def read_cells(path):
    """Return the extracted and schematic cell names from the comment above each .subckt of cells.spice."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise RunError(f"{path}: file not found") from None
    except (UnicodeDecodeError, OSError) as fault:
        raise RunError(f"{path}: cannot read ({fault})") from None

    extracted = []
    schematic = []
    for number, line in enumerate(lines):
        match = SUBCKT.match(line)
        if not match:
            continue
        name = match.group(1)
        above = lines[number - 1].strip() if number else ""
        if above == f"* {name}, extracted by Magic":
            extracted.append(name)
        elif above == f"* {name}":
            schematic.append(name)
        else:
            raise RunError(f"{path}: line {number + 1}: cannot tell whether {name} is extracted")
    if not extracted and not schematic:
        raise RunError(f"{path}: no cells")
    return tuple(extracted), tuple(schematic)
