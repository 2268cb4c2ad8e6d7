"""Bias generator: unit mirror rows, resistor array, start-up and power-down."""

import math

import klayout.db as db

from layout.devices import box, label, mosfet, place, res_pitch, res_strip, tap_ring

RING = 0.4            # tap ring width
WIRE = 0.3            # met1 and met2 wire width
PAD = 0.32            # via1 landing on both metals
GAP = 0.7             # diffusion to diffusion within a row, for 0.38 between implants

# Resistor strips, as in the schematic
RES_W = 0.35
R1_L = 7.765
RA_L = 12.745
RB_L = 12.765

# Heights (um), block origin at the p-tap ring's outer corner
ROW_N = 2.16          # NMOS diffusion bottom
DEGEN_Y = 1.05
BUS_Y = {"comp_ibias": 7.2, "ota_ibias": 7.9, "pd": 8.6, "pbias": 9.3,
         "nbias": 10.0, "divider_top": 10.7, "iprog": 11.4}
NRING_Y0 = 12.1
ROW_P = 17.45         # PMOS diffusion top, row mirrored so its gates face the channel
NRING_Y1 = 18.4
TOP = 19.5
RES_Y = 3.3           # body bottom of every strip
SMALL_N_Y = 4.5
SMALL_P_PDB_Y = 15.2


class Wiring:
    """Draws wires and vias, and keeps the met2 verticals to check clearances."""

    def __init__(self, cell):
        self.cell = cell
        self.verticals = []

    def via1(self, x, y):
        box(self.cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for metal in ("met1", "met2"):
            box(self.cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def hwire(self, metal, x0, x1, y, width=WIRE):
        left, right = sorted((x0, x1))
        box(self.cell, metal, left - width / 2, y - width / 2, right + width / 2, y + width / 2)

    def vwire(self, metal, x, y0, y1, width=WIRE):
        bottom, top = sorted((y0, y1))
        box(self.cell, metal, x - width / 2, bottom - width / 2, x + width / 2, top + width / 2)

    def riser(self, net, x, y0, y1, via_start=True, via_end=True):
        """met2 vertical from y0 to y1 with a via1 at either end."""
        self.vwire("met2", x, y0, y1)
        if via_start:
            self.via1(x, y0)
        if via_end:
            self.via1(x, y1)
        bottom, top = sorted((y0, y1))
        self.verticals.append((net, x, bottom, top))

    def free_x(self, net, y0, y1, start, stop, step=0.05):
        """First x from start towards stop where a riser clears every other net's."""
        bottom, top = sorted((y0, y1))
        count = int(round(abs(stop - start) / step))
        sign = 1 if stop >= start else -1
        for index in range(count + 1):
            x = start + sign * index * step
            if all(other == net or top + 0.5 < b or bottom - 0.5 > t or abs(x - ox) >= PAD + 0.14
                   for other, ox, b, t in self.verticals):
                return x
        raise ValueError(f"bias: no room for a {net} riser between x {start} and {stop}")

    def check(self):
        for index, (net, x, bottom, top) in enumerate(self.verticals):
            for other, ox, b, t in self.verticals[index + 1:]:
                if other != net and abs(x - ox) < PAD + 0.14 and not (top + 0.5 < b or bottom - 0.5 > t):
                    raise ValueError(f"bias: {net} and {other} risers clash at x {x:.3f}, {ox:.3f}")


def row(cell, unit, names, x0, y, pitch, mirror):
    """Places one unit a name along a row; returns name -> (x, terminals, transformation)."""
    placed = {}
    for index, name in enumerate(names):
        x = x0 + index * pitch
        trans = place(cell, unit[0], x, y, 0, mirror)
        placed[f"{name}@{index}" if name == "dummy" else name] = (
            x, {key: terminal.transformed(trans) for key, terminal in unit[1].items()}, trans)
    return placed


def tie_dummy(cell, trans, length):
    """Gate and drain of a one-finger device onto its source strap."""
    for piece in (db.DBox(0.015, 3.9, 0.275, 4.3),
                  db.DBox(length + 0.305, -0.3, length + 0.565, 0.1)):
        moved = trans * piece
        box(cell, "met1", moved.left, moved.bottom, moved.right, moved.top)


def bridge(cell, metal, first, second):
    """Fills the gap between two terminals' boxes at their common height."""
    bottom = max(first.box.bottom, second.box.bottom)
    top = min(first.box.top, second.box.top)
    left, right = sorted((first.box.right, second.box.left))
    box(cell, metal, left - 0.01, bottom, right + 0.01, top)


def even(value):
    """Rounds up to 0.01 um."""
    return math.ceil(round(value * 100, 6)) / 100


def middle(terminal):
    return terminal.box.center().x, terminal.box.center().y


def draw(layout):
    top = layout.create_cell("bias")
    wiring = Wiring(top)

    # Unit devices
    punit = mosfet(layout, "bias_pfet_unit", "pfet", 4, 2)
    nunit = mosfet(layout, "bias_nfet_unit", "nfet", 4, 4)
    psmall = mosfet(layout, "bias_pfet_small", "pfet", 0.5, 0.5)
    nsmall = mosfet(layout, "bias_nfet_small", "nfet", 0.5, 0.5)
    nkick = mosfet(layout, "bias_nfet_kick", "nfet", 1, 0.5)
    nlong = mosfet(layout, "bias_nfet_long", "nfet", 0.5, 1)
    p_width, n_width = 2 + 0.58, 4 + 0.58

    # PMOS row, MP1 and MP2 alternated about MP4 in the centre
    p_names = ["dummy", "XMP3_1", "XMP1_1", "XMP2_1", "XMP1_2", "XMP2_2", "XMP3_2", "XMP1_3", "XMP4",
               "XMP2_3", "XMP3_3", "XMP2_4", "XMP1_4", "XMP2_5", "XMP1_5", "XMP3_4", "dummy"]
    prow = row(top, punit, p_names, 2.0, ROW_P, p_width + GAP, True)
    p_drain = {"XMP1": "nbias", "XMP2": "pbias", "XMP3": "divider_top", "XMP4": "iprog"}

    # NMOS row, XMN1 in the middle of the four XMN2
    n_names = ["dummy", "XMN3", "XMN4_1", "XMN2_1", "XMN2_2", "XMN1", "XMN2_3", "XMN2_4", "XMN4_2",
               "XMN5", "dummy"]
    nrow = row(top, nunit, n_names, 1.4, ROW_N, n_width + GAP, False)

    # Start-up and power-down devices at the rows' right end
    n_end = list(nrow.values())[-1][0] + n_width
    small_x = n_end + 0.8
    small_n = {}
    x = small_x
    for name, unit, width in (("XPD2", nsmall, 1.08), ("XIN", nsmall, 1.08), ("XS2", nkick, 1.08),
                              ("XS1", nkick, 1.08), ("XS4", nlong, 1.58)):
        trans = place(top, unit[0], x, ROW_N, 0, False)
        small_n[name] = (x, {k: t.transformed(trans) for k, t in unit[1].items()}, trans)
        x += width + 0.8
    small_n_end = x - 0.8

    # XS3 sits right above XS4, so kick is one straight riser
    small_p = {}
    kick_x = small_n["XS4"][1]["d"].box.center().x
    for name, x in (("XIP", small_x), ("XPD1", kick_x - 0.935 - 1.88), ("XS3", kick_x - 0.935)):
        trans = place(top, psmall[0], x, ROW_P, 0, True)
        small_p[name] = (x, {k: t.transformed(trans) for k, t in psmall[1].items()}, trans)

    # Resistor array: dummy, R1, RA, RB, dummy
    pitch = res_pitch(RES_W)
    strips = [("dummy", R1_L)] + [(f"XR1_{i}", R1_L) for i in (1, 2)]
    strips += [(f"XRA_{i}", RA_L) for i in range(1, 8)] + [(f"XRB_{i}", RB_L) for i in range(1, 16)]
    strips += [("dummy", RB_L)]
    res_cells = {}
    nring_x1 = even(small_n_end + 1.0)
    gutter = nring_x1 + 0.9
    res_x0 = gutter + 1.3
    res = []
    for index, (name, length) in enumerate(strips):
        if length not in res_cells:
            res_cells[length] = res_strip(layout, f"bias_res_{len(res_cells)}", RES_W, length)
        cell, terminals = res_cells[length]
        trans = place(top, cell, res_x0 + index * pitch, RES_Y)
        res.append((name, {k: t.transformed(trans) for k, t in terminals.items()}))
    right = even(res_x0 + (len(strips) - 1) * pitch + 0.635 + 0.7 + RING)

    # Rings
    tap_ring(top, 0, 0, right, TOP, "p", RING)
    tap_ring(top, 1.2, NRING_Y0, nring_x1, NRING_Y1, "n", RING)

    # PMOS straps: sources into the ring's top side, gates joined past the dummies
    p_list = list(prow.items())
    for (name, (x, t, trans)), (next_name, (nx, nt, _)) in zip(p_list, p_list[1:]):
        bridge(top, "met1", t["s"], nt["s"])
        if not name.startswith("dummy") and not next_name.startswith("dummy"):
            bridge(top, "met1", t["g"], nt["g"])
    last_p = p_list[-1][1][1]
    box(top, "met1", last_p["s"].box.right - 0.01, last_p["s"].box.bottom, small_x + 0.01, last_p["s"].box.top)
    for name, (x, t, trans) in prow.items():
        if name.startswith("dummy"):
            tie_dummy(top, trans, 2)
            continue
        dx, dy = middle(t["d"])
        net = p_drain[name.split("_")[0]]
        if net == "pbias":
            wiring.riser(net, dx, dy, middle(t["g"])[1], via_start=False)
        else:
            wiring.riser(net, dx, dy, BUS_Y[net], via_start=False)

    # NMOS straps: sources by net, gates of the nbias devices joined
    n_source = {name: ("degen" if name.startswith("XMN2") else "vss") for name in nrow}
    n_list = list(nrow.items())
    for (name, (x, t, trans)), (next_name, (nx, nt, _)) in zip(n_list, n_list[1:]):
        if n_source[name] == n_source[next_name]:
            bridge(top, "met1", t["s"], nt["s"])
        if all(not n.startswith("dummy") and n != "XMN3" for n in (name, next_name)):
            bridge(top, "met1", t["g"], nt["g"])
    for name, (x, t, trans) in nrow.items():
        if name.startswith("dummy"):
            tie_dummy(top, trans, 4)
            continue
        dx, dy = middle(t["d"])
        gate_y = middle(t["g"])[1]
        if name in ("XMN1", "XMN3"):
            wiring.riser("nbias" if name == "XMN1" else "divider_top", dx, dy, gate_y, via_start=False)
        elif name.startswith("XMN2"):
            wiring.riser("pbias", dx, dy, BUS_Y["pbias"], via_start=False)
        elif name.startswith("XMN4"):
            wiring.riser("ota_ibias", dx, dy, BUS_Y["ota_ibias"], via_start=False)
        elif name == "XMN5":
            wiring.riser("comp_ibias", dx, dy, BUS_Y["comp_ibias"], via_start=False)

    # Sources: the left vss group into the ring, degen down to its bus, the rest jumps the bus
    first_n = nrow["dummy@0"][1]["s"].box
    box(top, "met1", RING - 0.01, first_n.bottom, first_n.left + 0.01, first_n.top)
    strap_y = first_n.center().y
    degen_x = []
    for name, (x, t, trans) in nrow.items():
        if name.startswith("XMN2"):
            cx = t["s"].box.center().x
            wiring.vwire("met1", cx, DEGEN_Y, strap_y)
            degen_x.append(cx)
    last_n = n_list[-1][1][1]["s"].box
    box(top, "met1", last_n.right - 0.01, last_n.bottom, small_x + 0.01, last_n.top)
    for name in ("XMN1", "XMN5"):
        cx = nrow[name][1]["s"].box.center().x - 1.0
        wiring.riser("vss", cx, strap_y, RING / 2)

    # Diode gates to the channel
    mn1_gate = nrow["XMN1"][1]["g"].box
    x_nbias = wiring.free_x("nbias", mn1_gate.center().y, BUS_Y["nbias"], mn1_gate.center().x,
                            mn1_gate.left + 0.3)
    wiring.riser("nbias", x_nbias, mn1_gate.center().y, BUS_Y["nbias"])
    mn3_gate = nrow["XMN3"][1]["g"].box
    x_div = wiring.free_x("divider_top", mn3_gate.center().y, BUS_Y["divider_top"], mn3_gate.center().x,
                          mn3_gate.left + 0.3)
    wiring.riser("divider_top", x_div, mn3_gate.center().y, BUS_Y["divider_top"])
    p_gate = prow["XMP2_3"][1]["g"].box
    x_pbias = wiring.free_x("pbias", p_gate.center().y, BUS_Y["pbias"], p_gate.center().x, p_gate.left + 0.3)
    wiring.riser("pbias", x_pbias, p_gate.center().y, BUS_Y["pbias"])

    # Start-up PMOS: sources on the row's strap, XPD1 and XS3 share pd_b on the gate
    ip, pd1, s3 = (small_p[n][1] for n in ("XIP", "XPD1", "XS3"))
    bridge(top, "met1", ip["s"], pd1["s"])
    bridge(top, "met1", pd1["s"], s3["s"])
    bridge(top, "met1", pd1["g"], s3["g"])
    wiring.riser("pd", ip["g"].box.left + 0.4, ip["g"].box.center().y, BUS_Y["pd"])
    wiring.riser("pbias", middle(pd1["d"])[0], middle(pd1["d"])[1], BUS_Y["pbias"], via_start=False)

    # Start-up NMOS: sources on the row's strap except XS1, which sits on kick_tail
    pd2, inv, s2, s1, s4 = (small_n[n][1] for n in ("XPD2", "XIN", "XS2", "XS1", "XS4"))
    for first, second in ((pd2, inv), (inv, s2)):
        bridge(top, "met1", first["s"], second["s"])
    bridge(top, "met1", pd2["g"], inv["g"])
    wiring.riser("vss", (inv["s"].box.right + s2["s"].box.left) / 2, strap_y, RING / 2)
    wiring.riser("vss", s4["s"].box.center().x, strap_y, RING / 2)
    wiring.riser("pd", pd2["g"].box.left + 0.4, pd2["g"].box.center().y, BUS_Y["pd"])
    wiring.riser("nbias", middle(pd2["d"])[0], middle(pd2["d"])[1], BUS_Y["nbias"], via_start=False)
    wiring.riser("nbias", s4["g"].box.left + 0.4, s4["g"].box.center().y, BUS_Y["nbias"])
    wiring.riser("pbias", middle(s1["d"])[0], middle(s1["d"])[1], BUS_Y["pbias"], via_start=False)

    # kick_tail: XS2's drain strap carried over to XS1's source strip
    tail_y = middle(s2["d"])[1]
    tail_x = s1["s"].box.left + 0.145
    box(top, "met2", middle(s2["d"])[0], tail_y - 0.13, tail_x + 0.16, tail_y + 0.13)
    wiring.via1(tail_x, tail_y)

    # kick is kept short and away from pd_b. Its wiring and any coupling from pd_b
    # lengthen the one-shot, and the start-up overshoot grows with them.
    wiring.riser("kick", kick_x, middle(s4["d"])[1], middle(s3["d"])[1], via_start=False, via_end=False)
    kick_gate = s1["g"].box.left + 0.4
    wiring.riser("kick", kick_gate, s1["g"].box.center().y, SMALL_N_Y)
    wiring.via1(kick_x, SMALL_N_Y)
    wiring.hwire("met1", kick_gate, kick_x, SMALL_N_Y)

    pdb_gate = s2["g"].box.left + 0.4
    wiring.riser("pd_b", middle(ip["d"])[0], middle(ip["d"])[1], SMALL_P_PDB_Y, via_start=False)
    wiring.riser("pd_b", pd1["g"].box.left + 0.4, pd1["g"].box.center().y, SMALL_P_PDB_Y)
    wiring.riser("pd_b", middle(inv["d"])[0], middle(inv["d"])[1], SMALL_N_Y, via_start=False)
    wiring.riser("pd_b", pdb_gate, s2["g"].box.center().y, SMALL_N_Y)
    pdb_x = wiring.free_x("pd_b", SMALL_N_Y, SMALL_P_PDB_Y, pdb_gate - 0.5, middle(inv["d"])[0])
    wiring.riser("pd_b", pdb_x, SMALL_N_Y, SMALL_P_PDB_Y)
    wiring.hwire("met1", middle(inv["d"])[0], pdb_gate, SMALL_N_Y)
    wiring.hwire("met1", middle(ip["d"])[0], max(pdb_x, pd1["g"].box.left + 0.4), SMALL_P_PDB_Y)

    # Channel buses, ports on the left edge
    bus_ends = {net: [] for net in BUS_Y}
    for net, x, bottom, top_y in wiring.verticals:
        for y in (bottom, top_y):
            if net in BUS_Y and abs(y - BUS_Y[net]) < 1e-6:
                bus_ends[net].append(x)
    bus_ends["divider_top"].append(gutter)
    port_x = 1.0
    for net in ("iprog", "ota_ibias", "comp_ibias", "pd"):
        bus_ends[net].append(port_x)
        wiring.via1(port_x, BUS_Y[net])
        box(top, "met2", 0, BUS_Y[net] - WIRE / 2, port_x, BUS_Y[net] + WIRE / 2)
        label(top, "met2", net, 0.15, BUS_Y[net],
              db.DBox(0, BUS_Y[net] - WIRE / 2, 0.3, BUS_Y[net] + WIRE / 2))
    for net, xs in bus_ends.items():
        wiring.hwire("met1", min(xs), max(xs), BUS_Y[net])

    # Supplies
    wiring.via1(1.4, 15.0)
    box(top, "met2", 0, 15.0 - WIRE / 2, 1.4, 15.0 + WIRE / 2)
    label(top, "met2", "vdd", 0.15, 15.0, db.DBox(0, 15.0 - WIRE / 2, 0.3, 15.0 + WIRE / 2))
    label(top, "met1", "vss", 0.2, 5.0, db.DBox(0, 4.8, RING, 5.2))

    # Resistor series joins on met1
    heads = {name: t for name, t in res}

    def join(first, second, end):
        bridge(top, "met1", heads[first][end], heads[second][end])

    join("XR1_1", "XR1_2", "b")
    for i in range(1, 7):
        join(f"XRA_{i}", f"XRA_{i + 1}", "a" if i % 2 else "b")
    join("XRA_7", "XRB_1", "a")
    for i in range(1, 15):
        join(f"XRB_{i}", f"XRB_{i + 1}", "b" if i % 2 else "a")

    # Resistor ends: vss into the ring, degen over the dummy on met2, divider_top from the gutter
    def to_ring(terminal, up):
        area = terminal.box
        if up:
            box(top, "met1", area.left, area.top - 0.01, area.right, TOP - RING + 0.01)
        else:
            box(top, "met1", area.left, RING - 0.01, area.right, area.bottom + 0.01)

    to_ring(res[0][1]["a"], False)
    to_ring(res[0][1]["b"], True)
    to_ring(res[-1][1]["a"], False)
    to_ring(res[-1][1]["b"], True)
    to_ring(heads["XR1_2"]["a"], False)
    to_ring(heads["XRB_15"]["b"], True)

    degen_end = res_x0 - 0.9
    wiring.hwire("met1", min(degen_x), degen_end, DEGEN_Y)
    wiring.via1(degen_end, DEGEN_Y)
    r1_head = heads["XR1_1"]["a"].box
    head_y = r1_head.bottom + 0.4
    wiring.hwire("met2", degen_end, r1_head.center().x, DEGEN_Y)
    wiring.riser("degen", r1_head.center().x, DEGEN_Y, head_y, via_start=False)

    ra_head = heads["XRA_1"]["b"].box
    div_y = ra_head.center().y
    wiring.riser("divider_top", gutter, BUS_Y["divider_top"], div_y, via_end=False)
    wiring.hwire("met2", gutter, ra_head.center().x, div_y)
    wiring.via1(ra_head.center().x, div_y)

    # vsref at the bottom edge, from the join of the two strings
    joint = heads["XRA_7"]["a"].box
    vsref_x = (joint.right + heads["XRB_1"]["a"].box.left) / 2
    vsref_y = joint.bottom + 0.4
    wiring.via1(vsref_x, vsref_y)
    box(top, "met2", vsref_x - WIRE / 2, 0, vsref_x + WIRE / 2, vsref_y)
    label(top, "met2", "vsref", vsref_x, 0.15, db.DBox(vsref_x - WIRE / 2, 0, vsref_x + WIRE / 2, 0.3))

    wiring.check()
    return top
