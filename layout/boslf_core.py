# ----------------------------------------------------------------------------
# boslf_core.py  drawn core, four OTAs and their MIM arrays
# ----------------------------------------------------------------------------
import klayout.db as db

from primitives import (LI, M1, M2, M3, M4, M5, VIA1, Placed, box, finish, generate_devices, label,
                        mos_features, pad, strap, via, wire)

# trimmed plates, square side in um
TRIM_C1 = 15.65
TRIM_C2 = 12.32
TRIM_C3 = 16.85
TRIM_C4 = 13.30

# ----------------------------------------------------------------------------
# Capacitor floorplan
# ----------------------------------------------------------------------------
# Digits are units of C1 to C4, a to d the trimmed plates of C1 to C4, D a
# dummy. Every unit has a partner of its own capacitor at the point mirrored
# through the array centre, except the trimmed plates and the odd unit of C2,
# which sit next to the centre. The units of each capacitor then have their
# centroid within 0.05 of a pitch of the centre, plates included or not.

CAPACITOR_MAP = [
    "D21132DDD",
    "342214111",
    "212142133",
    "133123222",
    "2122dD133",
    "331acb212",
    "222321331",
    "331241212",
    "111412243",
    "DDD23112D",
]
PITCH_X, PITCH_Y = 22.0, 21.0
TRACK = {"1": -6.3, "2": -2.1, "3": 2.1, "4": 6.3}
NODE = {"1": "1", "2": "2", "3": "3", "4": "4", "a": "1", "b": "2", "c": "3", "d": "4"}

# ----------------------------------------------------------------------------
# Kit devices, drawn by Magic's generators
# ----------------------------------------------------------------------------

# Capacitor top plates are contacted by a narrow metal4 strip (ccov). Magic
# counts metal4 over capm as overlap to metal3, which on a full 20 um plate adds
# 36 fF to the unit; a 10% strip keeps that near 6 fF. The smallest trimmed
# plate needs 20% for the width of its contact.
DEVICES = {
    "unit":   "sky130_fd_pr__cap_mim_m3_1 w 20 l 20 ccov 10",
    "trim1":  f"sky130_fd_pr__cap_mim_m3_1 w {TRIM_C1} l {TRIM_C1} ccov 20",
    "trim2":  f"sky130_fd_pr__cap_mim_m3_1 w {TRIM_C2} l {TRIM_C2} ccov 20",
    "trim3":  f"sky130_fd_pr__cap_mim_m3_1 w {TRIM_C3} l {TRIM_C3} ccov 20",
    "trim4":  f"sky130_fd_pr__cap_mim_m3_1 w {TRIM_C4} l {TRIM_C4} ccov 20",
    "res":    "sky130_fd_pr__res_high_po_0p69 l 211 nx 12",
    "half":   "sky130_fd_pr__pfet_01v8 w 5 l 0.5 nf 12 botc 0",
    "pair":   "sky130_fd_pr__pfet_01v8 w 5 l 0.5 nf 22 botc 0",
    "tail":   "sky130_fd_pr__pfet_01v8 w 16 l 8 nf 4 topc 0",
    "mirror": "sky130_fd_pr__nfet_01v8 w 4 l 4 nf 1 botc 0",
}


# ----------------------------------------------------------------------------
# One OTA
# ----------------------------------------------------------------------------

OTA_WIDTH = 46.0
RAIL = 1.6
X_TAIL, X_DRIVE = 17.5, 28.27
PIN_X = {"inp": 6.1, "vbp": 11.0, "inn": 22.55}


def input_well(cell, mos, source_y, drain_y):
    """Fingers 1 to n-2 active, the outer two dummies tied to the well's source."""
    stripes, gates, ring, contacts = mos_features(mos)
    bar_y0, bar_y1 = gates[0].bottom - 0.015, gates[0].top + 0.015
    box(cell, M1, gates[1].left, bar_y0, gates[-2].right, bar_y1)
    for gate, stripe in ((gates[0], stripes[0]), (gates[-1], stripes[-1])):
        box(cell, M1, stripe.left, stripe.top - 0.05, stripe.right, bar_y1)
        box(cell, M1, min(stripe.left, gate.left), bar_y0, max(stripe.right, gate.right), bar_y1)
    for contact in [contacts[0]] + contacts[1:-1:2] + [contacts[-1]]:
        box(cell, LI, contact.left, ring[0].top - 0.01, contact.right, contact.bottom + 0.01)
    strap(cell, [stripes[0]] + stripes[1:-1:2] + [stripes[-1]], source_y)
    strap(cell, stripes[2:-2:2], drain_y)
    return (bar_y0 + bar_y1) / 2


def resistor_array(cell, res):
    """Chains 1-3-5-7-9 and 2-4-6-8-10 in series, strips 0 and 11 dummies tied to the ring."""
    pads = res.boxes(M1)
    middle = res.bbox.center().y
    bottom = sorted([p for p in pads if p.center().y < middle], key=lambda p: p.left)
    top = sorted([p for p in pads if p.center().y > middle], key=lambda p: p.left)
    sides = res.boxes(LI, lambda b: b.height() > 100)
    for end in res.boxes(LI, lambda b: 1.5 < b.height() < 3.0):
        if end.left < sides[0].right + 1.0:
            box(cell, LI, sides[0].left, end.bottom + 0.3, end.right, end.top - 0.3)
        if end.right > sides[-1].left - 1.0:
            box(cell, LI, end.left, end.bottom + 0.3, sides[-1].right, end.top - 0.3)
    links = ((top, [(3, 5, 0.45), (7, 9, 0.45), (4, 6, -0.45), (8, 10, -0.45)]),
             (bottom, [(1, 3, 0.45), (5, 7, 0.45), (2, 4, -0.45), (6, 8, -0.45)]))
    for row, pairs in links:
        for first, last, offset in pairs:
            y = row[first].center().y + offset
            for index in (first, last):
                pad(cell, VIA1, row[index].center().x, y, 0.15)
            box(cell, M2, row[first].center().x - 0.16, y - 0.16, row[last].center().x + 0.16, y + 0.16)
    return top, bottom


def ota(layout, device):
    cell = layout.create_cell("boslf_core_ota")

    # resistor arrays
    rd = Placed(cell, device["res"], 1.0, RAIL + 1.4)
    rm = Placed(cell, device["res"], 20.0, RAIL + 1.4)
    rd_top, rd_bottom = resistor_array(cell, rd)
    rm_top, rm_bottom = resistor_array(cell, rm)
    channel = rd.bbox.top

    # vss rail and the resistor ends on it
    box(cell, M1, 0, 0, OTA_WIDTH, RAIL)
    for first, last in ((rd_bottom[0], rd_bottom[0]), (rd_bottom[11], rd_bottom[11]),
                        (rm_bottom[0], rm_bottom[0]), (rm_bottom[9], rm_bottom[11])):
        box(cell, M1, first.left, RAIL - 0.5, last.right, last.top)

    # mirror pair sharing one ring side, drain of mn1 on both gates
    mirror_y = channel + 3.3
    ring_pitch = device["mirror"].dbbox().width() - 0.42
    mn1 = Placed(cell, device["mirror"], 23.2, mirror_y)
    mn2 = Placed(cell, device["mirror"], 23.2 + ring_pitch, mirror_y)
    s1, g1, ring1, _ = mos_features(mn1)
    s2, g2, _, _ = mos_features(mn2)
    box(cell, M1, g1[0].left, g1[0].bottom, g2[0].right, g1[0].top)
    box(cell, M1, s1[1].left, s1[1].top - 0.05, s1[1].right, g1[0].bottom + 0.05)
    tie = rm_top[11]
    via(cell, tie.center().x, ring1[0].center().y, LI, M1)
    box(cell, M1, tie.left, tie.top - 0.1, tie.right, ring1[0].center().y + 0.145)

    # mirror sources down to the mirror resistors
    for stripe, target, level in ((s1[0], rm_top[1], channel + 1.7), (s2[1], rm_top[2], channel + 0.6)):
        x, y = stripe.center().x, stripe.bottom + 0.5
        via(cell, x, y, M1, M2)
        pad(cell, VIA1, target.center().x, target.center().y, 0.15)
        wire(cell, M2, x, y, x, level, 0.32)
        wire(cell, M2, x, level, target.center().x, level, 0.32)
        wire(cell, M2, target.center().x, level, target.center().x, target.center().y, 0.32)

    # input pair A B B A, three wells
    pair_y = mirror_y + mn1.bbox.height() + 2.6
    left = Placed(cell, device["half"], 0.5, pair_y)
    middle = Placed(cell, device["pair"], left.bbox.right + 1.4, pair_y)
    right = Placed(cell, device["half"], middle.bbox.right + 1.4, pair_y)
    src1_y, drive_y = pair_y + 1.4, pair_y + 4.9
    src2_y, out_y = pair_y + 2.6, pair_y + 3.8
    inp_y = input_well(cell, left, src1_y, drive_y)
    input_well(cell, right, src1_y, drive_y)
    inn_y = input_well(cell, middle, src2_y, out_y)

    # cross-connections of the outer wells over the middle one
    for y, x0, x1 in ((drive_y, left.bbox.left + 8.0, right.bbox.left + 3.0),
                      (src1_y, left.bbox.left + 8.5, right.bbox.left + 2.5)):
        via(cell, x0, y, M2, M3)
        via(cell, x1, y, M2, M3)
        wire(cell, M3, x0, y, x1, y, 0.4)
    x_inp_right = right.bbox.left + PIN_X["inp"] - left.bbox.left
    via(cell, PIN_X["inp"], inp_y, M1, M3)
    via(cell, x_inp_right, inp_y, M1, M3)
    wire(cell, M3, PIN_X["inp"], inp_y, x_inp_right, inp_y, 0.4)
    via(cell, PIN_X["inn"], inn_y, M1, M2)

    # sources down to the degeneration legs
    src1, src2 = rd_top[1].center(), rd_top[2].center()
    pad(cell, VIA1, src1.x, src1.y, 0.15)
    pad(cell, VIA1, src2.x, src2.y, 0.15)
    wire(cell, M2, src1.x, src1.y, src1.x, src1_y, 0.32)
    x_src2, y_src2 = middle.bbox.left + 1.625, mirror_y + mn1.bbox.height() + 1.2
    wire(cell, M2, src2.x, src2.y, src2.x, y_src2, 0.32)
    wire(cell, M2, src2.x, y_src2, x_src2, y_src2, 0.32)
    wire(cell, M2, x_src2, y_src2, x_src2, src2_y, 0.32)

    # drive and out between the pair and the mirror, on metal4
    x_out = s2[0].center().x
    via(cell, X_DRIVE, drive_y, M3, M4)
    via(cell, X_DRIVE, mirror_y + 2.0, M1, M4)
    wire(cell, M4, X_DRIVE, mirror_y + 2.0, X_DRIVE, drive_y, 0.4)
    via(cell, x_out, out_y, M2, M4)
    via(cell, x_out, mirror_y + 2.8, M1, M4)

    # tail, strings vdd-tla-tail and tail-tlc-vdd on one diffusion, mirrored
    # about their shared drain, which goes down to the bottom ends of both legs
    tail_width = device["tail"].dbbox().width()
    tail = Placed(cell, device["tail"], X_TAIL - tail_width / 2, pair_y + left.bbox.height() + 2.0)
    stripes, gates, ring, contacts = mos_features(tail)
    box(cell, M1, gates[0].left, gates[0].bottom - 0.015, gates[-1].right, gates[0].top + 0.015)
    via(cell, PIN_X["vbp"], gates[0].center().y, M1, M2)
    via(cell, X_TAIL, tail.bbox.center().y, M1, M4)
    tail_end = rd_bottom[10].center()
    box(cell, M1, rd_bottom[9].left, rd_bottom[9].bottom, rd_bottom[10].right, rd_bottom[10].top)
    pad(cell, VIA1, tail_end.x, tail_end.y, 0.15)
    wire(cell, M2, tail_end.x, tail_end.y, X_TAIL, tail_end.y, 0.32)
    via(cell, X_TAIL, tail_end.y, M2, M4)
    wire(cell, M4, X_TAIL, tail_end.y, X_TAIL, tail.bbox.center().y, 0.4)

    # vdd rail on the tail sources, which also tie the tail's well
    vdd_y = tail.bbox.top + 1.2
    box(cell, M1, 0, vdd_y, OTA_WIDTH, vdd_y + RAIL)
    for stripe, contact in ((stripes[0], contacts[0]), (stripes[-1], contacts[-1])):
        box(cell, M1, stripe.left, stripe.top - 0.05, stripe.right, vdd_y + 0.1)
        box(cell, LI, contact.left, contact.top - 0.01, contact.right, ring[1].bottom + 0.01)

    # pins up to the top edge
    top = vdd_y + RAIL + 0.6
    wire(cell, M2, PIN_X["inp"], inp_y, PIN_X["inp"], top, 0.32)
    wire(cell, M2, PIN_X["inn"], inn_y, PIN_X["inn"], top, 0.32)
    wire(cell, M2, PIN_X["vbp"], gates[0].center().y, PIN_X["vbp"], top, 0.32)
    wire(cell, M4, x_out, mirror_y + 2.8, x_out, top, 0.4)
    return cell, dict(PIN_X, out=x_out), top

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------


def capacitor_array(top, device, x0, y0):
    """Units on a PITCH_X by PITCH_Y grid inside one ring of dummies; returns the tracks."""
    rows, columns = len(CAPACITOR_MAP) + 2, len(CAPACITOR_MAP[0]) + 2
    tracks = []
    for row in range(rows):
        for column in range(columns):
            inside = 0 < row < rows - 1 and 0 < column < columns - 1
            kind = CAPACITOR_MAP[rows - 2 - row][column - 1] if inside else "D"
            cx, cy = x0 + PITCH_X * (column + 0.5), y0 + PITCH_Y * (row + 0.5)
            name = "trim" + NODE[kind] if kind in "abcd" else "unit"
            side = device[name].dbbox().height() - 0.4
            Placed(top, device[name], cx - side / 2 - 0.2, cy - side / 2 - 0.2)
            if kind == "D":
                box(top, M4, cx, cy - 1.0, cx + side / 2 + 1.4, cy + 1.0)
                continue
            # via4 beside the contact strip, since Magic splits a MIM contact stacked under it
            x, y = cx + 2.6, cy + TRACK[NODE[kind]]
            wire(top, M4, cx, cy, cx, y, 1.2)
            wire(top, M4, cx, y, x, y, 1.2)
            via(top, x, y, M4, M5)
            tracks.append((NODE[kind], x, y))
    plane = db.DBox(x0 - 0.2, 0, x0 + PITCH_X * columns, y0 + PITCH_Y * rows)
    box(top, M3, plane.left, plane.bottom, plane.right, plane.top)
    return tracks, plane

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

BUSES = ["vbp", "in", "v1", "v2", "v3", "v4", "inn4"]
CONNECT = [("in", "v2", "v1"), ("v1", "v3", "v2"), ("v2", "v4", "v3"), ("v3", "inn4", "v4")]


def core():
    layout, device = generate_devices(DEVICES, "boslf_core_devices")
    top = layout.create_cell("boslf_core")
    ota_cell, pins, ota_top = ota(layout, device)
    for index in range(4):
        top.insert(db.DCellInstArray(ota_cell.cell_index(), db.DTrans(db.DVector(index * OTA_WIDTH, 0))))

    # buses over the OTAs
    bus_y = {name: ota_top + 1.0 + 1.2 * index for index, name in enumerate(BUSES)}
    reach = {name: [] for name in BUSES}
    for index, (inp, inn, out) in enumerate(CONNECT):
        x = index * OTA_WIDTH
        for pin, net, layer in (("inp", inp, M2), ("inn", inn, M2), ("vbp", "vbp", M2), ("out", out, M4)):
            wire(top, layer, x + pins[pin], ota_top, x + pins[pin], bus_y[net], 0.32 if layer == M2 else 0.4)
            if layer == M2:
                via(top, x + pins[pin], bus_y[net], M2, M3)
            else:
                via(top, x + pins[pin], bus_y[net], M3, M4)
            reach[net].append(x + pins[pin])

    # capacitor array, its spines and tracks
    x_array = 4 * OTA_WIDTH + 16.0
    tracks, plane = capacitor_array(top, device, x_array, 3.0)
    spine_x = {f"v{node}": x_array - 12.5 + 2.8 * node for node in range(1, 5)}
    for net, x in spine_x.items():
        ys = [y for node, _, y in tracks if f"v{node}" == net]
        wire(top, M4, x, min(ys), x, bus_y[net], 1.2)
        via(top, x, bus_y[net], M3, M4, nx=2)
        reach[net].append(x)
        for y in sorted(set(ys)):
            right = max(cx for node, cx, ty in tracks if f"v{node}" == net and ty == y)
            wire(top, M5, x, y, right, y, 1.6)
            via(top, x, y, M4, M5)
    for net, xs in reach.items():
        wire(top, M3, min(xs) - 1.0, bus_y[net], max(xs) + 1.0, bus_y[net], 0.5)

    # supplies, the array plane on vss
    box(top, M1, 4 * OTA_WIDTH - 1.0, 0, plane.right, RAIL)
    x = plane.left + 2.0
    while x < plane.right - 1.0:
        via(top, x, RAIL / 2, M1, M3)
        x += 11.0

    # ports
    for net in ("in", "inn4", "v4", "vbp"):
        label(top, M3, min(reach[net]) - 0.5, bus_y[net], net)
    label(top, M1, 2.0, RAIL / 2, "vss")
    label(top, M1, 2.0, ota_top - 0.6 - RAIL / 2, "vdd")

    finish(layout, "boslf_core_devices", "boslf_core")


if __name__ == "__main__":
    core()
