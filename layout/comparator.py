"""Stop comparator: lvt pair in two common-centroid rows, series-strip loads, mirror stage."""

import klayout.db as db

from layout.devices import (LICON, LICON_PITCH, MCON, MCON_PITCH, box, cuts, label, mosfet,
                            place, snap, res_pitch, res_strip, tap_ring)

RING = 0.29

# Pair units
UNIT_W, UNIT_L = 20.0, 2.5
UNIT_PITCH = 3.6
ROW_ONE = "DABBAD"
ROW_TWO = "DBAABD"

# Loads
STRIP_W, STRIP_L = 0.69, 27.415
LOADS = "DABBAABBAD"

# Top edge of every diffusion in the bottom NMOS row
NMOS_TOP = 6.0

# Channel tracks on met1 between the bottom row and the rows above
# nbias sits between first_p and first_n so both see the same neighbours, and pd
# between second and out keeps the output off the second stage
TRACKS = ["first_p", "nbias", "first_n", "second", "pd", "out", "pd_b", "ibias"]
TRACK_BASE = 7.2
TRACK_PITCH = 0.7

# Gate side of the PMOS row, which faces the channel
PMOS_GATE = 13.8

# First-stage verticals on met3, one pitch of the loads apart
FIRST_P_X = 24.4
FIRST_N_X = FIRST_P_X + res_pitch(STRIP_W)


def track(name):
    return TRACK_BASE + TRACKS.index(name) * TRACK_PITCH


def hwire(cell, metal, x0, x1, y, width=0.32):
    return box(cell, metal, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, metal, x, y0, y1, width=0.3):
    return box(cell, metal, x - width / 2, y0, x + width / 2, y1)


# Cut centres go on the grid first, or a cut can come out a grid step too long
def via1(cell, x, y):
    x, y = snap(x), snap(y)
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    x, y = snap(x), snap(y)
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, "met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def columns(w, l, nf):
    """S/D strip centres and met1 extent, as mosfet draws them."""
    rows = cuts(0.04, w - 0.04, LICON, LICON_PITCH)
    li_bottom = rows[0] - LICON / 2 - 0.08
    li_top = rows[-1] + LICON / 2 + 0.08
    contacts = cuts(li_bottom, li_top, MCON, MCON_PITCH)
    bottom = min(contacts[0] - MCON / 2 - 0.06, w / 2 - 0.16)
    top = max(contacts[-1] + MCON / 2 + 0.06, w / 2 + 0.16)
    pitch = l + 0.29
    centres = [i * pitch + 0.145 for i in range(nf + 1)]
    return centres[0::2], centres[1::2], bottom, top


def width_of(l, nf):
    return nf * l + (nf + 1) * 0.29


def device(layout, name, kind, w, l, nf=1, diode=False, dummy=False):
    cell, terminals = mosfet(layout, name, kind, w, l, nf)
    _, drains, bottom, top = columns(w, l, nf)

    # Diode: each drain strip straight into the gate strap
    if diode:
        for cx in drains:
            box(cell, "met1", cx - 0.13, top - 0.05, cx + 0.13, w + 0.35)

    # Dummy: one met1 sheet over source, drain and gate
    if dummy:
        box(cell, "met1", 0, -0.55, width_of(l, nf), w + 0.5)
    return cell, terminals


class Placed:
    """A device placed in the top cell, with its terminals there."""

    def __init__(self, top, cell, terminals, x, y, w, l, nf=1, mirror=False):
        trans = place(top, cell, x, y, 0, mirror)
        self.s = terminals["s"].transformed(trans).box
        self.d = terminals["d"].transformed(trans).box
        self.g = terminals["g"].transformed(trans).box
        self.x = x
        self.width = width_of(l, nf)
        _, drains, _, _ = columns(w, l, nf)
        self.drains = [x + cx for cx in drains]
        self.mid = self.d.center().y


def nmos_row(top, cell, terminals, x, w, l, nf=1):
    """NMOS in the bottom row, diffusion ending at NMOS_TOP."""
    return Placed(top, cell, terminals, x, NMOS_TOP - w, w, l, nf)


def pmos_row(top, cell, terminals, x, w, l, nf=1):
    """PMOS turned over, so its gate strap faces the channel below."""
    return Placed(top, cell, terminals, x, PMOS_GATE + w, w, l, nf, mirror=True)


def draw(layout):
    top = layout.create_cell("comparator")

    # Input pair
    unit, unit_terms = device(layout, "comparator_pair_unit", "nfet_lvt", UNIT_W, UNIT_L)
    dummy, _ = device(layout, "comparator_pair_dummy", "nfet_lvt", UNIT_W, UNIT_L, dummy=True)
    pair_x = 1.69
    row_one_y = 14.2
    row_two_y = row_one_y + 43.6
    pair_ring = (0.8, 12.6, 23.66, 59.29)
    tap_ring(top, *pair_ring, "p")
    unit_width = width_of(UNIT_L, 1)
    pair_right = pair_x + 5 * UNIT_PITCH + unit_width
    for y0, y1 in ((row_one_y, row_one_y + UNIT_W), (row_two_y - UNIT_W, row_two_y)):
        box(top, "nsdm", pair_x - 0.125, y0 - 0.125, pair_right + 0.125, y1 + 0.125)

    inp_y = row_one_y + 21.36
    inn_y = row_one_y + 22.24
    gate_track = {"A": inp_y, "B": inn_y}
    drain_track_one = {"A": row_one_y + 5, "B": row_one_y + 15}
    drain_track_two = {"A": row_two_y - 15, "B": row_two_y - 5}
    drain_column = unit_width - 0.145
    for index in range(6):
        x = pair_x + index * UNIT_PITCH
        for row, y, mirror in ((ROW_ONE, row_one_y, False), (ROW_TWO, row_two_y, True)):
            side = row[index]
            if side == "D":
                place(top, dummy, x, y, 0, mirror)
                # Dummy straight onto the ring
                if mirror:
                    box(top, "met1", x, y, x + unit_width, pair_ring[3] - RING + 0.05)
                else:
                    box(top, "met1", x, pair_ring[1] + RING - 0.05, x + unit_width, y)
                continue
            place(top, unit, x, y, 0, mirror)

            # Gate stub down or up to its met2 track
            track_y = gate_track[side]
            if mirror:
                stub_x = x + 2.53
                vwire(top, "met1", stub_x, track_y - 0.16, y - UNIT_W - 0.3)
            else:
                stub_x = x + 0.55
                vwire(top, "met1", stub_x, y + UNIT_W + 0.3, track_y + 0.16)
            via1(top, stub_x, track_y)

            # Drain onto its met2 track
            drains = drain_track_two if mirror else drain_track_one
            via1(top, x + drain_column, drains[side])

    # Gate tracks run out to the left edge
    gate_end = pair_x + 4 * UNIT_PITCH + 2.53 + 0.3
    for y in (inp_y, inn_y):
        hwire(top, "met2", 0, gate_end, y)

    # Drain tracks run out to the first-stage verticals
    drain_start = pair_x + UNIT_PITCH + drain_column - 0.2
    drain_end = FIRST_N_X + 0.2
    for y in (*drain_track_one.values(), *drain_track_two.values()):
        hwire(top, "met2", drain_start, drain_end, y)
    for y in (drain_track_one["A"], drain_track_two["A"]):
        via2(top, FIRST_P_X, y)
    for y in (drain_track_one["B"], drain_track_two["B"]):
        via2(top, FIRST_N_X, y)

    # Tail bars of both rows
    bar_left = pair_x + UNIT_PITCH
    bar_right = pair_x + 4 * UNIT_PITCH + unit_width
    bar_one = box(top, "met1", bar_left, row_one_y - 1.0, bar_right, row_one_y - 0.26)
    bar_two = box(top, "met1", bar_left, row_two_y + 0.26, bar_right, row_two_y + 1.0)

    # Tail devices below the pair
    tail_four, tail_four_terms = device(layout, "comparator_tail_four", "nfet", 2, 1, 4)
    tail_two, tail_two_terms = device(layout, "comparator_tail_two", "nfet", 2, 1, 2)
    nbias_diode, nbias_terms = device(layout, "comparator_nbias_diode", "nfet", 2, 1, 2,
                                      diode=True)
    gap = 0.4
    x = 1.675
    tails = []
    for cell, terms, nf in ((tail_two, tail_two_terms, 2), (tail_four, tail_four_terms, 4),
                            (nbias_diode, nbias_terms, 2), (tail_four, tail_four_terms, 4),
                            (tail_two, tail_two_terms, 2)):
        tails.append(nmos_row(top, cell, terms, x, 2, 1, nf))
        x += width_of(1, nf) + gap
    tail_left, tail_right = tails[0].x, tails[-1].x + tails[-1].width
    box(top, "nsdm", tail_left - 0.125, NMOS_TOP - 2.125, tail_right + 0.125, NMOS_TOP + 0.125)

    # Tail sources onto the ring, gates into the nbias track
    box(top, "met1", tail_left, NMOS_TOP - 2.55, tail_right, NMOS_TOP - 2.26)
    for x in (tail_left, (tail_left + tail_right) / 2 - 1, tail_right - 2):
        box(top, "met1", x, RING - 0.05, x + 2, NMOS_TOP - 2.3)
    box(top, "met1", tail_left, NMOS_TOP + 0.27, tail_right, track("nbias") + 0.15)

    # tail1 up through the pair on met3
    for tail in (tails[1], tails[3]):
        x = tail.x + tail.width / 2
        vwire(top, "met3", x, tail.mid - 0.3, bar_two.top - 0.2, 0.6)
        via2(top, x, tail.mid)
        for bar in (bar_one, bar_two):
            y = bar.center().y
            via1(top, x, y)
            via2(top, x, y)

    # tail2 bus under the bottom row
    bus_y = 0.9
    for tail in (tails[0], tails[4]):
        vwire(top, "met2", tail.drains[0], bus_y, tail.mid)

    # Second pair, output sink and power-down NMOS
    second_pair, second_terms = device(layout, "comparator_second_pair", "nfet", 4, 2)
    sink, sink_terms = device(layout, "comparator_output_sink", "nfet", 1, 1)
    small_n, small_n_terms = device(layout, "comparator_switch_n", "nfet", 0.5, 0.5)

    # PMOS
    mirror_diode, mirror_diode_terms = device(layout, "comparator_mirror_in", "pfet", 6, 0.5,
                                              4, diode=True)
    mirror_out, mirror_out_terms = device(layout, "comparator_mirror_out", "pfet", 6, 0.5, 4)
    output_p, output_terms = device(layout, "comparator_output_source", "pfet", 6, 0.5)
    small_p, small_p_terms = device(layout, "comparator_switch_p", "pfet", 0.5, 0.5)
    bias_copy, bias_copy_terms = device(layout, "comparator_bias_copy", "pfet", 10, 2, 2)
    bias_diode, bias_diode_terms = device(layout, "comparator_bias_diode", "pfet", 10, 2, 2,
                                          diode=True)

    nwell_ring = (26.5, 12.6, 57.29, 25.29)
    tap_ring(top, *nwell_ring, "n")

    xm5 = pmos_row(top, mirror_diode, mirror_diode_terms, 27.59, 6, 0.5, 4)
    xm3 = nmos_row(top, second_pair, second_terms, xm5.drains[-1] - 2.435, 4, 2)
    xm6 = pmos_row(top, mirror_out, mirror_out_terms, xm5.x + xm5.width + 0.6, 6, 0.5, 4)
    xm4 = nmos_row(top, second_pair, second_terms, xm6.drains[-1] - 2.435, 4, 2)
    xm7 = pmos_row(top, output_p, output_terms, xm6.x + xm6.width + 1.4, 6, 0.5)
    xm8 = nmos_row(top, sink, sink_terms, xm7.drains[0] - 1.435, 1, 1)
    xpd3 = pmos_row(top, small_p, small_p_terms, xm7.x + xm7.width + 1.33, 0.5, 0.5)
    xpd4 = nmos_row(top, small_n, small_n_terms, xm8.x + xm8.width + 0.53, 0.5, 0.5)
    xmc = pmos_row(top, bias_copy, bias_copy_terms, xpd3.x + xpd3.width + 1.32, 10, 2, 2)
    xpd2 = nmos_row(top, small_n, small_n_terms, xmc.drains[0] - 0.935, 0.5, 0.5)
    xmb = pmos_row(top, bias_diode, bias_diode_terms, xmc.x + xmc.width + 0.6, 10, 2, 2)
    xip = pmos_row(top, small_p, small_p_terms, xmb.x + xmb.width + 1.2, 0.5, 0.5)
    xin = nmos_row(top, small_n, small_n_terms, xip.x, 0.5, 0.5)
    xpd1 = pmos_row(top, small_p, small_p_terms, xip.x + xip.width + 1.2, 0.5, 0.5)

    pmos = [xm5, xm6, xm7, xpd3, xmc, xmb, xip, xpd1]
    box(top, "nsdm", xm3.x - 0.125, NMOS_TOP - 4.125, xin.x + xin.width + 0.125,
        NMOS_TOP + 0.125)
    box(top, "psdm", xm5.x - 0.125, PMOS_GATE - 0.125, xpd1.x + xpd1.width + 0.125,
        PMOS_GATE + 10.125)

    # PMOS sources up to the ring
    # Close neighbours share one sheet, because Magic flags the deep 0.6 um notch
    # between two wide sheets under met1.3a.
    ring_inner = nwell_ring[3] - RING + 0.05
    for part in pmos:
        box(top, "met1", part.x, part.s.bottom, part.x + part.width, ring_inner)
    for left, right in ((xm5, xm6), (xmc, xmb)):
        box(top, "met1", left.x, left.s.bottom, right.x + right.width, ring_inner)

    # NMOS sources: vss to the ring, the second pair onto the tail2 bus
    for part in (xm8, xpd4, xpd2, xin):
        box(top, "met1", part.x, RING - 0.05, part.x + part.width, part.s.top)
    for part in (xm3, xm4):
        x = part.x + part.width / 2
        box(top, "met1", x - 0.16, bus_y - 0.16, x + 0.16, part.s.top)
        via1(top, x, bus_y)
    hwire(top, "met2", tails[0].drains[0] - 0.15, xm4.x + xm4.width / 2 + 0.16, bus_y, 0.3)

    # Gate straps joined in pairs
    box(top, "met1", xm5.g.right - 0.05, xm5.g.bottom, xm6.g.left + 0.05, xm5.g.top)
    box(top, "met1", xmc.g.right - 0.05, xmc.g.bottom, xmb.g.left + 0.05, xmc.g.top)

    # Channel tracks
    spans = {
        "nbias": (tail_left, xmc.drains[0] + 0.2),
        "first_p": (FIRST_P_X - 0.2, xm4.x + 0.8),
        "first_n": (FIRST_P_X - 0.2, xm4.x + 0.8),
        "second": (xm6.drains[-1] - 0.2, xpd3.drains[0] + 0.2),
        "out": (xm7.drains[0] - 0.2, xpd4.drains[0] + 0.2),
        "pd": (xpd4.x, xpd1.x + xpd1.width + 1.2),
        "pd_b": (xpd3.x, xpd1.x + 0.35),
        "ibias": (xmb.x + 0.13, xpd1.drains[0] + 0.2),
    }
    for name, (x0, x1) in spans.items():
        hwire(top, "met1", x0, x1, track(name), 0.3)

    # nbias: the sink's gate straight up, the copy's drain down to the power-down clamp
    box(top, "met1", xm8.x, xm8.g.bottom, xm8.x + xm8.width, track("nbias") + 0.15)
    vwire(top, "met2", xmc.drains[0], xpd2.mid, xmc.mid)
    via1(top, xmc.drains[0], track("nbias"))

    # First stage: verticals down to the channel, stubs up from the second pair's gates
    top_of_first = row_two_y - 5 + 0.2
    vwire(top, "met3", FIRST_P_X, track("first_p") - 0.3, top_of_first, 0.6)
    vwire(top, "met3", FIRST_N_X, track("first_n") - 0.3, top_of_first, 0.6)
    for x, name in ((FIRST_P_X, "first_p"), (FIRST_N_X, "first_n")):
        via2(top, x, track(name))
        via1(top, x, track(name))
    for part, name in ((xm3, "first_p"), (xm4, "first_n")):
        x = part.x + 0.5
        via1(top, x, part.g.center().y)
        vwire(top, "met2", x, part.g.center().y, track(name))
        via1(top, x, track(name))

    # mirror and second, drain to drain
    vwire(top, "met2", xm5.drains[-1], xm3.mid, xm5.mid)
    vwire(top, "met2", xm6.drains[-1], xm4.mid, xm6.mid)
    via1(top, xm6.drains[-1], track("second"))

    # Output stage gate from second
    jumper_x = xm7.x - 0.75
    box(top, "met1", jumper_x - 0.16, xm7.g.bottom, xm7.x + 0.05, xm7.g.top)
    via1(top, jumper_x, xm7.g.center().y)
    vwire(top, "met2", jumper_x, track("second"), xm7.g.center().y)
    via1(top, jumper_x, track("second"))

    # out: up from the sink to the track, then beside the output PMOS into its drain,
    # so out never runs along the gate that drives it
    out_x = xm7.drains[0]
    vwire(top, "met2", out_x, 0, track("out"))
    via1(top, out_x, track("out"))
    beside = xm7.x + xm7.width + 0.35
    vwire(top, "met2", beside, track("out"), xm7.mid + 0.13)
    via1(top, beside, track("out"))
    box(top, "met2", out_x - 0.1, xm7.mid - 0.13, beside + 0.15, xm7.mid + 0.13)
    vwire(top, "met2", xpd4.drains[0], xpd4.mid, track("out"))
    via1(top, xpd4.drains[0], track("out"))

    # Power-down clamp on second
    vwire(top, "met2", xpd3.drains[0], track("second"), xpd3.mid)
    via1(top, xpd3.drains[0], track("second"))

    # pd_b from the inverter to the PMOS clamps
    vwire(top, "met2", xip.drains[0], xin.mid, xip.mid)
    via1(top, xip.drains[0], track("pd_b"))
    for part in (xpd3, xpd1):
        x = part.x + 0.15
        via1(top, x, part.g.center().y)
        vwire(top, "met2", x, track("pd_b"), part.g.center().y)
        via1(top, x, track("pd_b"))

    # pd into the NMOS clamps and the inverter
    for part in (xpd4, xpd2):
        x = part.x + 0.15
        via1(top, x, part.g.center().y)
        vwire(top, "met2", x, part.g.center().y, track("pd"))
        via1(top, x, track("pd"))
    pd_gate_x = xip.x + 0.15
    vwire(top, "met2", pd_gate_x, xin.g.center().y, xip.g.center().y)
    for y in (xin.g.center().y, track("pd"), xip.g.center().y):
        via1(top, pd_gate_x, y)

    # ibias: diode gate down to the track, clamp drain down to it
    jumper_x = xmb.x + 0.33
    via1(top, jumper_x, xmb.g.center().y)
    vwire(top, "met2", jumper_x, track("ibias"), xmb.g.center().y)
    via1(top, jumper_x, track("ibias"))
    vwire(top, "met2", xpd1.drains[0], track("ibias"), xpd1.mid)
    via1(top, xpd1.drains[0], track("ibias"))

    # Loads in their own ring, above the PMOS
    strip, strip_terms = res_strip(layout, "comparator_load", STRIP_W, STRIP_L)
    load_ring = (26.5, 26.1, 40.3, 59.86)
    tap_ring(top, *load_ring, "p")
    strip_base = 29.27
    pitch = res_pitch(STRIP_W)
    first_strip = load_ring[0] + RING + 1.0 + STRIP_W / 2
    heads = []
    for index in range(len(LOADS)):
        trans = place(top, strip, first_strip + index * pitch, strip_base)
        heads.append(tuple(strip_terms[end].transformed(trans).box for end in "ab"))

    def head_x(index):
        return heads[index][0].center().x

    bottom_y = heads[0][0].center().y
    top_y = heads[0][1].center().y

    # Dummy strips onto the ring
    for end in (heads[0], heads[-1]):
        for head in end:
            if end is heads[0]:
                box(top, "met1", load_ring[0] + RING - 0.05, head.bottom, head.right, head.top)
            else:
                box(top, "met1", head.left, head.bottom, load_ring[2] - RING + 0.05, head.top)

    # Series links: neighbours on met1, across two strips on met2
    def neighbours(index, end):
        left, right = heads[index][end], heads[index + 1][end]
        box(top, "met1", left.left, left.bottom, right.right, left.top)

    def across(first, last, y):
        hwire(top, "met2", head_x(first) - 0.16, head_x(last) + 0.16, y)
        via1(top, head_x(first), y)
        via1(top, head_x(last), y)

    across(1, 4, top_y)
    across(5, 8, top_y)
    neighbours(2, 1)
    neighbours(6, 1)
    neighbours(4, 0)
    neighbours(7, 0)
    across(3, 6, bottom_y)

    # first_p and first_n in at the bottom heads, equal lengths
    feed_p, feed_n = bottom_y - 0.45, bottom_y + 0.45
    hwire(top, "met2", FIRST_P_X - 0.2, head_x(1) + 0.16, feed_p)
    via2(top, FIRST_P_X, feed_p)
    via1(top, head_x(1), feed_p)
    hwire(top, "met2", FIRST_N_X - 0.2, head_x(2) + 0.16, feed_n)
    via2(top, FIRST_N_X, feed_n)
    via1(top, head_x(2), feed_n)
    box(top, "met2", FIRST_N_X - 0.2, feed_n, FIRST_N_X + 0.2, drain_track_one["B"])

    # vdd end of both chains down to the n-well ring
    ring_top_y = nwell_ring[3] - RING / 2
    vwire(top, "met2", head_x(8), ring_top_y, bottom_y)
    via1(top, head_x(8), bottom_y)
    via1(top, head_x(8), ring_top_y)

    # Outer ring
    width, height = 58.38, 60.69
    tap_ring(top, 0, 0, width, height, "p")

    # Inner p rings onto the outer ring, implant closed where they run close
    box(top, "psdm", RING, pair_ring[1] - 0.125, pair_ring[0], pair_ring[3] + 0.125)
    box(top, "psdm", load_ring[0] - 0.125, load_ring[3], load_ring[2] + 0.125, height - RING)
    middle = 40.0
    box(top, "met1", RING - 0.05, middle, pair_ring[0] + 0.05, middle + 1)
    box(top, "met1", pair_ring[2] - 0.05, middle, load_ring[0] + 0.05, middle + 1)
    box(top, "met1", 10, pair_ring[3] - 0.05, 11, height - RING + 0.05)
    box(top, "met1", 33, load_ring[3] - 0.05, 34, height - RING + 0.05)

    # Ports
    ibias_x = xmb.drains[0]
    vwire(top, "met2", ibias_x, xmb.mid, height)
    vdd_x = 45.0
    vwire(top, "met2", vdd_x, ring_top_y, height)
    via1(top, vdd_x, ring_top_y)
    pd_x = xpd1.x + xpd1.width + 1.0
    vwire(top, "met2", pd_x, 0, track("pd"))
    via1(top, pd_x, track("pd"))

    def port(metal, name, x, y, half_x, half_y):
        pin = db.DBox(x - half_x, y - half_y, x + half_x, y + half_y)
        label(top, metal, name, x, y, pin)

    port("met2", "inp", 0.15, inp_y, 0.15, 0.16)
    port("met2", "inn", 0.15, inn_y, 0.15, 0.16)
    port("met2", "out", out_x, 0.15, 0.15, 0.15)
    port("met2", "pd", pd_x, 0.15, 0.15, 0.15)
    port("met2", "ibias", ibias_x, height - 0.15, 0.15, 0.15)
    port("met2", "vdd", vdd_x, height - 0.15, 0.15, 0.15)
    port("met1", "vss", 0.145, 20.0, 0.145, 0.145)
    return top
