"""Stop latch and the 0/vdd to vneg/vdd level shifter."""

import klayout.db as db

from layout.devices import (LICON, LICON_PITCH, MCON, MCON_PITCH, box, contact_row, deep_nwell, label,
                            mosfet, place, snap, tap_ring)

SD = 0.29
RING = 0.29
LINE = 0.3
PAD = 0.32
PAD2 = 0.37

# Latch columns: an NMOS below and a PMOS above share each column's gate
COLUMN_X = 1.0
COLUMN_PITCH = 1.3
NMOS_BASE = 1.0
PMOS_TOP = 6.95
VDD_Y = (7.7, 7.99)

# Channel tracks on met2
TRACK = {"qb": 2.8, "q": 3.4, "comp": 3.4, "en": 3.4, "inj_en": 4.0, "en_b": 4.6}

# Thick-oxide half: pFETs beside the deep n-well, their well joined to its ring
HV_WELL_GAP = 2.09
HV_PFET_GAP = 0.6
HV_RING_GAP = 0.3
WELL_TO_TAP = 0.45

# The ring's well is made exactly as tall as the pFETs' wells (0.68 past
# their diffusion), so the joined well stays a plain rectangle. A step in
# it would bring an n-well edge within 4.5 um of the deep n-well.
INSIDE = (5.32, 6 + 2 * 0.68 - 2 * 1.85)

# en and en_b cross to the pFET gates in the gap between the wells
EN_LOW_Y = 0.5


class Device:
    """One single-finger MOSFET placed in the top cell.

    x is the left edge of the diffusion; y its bottom, or its top when
    flip_y turns the gate strap downwards. flip_x puts the drain on the left.
    """

    def __init__(self, top, cells, kind, w, l, x, y, flip_x=False, flip_y=False):
        name = f"level_shifter_{kind}_w{w:g}_l{l:g}".replace(".", "p")
        if name not in cells:
            cells[name] = mosfet(top.layout(), name, kind, w, l)
        cell, terminals = cells[name]
        self.w, self.l = w, l
        self.width = l + 2 * SD
        if flip_x and flip_y:
            self.trans = place(top, cell, x + self.width, y, 180, False)
        elif flip_x:
            self.trans = place(top, cell, x + self.width, y, 180, True)
        else:
            self.trans = place(top, cell, x, y, 0, flip_y)
        self.x = x
        self.bottom = y - w if flip_y else y
        self.top_y = self.bottom + w
        self.mid = self.bottom + w / 2
        self.s = terminals["s"].transformed(self.trans).box
        self.d = terminals["d"].transformed(self.trans).box
        self.g = terminals["g"].transformed(self.trans).box

    def strip_x(self, index):
        """x of the source (0) or drain (1) strip."""
        return (self.trans * db.DPoint(index * (self.l + SD) + SD / 2, 0)).x

    @property
    def centre_x(self):
        return self.x + self.width / 2

    @property
    def gate_y(self):
        return self.g.center().y


def hline(cell, metal, x0, x1, y, width=LINE, capped=True):
    """Wire along x; a capped wire runs half its width past both ends."""
    left, right = sorted((x0, x1))
    cap = width / 2 if capped else 0
    return box(cell, metal, left - cap, y - width / 2, right + cap, y + width / 2)


def vline(cell, metal, x, y0, y1, width=LINE, capped=True):
    bottom, top = sorted((y0, y1))
    cap = width / 2 if capped else 0
    return box(cell, metal, x - width / 2, bottom - cap, x + width / 2, top + cap)


def via1(cell, x, y):
    x, y = snap(x), snap(y)
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for metal in ("met1", "met2"):
        box(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2(cell, x, y):
    x, y = snap(x), snap(y)
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for metal in ("met2", "met3"):
        box(cell, metal, x - PAD2 / 2, y - PAD2 / 2, x + PAD2 / 2, y + PAD2 / 2)


def bridge(cell, left, right, y0, y1):
    """met1 between two strips' columns of neighbouring devices."""
    box(cell, "met1", left - 0.13, y0, right + 0.13, y1)


def tap_strip(cell, x0, y0, x1, y1, kind):
    """Straight row of taps with its contacts up to met1."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, "li", x0, y0, x1, y1)
    box(cell, "met1", x0, y0, x1, y1)
    contact_row(cell, "licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, LICON, LICON_PITCH)
    contact_row(cell, "mcon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, MCON, MCON_PITCH)


def draw(layout):
    top = layout.create_cell("level_shifter")
    cells = {}

    # Latch columns
    column = [COLUMN_X + index * COLUMN_PITCH for index in range(8)]

    def nmos(index, w, **flip):
        return Device(top, cells, "nfet", w, 0.15, column[index], NMOS_BASE, **flip)

    def pmos(index, w, flip_x=False):
        return Device(top, cells, "pfet", w, 0.15, column[index], PMOS_TOP, flip_x=flip_x, flip_y=True)

    xmlc = nmos(0, 0.84, flip_x=True)
    xmla = nmos(1, 0.42, flip_x=True)
    xmlb = nmos(2, 0.42, flip_x=True)
    xmqn = nmos(3, 0.42)
    xmsn = nmos(4, 0.84)
    xmnb = nmos(5, 0.84)
    xmna = nmos(6, 0.84)
    xmen = nmos(7, 0.84)

    xmlf = pmos(0, 0.42, flip_x=True)
    xmld = pmos(1, 0.42, flip_x=True)
    xmle = pmos(2, 0.42)
    xmqp = pmos(3, 0.84)
    xmsp = pmos(4, 1.68)
    xmnd = pmos(5, 0.84, flip_x=True)
    xmnc = pmos(6, 0.84)
    xmep = pmos(7, 1.68)
    nmos_row = (xmlc, xmla, xmlb, xmqn, xmsn, xmnb, xmna, xmen)
    pmos_row = (xmlf, xmld, xmle, xmqp, xmsp, xmnd, xmnc, xmep)

    # Latch wells, implants and the vdd tap row
    row_left = column[0]
    row_right = column[-1] + xmen.width
    widest = max(device.w for device in pmos_row)
    well_bottom = PMOS_TOP - widest - 0.68
    box(top, "nwell", row_left - 0.18, well_bottom, row_right + 0.18, VDD_Y[1] + 0.18)
    lv_well_right = row_right + 0.18
    lv_well_top = VDD_Y[1] + 0.18
    # A row of taps, not a ring, so the gate verticals cross no tap metal
    tap_strip(top, row_left, VDD_Y[0], row_right, VDD_Y[1], "n")
    box(top, "nsdm", row_left - 0.125, NMOS_BASE - 0.125, row_right + 0.125, NMOS_BASE + 0.84 + 0.125)
    box(top, "psdm", row_left - 0.125, PMOS_TOP - widest - 0.125, row_right + 0.125, PMOS_TOP + 0.125)

    # Thick-oxide pFETs, sources up on vdd, gates down
    hv_well_left = lv_well_right + HV_WELL_GAP
    pfet_x = hv_well_left + 0.33
    hv_well_bottom = RING + WELL_TO_TAP
    inside_bottom = hv_well_bottom + 1.85
    pfet_top = hv_well_bottom + 0.68 + 6
    xmpa = Device(top, cells, "pfet_g5v0d10v5", 6, 0.5, pfet_x, pfet_top, flip_y=True)
    xmpb = Device(top, cells, "pfet_g5v0d10v5", 6, 0.5, pfet_x + xmpa.width + HV_PFET_GAP, pfet_top,
                  flip_y=True)
    pfet_right = xmpb.x + xmpb.width
    box(top, "psdm", pfet_x - 0.125, xmpa.bottom - 0.125, pfet_right + 0.125, xmpa.top_y + 0.125)

    # Deep n-well, its ring joined to the pFETs' well
    ring_well_left = pfet_right + HV_RING_GAP + 0.33
    dn_x0 = ring_well_left + 0.4
    dn_y0 = inside_bottom - 1.45
    dn_x1 = dn_x0 + INSIDE[0] + 2.9
    dn_y1 = dn_y0 + INSIDE[1] + 2.9
    wells = deep_nwell(top, dn_x0, dn_y0, dn_x1, dn_y1)
    well = wells["well"]
    box(top, "nwell", hv_well_left, well.bottom, well.left + 1.0, well.top)
    box(top, "hvi", hv_well_left, well.bottom, well.left + 1.0, well.top)
    inside = wells["inside"]
    n_ring = wells["n_ring"]
    p_ring = wells["p_ring"]

    # Cross-coupled pull-downs on vneg, gates facing each other
    xn_x = inside.left + 0.37
    xmxa = Device(top, cells, "nfet_g5v0d10v5", 0.42, 4, xn_x, inside.bottom + 0.37)
    xmxb = Device(top, cells, "nfet_g5v0d10v5", 0.42, 4, xn_x, inside.top - 0.37, flip_x=True, flip_y=True)

    # Outer p-tap ring on vss
    width = well.right + WELL_TO_TAP + RING
    height = max(lv_well_top + 0.13, well.top + WELL_TO_TAP) + RING
    tap_ring(top, 0, 0, width, height, "p")

    # vss sources down onto the ring
    for device in (xmlc, xmlb, xmqn, xmsn, xmnb, xmen):
        box(top, "met1", device.s.left, RING - 0.05, device.s.right, device.s.bottom)

    # vdd sources up onto the tap row, which runs on to the deep n-well's ring
    for device in (xmld, xmle, xmqp, xmsp, xmnd, xmnc, xmep):
        box(top, "met1", device.s.left, device.s.top, device.s.right, VDD_Y[0] + 0.05)
    box(top, "met1", row_right, VDD_Y[0], n_ring.left + RING, VDD_Y[1])

    # Series nodes between neighbours
    bridge(top, xmla.strip_x(0), xmlb.strip_x(1), NMOS_BASE + 0.05, NMOS_BASE + 0.37)
    bridge(top, xmnb.strip_x(1), xmna.strip_x(0), NMOS_BASE + 0.05, NMOS_BASE + 0.37)
    bridge(top, xmlf.strip_x(0), xmld.strip_x(1), PMOS_TOP - 0.37, PMOS_TOP - 0.05)
    hline(top, "met2", xmld.strip_x(1), xmle.strip_x(1), xmld.mid, 0.26)
    hline(top, "met2", xmnd.strip_x(1), xmnc.strip_x(1), xmnd.mid, 0.26)

    # Gates: one met1 vertical a column
    for nfet, pfet in zip(nmos_row, pmos_row):
        x = nfet.centre_x
        box(top, "met1", x - PAD / 2, nfet.g.top - 0.05, x + PAD / 2, pfet.g.bottom + 0.05)

    # Drains between the rows on met3
    def riser(x, y0, y1):
        via2(top, x, y0)
        via2(top, x, y1)
        vline(top, "met3", x, y0, y1)

    riser(xmlc.strip_x(1), xmlc.mid, xmlf.mid)
    riser(xmla.strip_x(1), xmla.mid, TRACK["qb"])
    riser(xmqn.strip_x(1), xmqn.mid, xmqp.mid)
    riser(xmsn.strip_x(1), xmsn.mid, xmsp.mid)
    riser(xmna.strip_x(1), xmna.mid, xmnc.mid)
    riser(xmen.strip_x(1), xmen.mid, xmep.mid)

    # qb
    hline(top, "met2", xmlc.strip_x(1), xmnb.centre_x, TRACK["qb"])
    via2(top, xmlc.strip_x(1), TRACK["qb"])
    for device in (xmqn, xmsn, xmnb):
        via1(top, device.centre_x, TRACK["qb"])

    # q
    hline(top, "met2", xmla.centre_x, xmqn.strip_x(1), TRACK["q"])
    via1(top, xmla.centre_x, TRACK["q"])
    via2(top, xmqn.strip_x(1), TRACK["q"])

    # inj_en, down to the bottom edge
    hline(top, "met2", xmlb.centre_x, xmna.centre_x, TRACK["inj_en"])
    for device in (xmlb, xmna):
        via1(top, device.centre_x, TRACK["inj_en"])
    inj_en_x = xmlb.centre_x
    port_y = RING + 0.25
    riser(inj_en_x, port_y, TRACK["inj_en"])

    # stopped, down to the bottom edge
    stopped_x = xmsn.strip_x(1)
    riser(stopped_x, port_y, xmsn.mid)

    # en_b to the en inverter and the pFET XMpa
    en_x = lv_well_right + 0.6
    en_b_x = en_x + 0.6
    hline(top, "met2", xmna.strip_x(1), en_b_x, TRACK["en_b"])
    via2(top, xmna.strip_x(1), TRACK["en_b"])
    via1(top, xmen.centre_x, TRACK["en_b"])
    gate_a_x = xmpa.x + 0.3
    vline(top, "met2", en_b_x, TRACK["en_b"], xmpa.gate_y)
    hline(top, "met2", en_b_x, gate_a_x, xmpa.gate_y)
    via1(top, gate_a_x, xmpa.gate_y)

    # en to the pFET XMpb, under XMpa's gate
    hline(top, "met2", xmen.strip_x(1), en_x, TRACK["en"])
    via2(top, xmen.strip_x(1), TRACK["en"])
    gate_b_x = xmpb.x + 0.3
    vline(top, "met2", en_x, TRACK["en"], EN_LOW_Y)
    hline(top, "met2", en_x, gate_b_x, EN_LOW_Y)
    vline(top, "met2", gate_b_x, EN_LOW_Y, xmpb.gate_y)
    via1(top, gate_b_x, xmpb.gate_y)

    # comp in from the left edge
    hline(top, "met2", 0, xmlc.centre_x, TRACK["comp"], capped=False)
    via1(top, xmlc.centre_x, TRACK["comp"])

    # drive and drive_b: the pFET drains' met1 columns carry each net
    # between the four lines out of the deep n-well
    drive_x = xmpa.strip_x(1)
    drive_b_x = xmpb.strip_x(1)
    gate_stub = xmxa.x + 0.3
    lines = (
        (xmxa.mid, xmxa.strip_x(1), drive_x),
        (xmxa.gate_y, gate_stub, drive_b_x),
        (xmxb.gate_y, gate_stub, drive_x),
        (xmxb.mid, xmxb.strip_x(1), drive_b_x),
    )
    for y, start, end in lines:
        hline(top, "met2", start, end, y)
        via1(top, end, y)
    via1(top, gate_stub, xmxa.gate_y)
    via1(top, gate_stub, xmxb.gate_y)

    # Ports
    def port(metal, text, x0, y0, x1, y1):
        pin = box(top, metal, x0, y0, x1, y1)
        label(top, metal, text, (x0 + x1) / 2, (y0 + y1) / 2, pin)

    right_stub = xmxa.x + xmxa.width - 0.3
    hline(top, "met2", xmxa.strip_x(1), width, xmxa.mid, capped=False)
    via1(top, right_stub, xmxa.gate_y)
    hline(top, "met2", right_stub, width, xmxa.gate_y, capped=False)
    vneg_y = (xmxa.gate_y + xmxb.gate_y) / 2
    vneg_x = p_ring.right - RING / 2
    via1(top, vneg_x, vneg_y)
    hline(top, "met2", vneg_x, width, vneg_y, capped=False)

    port("met2", "comp", 0, TRACK["comp"] - LINE / 2, 0.4, TRACK["comp"] + LINE / 2)
    port("met2", "drive", width - 0.4, xmxa.mid - LINE / 2, width, xmxa.mid + LINE / 2)
    port("met2", "drive_b", width - 0.4, xmxa.gate_y - LINE / 2, width, xmxa.gate_y + LINE / 2)
    port("met2", "vneg", width - 0.4, vneg_y - LINE / 2, width, vneg_y + LINE / 2)
    for text, x in (("inj_en", inj_en_x), ("stopped", stopped_x)):
        vline(top, "met2", x, 0, port_y, capped=False)
        port("met2", text, x - LINE / 2, 0, x + LINE / 2, 0.4)

    vdd_x = xmsp.centre_x
    via1(top, vdd_x, sum(VDD_Y) / 2)
    vline(top, "met2", vdd_x, sum(VDD_Y) / 2, height, capped=False)
    port("met2", "vdd", vdd_x - LINE / 2, height - 0.4, vdd_x + LINE / 2, height)
    port("met1", "vss", 2.0, 0, 4.0, RING)

    return top
