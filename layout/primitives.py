# ----------------------------------------------------------------------------
# primitives.py  layers, vias, wires and kit devices for the layout scripts
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess

import klayout.db as db

BUILD = pathlib.Path("build/layout")
RCFILE = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, VIA4, M5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}

# cut, cut size, pad below, pad above; pads keep the enclosure and area rules
CUTS = {
    M1: (MCON, 0.17, (LI, 0.17), (M1, 0.29)),
    M2: (VIA1, 0.15, (M1, 0.32), (M2, 0.32)),
    M3: (VIA2, 0.20, (M2, 0.37), (M3, 0.50)),
    M4: (VIA3, 0.20, (M3, 0.50), (M4, 0.50)),
    M5: (VIA4, 0.80, (M4, 1.20), (M5, 1.60)),
}
STACK = [LI, M1, M2, M3, M4, M5]

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def pad(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, low, high, nx=1, ny=1):
    """Cuts from layer low up to layer high at (x, y), with their pads."""
    for upper in STACK[STACK.index(low) + 1:STACK.index(high) + 1]:
        cut, size, (below, pad_below), (above, pad_above) = CUTS[upper]
        pitch = 2 * size
        span_x, span_y = (nx - 1) * pitch, (ny - 1) * pitch
        for i in range(nx):
            for j in range(ny):
                pad(cell, cut, x - span_x / 2 + i * pitch, y - span_y / 2 + j * pitch, size)
        for layer, extra in ((below, pad_below - size), (above, pad_above - size)):
            box(cell, layer, x - span_x / 2 - size / 2 - extra / 2, y - span_y / 2 - size / 2 - extra / 2,
                x + span_x / 2 + size / 2 + extra / 2, y + span_y / 2 + size / 2 + extra / 2)


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight wire between two points, horizontal or vertical."""
    half = width / 2
    box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def label(cell, layer, x, y, text):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))

# ----------------------------------------------------------------------------
# Kit devices, drawn by Magic's generators
# ----------------------------------------------------------------------------


def generate_devices(devices, name):
    """Runs Magic's generators for {key: "generator params"} into build/layout/NAME.gds."""
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = []
    for index, device in enumerate(devices.values()):
        generator, params = device.split(" ", 1)
        lines.append(f"box 0um {300 * index}um 0um {300 * index}um")
        lines.append(f"magic::gencell sky130::{generator} {name}_{index} {params}")
    lines += ["select top cell", f"cellname rename (UNNAMED) {name}", f"gds write {name}.gds", "quit -noprompt"]
    (BUILD / f"{name}.tcl").write_text("\n".join(lines) + "\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RCFILE, f"{name}.tcl"],
                   cwd=BUILD, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    layout = db.Layout()
    layout.read(str(BUILD / f"{name}.gds"))
    placed = sorted(layout.cell(name).each_inst(), key=lambda inst: inst.dtrans.disp.y)
    return layout, {key: inst.cell for key, inst in zip(devices, placed)}


def finish(layout, devices_name, top_name):
    """Drops the generator's holder cell and writes build/layout/TOP.gds."""
    layout.delete_cell(layout.cell(devices_name).cell_index())
    layout.write(str(BUILD / f"{top_name}.gds"))


class Placed:
    """A device cell placed by its lower-left corner, with its shapes in the parent's frame."""

    def __init__(self, parent, device, x, y):
        self.device = device
        bbox = device.dbbox()
        self.shift = db.DVector(snap(x - bbox.left), snap(y - bbox.bottom))
        parent.insert(db.DCellInstArray(device.cell_index(), db.DTrans(self.shift)))
        self.bbox = bbox.moved(self.shift)

    def boxes(self, layer, keep=lambda b: True):
        index = self.device.layout().find_layer(*layer)
        found = [shape.dbbox().moved(self.shift) for shape in self.device.shapes(index).each()]
        return sorted((b for b in found if keep(b)), key=lambda b: (b.left, b.bottom))


def mos_features(mos):
    """Source/drain stripes, gate pads, guard-ring bars and finger contacts of a generated MOS."""
    stripes = mos.boxes(M1, lambda b: b.height() > 1.0)
    gates = mos.boxes(M1, lambda b: b.height() < 0.5)
    ring = mos.boxes(LI, lambda b: b.width() > 0.8 * mos.bbox.width())
    contacts = mos.boxes(LI, lambda b: b.height() > 1.0 and b.width() < 0.3)[1:-1]
    return stripes, gates, ring, contacts


def strap(cell, stripes, y):
    """Via1 on each stripe at height y and an m2 bar across them."""
    for stripe in stripes:
        box(cell, M1, stripe.center().x - 0.13, y - 0.16, stripe.center().x + 0.13, y + 0.16)
        pad(cell, VIA1, stripe.center().x, y, 0.15)
    box(cell, M2, stripes[0].center().x - 0.16, y - 0.16, stripes[-1].center().x + 0.16, y + 0.16)
