# ----------------------------------------------------------------------------
# boslf.py  filter macro, four drawn leaves on one supply ring
# ----------------------------------------------------------------------------
import subprocess

import klayout.db as db

from primitives import BUILD, LABEL, M1, M2, M3, M4, M5, RCFILE, box, label, via, wire

LEAVES = ("boslf_core", "boslf_trim_dac", "boslf_bias", "boslf_buffer")

# ring, outer vss and inner vdd, metal5 spaced by its own rule
RING_WIDTH = 2.0
RING_GAP = 1.6
CLEAR = 1.4
MARGIN = 2 * RING_WIDTH + RING_GAP + CLEAR

# spacing between leaves
GAP = 6.0
ABOVE_CORE = 4.0

# vertical tracks in the gap from its left edge, and trim pin tracks from the
# DAC's left edge down to the bottom edge
TRACK = {"t3": 118.45, "t2": 93.94, "t1": 69.42, "t0": 44.9, "idac": 1.5, "vbp": 3.0, "in": 4.5}
WIDTH = {M2: 0.32, M3: 0.4, M4: 0.4}

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------


def load(layout, name):
    """Reads a leaf's GDS, returns its cell and its port labels, and drops them.

    The leaves' own labels would meet in the flat extraction (the core's `in`
    and the buffer's `in` are different nets), so only the macro's ports keep
    a label.
    """
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    layout.read(str(BUILD / f"{name}.gds"), options)
    cell = layout.cell(name)
    pins = {}
    for layer, purpose in LABEL.items():
        index = layout.find_layer(*purpose)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                pins[shape.text_string] = (layer, shape.dtext.x, shape.dtext.y)
        cell.shapes(index).clear()
    return cell, pins


class Leaf:
    """A leaf placed by its lower-left corner, turned or mirrored, with its pins in the macro's frame."""

    def __init__(self, top, cell, pins, x, y, orientation=db.DTrans.R0):
        turned = cell.dbbox().transformed(db.DTrans(orientation))
        trans = db.DTrans(orientation, db.DVector(x - turned.left, y - turned.bottom))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.box = cell.dbbox().transformed(trans)
        self.pins = {}
        for name, (layer, px, py) in pins.items():
            point = trans * db.DPoint(px, py)
            self.pins[name] = (layer, point.x, point.y)

    def pin(self, name):
        return self.pins[name][1:]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------


def path(cell, points, layers):
    """Straight segments through points, segment i on layers[i], vias at the bends."""
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        wire(cell, layers[index], x0, y0, x1, y1, WIDTH[layers[index]])
        if index > 0 and layers[index] != layers[index - 1]:
            low, high = sorted((layers[index], layers[index - 1]), key=[M1, M2, M3, M4, M5].index)
            via(cell, x0, y0, low, high)


def rail_to_ring(cell, y, x_from, x_ring, high):
    """A leaf's metal1 rail carried to a ring side and stacked up to it."""
    wire(cell, M1, x_from, y, x_ring, y, 1.6)
    via(cell, x_ring, y, M1, high)

# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------


def macro():
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: load(layout, name) for name in LEAVES}
    top = layout.create_cell("boslf")

    # floorplan: the DAC turned a quarter in the left column with the buffer
    # over it, the bias over the core against the right side
    dac = Leaf(top, *cells["boslf_trim_dac"], MARGIN, MARGIN, db.DTrans.R270)
    gap_left = dac.box.right
    core = Leaf(top, *cells["boslf_core"], gap_left + GAP, MARGIN)
    bias_width = cells["boslf_bias"][0].dbbox().width()
    bias = Leaf(top, *cells["boslf_bias"], core.box.right - bias_width, core.box.top + ABOVE_CORE, db.DTrans.M90)
    inner_top = bias.box.top
    buffer_height = cells["boslf_buffer"][0].dbbox().height()
    buffer = Leaf(top, *cells["boslf_buffer"], MARGIN, inner_top - buffer_height, db.DTrans.M90)
    if dac.box.top + ABOVE_CORE > buffer.box.bottom or buffer.box.right > gap_left:
        raise ValueError("the buffer does not fit over the DAC")
    track = {net: gap_left + offset for net, offset in TRACK.items()}

    width = core.box.right + CLEAR + RING_GAP + 2 * RING_WIDTH
    height = inner_top + CLEAR + RING_GAP + 2 * RING_WIDTH

    # trim pins down to the bottom edge
    for bit in ("t0", "t1", "t2", "t3"):
        x, y = dac.pin(bit)
        jog = dac.box.bottom - 0.7
        path(top, [(x, y), (x, jog), (dac.box.left + TRACK[bit], jog), (dac.box.left + TRACK[bit], WIDTH[M3] / 2)],
             [M3, M3, M3])
        label(top, M3, dac.box.left + TRACK[bit], 0.3, bit)

    # vbp and idac leave the DAC's side into the gap
    x, y = dac.pin("vbp")
    vbp_x, vbp_y = core.pin("vbp")
    path(top, [(x, y), (track["vbp"], y), (track["vbp"], vbp_y), (vbp_x, vbp_y)], [M3, M2, M3])
    x, y = dac.pin("iin")
    idac_x, idac_y = bias.pin("idac")
    path(top, [(x, y), (track["idac"], y), (track["idac"], idac_y), (idac_x, idac_y)], [M3, M2, M3])

    # input from the top edge to the core's input bus
    in_x, in_y = core.pin("in")
    path(top, [(in_x, in_y), (track["in"], in_y), (track["in"], height - WIDTH[M2] / 2)], [M3, M2])
    label(top, M2, track["in"], height - 0.3, "in")

    # bias to buffer reference
    ibuf_x, ibuf_y = bias.pin("ibuf")
    ibias_x, ibias_y = buffer.pin("ibias")
    jog_x = bias.box.left - 3.0
    path(top, [(ibuf_x, ibuf_y), (jog_x, ibuf_y), (jog_x, ibias_y), (ibias_x, ibias_y)], [M3, M2, M3])

    # v4 up from the core's bus to the buffer input
    v4_x, v4_y = core.pin("v4")
    in_buffer_x, in_buffer_y = buffer.pin("in")
    v4_x += 0.8
    path(top, [(v4_x, v4_y), (v4_x, in_buffer_y), (in_buffer_x, in_buffer_y)], [M4, M3])
    via(top, v4_x, v4_y, M3, M4)

    # damping input joined to v4 over the two buses
    inn4_x, inn4_y = core.pin("inn4")
    join_x = inn4_x + 1.2
    via(top, join_x, inn4_y, M3, M4)
    via(top, join_x, v4_y, M3, M4)
    wire(top, M4, join_x, v4_y, join_x, inn4_y, 0.4)

    # follower drain joined to node X
    fd_x, fd_y = buffer.pin("fd")
    x_x, x_y = buffer.pin("x")
    wire(top, M3, fd_x, fd_y, fd_x, fd_y + 1.0, 0.4)
    wire(top, M3, x_x, x_y, x_x, x_y + 1.0, 0.4)
    wire(top, M3, fd_x, fd_y + 1.0, x_x, x_y + 1.0, 0.4)

    # output to the left edge
    out_x, out_y = buffer.pin("out")
    wire(top, M3, 0.2, out_y, out_x, out_y, 0.4)
    label(top, M3, 0.3, out_y, "out")

    # supply ring, vss outside and vdd inside
    rings = {"vss": RING_WIDTH / 2, "vdd": RING_WIDTH + RING_GAP + RING_WIDTH / 2}
    for net, inset in rings.items():
        x0, y0, x1, y1 = inset, inset, width - inset, height - inset
        wire(top, M4, x0, y0, x0, y1, RING_WIDTH)
        wire(top, M4, x1, y0, x1, y1, RING_WIDTH)
        wire(top, M5, x0, y0, x1, y0, RING_WIDTH)
        wire(top, M5, x0, y1, x1, y1, RING_WIDTH)
        for x, y in ((x0, y0), (x0, y1), (x1, y0), (x1, y1)):
            via(top, x, y, M4, M5)
        label(top, M5, width / 2, y1, net)
    left = {net: inset for net, inset in rings.items()}
    right = {net: width - inset for net, inset in rings.items()}

    # leaf rails to the ring sides
    for leaf, side, nets in ((buffer, left, ("vss", "vdd")), (bias, right, ("vss", "vdd")), (core, right, ("vss",))):
        for net in nets:
            x, y = leaf.pin(net)
            start = leaf.box.left if side is left else leaf.box.right
            rail_to_ring(top, y, start + (1.0 if side is left else -1.0), side[net], M4)

    # the DAC's rails run up its sides: vss across to the left ring, vdd down
    # to the bottom one
    x, _ = dac.pin("vss")
    for fraction in (0.1, 0.5, 0.9):
        rail_to_ring(top, dac.box.bottom + fraction * dac.box.height(), x, left["vss"], M4)
    x, _ = dac.pin("vdd")
    wire(top, M1, x, rings["vdd"], x, dac.box.bottom + 1.0, 1.6)
    via(top, x, rings["vdd"], M1, M5)

    # core vdd rail up to the inner ring on metal5, between the OTA pins and
    # clear of the bias
    x, y = core.pin("vdd")
    for offset in (40.0, 86.0, 132.0):
        via(top, core.box.left + offset, y, M1, M5)
        wire(top, M5, core.box.left + offset, y, core.box.left + offset, height - rings["vdd"], 1.6)

    layout.write(str(BUILD / "boslf.gds"))
    area = width * height
    print(f"macro {width:.2f} um x {height:.2f} um, {area / 1e6:.4f} mm2")
    return width, height


# pin direction and use in the abstract
PORTS = {"vdd": "use power", "vss": "use ground", "in": "class input", "t0": "class input", "t1": "class input",
         "t2": "class input", "t3": "class input", "out": "class output"}


def lef():
    """Magic writes the abstract with a pin for every top-cell label."""
    ports = [f"port {name} {setting}" for name, setting in PORTS.items()]
    script = "\n".join(["gds read boslf.gds", "load boslf", "select top cell", "port makeall", *ports,
                        "lef write boslf.lef -hide", "quit -noprompt"]) + "\n"
    (BUILD / "boslf_lef.tcl").write_text(script)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RCFILE, "boslf_lef.tcl"],
                   cwd=BUILD, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


if __name__ == "__main__":
    macro()
    lef()
