"""Series resistance of the drawn routes"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
ROUTES_PATH = REPOSITORY / "build" / "layout" / "routes.txt"
CORE_PATH = REPOSITORY / "circuit" / "lna_core.spice"
OUTPUT_PATH = REPOSITORY / "circuit" / "lna_routes.spice"
COMMAND = "python3 -m filcoil.routes"
KIT_VALUES = Path("libs.tech/combined/rescap/res_typical__cap_typical.spice")

# Drawn layer to the kit's resistor model and its sheet parameter
LAYERS = {
    "poly": ("sky130_fd_pr__res_generic_po", "rp1"),
    "li": ("sky130_fd_pr__res_generic_l1", "rl1"),
    "metal1": ("sky130_fd_pr__res_generic_m1", "rm1"),
    "metal2": ("sky130_fd_pr__res_generic_m2", "rm2"),
    "metal3": ("sky130_fd_pr__res_generic_m3", "rm3"),
    "metal4": ("sky130_fd_pr__res_generic_m4", "rm4"),
    "metal5": ("sky130_fd_pr__res_generic_m5", "rm5"),
}
LAYER_NAMES = {"locali": "li", "li1": "li", "m1": "metal1", "m2": "metal2", "m3": "metal3",
               "m4": "metal4", "m5": "metal5"}

# Contact or via to the kit's per-cut model and its parameter
VIAS = {
    "licon": ("mrcp1", "rcp1"),
    "mcon": ("mrcl1", "rcl1"),
    "via1": ("mrcvia", "rcvia"),
    "via2": ("mrcvia2", "rcvia2"),
    "via3": ("mrcvia3", "rcvia3"),
    "via4": ("mrcvia4", "rcvia4"),
    "tapcon": ("mrcp", "rcp"),
}
VIA_NAMES = {"via": "via1"}

# Cell net to the route that filcoil_lna places in series with it
ROUTES = {
    ("lna_core", "rf"): "gate",
    ("lna_core", "gate"): "gate",
    ("lna_core", "src"): "src",
    ("lna_core", "vcas"): "vcas",
    ("lna_core", "vss"): "body",
    ("lna_core", "shield"): "shield",
    ("lna_bias", "gate"): "bias",
}
ABOUT = {
    "gate": "M1's gate path, from the coil end through Cin to the poly fingers",
    "src": "M1's source strips to port src",
    "vcas": "M2's gate bars to port vcas",
    "body": "the bulk ring and tap row to port vss, the substrate under them not counted",
    "shield": "the poly shield under Cin to port shield",
    "bias": "Rbias to port gate of lna_bias",
}

# Kit resistors are written this wide, so their dw is negligible
MODEL_WIDTH_UM = 10.0


class RouteError(RuntimeError):
    """A route record or kit file that could not be read."""


@dataclass
class Route:
    name: str
    squares: dict = field(default_factory=dict)
    cuts: list = field(default_factory=list)
    ends: dict = field(default_factory=lambda: {"near": {}, "far": {}})

    def add_squares(self, layers, squares):
        """Add squares of one layer, or of a stack of layers drawn one over another."""
        layers = (layers,) if isinstance(layers, str) else tuple(layers)
        self.squares[layers] = self.squares.get(layers, 0.0) + squares

    def add_cuts(self, via, count):
        self.cuts.append((via, count))

    def add_end(self, end, part, value):
        """Add squares of poly or cuts at the fingers' near or far ends."""
        self.ends[end][part] = self.ends[end].get(part, 0.0) + value

    def resistance(self, sheet):
        """Return the route's resistance with the given sheet and cut values."""
        total = sum(squares / sum(1 / sheet[LAYERS[layer][1]] for layer in layers)
                    for layers, squares in self.squares.items())
        for via, count in self.cuts:
            total += sheet[VIAS[via][1]] / count
        return total


def kit_values(pdk_root=None):
    """Return the kit's typical sheet and cut resistances."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RouteError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / KIT_VALUES
    if not path.is_file():
        raise RouteError(f"{path}: kit resistance file missing")
    values = {}
    for name, value in re.findall(r"^\+?\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M):
        values[name] = float(value)
    wanted = [parameter for _, parameter in LAYERS.values()] + [parameter for _, parameter in VIAS.values()]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise RouteError(f"{path}: no value for {', '.join(missing)}")
    return values


def parse_number(path, number, text):
    """Return a positive finite number from one field of a record."""
    try:
        value = float(text)
    except ValueError:
        raise RouteError(f"{path}: line {number}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise RouteError(f"{path}: line {number}: '{text}' must be positive")
    return value


def parse_layers(path, number, text):
    """Return the layer, or the layers of a stack such as m1|m3, of a record field."""
    layers = []
    for name in text.lower().split("|"):
        layer = LAYER_NAMES.get(name, name)
        if layer not in LAYERS:
            raise RouteError(f"{path}: line {number}: unknown layer '{text}'")
        layers.append(layer)
    return tuple(layers)


def parse_via(path, number, text):
    """Return the via of a record field."""
    via = VIA_NAMES.get(text.lower(), text.lower())
    if via not in VIAS:
        raise RouteError(f"{path}: line {number}: unknown via '{text}'")
    return via


def read_end(path, number, fields, route):
    """Read a line on the gate fingers' near or far ends into its route."""
    end = fields[2]
    if len(fields) == 6:
        layers = parse_layers(path, number, fields[3])
        if layers != ("poly",):
            raise RouteError(f"{path}: line {number}: a finger end is poly, not '{fields[3]}'")
        length, width = (parse_number(path, number, text) for text in fields[4:6])
        if route:
            route.add_end(end, "poly", length / width)
    elif len(fields) == 5:
        via = parse_via(path, number, fields[3])
        if via not in ("licon", "mcon"):
            raise RouteError(f"{path}: line {number}: a finger end has licon or mcon, not '{fields[3]}'")
        count = parse_number(path, number, fields[4])
        if route:
            route.add_end(end, via, count)
    else:
        raise RouteError(f"{path}: line {number}: cannot read '{' '.join(fields)}'")


def read_routes(path):
    """Return the routes of a route record, by route name."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"{path}: route record missing, run make layout")
    routes = {name: Route(name) for name in sorted(set(ROUTES.values()))}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        cell, net = fields[0:2] if len(fields) >= 2 else (None, None)
        route = ROUTES.get((cell, net))

        # finger ends: cell net near|far poly length width, or cell net near|far via count
        if len(fields) >= 3 and fields[2] in ("near", "far"):
            read_end(path, number, fields, routes.get(route))

        # segments: cell net layer length width [parallel copies [spread]]
        elif len(fields) in (5, 6, 7) and not fields[2].isdigit() and fields[2].lower() not in VIAS:
            layers = parse_layers(path, number, fields[2])
            length, width = (parse_number(path, number, text) for text in fields[3:5])
            copies = parse_number(path, number, fields[5]) if len(fields) >= 6 else 1.0
            share = 1.0
            if len(fields) == 7:
                if fields[6] != "spread":
                    raise RouteError(f"{path}: line {number}: '{fields[6]}' is not 'spread'")
                # A wire fed at one end that hands its current out evenly along
                # its length drops a third of what its whole length would.
                share = 1 / 3
            if route:
                routes[route].add_squares(layers, share * length / width / copies)

        # cuts: cell net via count
        elif len(fields) == 4:
            via = parse_via(path, number, fields[2])
            count = parse_number(path, number, fields[3])
            if route:
                routes[route].add_cuts(via, count)
        else:
            raise RouteError(f"{path}: line {number}: cannot read '{line}'")

    empty = [name for name, route in routes.items() if not route.squares and not route.cuts]
    if empty:
        raise RouteError(f"{path}: no record of route {', '.join(empty)}")
    return routes


def gate_fingers(path=CORE_PATH):
    """Return (fingers, finger_um, length_um) of M1 in the core's schematic."""
    text = Path(path).read_text()
    lines = re.findall(r"^xm1\s.*$", text, re.M | re.I)
    if len(lines) != 1:
        raise RouteError(f"{path}: expected one xm1 line, found {len(lines)}")
    values = dict(re.findall(r"\b(w|l|nf)=([0-9.]+)", lines[0]))
    if set(values) != {"w", "l", "nf"}:
        raise RouteError(f"{path}: xm1 lacks w, l or nf")
    fingers = int(float(values["nf"]))
    return fingers, float(values["w"]) / fingers, float(values["l"])


# The generator leaves the channel with 0.11 um of bare gate poly, then
# widens to a 0.33 um pad whose licon starts 0.08 um in.
NECK_SQUARES = 0.11 / 0.15 + 0.08 / 0.33


def add_fingers(route, fingers, finger_um, length_um, sheet):
    """Add the gate fingers in parallel, contacted at the generator's pad and, where
    the record has a far end, at a poly bar beyond the other end too.

    Each finger's near end is the generator's neck and poly contact, and its
    mcon where the record counts them. The far end's contacts are shared by all
    the fingers. A finger fed from both ends through Ra and Rb takes a share
    a = (Rb + R/2)/(Ra + Rb + R) of its current from the near end, and its
    resistance is a^2 Ra + (1 - a)^2 Rb + R (a^2 - a + 1/3), R/3 + Ra from one
    end. The shares are taken at the given sheet values, so each material
    keeps its own kit resistor and follows its own corner.
    """
    if fingers < 1:
        raise RouteError(f"{fingers} gate fingers")
    near, far = route.ends["near"], route.ends["far"]
    channel = finger_um / length_um
    near_parts = {"poly": NECK_SQUARES, "licon": 1.0,
                  "mcon": fingers / near["mcon"] if near.get("mcon") else 0.0}
    if far:
        missing = [part for part in ("poly", "licon", "mcon") if not far.get(part)]
        if missing:
            raise RouteError(f"route {route.name}: far end lacks {', '.join(missing)}")
        far_parts = {"poly": far["poly"], "licon": fingers / far["licon"], "mcon": fingers / far["mcon"]}
        values = {"poly": sheet[LAYERS["poly"][1]], "licon": sheet[VIAS["licon"][1]],
                  "mcon": sheet[VIAS["mcon"][1]]}
        near_ohm = sum(values[part] * weight for part, weight in near_parts.items())
        far_ohm = sum(values[part] * weight for part, weight in far_parts.items())
        poly_ohm = values["poly"] * channel
        share = (far_ohm + poly_ohm / 2) / (near_ohm + far_ohm + poly_ohm)
        weights = {part: share ** 2 * near_parts[part] + (1 - share) ** 2 * far_parts[part]
                   for part in near_parts}
        weights["poly"] += channel * (share ** 2 - share + 1 / 3)
    else:
        weights = dict(near_parts)
        weights["poly"] += channel / 3
    route.add_squares("poly", weights["poly"] / fingers)
    for via in ("licon", "mcon"):
        if weights[via]:
            route.add_cuts(via, fingers / weights[via])


def spice_text(routes, source):
    """Return the generated subcircuits, one a route."""
    lines = [
        "* lna_routes",
        f"* Generated by {COMMAND} from {source} and the M1 line of circuit/lna_core.spice,",
        "* do not edit. Each route is the kit's resistors in series: one a layer, sized",
        f"* {MODEL_WIDTH_UM:g} um wide for its squares, and one a group of cuts in parallel.",
        "",
    ]
    for name, route in sorted(routes.items()):
        lines.append(f"* {ABOUT[name]}")
        lines.append(f".subckt lna_route_{name} a b")
        node = "a"
        pieces = [("layer", layers, value) for layers, value in sorted(route.squares.items())]
        pieces += [("via", via, count) for via, count in route.cuts]
        for index, (kind, part, value) in enumerate(pieces):
            end = "b" if index == len(pieces) - 1 else f"n{index + 1}"
            if kind == "layer":
                # a stack is one resistor a layer between the same nodes
                for layer in part:
                    model = LAYERS[layer][0]
                    length = value * MODEL_WIDTH_UM
                    prefix = "x" if layer == "poly" else "r"
                    element = layer if len(part) == 1 else f"{layer}s{index + 1}"
                    lines.append(f"{prefix}{element} {node} {end} {model} w={MODEL_WIDTH_UM:g} l={length:.6g}")
            else:
                lines.append(f"r{part}{index + 1} {node} {end} {VIAS[part][0]} m={value:.6g}")
            node = end
        lines.append(f".ends lna_route_{name}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Turn the drawn routes into the kit's resistors.")
    parser.add_argument("--routes", type=Path, default=ROUTES_PATH, help="route record from make layout")
    parser.add_argument("--output", type=Path, default=OUTPUT_PATH, help="subcircuits to write")
    arguments = parser.parse_args(argv)
    try:
        sheet = kit_values()
        routes = read_routes(arguments.routes)
        add_fingers(routes["gate"], *gate_fingers(), sheet)
    except (RouteError, OSError) as error:
        print(f"routes: error: {error}", file=sys.stderr)
        return 1

    # print the totals at the typical corner
    for name, route in sorted(routes.items()):
        print(f"routes: {name} {route.resistance(sheet):.3f} ohm at tt ({ABOUT[name]})")
    source = arguments.routes.relative_to(REPOSITORY) if arguments.routes.is_relative_to(REPOSITORY) else arguments.routes
    arguments.output.write_text(spice_text(routes, source))
    print(f"routes: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
