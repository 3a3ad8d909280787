# ----------------------------------------------------------------------------
# boslf_trim_dac.py  drawn trim DAC, common-centroid cell array
# ----------------------------------------------------------------------------
import klayout.db as db

from primitives import LI, M1, M2, M3, VIA1, box, finish, generate_devices, label, pad, via, wire

TAP, PSDM, NSDM, LICON, MCON = (65, 44), (94, 20), (93, 44), (66, 44), (67, 44)

# ----------------------------------------------------------------------------
# Kit devices, drawn by Magic's generators
# ----------------------------------------------------------------------------
# Array devices have no guard ring and their gate contacts on one side, so
# that they abut in long rows; tap strips between the rows tie the substrate.

ARRAY = "sky130_fd_pr__nfet_01v8 guard 0 botc 0"
DEVICES = {
    "dummy":         f"{ARRAY} w 5 l 20 nf 1",
    "dummy3":        f"{ARRAY} w 5 l 20 nf 3",
    "row_dummy":     f"{ARRAY} w 5 l 20 nf 14",
    "string":        f"{ARRAY} w 5 l 20 nf 2",
    "extra":         f"{ARRAY} w 5 l 20 nf 5",
    "cascode":       f"{ARRAY} w 5 l 0.5 nf 4",
    "cascode_half":  f"{ARRAY} w 5 l 0.5 nf 2",
    "extra_cascode": f"{ARRAY} w 4 l 0.5 nf 2",
    "extra_single":  f"{ARRAY} w 4 l 0.5 nf 1",
    "switch":        "sky130_fd_pr__nfet_01v8 w 2 l 1 nf 4",
    "inverter_n":    "sky130_fd_pr__nfet_01v8 w 0.5 l 0.5 botc 0",
    "inverter_p":    "sky130_fd_pr__pfet_01v8 w 1 l 0.5 topc 0",
    "diode":         "sky130_fd_pr__pfet_01v8 w 16 l 8 nf 4 topc 0",
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Cell slots (row, column) of the 29 by 3 array, rows counted from the bottom.
# Every group is point-symmetric about slot (14, 1), where bit 0 sits. Bit 3
# fills rows 13 and 15 and the sides of row 14, bits 1 and 2 rows 12 and 16,
# so the fifteen cells of the major carry share one centroid. B takes seven
# mirrored pairs spread over the fixed rows, A the rest, and the half cell
# the top right slot.

BITS = {12: ["b2", "b1", "b2"], 13: ["b3", "b3", "b3"], 14: ["b3", "b0", "b3"],
        15: ["b3", "b3", "b3"], 16: ["b2", "b1", "b2"]}
B_LOWER = [(1, 1), (3, 0), (4, 2), (6, 1), (8, 0), (9, 2), (11, 1)]
HALF = (28, 2)
CELL_ROWS = 29

# Extra-string rows, four under the bit rows and four over them, bit 3's and
# bit 2's in mirrored pairs of rows
STRINGS_BELOW = ["b1", "b3", "b2", "b3"]
STRINGS_ABOVE = ["b3", "b2", "b3", "b0"]

DRAIN = {"A": "vbp", "B": "iin", "b0": "d0", "b1": "d1", "b2": "d2", "b3": "d3"}

# vertical gaps, diffusion to diffusion
CONTACT_GAP = 1.19          # two gate-contact sides, npc 0.27 apart
CHANNEL_GAP = 1.07          # tap strip and vss bar
BREAK = 0.56                # stripe to stripe across a diffusion break
UNIT_W = 5.0
RAIL = 1.6
STRAP = 1.2
TRACK_PITCH = 0.6

# M2 tracks over a row, from its channel side, and M3 buses over the right
# dummies. The extra strings of bits 2 and 3 span several rows, so their top
# nodes ye2 and ye3 are bused too.
CELL_TRACK = {"local": 0, "iin": 1, "vbp": 2, "d0": 3, "d1": 4, "d2": 5, "d3": 6}
STRING_TRACK = {"local": 1, "ye2": 1, "ye3": 1, "e0": 2, "e1": 3, "e2": 4, "e3": 5}
BUSES = ["iin", "vbp", "d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3", "ye2", "ye3"]


def group(row, column):
    if row in BITS:
        return BITS[row][column]
    if (row, column) == HALF:
        return "half"
    mirrored = [(CELL_ROWS - 1 - r, 2 - c) for r, c in B_LOWER]
    return "B" if (row, column) in B_LOWER + mirrored else "A"

# ----------------------------------------------------------------------------
# Placement of a generated MOS
# ----------------------------------------------------------------------------


def _boxes(cell, layer, keep=lambda b: True):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    return [s.dbbox() for s in cell.shapes(index).each() if keep(s.dbbox())]


def _is_stripe(b):
    return b.height() > 0.4 and b.width() < 0.3


class Part:
    """A generated MOS, placed by its first stripe and the top of its stripes, mirrored when down."""

    def __init__(self, parent, device, x, edge, down=False):
        self.device = device
        local = sorted(_boxes(device, M1, _is_stripe), key=lambda b: b.left)
        first, top = local[0].center().x, max(b.top for b in local)
        if down:
            self.trans = db.DTrans(db.DTrans.M0, db.DVector(x - first, edge + top))
        else:
            self.trans = db.DTrans(db.DVector(x - first, edge - top))
        parent.insert(db.DCellInstArray(device.cell_index(), self.trans))
        self.bbox = device.dbbox().transformed(self.trans)
        self.stripes = sorted(self.boxes(M1, _is_stripe), key=lambda b: b.left)
        self.pads = sorted(self.boxes(M1, lambda b: b.height() < 0.3), key=lambda b: b.left)

    def boxes(self, layer, keep=lambda b: True):
        return [b.transformed(self.trans) for b in _boxes(self.device, layer, keep)]

    def ring(self, side):
        """The guard ring's li bar on the bottom or top side."""
        bars = self.boxes(LI, lambda b: b.width() > 0.8 * self.device.dbbox().width())
        return min(bars, key=lambda b: b.bottom) if side == "bottom" else max(bars, key=lambda b: b.top)


def stripe_via(cell, x, y):
    """Via1 on a source/drain stripe, with the M1 and M2 enclosures."""
    box(cell, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    pad(cell, VIA1, x, y, 0.15)
    box(cell, M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def own_names(layout, device):
    """Generated cells take the block's prefix, so that the macro can read every leaf."""
    for index, cell in enumerate(device.values()):
        layout.rename_cell(cell.cell_index(), f"boslf_trim_dac_devices_{index}")

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


def cell_row(row):
    items = [("dummy", ["vss"] * 2, "vss")]
    for column in range(3):
        kind = group(row, column)
        x = f"x{row}_{column}"
        if kind == "half":
            return items + [("string", ["vss", None, x], "iin"), ("cascode_half", [x, "vbp", x], "iin"),
                            ("dummy3", ["vss"] * 4, "vss")]
        drain = DRAIN[kind]
        items += [("string", ["vss", None, x], "iin"), ("cascode", [x, drain, x, drain, x], "iin"),
                  ("string", [x, None, "vss"], "iin")]
    return items + [("dummy", ["vss"] * 2, "vss")]


def string_row(bit):
    inner = [None] * 4
    ye, steered = f"ye{bit[1]}", f"e{bit[1]}"
    if bit == "b0":
        middle = [("extra", ["vss"] + inner + [ye], "iin"), ("extra_single", [ye, steered], "iin"),
                  ("extra", ["vss"] * 6, "vss")]
    else:
        middle = [("extra", ["vss"] + inner + [ye], "iin"), ("extra_cascode", [ye, steered, ye], "iin"),
                  ("extra", [ye] + inner + ["vss"], "iin")]
    return [("string", ["vss"] * 3, "vss")] + middle + [("string", ["vss"] * 3, "vss")]


def abuts(device, left, right):
    """Neighbours share a stripe when they have one width and the same net there."""
    widths = [_boxes(device[key], M1, _is_stripe)[0].height() for key in (left[0], right[0])]
    return widths[0] == widths[1] and left[1][-1] is not None and left[1][-1] == right[1][0]


def row_length(device, items):
    length, previous = 0.0, None
    for key, nets, _ in items:
        xs = sorted(b.center().x for b in _boxes(device[key], M1, _is_stripe))
        if previous is not None and not abuts(device, previous, (key, nets)):
            length += BREAK
        length += xs[-1] - xs[0]
        previous = (key, nets)
    return length


class Row:
    """One row of abutting devices, its stripes and gate pads tagged with their nets."""

    def __init__(self, top, device, items, x, edge, down):
        self.down, self.edge = down, edge
        self.stripes, self.pads = [], []
        previous = None
        for key, nets, gate in items:
            if previous is not None and not abuts(device, previous, (key, nets)):
                x += BREAK
            part = Part(top, device[key], x, edge, down)
            self.stripes += list(zip(part.stripes, nets))
            self.pads += [(p, gate) for p in part.pads]
            x = part.stripes[-1].center().x
            previous = (key, nets)
        self.pads.sort(key=lambda item: item[0].left)
        self.far = edge + UNIT_W if down else edge - UNIT_W

        # one implant over the whole row fills the notches at its breaks
        left, right = self.stripes[0][0].left - 0.155, self.stripes[-1][0].right + 0.155
        box(top, NSDM, left, min(edge, self.far) - 0.125, right, max(edge, self.far) + 0.125)

    def track_y(self, index):
        offset = 0.7 + TRACK_PITCH * index
        return self.far - offset if self.down else self.far + offset

    def band_line(self):
        return self.edge - 0.32 if self.down else self.edge + 0.32


def gate_band(top, row):
    """Joins the gate pads into iin and vss pieces; returns the x of the iin via."""
    first = row.pads[0][0]
    band = (first.bottom, first.top)
    pieces = []
    for item in row.pads:
        if pieces and pieces[-1][-1][1] == item[1] and item[0].left - pieces[-1][-1][0].right < 1.0:
            pieces[-1].append(item)
        else:
            pieces.append([item])
    via_x = None
    for piece in pieces:
        for (a, _), (b, _) in zip(piece, piece[1:]):
            box(top, M1, a.right, band[0], b.left, band[1])
        if piece[0][1] == "iin":
            # the via's M1 grows away from the diffusion, where the stripes end
            x = [p for p, _ in piece if p.width() > 5.0][-1].center().x
            y = row.band_line()
            box(top, M1, x - 0.13, min(y - 0.16, band[0]), x + 0.13, max(y + 0.16, band[1]))
            pad(top, VIA1, x, y, 0.15)
            via_x = x
        else:
            vss_jog(top, row, [p for p, _ in piece], band)
    return via_x


def vss_jog(top, row, pads, band):
    """Ties a dummy's gate pads to one of its own vss stripes."""
    for stripe, net in row.stripes:
        if net != "vss":
            continue
        left = [p for p, _ in row.pads if 0 < stripe.left - p.right < 0.3]
        right = [p for p, _ in row.pads if 0 < p.left - stripe.right < 0.3]
        if (left or right) and all(p in pads for p in left + right):
            end = stripe.bottom if row.down else stripe.top
            far = band[0] if row.down else band[1]
            box(top, M1, stripe.left, min(end, far), stripe.right, max(end, far))
            for p in left:
                box(top, M1, p.right, band[0], stripe.left, band[1])
            for p in right:
                box(top, M1, stripe.right, band[0], p.left, band[1])
            return
    raise ValueError("dummy without a free vss stripe")


def tracks(top, row, index_of, bus_x):
    """M2 tracks over the row: local nets join their stripes, the rest run to their bus."""
    nets = {}
    for stripe, net in row.stripes:
        if net is not None and net != "vss":
            nets.setdefault(net, []).append(stripe.center().x)
    ends = []
    for net, xs in nets.items():
        local = net not in bus_x
        y = row.track_y(index_of["local" if local else net])
        for x in xs:
            stripe_via(top, x, y)
        right = max(xs) if local else bus_x[net]
        box(top, M2, min(xs) - 0.13, y - 0.16, right + 0.13, y + 0.16)
        if not local:
            ends.append((net, y))
    return ends


def vss_stripes(top, row, bar):
    for stripe, net in row.stripes:
        if net == "vss":
            end = stripe.top if row.down else stripe.bottom
            box(top, M1, stripe.left, min(end, bar), stripe.right, max(end, bar))


def channel(top, low, high, x0, x1):
    """Tap strip under a vss bar between two channel sides; returns the bar's centre."""
    middle = (low + high) / 2
    box(top, TAP, x0 + 0.2, low + 0.3, x1 - 0.2, high - 0.3)
    box(top, PSDM, x0 + 0.075, low + 0.175, x1 - 0.075, high - 0.175)
    box(top, LI, x0 + 0.2, middle - 0.085, x1 - 0.2, middle + 0.085)
    box(top, M1, x0, low + 0.25, x1, high - 0.25)
    x = x0 + 0.5
    while x < x1 - 0.5:
        pad(top, LICON, x, middle, 0.17)
        pad(top, MCON, x, middle, 0.17)
        x += 1.0
    return middle

# ----------------------------------------------------------------------------
# Steering switches, code inverters and output diode
# ----------------------------------------------------------------------------


def bit_block(top, device, bit, x0, levels, bus_x, vss_x, vdd_x, right_edge):
    """Switch fingers iin-d-vbp-e-vdd under gates tb t t tb, and the bit's inverter."""
    switch = Part(top, device["switch"], x0 + 0.8, levels[0] - 0.45)
    stripes = switch.stripes
    middle = switch.bbox.center().y
    top_pads = [p for p in switch.pads if p.center().y > middle]
    bottom_pads = [p for p in switch.pads if p.center().y < middle]
    y_mid = stripes[0].center().y

    # stripes up to their own levels, then out to the buses or the vdd strap
    exits = []
    for stripe, net, level in zip(stripes, ["iin", f"d{bit}", "vbp", f"e{bit}", "vdd"], levels):
        x = stripe.center().x
        stripe_via(top, x, y_mid)
        box(top, M2, x - 0.13, y_mid - 0.16, x + 0.13, level + 0.16)
        if net == "vdd":
            box(top, M2, x - 0.13, level - 0.16, vdd_x + 0.25, level + 0.16)
        else:
            box(top, M2, bus_x[net] - 0.13, level - 0.16, x + 0.13, level + 0.16)
            via(top, bus_x[net], level, M2, M3)
            exits.append((net, level))

    # t on the two middle gates, tb bridged under the switch
    box(top, M1, top_pads[1].left, top_pads[1].bottom, top_pads[2].right, top_pads[2].top)
    x_t, y_t = top_pads[2].center().x, top_pads[2].center().y
    via(top, x_t, y_t, M1, M3)
    x_tb, y_tb = bottom_pads[3].center().x, bottom_pads[3].center().y
    for p in (bottom_pads[0], bottom_pads[3]):
        via(top, p.center().x, y_tb, M1, M2)
    box(top, M2, bottom_pads[0].center().x, y_tb - 0.16, x_tb, y_tb + 0.16)
    via(top, x_tb, y_tb, M2, M3)

    # inverter with its gates on the t line
    x_inv = switch.bbox.right + 3.0
    nmos = Part(top, device["inverter_n"], x_inv - 0.395, y_t - 1.275)
    pmos = Part(top, device["inverter_p"], x_inv - 0.395, y_t + 2.32)
    n_pad, p_pad = nmos.pads[0], pmos.pads[0]
    box(top, M1, n_pad.left, n_pad.bottom, n_pad.right, p_pad.top)
    box(top, M1, x_inv - 1.7, y_t - 0.16, n_pad.right, y_t + 0.16)
    via(top, x_inv - 1.5, y_t, M1, M3)
    wire(top, M3, x_t, y_t, right_edge, y_t, 0.5)

    # drains to tb
    drain_x = nmos.stripes[1].center().x
    stripe_via(top, drain_x, nmos.stripes[1].center().y)
    stripe_via(top, drain_x, pmos.stripes[1].center().y)
    box(top, M2, drain_x - 0.13, y_tb - 0.16, drain_x + 0.13, pmos.stripes[1].center().y + 0.16)
    via(top, drain_x, y_tb, M2, M3)
    wire(top, M3, x_tb, y_tb, drain_x, y_tb, 0.5)

    # sources and rings, n side to a vss line, p side to the vdd strap
    y_vss = switch.bbox.bottom - 0.6
    source, ring = nmos.stripes[0], nmos.ring("bottom")
    box(top, M1, source.left, y_vss, source.right, source.top)
    via(top, source.center().x, ring.center().y, LI, M1)
    box(top, M1, vss_x, y_vss - 0.2, nmos.bbox.right, y_vss + 0.2)
    source, ring = pmos.stripes[0], pmos.ring("top")
    box(top, M1, source.left, source.bottom, source.right, ring.center().y + 0.145)
    via(top, source.center().x, ring.center().y, LI, M2)
    box(top, M2, source.center().x, ring.center().y - 0.16, vdd_x + 0.25, ring.center().y + 0.16)
    ring = switch.ring("bottom")
    for stripe in (stripes[0], stripes[2], stripes[4]):
        via(top, stripe.center().x, ring.center().y, LI, M1)
        box(top, M1, stripe.center().x - 0.145, y_vss, stripe.center().x + 0.145, ring.center().y)
    return y_t, exits, y_vss


def output_diode(top, device, x0, ceiling, vdd_y, levels, bus_x):
    """The OTA tail's string layout, vdd-ypa-vbp-ypc-vdd, gates on the shared drain."""
    # bounding box from x0, its top at the ceiling
    local = device["diode"].dbbox()
    local_stripes = sorted(_boxes(device["diode"], M1, _is_stripe), key=lambda b: b.left)
    diode = Part(top, device["diode"], x0 - local.left + local_stripes[0].center().x,
                 ceiling - local.top + local_stripes[0].top)
    stripes, gates = diode.stripes, diode.pads
    contacts = sorted(diode.boxes(LI, lambda b: b.height() > 1.0 and b.width() < 0.3), key=lambda b: b.left)[1:-1]

    # gate bar, joined to the shared drain
    box(top, M1, gates[0].left, gates[0].bottom - 0.015, gates[-1].right, gates[0].top + 0.015)
    box(top, M1, gates[1].right, gates[0].bottom, gates[2].left, stripes[2].bottom + 0.05)

    # sources to the rail, which also tie the well
    for stripe, contact in ((stripes[0], contacts[0]), (stripes[-1], contacts[-1])):
        box(top, M1, stripe.left, stripe.top - 0.05, stripe.right, vdd_y + 0.1)
        box(top, LI, contact.left, contact.top - 0.01, contact.right, diode.ring("top").bottom + 0.01)

    # shared drain out to the vbp bus
    drain = stripes[2]
    level = [y for y in levels if drain.bottom + 0.3 < y < drain.top - 0.3][0]
    stripe_via(top, drain.center().x, level)
    box(top, M2, bus_x["vbp"] - 0.13, level - 0.16, drain.center().x + 0.13, level + 0.16)
    via(top, bus_x["vbp"], level, M2, M3)
    return level

# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------


def trim_dac():
    layout, device = generate_devices(DEVICES, "boslf_trim_dac_devices")
    own_names(layout, device)
    top = layout.create_cell("boslf_trim_dac")

    # rows from the bottom: fixed, strings, bits, strings, fixed
    active = [("cells", cell_row(r)) for r in range(12)]
    active += [("strings", string_row(bit)) for bit in STRINGS_BELOW]
    active += [("cells", cell_row(r)) for r in range(12, 17)]
    active += [("strings", string_row(bit)) for bit in STRINGS_ABOVE]
    active += [("cells", cell_row(r)) for r in range(17, CELL_ROWS)]
    dummy_row = ("dummy", [("row_dummy", ["vss"] * 15, "vss")])
    sequence = [dummy_row] + active + [dummy_row]
    down = [True] + [index % 2 == 1 for index in range(len(active))] + [True]

    x_left = STRAP + 0.6
    cell_length = row_length(device, cell_row(0))
    axis = x_left + cell_length / 2
    x_right = x_left + cell_length + 0.6
    last_active = x_left + cell_length - row_length(device, [("dummy", ["vss"] * 2, "vss")])
    bus_x = {net: last_active + 1.5 + index for index, net in enumerate(BUSES)}

    # vertical stack, gate-contact sides paired and tap channels between pairs
    edges, channels = [RAIL + 0.5], []
    for index in range(1, len(sequence)):
        if down[index]:
            edges.append(edges[-1] + CONTACT_GAP)
        else:
            low = edges[-1] + UNIT_W
            channels.append((low, low + CHANNEL_GAP))
            edges.append(low + CHANNEL_GAP + UNIT_W)
    low = edges[-1] + UNIT_W
    channels.append((low, low + CHANNEL_GAP))
    vdd_y = low + CHANNEL_GAP + 0.3
    height = vdd_y + RAIL

    bars = [channel(top, lo, hi, 0, x_right + STRAP) for lo, hi in channels]
    bus_y = {net: [] for net in BUSES}
    band_lines = []
    for index, ((kind, items), edge) in enumerate(zip(sequence, edges)):
        start = x_left if kind == "cells" else axis - row_length(device, items) / 2
        row = Row(top, device, items, start, edge, down[index])
        band_lines.append(row.band_line())
        bar = bars[(index + 1) // 2] if row.down else bars[index // 2]
        vss_stripes(top, row, bar)

        # bottom dummy row, its gates straight down to the rail
        if index == 0:
            first, last = row.pads[0][0], row.pads[-1][0]
            box(top, M1, first.left, RAIL - 0.1, last.right, first.top)
            continue
        via_x = gate_band(top, row)
        if via_x is not None:
            y = row.band_line()
            box(top, M2, via_x - 0.13, y - 0.16, bus_x["iin"] + 0.13, y + 0.16)
            via(top, bus_x["iin"], y, M2, M3)
            bus_y["iin"].append(y)
        for net, y in tracks(top, row, CELL_TRACK if kind == "cells" else STRING_TRACK, bus_x):
            via(top, bus_x[net], y, M2, M3)
            bus_y[net].append(y)

    # vss straps at both sides
    box(top, M1, 0, 0, STRAP, bars[-1])
    box(top, M1, x_right, 0, x_right + STRAP, bars[-1])

    # switch blocks and diode beside the array, reached on the free levels of
    # the gate-contact bands and tap channels
    x0 = x_right + STRAP + 2.0
    diode_width = device["diode"].dbbox().width()
    vdd_x = x0 + diode_width + 0.8
    width = vdd_x + 0.8
    ports, vss_low = {}, None
    for bit in range(4):
        pair = 9 + 2 * bit
        a, b = band_lines[1 + 2 * pair], band_lines[2 + 2 * pair]
        c, d = band_lines[3 + 2 * pair], band_lines[4 + 2 * pair]
        levels = [a, b, bars[pair + 1], c, d]
        y_t, exits, y_vss = bit_block(top, device, bit, x0, levels, bus_x, x_right + 0.1, vdd_x, width)
        ports[f"t{bit}"] = y_t
        vss_low = y_vss if vss_low is None else min(vss_low, y_vss)
        for net, y in exits:
            bus_y[net].append(y)
    level = output_diode(top, device, x0, vdd_y - 0.5, vdd_y, band_lines[-1:], bus_x)
    bus_y["vbp"].append(level)

    # vdd strap down the periphery
    box(top, M2, vdd_x - 0.25, vss_low, vdd_x + 0.25, vdd_y + 1.1)
    pad(top, VIA1, vdd_x, vdd_y + 0.8, 0.15)

    # buses, iin and vbp up to the top edge
    for net, ys in bus_y.items():
        high = height if net in ("iin", "vbp") else max(ys) + 0.25
        box(top, M3, bus_x[net] - 0.25, min(ys) - 0.25, bus_x[net] + 0.25, high)

    # rails and ports
    box(top, M1, 0, 0, width, RAIL)
    box(top, M1, 0, vdd_y, width, height)
    for net in ("iin", "vbp"):
        label(top, M3, bus_x[net], height - 0.3, net)
    for net, y in ports.items():
        label(top, M3, width - 0.3, y, net)
    label(top, M1, 2.0, RAIL / 2, "vss")
    label(top, M1, 2.0, vdd_y + RAIL / 2, "vdd")

    finish(layout, "boslf_trim_dac_devices", "boslf_trim_dac")


if __name__ == "__main__":
    trim_dac()
