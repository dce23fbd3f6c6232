"""Small cells for the antenna and fill-blockage tests"""

from filcoil import gds

DIFF = (65, 20)
POLY = (66, 20)
POLY_BODY = (66, 13)
POLY_RESISTOR = (86, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)

# One gate of 0.2 um by 1 um, 0.2 um2, its poly running up to y = 3 um
GATE_AREA = 0.2


def transistor(shapes):
    shapes.setdefault(DIFF, []).append((0, 0, 2000, 1000))
    shapes.setdefault(POLY, []).append((900, -500, 1100, 3000))


def contact_stack(shapes, x, y):
    """Poly or diffusion up to metal1 at (x, y), all in nm"""
    shapes.setdefault(LICON, []).append((x - 85, y - 85, x + 85, y + 85))
    shapes.setdefault(LI, []).append((x - 200, y - 250, x + 200, y + 250))
    shapes.setdefault(MCON, []).append((x - 85, y - 85, x + 85, y + 85))


def wire(shapes, x, y, length):
    """Metal1 of 0.5 um across, length um long to the right of x"""
    shapes.setdefault(MET1, []).append((x - 200, y - 250, x - 200 + round(length * 1000), y + 250))


def gate_with_wire(path, length):
    """A gate whose poly end carries a metal1 wire: ratio 2 (length + 0.5) 0.36 / 0.2"""
    shapes = {}
    transistor(shapes)
    contact_stack(shapes, 1000, 2750)
    wire(shapes, 1000, 2750, length)
    gds.write(path, "gate_with_wire", shapes, [(*MET1_LABEL, 1500, 2750, "in")])


def gate_with_diode(path, length):
    """The same wire also reaching a 1 um2 diffusion"""
    shapes = {}
    transistor(shapes)
    contact_stack(shapes, 1000, 2750)
    wire(shapes, 1000, 2750, length)
    shapes[DIFF].append((4500, 2250, 5500, 3250))
    contact_stack(shapes, 5000, 2750)
    gds.write(path, "gate_with_diode", shapes)


def gate_through_resistor(path, length, body=True):
    """A gate reaching the wire only through a poly resistor; without its
    body the wire is on an open piece of poly"""
    shapes = {}
    transistor(shapes)
    shapes[POLY].append((900, 3000, 1100, 3500))
    if body:
        shapes[POLY].append((900, 3500, 1100, 5500))
    shapes[POLY].append((900, 5500, 1100, 6000))
    shapes[POLY_BODY] = [(900, 3500, 1100, 5500)]
    shapes[POLY_RESISTOR] = [(500, 3300, 1500, 5700)]
    contact_stack(shapes, 1000, 5750)
    wire(shapes, 1000, 5750, length)
    gds.write(path, "gate_through_resistor", shapes)


def gate_cell(path):
    """A gate whose short wire ends at port a"""
    shapes = {}
    transistor(shapes)
    contact_stack(shapes, 1000, 2750)
    wire(shapes, 1000, 2750, 2)
    gds.write(path, "gate_cell", shapes, [(*MET1_LABEL, 2000, 2750, "a")])


def plate_cell(path, length):
    """A bare metal1 wire with port b"""
    shapes = {}
    wire(shapes, 0, 0, length)
    gds.write(path, "plate_cell", shapes, [(*MET1_LABEL, 0, 0, "b")])


def plate_cell_on_met2(path, length):
    """The bare metal1 wire, with port b on a metal2 pad over a via1"""
    shapes = {}
    wire(shapes, 0, 0, length)
    shapes[VIA1] = [(-75, -75, 75, 75)]
    shapes[MET2] = [(-200, -200, 200, 200)]
    gds.write(path, "plate_cell", shapes, [(*MET2_LABEL, 0, 0, "b")])


def stray_cut(path):
    """A via1 with metal1 below and nothing above"""
    shapes = {}
    transistor(shapes)
    contact_stack(shapes, 1000, 2750)
    wire(shapes, 1000, 2750, 2)
    shapes[VIA1] = [(1500, 2675, 1650, 2825)]
    gds.write(path, "stray_cut", shapes)


def via_cell(path):
    """Metal1 and metal2 on a via1 in a 10 um square: blocked metal1 is
    100 - 1.06 x 1.06 um2 outside the grown 0.5 um pad"""
    shapes = {
        MET1: [(-250, -250, 250, 250)],
        VIA1: [(-75, -75, 75, 75)],
        MET2: [(-250, -250, 250, 250)],
        DIFF: [(-5000, -5000, -4000, -4000), (4000, 4000, 5000, 5000)],
    }
    gds.write(path, "via_cell", shapes)


LEVEL_ABOVE = """* level above
.subckt pair
xgate net gate_cell
xroute net far lna_route_link
xplate far plate_cell
xload far load
.ends pair
"""

SCHEMATICS = {
    "gate_cell": ".subckt gate_cell a\n.ends gate_cell\n",
    "plate_cell": ".subckt plate_cell b\n.ends plate_cell\n",
}
