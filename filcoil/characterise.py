"""nfet_01v8 device table"""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
DECK_PATH = REPOSITORY / "characterise" / "nfet_01v8_char.sp"
DATA_FOLDER = REPOSITORY / "filcoil" / "data"
WORK_FOLDER = REPOSITORY / "build" / "codesign_work" / "characterise"
RESULTS_NAME = "nfet_01v8_char.txt"
COMMAND = "python -m filcoil.characterise"

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO_K = 273.15
STRIP_LENGTH_UM = 0.29

# M1 = 45*k fingers, one table for each k the co-design weighs. The kit bins
# its models by finger width, so each table is run at the finger width that
# the co-design realises for its k.
FINGERINGS = ((90, 3.45), (135, 2.65), (180, 2.1), (225, 1.65), (270, 1.4))

# Corners of the tables: the kit's process section and the temperature.
# ss_hot is the corner of the worst noise figure.
CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 85)}

COLUMNS = ("vgs", "id", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "csb", "cdb", "gamma", "ft")
UNITS = ("V", "A/um", "S/um", "S/um", "S/um", "F/um", "F/um", "F/um", "F/um", "F/um", "1", "Hz")
POINT_KEYS = ("vgs", "id", "op_cgs", "op_cgd", "op_cgb", "op_csb", "op_cdb",
              "gm", "cgs", "csb", "gds", "cgd", "cdb", "gmb", "cgb", "sid")
CAPACITANCES = ("cgs", "cgd", "cgb", "csb", "cdb")

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
HSA_NOTE = "Compatibility modes selected: hs a"
CHECK_VGS = 0.7


def junctions(nf, wf):
    """Return ad, as, pd, ps (um^2, um) of nf fingers of width wf um."""
    drains = nf // 2 if nf % 2 == 0 else (nf + 1) // 2
    sources = nf + 1 - drains
    drain_area = drains * STRIP_LENGTH_UM * wf
    source_area = sources * STRIP_LENGTH_UM * wf
    drain_perimeter = 2 * STRIP_LENGTH_UM * drains + (wf if nf % 2 else 0)
    source_perimeter = 2 * STRIP_LENGTH_UM * sources + (2 * wf if nf % 2 == 0 else wf)
    return drain_area, source_area, drain_perimeter, source_perimeter


class CharacterisationError(RuntimeError):
    pass


def table_path(fingers, finger_um, corner="tt"):
    """Return the table file of one fingering at one corner."""
    process, temperature = corner_of(corner)
    width = f"{finger_um:.2f}".replace(".", "p")
    return DATA_FOLDER / f"nfet_01v8_{process}_{temperature}c_nf{fingers}_wf{width}.csv"


def corner_of(name):
    """Return (process, temperature in C) of a table corner."""
    if name not in CORNERS:
        raise CharacterisationError(f"no table corner '{name}', only {', '.join(CORNERS)}")
    return CORNERS[name]


def corner_deck(deck_text, corner):
    """Return the deck text with the kit's process section and the temperature of a corner."""
    process, temperature = corner_of(corner)
    deck_text, libs = re.subn(r"^(\.lib \S+) \w+$", rf"\1 {process}", deck_text, flags=re.MULTILINE)
    deck_text, temps = re.subn(r"^\.temp .*$", f".temp {temperature}", deck_text, flags=re.MULTILINE)
    if libs != 1 or temps != 1:
        raise CharacterisationError(f"{DECK_PATH.name}: expected one .lib and one .temp line, "
                                    f"found {libs} and {temps}")
    return deck_text


def device_deck(deck_text, fingers, finger_um):
    """Return the deck text with xdut set to fingers of finger_um and junctions from the strip rule."""
    drain_area, source_area, drain_perimeter, source_perimeter = junctions(fingers, finger_um)
    values = dict(w=fingers * finger_um, nf=fingers, ad=drain_area, **{"as": source_area},
                  pd=drain_perimeter, ps=source_perimeter)
    line = ("xdut d g s b sky130_fd_pr__nfet_01v8 l=0.15 "
            + " ".join(f"{key}={value:.10g}" for key, value in values.items()))
    deck_text, count = re.subn(r"^xdut .*$", line, deck_text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise CharacterisationError(f"{DECK_PATH.name}: expected one xdut line, found {count}")
    return deck_text


def device_geometry(deck_text, deck_name):
    """Return (fingers, width_um) of the deck's xdut line after checking its junctions."""
    lines = [line for line in deck_text.splitlines() if line.lower().startswith("xdut ")]
    if len(lines) != 1:
        raise CharacterisationError(f"{deck_name}: expected one xdut line, found {len(lines)}")
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", lines[0]))
    try:
        fingers = int(values["nf"])
        width = float(values["w"])
        given = [float(values[key]) for key in ("ad", "as", "pd", "ps")]
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"{deck_name}: xdut line lacks nf, w, ad, as, pd or ps ({error})")

    # compare with the strip rule
    expected = junctions(fingers, width / fingers)
    for key, value, rule in zip(("ad", "as", "pd", "ps"), given, expected):
        if not math.isclose(value, rule, rel_tol=1e-6):
            raise CharacterisationError(
                f"{deck_name}: xdut {key}={value} differs from the strip rule value {rule:.6g}")
    return fingers, width


def sweep_deck(deck_text, vgs_start=None, vgs_stop=None, vgs_step=None):
    """Return the deck text with the named sweep limits replaced."""
    for name, value in (("vgs_start", vgs_start), ("vgs_stop", vgs_stop), ("vgs_step", vgs_step)):
        if value is None:
            continue
        pattern = re.compile(rf"^\.csparam {name} = .*$", re.MULTILINE)
        deck_text, count = pattern.subn(f".csparam {name} = {value!r}", deck_text)
        if count != 1:
            raise CharacterisationError(f"{DECK_PATH.name}: no single '.csparam {name}' line to replace")
    return deck_text


def parse_results(path):
    """Return one dict per bias point from the deck's results file."""
    if not path.is_file():
        raise CharacterisationError(f"{path}: results file missing, see run.log beside it")
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip() != "* end":
        raise CharacterisationError(f"{path}: results end early, see run.log beside it")

    points = []
    expected_count = None
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\s*(?:\S+\.)?(\w+) = (\S+)\s*", line)
        if not match:
            raise CharacterisationError(f"{path}:{number}: cannot parse '{line.strip()}'")
        name, text = match.groups()
        value = float(text)
        if not math.isfinite(value):
            raise CharacterisationError(f"{path}:{number}: {name} is not finite")
        if name == "npoint":
            expected_count = int(round(value))
        elif name == "vgs":
            points.append({"vgs": value})
        elif not points:
            raise CharacterisationError(f"{path}:{number}: {name} before the first vgs")
        else:
            points[-1][name] = value

    # check completeness
    if expected_count is None or len(points) != expected_count:
        raise CharacterisationError(f"{path}: {len(points)} bias points, deck announced {expected_count}")
    for point in points:
        missing = [key for key in POINT_KEYS if key not in point]
        if missing:
            raise CharacterisationError(f"{path}: vgs={point['vgs']:.4f} lacks {', '.join(missing)}")
    return points


def run_deck(folder, vgs_start=None, vgs_stop=None, vgs_step=None, fingering=None, corner="tt"):
    """Run the deck in folder and return (points, fingers, width_um).

    With fingering = (fingers, finger_um) the device is redrawn before the run.
    """
    deck_text = corner_deck(DECK_PATH.read_text(), corner)
    if fingering is not None:
        deck_text = device_deck(deck_text, *fingering)
    fingers, width = device_geometry(deck_text, DECK_PATH.name)
    deck_text = sweep_deck(deck_text, vgs_start, vgs_stop, vgs_step)

    # prepare a clean folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (RESULTS_NAME, "run.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / DECK_PATH.name).write_text(deck_text)

    # run ngspice in batch mode
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", DECK_PATH.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    log_text = (folder / "run.log").read_text()
    if status != 0:
        raise CharacterisationError(f"{folder / 'run.log'}: ngspice exited with status {status}")
    if HSA_NOTE not in log_text:
        raise CharacterisationError(f"{folder / 'run.log'}: ngbehavior=hsa was not active")

    return parse_results(folder / RESULTS_NAME), fingers, width


def capacitance_mismatch(points, vgs=None):
    """Return the worst relative gap between operating-point and AC capacitances.

    With vgs given, only the bias point nearest to it is compared.
    """
    if vgs is not None:
        points = [min(points, key=lambda point: abs(point["vgs"] - vgs))]
    worst = (0.0, None, points[0]["vgs"])
    for point in points:
        for name in CAPACITANCES:
            gap = abs(point["op_" + name] / point[name] - 1)
            if gap > worst[0]:
                worst = (gap, name, point["vgs"])
    return worst


def table_rows(points, width, temperature_c=27):
    """Return per-um table rows from the raw bias points, gamma against 4kT at the run's temperature."""
    rows = []
    kelvin = temperature_c + CELSIUS_ZERO_K
    for point in points:
        cgg = point["cgs"] + point["cgd"] + point["cgb"]
        row = {
            "vgs": point["vgs"],
            "gamma": point["sid"] / (4 * BOLTZMANN * kelvin * point["gm"]),
            "ft": point["gm"] / (2 * math.pi * cgg),
        }
        for name in ("id", "gm", "gmb", "gds") + CAPACITANCES:
            row[name] = point[name] / width
        rows.append(row)
    return rows


def check_rows(rows, label):
    """Raise if the table is not monotonic, not smooth or out of the expected gm/id range."""
    columns = {name: np.array([row[name] for row in rows]) for name in COLUMNS}
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise CharacterisationError(f"{label}: table holds a value that is not finite")
    for name in ("vgs", "id", "gm"):
        if np.any(np.diff(columns[name]) <= 0):
            raise CharacterisationError(f"{label}: {name} does not rise with vgs")

    # check gm/id from weak to strong inversion
    efficiency = columns["gm"] / columns["id"]
    if not (efficiency[0] > 20 and efficiency[-1] < 10):
        raise CharacterisationError(
            f"{label}: gm/id runs from {efficiency[0]:.1f} to {efficiency[-1]:.1f} /V, expected >20 down to <10")

    # check smoothness by second differences
    for name in COLUMNS[1:]:
        values = columns[name]
        if name in ("id", "gm", "gmb", "gds", "gamma", "ft"):
            values = np.log(values)
            scale = 1.0
        else:
            scale = np.abs(values[1:-1])
        bend = np.abs(values[2:] - 2 * values[1:-1] + values[:-2]) / scale
        if np.max(bend) > 0.01:
            where = rows[int(np.argmax(bend)) + 1]["vgs"]
            raise CharacterisationError(f"{label}: {name} is not smooth near vgs={where:.3f} V")
    return efficiency


def write_table(rows, path, fingers, width, corner="tt"):
    """Write the table with its generated-file header."""
    process, temperature = corner_of(corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = [
        f"# Generated by {COMMAND} --fingers {fingers} --finger-um {width / fingers:g} --corner {corner} "
        f"from characterise/{DECK_PATH.name}, do not edit.",
        f"# sky130_fd_pr__nfet_01v8 at L = 0.15 um, {fingers} fingers of {width / fingers:g} um, "
        f"{process}, {temperature} C, vds = vgs, vsb = 0, values per um of gate width.",
        "# Conductances and capacitances are terminal values from 10 MHz AC runs. gamma is the short-circuit",
        "# drain noise at 2.44 GHz over 4kT*gm, every noise source of the model included. ft is gm/(2*pi*(cgs+cgd+cgb)).",
        "# units: " + ", ".join(f"{name} {unit}" for name, unit in zip(COLUMNS, UNITS)),
        ",".join(COLUMNS),
    ]
    body = [",".join(f"{row[name]:.9g}" for name in COLUMNS) for row in rows]
    path.write_text("\n".join(header + body) + "\n")


def table_fingering(path):
    """Return (fingers, finger_um) from a table's header."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: device table missing, run {COMMAND}")
    for line in path.read_text().splitlines()[:3]:
        match = re.search(r"(\d+) fingers of ([0-9.]+) um", line)
        if match:
            return int(match.group(1)), float(match.group(2))
    raise CharacterisationError(f"{path}: header names no fingering")


def load_table(path):
    """Return the device table as a dict of numpy arrays."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: device table missing, run {COMMAND}")
    lines = path.read_text().splitlines()
    data = [line for line in lines if line and not line.startswith("#")]
    if not data or tuple(data[0].split(",")) != COLUMNS:
        raise CharacterisationError(f"{path}: header row is not {','.join(COLUMNS)}")

    rows = []
    for line in data[1:]:
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"{path}: cannot parse row '{line}'")
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise CharacterisationError(f"{path}: bad row '{line}'")
        rows.append(values)
    if len(rows) < 10:
        raise CharacterisationError(f"{path}: only {len(rows)} rows")
    array = np.array(rows)
    return {name: array[:, index] for index, name in enumerate(COLUMNS)}


def characterise(fingers, finger_um, output=None, corner="tt"):
    """Run the sweep at one fingering and corner, check it and write its table."""
    start = time.monotonic()
    output = output or table_path(fingers, finger_um, corner)
    folder = WORK_FOLDER / output.stem

    # run the sweep
    print(f"characterise: running {DECK_PATH.relative_to(REPOSITORY)} at {fingers} fingers of {finger_um:g} um, "
          f"{corner}, in {folder.relative_to(REPOSITORY)}")
    points, fingers, width = run_deck(folder, fingering=(fingers, finger_um), corner=corner)
    print(f"characterise: {len(points)} bias points from {points[0]['vgs']:.3f} to {points[-1]['vgs']:.3f} V")

    # compare the two capacitance extractions
    # The operating-point values belong to the inner device, inside the kit's
    # diffusion resistances, so they drift from the terminal (AC) values as gm
    # grows. Hold them to 1 % at CHECK_VGS and only report the top of the sweep.
    gap, name, vgs = capacitance_mismatch(points, CHECK_VGS)
    print(f"characterise: op and AC capacitances at {vgs:.3f} V agree within {gap:.2e} (worst {name})")
    if gap > 0.01:
        raise CharacterisationError(f"{DECK_PATH.name}: {name} differs by {gap:.1%} between op and AC at {vgs:.3f} V")
    gap, name, vgs = capacitance_mismatch(points)
    print(f"characterise: op and AC capacitances over the sweep differ by up to {gap:.2e} ({name} at {vgs:.3f} V)")

    # check and write the table
    rows = table_rows(points, width, corner_of(corner)[1])
    efficiency = check_rows(rows, f"{DECK_PATH.name} at {fingers} x {finger_um:g} um")
    print(f"characterise: gm/id runs from {efficiency[0]:.1f} to {efficiency[-1]:.1f} /V, id and gm rise, columns smooth")
    write_table(rows, output, fingers, width, corner)
    print(f"characterise: wrote {output.relative_to(REPOSITORY) if output.is_relative_to(REPOSITORY) else output} "
          f"in {time.monotonic() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the nfet_01v8 and write the device tables.")
    parser.add_argument("--fingers", type=int, help="finger count of one table (with --finger-um)")
    parser.add_argument("--finger-um", type=float, help="finger width of one table (with --fingers)")
    parser.add_argument("--output", type=Path, help="table to write, for one fingering only")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append",
                        help="table corner, repeatable (default: every corner)")
    arguments = parser.parse_args(argv)
    if (arguments.fingers is None) != (arguments.finger_um is None):
        parser.error("--fingers and --finger-um go together")
    if arguments.output and arguments.fingers is None:
        parser.error("--output needs --fingers and --finger-um")

    # run one fingering, or every one the co-design weighs, at each corner
    corners = arguments.corner or list(CORNERS)
    if arguments.output and len(corners) > 1:
        parser.error("--output needs one --corner")
    fingerings = [(arguments.fingers, arguments.finger_um)] if arguments.fingers is not None else FINGERINGS
    for corner in corners:
        for fingers, finger_um in fingerings:
            characterise(fingers, finger_um, arguments.output, corner)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharacterisationError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        sys.exit(1)
