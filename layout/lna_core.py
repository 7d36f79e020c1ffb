"""LNA core layout"""

import argparse
import math
import os

import gdstk

from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2,
                 VIA1, VIA2, VMIM, Drawing, boxes, check_resistor, kit_cell, kit_library, label, net_name,
                 place)

# device sizes, as in the schematic
LENGTH = 0.13
INPUT_WIDTH, INPUT_FINGERS = 320, 80        # XM1A, XM1B
CASCODE_WIDTH, CASCODE_FINGERS = 78, 30     # XM2A, XM2B
SWITCH_WIDTH, SWITCH_FINGERS = 13, 5        # XM of each unit
BANK_CAP = 9.65                             # XCa, XCb side
GATE_RESISTOR = (0.5, 11)                   # XRgate width, length, in the units and the trap
NODE_RESISTOR = (0.5, 12.2)                 # XRa, XRb width, length
UNITS = 8
TRAP_SWITCH_WIDTH, TRAP_SWITCH_FINGERS = 110, 20   # XM of the trap
TRAP_CAP = 18.3                             # XCa, XCb side of the trap
TRAP_NODE_RESISTOR = (0.5, 6.1)             # XRa, XRb of the trap
FIXED_CAP = 10.4                            # XCfixed_p, XCfixed_n side; XRfixed_p, XRfixed_n as XRgate

# floor plan, in um; the p half lies at x < 0 and the n half mirrors it
ROW_PITCH = 20.0          # one switch unit a row, with a dummy row at each end
ROW_BAND = (0.2, 1.2)     # vss Metal1 band with its tap, at each row's foot
SWITCH_Y = 2.0            # foot of the switch Activ in its row
CAP_X, CAP_Y = 4.0, 1.8   # inner edge and foot of the bank MIM
NODE_RESISTOR_X, NODE_RESISTOR_Y = 3.3, 6.0   # under the cap, near end beside the switch
GATE_RESISTOR_Y = 6.56    # lower end of the Rgate body
SW_BIAS_X = (22.0, 22.8)  # sw_bias Metal3 column, clear of the cap plates and the riser
VSS_X = (46.5, 48.0)      # vss Metal2 column
OUT_WIDTH = 2.5           # out_p TopMetal2 column down the middle of the cap plates
OUT_X = (CAP_X + (BANK_CAP - OUT_WIDTH) / 2, CAP_X + (BANK_CAP + OUT_WIDTH) / 2)
RISER_X = (18.25, 20.75)  # TopMetal1 from the cascode drains to the bank
DROP_X = (28.5, 31.0)     # stack from the dummy top plates to vss
CASCODE_X, CASCODE_Y = 12.7, -14.6   # inner edge and foot of the cascode Activ
INPUT_X = 2.5                        # inner edge of the input pair Activ
FIXED_X = 25.0                       # inner edge of the fixed cap, beside the first unit
FIXED_BAR_Y = 15.6                   # fixed_node Metal4 bar over the first unit's row, and Rfixed
FIXED_RESISTOR_X = 35.0              # near end of Rfixed, beyond the fixed cap
TRAP_PITCH = 28.0                    # trap row, above the upper dummy
TRAP_GATE_RESISTOR_Y = 13.5          # lower end of the trap's Rgate body, over its switch
TRAP_BIAS_X = (25.0, 25.8)           # trap_bias Metal3 column, beyond the trap cap plates

# the two kinds of bank row
# The trap row is drawn as a unit with its own devices. Its switch fingers are twice as long,
# so its caps and node resistors move out by the difference.
UNIT_ROW = {"switch": "switch", "cap": "bank_cap", "side": BANK_CAP, "resistor": "node_resistor",
            "resistor_length": NODE_RESISTOR[1], "shift": 0.0, "gate_y": GATE_RESISTOR_Y}
TRAP_ROW = {"switch": "trap_switch", "cap": "trap_cap", "side": TRAP_CAP, "resistor": "trap_node_resistor",
            "resistor_length": TRAP_NODE_RESISTOR[1], "shift": 1.45, "gate_y": TRAP_GATE_RESISTOR_Y}


def transistor_strips(cell):
    """Source and drain Metal1 strips of a multi-finger nmos, left to right."""
    return boxes(cell, METAL1)


def draw_gm_half(top, d, cells, side):
    """Input device and cascode of one side, drawn at x < 0 and mirrored."""
    names = "pn"[side > 0]

    # input device: gate and source below, drain straight up in Metal1
    # The source crosses the gate bar rather than the drain, so the bar adds to Cgs and not to Cgd.
    device = cells["input"]
    strips = transistor_strips(device)
    width = strips[-1][1][0] + 0.07
    finger = strips[0][1][1]
    x_left = -(INPUT_X + width)
    y_foot = CASCODE_Y - 3.0 - finger
    place(top, device, (x_left, y_foot), side)
    _dummy_poly(d, x_left, width, y_foot, finger)
    _gate_bar(d, device, x_left, y_foot, 1.2, below=True)
    source_top = y_foot - 1.81
    source_bottom = source_top - 2.0
    _metal2_columns(d, strips[0::2], x_left, y_foot, y_foot + 1.0, source_bottom + 0.3)
    d.stack(METAL2, METAL3, x_left, source_bottom, -INPUT_X, source_top)
    drain_bottom = y_foot + finger + 0.6
    drain_top = CASCODE_Y - 0.6
    for (x0, _), (x1, _) in strips[1::2]:
        d.rect(METAL1, x_left + x0, y_foot + finger, x_left + x1, drain_bottom)
    d.stack(METAL1, METAL3, x_left, drain_bottom, -INPUT_X, drain_top)
    middle = -side * (x_left + width / 2)
    label(top, f"gate_{names}", METAL1, middle, y_foot - 0.91, 0.5)
    label(top, f"source_{names}", METAL3, middle, source_bottom + 1.0, 0.8)
    input_box = (x_left, source_bottom, -INPUT_X)

    # cascode: sources down onto drain_p, gate (vcas) on top, drain up in Metal2 over the gate bar
    device = cells["cascode"]
    strips = transistor_strips(device)
    width = strips[-1][1][0] + 0.07
    finger = strips[0][1][1]
    x_left = -(CASCODE_X + width)
    place(top, device, (x_left, CASCODE_Y), side)
    _dummy_poly(d, x_left, width, CASCODE_Y, finger)
    for (x0, _), (x1, _) in strips[0::2]:
        d.rect(METAL1, x_left + x0, drain_top - 0.1, x_left + x1, CASCODE_Y)
    top_edge = CASCODE_Y + finger
    _gate_bar(d, device, x_left, top_edge, 0.8)
    out_bottom = top_edge + 1.6
    out_top = top_edge + 4.0
    _metal2_columns(d, strips[1::2], x_left, top_edge - 1.0, top_edge, out_top - 0.3)
    # out bar in Metal2 and Metal3, stacked up to TopMetal1 under the riser only
    d.stack(METAL2, METAL3, x_left, out_bottom, x_left + width, out_top)
    d.vias(METAL3, -RISER_X[1], out_bottom, -RISER_X[0], out_top)
    d.stack(METAL4, TOPMETAL1, -RISER_X[1], out_bottom, -RISER_X[0], out_top)
    # vcas joins across the axis
    d.rect(METAL1, x_left + width - 0.5, top_edge + 0.31, 0, top_edge + 1.11)
    if side > 0:
        label(top, "vcas", METAL1, 0, top_edge + 0.71, 0.3)
    return input_box, (x_left, top_edge, out_bottom, out_top)


def _dummy_poly(d, x_left, width, y_foot, finger):
    """Give the end fingers a poly neighbour, as the inner ones have."""
    for x in (x_left - 0.25, x_left + width + 0.12):
        d.rect(GATPOLY, x, y_foot - 0.18, x + 0.13, y_foot + finger + 0.18)


def _gate_bar(d, device, x_left, edge, height, below=False):
    """Join the poly fingers beyond one Activ edge and contact them to a Metal1 bar."""
    fingers = boxes(device, GATPOLY)
    x0 = x_left + fingers[0][0][0]
    x1 = x_left + fingers[-1][1][0]
    sign = -1 if below else 1

    def span(near, far):
        return sorted((edge + sign * near, edge + sign * far))

    y0, y1 = span(0.12, 0.62)
    d.rect(GATPOLY, x0 - 0.1, y0, x1 + 0.1, y1)
    y0, y1 = span(0.36, 0.52)
    for (fx0, _), (fx1, _) in fingers:
        centre = x_left + (fx0 + fx1) / 2
        d.rect(CONT, centre - 0.08, y0, centre + 0.08, y1)
    y0, y1 = span(0.31, 0.31 + height)
    d.rect(METAL1, x0 - 0.05, y0, x1 + 0.05, y1)


def _metal2_columns(d, strips, x_left, cut_bottom, cut_top, end):
    """Widen strips over a short stretch, cut Via1 there, and run Metal2 from it to end."""
    for (x0, _), (x1, _) in strips:
        centre = x_left + (x0 + x1) / 2
        d.rect(METAL1, centre - 0.105, cut_bottom, centre + 0.105, cut_top)
        rows = int((cut_top - cut_bottom - 0.1 + 0.3) // 0.49)
        bottom = cut_bottom + (cut_top - cut_bottom - rows * 0.19 - (rows - 1) * 0.3) / 2
        for j in range(rows):
            y = bottom + j * 0.49
            d.rect(VIA1, centre - 0.095, y, centre + 0.095, y + 0.19)
        d.rect(METAL2, centre - 0.145, min(cut_bottom, end), centre + 0.145, max(cut_top, end))


def draw_switch(top, device, y_row, gate_y):
    """Switch transistor on the axis, fingers across, node_a strips left and node_b right."""
    # rotated a quarter turn, so the PCell's x becomes y
    strips = transistor_strips(device)
    finger = strips[0][1][1]
    top.add(gdstk.Reference(device, (finger / 2, y_row + SWITCH_Y), rotation=math.pi / 2))
    d = Drawing(top)
    y0 = y_row + SWITCH_Y
    # node_a takes the odd strips at their left ends, node_b the even ones at their right ends
    # One cut at the outer end of each strip keeps each node's Metal2 spine off most of the
    # other node's strips, which it would otherwise couple to.
    spans = {0: [], 1: []}
    for k, ((x0, _), (x1, _)) in enumerate(strips):
        centre = y0 + (x0 + x1) / 2
        x = -finger / 2 + 0.1 if k % 2 else finger / 2 - 0.29
        d.rect(METAL1, x - 0.06, centre - 0.105, x + 0.25, centre + 0.105)
        d.rect(VIA1, x, centre - 0.095, x + 0.19, centre + 0.095)
        spans[k % 2].append(centre)
    for odd, centres in spans.items():
        x = -finger / 2 + 0.1 if odd else finger / 2 - 0.29
        d.rect(METAL2, x - 0.06, min(centres) - 0.155, x + 0.25, max(centres) + 0.155)
    # contact the gates on the right
    fingers = boxes(device, GATPOLY)
    g0 = y0 + fingers[0][0][0] - 0.09
    g1 = y0 + fingers[-1][1][0] + 0.09
    d.rect(GATPOLY, finger / 2 + 0.12, g0, finger / 2 + 0.56, g1)
    for (fy0, _), (fy1, _) in fingers:
        centre = y0 + (fy0 + fy1) / 2
        d.rect(CONT, finger / 2 + 0.26, centre - 0.08, finger / 2 + 0.42, centre + 0.08)
    d.rect(METAL1, finger / 2 + 0.21, g0 + 0.025, finger / 2 + 0.47, g1 - 0.025)
    # run the gate to Rgate
    d.rect(METAL1, finger / 2 + 0.21, g1 - 0.1, finger / 2 + 0.47, y_row + gate_y - 0.15)
    d.rect(METAL1, -0.25, y_row + gate_y - 0.56, finger / 2 + 0.47, y_row + gate_y - 0.15)


def draw_bank_row(top, cells, y, kind, name, dummy=False):
    """One switch unit or the trap, or a dummy unit whose every port is vss."""
    trap = kind is TRAP_ROW
    finger = boxes(cells[kind["switch"]], METAL1)[0][1][1]
    cap_x = CAP_X + kind["shift"]
    resistor_x = NODE_RESISTOR_X + kind["shift"]
    gate_y = kind["gate_y"]
    side_length = kind["side"]
    centre = Drawing(top)

    # lay the vss band and tap
    # A tap in every row keeps each switch within 20 um of one (LU.b).
    centre.rect(METAL1, -VSS_X[1], y + ROW_BAND[0], VSS_X[1], y + ROW_BAND[1])
    top.add(gdstk.Reference(cells["tap"], (-0.5, y + ROW_BAND[0])))
    for side in (-1, 1):
        d = Drawing(top, side)
        d.vias(METAL1, -VSS_X[1], y + ROW_BAND[0], -VSS_X[0], y + ROW_BAND[1])

    # place Rgate on the axis
    top.add(gdstk.Reference(cells["gate_resistor"], (-0.25, y + gate_y)))
    pad = y + gate_y + GATE_RESISTOR[1] + 0.15
    if dummy:
        centre.rect(METAL1, -0.23, pad - 0.05, 0.23, y + ROW_PITCH + ROW_BAND[1])
    else:
        centre.rect(METAL1, -0.23, pad - 0.05, 0.23, pad + 0.36)
        centre.rect(VIA1, -0.095, pad + 0.04, 0.095, pad + 0.23)
        centre.rect(METAL2, -0.3, pad - 0.1, 0.3, pad + 0.41)
        if trap:
            label(top, "trap_gate", METAL2, 0, pad + 0.135, 0.09)
        else:
            centre.rect(VIA2, -0.095, pad + 0.04, 0.095, pad + 0.23)

    draw_switch(top, cells[kind["switch"]], y, gate_y)
    # the trap's plates carry trap_p and trap_n, the units' the out columns
    plate_x = (cap_x + (side_length - OUT_WIDTH) / 2, cap_x + (side_length + OUT_WIDTH) / 2)
    for side in (-1, 1):
        d = Drawing(top, side)
        # join the node spine to the bottom plate
        stack = (-(cap_x - 0.7), y + SWITCH_Y + 0.9, -(finger / 2 + 0.2), y + SWITCH_Y + 2.46)
        d.rect(METAL2, stack[0], stack[1], -(finger / 2 - 0.1), stack[3])
        d.stack(METAL2, METAL4, *stack)
        d.vias(METAL4, *stack)
        d.rect(METAL5, -(cap_x - 0.5), *stack[1:])

        # place the series capacitor
        cap_left = -(cap_x + side_length)
        place(top, cells[kind["cap"]], (cap_left, y + CAP_Y), side)
        plate = (cap_left + 0.335, y + CAP_Y + 0.335, -cap_x - 0.335, y + CAP_Y + side_length - 0.335)
        d.vias(TOPMETAL1, -plate_x[1], plate[1], -plate_x[0], plate[3])
        if trap:
            d.rect(TOPMETAL2, -plate_x[1], plate[1], -plate_x[0], plate[3])
            label(top, "trap_" + "pn"[side > 0], TOPMETAL2, side * sum(plate_x) / 2, y + CAP_Y + side_length / 2, 1.0)

        # place Ra or Rb under the capacitor
        ry = y + NODE_RESISTOR_Y
        place(top, cells[kind["resistor"]], (-resistor_x, ry), side, rotation=math.pi / 2)
        near = -resistor_x + 0.28
        d.rect(METAL1, near - 0.15, ry + 0.1, near + 0.15, ry + 0.4)
        d.rect(VIA1, near - 0.095, ry + 0.155, near + 0.095, ry + 0.345)
        d.rect(METAL2, near - 0.15, y + SWITCH_Y + 2.0, near + 0.15, ry + 0.4)
        far = -resistor_x - kind["resistor_length"] - 0.28
        if trap:
            # run trap_bias out under the plate to its own column
            column = -sum(TRAP_BIAS_X) / 2
            d.rect(METAL1, column - 0.15, ry + 0.1, far + 0.15, ry + 0.4)
            d.rect(VIA1, column - 0.095, ry + 0.155, column + 0.095, ry + 0.345)
            d.rect(METAL2, -TRAP_BIAS_X[1], ry - 0.07, -TRAP_BIAS_X[0], ry + 0.57)
            d.rect(VIA2, column - 0.095, ry + 0.155, column + 0.095, ry + 0.345)
        elif dummy:
            d.rect(METAL1, -VSS_X[1], ry + 0.1, far + 0.15, ry + 0.4)
            d.vias(METAL1, -VSS_X[1], ry + 0.0, -VSS_X[0], ry + 0.5)
            d.rect(METAL2, -VSS_X[1], ry + 0.0, -VSS_X[0], ry + 0.5)
        else:
            column = -sum(SW_BIAS_X) / 2
            d.rect(METAL1, column - 0.15, ry + 0.1, far + 0.15, ry + 0.4)
            d.rect(VIA1, column - 0.095, ry + 0.155, column + 0.095, ry + 0.345)
            d.rect(METAL2, -SW_BIAS_X[1], ry - 0.07, -SW_BIAS_X[0], ry + 0.57)
            d.rect(VIA2, column - 0.095, ry + 0.155, column + 0.095, ry + 0.345)

        if dummy:
            # tie the dummy top plates to vss
            d.rect(TOPMETAL2, -DROP_X[1], y + ROW_BAND[1], -OUT_X[0], y + CAP_Y + BANK_CAP + 0.2)
            d.vias(TOPMETAL1, -DROP_X[1], y + ROW_BAND[1], -DROP_X[0], y + ROW_BAND[1] + 2.5)
            d.stack(METAL1, TOPMETAL1, -DROP_X[1], y + ROW_BAND[1] - 0.2, -DROP_X[0], y + ROW_BAND[1] + 2.5)
            d.rect(METAL1, -DROP_X[1], y + ROW_BAND[0], -DROP_X[0], y + ROW_BAND[1] + 2.5)

    # name the unit's nodes and gate as the schematic does
    # Benches probe these nets, and the extracted netlist keeps a named net's name.
    if not dummy:
        left, right = -(cap_x - 0.7), -(finger / 2 - 0.1)
        net_name(top, f"{name}_node_a", METAL2, (left + right) / 2, y + SWITCH_Y + 1.68)
        net_name(top, f"{name}_node_b", METAL2, -(left + right) / 2, y + SWITCH_Y + 1.68)
        gate = "trap_switch_gate" if trap else f"{name}_gate"
        net_name(top, gate, METAL1, finger / 2 - 0.8, y + gate_y - 0.35)


def draw_fixed_caps(top, cells, y):
    """The fixed cmims beside the first unit, top plates on out, bottom plates joined across."""
    bar = (y + FIXED_BAR_Y - 0.3, y + FIXED_BAR_Y + 0.9)
    for side in (-1, 1):
        d = Drawing(top, side)
        cap_left = -(FIXED_X + FIXED_CAP)
        place(top, cells["fixed_cap"], (cap_left, y + CAP_Y), side)
        plate = (cap_left + 0.335, y + CAP_Y + 0.335, -FIXED_X - 0.335, y + CAP_Y + FIXED_CAP - 0.335)
        # join the top plate to the riser's tab in TopMetal2
        d.rect(TOPMETAL2, plate[0], y + CAP_Y, -RISER_X[0], plate[3])
        d.vias(TOPMETAL1, *plate)
        # bring the bottom plate up to the Metal4 bar across the axis
        d.rect(METAL5, cap_left + 1.0, y + CAP_Y + FIXED_CAP - 1.0, -FIXED_X - 1.0, bar[1])
        d.vias(METAL4, cap_left + 1.0, bar[0], -FIXED_X - 1.0, bar[1])
        d.rect(METAL4, -FIXED_RESISTOR_X - 0.3, bar[0], 0, bar[1])
        # hold the bar at vss through Rfixed, out to the vss column
        ry = y + FIXED_BAR_Y
        place(top, cells["gate_resistor"], (-FIXED_RESISTOR_X, ry), side, rotation=math.pi / 2)
        near = -FIXED_RESISTOR_X + 0.28
        d.stack(METAL1, METAL4, near - 0.3, bar[0], near + 0.3, bar[1])
        far = -FIXED_RESISTOR_X - GATE_RESISTOR[1] - 0.28
        d.rect(METAL1, -VSS_X[1], ry + 0.1, far + 0.15, ry + 0.4)
        d.vias(METAL1, -VSS_X[1], ry + 0.0, -VSS_X[0], ry + 0.5)
    net_name(top, "fixed_node", METAL4, 0, sum(bar) / 2)


def narrow_top_plate(cell, side):
    """Keep the cap's TopMetal1 and Vmim cuts only in a strip under the out column."""
    # The kit draws TopMetal1 over the whole plate, and its edges near the edge of the Metal5
    # bottom plate fringe to the substrate. A strip in the middle fringes to the bottom plate,
    # which only adds to the cap. Fewer Vmim cuts leave some spreading resistance in the top plate.
    # keep the columns of cuts within 1.3 um of the middle, two or three of them
    cuts = boxes(cell, VMIM)
    columns = [x for x in {round(box[0][0], 3) for box in cuts} if abs(x + 0.21 - side / 2) < 1.3]
    x0, x1 = min(columns) - 0.42, max(columns) + 0.42 + 0.42
    drop = [p for p in cell.polygons if (p.layer, p.datatype) == TOPMETAL1]
    for p in cell.polygons:
        if (p.layer, p.datatype) == VMIM:
            (left, _), (right, _) = p.bounding_box()
            if left < x0 + 0.42 - 1e-6 or right > x1 - 0.42 + 1e-6:
                drop.append(p)
    (_, bottom), (_, top) = drop[0].bounding_box()
    cell.remove(*drop)
    cell.add(gdstk.rectangle((x0, bottom), (x1, top), layer=TOPMETAL1[0], datatype=TOPMETAL1[1]))


def build(path):
    """Draw lna_core and write it as GDS."""
    library = gdstk.Library("lna_core")
    top = library.new_cell("lna_core")
    db = kit_library()

    # make the devices
    def um(value):
        return f"{value:g}u"

    def kit(name, params, cell_name):
        return kit_cell(db, library, name, params, cell_name)

    cells = {
        "input": kit("nmos", {"w": um(INPUT_WIDTH), "l": um(LENGTH), "ng": str(INPUT_FINGERS)}, "input_device"),
        "cascode": kit("nmos", {"w": um(CASCODE_WIDTH), "l": um(LENGTH), "ng": str(CASCODE_FINGERS)}, "cascode_device"),
        "switch": kit("nmos", {"w": um(SWITCH_WIDTH), "l": um(LENGTH), "ng": str(SWITCH_FINGERS)}, "switch_device"),
        "bank_cap": kit("cmim", {"w": um(BANK_CAP), "l": um(BANK_CAP)}, "bank_cap"),
        "trap_switch": kit("nmos", {"w": um(TRAP_SWITCH_WIDTH), "l": um(LENGTH), "ng": str(TRAP_SWITCH_FINGERS)},
                           "trap_switch_device"),
        "trap_cap": kit("cmim", {"w": um(TRAP_CAP), "l": um(TRAP_CAP)}, "trap_cap"),
        "trap_node_resistor": kit("rhigh", {"w": um(TRAP_NODE_RESISTOR[0]), "l": um(TRAP_NODE_RESISTOR[1]), "b": "0"},
                                  "trap_node_resistor"),
        "fixed_cap": kit("cmim", {"w": um(FIXED_CAP), "l": um(FIXED_CAP)}, "fixed_cap"),
        "gate_resistor": kit("rhigh", {"w": um(GATE_RESISTOR[0]), "l": um(GATE_RESISTOR[1]), "b": "0"}, "gate_resistor"),
        "node_resistor": kit("rhigh", {"w": um(NODE_RESISTOR[0]), "l": um(NODE_RESISTOR[1]), "b": "0"}, "node_resistor"),
        "tap": kit("ptap1", {"w": "1u", "l": "1u"}, "tap"),
        "long_tap": kit("ptap1", {"w": "40u", "l": "1u"}, "long_tap"),
    }
    narrow_top_plate(cells["bank_cap"], BANK_CAP)
    narrow_top_plate(cells["trap_cap"], TRAP_CAP)
    for name in ("gate_resistor", "node_resistor", "trap_node_resistor"):
        check_resistor(cells[name])
    # draw the bank, a dummy row at each end
    rows = UNITS + 2
    for row in range(rows):
        draw_bank_row(top, cells, row * ROW_PITCH, UNIT_ROW, f"unit{row}", dummy=row in (0, rows - 1))
    # draw the trap above the upper dummy, and close the column with a last band
    trap_y = rows * ROW_PITCH
    draw_bank_row(top, cells, trap_y, TRAP_ROW, "trap")
    y = trap_y + TRAP_PITCH
    centre = Drawing(top)
    centre.rect(METAL1, -VSS_X[1], y + ROW_BAND[0], VSS_X[1], y + ROW_BAND[1])
    top.add(gdstk.Reference(cells["tap"], (-0.5, y + ROW_BAND[0])))

    # run sw_gate up the axis and join the sw_bias columns
    first, last = ROW_PITCH, UNITS * ROW_PITCH
    pad = GATE_RESISTOR_Y + GATE_RESISTOR[1] + 0.15
    centre.rect(METAL3, -0.2, first + pad - 0.1, 0.2, last + pad + 0.41)
    join = last + CAP_Y + BANK_CAP + 3.0
    for side in (-1, 1):
        d = Drawing(top, side)
        d.rect(METAL3, -SW_BIAS_X[1], first + NODE_RESISTOR_Y - 0.07, -SW_BIAS_X[0], join + 0.8)
        d.vias(METAL3, -SW_BIAS_X[1], join, -SW_BIAS_X[0], join + 0.8)
        d.rect(METAL2, -VSS_X[1], -30.0, -VSS_X[0], y + ROW_BAND[1])
        d.vias(METAL1, -VSS_X[1], trap_y + ROW_BAND[0], -VSS_X[0], trap_y + ROW_BAND[1])
        d.vias(METAL1, -VSS_X[1], y + ROW_BAND[0], -VSS_X[0], y + ROW_BAND[1])
        # join the trap_bias columns over the trap caps
        trap_join = trap_y + CAP_Y + TRAP_CAP + 1.5
        d.rect(METAL3, -TRAP_BIAS_X[1], trap_y + NODE_RESISTOR_Y - 0.07, -TRAP_BIAS_X[0], trap_join + 0.8)
        d.vias(METAL3, -TRAP_BIAS_X[1], trap_join, -TRAP_BIAS_X[0], trap_join + 0.8)
    centre.rect(METAL4, -SW_BIAS_X[1], join, SW_BIAS_X[1], join + 0.8)
    centre.rect(METAL4, -TRAP_BIAS_X[1], trap_join, TRAP_BIAS_X[1], trap_join + 0.8)
    label(top, "trap_bias", METAL4, 0, trap_join + 0.4, 0.3)
    label(top, "sw_gate", METAL3, 0, (first + last) / 2 + pad, 0.15)
    label(top, "sw_bias", METAL4, 0, join + 0.4, 0.3)
    label(top, "vss", METAL2, -sum(VSS_X) / 2, ROW_BAND[0] - 2.0, 0.6)

    # draw the gm stage and feed the out columns from it
    gm = {}
    for side in (-1, 1):
        d = Drawing(top, side)
        gm[side] = draw_gm_half(top, d, cells, side)
        _, _, out_bottom, _ = gm[side][1]
        d.rect(TOPMETAL2, -OUT_X[1], first + CAP_Y, -OUT_X[0], last + CAP_Y + BANK_CAP)
        label(top, "out_" + "pn"[side > 0], TOPMETAL2, side * sum(OUT_X) / 2, (first + last) / 2, 1.0)
        d.rect(TOPMETAL1, -RISER_X[1], out_bottom, -RISER_X[0], first + CAP_Y + 2.5)
        tab = (-RISER_X[1], first + CAP_Y, -OUT_X[1], first + CAP_Y + 2.5)
        d.rect(TOPMETAL2, *tab)
        d.vias(TOPMETAL1, -RISER_X[1], tab[1], -RISER_X[0], tab[3])

        # tie a tap under the input device to vss
        x_left, source_bottom, _ = gm[side][0]
        tap_y = source_bottom - 1.4
        place(top, cells["long_tap"], (x_left + 0.5, tap_y), side)
        d.rect(METAL1, -VSS_X[1], tap_y, x_left + 0.5, tap_y + 1.0)
        d.vias(METAL1, -VSS_X[1], tap_y, -VSS_X[0], tap_y + 1.0)

    # hang the fixed caps on the first unit's row, off the riser's tabs
    draw_fixed_caps(top, cells, first)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/lna_core.gds")
    args = parser.parse_args()
    print(f"layout: drawing lna_core into {args.out}")
    build(args.out)
    print("layout: done")


if __name__ == "__main__":
    main()
