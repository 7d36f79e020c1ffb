"""Bias mirror layout"""

import argparse
import math
import os

import gdstk

from kit import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1,
                 TOPMETAL2, VIA1, VIA2, VIA3, Drawing, boxes, check_resistor, kit_cell, kit_library, label)

PSD = (14, 0)

# drawn units: kit device, width, length, fingers, as in the schematic
UNITS = {
    "mirror": ("nmos", 10, 4, 1),             # one finger of XMreference, XMsink, XMsink_cascode
    "feed": ("pmos", 50, 1, 1),               # XMfeed1-9, half of XMpdiode
    "cascode": ("pmos", 50, 0.5, 1),          # a quarter of XMpdiode_cascode, an eighth of XMfeed_cascode
    "replica": ("nmos", 8, 0.13, 2),          # XMreplica1a-d
    "replica_dummy": ("nmos", 4, 0.13, 1),
    "replica_cascode": ("nmos", 7.8, 0.13, 3),
    "replica2": ("nmos", 1.7, 0.13, 1),
    "nmos_1u": ("nmos", 1, 0.13, 1),          # XMenable_n, XMcopy_off
    "nmos_2u": ("nmos", 2, 0.13, 1),          # XMpass_n, XMtop_off, XMvcas_off
    "pmos_2u": ("pmos", 2, 0.13, 1),          # XMenable_p, XMpgate_off, XMpgate_cascode_off
    "pmos_4u": ("pmos", 4, 0.13, 1),          # XMpass_p
}
RESISTORS = {                                 # rppd width, length
    "filter": (1, 10),                        # XRfilter
    "filter_damp": (2.3, 0.8),                # XRfilter_damp
    "drain": (1, 9.3),                        # XRdrain
    "cascode_damp": (9.25, 0.8),              # XRcascode_damp
}
CAPS = {"filter": 36, "cascode": 33}          # XCfilter, XCcascode side

# floor plan, in um; band C's Activ top edge is at y = 0, and every unit's top edge lies on its band's
NMOS_FINGER, PMOS_FINGER = 10.0, 50.0   # the tallest finger of each band
GAP = 0.6             # between the units of a row, and between a pmos row and a standing tie
SMALL_PITCH = 3.0     # between the small switches, so that their rails and trunks pass
PITCH, RAIL = 0.9, 0.5                  # Metal3 rails of a channel
CASCODE_X, CAP_GAP = -2.9, 5.0          # left edge of the vcas MIM, and the gap to the filter MIM
FILTER_X = CASCODE_X + CAPS["cascode"] + CAP_GAP
# XRfilter stands 2 um in from the filter MIM's edge, so that top's trunk clears pgate's rail.
RESISTOR_X = FILTER_X + 2.0


class Band:
    """A row of transistors, with gate rails above, strip rails below and the supply over its tap.

    Ties 1 um wide can stand beside the rows, from over the tap up to the band's top edge."""

    def __init__(self, name, bottom, supply, finger, low_tracks, up_tracks=0):
        self.ytop = bottom + finger + 1.92 + low_tracks * PITCH
        self.y0 = self.ytop - finger
        self.name, self.supply, self.low_tracks, self.up_tracks = name, supply, low_tracks, up_tracks
        self.rails = {}     # (side, track, net): [x0, x1]
        self.reach = [math.inf, -math.inf]
        self.columns = []   # left edges of the standing ties

    def rail_y(self, side, track):
        if side == "low":
            top = self.y0 - 1.0 - track * PITCH
            return top - RAIL, top
        bottom = self.ytop + 1.3 + track * PITCH
        return bottom, bottom + RAIL

    def supply_y(self):
        """Metal of the supply rail, over its tap."""
        top = self.y0 - 1.0 - self.low_tracks * PITCH
        return top - 0.84, top

    def bottom(self):
        return self.supply_y()[0] - 0.08

    def top(self, up_tracks):
        return self.rail_y("up", up_tracks - 1)[1] if up_tracks else self.ytop + 0.81

    def touch(self, side, track, net, x):
        span = self.rails.setdefault((side, track, net), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def touch_supply(self, x):
        self.reach = [min(self.reach[0], x), max(self.reach[1], x)]

    def stand_tie(self, x):
        """A tie standing at x, over the supply rail."""
        self.columns.append(x)
        self.touch_supply(x + 0.5)

    def draw(self, top, w, kit):
        """Metal3 rails of both channels, the supply rail over its tap, and the standing ties."""
        for (side, track, net), (x0, x1) in self.rails.items():
            y0, y1 = self.rail_y(side, track)
            w.rect(METAL3, x0 - 0.3, y0, x1 + 0.3, y1)
        x0, x1 = self.reach[0] - 0.5, self.reach[1] + 0.5
        y0, y1 = self.supply_y()
        w.stack(METAL1, METAL3, x0, y0, x1, y1)
        length = f"{round(x1 - x0 + 0.32, 2):g}u"
        if self.supply == "vss":
            tap = kit("ptap1", {"w": length, "l": "1u"}, f"tap_{self.name}")
            top.add(gdstk.Reference(tap, (x0 - 0.16, y0 - 0.08)))
            return
        # An ntap1 is drawn 1 um wide (NBL.a), so it lies turned along the rail.
        tap = kit("ntap1", {"w": "1u", "l": length}, f"tap_{self.name}")
        top.add(gdstk.Reference(tap, (x1 + 0.16, y0 - 0.08), rotation=math.pi / 2))
        if not self.columns:
            return
        # Each standing tie starts 0.3 um over the tap, since two ntap1 that overlap merge their cuts
        # into ContBar, and its Metal1 reaches down to the rail's.
        bottom = y0 + 1.22
        column = kit("ntap1", {"w": "1u", "l": f"{round(self.ytop - bottom, 2):g}u"}, f"column_{self.name}")
        for x in self.columns:
            top.add(gdstk.Reference(column, (x, bottom)))
            w.rect(METAL1, x + 0.08, y1 - 0.1, x + 0.92, bottom + 0.3)


def strip_centres(cell):
    """Centres of the source and drain strips, left to right."""
    return sorted({round((b[0][0] + b[1][0]) / 2, 3) for b in boxes(cell, METAL1)})


def finger_spans(cell):
    return sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in boxes(cell, GATPOLY)})


def activ_size(cell):
    (x0, y0), (x1, y1) = max(boxes(cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return x1 - x0, y1 - y0


def strips_of(source, drain, fingers):
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)]


def draw_unit(top, w, band, cell, x, strips, low):
    """Place a transistor with its top on the band's, and drop each strip to its rail."""
    width, height = activ_size(cell)
    yb = band.ytop - height
    top.add(gdstk.Reference(cell, (x, yb)))
    centres = [x + c for c in strip_centres(cell)]
    for cx, net in zip(centres, strips, strict=True):
        # cut Via1 at the strip's foot
        w.rect(METAL1, cx - 0.105, yb + 0.10, cx + 0.105, yb + 0.39)
        w.rect(VIA1, cx - 0.095, yb + 0.15, cx + 0.095, yb + 0.34)
        if net == band.supply:
            w.rect(METAL2, cx - 0.105, sum(band.supply_y()) / 2, cx + 0.105, yb + 0.39)
        else:
            y0, _ = band.rail_y("low", low[net])
            w.rect(METAL2, cx - 0.105, y0 + 0.1, cx + 0.105, yb + 0.39)
            w.rect(VIA2, cx - 0.095, y0 + 0.155, cx + 0.095, y0 + 0.345)
            band.touch("low", low[net], net, cx)
    band.touch_supply(x)
    band.touch_supply(x + width)
    fingers = [(x + f0, x + f1) for f0, f1 in finger_spans(cell)]
    return {"x": x, "width": width, "strips": centres, "fingers": fingers}


def gate_bar(w, band, fingers, net):
    """Join poly fingers above the band's Activ and contact them to a Metal1 bar; gives the bar's ends."""
    y = band.ytop
    x0 = fingers[0][0] - 0.1
    # leave room for a Via1 clear of the last contact
    x1 = max(fingers[-1][1] + 0.1, (fingers[-1][0] + fingers[-1][1]) / 2 + 0.6)
    w.rect(GATPOLY, x0, y + 0.12, x1, y + 0.62)
    for f0, f1 in fingers:
        centre = (f0 + f1) / 2
        w.rect(CONT, centre - 0.08, y + 0.36, centre + 0.08, y + 0.52)
    w.rect(METAL1, x0 + 0.05, y + 0.31, x1 - 0.05, y + 0.81)
    return x0 + 0.05, x1 - 0.05


def gate_stub(w, band, x, net, track):
    """Via1 on a gate bar at x, and Metal2 up to the gate's rail."""
    y = band.ytop
    y0, _ = band.rail_y("up", track)
    w.rect(VIA1, x - 0.095, y + 0.465, x + 0.095, y + 0.655)
    w.rect(METAL2, x - 0.105, y + 0.415, x + 0.105, y0 + 0.4)
    w.rect(VIA2, x - 0.095, y0 + 0.155, x + 0.095, y0 + 0.345)
    band.touch("up", track, net, x)


def tie_dummy(w, band, unit):
    """Gate, source and drain of a dummy on the supply."""
    gate_bar(w, band, unit["fingers"], band.supply)
    w.rect(METAL1, unit["strips"][0] - 0.08, band.ytop + 0.31, unit["strips"][-1] + 0.08, band.ytop + 0.81)
    for cx in unit["strips"]:
        w.rect(METAL1, cx - 0.08, band.ytop - 0.2, cx + 0.08, band.ytop + 0.5)


def draw_row(top, w, band, cells, x, pattern, kinds, low, up=None, pitch=None):
    """Units left to right, one for each letter of pattern; kinds gives a letter's cell, strips and gate.

    A unit whose gate is the supply is a dummy. Without up, the caller joins the gates."""
    units = []
    for letter in pattern:
        name, strips, gate = kinds[letter]
        unit = draw_unit(top, w, band, cells[name], x, strips, low)
        unit["kind"] = letter
        if gate == band.supply:
            tie_dummy(w, band, unit)
        elif up is not None:
            _, x1 = gate_bar(w, band, unit["fingers"], gate)
            unit["gate"] = x1 - 0.25
            gate_stub(w, band, unit["gate"], gate, up[gate])
        units.append(unit)
        x += pitch or unit["width"] + GAP
    return units


def close_implant(w, band, units):
    """One pSD over a pmos row, whose units stand closer than pSD's spacing (pSD.b)."""
    w.rect(PSD, units[0]["x"] - 0.18, band.y0 - 0.3, units[-1]["x"] + units[-1]["width"] + 0.18, band.ytop + 0.3)


def riser(w, band, x, net):
    """Stack a gate bar up to Via3 at x; gives the height of the stack."""
    y = band.ytop + 0.56
    w.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    w.rect(METAL2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    w.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    w.rect(METAL3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    w.rect(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return y


def trunk(w, net, x, rails, levels=()):
    """Metal4 up and down at x, with Via3 onto each rail given as (band, side, track).

    A side is "low", "up" or "supply"; a supply's track is not read.

    It also reaches the levels, stacks that bring their own cuts."""
    ys = []
    for band, side, track in rails:
        if side == "supply":
            band.touch_supply(x)
            y0, y1 = band.supply_y()
        else:
            band.touch(side, track, net, x)
            y0, y1 = band.rail_y(side, track)
        ys.append((y0 + y1) / 2)
    for y in ys:
        w.rect(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    reach = ys + list(levels)
    w.rect(METAL4, x - 0.25, min(reach) - 0.25, x + 0.25, max(reach) + 0.25)


def place_resistor(top, cell, x, y):
    """Place a resistor with its body's lower left corner at (x, y); gives its bottom and top pads."""
    top.add(gdstk.Reference(cell, (x, y)))
    pads = sorted(boxes(cell, METAL1), key=lambda b: b[0][1])
    return [(x + b[0][0], y + b[0][1], x + b[1][0], y + b[1][1]) for b in (pads[0], pads[-1])]


def draw_cap(top, w, cell, x, y, drop, landing):
    """Place a cmim with its MIM's lower left corner at (x, y), and bring its top plate down to Metal4.

    drop is the Metal4 to TopMetal1 stack beside the cap, joined in TopMetal2 to the landing on the plate."""
    top.add(gdstk.Reference(cell, (x, y)))
    w.stack(METAL4, TOPMETAL1, *drop)
    w.rect(TOPMETAL2, min(drop[0], landing[0]), min(drop[1], landing[1]),
           max(drop[2], landing[2]), max(drop[3], landing[3]))
    w.vias(TOPMETAL1, *drop)
    w.vias(TOPMETAL1, *landing)


def draw_passives(top, w, cells, band):
    """The two caps under band C, the vcas cap left of the filter cap, and the resistors between.

    top, vcas and drain_replica2 come in on band C's lower rails."""
    # hang the resistors' upper pads 1.5 um under the band's tap
    x, y = RESISTOR_X, band.bottom() - 1.5 - RESISTORS["filter"][1] - 0.43
    filter_top = y - 1.9
    cap_y = filter_top - CAPS["filter"]
    cascode_top = cap_y + CAPS["cascode"]

    # run top through XRfilter to vg1, then XRfilter_damp to the filter cap
    rf_bottom, rf_top = place_resistor(top, cells["r_filter"], x, y)
    w.stack(METAL1, METAL4, *rf_top)
    trunk(w, "top", x + 0.5, [(band, "low", 1)], [(rf_top[1] + rf_top[3]) / 2])
    # XRfilter_damp stands 1.5 um clear of XRfilter, for their pSD, EXTBlock and SalBlock (pSD.b, EXTB.b, Sal.b).
    damp_vg1, damp_filter = place_resistor(top, cells["r_filter_damp"], x + 2.9, y)
    w.rect(METAL1, rf_bottom[0], rf_bottom[1], damp_vg1[2], rf_bottom[3])
    label(top, "vg1", METAL1, x + 1.9, (rf_bottom[1] + rf_bottom[3]) / 2, half=0.15)
    # Each drop stands 2 um over its MIM, clear of the plate's Metal5 and of TM1.b's 1.64 um from its TopMetal1.
    drop = (x + 6.5, filter_top + 2.0, x + 8.5, filter_top + 4.0)
    w.vias(METAL1, *damp_filter)
    w.rect(METAL2, damp_filter[0], damp_filter[1], drop[2], damp_filter[3])
    w.stack(METAL2, METAL3, *drop)
    w.vias(METAL3, *drop)
    landing = (drop[0], filter_top - 3.0, drop[0] + 4.0, filter_top - 1.0)
    draw_cap(top, w, cells["c_filter"], FILTER_X, cap_y, drop, landing)

    # hang XRdrain from drain_replica2 to the filter cap's bottom plate
    rd_bottom, rd_top = place_resistor(top, cells["r_drain"], x + 11.0, y)
    w.stack(METAL1, METAL4, *rd_top)
    trunk(w, "drain_replica2", x + 11.5, [(band, "low", 2)], [(rd_top[1] + rd_top[3]) / 2])
    w.stack(METAL1, METAL5, *rd_bottom)
    w.rect(METAL5, rd_bottom[0], filter_top + 0.3, rd_bottom[2], rd_bottom[3])

    # run vcas through XRcascode_damp to the vcas cap
    rc_bottom, rc_top = place_resistor(top, cells["r_cascode_damp"], CASCODE_X + 1.5, cascode_top + 3.0)
    w.stack(METAL1, METAL4, *rc_top)
    trunk(w, "vcas", rc_top[0] + 0.5, [(band, "low", 3)], [(rc_top[1] + rc_top[3]) / 2])
    w.stack(METAL1, METAL4, *rc_bottom)
    drop = (rc_bottom[2] + 1.3, cascode_top + 2.0, rc_bottom[2] + 3.3, cascode_top + 4.0)
    w.rect(METAL4, rc_bottom[0], rc_bottom[1], drop[2], rc_bottom[3])
    landing = (drop[0], cascode_top - 3.5, drop[0] + 4.0, cascode_top - 1.5)
    draw_cap(top, w, cells["c_cascode"], CASCODE_X, cap_y, drop, landing)

    # tie the bottom plates together, and up to the band's vss rail right of XRdrain
    w.rect(METAL5, CASCODE_X + CAPS["cascode"], cap_y + 5.0, FILTER_X, cap_y + 7.0)
    x += 14.5
    trunk(w, "vss", x, [(band, "supply", 0)], [filter_top + 1.5])
    w.stack(METAL4, METAL5, x - 0.5, filter_top + 1.0, x + 0.5, filter_top + 2.0)
    w.rect(METAL5, x - 0.5, filter_top + 0.3, x + 0.5, filter_top + 2.0)


def build(path):
    """Draw bias_mirror and write it as GDS."""
    library = gdstk.Library("bias_mirror")
    top = library.new_cell("bias_mirror")
    db = kit_library()
    w = Drawing(top)

    # make the devices
    def kit(name, params, cell_name):
        return kit_cell(db, library, name, params, cell_name)

    cells = {}
    for name, (device, width, length, fingers) in UNITS.items():
        cells[name] = kit(device, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, name)
    for name, (width, length) in RESISTORS.items():
        cells["r_" + name] = kit("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"}, "r_" + name)
        check_resistor(cells["r_" + name], (EXTBLOCK,))
    for name, side in CAPS.items():
        cells["c_" + name] = kit("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, "c_" + name)

    # stack the bands, bottom to top
    # Band C holds every nmos, band A every pmos in one NWell. Band C's fourth lower rail carries vcas
    # from XRcascode_damp, under the small switches, to the pull-downs, where the other rails are taken.
    band_c = Band("c", -(NMOS_FINGER + 1.92 + 4 * PITCH), "vss", NMOS_FINGER, 4)
    band_a = Band("a", band_c.top(3) + 1.0, "vdd", PMOS_FINGER, 3, up_tracks=2)
    c_low = {"enable_bar": 0, "iref": 0, "drain_replica": 0, "vcas": 0,
             "copy_gate": 1, "pgate": 1, "top": 1, "pgate_cascode": 2, "drain_replica2": 2}
    c_up = {"enable": 0, "iref": 0, "top": 0, "copy_gate": 1, "vcas": 1, "enable_bar": 2}
    a_low = {"enable_bar": 0, "copy_gate": 0, "vcas": 0, "top": 0, "iref": 1, "pgate": 1, "pgate_cascode": 2}
    a_up = {"enable": 0, "enable_bar": 1}

    # draw the small switches, each pmos over its nmos
    small_p = draw_row(top, w, band_a, cells, 0.0, "epgc", {
        "e": ("pmos_2u", ["enable_bar", "vdd"], "enable"),          # XMenable_p
        "p": ("pmos_4u", ["iref", "copy_gate"], "enable_bar"),      # XMpass_p
        "g": ("pmos_2u", ["vdd", "pgate"], "enable"),               # XMpgate_off
        "c": ("pmos_2u", ["vdd", "pgate_cascode"], "enable"),       # XMpgate_cascode_off
    }, a_low, a_up, SMALL_PITCH)
    small_n = draw_row(top, w, band_c, cells, 0.0, "epc", {
        "e": ("nmos_1u", ["enable_bar", "vss"], "enable"),          # XMenable_n
        "p": ("nmos_2u", ["iref", "copy_gate"], "enable"),          # XMpass_n
        "c": ("nmos_1u", ["copy_gate", "vss"], "enable_bar"),       # XMcopy_off
    }, c_low, c_up, SMALL_PITCH)

    # draw the vcas branch's pmos row between two NWell ties
    # The rows' 50 um fingers and the small switches at the band's top reach 53.6 um over the tap
    # under the band, past LU.a's 20 um, so an ntap stands up beside each end of each pmos row, and
    # no pmos Activ stands more than 15.1 um from one.
    # Each half reads F P F F P F, diode units P among feed units F, so XMpdiode_cascode and
    # XMfeed_cascode (1:2) share one centroid. Each unit is one 50 um finger, and a dummy D stands
    # at each end only, which gives the end units the inner ones' neighbours. The dummies are 50 um
    # fingers too, since a narrower one would leave the end unit's neighbour missing along the rest
    # of its length. Every dummy is extracted as a device that each bench simulates.
    x = len(small_p) * SMALL_PITCH
    band_a.stand_tie(x)
    cascode = draw_row(top, w, band_a, cells, x + 1.0 + GAP, "DFPFFPFFPFFPFD", {
        "D": ("cascode", ["vdd", "vdd"], "vdd"),
        "F": ("cascode", ["vdd", "vcas"], "pgate_cascode"),
        "P": ("cascode", ["vdd", "pgate_cascode"], "pgate_cascode"),
    }, a_low)
    gate_bar(w, band_a, [f for u in cascode[1:-1] for f in u["fingers"]], "pgate_cascode")
    close_implant(w, band_a, cascode)

    # draw the feed row beside it, past the tie between the rows, with a dummy of 50 um at each end
    # The two XMpdiode units P stand symmetric among the nine XMfeed units F, so that the diode and
    # the feed share one centroid and a gradient along the row moves both alike.
    x = cascode[-1]["x"] + cascode[-1]["width"] + GAP
    band_a.stand_tie(x)
    feed = draw_row(top, w, band_a, cells, x + 1.0 + GAP, "DFFFPFFFPFFFD", {
        "D": ("feed", ["vdd", "vdd"], "vdd"),
        "F": ("feed", ["vdd", "top"], "pgate"),
        "P": ("feed", ["vdd", "pgate"], "pgate"),
    }, a_low)
    gate_bar(w, band_a, [f for u in feed[1:-1] for f in u["fingers"]], "pgate")
    close_implant(w, band_a, feed)
    band_a.stand_tie(feed[-1]["x"] + feed[-1]["width"] + GAP)

    # draw the nmos mirror row
    # One 10 um finger a unit, in common centroid, so that XMreference R, XMsink S and XMsink_cascode C
    # share one centroid and a gradient along the row shifts all three alike. A dummy D at each end
    # gives the end fingers the poly neighbours that the inner ones have.
    x = len(small_n) * SMALL_PITCH + 0.6
    mirror = draw_row(top, w, band_c, cells, x, "DRSCSRD", {
        "D": ("mirror", ["vss", "vss"], "vss"),
        "R": ("mirror", ["vss", "iref"], "iref"),
        "S": ("mirror", ["vss", "pgate"], "copy_gate"),
        "C": ("mirror", ["vss", "pgate_cascode"], "copy_gate"),
    }, c_low, c_up)

    # draw the replica row
    # XMreplica1a-d stand side by side between dummies, so each sees the same surroundings and only
    # the kit's own length error of each stays, which four units halve. XMreplica_cascode c is beside.
    x = mirror[-1]["x"] + mirror[-1]["width"] + GAP
    replica = draw_row(top, w, band_c, cells, x, "DaaaaDc", {
        "D": ("replica_dummy", ["vss", "vss"], "vss"),
        "a": ("replica", strips_of("vss", "drain_replica", 2), "top"),
        "c": ("replica_cascode", strips_of("drain_replica", "top", 3), "vcas"),
    }, c_low, c_up)

    # draw the replica of M2 and the pull-downs
    x = replica[-1]["x"] + replica[-1]["width"] + 2 * GAP
    pulls = draw_row(top, w, band_c, cells, x, "rtv", {
        "r": ("replica2", ["drain_replica2", "vcas"], "vcas"),      # XMreplica2
        "t": ("nmos_2u", ["vss", "top"], "enable_bar"),             # XMtop_off
        "v": ("nmos_2u", ["vss", "vcas"], "enable_bar"),            # XMvcas_off
    }, c_low, c_up, SMALL_PITCH)

    # join the pmos gate bars to their diodes' drains
    for units, net, track in ((feed, "pgate", 1), (cascode, "pgate_cascode", 2)):
        for unit in units:
            if unit["kind"] == "P":
                centre = unit["x"] + unit["width"] / 2
                trunk(w, net, centre, [(band_a, "low", track)], [riser(w, band_a, centre, net)])

    # take the pmos gates down to the sinks
    trunk(w, "pgate_cascode", mirror[3]["x"] + 1.0, [(band_a, "low", 2), (band_c, "low", 2)])
    trunk(w, "pgate", mirror[2]["x"] + 1.0, [(band_a, "low", 1), (band_c, "low", 1)])

    # join the reference's gate to its drain
    trunk(w, "iref", mirror[1]["gate"], [(band_c, "up", 0), (band_c, "low", 0)])

    # join the switches across bands A and C
    trunk(w, "enable", small_p[0]["gate"], [(band_a, "up", 0), (band_c, "up", 0)])
    trunk(w, "enable_bar", -0.8, [(band_a, "up", 1), (band_a, "low", 0), (band_c, "up", 2), (band_c, "low", 0)])
    trunk(w, "iref", small_p[1]["strips"][0], [(band_a, "low", 1), (band_c, "low", 0)])
    trunk(w, "copy_gate", small_p[1]["strips"][1] + 0.75, [(band_a, "low", 0), (band_c, "up", 1), (band_c, "low", 1)])

    # take top to the replica, vcas from its row's middle to the replica's cascode and the pull-downs
    trunk(w, "top", replica[1]["gate"], [(band_a, "low", 0), (band_c, "up", 0), (band_c, "low", 1)])
    trunk(w, "vcas", cascode[7]["x"] - GAP / 2, [(band_a, "low", 0), (band_a, "up", 1)])
    trunk(w, "vcas", pulls[2]["strips"][1],
          [(band_a, "up", 1), (band_c, "up", 1), (band_c, "low", 0), (band_c, "low", 3)])

    draw_passives(top, w, cells, band_c)
    for band in (band_a, band_c):
        band.draw(top, w, kit)

    # cover band A with one NWell
    w.rect(NWELL, -3.5, band_a.bottom() - 0.5, band_a.columns[-1] + 1.5, band_a.ytop + 0.5)

    # label the ports
    label(top, "vdd", METAL3, 0.0, sum(band_a.supply_y()) / 2)
    label(top, "vss", METAL3, 0.0, sum(band_c.supply_y()) / 2)
    label(top, "iref", METAL3, mirror[1]["strips"][1], sum(band_c.rail_y("low", 0)) / 2)
    label(top, "enable", METAL3, small_n[1]["gate"], sum(band_c.rail_y("up", 0)) / 2)
    label(top, "vcas", METAL3, pulls[2]["strips"][1], sum(band_c.rail_y("low", 0)) / 2)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/bias_mirror.gds")
    args = parser.parse_args()
    print(f"layout: drawing bias_mirror into {args.out}")
    build(args.out)
    print("layout: done")


if __name__ == "__main__":
    main()
