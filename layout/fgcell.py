"""Floating-gate cell: switches, Minj and Mread under the MIM, Mtun along the top edge."""

import klayout.db as db

from layout.devices import LICON, LICON_PITCH, MCON, MCON_PITCH, box, cuts, label, mim_cap, mosfet, place

WIDTH = 15.5          # pitch: capm 14 + 2 x 0.14 of met3 + 1.22 to the next plate (capm.2b 1.2)

# srcbus is the loop's source node, whose capacitance sets the loop's second
# pole. It runs narrow and alone, so everything above it is lifted by RISE
# (um) to leave it 0.7 um of space on either side.
RISE = 0.8
# The MIM and its plate sit LIFT (um) higher, so that srcbus passes 0.68 um
# below the plate's edge instead of under it: 0.24 fF to cg a cell, not 0.71.
LIFT = 2.0
HEIGHT = 16.9 + RISE + LIFT

WIRE = 0.3            # met1 buses
STUB = 0.26           # met1 and met2 jumpers
PAD = 0.32            # via1 landing, both metals
PAD2 = 0.37           # via2 landing on met2
SD = 0.29

# Bus centres (met1, edge to edge)
VSS_RAIL = (0.05, 0.5)
BUS_Y = {"srcbus": 0.5 + (RISE + 0.9) / 2, "vcg_read": 1.4 + RISE, "cgbus": 1.9 + RISE, "vdd": 2.4 + RISE,
         "drn": 6.0 + RISE, "vread": 6.5 + RISE}
BUS_WIDTH = {"srcbus": 0.14, "vcg_read": 0.2}
SEL_Y = 5.08 + RISE   # met1 line
SEL_B_Y = 5.55 + RISE  # met2 line
SRC_JOIN_Y = 5.08 + RISE  # met2, Msrc and Mgnd drains

# Switch row: diffusion bottom, nFETs and pFETs as (name, kind, w, nf, x, flipped)
ROW_Y = 3.25 + RISE
SWITCHES = [
    # Msrc narrow: eight of them hang on srcbus, and the selected one drops
    # only 3 to 7 mV at 1 uA, inside the loop
    ("XMsrc", "nfet", 0.42, 1, 2.215, False),
    ("XMgnd", "nfet", 0.42, 1, 3.545, True),
    ("XMseln", "nfet", 0.5, 1, 4.875, False),
    ("XMcgn", "nfet", 1.0, 1, 6.205, False),
    ("XMrdn", "nfet", 0.42, 1, 7.535, False),
    ("XMrdp", "pfet", 1.0, 1, 8.85, False),
    ("XMselp", "pfet", 1.0, 1, 10.18, False),
    ("XMcgp", "pfet", 1.0, 4, 12.55, False),
]
SEL_X = 1.5           # sel riser from the bottom edge
VDD_WELL = (8.67, 2.075 + RISE, 11.09, ROW_Y + 1.0 + 0.68)
# Mcgp sits in a well of its own on cg, 1.28 clear of the vdd well (nwell.2a),
# with its tap at its right
CG_TAP_X = 12.55 + 2.05 + 0.27
CG_WELL = (12.37, ROW_Y - 0.68, CG_TAP_X + SD + 0.18, ROW_Y + 1.0 + 0.68)

# High-voltage row
HV_Y = 7.63 + RISE    # diffusion bottom of Minj and Mread
HV_WELL_BOTTOM = HV_Y - 0.68
MINJ_X = 1.33
MREAD_X = 6.13
RPROBE_X = 4.8        # li strip centre
RPROBE_Y = 7.6 + RISE  # body bottom
RPROBE_L = 2.4
RPROBE_W = 0.3
SRC_LINK_Y = (10.05 + RISE, 10.35 + RISE)
SRC_RISER_X = 3.6

# Floating gate
FG_Y = 11.0 + RISE    # met1 join
FG_RISER_X = 3.0
ISLAND_Y = 15.95 + LIFT   # met3 bottom: 1.2 over the bottom plate, 1.34 over capm

# Tunnelling row
VTUN_WELL_BOTTOM = 12.35 + RISE   # 2.0 over the HV wells below
MTUN_X = 4.5
MTUN_TOP = VTUN_WELL_BOTTOM + 0.68 + 2.0   # diffusion top (the device is mirrored)

# MIM
CAPM = (0.75, 0.6 + LIFT)   # lower left corner of capm
CAP_SIDE = 14.0
PLATE_BOTTOM = CAPM[1] - 0.5   # met3 below capm, where the cg via2s land
CG_VIA2_Y = CAPM[1] - 0.25


def hwire(cell, metal, x0, x1, y, width=WIRE):
    left, right = sorted((x0, x1))
    return box(cell, metal, left, y - width / 2, right, y + width / 2)


def vwire(cell, metal, x, y0, y1, width=STUB):
    bottom, top = sorted((y0, y1))
    return box(cell, metal, x - width / 2, bottom, x + width / 2, top)


def via1(cell, x, y, m1=(PAD, STUB), m2=(STUB, PAD)):
    """via1 with its landings, given as (x size, y size) for each metal."""
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
    box(cell, "met2", x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)


def via2(cell, x, y, m3=0.37, m2=(PAD2, PAD2)):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)
    if m3:
        box(cell, "met3", x - m3 / 2, y - m3 / 2, x + m3 / 2, y + m3 / 2)


def tap(cell, kind, x0, y0, x1, y1):
    """A contacted tap strip 0.29 across, along its longer side: diffusion,
    implant, licons, li, mcons and met1. Returns the met1 box.

    kind "p" (substrate, psdm) or "n" (in an n-well, nsdm). The caller draws
    the well round an n tap, and hvi round a high-voltage one (hv_well).
    """
    box(cell, "tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    across_x = (x1 - x0) < (y1 - y0)
    if across_x:
        cx = (x0 + x1) / 2
        rows = cuts(y0 + 0.12, y1 - 0.12, LICON, LICON_PITCH)
        for cy in rows:
            box(cell, "licon", cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
        li0, li1 = rows[0] - LICON / 2 - 0.08, rows[-1] + LICON / 2 + 0.08
        box(cell, "li", cx - 0.085, li0, cx + 0.085, li1)
        mrows = cuts(li0, li1, MCON, MCON_PITCH)
        for cy in mrows:
            box(cell, "mcon", cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
        return box(cell, "met1", cx - 0.13, mrows[0] - MCON / 2 - 0.06, cx + 0.13, mrows[-1] + MCON / 2 + 0.06)
    cy = (y0 + y1) / 2
    cols = cuts(x0 + 0.12, x1 - 0.12, LICON, LICON_PITCH)
    for cx in cols:
        box(cell, "licon", cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
    li0, li1 = cols[0] - LICON / 2 - 0.08, cols[-1] + LICON / 2 + 0.08
    box(cell, "li", li0, cy - 0.085, li1, cy + 0.085)
    mcols = cuts(li0, li1, MCON, MCON_PITCH)
    for cx in mcols:
        box(cell, "mcon", cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
    return box(cell, "met1", mcols[0] - MCON / 2 - 0.06, cy - 0.13, mcols[-1] + MCON / 2 + 0.06, cy + 0.13)


def hv_well(cell, x0, y0, x1, y1):
    box(cell, "nwell", x0, y0, x1, y1)
    box(cell, "hvi", x0, y0, x1, y1)


class Placed:
    """A mosfet placed in the top cell; strip and strap positions in top-cell um."""

    def __init__(self, top, kind, w, l, nf, x, y, flipped=False, mirrored=False, name=None):
        self.cell, self.terminals = mosfet(top.layout(), name, kind, w, l, nf)
        self.w, self.l, self.nf = w, l, nf
        self.width = nf * l + (nf + 1) * SD
        self.x, self.y, self.flipped, self.mirrored = x, y, flipped, mirrored
        if flipped:
            self.trans = place(top, self.cell, x + self.width, y, 180, True)
        else:
            self.trans = place(top, self.cell, x, y, 0, mirrored)

    def strip(self, index):
        """x of one source/drain strip, counted from the device's own left."""
        return (self.trans * db.DPoint(index * (self.l + SD) + SD / 2, 0)).x

    def box(self, terminal):
        return self.terminals[terminal].transformed(self.trans).box

    def mid(self, terminal):
        return self.box(terminal).center().y


def draw(layout):
    top = layout.create_cell("fgcell")
    W, H = WIDTH, HEIGHT

    # MIM: capm over most of the cell, its met3 plate reaching down to the cg via2s
    mim, mim_terms = mim_cap(layout, "fgcell_ccg", CAP_SIDE, CAP_SIDE)
    place(top, mim, CAPM[0], CAPM[1])
    plate = mim_terms["bottom"].box.moved(db.DVector(*CAPM))
    box(top, "met3", plate.left, PLATE_BOTTOM, plate.right, plate.top)
    plate_m4 = mim_terms["top"].box.moved(db.DVector(*CAPM))

    # vss rail on a p-tap along the bottom edge
    hwire(top, "met1", 0, W, sum(VSS_RAIL) / 2, VSS_RAIL[1] - VSS_RAIL[0])
    tap(top, "p", 0.135, 0.13, W - 0.135, 0.42)
    box(top, "psdm", 0, 0.005, W, 0.545)

    # Buses
    for name, y in BUS_Y.items():
        hwire(top, "met1", 0, W, y, BUS_WIDTH.get(name, WIRE))
    # vdd well tap under the vdd bus
    box(top, "nwell", *VDD_WELL)
    tap(top, "n", VDD_WELL[0] + 0.18, BUS_Y["vdd"] - 0.145, VDD_WELL[2] - 0.18, BUS_Y["vdd"] + 0.145)
    box(top, "nwell", *CG_WELL)

    # Switch row
    dev = {}
    for name, kind, w, nf, x, flipped in SWITCHES:
        dev[name] = Placed(top, kind, w, 0.15, nf, x, ROW_Y, flipped=flipped, name=f"fgcell_{name}")
    # One implant over each half of the row (nsdm.1, psdm.1: 0.38 between pieces)
    for kind, implant in (("nfet", "nsdm"), ("pfet", "psdm")):
        row = [dev[name] for name, k, *_ in SWITCHES if k == kind]
        tallest = max(d.w for d in row)
        box(top, implant, row[0].x - 0.125, ROW_Y - 0.125, row[-1].x + row[-1].width + 0.125, ROW_Y + tallest + 0.125)

    # Mcgp's well on cg: its tap joins the drain strap
    cg_tap = tap(top, "n", CG_TAP_X, ROW_Y, CG_TAP_X + SD, ROW_Y + dev["XMcgp"].w)
    cg_strap = dev["XMcgp"].box("d")
    tap_x, tap_y = cg_tap.center().x, cg_strap.center().y
    box(top, "met2", cg_strap.right - 0.01, cg_strap.bottom, tap_x + PAD / 2, cg_strap.top)
    via1(top, tap_x, tap_y, m1=(STUB, PAD), m2=(PAD, cg_strap.height()))

    def source_x(name):
        d = dev[name]
        return d.strip(0) if d.nf == 1 else d.strip(2)

    def drain_x(name):
        d = dev[name]
        return d.strip(1) if d.nf == 1 else d.strip(3)

    strap_y = ROW_Y - 0.405

    def source_to(name, y):
        x = source_x(name)
        via1(top, x, strap_y, m1=(PAD, 0.29))
        vwire(top, "met2", x, strap_y, y)
        via1(top, x, y, m1=(PAD, WIRE))

    source_to("XMsrc", BUS_Y["srcbus"])
    source_to("XMgnd", sum(VSS_RAIL) / 2)
    source_to("XMseln", sum(VSS_RAIL) / 2)
    source_to("XMcgn", BUS_Y["cgbus"])
    source_to("XMrdn", BUS_Y["vcg_read"])
    source_to("XMcgp", BUS_Y["cgbus"])
    source_to("XMrdp", BUS_Y["vcg_read"])
    # Mselp's source straight down onto vdd
    x = source_x("XMselp")
    box(top, "met1", x - 0.13, BUS_Y["vdd"], x + 0.13, ROW_Y - 0.3)

    # cg: drains down to via2 on the plate's strip below capm. The via2 pads
    # are 0.28 across, so that they clear the bus vias of the sources beside them.
    for name in ("XMcgn", "XMrdn", "XMcgp", "XMrdp"):
        x = drain_x(name)
        vwire(top, "met2", x, dev[name].mid("d"), CG_VIA2_Y)
        via2(top, x, CG_VIA2_Y, m3=0, m2=(0.28, PAD2))

    # sel: met1 line over the row, gates on it by met1 stubs; riser from the bottom edge
    sel_names = ("XMsrc", "XMseln", "XMcgn", "XMrdp", "XMselp")
    sel_right = max(source_x(name) for name in sel_names) + 0.13
    hwire(top, "met1", SEL_X - PAD / 2, sel_right, SEL_Y)
    for name in sel_names:
        x = source_x(name)
        gate = dev[name].box("g")
        box(top, "met1", x - 0.13, gate.top - 0.01, x + 0.13, SEL_Y)
    vwire(top, "met2", SEL_X, 0, SEL_Y)
    via1(top, SEL_X, SEL_Y, m1=(PAD, WIRE))

    # sel_b: met2 line; gates by via1 jumpers, the inverter's drains straight up
    sel_b_names = ("XMgnd", "XMrdn", "XMcgp")
    sel_b_left = source_x("XMgnd") - STUB / 2
    sel_b_right = max(drain_x("XMselp"), dev["XMcgp"].strip(0)) + STUB / 2
    hwire(top, "met2", sel_b_left, sel_b_right, SEL_B_Y, STUB)
    for name in sel_b_names:
        x = source_x(name) if name != "XMcgp" else dev[name].strip(0)
        gate = dev[name].box("g")
        gy = (gate.top + gate.bottom) / 2
        via1(top, x, gy, m1=(PAD, STUB))
        vwire(top, "met2", x, gy, SEL_B_Y)
    for name in ("XMseln", "XMselp"):
        vwire(top, "met2", drain_x(name), dev[name].mid("d"), SEL_B_Y)

    # src: Msrc and Mgnd drains joined over the row, one riser up to Minj's tap
    for name in ("XMsrc", "XMgnd"):
        vwire(top, "met2", drain_x(name), dev[name].mid("d"), SRC_JOIN_Y)
    hwire(top, "met2", drain_x("XMsrc") - STUB / 2, drain_x("XMgnd") + STUB / 2, SRC_JOIN_Y, STUB)
    vwire(top, "met2", SRC_RISER_X, SRC_JOIN_Y, sum(SRC_LINK_Y) / 2)
    via1(top, SRC_RISER_X, sum(SRC_LINK_Y) / 2, m1=(PAD, WIRE))

    # High-voltage row: Minj in its well on src, Mread in its well on vread
    minj = Placed(top, "pfet_g5v0d10v5", 2.0, 1.0, 1, MINJ_X, HV_Y, name="fgcell_XMinj")
    mread = Placed(top, "pfet_g5v0d10v5", 0.5, 4.0, 1, MREAD_X, HV_Y, name="fgcell_XMread")
    minj_tap_x = MINJ_X + minj.width + 0.27
    hv_well(top, MINJ_X - 0.33, HV_WELL_BOTTOM, minj_tap_x + SD + 0.33, HV_Y + 2.0 + 0.68)
    minj_tap = tap(top, "n", minj_tap_x, HV_Y + 0.12, minj_tap_x + SD, HV_Y + 2.0)
    mread_tap_x = MREAD_X + mread.width + 0.27
    hv_well(top, MREAD_X - 0.33, HV_WELL_BOTTOM, mread_tap_x + SD + 0.33, HV_Y + 0.5 + 0.68)
    mread_tap = tap(top, "n", mread_tap_x, HV_Y, mread_tap_x + SD, HV_Y + 0.5)

    # drn: Minj's drain down to the drn bus
    x = minj.strip(1)
    vwire(top, "met2", x, minj.mid("d"), BUS_Y["drn"])
    via1(top, x, BUS_Y["drn"], m1=(PAD, WIRE))

    # vread: Mread's source strap onto its tap and down to the vread bus
    strap = mread.box("s")
    box(top, "met1", strap.right - 0.01, strap.bottom, mread_tap.right, strap.top)
    box(top, "met1", mread_tap.left, strap.bottom, mread_tap.right, mread_tap.top)
    x = mread.strip(0)
    box(top, "met1", x - 0.13, BUS_Y["vread"], x + 0.13, strap.bottom + 0.01)

    # iout: Mread's drain up to the top edge
    iout_x = mread.strip(1)
    vwire(top, "met2", iout_x, mread.mid("d"), H)

    # chan: Minj's source strap out to Rprobe's lower head
    chan = minj.box("s")
    chan_ext = box(top, "met1", chan.right - 0.01, chan.bottom, RPROBE_X + 0.15, chan.top)
    # Rprobe: li strip under the li resistor marker
    body0, body1 = RPROBE_Y, RPROBE_Y + RPROBE_L
    half = RPROBE_W / 2
    box(top, "li", RPROBE_X - half, chan.bottom - 0.03, RPROBE_X + half, SRC_LINK_Y[1] + 0.03)
    box(top, "lires", RPROBE_X - half, body0, RPROBE_X + half, body1)
    for cy in ((chan.bottom + chan.top) / 2, sum(SRC_LINK_Y) / 2):
        box(top, "mcon", RPROBE_X - 0.085, cy - 0.085, RPROBE_X + 0.085, cy + 0.085)
    # src: Minj's tap, Rprobe's upper head and the riser from the switches
    box(top, "met1", minj_tap.left, minj_tap.bottom, minj_tap.right, SRC_LINK_Y[1])
    src_link = box(top, "met1", minj_tap.left, SRC_LINK_Y[0], RPROBE_X + 0.15, SRC_LINK_Y[1])

    # Tunnelling row: Mtun mirrored, gate down, in the vtun well across the cell
    hv_well(top, 0, VTUN_WELL_BOTTOM, W, MTUN_TOP + 0.68)
    mtun = Placed(top, "pfet_g5v0d10v5", 2.0, 2.0, 1, MTUN_X, MTUN_TOP, mirrored=True, name="fgcell_XMtun")
    vtun_strap = mtun.box("s")
    vtun_rail = box(top, "met1", 0, vtun_strap.bottom, W, vtun_strap.top)
    x = mtun.strip(1)
    box(top, "met1", x - 0.13, MTUN_TOP - 0.3, x + 0.13, vtun_strap.bottom + 0.01)
    mtun_tap_x = MTUN_X + mtun.width + 0.27
    mtun_tap = tap(top, "n", mtun_tap_x, MTUN_TOP - 2.0, mtun_tap_x + SD, MTUN_TOP)
    box(top, "met1", mtun_tap.left, mtun_tap.bottom, mtun_tap.right, vtun_strap.bottom + 0.01)

    # Floating gate: the three gates joined on met1, one stack up to met4
    minj_gate, mread_gate, mtun_gate = minj.box("g"), mread.box("g"), mtun.box("g")
    fg_left = minj_gate.left + 0.15
    fg_right = mread_gate.left + 0.4
    fg_line = hwire(top, "met1", fg_left - 0.13, fg_right + 0.13, FG_Y)
    box(top, "met1", fg_left - 0.13, minj_gate.top - 0.01, fg_left + 0.13, FG_Y)
    box(top, "met1", fg_right - 0.13, mread_gate.top - 0.01, fg_right + 0.13, FG_Y)
    mtun_stub_x = MTUN_X + 0.4
    box(top, "met1", mtun_stub_x - 0.13, FG_Y, mtun_stub_x + 0.13, mtun_gate.bottom + 0.01)
    via1(top, FG_RISER_X, FG_Y, m1=(PAD, WIRE))
    via2_y = ISLAND_Y + 0.085 + 0.1
    via3_y = via2_y + 0.45
    vwire(top, "met2", FG_RISER_X, FG_Y, via2_y)
    via2(top, FG_RISER_X, via2_y, m3=0)
    island = box(top, "met3", FG_RISER_X - 0.19, ISLAND_Y, FG_RISER_X + 0.19, via3_y + 0.19)
    box(top, "via3", FG_RISER_X - 0.1, via3_y - 0.1, FG_RISER_X + 0.1, via3_y + 0.1)
    box(top, "met4", FG_RISER_X - 0.2, plate_m4.top - 0.3, FG_RISER_X + 0.2, island.top)

    # Ports and the overlay's nets
    def port(metal, text, x0, y0, x1, y1):
        pin = db.DBox(x0, y0, x1, y1)
        box(top, metal, x0, y0, x1, y1)
        label(top, metal, text, (x0 + x1) / 2, (y0 + y1) / 2, pin)

    port("met1", "vss", 0, VSS_RAIL[0], 0.3, VSS_RAIL[1])
    for name, y in BUS_Y.items():
        port("met1", name, 0, y - WIRE / 2, 0.3, y + WIRE / 2)
    port("met1", "vtun", 0, vtun_rail.bottom, 0.3, vtun_rail.top)
    port("met2", "sel", SEL_X - STUB / 2, 0, SEL_X + STUB / 2, 0.3)
    port("met2", "iout", iout_x - STUB / 2, H - 0.3, iout_x + STUB / 2, H)
    label(top, "met1", "fg", (fg_left + FG_RISER_X) / 2, FG_Y)
    label(top, "met3", "cg", (plate.left + plate.right) / 2, PLATE_BOTTOM + 0.2)
    label(top, "met1", "chan", (chan_ext.left + chan_ext.right) / 2, (chan.bottom + chan.top) / 2)
    label(top, "met1", "src", (src_link.left + src_link.right) / 2, sum(SRC_LINK_Y) / 2)
    return top
