# ----------------------------------------------------------------------------
# boslf_bias.py  drawn bias, beta multiplier, mirrors and start-up
# ----------------------------------------------------------------------------
import klayout.db as db

from primitives import (LI, M1, M2, M3, M4, VIA1, Placed, box, finish, generate_devices, label, pad, snap,
                        strap, via, wire)

# ----------------------------------------------------------------------------
# Kit devices, drawn by Magic's generators
# ----------------------------------------------------------------------------

DEVICES = {
    "beta":          "sky130_fd_pr__pfet_01v8 w 16.25 l 1 nf 16 topc 0",
    "beta_dummy":    "sky130_fd_pr__pfet_01v8 w 16.25 l 1 nf 2 topc 0",
    "res":           "sky130_fd_pr__res_high_po_0p69 l 211 nx 9",
    "res_trim":      "sky130_fd_pr__res_high_po_0p69 l 220",
    "n_cell":        "sky130_fd_pr__nfet_01v8 w 10 l 10 nf 2 botc 0",
    "n_dummy":       "sky130_fd_pr__nfet_01v8 w 10 l 10 nf 1 botc 0",
    "n_cascode":     "sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 4 topc 0 guard 0",
    "p_cell":        "sky130_fd_pr__pfet_01v8 w 8 l 8 nf 2 topc 0",
    "p_dummy":       "sky130_fd_pr__pfet_01v8 w 8 l 8 nf 1 topc 0",
    "p_cascode":     "sky130_fd_pr__pfet_01v8 w 8 l 0.5 nf 5 botc 0 guard 0",
    "sense":         "sky130_fd_pr__nfet_01v8 w 5 l 20 nf 1 botc 0",
    "sense_cascode": "sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 2 topc 0 guard 0",
    "leak":          "sky130_fd_pr__nfet_01v8 w 2 l 1 nf 1 botc 0",
    "switch":        "sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 botc 0",
    "boost":         "sky130_fd_pr__pfet_01v8 w 10 l 2 nf 10 topc 0",
    "half":          "sky130_fd_pr__pfet_01v8 w 4 l 8 nf 1 topc 0",
    "half_cascode":  "sky130_fd_pr__pfet_01v8 w 10 l 0.5 nf 2 topc 0",
    "pull":          "sky130_fd_pr__pfet_01v8 w 8.125 l 1 nf 2 topc 0",
    "kick":          "sky130_fd_pr__pfet_01v8 w 0.42 l 20 nf 1 topc 0",
    "hold":          "sky130_fd_pr__cap_mim_m3_1 w 10 l 10",
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Letters a, b and c are the NMOS cells on gn, gp and gq, and d, o and f the
# PMOS cells of the diode, the DAC output and the buffer output. Each order is
# mirrored about the row's centre, which puts every group's centroid there. The
# DAC output has seven cells, so the mirror place of its odd one holds a dummy
# finger (x).

NMOS_ORDER = "abcabcabcabc" "cbacbacbacba"
PMOS_ORDER = "dodfdodfdfdodfdx" "odfdodfdfdodfdod"
NMOS_NET = {"a": "gn", "b": "gp", "c": "gq"}
PMOS_NET = {"d": "gq", "o": "idac", "f": "ibuf"}

# K side around the diode
BETA_ORDER = "KKKKAKKKK"

NWELL = (64, 20)
RAIL = 1.6
WELL_GAP = 1.27
X_ROWS = 1.6
SPINE = 0.7
BUS_PITCH = 1.0

# Height kept for each cascode band. The turned cascodes need less, and the
# spare height keeps the outline and the pin places of the macro's floorplan.
CASCODE_BAND = {"n": 5.59, "p": 5.815}

# ----------------------------------------------------------------------------
# Placement and device features
# ----------------------------------------------------------------------------


class Turned(Placed):
    """A device cell turned a quarter to the left, placed by its lower-left corner."""

    def __init__(self, parent, device, x, y):
        self.device = device
        bbox = device.dbbox().transformed(db.DTrans(db.DTrans.R90))
        self.trans = db.DTrans(db.DTrans.R90, db.DVector(snap(x - bbox.left), snap(y - bbox.bottom)))
        parent.insert(db.DCellInstArray(device.cell_index(), self.trans))
        self.bbox = device.dbbox().transformed(self.trans)

    def boxes(self, layer, keep=lambda b: True):
        index = self.device.layout().find_layer(*layer)
        found = [shape.dbbox().transformed(self.trans) for shape in self.device.shapes(index).each()]
        return sorted((b for b in found if keep(b)), key=lambda b: (b.left, b.bottom))


class Across:
    """A kit transistor turned a quarter to the left, with its stripes running across.

    Magic's generators only draw upright fingers. Turned, a wide finger fits
    the short band under a mirror unit with about half the fingers.
    """

    def __init__(self, parent, device, x, y):
        placed = Turned(parent, device, x, y)
        self.bbox = placed.bbox
        metal = placed.boxes(M1)
        self.stripes = sorted((b for b in metal if b.width() > 1.0), key=lambda b: b.bottom)
        self.gates = sorted((b for b in metal if b.width() <= 1.0), key=lambda b: b.bottom)


class Mos:
    """Stripes, gate pads, guard-ring bars and stripe contacts of a placed kit transistor."""

    def __init__(self, parent, device, x, y):
        placed = Placed(parent, device, x, y)
        self.bbox = bbox = placed.bbox
        metal = placed.boxes(M1)
        self.stripes = sorted((b for b in metal if b.width() < 0.3), key=lambda b: b.left)
        self.gates = sorted((b for b in metal if b.width() >= 0.3), key=lambda b: b.left)
        local = placed.boxes(LI)
        self.ring = sorted((b for b in local if b.width() > 0.8 * bbox.width()
                            and min(b.bottom - bbox.bottom, bbox.top - b.top) < 0.45), key=lambda b: b.bottom)
        self.contacts = [next(b for b in local if b.width() < 0.2 and abs(b.center().x - s.center().x) < 0.05)
                         for s in self.stripes]
        self.inset = min(b.left for b in local) - bbox.left + 0.085 if self.ring else 0.0

    def tie_ring(self, cell, stripes, below=False):
        """Local interconnect from the stripes' contacts to the top ring bar, or the bottom one."""
        for index in stripes:
            contact = self.contacts[index]
            if below:
                box(cell, LI, contact.left, self.ring[0].top - 0.01, contact.right, contact.bottom + 0.01)
            else:
                box(cell, LI, contact.left, contact.top - 0.01, contact.right, self.ring[-1].bottom + 0.01)

    def tie_gate(self, cell, gate, stripe):
        """First metal from a gate pad to a stripe, for dummies and diodes."""
        gate, stripe = self.gates[gate], self.stripes[stripe]
        if gate.bottom > stripe.top:
            box(cell, M1, stripe.left, stripe.top - 0.05, stripe.right, gate.top)
        else:
            box(cell, M1, stripe.left, gate.bottom, stripe.right, stripe.bottom + 0.05)
        box(cell, M1, min(stripe.left, gate.left), gate.bottom, max(stripe.right, gate.right), gate.top)

    def gate_bar(self, cell, first=0, last=-1):
        gates = self.gates
        box(cell, M1, gates[first].left, gates[first].bottom, gates[last].right, gates[first].top)


def pitch(device):
    """Step between devices of one kind whose guard-ring bars coincide."""
    width = device.dbbox().width()
    layout = device.layout()
    local = [s.dbbox() for s in device.shapes(layout.find_layer(*LI)).each()]
    return width - 2 * (min(b.left for b in local) - device.dbbox().left + 0.085)


def via_at(cell, x, y, low, high):
    """A via stack centred on the grid."""
    via(cell, snap(x), snap(y), low, high)


def drop(cell, x, y0, y1):
    """A second-metal run from y0 to y1 at x, landing on a third-metal bus at y1."""
    wire(cell, M2, x, y0, x, y1, 0.32)
    via_at(cell, x, y1, M2, M3)


def rung(cell, stripes, x):
    """Via1 on each cross stripe at x, joined by a second-metal run."""
    x = snap(x)
    for stripe in stripes:
        y = snap(stripe.center().y)
        box(cell, M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        pad(cell, VIA1, x, y, 0.15)
        pad(cell, M2, x, y, 0.32)
    wire(cell, M2, x, stripes[0].center().y, x, stripes[-1].center().y, 0.32)


def stripe_via(cell, stripe, y):
    """Via1 on a stripe at height y, with a pad wide enough for its enclosure."""
    x, y = snap(stripe.center().x), snap(y)
    box(cell, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    pad(cell, VIA1, x, y, 0.15)
    box(cell, M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

# ----------------------------------------------------------------------------
# Mirror rows
# ----------------------------------------------------------------------------


def mirror_row(top, device, kind, y_unit, order, nets, band_net, bus, up):
    """Unit pairs on a shared source, each unit under its own cascode, a dummy at each end.

    The cascodes sit above the units when up is set (NMOS over the vss rail) and
    below them otherwise (PMOS under the vdd rail). Returns the verticals that
    land on the buses and the row's right edge.
    """
    unit, dummy, cascode = device[kind + "_cell"], device[kind + "_dummy"], device[kind + "_cascode"]
    step_dummy, step_unit = pitch(dummy), pitch(unit)

    # units and end dummies on shared ring bars
    x = X_ROWS
    left = Mos(top, dummy, x, y_unit)
    x += step_dummy
    pairs = []
    for _ in range(len(order) // 2):
        pairs.append(Mos(top, unit, x, y_unit))
        x += step_unit
    right = Mos(top, dummy, x, y_unit)

    # sources, ring bars and end dummies to the rail
    rail_edge = RAIL if up else y_unit + unit.dbbox().height() - 0.54

    def to_rail(stripe):
        if up:
            box(top, M1, stripe.left, rail_edge - 0.2, stripe.right, stripe.bottom + 0.05)
        else:
            box(top, M1, stripe.left, stripe.top - 0.05, stripe.right, rail_edge + 0.2)
    for mos in [left] + pairs + [right]:
        bar = mos.ring[0] if up else mos.ring[-1]
        x = bar.left + 0.6
        while x < bar.right - 0.4:
            via_at(top, x, bar.center().y, LI, M1)
            x += 2.0
    for mos, stripes in [(left, [0, 1]), (right, [0, 1])] + [(pair, [1]) for pair in pairs]:
        for index in stripes:
            to_rail(mos.stripes[index])
    left.tie_gate(top, 0, 0)
    right.tie_gate(top, 0, 1)

    # turned cascodes, their rungs and the unit-to-cascode links
    verticals = []
    cascode_width, cascode_height = cascode.dbbox().height(), cascode.dbbox().width()
    y_cascode = pairs[0].bbox.top + 0.3 if up else pairs[0].bbox.bottom - cascode_height
    runs, run, columns, placed = [], [], [], []
    for position, group in enumerate(order):
        pair = pairs[position // 2]
        side = position % 2
        if group == "x":
            to_rail(pair.stripes[2 * side])
            pair.tie_gate(top, side, 2 * side)
            if run:
                runs.append(run)
            run = []
            continue
        ring_x = pair.bbox.left + pair.inset if side == 0 else pair.bbox.right - pair.inset
        middle = pair.stripes[1].center().x
        centre = snap((ring_x + middle) / 2)
        cas = Across(top, cascode, centre - cascode_width / 2, y_cascode)
        placed.append(cas.bbox)
        sources, drains = cas.stripes[0::2], cas.stripes[1::2]
        run.append(pair.gates[side])
        run += cas.gates
        columns.append(cas.gates)

        # unit drain over to the source rung, drains down the centre to the bus
        x_source = centre - 2.0 if side == 0 else centre + 2.0
        rung(top, sources, x_source)
        rung(top, drains, centre)
        drain = pair.stripes[2 * side]
        y_link = drain.top - 0.45 if up else drain.bottom + 0.45
        stripe_via(top, drain, y_link)
        wire(top, M2, drain.center().x, y_link, x_source, y_link, 0.32)
        far = sources[-1] if up else sources[0]
        wire(top, M2, x_source, y_link, x_source, far.center().y, 0.32)
        net = nets[group]
        near = drains[0] if up else drains[-1]
        drop(top, centre, near.center().y, bus[net])
        verticals.append((net, centre))
    runs.append(run)

    # one well under the PMOS cascodes, whose own wells stand too close to
    # stay apart
    if not up:
        box(top, NWELL, placed[0].left, y_cascode, placed[-1].right, pairs[0].bbox.bottom + 0.3)

    # gate band between the unit pads and the cascodes, each cascode's pad
    # column down or up to it
    pads = pairs[0].gates[0]
    y0, y1 = (pads.bottom, y_cascode - 0.05) if up else (y_cascode + cascode_height, pads.top)
    for gates in runs:
        box(top, M1, min(g.left for g in gates), y0, max(g.right for g in gates), y1)
    for column in columns:
        x0, x1 = min(g.left for g in column), max(g.right for g in column)
        if up:
            box(top, M1, x0, y1 - 0.1, x1, column[-1].top)
        else:
            box(top, M1, x0, column[0].bottom, x1, y0 + 0.1)
    for position in range(0, len(order), 2):
        if "x" in order[position:position + 2]:
            continue
        x = snap(pairs[position // 2].stripes[1].center().x)
        y = (y0 + y1) / 2
        via_at(top, x, y, M1, M2)
        drop(top, x, y, bus[band_net])
        verticals.append((band_net, x))
    return verticals, right.bbox.right

# ----------------------------------------------------------------------------
# Beta multiplier
# ----------------------------------------------------------------------------


def beta_row(top, device, y, bus, taken):
    """K side and diode in one row, each K well on sk, the diode's well on vdd."""
    unit, dummy = device["beta"], device["beta_dummy"]
    step = pitch(unit)
    x = X_ROWS
    units = []
    dummies = [Mos(top, dummy, x, y)]
    x += dummy.dbbox().width() + WELL_GAP
    previous = None
    for kind in BETA_ORDER:
        if previous is not None and (kind == "A" or previous == "A"):
            x += unit.dbbox().width() - step + WELL_GAP
        units.append((kind, Mos(top, unit, x, y)))
        x += step
        previous = kind
    x += unit.dbbox().width() - step + WELL_GAP
    dummies.append(Mos(top, dummy, x, y))

    # vdd line along the top of the row, fed by the spine at the left edge
    y_vdd = units[0][1].stripes[0].top + 0.2
    box(top, M1, SPINE - 0.5, y_vdd, dummies[-1].bbox.right, y_vdd + 0.5)

    # dummies with every stripe and gate on vdd
    for mos in dummies:
        for index, stripe in enumerate(mos.stripes):
            box(top, M1, stripe.left, stripe.top - 0.05, stripe.right, y_vdd + 0.1)
        mos.tie_ring(top, range(len(mos.stripes)))
        mos.gate_bar(top)
        mos.tie_gate(top, 0, 0)
        mos.tie_gate(top, -1, -1)

    # gates on gp along the whole row, the diode's drains on its gates
    first, last = units[0][1], units[-1][1]
    bar = first.gates[0]
    box(top, M1, bar.left, bar.bottom, last.gates[-1].right, bar.top)
    y_source = first.stripes[0].top - 0.9
    y_drain = first.stripes[0].bottom + 0.9
    verticals = []
    for kind, mos in units:
        sources, drains = mos.stripes[0::2], mos.stripes[1::2]
        mos.tie_ring(top, range(0, len(mos.stripes), 2))
        if kind == "A":
            for stripe in drains:
                box(top, M1, stripe.left, bar.bottom, stripe.right, stripe.bottom + 0.05)
            for stripe in sources:
                box(top, M1, stripe.left, stripe.top - 0.05, stripe.right, y_vdd + 0.1)
            x = free_x([s.center().x for s in sources[2:-2]], taken)
            via_at(top, x, bar.center().y, M1, M2)
            drop(top, x, bar.center().y, bus["gp"])
            verticals.append(("gp", x))
            continue
        strap(top, sources, y_source)
        strap(top, drains, y_drain)
        via_at(top, mos.bbox.center().x, y_source, M2, M3)
        x = free_x([s.center().x for s in drains[1:-1]], taken)
        drop(top, x, y_drain, bus["gn"])
        verticals.append(("gn", x))

    # span of the sk line over the K sources
    x_sk = [mos.bbox.center().x for kind, mos in units if kind == "K"]
    return verticals, y_source, y_vdd, dummies[-1].bbox.right, (min(x_sk), max(x_sk))


def free_x(candidates, taken, margin=0.9):
    """The candidate farthest from every taken vertical."""
    best = max(candidates, key=lambda x: min(abs(x - t) for t in taken))
    assert min(abs(best - t) for t in taken) >= margin, f"no free track near {best}"
    return snap(best)

# ----------------------------------------------------------------------------
# R_b
# ----------------------------------------------------------------------------


def resistor_band(top, device, y):
    """Seven units and the trim piece in series from vdd to sk, strips 0 and 8 dummies."""
    res = Turned(top, device["res"], X_ROWS, y)
    trim = Turned(top, device["res_trim"], X_ROWS, res.bbox.top + 0.4)

    # dummy strips tied to the ring at both ends
    bars = res.boxes(LI, lambda b: b.width() > 100)
    for head in res.boxes(LI, lambda b: 1.5 < b.width() < 3.0 and b.height() < 1.0):
        if head.bottom < bars[0].top + 1.0:
            box(top, LI, head.left + 0.3, bars[0].bottom, head.right - 0.3, head.top)
        if head.top > bars[-1].bottom - 1.0:
            box(top, LI, head.left + 0.3, head.bottom, head.right - 0.3, bars[-1].top)

    # strips 1 to 7 in series, links on first metal across neighbouring pads
    middle = res.bbox.center().x
    pads = res.boxes(M1)
    west = sorted((p for p in pads if p.center().x < middle), key=lambda p: p.bottom)
    east = sorted((p for p in pads if p.center().x > middle), key=lambda p: p.bottom)
    for first in (1, 3, 5):
        box(top, M1, east[first].left, east[first].bottom, east[first].right, east[first + 1].top)
    for first in (2, 4, 6):
        box(top, M1, west[first].left, west[first].bottom, west[first].right, west[first + 1].top)

    # r7 over the east dummy pad to the trim piece
    trim_pads = sorted(trim.boxes(M1), key=lambda p: p.left)
    start, end = east[7].center(), trim_pads[-1].center()
    pad(top, VIA1, snap(start.x), snap(start.y), 0.15)
    pad(top, VIA1, snap(end.x), snap(end.y), 0.15)
    box(top, M2, start.x - 0.16, start.y - 0.16, end.x + 0.16, start.y + 0.16)
    box(top, M2, end.x - 0.16, start.y - 0.16, end.x + 0.16, end.y + 0.16)

    # vdd end on the spine
    feed = west[1]
    box(top, M1, SPINE - 0.5, feed.bottom, feed.right, feed.top)
    return trim_pads[0], trim.bbox

# ----------------------------------------------------------------------------
# Start-up and DAC gate-line boost
# ----------------------------------------------------------------------------
# Lines on third metal between the boost's cascodes and the PMOS group, bottom
# to top.
LINES = ["fc", "ok", "bb", "gn", "gp"]


def startup(top, device, x0, y0, y_group, x_group, x_right, bus_n, bus_p, lines):
    """Four copies of the DAC cell and the pull-down below, the PMOS group above."""
    reach = {net: [] for net in lines}

    def land(net, x, y):
        drop(top, x, y, lines[net])
        reach[net].append(x)

    # copies of the DAC cell, drains at the far ends of each pair
    step = pitch(device["sense"])
    senses = [Mos(top, device["sense"], x0 + index * step, y0) for index in range(4)]
    y_cascode = senses[0].bbox.top + 0.3
    cascode = device["sense_cascode"]
    ring_tops = [mos.ring[-1] for mos in senses]
    for index, mos in enumerate(senses):
        drain, source = (0, 1) if index % 2 == 0 else (1, 0)
        stripe = mos.stripes[drain]
        mos.tie_ring(top, [source], below=True)
        offset = 0.27 if drain == 0 else cascode.dbbox().width() - 0.27
        cas = Mos(top, cascode, stripe.center().x - offset, y_cascode)
        sources, drains = cas.stripes[0::2], cas.stripes[1::2]
        y_source, y_drain = cas.stripes[0].bottom + 0.6, cas.stripes[0].top - 0.6
        strap(top, sources, y_source)
        strap(top, drains, y_drain)
        stripe_via(top, stripe, stripe.top - 0.45)
        wire(top, M2, stripe.center().x, stripe.top - 0.45, stripe.center().x, y_source, 0.32)
        x = cas.bbox.center().x
        land("fc", x, y_drain)

    # idac band over the copies' and cascodes' gates, rings to the vss strap
    box(top, M1, senses[0].gates[0].left, senses[0].gates[0].bottom, senses[-1].gates[0].right, y_cascode + 0.3)
    right_bar = senses[-1].ring[0]
    via_at(top, senses[-1].bbox.right - 0.21, right_bar.center().y + 1.0, LI, M1)
    box(top, M1, senses[-1].bbox.right - 0.36, right_bar.center().y + 0.85, x_right, right_bar.center().y + 1.15)

    def on_rings(mos):
        """Local interconnect from the ring's bottom bar down to the copies' top bar."""
        below = next(bar for bar in ring_tops if bar.left <= mos.bbox.center().x <= bar.right)
        box(top, LI, mos.bbox.center().x - 0.5, below.top - 0.01, mos.bbox.center().x + 0.5, mos.ring[0].bottom + 0.01)

    # pull-down, gate on gn and drain on ok
    span_a = senses[0].bbox.left + 5.5
    y_row = senses[0].bbox.top + 0.4
    down = Mos(top, device["sense"], span_a, y_row)
    on_rings(down)
    down.tie_ring(top, [0], below=True)
    x = down.gates[0].left + 2.0
    via_at(top, x, down.gates[0].center().y, M1, M2)
    land("gn", x, down.gates[0].center().y)
    stripe = down.stripes[1]
    stripe_via(top, stripe, stripe.top - 0.45)
    land("ok", stripe.center().x, stripe.top - 0.45)

    # gn and gp up from their buses
    feeds = []
    for net, x in (("gn", down.bbox.right + 2.5), ("gp", down.bbox.right + 4.5)):
        drop(top, x, lines[net], bus_n[net])
        via_at(top, x, lines[net], M2, M3)
        reach[net].append(x)
        feeds.append((net, x))

    # leak, boost switch and the hold capacitor between the last cascodes
    span_b = senses[2].bbox.left + 5.5
    cap = Placed(top, device["hold"], span_b, y0 + 2.8)
    leak = Mos(top, device["leak"], cap.bbox.right + 1.0, y_row)
    on_rings(leak)
    leak.tie_gate(top, 0, 0)
    leak.tie_ring(top, [0], below=True)
    stripe = leak.stripes[1]
    stripe_via(top, stripe, stripe.top - 0.3)
    land("ok", stripe.center().x, stripe.top - 0.3)
    switch = Mos(top, device["switch"], leak.bbox.right + 1.0, y_row)
    on_rings(switch)
    source, drain = switch.stripes
    box(top, M1, source.left, y_cascode - 0.1, source.right, source.bottom + 0.05)
    stripe_via(top, drain, drain.top - 0.3)
    land("bb", drain.center().x, drain.top - 0.3)

    # The switch's gate leaves over its top, because the drain's run takes the
    # only track beside it.
    gate = switch.gates[0]
    x, y = switch.bbox.left - 0.4, switch.bbox.top + 0.5
    box(top, M1, gate.left, gate.bottom, gate.right, y + 0.15)
    box(top, M1, x - 0.15, y - 0.15, gate.right, y + 0.15)
    via_at(top, x, y, M1, M2)
    land("fc", x, y)
    x_idac = switch.bbox.right + 1.5

    # hold capacitor, top plate to ok, bottom plate to the vss strap
    plate = cap.boxes(M4)[0]
    x = plate.center().x
    wire(top, M4, x, plate.center().y, x, lines["ok"], 1.0)
    via_at(top, x, lines["ok"], M3, M4)
    reach["ok"].append(x)
    y = cap.bbox.bottom + 0.5
    wire(top, M3, cap.bbox.right - 0.5, y, x_right, y, 0.5)
    via_at(top, x_right, y, M1, M3)

    # PMOS group in one well with its rings joined at the bottom bars. Rings of
    # unequal height cannot share a bar, because their contacts would not line up.
    parts = {}
    x = x_group
    for name in ("boost", "half", "half_cascode", "pull", "kick"):
        parts[name] = Mos(top, device[name], x, y_group)
        x += device[name].dbbox().width() + 0.3
    group = list(parts.values())
    box(top, NWELL, x_group, y_group, group[-1].bbox.right, max(mos.bbox.top for mos in group))
    for left, right in zip(group, group[1:]):
        bar = left.ring[0]
        box(top, LI, left.bbox.right - 0.35, bar.bottom, right.bbox.left + 0.35, bar.top)
    boost, half, half_cascode, pull, kick = (parts[name] for name in ("boost", "half", "half_cascode", "pull", "kick"))
    boost.tie_ring(top, range(0, 11, 2))
    half.tie_ring(top, [0])
    pull.tie_ring(top, [0, 2])
    kick.tie_ring(top, [1])
    bar = kick.ring[-1]
    via_at(top, bar.right - 0.5, bar.center().y, LI, M1)
    box(top, M1, bar.right - 0.65, bar.center().y - 0.15, x_right, bar.center().y + 0.15)

    # gq on the boost, half cell and its cascode
    gates = boost.gates[0]
    box(top, M1, gates.left, gates.bottom, half_cascode.gates[-1].right, gates.top)
    x_gq = half.bbox.center().x
    via_at(top, x_gq, gates.center().y, M1, M2)
    drop(top, x_gq, gates.center().y, bus_p["gq"])
    y_strap = boost.stripes[0].bottom + 0.9
    strap(top, boost.stripes[1::2], y_strap)
    land("bb", boost.stripes[5].center().x, y_strap)
    strap(top, half_cascode.stripes[1::2], y_strap)
    land("fc", half_cascode.bbox.center().x, y_strap)
    y_link = half.stripes[1].top - 0.6
    strap(top, [half.stripes[1]] + half_cascode.stripes[0::2], y_link)

    # start-up pull on gp, kick gated by ok into gn
    pull.gate_bar(top)
    strap(top, pull.stripes[1::2], y_strap - 0.3)
    land("ok", pull.stripes[1].center().x, y_strap - 0.3)
    x = pull.gates[0].center().x
    via_at(top, x, pull.gates[0].center().y, M1, M2)
    land("gp", x, pull.gates[0].center().y)
    x = kick.gates[0].right - 2.0
    via_at(top, x, kick.gates[0].center().y, M1, M2)
    land("ok", x, kick.gates[0].center().y)
    stripe = kick.stripes[0]
    stripe_via(top, stripe, stripe.center().y)
    land("gn", stripe.center().x, stripe.center().y)

    # idac from the copies' gate band up to its bus
    band_y = senses[0].gates[0].center().y
    via_at(top, x_idac, band_y, M1, M2)
    drop(top, x_idac, band_y, bus_p["idac"])

    for net, xs in reach.items():
        wire(top, M3, min(xs) - 0.5, lines[net], max(xs) + 0.5, lines[net], 0.4)
    return feeds, x_gq, x_idac


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------


def bias():
    layout, device = generate_devices(DEVICES, "boslf_bias_devices")
    for index, key in enumerate(DEVICES):
        device[key].name = f"boslf_bias_devices_{index}"
    top = layout.create_cell("boslf_bias")

    # NMOS mirror row over the vss rail. Its buses gq, gp and gn run over the
    # top of its cascodes and the foot of the beta row.
    n_height = device["n_cell"].dbbox().height()
    y_cascode_top = 1.1 + n_height + 0.3 + CASCODE_BAND["n"]
    bus_n = {net: snap(y_cascode_top - 0.19 + BUS_PITCH * index) for index, net in enumerate(["gq", "gp", "gn"])}
    n_verticals, _ = mirror_row(top, device, "n", 1.1, NMOS_ORDER, NMOS_NET, "gn", bus_n, True)

    # beta multiplier row, R_b above it
    y_beta = y_cascode_top + 0.6
    taken = [x for _, x in n_verticals]
    b_verticals, y_sk, y_vdd, beta_end, sk_span = beta_row(top, device, y_beta, bus_n, taken)
    y_res = y_beta + device["beta"].dbbox().height() + 0.5
    sk_pad, res_box = resistor_band(top, device, y_res)

    # PMOS output row under the vdd rail. Its buses gq, idac and ibuf run over
    # the trim piece and the foot of its cascodes.
    y_p_cascode = res_box.top + 0.5
    bus_p = {net: snap(y_p_cascode - 1.7 + BUS_PITCH * index) for index, net in enumerate(["gq", "idac", "ibuf"])}
    y_p_cell = y_p_cascode + CASCODE_BAND["p"]
    p_verticals, p_end = mirror_row(top, device, "p", y_p_cell, PMOS_ORDER, PMOS_NET, "gq", bus_p, False)
    height = y_p_cell + device["p_cell"].dbbox().height() - 0.54 + RAIL
    width = snap(p_end + 1.5)

    # sk from the trim piece down to the K sources
    x = sk_pad.center().x
    via_at(top, x, sk_pad.center().y, M1, M3)
    wire(top, M3, x, sk_pad.center().y, x, y_sk, 0.5)
    wire(top, M3, x, y_sk, sk_span[1], y_sk, 0.5)

    # start-up and boost right of the beta row and R_b
    x_strap = width - 0.8
    lines = {net: snap(y_beta + 14.75 + BUS_PITCH * index) for index, net in enumerate(LINES)}
    feeds, x_gq, x_idac = startup(top, device, beta_end + 1.5, y_beta, y_res, res_box.right + 1.3, x_strap,
                                  bus_n, bus_p, lines)

    # rails, vdd spine and edge straps
    box(top, M1, 0, 0, width, RAIL)
    box(top, M1, 0, height - RAIL, width, height)
    box(top, M1, SPINE - 0.5, y_vdd, SPINE + 0.5, height)
    box(top, M1, x_strap - 0.5, 0, x_strap + 0.5, y_beta + 5.0)
    box(top, M1, x_strap - 0.5, y_res, x_strap + 0.5, height)

    # buses, and the gq link between them beside R_b
    x_link = res_box.right + 0.65
    spans = {}
    for net, x in n_verticals + b_verticals + feeds + [("gq", x_link)]:
        spans.setdefault(("n", net), []).append(x)
    for net, x in p_verticals + [("gq", x_link), ("gq", x_gq), ("idac", x_idac)]:
        spans.setdefault(("p", net), []).append(x)
    for (side, net), xs in spans.items():
        y = (bus_n if side == "n" else bus_p)[net]
        right = width - 0.2 if net in ("idac", "ibuf") else max(xs) + 0.5
        wire(top, M3, min(xs) - 0.5, y, right, y, 0.4)
    wire(top, M2, x_link, bus_n["gq"], x_link, bus_p["gq"], 0.32)
    via_at(top, x_link, bus_n["gq"], M2, M3)
    via_at(top, x_link, bus_p["gq"], M2, M3)

    # ports
    label(top, M3, width - 0.3, bus_p["idac"], "idac")
    label(top, M3, width - 0.3, bus_p["ibuf"], "ibuf")
    label(top, M1, 2.0, RAIL / 2, "vss")
    label(top, M1, 2.0, height - RAIL / 2, "vdd")

    finish(layout, "boslf_bias_devices", "boslf_bias")


if __name__ == "__main__":
    bias()
