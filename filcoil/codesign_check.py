"""Co-design point against the schematic"""

import os
import re
import sys

from filcoil import codesign, report, rfmeasure, schematic

# row key: (file, pattern, key of the design point when it differs)
# The netlist's xls is the Ls coil alone, as the ground bond brings the rest.
NETLIST_VALUES = {
    "lg_nh": ("filcoil_lna.spice", r"^xlg\s.*\bcoil\s+l=([0-9.]+)n"),
    "ls_nh": ("filcoil_lna.spice", r"^xls\s.*\bcoil\s+l=([0-9.]+)n", "ls_coil_nh"),
    "width_um": ("lna_core.spice", r"^xm1\s.*\bw=([0-9.]+)"),
    "fingers": ("lna_core.spice", r"^xm1\s.*\bnf=([0-9]+)"),
    "ref_fingers": ("lna_core.spice", r"^xm3\s.*\bnf=([0-9]+)"),
}


class CheckError(RuntimeError):
    """A netlist value or simulation that the check could not read."""


def netlist_values():
    """Return the design values as they stand in the schematics."""
    values = {}
    for name, (file_name, pattern, *_) in NETLIST_VALUES.items():
        path = schematic.ROOT / "circuit" / file_name
        found = re.findall(pattern, path.read_text(), re.M | re.I)
        if len(found) != 1:
            raise CheckError(f"{path}: expected one match for {name}, found {len(found)}")
        values[name] = float(found[0])
    return values


def gaps(point, values):
    """Return the netlist's departure from the design point, in percent."""
    figures = {}
    for name, value in values.items():
        _, _, *point_key = NETLIST_VALUES[name]
        target = point[point_key[0] if point_key else name]
        figures[f"{name}_gap_pct"] = 100 * abs(value - target) / abs(target)
    return figures


def predicted_nf(point):
    """Return the point's predicted noise figure at the run's corner."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise CheckError("SIGNOFF_CORNER is not set, so the corner of the prediction is unknown")
    key = f"nf_{corner}_db"
    if key not in point:
        raise CheckError(f"the co-design predicts at {', '.join(codesign.CORNER_INPUTS)} only, not at {corner}")
    return point[key]


def measure():
    """Return the netlist's gaps and the predicted and simulated noise figures."""
    folder, header, netlist = schematic.signoff_folder()

    # design point and netlist
    print("codesign: solving the design point", file=sys.stderr)
    point = codesign.design_point()
    figures = gaps(point, netlist_values())

    # schematic noise figure
    print("codesign: running .noise on the schematic", file=sys.stderr)
    schematic.run_deck(schematic.ROOT / "benches" / "nf.sp", folder, header, netlist)
    simulated = rfmeasure.noise_figure_db(folder / rfmeasure.NOISE_FILE)
    predicted = predicted_nf(point)
    figures.update(nf_predicted_db=predicted, nf_simulated_db=simulated,
                   nf_gap_db=rfmeasure.abs_gap_db(predicted, simulated))
    return figures


def measure_drawn():
    """Return the predicted noise figure against .noise on the bench's netlist, drawn cells extracted."""
    folder, header, netlist = schematic.signoff_folder()
    print("codesign: solving the design point", file=sys.stderr)
    point = codesign.design_point()
    print("codesign: running .noise on the extracted core", file=sys.stderr)
    schematic.run_deck(schematic.ROOT / "benches" / "nf.sp", folder, header, netlist, drawn=True)
    simulated = rfmeasure.noise_figure_db(folder / rfmeasure.NOISE_FILE)
    predicted = predicted_nf(point)
    return {"nf_predicted_db": predicted, "nf_extracted_db": simulated,
            "nf_gap_db": rfmeasure.abs_gap_db(predicted, simulated)}


def main(argv=None):
    """Print the predicted and simulated noise figures and their gap."""
    arguments = sys.argv[1:] if argv is None else list(argv)
    if arguments not in ([], ["--drawn"]):
        print("codesign: usage: python3 -m filcoil.codesign_check [--drawn]", file=sys.stderr)
        return 2
    compute = measure_drawn if arguments else measure
    return report.run("codesign", compute,
                      (CheckError, schematic.SchematicRunError, rfmeasure.MeasureError, OSError))


if __name__ == "__main__":
    sys.exit(main())
