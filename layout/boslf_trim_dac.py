# ----------------------------------------------------------------------------
# boslf_trim_dac.py  drawn trim DAC, common-centroid cell array
# ----------------------------------------------------------------------------
import klayout.db as db

from primitives import LI, M1, M2, M3, M4, VIA1, box, finish, generate_devices, label, pad, via, wire

TAP, PSDM, NSDM, LICON, MCON = (65, 44), (94, 20), (93, 44), (66, 44), (67, 44)

# ----------------------------------------------------------------------------
# Kit devices, drawn by Magic's generators
# ----------------------------------------------------------------------------
# Array devices have no guard ring and their gate contacts on one side, so
# that they abut in long rows; tap strips between the rows tie the substrate.
# A short dummy finger ends each row: the end units then see a poly neighbour
# at the same spacing and the same diffusion as the inner ones, which is all
# their matching needs.
# Each unit of a string is its own finger, and the midpoints are joined in li
# across a diffusion break. A shared stripe would give a midpoint half the
# junction of the schematic, and those floating nodes then stall a transient
# from zero on a slow supply ramp.

ARRAY = "sky130_fd_pr__nfet_01v8 guard 0 botc 0"
DEVICES = {
    "dummy":         f"{ARRAY} w 5 l 0.5 nf 1",
    "string":        f"{ARRAY} w 5 l 20 nf 2",
    "unit":          f"{ARRAY} w 5 l 20 nf 1",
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

# M2 tracks over a row, from its channel side, and M3 buses beside the array.
# The extra strings of bits 2 and 3 span several rows, so their top nodes ye2
# and ye3 are bused too.
CELL_TRACK = {"local": 0, "iin": 1, "d0": 2, "d1": 3, "d2": 4, "d3": 5, "local_output": 4}
STRING_TRACK = {"local": 1, "ye2": 1, "ye3": 1, "e0": 2, "e1": 3, "e2": 4, "e3": 5}
BUSES = ["vbp", "iin", "d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3", "ye2", "ye3"]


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


CASCODES = {f"cascode_{net}": ("cascode", [1, 3], CELL_TRACK, net) for net in ("vbp", "iin", "d0", "d1", "d2", "d3")}
CASCODES.update({f"extra_cascode_e{bit}": ("extra_cascode", [1], STRING_TRACK, f"e{bit}") for bit in (1, 2, 3)})
CASCODES["extra_single_e0"] = ("extra_single", [1], STRING_TRACK, "e0")
BARE = {"unit_first": [1], "unit_bare": [0, 1], "unit_last": [0]}
BARE.update({key: [0, 1, 2, 3, 4][:{"cascode": 5, "extra_cascode": 3, "extra_single": 2}[original]]
             for key, (original, _, _, _) in CASCODES.items()})


def bare_stripes(cell, picks):
    """Takes the metal1 and its contacts off the chosen source/drain stripes of a device."""
    stripes = sorted(_boxes(cell, M1, _is_stripe), key=lambda b: b.left)
    chosen = [stripes[index] for index in picks]
    for layer in (M1, MCON):
        index = cell.layout().find_layer(*layer)
        doomed = [shape for shape in cell.shapes(index).each()
                  if any(stripe.contains(shape.dbbox().center()) for stripe in chosen)]
        for shape in doomed:
            cell.shapes(index).erase(shape)


def short_contacts(cell, picks, low, high):
    """Keeps the li and contacts of the chosen stripes between heights low and high only."""
    stripes = sorted(_boxes(cell, M1, _is_stripe), key=lambda b: b.left)
    columns = [(stripes[index].left - 0.1, stripes[index].right + 0.1) for index in picks]
    index_li, index_licon = cell.layout().find_layer(*LI), cell.layout().find_layer(*LICON)
    for shape in list(cell.shapes(index_licon).each()):
        b = shape.dbbox()
        if any(a <= b.center().x <= c for a, c in columns) and not low <= b.center().y <= high:
            cell.shapes(index_licon).erase(shape)
    for shape in list(cell.shapes(index_li).each()):
        b = shape.dbbox()
        if any(a <= b.center().x <= c for a, c in columns) and b.height() > 1.0:
            shape.box = db.DBox(b.left, max(b.bottom, low - 0.2), b.right, min(b.top, high + 0.2))


def bare_midpoints(device):
    """Leaves the string midpoints and the cascodes in bare li.

    The midpoints never leave the diffusion, and the cascode sources meet
    their track. A cascode drain keeps its contacts only under its own via,
    at the channel end for vbp and at the track for the other nets. The
    drains reach vbp at power-up, and their coupling along the stripes into
    the floating cascode sources (about 2 fF a cell with metal1, 0.3 fF
    without it and with the short contacts) stalls a transient from zero.
    Called once every row has read its stripes.
    """
    for key, (_, drains, index_of, net) in CASCODES.items():
        top = max(b.top for b in _boxes(device[key], M1, _is_stripe))
        if net == "vbp":
            low, high = top - UNIT_W, top - UNIT_W + 0.5
        else:
            y = top - UNIT_W + 0.7 + TRACK_PITCH * index_of[net]
            low, high = y - 0.25, y + 0.25
        short_contacts(device[key], drains, low, high)
    for key, picks in BARE.items():
        bare_stripes(device[key], picks)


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
            return items + string("vss", x) + [("cascode_half", [x, "vbp", x], "iin"),
                                               ("dummy_string", ["vss"] * 3, "vss"), ("dummy", ["vss"] * 2, "vss")]
        drain = DRAIN[kind]
        items += string("vss", x, bare_last=True) + [(f"cascode_{drain}", [x, drain, x, drain, x], "iin")]
        items += string(x, "vss", bare_first=True)
    return items + [("dummy", ["vss"] * 2, "vss")]


def string(first, last, units=2, bare_first=False, bare_last=False):
    """Units in series, each its own finger, the midpoints left unnamed."""
    items = [("unit_bare" if bare_first else "unit_first", [first, None], "iin")]
    items += [("unit_bare", [None, None], "iin")] * (units - 2)
    return items + [("unit_bare" if bare_last else "unit_last", [None, last], "iin")]


def string_row(bit):
    ye, steered = f"ye{bit[1]}", f"e{bit[1]}"
    if bit == "b0":
        middle = string("vss", ye, 5, bare_last=True) + [(f"extra_single_{steered}", [ye, steered], "iin"),
                                                         ("dummy_extra", ["vss"] * 6, "vss")]
    else:
        middle = string("vss", ye, 5, bare_last=True) + [(f"extra_cascode_{steered}", [ye, steered, ye], "iin")]
        middle += string(ye, "vss", 5, bare_first=True)
    return [("dummy", ["vss"] * 2, "vss")] + middle + [("dummy", ["vss"] * 2, "vss")]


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
        covered = set()
        previous = None
        for key, nets, gate in items:
            if previous is not None and not abuts(device, previous, (key, nets)):
                x += BREAK
            part = Part(top, device[key], x, edge, down)
            self.stripes += list(zip(part.stripes, nets))
            self.pads += [(p, gate) for p in part.pads]
            covered |= {round(b.center().x, 3) for index, b in enumerate(part.stripes)
                        if index not in BARE.get(key, [])}
            x = part.stripes[-1].center().x
            previous = (key, nets)
        self.pads.sort(key=lambda item: item[0].left)
        self.far = edge + UNIT_W if down else edge - UNIT_W
        self.bare = {round(b.center().x, 3) for b, _ in self.stripes} - covered

        # midpoints joined across their diffusion breaks
        for (left, net), (right, other) in zip(self.stripes, self.stripes[1:]):
            if net is None and other is None and right.center().x - left.center().x < 1.0:
                middle = left.center().y
                box(top, LI, left.center().x - 0.085, middle - 0.25, right.center().x + 0.085, middle + 0.25)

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
        if net not in (None, "vss", "vbp"):
            nets.setdefault(net, []).append(stripe.center().x)

    # cascode sources kept clear of the vbp via stacks at the channel end
    output = any(net == "vbp" for _, net in row.stripes) and "local_output" in index_of
    ends = []
    for net, xs in nets.items():
        local = net not in bus_x
        y = row.track_y(index_of[("local_output" if output else "local") if local else net])
        for x in sorted(set(xs)):
            stripe_via(top, x, y)
            if round(x, 3) in row.bare:
                pad(top, MCON, x, y, 0.17)
        right = max(xs) if local else bus_x[net]
        box(top, M2, min(xs) - 0.13, y - 0.16, right + 0.13, y + 0.16)
        if not local:
            ends.append((net, y))
    return ends


def vbp_drains(top, row):
    """Lifts each vbp stripe to M4 over the row's tap channel; returns the channel line and the drains' x.

    vbp moves at power-up, so its lines run on M4 along the channels, over
    vss strips on M2 and M3 and the channel's vss bar, away from the floating
    nodes of the unit rows.
    """
    xs = [stripe.center().x for stripe, net in row.stripes if net == "vbp"]
    if not xs:
        return None
    sign = 1 if row.down else -1
    y_line = row.far + sign * CHANNEL_GAP / 2
    y_via = row.far - sign * 0.18
    for x in xs:
        box(top, M1, x - 0.13, y_via - 0.16, x + 0.13, y_via + 0.16)
        if round(x, 3) in row.bare:
            pad(top, MCON, x, y_via, 0.17)
        via(top, x, y_via, M1, M4)
        wire(top, M4, x, y_via, x, y_line, 0.3)
    return y_line, xs


def vss_shield(top, y, x0, x1, drains):
    """vss strips on M2 and M3 along a tap channel, tied to its vss bar clear of the drain vias."""
    box(top, M2, x0, y - 0.25, x1, y + 0.25)
    box(top, M3, x0, y - 0.165, x1, y + 0.165)
    x = x0 + 0.5
    while x < x1 - 0.3:
        if all(abs(x - drain) > 1.0 for drain in drains):
            via(top, x, y, M1, M3)
        x += 5.0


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


def output_diode(layout, device):
    """The OTA tail's string layout, vdd-ypa-vbp-ypc-vdd, gates on the shared drain, in its own cell.

    The cell is placed turned a quarter, so that its fingers run across the
    array rows and it fits the periphery column. Returns the cell, the x of the
    vdd bar and the x of the drain stripe.
    """
    cell = layout.create_cell("boslf_trim_dac_diode")
    diode = Part(cell, device["diode"], 0.0, 0.0)
    stripes, gates = diode.stripes, diode.pads
    contacts = sorted(diode.boxes(LI, lambda b: b.height() > 1.0 and b.width() < 0.3), key=lambda b: b.left)[1:-1]

    # gate bar, joined to the shared drain
    box(cell, M1, gates[0].left, gates[0].bottom - 0.015, gates[-1].right, gates[0].top + 0.015)
    box(cell, M1, gates[1].right, gates[0].bottom, gates[2].left, stripes[2].bottom + 0.05)

    # sources to a vdd bar over the ring, which also tie the well
    ring_top = diode.ring("top")
    bar = ring_top.top + 0.4
    for stripe, contact in ((stripes[0], contacts[0]), (stripes[-1], contacts[-1])):
        box(cell, M1, stripe.left, stripe.top - 0.05, stripe.right, bar + 0.3)
        box(cell, LI, contact.left, contact.top - 0.01, contact.right, ring_top.bottom + 0.01)
    box(cell, M1, stripes[0].left, bar - 0.3, stripes[-1].right, bar + 0.3)

    # shared drain out past the gate side on M2
    drain = stripes[2]
    x = drain.center().x
    stripe_via(cell, x, drain.center().y)
    box(cell, M2, x - 0.16, diode.bbox.bottom - 0.5, x + 0.16, drain.center().y + 0.16)
    return cell, bar, (stripes[0].left, stripes[-1].right), x, diode.bbox.bottom - 0.5

# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------


def trim_dac():
    layout, device = generate_devices(DEVICES, "boslf_trim_dac_devices")
    own_names(layout, device)
    copies = {"dummy_string": "string", "dummy_extra": "extra", "unit_first": "unit", "unit_bare": "unit",
              "unit_last": "unit"}
    copies.update({key: original for key, (original, _, _, _) in CASCODES.items()})
    for key, original in copies.items():
        device[key] = device[original].dup()
        device[key].name = f"boslf_trim_dac_{key}"
    top = layout.create_cell("boslf_trim_dac")

    # rows from the bottom: fixed, strings, bits, strings, fixed
    sequence = [("cells", cell_row(r)) for r in range(12)]
    sequence += [("strings", string_row(bit)) for bit in STRINGS_BELOW]
    sequence += [("cells", cell_row(r)) for r in range(12, 17)]
    sequence += [("strings", string_row(bit)) for bit in STRINGS_ABOVE]
    sequence += [("cells", cell_row(r)) for r in range(17, CELL_ROWS)]
    down = [index % 2 == 1 for index in range(len(sequence))]

    x_left = STRAP + 0.6
    cell_length = row_length(device, cell_row(0))
    axis = x_left + cell_length / 2
    x_right = x_left + cell_length + 0.6
    last_active = x_left + cell_length - row_length(device, [("dummy", ["vss"] * 2, "vss")])
    bus_x = {net: last_active + 1.5 + index for index, net in enumerate(BUSES)}

    # vertical stack, gate-contact sides paired and tap channels between pairs;
    # the outer fixed rows stand as the bit rows' dummies
    low = RAIL + 0.3
    channels = [(low, low + CHANNEL_GAP)]
    edges = [low + CHANNEL_GAP + UNIT_W]
    for index in range(1, len(sequence)):
        if down[index]:
            edges.append(edges[-1] + CONTACT_GAP)
        else:
            low = edges[-1] + UNIT_W
            channels.append((low, low + CHANNEL_GAP))
            edges.append(low + CHANNEL_GAP + UNIT_W)
    if down[-1]:
        low = edges[-1] + UNIT_W
        channels.append((low, low + CHANNEL_GAP))
        vdd_y = low + CHANNEL_GAP + 0.3
    else:
        vdd_y = edges[-1] + 0.7
    height = vdd_y + RAIL

    bars = [channel(top, lo, hi, 0, x_right + STRAP) for lo, hi in channels]
    bus_y = {net: [] for net in BUSES}
    band_lines = []
    vbp_lines = {}
    for index, ((kind, items), edge) in enumerate(zip(sequence, edges)):
        start = x_left if kind == "cells" else axis - row_length(device, items) / 2
        row = Row(top, device, items, start, edge, down[index])
        band_lines.append(row.band_line())
        vss_stripes(top, row, bars[(index + 1) // 2])

        via_x = gate_band(top, row)
        if via_x is not None:
            y = row.band_line()
            box(top, M2, via_x - 0.13, y - 0.16, bus_x["iin"] + 0.13, y + 0.16)
            via(top, bus_x["iin"], y, M2, M3)
            bus_y["iin"].append(y)
        for net, y in tracks(top, row, CELL_TRACK if kind == "cells" else STRING_TRACK, bus_x):
            via(top, bus_x[net], y, M2, M3)
            bus_y[net].append(y)
        drains = vbp_drains(top, row)
        if drains is not None:
            y, xs = drains
            vbp_lines.setdefault(round(y, 3), []).extend(xs)

    # vbp lines along the shielded channels to their bus
    for y, xs in vbp_lines.items():
        vss_shield(top, y, x_left, last_active + 0.4, xs)
        wire(top, M4, min(xs) - 0.15, y, bus_x["vbp"], y, 0.3)
        via(top, bus_x["vbp"], y, M3, M4)
        bus_y["vbp"].append(y)

    # vss straps at both sides
    box(top, M1, 0, 0, STRAP, bars[-1])
    box(top, M1, x_right, 0, x_right + STRAP, bars[-1])

    # switch blocks beside the array, reached on the free levels of the
    # gate-contact bands and tap channels, and the diode above them
    diode, bar, bar_ends, drain_x, drain_end = output_diode(layout, device)
    box_diode = diode.dbbox()
    x0 = max(x_right + STRAP, bus_x[BUSES[-1]] + 0.25) + 2.0
    vdd_x = x0 + bar - box_diode.bottom
    width = vdd_x + 0.8
    ports, vss_low = {}, None
    for bit in range(4):
        pair = 3 + 2 * bit
        a, b = band_lines[2 * pair], band_lines[2 * pair + 1]
        c, d = band_lines[2 * pair + 2], band_lines[2 * pair + 3]
        levels = [a, b, bars[pair + 1], c, d]
        y_t, exits, y_vss = bit_block(top, device, bit, x0, levels, bus_x, x_right + 0.1, vdd_x, width)
        ports[f"t{bit}"] = y_t
        vss_low = y_vss if vss_low is None else min(vss_low, y_vss)
        for net, y in exits:
            bus_y[net].append(y)

    # turned a quarter clockwise, its drain on the highest channel line it reaches
    ceiling = vdd_y - 0.6 + box_diode.left
    level = max(y for y in bars if y <= ceiling - drain_x)
    shift = db.DVector(vdd_x - bar, level + drain_x)
    top.insert(db.DCellInstArray(diode.cell_index(), db.DTrans(db.DTrans.R270, shift)))
    box(top, M2, bus_x["vbp"] - 0.13, level - 0.16, drain_end + shift.x + 0.16, level + 0.16)
    via(top, bus_x["vbp"], level, M2, M3)
    bus_y["vbp"].append(level)
    for y in (shift.y - bar_ends[1] + 0.3, shift.y - bar_ends[0] - 0.3):
        via(top, vdd_x, y, M1, M2)

    bare_midpoints(device)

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
