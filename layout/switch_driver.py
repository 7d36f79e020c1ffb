"""Switch driver layout"""

import argparse
import os

import gdstk

from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, VIA1, Drawing, boxes,
                 check_resistor, kit_cell, kit_library, label)

# device sizes, as in the schematic
# Each row lists a device's width, fingers, the net of each source or drain strip from left to
# right, and its gate, in the schematic's order.
LENGTH = 0.13
NMOS_ROW = [
    ("XMN0", 4, 1, ["band_bar", "stack"], "band_sel"),
    ("XMN0_enable", 4, 1, ["stack", "vss"], "enable"),
    ("XMN7", 2, 1, ["vss", "band_on"], "band_bar"),
    ("XMN3", 1, 1, ["vss", "band_late"], "slow"),
    ("XMN1", 8, 2, ["series", "sw_gate", "series"], "band_on"),
    ("XMN4", 8, 2, ["vss", "series", "vss"], "band_late"),
    ("XMN2", 4, 2, ["vss", "sw_bias", "vss"], "band_bar"),
    ("XMN8", 1, 1, ["vss", "select_bar"], "band_sel"),
    ("XMN9", 2, 1, ["request_bar", "trap_stack"], "select_bar"),
    ("XMN9_enable", 2, 1, ["trap_stack", "vss"], "enable"),
    ("XMN10", 1, 1, ["vss", "request"], "request_bar"),
    ("XMN12", 1, 1, ["vss", "trap_late"], "trap_slow"),
    ("XMN13", 2, 1, ["trap_gate", "trap_series"], "request"),
    ("XMN14", 2, 1, ["trap_series", "vss"], "trap_late"),
    ("XMN15", 4, 2, ["vss", "trap_bias", "vss"], "request_bar"),
]
PMOS_ROW = [
    ("XMP0", 4, 1, ["vdd", "band_bar"], "band_sel"),
    ("XMP0_enable", 4, 1, ["band_bar", "vdd"], "enable"),
    ("XMP7", 4, 1, ["vdd", "band_on"], "band_bar"),
    ("XMP5", 1, 1, ["vdd", "slow"], "band_on"),
    ("XMP3", 2, 1, ["vdd", "band_late"], "slow"),
    ("XMP1", 16, 4, ["vdd", "sw_gate", "vdd", "sw_gate", "vdd"], "band_on"),
    ("XMP4", 4, 1, ["sw_gate", "vdd"], "band_late"),
    ("XMP6", 8, 2, ["vdd", "top", "vdd"], "band_bar"),
    ("XMP8", 2, 1, ["vdd", "select_bar"], "band_sel"),
    ("XMP9", 2, 1, ["vdd", "request_bar"], "select_bar"),
    ("XMP9_enable", 2, 1, ["request_bar", "vdd"], "enable"),
    ("XMP10", 2, 1, ["vdd", "request"], "request_bar"),
    ("XMP11", 1, 1, ["vdd", "trap_slow"], "request"),
    ("XMP12", 2, 1, ["vdd", "trap_late"], "trap_slow"),
    ("XMP13", 2, 1, ["vdd", "trap_gate"], "request"),
    ("XMP14", 2, 1, ["trap_gate", "vdd"], "trap_late"),
    ("XMP15", 8, 2, ["vdd", "trap_top", "vdd"], "request_bar"),
]
# nets that join two neighbours of the nmos row in Metal1, as the series pull-downs need
BRIDGED = ("stack", "trap_stack", "trap_series")
DIVIDER_RESISTOR = (1.0, 3.4)   # XRT, XRL width, length
DELAY_RESISTOR = (0.5, 19.5)    # XRdelay and XRtrap_delay width, length
DELAY_CAP = 25.8                # XCdelay side
TRAP_DELAY_CAP = 29.0           # XCtrap_delay side

# floor plan, in um
GAP = 1.0                # Activ to Activ in a row, room for the next device's gate column
ROW_X = 1.0              # left edge of each row
RAIL = 1.0               # height of the vss and vdd Metal1 rails, vss at y = 0
N_TOP = 5.6              # top edge of every nmos Activ, the tallest 0.6 above the vss rail
# channel tracks in Metal3, bottom up, with their widths
# band_bar lies below slow and request_bar below trap_slow, so that each delay resistor's two
# Metal2 risers do not overlap. slow and trap_slow lie apart, because each reaches its cap
# through an island of metal 2.5 um high that the other passes. The outputs get 1 um of metal,
# since they drive the core's bank and trap.
TRACKS = [("band_sel", 0.39), ("enable", 0.39), ("series", 0.39), ("band_bar", 0.39), ("band_on", 0.39),
          ("slow", 0.39), ("band_late", 0.39), ("top", 0.39), ("select_bar", 0.39), ("request_bar", 0.39),
          ("request", 0.39), ("trap_late", 0.39), ("trap_slow", 0.39), ("trap_top", 0.39),
          ("sw_gate", 1.0), ("sw_bias", 1.0), ("trap_gate", 1.0), ("trap_bias", 1.0)]
TRACK_SPACE = 0.3
RESISTOR_Y = 2.0         # foot of every resistor body
RESISTOR_PITCH = 2.0     # between divider bodies, keeping their SalBlock 0.6 apart (Sal.b)
PORT_X = -0.5            # left end of the input tracks


def track_spans():
    """Bottom and top of each channel track."""
    spans, y = {}, N_TOP + 1.0
    for net, width in TRACKS:
        spans[net] = (y, y + width)
        y += width + TRACK_SPACE
    return spans


TRACK = track_spans()
P_BOTTOM = TRACK[TRACKS[-1][0]][1] + 1.3   # foot of every pmos Activ, clear of the tracks
VDD_Y = P_BOTTOM + 4.6                 # foot of the vdd rail


def unique(found):
    """Drop the repeated shapes that some PCells carry."""
    return sorted({tuple(round(v, 3) for v in (b[0][0], b[0][1], b[1][0], b[1][1])) for b in found})


def down_stub(d, x, y_from, net, reach):
    """Metal2 from an nmos terminal up to its track, with Via2 there."""
    y0, y1 = TRACK[net]
    reach.setdefault(net, []).append(x)
    d.rect(METAL2, x - 0.145, y_from, x + 0.145, y1)
    d.vias(METAL2, x - 0.145, y0, x + 0.145, y1)


def up_stub(d, x, y, net, reach):
    """Pads up to Metal3 over a Via1 at (x, y), and Metal4 down to its track, with Via3 there."""
    y0, y1 = TRACK[net]
    reach.setdefault(net, []).append(x)
    for lower, upper in ((METAL1, METAL2), (METAL2, METAL3), (METAL3, METAL4)):
        d.rect(upper, x - 0.145, y - 0.3, x + 0.145, y + 0.3)
        if lower != METAL1:
            d.vias(lower, x - 0.145, y - 0.3, x + 0.145, y + 0.3)
    d.rect(METAL4, x - 0.145, y0, x + 0.145, y + 0.3)
    d.vias(METAL3, x - 0.145, y0, x + 0.145, y1)


def strip_via(d, x, y):
    """Widen a Metal1 strip over a short stretch and cut one Via1 there."""
    d.rect(METAL1, x - 0.105, y - 0.3, x + 0.105, y + 0.3)
    d.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_bar(d, fingers, x_left, edge, sign):
    """Join the poly fingers beyond one Activ edge, contact them, and return the gate's Via1."""
    # The gate column sits in the gap left of the device, clear of the strips' own columns.
    column = x_left - 0.45
    right = x_left + fingers[-1][2]

    def span(near, far):
        return sorted((edge + sign * near, edge + sign * far))

    y0, y1 = span(0.12, 0.62)
    d.rect(GATPOLY, column - 0.15, y0, right + 0.1, y1)
    y0, y1 = span(0.36, 0.52)
    for centre in [column] + [x_left + (f[0] + f[2]) / 2 for f in fingers]:
        d.rect(CONT, centre - 0.08, y0, centre + 0.08, y1)
    y0, y1 = span(0.31, 0.81)
    d.rect(METAL1, column - 0.145, y0, right + 0.085, y1)
    y = edge + sign * 0.56
    d.rect(VIA1, column - 0.095, y - 0.095, column + 0.095, y + 0.095)
    return column, y


def draw_row(top, d, cells, row, nmos, reach):
    """One row of devices, nmos hanging from N_TOP or pmos standing on P_BOTTOM; return its right edge."""
    x_left = ROW_X
    bridges = {}
    for name, _, _, nets, gate in row:
        cell = cells[name]
        strips = unique(boxes(cell, METAL1))
        fingers = unique(boxes(cell, GATPOLY))
        height = strips[0][3]
        width = strips[-1][2] + 0.07
        foot = N_TOP - height if nmos else P_BOTTOM
        top.add(gdstk.Reference(cell, (x_left, foot)))
        for (x0, _, x1, _), net in zip(strips, nets):
            x0, x1 = x_left + x0, x_left + x1
            centre = (x0 + x1) / 2
            if net == "vss":
                # run the source down to the vss rail
                d.rect(METAL1, x0, RAIL - 0.1, x1, foot)
            elif net == "vdd":
                # run the source up to the vdd rail
                d.rect(METAL1, x0, foot + height, x1, VDD_Y + 0.1)
            elif net in BRIDGED:
                bridges.setdefault(net, []).append((x0, x1, foot, foot + height))
            elif nmos:
                strip_via(d, centre, N_TOP - 0.4)
                down_stub(d, centre, N_TOP - 0.7, net, reach)
            else:
                strip_via(d, centre, P_BOTTOM + 0.4)
                up_stub(d, centre, P_BOTTOM + 0.4, net, reach)
        edge, sign = (N_TOP, 1) if nmos else (P_BOTTOM, -1)
        column, y = gate_bar(d, fingers, x_left, edge, sign)
        if nmos:
            down_stub(d, column, y - 0.3, gate, reach)
        else:
            up_stub(d, column, y, gate, reach)
        x_left += width + GAP

    # join each series pair in Metal1 across the gap between them
    for parts in bridges.values():
        d.rect(METAL1, min(p[0] for p in parts), max(p[2] for p in parts),
               max(p[1] for p in parts), min(p[3] for p in parts))
    return x_left - GAP


def resistor_pads(x, width, length):
    """Centres of the lower and upper Metal1 pads of a kit rhigh placed at (x, RESISTOR_Y)."""
    return x + width / 2, RESISTOR_Y - 0.28, RESISTOR_Y + length + 0.28


def pad_via(d, x, y):
    """One Via1 on a resistor pad, with Metal2 over it."""
    d.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    d.rect(METAL2, x - 0.145, y - 0.15, x + 0.145, y + 0.15)


def build(path):
    """Draw switch_driver and write it as GDS."""
    library = gdstk.Library("switch_driver")
    top = library.new_cell("switch_driver")
    db = kit_library()
    d = Drawing(top)

    # make the devices
    def um(value):
        return f"{value:g}u"

    def kit(name, params, cell_name):
        return kit_cell(db, library, name, params, cell_name)

    cells = {}
    for kind, row in (("nmos", NMOS_ROW), ("pmos", PMOS_ROW)):
        for name, width, fingers, _, _ in row:
            cells[name] = kit(kind, {"w": um(width), "l": um(LENGTH), "ng": str(fingers)}, name.lower())
    # The kit's resistors take bar 0 (CntB.h1), and Magic sees an rhigh only with EXTBlock and nSD.
    divider = kit("rhigh", {"w": um(DIVIDER_RESISTOR[0]), "l": um(DIVIDER_RESISTOR[1]), "b": "0"}, "divider_resistor")
    delay = kit("rhigh", {"w": um(DELAY_RESISTOR[0]), "l": um(DELAY_RESISTOR[1]), "b": "0"}, "delay_resistor")
    cap = kit("cmim", {"w": um(DELAY_CAP), "l": um(DELAY_CAP)}, "delay_cap")
    trap_cap = kit("cmim", {"w": um(TRAP_DELAY_CAP), "l": um(TRAP_DELAY_CAP)}, "trap_delay_cap")
    tap = kit("ptap1", {"w": "1u", "l": "1u"}, "tap")
    well_tap = kit("ntap1", {"w": "1u", "l": "1u"}, "well_tap")
    check_resistor(divider)
    check_resistor(delay)

    # draw the nmos and pmos rows
    reach = {}
    n_right = draw_row(top, d, cells, NMOS_ROW, True, reach)
    p_right = draw_row(top, d, cells, PMOS_ROW, False, reach)

    # lay the pmos row in one NWell with its vdd rail and taps
    # The ntap1 stays 1 um wide, as its nBuLay must be (NBL.a). A tap every 15 um keeps each
    # pmos within the 20 um of LU.a.
    d.rect(NWELL, ROW_X - 1.0, P_BOTTOM - 0.31, p_right + 0.6, VDD_Y + RAIL + 0.4)
    x = ROW_X + 3.0
    while x < p_right:
        top.add(gdstk.Reference(well_tap, (min(x, p_right - 3.0), VDD_Y)))
        x += 15.0

    # place the delay resistors, the request at each foot and the delayed node at each head
    delay_x = p_right + 2.0
    for k, (foot, head) in enumerate((("band_bar", "slow"), ("request_bar", "trap_slow"))):
        rx = delay_x + k * RESISTOR_PITCH
        top.add(gdstk.Reference(delay, (rx, RESISTOR_Y)))
        x, low, high = resistor_pads(rx, *DELAY_RESISTOR)
        pad_via(d, x, low)
        down_stub(d, x, low - 0.15, foot, reach)
        pad_via(d, x, high)
        d.rect(METAL2, x - 0.145, TRACK[head][0], x + 0.145, high + 0.15)
        d.vias(METAL2, x - 0.145, TRACK[head][0], x + 0.145, TRACK[head][1])
        reach[head].append(x)

    # place the two dividers side by side between two dummies
    # XRT, XRL, XRT_trap and XRL_trap lie side by side in one orientation, each with the current
    # flowing down, so that each pair's ratio, which sets its output at mid-supply, holds under
    # gradients. The dummies, both ends on vss, give each an equal neighbour.
    divider_x = delay_x + RESISTOR_PITCH + 2.5
    pairs = {1: ("top", "sw_bias"), 3: ("trap_top", "trap_bias")}
    for k in range(6):
        rx = divider_x + k * RESISTOR_PITCH
        top.add(gdstk.Reference(divider, (rx, RESISTOR_Y)))
        x, low, high = resistor_pads(rx, *DIVIDER_RESISTOR)
        if k in (0, 5):
            # tie the dummy's ends to vss
            bar = rx - 0.6 if k == 0 else rx + DIVIDER_RESISTOR[0] + 0.3
            d.rect(METAL1, bar, RAIL - 0.1, bar + 0.3, high + 0.13)
            d.rect(METAL1, min(bar, rx + 0.02), high - 0.13, max(bar + 0.3, rx + 0.98), high + 0.13)
            d.rect(METAL1, rx + 0.02, RAIL - 0.1, rx + 0.98, low + 0.13)
        elif k in pairs:
            # upper resistor: the divider's top at its head, its output at its foot, carried over to the lower one's column
            pad_via(d, x, high)
            down_stub(d, x, high - 0.15, pairs[k][0], reach)
            pad_via(d, x, low)
            d.rect(METAL2, x - 0.145, low - 0.15, x + RESISTOR_PITCH + 0.145, low + 0.15)
        else:
            # lower resistor: the output at its head, vss at its foot
            pad_via(d, x, high)
            down_stub(d, x, low - 0.15, pairs[k - 1][1], reach)
            d.rect(METAL1, rx + 0.02, RAIL - 0.1, rx + 0.98, low + 0.13)
    divider_right = divider_x + 5 * RESISTOR_PITCH + DIVIDER_RESISTOR[0] + 0.6

    # place the trap's delay cap, trap_slow on its top plate and vdd on its Metal5 bottom plate
    # The vdd rail runs on past the resistors, whose heads lie below it, to a stack at the cap.
    trap_slow = sum(TRACK["trap_slow"]) / 2
    island = (divider_right + 1.5, divider_right + 4.0)
    trap_cap_x, cap_y = island[1] + 1.2, RAIL + 1.2
    top.add(gdstk.Reference(trap_cap, (trap_cap_x, cap_y)))
    d.stack(METAL3, TOPMETAL1, island[0], trap_slow - 1.25, island[1], trap_slow + 1.25)
    d.rect(TOPMETAL1, island[0], trap_slow - 1.25, trap_cap_x + 2.0, trap_slow + 1.25)
    reach["trap_slow"].append(island[1] - 0.3)
    d.rect(METAL1, ROW_X - 1.0, VDD_Y, island[1], VDD_Y + RAIL)
    d.stack(METAL1, METAL5, island[0], VDD_Y, island[1], VDD_Y + RAIL)
    d.rect(METAL5, island[0], VDD_Y, trap_cap_x + 2.0, VDD_Y + RAIL)

    # place the bank's delay cap, slow on its top plate and vss on its Metal5 bottom plate
    # slow passes under the trap's cap in Metal3 to an island between the caps.
    slow = sum(TRACK["slow"]) / 2
    island = (trap_cap_x + TRAP_DELAY_CAP + 2.0, trap_cap_x + TRAP_DELAY_CAP + 4.5)
    cap_x = island[1] + 1.2
    top.add(gdstk.Reference(cap, (cap_x, cap_y)))
    d.stack(METAL3, TOPMETAL1, island[0], slow - 1.25, island[1], slow + 1.25)
    d.rect(TOPMETAL1, island[0], slow - 1.25, cap_x + 2.0, slow + 1.25)
    reach["slow"].append(island[1] - 0.3)
    d.rect(METAL5, cap_x + 2.0, 0, cap_x + 6.0, cap_y)
    d.stack(METAL1, METAL5, cap_x + 2.0, 0, cap_x + 6.0, RAIL)

    # lay the vss rail with a tap every 4 um under the nmos row
    # Each nmos then lies well within the 20 um of a substrate tap that LU.b allows.
    d.rect(METAL1, PORT_X, 0, cap_x + 6.5, RAIL)
    x = ROW_X - 0.5
    while x < n_right:
        top.add(gdstk.Reference(tap, (x, 0)))
        x += 4.0

    # lay each track from its first to its last connection
    # The Metal2 and Metal4 stubs already end on the tracks, so a track only has to span them.
    for net, _ in TRACKS:
        y0, y1 = TRACK[net]
        left, right = min(reach[net]) - 0.3, max(reach[net]) + 0.3
        if net in ("band_sel", "enable"):
            left = PORT_X
        d.rect(METAL3, left, y0, right, y1)

    # label the ports
    # Each pin is no wider than its metal (Pin.h).
    for net in ("band_sel", "enable"):
        y0, y1 = TRACK[net]
        label(top, net, METAL3, PORT_X + 0.25, (y0 + y1) / 2, 0.15)
    for net in ("sw_gate", "sw_bias", "trap_gate", "trap_bias"):
        y0, y1 = TRACK[net]
        label(top, net, METAL3, max(reach[net]) - 0.5, (y0 + y1) / 2, 0.4)
    label(top, "vss", METAL1, PORT_X + 0.5, RAIL / 2, 0.4)
    label(top, "vdd", METAL1, ROW_X, VDD_Y + RAIL / 2, 0.4)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/switch_driver.gds")
    args = parser.parse_args()
    print(f"layout: drawing switch_driver into {args.out}")
    build(args.out)
    print("layout: done")


if __name__ == "__main__":
    main()
