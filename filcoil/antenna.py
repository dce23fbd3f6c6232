"""Antenna check of the drawn cells"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import ndimage
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components

from filcoil import gds
from filcoil.raster import Raster

REPOSITORY = Path(__file__).resolve().parent.parent
LAYOUT = REPOSITORY / "build" / "layout"
CIRCUIT = REPOSITORY / "circuit"
CELLS = ["lna_core", "lna_bias", "lna_tank_cap", "lna_pad"]
LEVEL_ABOVE = "filcoil_lna"

DIFF = (65, 20)
TAP = (65, 44)

# Conductors: drawn layer, resistor body marker, label layer. A resistor's
# body is drawn on the same poly or metal as its heads, and it conducts
# while the layers above are etched, so the drawn layer is followed through
# it as a wire. Magic's own check splits the net at the marker instead.
CONDUCTORS = {
    "poly": ((66, 20), (66, 13), (66, 5)),
    "li": ((67, 20), (67, 13), (67, 5)),
    "met1": ((68, 20), (68, 13), (68, 5)),
    "met2": ((69, 20), (69, 13), (69, 5)),
    "met3": ((70, 20), (70, 13), (70, 5)),
    "capm": ((89, 44), None, None),
    "met4": ((71, 20), (71, 13), (71, 5)),
    "capm2": ((97, 44), None, None),
    "met5": ((72, 20), (72, 13), (72, 5)),
}

# Cuts: layer, the conductors below in order of preference, the one above
CUTS = {
    "licon": ((66, 44), ["diffusion", "poly"], "li"),
    "mcon": ((67, 44), ["li"], "met1"),
    "via1": ((68, 44), ["met1"], "met2"),
    "via2": ((69, 44), ["met2"], "met3"),
    "via3": ((70, 44), ["capm", "met3"], "met4"),
    "via4": ((71, 44), ["capm2", "met4"], "met5"),
}

# Rules, partial model: at each step the area of that step's layer on the
# piece of net joined through the layers made so far, over the gate area on
# it. Sidewall thickness and the ratios without a diode are those of the
# kit's Magic technology (sky130A.tech, extract section, "Antenna check
# parameters"). The relief for a diode, as a piecewise-linear limit over the
# diffusion's area in um2, is the kit's technology LEF (sky130_fd_sc_hd
# nominal, ANTENNADIFFSIDEAREARATIO and ANTENNADIFFAREARATIO). Where the two
# differ without a diode (via1: 3 in Magic, 6 in the LEF) the lower holds.
METAL_RELIEF = [(0, 400), (0.0125, 400), (0.0225, 2609), (22.5, 11600)]
VIA_RELIEF = [(0, 6), (0.0125, 6), (0.0225, 6.81), (22.5, 816)]
STEPS = [
    ("poly", "side", 0.18, 50, None),
    ("licon", "cut", None, 3, None),
    ("li", "side", 0.10, 75, [(0, 75), (0.0125, 75), (0.0225, 85.125), (22.5, 10200)]),
    ("mcon", "cut", None, 3, [(0, 3), (0.0125, 3), (0.0225, 3.405), (22.5, 408)]),
    ("met1", "side", 0.36, 400, METAL_RELIEF),
    ("via1", "cut", None, 3, VIA_RELIEF),
    ("met2", "side", 0.36, 400, METAL_RELIEF),
    ("via2", "cut", None, 6, VIA_RELIEF),
    ("met3", "side", 0.845, 400, METAL_RELIEF),
    ("via3", "cut", None, 6, VIA_RELIEF),
    ("met4", "side", 0.845, 400, METAL_RELIEF),
    ("via4", "cut", None, 6, VIA_RELIEF),
    ("met5", "side", 1.26, 400, METAL_RELIEF),
]
STEP_NAMES = [step[0] for step in STEPS]

# The MIM plates exist from the via above them on
MADE_AT = {"diffusion": 0, "capm": STEP_NAMES.index("via3"), "capm2": STEP_NAMES.index("via4")}

# Subcircuits of the level above that are metal between their first two
# ports: the coils and the drawn routes
SHORTS = {"coil"}
SHORT_PREFIX = "lna_route_"


class AntennaError(Exception):
    pass


def limit(step, diode_area):
    """Give a step's ratio limit for a net with diode_area um2 of diffusion"""
    _, _, _, bare, relief = STEPS[STEP_NAMES.index(step)]
    if diode_area <= 0 or relief is None:
        return bare
    areas, ratios = zip(*relief)
    return max(bare, float(np.interp(diode_area, areas, ratios)))


@dataclass
class Cell:
    """One cell's pieces of conductor and the cuts between them"""
    name: str
    layer: list = field(default_factory=list)
    gate_area: list = field(default_factory=list)
    diode_area: list = field(default_factory=list)
    side_area: list = field(default_factory=list)
    cuts: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)
    gates: int = 0
    resistors: dict = field(default_factory=dict)

    def add(self, layer, count, gate=None, diode=None, side=None):
        base = len(self.layer)
        self.layer += [layer] * count
        self.gate_area += list(gate if gate is not None else np.zeros(count))
        self.diode_area += list(diode if diode is not None else np.zeros(count))
        self.side_area += list(side if side is not None else np.zeros(count))
        return base


def centres(rects):
    rects = np.asarray(rects, dtype=float).reshape(-1, 4)
    return (rects[:, 0] + rects[:, 2]) / 2, (rects[:, 1] + rects[:, 3]) / 2


def build(path, name):
    """Read a cell's GDS into pieces, gates, diffusion and cuts"""
    layout = gds.read(path)
    if layout.top != name:
        raise AntennaError(f"{path}: top cell is {layout.top}, not {name}")
    scale = layout.dbu_um
    cell = Cell(name)
    rasters = {}
    bases = {}

    # Poly, diffusion and taps on one grid, so that gates are poly over diffusion
    poly_rects = layout.layer(CONDUCTORS["poly"][0])
    front = poly_rects + layout.layer(DIFF) + layout.layer(TAP)
    if not front:
        front = [(0, 0, 1, 1)]
    frame = Raster(front)
    xs, ys = frame.xs, frame.ys
    poly = Raster(poly_rects, xs, ys)
    diff = Raster(layout.layer(DIFF), xs, ys)
    tap = Raster(layout.layer(TAP), xs, ys)
    gate = poly.cells & diff.cells
    cell_area = frame.cell_areas() * scale ** 2
    poly_labels, poly_count = poly.label()
    gate_area = np.bincount(poly_labels[gate], weights=cell_area[gate], minlength=poly_count + 1)
    cell.gates = ndimage.label(gate)[1]
    bases["poly"] = cell.add("poly", poly_count, gate=gate_area[1:],
                             side=poly.piece_perimeters()[1:] * scale * STEPS[0][2])
    rasters["poly"] = poly

    diffusion = Raster(np.zeros((0, 4)), xs, ys)
    diffusion.cells = (diff.cells & ~poly.cells) | tap.cells
    diffusion_areas = diffusion.piece_areas()[1:] * scale ** 2
    bases["diffusion"] = cell.add("diffusion", len(diffusion_areas), diode=diffusion_areas)
    rasters["diffusion"] = diffusion

    # Local interconnect and metals, each on its own grid
    thickness = {step[0]: step[2] for step in STEPS if step[1] == "side"}
    for layer, (drawn, _, _) in CONDUCTORS.items():
        if layer == "poly":
            continue
        raster = Raster(layout.layer(drawn))
        _, count = raster.label()
        side = raster.piece_perimeters()[1:] * scale * thickness[layer] if layer in thickness else None
        bases[layer] = cell.add(layer, count, side=side)
        rasters[layer] = raster

    # Count the resistor bodies that lie on their conductor
    for layer, (_, body, _) in CONDUCTORS.items():
        if body and layout.layer(body):
            x, y = centres(layout.layer(body))
            on = rasters[layer].locate(x, y) > 0
            if on.any():
                _, count = Raster(np.asarray(layout.layer(body))[on]).label()
                cell.resistors[layer] = count

    # Cuts: each joins the piece under its centre to the piece over it
    for cut, (key, below, above) in CUTS.items():
        rects = layout.layer(key)
        if not rects:
            cell.cuts[cut] = (np.zeros(0, int), np.zeros(0, int), np.zeros(0))
            continue
        x, y = centres(rects)
        lower = np.full(len(rects), -1, dtype=np.int64)
        for layer in below:
            found = rasters[layer].locate(x, y)
            take = (lower < 0) & (found > 0)
            lower[take] = bases[layer] + found[take] - 1
        found = rasters[above].locate(x, y)
        missing = (lower < 0) | (found == 0)
        if missing.any():
            index = int(np.flatnonzero(missing)[0])
            raise AntennaError(f"{name}: {cut} at ({x[index] * scale:.3f}, {y[index] * scale:.3f}) um "
                               f"joins nothing on {' or '.join(below)} and {above}")
        areas = np.asarray([(r[2] - r[0]) * (r[3] - r[1]) for r in rects], dtype=float) * scale ** 2
        cell.cuts[cut] = (lower, bases[above] + found - 1, areas)

    # Ports from the labels on conductors
    label_layers = {label: layer for layer, (_, _, label) in CONDUCTORS.items() if label}
    for layer_number, datatype, x, y, text in layout.texts:
        layer = label_layers.get((layer_number, datatype))
        if layer is None:
            continue
        found = int(rasters[layer].locate(x, y)[0])
        if found == 0:
            raise AntennaError(f"{name}: label {text} on {layer} lies on no {layer}")
        cell.ports.setdefault(text, set()).add(bases[layer] + found - 1)
    return cell


@dataclass
class Worst:
    utilisation: float = 0.0
    step: str = ""
    ratio: float = 0.0
    limit: float = 0.0
    net: str = ""


@dataclass
class Result:
    name: str
    gates: int = 0
    worst: Worst = field(default_factory=Worst)
    steps: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)


def evaluate(name, instances, joins=()):
    """Check the gates of instances, a list of (prefix, Cell), with extra
    joins between their ports, a list of (prefix, port) groups"""
    layer, gate_area, diode_area, side_area = [], [], [], []
    offsets = {}
    for prefix, cell in instances:
        offsets[prefix] = len(layer)
        layer += cell.layer
        gate_area += cell.gate_area
        diode_area += cell.diode_area
        side_area += cell.side_area
    count = len(layer)
    layer = np.asarray(layer)
    gate_area = np.asarray(gate_area)
    diode_area = np.asarray(diode_area)
    side_area = np.asarray(side_area)
    names = {}
    for prefix, cell in instances:
        for port, nodes in cell.ports.items():
            for node in nodes:
                names.setdefault(offsets[prefix] + node, []).append(f"{prefix}{port}")

    join_a, join_b = [], []
    cells = dict(instances)
    for group in joins:
        for prefix, port in group:
            if port not in cells[prefix].ports:
                raise AntennaError(f"port {port} of {cells[prefix].name} has no label in its layout")
        nodes = [offsets[prefix] + node for prefix, port in group for node in cells[prefix].ports[port]]
        join_a += nodes[:-1]
        join_b += nodes[1:]

    result = Result(name, gates=sum(cell.gates for _, cell in instances))
    for index, (step, kind, _, _, _) in enumerate(STEPS):
        edge_a, edge_b = list(join_a), list(join_b)
        for cut in CUTS:
            if STEP_NAMES.index(cut) <= index:
                for prefix, cell in instances:
                    lower, upper, _ = cell.cuts[cut]
                    edge_a += list(lower + offsets[prefix])
                    edge_b += list(upper + offsets[prefix])
        # Keep an edge once both its pieces are made, so a join between ports
        # waits for the higher of the two pins' layers
        made = np.array([MADE_AT.get(item, STEP_NAMES.index(item) if item in STEP_NAMES else 0) <= index
                         for item in layer], dtype=bool)
        edge_a, edge_b = np.asarray(edge_a, dtype=np.int64), np.asarray(edge_b, dtype=np.int64)
        keep = made[edge_a] & made[edge_b] if len(edge_a) else np.zeros(0, dtype=bool)
        graph = coo_matrix((np.ones(int(keep.sum())), (edge_a[keep], edge_b[keep])), shape=(count, count))
        _, piece = connected_components(graph, directed=False)

        gates = np.bincount(piece, weights=gate_area, minlength=count)
        diodes = np.bincount(piece, weights=diode_area * made, minlength=count)
        if kind == "side":
            amount = np.bincount(piece, weights=side_area * (layer == step), minlength=count)
        else:
            amount = np.zeros(count)
            for prefix, cell in instances:
                lower, _, areas = cell.cuts[step]
                np.add.at(amount, piece[lower + offsets[prefix]], areas)
        for net in np.flatnonzero((gates > 0) & (amount > 0)):
            ratio = amount[net] / gates[net]
            allowed = limit(step, diodes[net])
            worst = result.steps.get(step, Worst())
            if ratio / allowed <= worst.utilisation and ratio <= allowed:
                continue
            members = np.flatnonzero(piece == net)
            ports = " ".join(sorted({label for node in members for label in names.get(int(node), [])}))
            if ratio / allowed > worst.utilisation:
                result.steps[step] = Worst(ratio / allowed, step, ratio, allowed, ports or "unlabelled")
            if ratio > allowed:
                result.violations.append(f"{step}: ratio {ratio:.1f} against {allowed:.1f} on "
                                         f"{ports or 'an unlabelled net'}, {gates[net]:.3f} um2 of gate, "
                                         f"{diodes[net]:.3f} um2 of diode")
    if result.steps:
        result.worst = max(result.steps.values(), key=lambda worst: worst.utilisation)
    return result


def subckt_lines(path, name=None):
    """Give the joined lines of one .subckt of a SPICE file"""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside = None
    body = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and (name is None or words[1] == name) and inside is None:
            inside = words
            continue
        if inside is not None:
            if words[0].lower() == ".ends":
                return inside, body
            body.append(words)
    raise AntennaError(f"{path}: no complete .subckt {name or ''}".rstrip())


def ports_of(path, name):
    header, _ = subckt_lines(path, name)
    return [word for word in header[2:] if "=" not in word]


def level_above(path, name, cells, circuit=CIRCUIT):
    """Give the drawn instances and the groups of their ports that the level above joins"""
    _, body = subckt_lines(path, name)
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    instances = []
    skipped = set()
    for words in body:
        if not words[0].lower().startswith("x"):
            raise AntennaError(f"{path}: {name} holds {words[0]}, which is not an instance")
        positional = [word for word in words[1:] if "=" not in word]
        subckt = positional[-1]
        nodes = positional[:-1]
        if subckt in cells:
            ports = ports_of(Path(circuit) / f"{subckt}.spice", subckt)
            if len(ports) != len(nodes):
                raise AntennaError(f"{path}: {words[0]} gives {len(nodes)} nodes to {subckt}'s {len(ports)} ports")
            instances.append((f"{words[0]}/", subckt, dict(zip(ports, nodes))))
        elif subckt in SHORTS or subckt.startswith(SHORT_PREFIX):
            parent[root(nodes[0])] = root(nodes[1])
        else:
            skipped.add(subckt)
    groups = {}
    for prefix, subckt, connections in instances:
        for port, net in connections.items():
            groups.setdefault(root(net), []).append((prefix, port))
    joins = [group for group in groups.values() if len(group) > 1]
    return instances, joins, sorted(skipped)


def describe(result):
    if not result.gates:
        return f"{result.name}: no gates"
    worst = result.worst
    if not worst.step:
        return f"{result.name}: {result.gates} gates, no conductor charges them"
    return (f"{result.name}: {result.gates} gates, worst {worst.step} ratio {worst.ratio:.2f} "
            f"against {worst.limit:.0f} ({100 * worst.utilisation:.1f} % of the limit) on {worst.net}")


def report_steps(result, wanted):
    if not wanted:
        return
    for step in STEP_NAMES:
        if step in result.steps:
            worst = result.steps[step]
            print(f"antenna:   {step:5s} {worst.ratio:8.2f} against {worst.limit:6.0f} on {worst.net}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m filcoil.antenna",
                                     description="Antenna check of drawn cells, through their resistors")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--layout", type=Path, default=LAYOUT, help="folder of CELL.gds")
    parser.add_argument("--above", type=Path, default=CIRCUIT / f"{LEVEL_ABOVE}.spice",
                        help="netlist of the level that joins the cells")
    parser.add_argument("--above-name", default=LEVEL_ABOVE)
    parser.add_argument("--circuit", type=Path, default=CIRCUIT, help="folder of CELL.spice")
    parser.add_argument("--cell-only", action="store_true", help="check each cell alone")
    parser.add_argument("--steps", action="store_true", help="print the worst net of every step")
    args = parser.parse_args(argv)

    failures = []
    try:
        built = {}
        for name in args.cells:
            print(f"== antenna {name}", flush=True)
            built[name] = cell = build(args.layout / f"{name}.gds", name)
            followed = ", ".join(f"{count} on {layer}" for layer, count in cell.resistors.items())
            print(f"antenna: {name}: resistor bodies followed: {followed or 'none'}")
            result = evaluate(name, [("", cell)])
            print(f"antenna: {describe(result)}")
            report_steps(result, args.steps)
            failures += [f"{name}: {text}" for text in result.violations]

        if not args.cell_only:
            print(f"== antenna {args.above_name}, the drawn cells joined at their ports", flush=True)
            placed, joins, skipped = level_above(args.above, args.above_name, set(built), args.circuit)
            if not placed:
                raise AntennaError(f"{args.above}: {args.above_name} places none of {', '.join(built)}")
            if skipped:
                print(f"antenna: not drawn, so not counted: {', '.join(skipped)}")
            result = evaluate(args.above_name, [(prefix, built[subckt]) for prefix, subckt, _ in placed], joins)
            print(f"antenna: {describe(result)}")
            report_steps(result, args.steps)
            failures += [f"{args.above_name}: {text}" for text in result.violations]
    except (gds.GdsError, AntennaError, OSError, IndexError, ValueError) as error:
        print(f"antenna: error: {error}", file=sys.stderr)
        return 2

    for failure in failures:
        print(f"antenna: violation: {failure}")
    print(f"antenna: {len(failures)} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
