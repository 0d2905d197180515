# ----------------------------------------------------------------------------
# misbal_hold.py : klayout.db drawing of the hold cell and VDDP's rail
# ----------------------------------------------------------------------------
# The west edge faces M2P's source bus in the core. VDDP's capacitance lies
# along all of it, with VDDP on met5 over VSS on met4 out to that edge.

import sys

from shapes import (RING_EXIT, RING_WIDTH, STACK_WIDTH, TAP_GAP, TRUNK_SPACE, Canvas, Device, column, draw_trunks,
                    follower_block, moscap_array, nm, pillar, plane, ring_tie, trunk_span, write)

# ----------------------------------------------------------------------------
# Counts and sizes (um), as in netlist/misbal_hold.spice
# ----------------------------------------------------------------------------
FINGER_WIDTH     = 10.0
RAIL_LENGTH      = 2.0
HOLD_LENGTH      = 4.0
RAIL_PAIRS       = [100] * 15
HOLD_PAIRS       = [32] + [62] * 14
FEED_WIDTH       = 16.0
FEED_LENGTH      = 1.0

# ----------------------------------------------------------------------------
# Drawing rules of the hold cell (um)
# ----------------------------------------------------------------------------
EDGE             = 1.00
ARRAY_SPACE      = 3.00
FEED_HEAD        = 8.00
FEED_CLEAR       = 0.50
BLOCK_SPACE      = 2.00
MET5_SPACE       = 1.60

# follower and sink islands of five fingers alternate along one row
FOLLOWER = Device(5.0, 0.15, "VDD", "VGM", "M", lvt=True)
SINK     = Device(6.0, 0.50, "VSS", "VNM", "M")
ROWS     = [[(FOLLOWER, 5), (SINK, 5)] * 5]

TRUNKS = [("VGM", 0.8), ("VNM", 0.8), ("VDD", 1.5), ("M", 1.5), ("VSS", 1.5)]


# ----------------------------------------------------------------------------
# VDDP feed
# ----------------------------------------------------------------------------
def draw_feed(canvas, x0, y0):
    """res_generic_po of FEED_WIDTH across and FEED_LENGTH along x, with a wide contact field at each end.
    Returns the met1 of the west (VDDP) and east (VDD) heads."""
    width, length, head = nm(FEED_WIDTH), nm(FEED_LENGTH), nm(FEED_HEAD)
    canvas.box("poly", x0, y0, x0 + 2 * head + length, y0 + width)
    canvas.box("polyres", x0 + head, y0, x0 + head + length, y0 + width)

    # Each poly contact is about 145 ohm, so each head holds about a thousand to stay near 0.15 ohm.
    heads = []
    for left in (x0, x0 + head + length):
        field = [left + 80, y0 + 80, left + head - 80, y0 + width - 80]
        if left != x0:
            field[0] += 300
        else:
            field[2] -= 300
        canvas.box("npc", field[0] - 100, field[1] - 100, field[2] + 100, field[3] + 100)
        for x in column(field[0], field[2], 170, 170):
            for y in column(field[1], field[3], 170, 170):
                canvas.box("licon", x, y, x + 170, y + 170)
        canvas.box("li", *field)
        canvas.cuts("mcon", field[0] + 60, field[1] + 60, field[2] - 60, field[3] - 60)
        canvas.box("met1", *field)
        heads.append(field)
    return heads


# ----------------------------------------------------------------------------
# Hold cell
# ----------------------------------------------------------------------------
def draw_hold(layout):
    cell = layout.create_cell("misbal_hold")
    canvas = Canvas(layout, cell)
    origin = nm(EDGE)

    # VDDP's capacitance along the west edge, M's beside it
    rail = moscap_array(canvas, origin, origin, RAIL_PAIRS, FINGER_WIDTH, RAIL_LENGTH, "VDDP")
    hold_x = rail.box[2] + nm(ARRAY_SPACE)
    hold = moscap_array(canvas, hold_x, origin, HOLD_PAIRS, FINGER_WIDTH, HOLD_LENGTH, "M", lvt=True)
    width, height = hold.box[2] + nm(EDGE), hold.box[3] + nm(EDGE)

    # feed, follower and trunks in the notch that the short pair leaves
    feed_x = hold_x + nm(FEED_CLEAR)
    feed_y = origin + nm(BLOCK_SPACE)
    vddp_head, vdd_head = draw_feed(canvas, feed_x, feed_y)
    block_x = feed_x + 2 * nm(FEED_HEAD) + nm(FEED_LENGTH) + nm(BLOCK_SPACE)
    followers = follower_block(canvas, block_x, feed_y, ROWS, FOLLOWER, SINK)
    ring_tie(canvas, followers, "VSS")
    spine = followers.box[2] + nm(RING_EXIT)
    notch_right, notch_top = hold.pairs[0][0], hold.pairs[1][1] - nm(TAP_GAP + RING_WIDTH)
    assert spine + trunk_span(TRUNKS) + nm(BLOCK_SPACE) < notch_right, "the notch is too narrow"
    assert feed_y + nm(FEED_WIDTH + BLOCK_SPACE) < notch_top, "the notch is too low"

    # VDD from the feed's east head, under the follower block
    feed_tie = [vdd_head[0], origin, vdd_head[2], origin + 800]
    canvas.box("met1", vdd_head[0], origin, vdd_head[2], vdd_head[3])
    canvas.via("met1", "met2", *feed_tie)
    exits = followers.exits + [("VDD", "met2", vdd_head[0], feed_tie[1], feed_tie[3])]
    draw_trunks(canvas, spine, exits, TRUNKS, inner=["M", "VSS"])

    # trunks down to the south edge, M up to met5, VSS up to met4
    spans, x = {}, spine
    for net, trunk_width in TRUNKS:
        spans[net] = (x, x + nm(trunk_width))
        x += nm(trunk_width) + nm(TRUNK_SPACE)
    for net in ("VGM", "VNM", "VDD"):
        canvas.box("met3", spans[net][0], 0, spans[net][1], followers.box[3])
    for net in ("M", "VSS"):
        canvas.box("met3", spans[net][0], followers.box[1], spans[net][1], followers.box[3])
    holes = rail.holes + hold.holes
    for y in column(followers.box[1], followers.box[3], nm(STACK_WIDTH), 2 * nm(STACK_WIDTH)):
        centre = (spans["M"][0] + spans["M"][1]) // 2
        holes.append(pillar(canvas, "met3", "met5", centre, y + nm(STACK_WIDTH) // 2)["met4"])
    canvas.via("met3", "met4", spans["VSS"][0], followers.box[1], spans["VSS"][1], followers.box[3])

    # feed's west head up to met5
    canvas.via("met1", "met4", *vddp_head)
    canvas.box("met4", *vddp_head)
    canvas.cuts("via4", vddp_head[0] + 310, vddp_head[1] + 310, vddp_head[2] - 310, vddp_head[3] - 310)
    holes.append(vddp_head)

    # VSS on met4 over the whole cell; VDDP and M on met5, VDDP reaching over the feed's head
    plane(canvas, "met4", [[0, 0, width, height]], holes)
    split, lid = vddp_head[2] + nm(FEED_CLEAR) * 2, vddp_head[3] + nm(FEED_CLEAR) * 2
    space = nm(MET5_SPACE)
    canvas.box("met5", 0, 0, rail.box[2] + (nm(ARRAY_SPACE) - space) // 2, height)
    canvas.box("met5", rail.box[2], 0, split, lid)
    canvas.box("met5", hold_x - (nm(ARRAY_SPACE) - space) // 2, lid + space, width, height)
    canvas.box("met5", split + space, 0, width, lid + space)

    canvas.label("met5", "VDDP", 800, height // 2)
    canvas.label("met5", "M", (hold_x + width) // 2, height // 2)
    canvas.label("met4", "VSS", width // 2, height - 500)
    return cell


if __name__ == "__main__":
    sys.exit(write(draw_hold))
