"""Schematic-only bench runs."""

import os
import pathlib
import re
import subprocess
import sys

from filcoil import rfmeasure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit" / "filcoil_lna.spice"
INCLUDE = re.compile(r"^\.include\s+\S*circuit/filcoil_lna\.spice\s*$", re.M | re.I)
INSTANCE = re.compile(r"^(xlna\s.*\sfilcoil_lna)\s*$", re.M | re.I)
WIRES = "core_wires=1 bias_wires=1 tank_wires=1 buffer_wires=1"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)


class SchematicRunError(RuntimeError):
    """A schematic run that could not give its data."""


def subcircuits(text):
    """Return the names of the subcircuits that a netlist defines."""
    return {name.lower() for name in SUBCKT.findall(text)}


def top_level(cells):
    """Return filcoil_lna and its coils and wire estimates, leaves left out."""
    lines = []
    for line in CIRCUIT.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            path = CIRCUIT.parent / match.group(1)
            if subcircuits(path.read_text()) & cells:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines)


def schematic_deck(deck_text, header_path, netlist_path):
    """Return the deck on the given leaf netlists, with every wire estimate."""
    if not INCLUDE.search(deck_text):
        raise SchematicRunError("deck does not include circuit/filcoil_lna.spice")
    if len(INSTANCE.findall(deck_text)) != 1:
        raise SchematicRunError("deck must hold exactly one xlna instance of filcoil_lna")
    netlist = pathlib.Path(netlist_path).read_text()
    cells = subcircuits(netlist)
    if not cells:
        raise SchematicRunError(f"{netlist_path} defines no subcircuit")

    # Keep the title line first, then the corner, the leaves and the level above
    title, body = deck_text.split("\n", 1)
    body = INCLUDE.sub(lambda match: top_level(cells), body)
    body = INSTANCE.sub(lambda match: f"{match.group(1)} {WIRES}", body)
    return f"{title}\n.include {header_path}\n{netlist}\n{body}"


def run_deck(deck_path, folder, header_path, netlist_path):
    """Write the schematic deck into folder and run ngspice there."""
    folder = pathlib.Path(folder)
    deck = schematic_deck(pathlib.Path(deck_path).read_text(), header_path, netlist_path)
    run_path = folder / f"{pathlib.Path(deck_path).stem}_schematic.sp"
    run_path.write_text(deck)

    # Run batch ngspice and keep its log beside the deck
    result = subprocess.run(["ngspice", "-b", run_path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    run_path.with_suffix(".log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise SchematicRunError(f"ngspice failed on {run_path}: {first}")

    # The kit bins multi-finger devices by finger width only in hs mode
    if not re.search(r"Compatibility modes selected:.*\bhs\b", log):
        raise SchematicRunError(f"{run_path}: ngspice ran without ngbehavior=hsa, so the kit's devices are binned wrongly")
    return log


def signoff_folder():
    """Return the run folder, corner header and leaf netlists that signoff provides."""
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]),
                pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                pathlib.Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise SchematicRunError(f"{missing.args[0]} is not set; run this under signoff")


def main(argv=None):
    """Run one bench deck on the schematics and measure it."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[1] not in ("sparam", "nf"):
        print("schematic: usage: python -m filcoil.schematic DECK sparam|nf", file=sys.stderr)
        return 2
    deck, measurement = argv
    try:
        folder, header, netlist = signoff_folder()
        print(f"schematic: running {deck} with every wire estimate in {folder}", file=sys.stderr)
        run_deck(ROOT / deck, folder, header, netlist)
    except SchematicRunError as error:
        print(f"schematic: error: {error}", file=sys.stderr)
        return 1
    return rfmeasure.main([measurement, str(folder)])


if __name__ == "__main__":
    sys.exit(main())
