# ----------------------------------------------------------------------------
# misbal_buf.py : klayout.db drawing of the output followers
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

from shapes import (RES_CONTACT, RES_HEAD, RING_EXIT, RING_WIDTH, Block, Canvas, Device, draw_mim,
                    draw_narrow_resistor, draw_resistor, draw_ring, draw_trunks, follower_block, nm, ring_tie,
                    trunk_span, write)

# ----------------------------------------------------------------------------
# Counts and sizes (um), as in netlist/misbal_buf.spice
# ----------------------------------------------------------------------------
FOLLOWER         = Device(5.0, 0.15, "VDD", "GP", "OUTP", lvt=True)
SINK             = Device(6.0, 0.50, "NSP", "VNF", "OUTP")
ISLAND           = 10
DEGENERATION     = 5
DEGEN_WIDTH      = 5.73
DEGEN_LENGTH     = 4.70
GATE_WIDTH       = 0.69
GATE_LENGTH      = 42.0
MIM_SIDE         = 31.5

# ----------------------------------------------------------------------------
# Drawing rules of the followers (um)
# ----------------------------------------------------------------------------
RES_CLEAR        = 1.00
RES_SPACE        = 0.60
BLOCK_SPACE      = 1.50
AXIS_CLEAR       = 0.50
MIM_CLEAR        = 1.00
RES_MARGINS      = (("npc", 95), ("psdm", 110), ("rpm", 200))

# follower and sink islands alternate along each row and from row to row
ROWS = [
    [(FOLLOWER, ISLAND), (SINK, ISLAND), (FOLLOWER, ISLAND), (SINK, ISLAND), (FOLLOWER, ISLAND)],
    [(SINK, ISLAND), (FOLLOWER, ISLAND), (SINK, ISLAND), (FOLLOWER, ISLAND), (SINK, ISLAND)],
]

# trunks of one side, from the blocks toward the axis
TRUNKS = [("OUTP", 1.0), ("NSP", 1.0), ("VNF", 0.8), ("VDD", 1.5), ("VSS", 1.5), ("GP", 0.8)]
SHARED = ("VNF", "VDD", "VSS")


# ----------------------------------------------------------------------------
# Sink degeneration
# ----------------------------------------------------------------------------
def degeneration_block(canvas, x0, y0):
    """The sink's source units in one row in a p+ ring, lower heads on NSP and upper heads on VSS."""
    block, band = Block(), nm(RING_WIDTH)
    pitch, span = nm(DEGEN_WIDTH + RES_SPACE), nm(DEGEN_LENGTH + 2 * RES_HEAD)
    left, bottom = x0 + band + nm(RES_CLEAR), y0 + band + nm(RES_CLEAR)
    right = left + DEGENERATION * pitch - nm(RES_SPACE)
    inner = [x0 + band, y0 + band, right + nm(RES_CLEAR), bottom + span + nm(RES_CLEAR)]
    exit_x = inner[2] + band + nm(RING_EXIT)
    for layer, margin in RES_MARGINS:
        canvas.box(layer, left - margin, bottom - margin, right + margin, bottom + span + margin)

    # one bus over each row of heads
    buses = []
    for net, low in (("NSP", bottom + nm(RES_HEAD - RES_CONTACT)), ("VSS", bottom + span - nm(RES_HEAD))):
        buses.append((low + 100, low + nm(RES_CONTACT) - 100))
        canvas.box("met2", left, low + 100, exit_x, low + nm(RES_CONTACT) - 100)
        block.exits.append((net, "met2", exit_x - 100, low + 100, low + nm(RES_CONTACT) - 100))
    for unit in range(DEGENERATION):
        heads = draw_resistor(canvas, left + unit * pitch, bottom, DEGEN_WIDTH, DEGEN_LENGTH)
        for metal, (low, high) in zip(heads, buses):
            canvas.via("met1", "met2", metal[0], low, metal[2], high)
    block.box = draw_ring(canvas, *inner, "p")
    ring_tie(canvas, block, "VSS")
    return block


# ----------------------------------------------------------------------------
# One side
# ----------------------------------------------------------------------------
def draw_side(canvas, rows):
    """One side, as the P side with the axis on its right. Returns the axis and where each port is labelled."""
    degeneration = degeneration_block(canvas, 0, 0)
    followers = follower_block(canvas, 0, degeneration.box[3] + nm(BLOCK_SPACE), rows, FOLLOWER, SINK)
    ring_tie(canvas, followers, "VSS")
    exits = degeneration.exits + followers.exits
    spine = max(degeneration.box[2], followers.box[2]) + nm(RING_EXIT)
    gate_trunk = spine + trunk_span(TRUNKS) - nm(TRUNKS[-1][1])

    # gate resistor beside the trunks, its gate head under the MIM's plate
    mim_y = followers.box[3] + nm(MIM_CLEAR)
    resistor_x = spine + trunk_span(TRUNKS) + nm(RES_CLEAR)
    axis = resistor_x + nm(GATE_WIDTH) + nm(AXIS_CLEAR)
    resistor_y = mim_y + nm(MIM_SIDE) - nm(GATE_LENGTH + 2 * RES_HEAD)
    bias, gate = draw_narrow_resistor(canvas, resistor_x, resistor_y, GATE_WIDTH, GATE_LENGTH)
    top = resistor_y + nm(GATE_LENGTH + 2 * RES_HEAD)
    for layer, margin in RES_MARGINS:
        canvas.box(layer, resistor_x - margin, resistor_y - margin, axis, top + margin)
    canvas.box("met1", bias[0], bias[1], axis, bias[3])

    # coupling MIM, its bottom plate's tab over the gate trunk
    mim_x = gate_trunk + nm(TRUNKS[-1][1]) - 1660 - nm(MIM_SIDE)
    plate, tab = draw_mim(canvas, mim_x, mim_y, MIM_SIDE)
    canvas.box("met3", tab[0], gate[1], gate[2] + 100, gate[3])
    canvas.stack("met1", "met3", (gate[0] + gate[2]) // 2, (gate[1] + gate[3]) // 2)
    canvas.box("met3", gate_trunk, followers.box[3] - nm(MIM_CLEAR), gate_trunk + nm(TRUNKS[-1][1]), mim_y)

    # shared nets carried on to the axis, where they meet the other side's
    exits += [(net, layer, axis, low, high) for net, layer, _, low, high in exits if net in SHARED]
    draw_trunks(canvas, spine, exits, TRUNKS, inner=[net for net, _ in TRUNKS])

    # output trunk down to the cell's lower edge
    output = [(net, low, high) for net, layer, _, low, high in exits if net == "OUTP"]
    canvas.box("met3", spine, 0, spine + nm(TRUNKS[0][1]), min(low for _, low, _ in output))
    shared = {net: min((low, high) for name, _, _, low, high in exits if name == net) for net in SHARED}
    labels = {
        "A": ("met4", (plate[0] + plate[2]) // 2, (plate[1] + plate[3]) // 2),
        "OUTP": ("met3", spine + nm(TRUNKS[0][1]) // 2, 500),
        "VGF": ("met1", axis - 200, (bias[1] + bias[3]) // 2),
    }
    labels.update({net: ("met2", axis - 200, (low + high) // 2) for net, (low, high) in shared.items()})
    return axis, labels


# ----------------------------------------------------------------------------
# Followers
# ----------------------------------------------------------------------------
def draw_buf(layout):
    """The two sides, mirror images about a vertical axis, P on the left."""
    cell = layout.create_cell("misbal_buf")
    positive, negative = layout.create_cell("misbal_buf_p"), layout.create_cell("misbal_buf_n")
    axis, labels = draw_side(Canvas(layout, positive), ROWS)
    draw_side(Canvas(layout, negative), ROWS)
    cell.insert(db.CellInstArray(positive.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(negative.cell_index(), db.Trans(db.Trans.M90, 2 * axis, 0)))
    cell.flatten(True)

    canvas = Canvas(layout, cell)
    mirror = {"A": "B", "OUTP": "OUTN"}
    for net, (layer, x, y) in labels.items():
        canvas.label(layer, net, x, y)
        if net in mirror:
            canvas.label(layer, mirror[net], 2 * axis - x, y)
    return cell


if __name__ == "__main__":
    sys.exit(write(draw_buf))
