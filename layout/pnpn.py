"""A small PNPN of the kit's pnpMPA and npn13G2, drawn alone for the kit's LVS (build/gds/pnpn.gds)."""
import os

import gdstk

from kit_gds import kit_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "pnpn.gds")

METAL = {1: (8, 0), 2: (10, 0)}
LABEL = {1: 8, 2: 10}
VIA1 = (19, 0)

COLUMNS = (0.0, 10.0)
Y_NPN = -10.0

top = gdstk.Cell("pnpn")
library = gdstk.Library("pnpn", unit=1e-6, precision=1e-9)
library.add(top)


def snap(value):
    return round(value / 0.005) * 0.005


def metal(level, box):
    x0, y0, x1, y1 = box
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=METAL[level][0], datatype=METAL[level][1]))


def via1(box):
    """a Via1 array inside box, 0.05 um inside both metals"""
    size, space, margin = 0.19, 0.22, 0.05
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
    ny = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
    sx = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    sy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = round(sx + i * pitch, 3), round(sy + j * pitch, 3)
            top.add(gdstk.rectangle((x, y), (round(x + size, 3), round(y + size, 3)), layer=VIA1[0], datatype=VIA1[1]))


def label(level, text, box):
    x0, y0, x1, y1 = box
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=LABEL[level], datatype=2))
    top.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[level], texttype=25))


def pnpn_cells(requests):
    """the kit's PCells with their labels and pins removed, except the npn13G2's"""
    cells = kit_cells(requests)
    # The npn13G2 keeps its texts on 63/0 and its emitter pin on 10/2: the kit's DRC deck finds
    # the device by them and exempts its base contact and contact bars from the plain rules.
    for name, cell in cells.items():
        if name == "npn_unit":
            cell.remove(*[p for p in cell.polygons if p.datatype == 2 and p.layer != 10])
            continue
        cell.remove(*cell.labels)
        cell.remove(*[p for p in cell.polygons if p.datatype == 2])
    return cells


def place(cell, x, y, x_reflection=False):
    if cell not in library.cells:
        library.add(cell)
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=x_reflection))


# small devices: this is a structure test of the kit's extraction, not the sized path
CELLS = pnpn_cells([
    ["pnp_unit", "pnpMPA", {"w": "0.7u", "l": "2u"}],
    ["npn_unit", "npn13G2", {"Nx": "2"}],
    ["tap_unit", "ptap1", {"w": "1u", "l": "1u"}],
])

# pnpMPA row: emitter in the middle, base ring, collector (ptap) ring outside
for x in COLUMNS:
    place(CELLS["pnp_unit"], x, 0.0)

    # emitter up on Metal2
    via1((x - 0.33, -0.98, x + 0.33, 0.98))
    metal(2, (x - 0.33, -0.98, x + 0.33, 5.0))

    # base: its lower side widened for Via1, then down on Metal2
    base = (x - 0.6, -1.95, x + 0.6, -1.38)
    metal(1, base)
    metal(2, base)
    via1(base)
    metal(2, (x - 0.3, -4.6, x + 0.3, -1.38))

    # collector ring down on Metal1 to the p bus
    metal(1, (x - 1.0, -5.8, x + 1.0, -2.66))

# npn13G2 row, flipped so that the base bar faces the p bus
for x in COLUMNS:
    place(CELLS["npn_unit"], x, Y_NPN, x_reflection=True)

    # base bar up to the p bus
    metal(1, (x + 0.5, Y_NPN + 1.02, x + 1.4, -5.0))

    # collector bar down to the n bus
    metal(1, (x + 0.5, -15.5, x + 1.4, Y_NPN - 1.02))

# anode bus over the pnp emitters
anode = (COLUMNS[0] - 1.0, 4.0, COLUMNS[-1] + 1.0, 5.0)
metal(2, anode)

# p bus between the rows
p_bus = (COLUMNS[0] - 1.0, -5.8, COLUMNS[-1] + 1.4, -5.0)
metal(1, p_bus)

# n: the pnp bases join on Metal2, go down the left side and meet the npn collectors on Metal1
metal(2, (-5.0, -4.6, COLUMNS[-1] + 0.3, -3.9))
metal(2, (-5.0, -15.5, -4.2, -3.9))
n_bus = (-5.0, -15.5, COLUMNS[-1] + 1.4, -14.7)
metal(1, n_bus)
via1((-5.0, -15.5, -4.2, -14.7))

# cathode: the npn emitters joined on Metal2 and out to the right
cathode = (COLUMNS[0] - 0.925, Y_NPN - 0.6, COLUMNS[-1] + 8.0, Y_NPN + 0.6)
metal(2, cathode)

# substrate tap, apart from the devices
tap_x, tap_y = COLUMNS[-1] + 8.0, 0.0
place(CELLS["tap_unit"], tap_x, tap_y)
sub = (tap_x + 0.08, tap_y + 0.08, tap_x + 0.92, tap_y + 0.92)

label(2, "anode", anode)
label(2, "n", (-5.0, -8.0, -4.2, -7.0))
label(1, "p", p_bus)
label(2, "cathode", (COLUMNS[-1] + 6.0, Y_NPN - 0.6, COLUMNS[-1] + 8.0, Y_NPN + 0.6))
label(1, "sub", sub)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
library.write_gds(OUT)
