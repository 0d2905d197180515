# ----------------------------------------------------------------------------
# misbal_core.py : klayout.db drawing of the misbal core
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

from shapes import (BAR_GAP, BAR_HEIGHT, RES_CONTACT, RES_HEAD, RING_CLEAR, RING_EXIT, RING_WIDTH, ROW_PITCH, ROW_SPACE,
                    TIE_REACH, Block, Canvas, Tie, bus_levels, centroid_fill, column, draw_mim, draw_resistor,
                    draw_ring, draw_row, draw_trunks, gate_exit, mirrored_row, nm, plain_row, ring_tie,
                    symmetric_pairs, transistor_block, trunk_span, write)

# ----------------------------------------------------------------------------
# Counts and sizes (um), as in netlist/misbal_core.spice
# ----------------------------------------------------------------------------
M1_FINGERS       = 18
M2N_FINGERS      = 26
M2NC_FINGERS     = 26
M2P_FINGERS      = 104
M2PC_FINGERS     = 104
M2P_ROWS         = 2
FINGER_WIDTH     = 5.0
M1_LENGTH        = 0.18
M2N_LENGTH       = 0.18
M2NC_LENGTH      = 0.15
M2P_LENGTH       = 0.15
M2PC_LENGTH      = 0.15

R1_UNITS         = 4
R2_UNITS         = 13
RES_ROWS         = 2
RES_WIDTH        = 2.85
RES_LENGTH       = 8.39
PAD_CAP_SIDE     = 2.5

DAC_BITS         = 5
DAC_ROWS         = 4
DAC_WIDTH        = 8.0
DAC_LENGTH       = 1.2
SWITCH_WIDTHS    = [2.0, 2.0, 2.0, 4.0, 8.0]
SWITCH_LENGTH    = 0.15
INVERTER_PWIDTH  = 1.0
INVERTER_NWIDTH  = 0.65
INVERTER_LENGTH  = 0.15

# ----------------------------------------------------------------------------
# Drawing rules of the core (um)
# ----------------------------------------------------------------------------
RES_CLEAR        = 1.00
RES_SPACE        = 0.60
RES_ROW_SPACE    = 1.50
BLOCK_SPACE      = 1.50
SLICE_PITCH      = 3.20
SLICE_SWITCH     = 1.60
SLICE_JOG        = 1.20
STRAP_PITCH      = 1.00

# ----------------------------------------------------------------------------
# Placement of the DAC
# ----------------------------------------------------------------------------
def dac_slots(rows, columns):
    """Bit of each slot, None for the dummy. Bit 0 and the dummy take the centre pair. Each further bit but the
    last takes point-symmetric pairs, each as far as it can lie from the bit's own units; the last fills the rest."""
    pairs = symmetric_pairs(rows, columns, 1, 1)
    slots = {pairs[0][0]: 0, pairs[0][1]: None}
    free = pairs[1:]
    for bit in range(1, DAC_BITS - 1):
        own = []

        def distance(pair):
            return min(((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2 for a in pair for b in own), default=0)

        for _ in range(2 ** (bit - 1)):
            best = max(free, key=lambda pair: (distance(pair), -free.index(pair)))
            free.remove(best)
            own += best
            slots.update(dict.fromkeys(best, bit))
    for pair in free:
        slots.update(dict.fromkeys(pair, DAC_BITS - 1))
    return slots


# ----------------------------------------------------------------------------
# Transistor blocks
# ----------------------------------------------------------------------------
def nmos_block(canvas, x0, y0):
    assert M1_LENGTH == M2N_LENGTH, "M1 and M2N share one row"
    mixed = mirrored_row((M1_FINGERS, "RFIN", "G1", "A"), (M2N_FINGERS, "VSS", "G2N", "DN"))
    rows = [
        (mixed, M1_LENGTH, {"G1": "top", "G2N": "bottom"}, ["VSS", "DN", "RFIN", "A"], True),
        (plain_row(M2NC_FINGERS, "DN", "VC", "B"), M2NC_LENGTH, {"VC": "top"}, ["DN", "B"], True),
    ]
    block = transistor_block(canvas, x0, y0, rows, "p", FINGER_WIDTH)
    ring_tie(canvas, block, "VSS")
    return block


def pmos_block(canvas, x0, y0):
    cascode = (plain_row(M2PC_FINGERS // M2P_ROWS, "DP", "VCP", "B"), M2PC_LENGTH, {"VCP": "top"}, ["DP", "B"], False)
    device = (plain_row(M2P_FINGERS // M2P_ROWS, "VDDP", "G2P", "DP"), M2P_LENGTH, {"G2P": "top"}, ["VDDP", "DP"], False)
    block = transistor_block(canvas, x0, y0, [cascode] * M2P_ROWS + [device] * M2P_ROWS, "n",
                             FINGER_WIDTH)
    ring_tie(canvas, block, "VDDP")
    return block


# ----------------------------------------------------------------------------
# Load resistors
# ----------------------------------------------------------------------------
def resistor_block(canvas, x0, y0):
    """R1 and R2 units interleaved over rows, a dummy at each end of a row, in a p+ ring."""
    block, band = Block(), nm(RING_WIDTH)
    per_row = -(-(R1_UNITS + R2_UNITS) // RES_ROWS)
    pitch, span = nm(RES_WIDTH + RES_SPACE), nm(RES_LENGTH + 2 * RES_HEAD)
    slots = centroid_fill(RES_ROWS, per_row, pitch, span, ("R1", R1_UNITS), ("R2", R2_UNITS))
    ends = {"R1": ("A", "VDD"), "R2": ("M", "B")}
    left, bottom = x0 + band + nm(RES_CLEAR), y0 + band + nm(RES_CLEAR)
    right = left + (per_row + 2) * pitch - nm(RES_SPACE)
    inner = [x0 + band, y0 + band, right + nm(RES_CLEAR),
             bottom + RES_ROWS * span + (RES_ROWS - 1) * nm(RES_ROW_SPACE) + nm(RES_CLEAR)]
    exit_x = inner[2] + band + nm(RING_EXIT)
    for number in range(RES_ROWS):
        y = bottom + number * (span + nm(RES_ROW_SPACE))
        for layer, margin in (("npc", 95), ("psdm", 110), ("rpm", 200)):
            canvas.box(layer, left - margin, y - margin, right + margin, y + span + margin)

        # two buses over each row of heads
        levels = []
        for low, nets in ((y + nm(RES_HEAD - RES_CONTACT), ("A", "M")), (y + span - nm(RES_HEAD), ("VDD", "B"))):
            for net, (a, b) in zip(nets, ((100, 900), (1100, 1900))):
                levels.append((net, low + a, low + b))
                canvas.box("met2", left, low + a, exit_x, low + b)
                block.exits.append((net, "met2", exit_x - 100, low + a, low + b))

        pattern = ["end"] + [slots[(number, c)] for c in range(per_row)] + ["end"]
        for slot, unit in enumerate(pattern):
            x = left + slot * pitch
            heads = draw_resistor(canvas, x, y, RES_WIDTH, RES_LENGTH)
            if unit == "end":
                reach = inner[0] if slot == 0 else inner[2]
                for metal in heads:
                    canvas.box("met1", min(metal[0], reach), metal[1], max(metal[2], reach), metal[3])
            elif unit is None:
                # A spare slot holds a dummy with its ends shorted, which LVS drops. It is tied to VSS on met4,
                # because a floating node leaves ngspice no operating point.
                canvas.box("met1", heads[0][0], heads[0][1], heads[1][2], heads[1][3])
                middle_x, middle_y = x + nm(RES_WIDTH) // 2, y + span // 2
                canvas.stack("met1", "met4", middle_x, middle_y)
                block.exits.append(("VSS", "met4", middle_x, middle_y - 250, middle_y + 250))
            else:
                for net, metal in zip(ends[unit], heads):
                    low, high = next((low, high) for name, low, high in levels if name == net and metal[1] <= low < metal[3])
                    canvas.via("met1", "met2", metal[0], low, metal[2], high)
    block.box = draw_ring(canvas, *inner, "p")
    ring_tie(canvas, block, "VSS")
    return block


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------
def dac_block(canvas, x0, y0):
    """Current units, switches and the pin inverters' PMOS in an n-well ring on VDD, the inverters' NMOS in a p+
    ring below, and met3 straps on the right that gather each bit."""
    block, band = Block(), nm(RING_WIDTH)
    columns = 2 ** DAC_BITS // DAC_ROWS
    left = x0 + band + nm(RING_CLEAR)
    slice_x = [left + bit * nm(SLICE_PITCH) for bit in range(DAC_BITS)]

    # inverter NMOS
    nmos_top = y0 + band + nm(RING_CLEAR) + nm(INVERTER_NWIDTH)
    nmos = [draw_row(canvas, x, nmos_top - nm(INVERTER_NWIDTH), [["VSS", f"TRIM{bit}", f"TRIMB{bit}"]],
                     INVERTER_NWIDTH, INVERTER_LENGTH, "n", {f"TRIM{bit}": "top"}, reach={"VSS": y0})
            for bit, x in enumerate(slice_x)]
    nmos_ring = [x0 + band, y0 + band, slice_x[-1] + nm(SLICE_JOG) + nm(0.9),
                 nmos_top + nm(BAR_GAP + BAR_HEIGHT) + 200 + nm(RING_CLEAR)]
    draw_ring(canvas, *nmos_ring, "p")

    # channel levels under the control row
    well_y0 = nmos_ring[3] + band + nm(2.0)
    levels = ["TRIMB", "D2"] + [f"S{bit}" for bit in range(DAC_BITS)]
    level_height, level_gap = 400, 300
    channel = well_y0 + band + nm(RING_CLEAR)
    level_y = {name: channel + (len(levels) - 1 - n) * (level_height + level_gap) for n, name in enumerate(levels)}

    # control row: inverter PMOS and switch of each bit, tops lined up
    control_top = channel + len(levels) * (level_height + level_gap) + nm(0.5) + nm(max(SWITCH_WIDTHS))
    pmos, switches = [], []
    for bit, x in enumerate(slice_x):
        pmos.append(draw_row(canvas, x, control_top - nm(INVERTER_PWIDTH), [["VDD", f"TRIM{bit}", f"TRIMB{bit}"]],
                             INVERTER_PWIDTH, INVERTER_LENGTH, "p", {f"TRIM{bit}": "top"},
                             reach={"VDD": well_y0, f"TRIMB{bit}": level_y["TRIMB"]}))
        width = SWITCH_WIDTHS[bit]
        switches.append(draw_row(canvas, x + nm(SLICE_SWITCH), control_top - nm(width), [[f"S{bit}", f"TRIMB{bit}", "D2"]],
                                 width, SWITCH_LENGTH, "p", {f"TRIMB{bit}": "top"},
                                 reach={f"S{bit}": level_y[f"S{bit}"], "D2": level_y["D2"]}))

    # current units, two to an island about a shared source
    slots = dac_slots(DAC_ROWS, columns)
    array_bottom = control_top + nm(BAR_GAP + BAR_HEIGHT) + 250 + nm(ROW_SPACE) + nm(TIE_REACH)
    units = []
    for r in range(DAC_ROWS):
        islands, nets = [], {"VDD"}
        for c in range(0, columns, 2):
            drains = ["VDD" if slots[(r, c + n)] is None else f"S{slots[(r, c + n)]}" for n in range(2)]
            gates = [Tie("VDD") if slots[(r, c + n)] is None else "PB" for n in range(2)]
            islands.append([drains[0], gates[0], "VDD", gates[1], drains[1]])
            nets.update(drains)
        names = [f"S{bit}" for bit in range(DAC_BITS) if f"S{bit}" in nets] + ["VDD"]
        units.append(draw_row(canvas, left, array_bottom + r * (nm(DAC_WIDTH) + ROW_PITCH), islands, DAC_WIDTH,
                              DAC_LENGTH, "p", {"PB": "top"}, bus_levels(names, DAC_WIDTH, gap=0.3, margin=0.08)))

    right = max(max(row.box[2] for row in units), switches[-1].box[2] + nm(1.0)) + nm(RING_EXIT)
    well = draw_ring(canvas, x0 + band, well_y0 + band, right,
                     units[-1].box[3] + nm(BAR_GAP + BAR_HEIGHT) + nm(RING_CLEAR), "n")

    # straps beside the well
    straps = {}
    for n, net in enumerate([f"S{bit}" for bit in range(DAC_BITS)] + ["PB", "VDD"]):
        x = well[2] + nm(1.0) + n * nm(STRAP_PITCH)
        straps[net] = [x, None, x + 500, None]
    ends = {net: [] for net in straps}
    for row in units:
        low, high = gate_exit(canvas, row, "PB", right - 400)
        canvas.box("met2", right - 800, low, straps["PB"][2], high)
        ends["PB"].append((low, high))
        for net, bus in row.buses.items():
            canvas.box("met2", bus[2] - 100, bus[1], straps[net][2], bus[3])
            ends[net].append((bus[1], bus[3]))
    for bit, switch in enumerate(switches):
        net, low = f"S{bit}", level_y[f"S{bit}"]
        source = next(stripe for name, stripe in switch.stripes if name == net)
        canvas.box("met2", source[0] - 100, low, straps[net][2], low + level_height)
        canvas.stripe_via(source, low, low + level_height)
        ends[net].append((low, low + level_height))
        drain = next(stripe for name, stripe in switch.stripes if name == "D2")
        canvas.stripe_via(drain, level_y["D2"], level_y["D2"] + level_height)
    canvas.box("met2", well[2] - 800, well[3] - band, straps["VDD"][2], well[3])
    canvas.via("met1", "met2", well[2] - 800, well[3] - band, well[2], well[3])
    ends["VDD"].append((well[3] - band, well[3]))
    for net, strap in straps.items():
        strap[1] = min(low for low, _ in ends[net]) - 100
        strap[3] = max(high for _, high in ends[net]) + 100
        canvas.box("met3", *strap)
        for low, high in ends[net]:
            canvas.via("met2", "met3", strap[0], low, strap[2], high)
    canvas.label("met3", "PB", (straps["PB"][0] + straps["PB"][2]) // 2, (straps["PB"][1] + straps["PB"][3]) // 2)

    # D2 level
    canvas.box("met2", switches[0].box[2] - 300, level_y["D2"], switches[-1].box[2] + 300, level_y["D2"] + level_height)
    canvas.label("met2", "D2", switches[0].box[2], level_y["D2"] + level_height // 2)

    # inverter outputs to the switch gates
    for bit, x in enumerate(slice_x):
        low, jog = level_y["TRIMB"], x + nm(SLICE_JOG)
        drain = next(stripe for name, stripe in pmos[bit].stripes if name == f"TRIMB{bit}")
        gate = switches[bit].strips[f"TRIMB{bit}"]
        gate_x, gate_y = (gate[0] + gate[2]) // 2, (gate[1] + gate[3]) // 2
        canvas.box("met2", drain[0] - 100, low, gate_x + 250, low + level_height)
        canvas.stripe_via(drain, low, low + level_height)
        canvas.stack("met1", "met3", gate_x, gate_y)
        canvas.box("met3", gate_x - 200, low, gate_x + 200, gate_y)
        canvas.via("met2", "met3", gate_x - 200, low, gate_x + 200, low + level_height)

        ndrain = next(stripe for name, stripe in nmos[bit].stripes if name == f"TRIMB{bit}")
        middle = (ndrain[1] + ndrain[3]) // 2
        canvas.box("met2", ndrain[0], middle - 200, jog + 250, middle + 200)
        canvas.box("via1", ndrain[0] + 55, middle - 75, ndrain[0] + 205, middle + 75)
        canvas.box("met3", jog - 200, middle - 200, jog + 200, low + level_height)
        canvas.via("met2", "met3", jog - 200, middle - 200, jog + 200, middle + 200)
        canvas.via("met2", "met3", jog - 200, low, jog + 200, low + level_height)

        # pin on one met3 line over both inverter gates
        upper, lower = pmos[bit].strips[f"TRIM{bit}"], nmos[bit].strips[f"TRIM{bit}"]
        pin_x = (upper[0] + upper[2]) // 2
        upper_y, lower_y = (upper[1] + upper[3]) // 2, (lower[1] + lower[3]) // 2
        canvas.stack("met1", "met3", pin_x, upper_y)
        canvas.stack("met1", "met3", pin_x, lower_y)
        canvas.box("met3", pin_x - 200, lower_y, pin_x + 200, upper_y)
        canvas.label("met3", f"TRIM{bit}", pin_x, (nmos_ring[3] + well[1]) // 2)

    # supplies on met4, toward the trunks
    vdd = straps["VDD"]
    canvas.box("met4", x0, vdd[3] - 900, vdd[2], vdd[3])
    canvas.via("met3", "met4", vdd[0], vdd[3] - 900, vdd[2], vdd[3])
    block.exits.append(("VDD", "met4", x0 + 100, vdd[3] - 900, vdd[3]))
    tie_y = y0 + band // 2
    canvas.stack("met1", "met4", x0 + band // 2 + 300, tie_y)
    canvas.box("met4", x0, tie_y - 250, x0 + band // 2 + 550, tie_y + 250)
    block.exits.append(("VSS", "met4", x0 + 100, tie_y - 250, tie_y + 250))
    block.box = [x0, y0, max(vdd[2], nmos_ring[2] + band), well[3]]
    return block


# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
TRUNKS = [("DN", 1.5), ("DP", 1.5), ("G1", 0.8), ("G2N", 0.8), ("VC", 0.8), ("G2P", 0.8), ("VCP", 0.8),
          ("RFIN", 1.5), ("M", 1.5), ("B", 1.5), ("A", 1.5), ("VDDP", 2.0), ("VDD", 2.0), ("VSS", 2.0)]


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def draw_core(layout):
    cell = layout.create_cell("misbal_core")
    canvas = Canvas(layout, cell)
    space = nm(BLOCK_SPACE)

    # gain devices and loads in one column, trunks to their right
    nmos = nmos_block(canvas, 0, 0)
    resistors = resistor_block(canvas, 0, nmos.box[3] + space)
    pmos = pmos_block(canvas, 0, resistors.box[3] + space)
    exits = nmos.exits + resistors.exits + pmos.exits
    spine = max(block.box[2] for block in (nmos, resistors, pmos)) + nm(RING_EXIT)

    # DAC right of the trunks, its top lined up with the PMOS block's
    dac_x = spine + trunk_span(TRUNKS) + nm(2.0)
    scratch = db.Layout()
    height = dac_block(Canvas(scratch, scratch.create_cell("scratch")), 0, 0).box[3]
    dac = dac_block(canvas, dac_x, pmos.box[3] - height)
    exits += dac.exits

    # padding capacitor under the DAC
    top, tab = draw_mim(canvas, dac_x + nm(1.0), dac.box[1] - nm(PAD_CAP_SIDE) - nm(4.0), PAD_CAP_SIDE)
    plate = (top[1] + top[3]) // 2
    exits.append(("A", "met4", top[0], plate - 500, plate + 500))
    canvas.via("met2", "met3", tab[0], tab[1], tab[2], tab[1] + 900)
    exits.append(("VSS", "met2", tab[2], tab[1], tab[1] + 900))

    draw_trunks(canvas, spine, exits, TRUNKS)
    return cell




if __name__ == "__main__":
    sys.exit(write(draw_core))
