# ----------------------------------------------------------------------------
# boslf_buffer.py  drawn output buffer, its mirrors and compensation
# ----------------------------------------------------------------------------
import klayout.db as db

from primitives import (LI, M1, M2, M3, M4, Placed, box, finish, generate_devices, label, mos_features,
                        snap, strap, via, wire)

# ----------------------------------------------------------------------------
# Kit devices, drawn by Magic's generators
# ----------------------------------------------------------------------------

# The generator holds a MIM plate to 30 um unless wmax and lmax are raised. A
# bend of the snake counts for less than its drawn length, so ten strips of
# 70.3 um extract as one resistor of L 700. The follower's fingers are W 10,
# in the kit's model bin of its W 40, since fingers of W 5 fall in the next bin
# down and lower out by 12 mV.
DEVICES = {
    "sink":     "sky130_fd_pr__nfet_01v8 w 5 l 10 nf 1 botc 0",
    "source":   "sky130_fd_pr__pfet_01v8 w 8 l 4 nf 1 topc 0",
    "follower": "sky130_fd_pr__pfet_01v8 w 10 l 2 nf 6 botc 0",
    "shunt":    "sky130_fd_pr__nfet_01v8 w 5 l 1 nf 4 botc 0",
    "coupled":  "sky130_fd_pr__cap_mim_m3_1 w 34 l 34 wmax 34 lmax 34 ccov 20",
    "grounded": "sky130_fd_pr__cap_mim_m3_1 w 22 l 22 ccov 20",
    "zero":     "sky130_fd_pr__res_high_po_0p35 l 70.3 nx 10 snake 1",
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Units along the two mirror rows, D a dummy. Sink row: x the follower sink,
# d the reference diode, r the source gate reference. Source row: o the output
# source, p its diode. Every group has its centroid on the middle unit.

SINK_ROW   = "DxxxxdrdxxxxD"
SOURCE_ROW = "DoooooopooooooD"

WIDTH, HEIGHT, RAIL          = 151.0, 38.2, 1.6
SINK_X, SINK_Y               = 1.0, 2.0
SOURCE_X, SOURCE_Y           = 66.0, 25.7
SHUNT_X, FOLLOWER_X, PAIR_Y  = 1.5, 10.0, 11.5
RESISTOR_X, RESISTOR_Y       = 40.0, 11.0
COUPLED_X, GROUNDED_X        = 45.92, 83.2

# tracks
X_BUS, OUT_BUS, PBIAS_HOP          = 9.9, 24.2, 9.2
SOURCE_STRAP, DRAIN_STRAP          = 12.8, 16.5
FD_X, X_X, X_LANDING, X_LANDING_Y  = 40.5, 42.5, 44.2, 30.0
RING_TIES                          = (52.0, 66.0, 96.0)


class Oriented(Placed):
    """A device cell turned or mirrored, placed by its lower-left corner."""

    def __init__(self, parent, device, x, y, orientation):
        self.device = device
        bbox = device.dbbox().transformed(orientation)
        self.trans = db.DTrans(db.DVector(snap(x - bbox.left), snap(y - bbox.bottom))) * orientation
        parent.insert(db.DCellInstArray(device.cell_index(), self.trans))
        self.bbox = device.dbbox().transformed(self.trans)

    def boxes(self, layer, keep=lambda b: True):
        index = self.device.layout().find_layer(*layer)
        found = [shape.dbbox().transformed(self.trans) for shape in self.device.shapes(index).each()]
        return sorted((b for b in found if keep(b)), key=lambda b: (b.left, b.bottom))


def unit_row(cell, device, x, y, count):
    """Units in a row, each sharing a side of its guard ring with the next."""
    shapes = (shape.dbbox() for shape in device.shapes(device.layout().find_layer(*LI)).each())
    side = min((b for b in shapes if b.height() > 1.0 and b.width() < 0.3), key=lambda b: b.left)
    pitch = 2 * abs(side.left) - side.width()
    return [Placed(cell, device, x + index * pitch, y) for index in range(count)]


def unit_features(unit, ring_width):
    """Source and drain stripes, gate pad and the ring's bottom and top of a one-finger unit."""
    source, drain = unit.boxes(M1, lambda b: b.height() > 1.0)
    gate = unit.boxes(M1, lambda b: b.height() < 0.5)[0]
    ring = sorted(unit.boxes(LI, lambda b: b.width() > ring_width), key=lambda b: b.bottom)
    return source, drain, gate, ring[0], ring[-1]


def fingers(cell, mos, drain_y, source_y=None):
    """Fingers 1 to n-2 on one gate bar, the outer two dummies on the source, which the li ties to the ring."""
    stripes, gates, ring, contacts = mos_features(mos)
    bar_y0, bar_y1 = gates[0].bottom - 0.015, gates[0].top + 0.015
    box(cell, M1, gates[1].left, bar_y0, gates[-2].right, bar_y1)
    for gate, stripe in ((gates[0], stripes[0]), (gates[-1], stripes[-1])):
        box(cell, M1, stripe.left, stripe.top - 0.05, stripe.right, bar_y1)
        box(cell, M1, min(stripe.left, gate.left), bar_y0, max(stripe.right, gate.right), bar_y1)
    for contact in [contacts[0]] + contacts[1:-1:2] + [contacts[-1]]:
        box(cell, LI, contact.left, ring[0].top - 0.01, contact.right, contact.bottom + 0.01)
    if source_y is not None:
        strap(cell, [stripes[0]] + stripes[1:-1:2] + [stripes[-1]], source_y)
    strap(cell, stripes[2:-2:2], drain_y)
    return stripes, gates, (bar_y0 + bar_y1) / 2, ring[0].center().y

# ----------------------------------------------------------------------------
# Bias mirrors
# ----------------------------------------------------------------------------


def sink_row(top, device):
    """Sources down to vss, drains up to the X bus or to pbias, the diode on its gate bar."""
    units = unit_row(top, device["sink"], SINK_X, SINK_Y, len(SINK_ROW))
    pads = []
    for kind, unit in zip(SINK_ROW, units):
        source, drain, gate, ring_bottom, ring_top = unit_features(unit, 11.0)
        pads.append(gate)
        for stripe in (source, drain) if kind == "D" else (source,):
            box(top, M1, stripe.left, RAIL - 0.3, stripe.right, stripe.bottom + 0.05)
            via(top, stripe.center().x, ring_bottom.center().y, LI, M1)
        x, y = drain.center().x, drain.bottom + 1.0
        if kind == "D":
            box(top, M1, source.left, source.top - 0.05, gate.left + 0.08, gate.top)
        elif kind == "d":
            box(top, M1, gate.right - 0.08, drain.top - 0.05, drain.right, gate.top)
        elif kind == "x":
            strap(top, [drain], y)
            wire(top, M2, x, y, x, X_BUS, 0.32)
        else:
            # pbias climbs on metal1, under the X bus, so it hops the gate bar on metal2
            strap(top, [drain], y)
            wire(top, M2, x, y, x, PBIAS_HOP, 0.32)
            via(top, x, PBIAS_HOP, M1, M2)
            pbias_x = x
    box(top, M1, pads[1].left, pads[1].bottom, pads[-2].right, pads[1].top)
    return pbias_x, pads[1].center(), ring_top.center().y


def source_row(top, device, pbias_x):
    """Sources up to vdd, drains down to the out bus, the diode on its gate bar."""
    units = unit_row(top, device["source"], SOURCE_X, SOURCE_Y, len(SOURCE_ROW))
    pads = []
    for kind, unit in zip(SOURCE_ROW, units):
        source, drain, gate, ring_bottom, ring_top = unit_features(unit, 5.0)
        pads.append(gate)
        for stripe in (source, drain) if kind == "D" else (source,):
            box(top, M1, stripe.left, stripe.top - 0.05, stripe.right, HEIGHT - RAIL + 0.3)
            via(top, stripe.center().x, ring_top.center().y, LI, M1)
        x, y = drain.center().x, drain.bottom + 0.4
        if kind == "D":
            box(top, M1, source.left, gate.bottom, gate.left + 0.08, source.bottom + 0.05)
        elif kind == "p":
            box(top, M1, gate.right - 0.08, gate.bottom, drain.right, drain.bottom + 0.05)
        else:
            strap(top, [drain], y)
            wire(top, M2, x, y, x, OUT_BUS, 0.32)
    box(top, M1, pads[1].left, pads[1].bottom, pads[-2].right, pads[1].top)
    wire(top, M1, pbias_x, PBIAS_HOP, pbias_x, pads[1].center().y, 0.3)

# ----------------------------------------------------------------------------
# Follower and shunt
# ----------------------------------------------------------------------------


def follower_pair(top, device):
    """Shunt and follower side by side, the follower in its own n-well on out."""
    shunt = Placed(top, device["shunt"], SHUNT_X, PAIR_Y)
    stripes, gates, gate_y, shunt_ring_y = fingers(top, shunt, PAIR_Y + 2.5)
    drain, gate_x = stripes[2].center().x, gates[1].center().x
    wire(top, M2, drain, PAIR_Y + 2.5, drain, OUT_BUS, 0.32)
    via(top, gate_x, gate_y, M1, M2)
    wire(top, M2, gate_x, gate_y, gate_x, X_BUS, 0.32)

    follower = Placed(top, device["follower"], FOLLOWER_X, PAIR_Y)
    stripes, gates, in_y, _ = fingers(top, follower, DRAIN_STRAP, SOURCE_STRAP)
    source, in_x = stripes[0].center().x, gates[1].center().x
    wire(top, M2, source, SOURCE_STRAP, source, OUT_BUS, 0.32)
    wire(top, M2, stripes[-3].center().x, DRAIN_STRAP, FD_X, DRAIN_STRAP, 0.32)
    via(top, in_x, in_y, M1, M3)
    box(top, M3, 0, in_y - 0.2, in_x, in_y + 0.2)
    return shunt_ring_y, in_y

# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------


def compensation(top, device):
    """Zero resistor across the middle, the two MIM plates above it under the vdd rail."""
    resistor = Oriented(top, device["zero"], RESISTOR_X, RESISTOR_Y, db.DTrans.R90)
    x_end, xz_end = (end.center() for end in sorted(
        resistor.boxes(LI, lambda b: b.width() < 3.0 and b.height() < 3.0), key=lambda b: b.bottom))
    ring_bottom, ring_top = sorted(resistor.boxes(LI, lambda b: b.width() > 60.0), key=lambda b: b.bottom)

    # X end down to the X bus, xz end up to metal4
    via(top, x_end.x, x_end.y, LI, M2)
    wire(top, M2, x_end.x, x_end.y, x_end.x, X_BUS, 0.32)
    via(top, xz_end.x, xz_end.y, LI, M4)

    # The generator puts each plate's bottom contact on one side, so the
    # grounded plate is mirrored to leave its right side free for xz.
    coupled = Placed(top, device["coupled"], COUPLED_X, HEIGHT - 0.2 - device["coupled"].dbbox().height())
    grounded = Oriented(top, device["grounded"], GROUNDED_X, HEIGHT - 0.2 - device["grounded"].dbbox().height(),
                        db.DTrans.M90)
    coupled_top = max(coupled.boxes(M4), key=lambda b: b.width())
    grounded_top = max(grounded.boxes(M4), key=lambda b: b.width())
    wire(top, M4, grounded_top.center().x, xz_end.y, xz_end.x, xz_end.y, 0.6)

    # coupled plate's top on X, its bottom on pbias
    via(top, X_LANDING, X_LANDING_Y, M3, M4)
    wire(top, M4, X_LANDING, X_LANDING_Y, coupled_top.center().x, X_LANDING_Y, 0.6)
    wire(top, M3, X_X, X_LANDING_Y, X_LANDING, X_LANDING_Y, 0.4)
    return ring_bottom.center().y, ring_top.center().y, grounded.bbox.left + 1.15

# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------


def buffer():
    layout, device = generate_devices(DEVICES, "boslf_buffer_devices")
    for key, generated in device.items():
        generated.name = f"boslf_buffer_{key}"
    top = layout.create_cell("boslf_buffer")

    # supply rails
    box(top, M1, 0, 0, WIDTH, RAIL)
    box(top, M1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)

    # bias mirrors, ibias at the left edge
    pbias_x, ibias, sink_ring_y = sink_row(top, device)
    source_row(top, device, pbias_x)
    via(top, ibias.x, ibias.y, M1, M3)
    box(top, M3, 0, ibias.y - 0.2, ibias.x, ibias.y + 0.2)

    # follower and shunt, the shunt's ring down to the sink row's
    shunt_ring_y, in_y = follower_pair(top, device)
    for y in (sink_ring_y, shunt_ring_y):
        via(top, SHUNT_X + 0.6, y, LI, M1)
    wire(top, M1, SHUNT_X + 0.6, sink_ring_y, SHUNT_X + 0.6, shunt_ring_y, 0.3)

    # compensation, the resistor's ring down to the sink row's
    ring_bottom_y, ring_top_y, grounded_margin_x = compensation(top, device)
    for x in RING_TIES:
        via(top, x, sink_ring_y, LI, M1)
        via(top, x, ring_bottom_y, LI, M1)
        wire(top, M1, x, sink_ring_y, x, ring_bottom_y, 0.3)

    # plate margins, pbias onto the coupled plate, the grounded plate onto the resistor's ring
    via(top, pbias_x, 13.0, M1, M3)
    via(top, grounded_margin_x, 21.0, M1, M3)
    via(top, grounded_margin_x, ring_top_y, LI, M1)
    wire(top, M1, grounded_margin_x, ring_top_y, grounded_margin_x, 21.0, 0.3)

    # X bus and fd up to the top edge
    wire(top, M2, 4.0, X_BUS, 138.2, X_BUS, 0.4)
    via(top, X_X, X_BUS, M2, M3)
    box(top, M3, X_X - 0.2, X_BUS, X_X + 0.2, HEIGHT)
    via(top, FD_X, DRAIN_STRAP, M2, M3)
    box(top, M3, FD_X - 0.2, DRAIN_STRAP, FD_X + 0.2, HEIGHT)

    # out bus to the right edge
    wire(top, M2, 4.7, OUT_BUS, WIDTH - 1.5, OUT_BUS, 0.4)
    via(top, WIDTH - 1.5, OUT_BUS, M2, M3)
    box(top, M3, WIDTH - 1.5, OUT_BUS - 0.25, WIDTH, OUT_BUS + 0.25)

    # ports
    label(top, M3, 0.3, in_y, "in")
    label(top, M3, 0.3, ibias.y, "ibias")
    label(top, M3, WIDTH - 0.3, OUT_BUS, "out")
    label(top, M3, FD_X, HEIGHT - 0.3, "fd")
    label(top, M3, X_X, HEIGHT - 0.3, "x")
    label(top, M1, 2.0, RAIL / 2, "vss")
    label(top, M1, 2.0, HEIGHT - RAIL / 2, "vdd")

    finish(layout, "boslf_buffer_devices", "boslf_buffer")


if __name__ == "__main__":
    buffer()
