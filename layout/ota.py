"""Programming OTA layout: PMOS row on top, NMOS row below, input pair in its own well."""

import klayout.db as db

from layout.devices import box, label, mosfet, place, tap_ring

SD = 0.29
LINE = 0.26
PAD = 0.32
PAD2 = 0.37
WIDE = 0.37

# Rows (um)
NMOS_BASE = 1.1
PAIR_TOP = 8.9
PMOS_TOP = 38.6
SMALL_BASE = 13.7
BIAS_BASE = 13.4

# met2 tracks between the rows, and the pair's gate lines
TRACK = {"x": 11.0, "vbn2": 11.6, "pd": 12.2, "pdb": 12.8, "vbp2": 13.4}
INP_Y = 2.1
INN_Y = 1.5

# Ring outlines
P_RING = (-16.75, 0.0, 16.75, 40.46)
VDD_RING = (-14.525, 12.5, 14.525, 39.59)
TAIL_RING = (-4.17, 0.87, 4.17, 9.89)


class Device:
    """A placed mosfet that draws in its own coordinates and reports its terminals."""

    def __init__(self, top, made, size, x, y, flip_x=False, flip_y=False, rotation=None):
        self.top = top
        self.cell, self.terminals = made
        self.w, self.l, self.nf = size
        width = self.nf * self.l + (self.nf + 1) * SD
        if rotation is not None:
            self.trans = place(top, self.cell, x, y, rotation)
        elif flip_x:
            self.trans = place(top, self.cell, x + width, y, 180, not flip_y)
        else:
            self.trans = place(top, self.cell, x, y, 0, flip_y)

    def strip_x(self, index):
        """x of one source/drain strip, counted from the cell's own left."""
        point = self.trans * db.DPoint(index * (self.l + SD) + SD / 2, 0)
        return point.x

    def draw(self, layer, x0, y0, x1, y1):
        shape = self.trans * db.DBox(x0, y0, x1, y1)
        return box(self.top, layer, shape.left, shape.bottom, shape.right, shape.top)

    def box(self, terminal):
        return self.terminals[terminal].transformed(self.trans).box

    def centre_y(self, terminal):
        strap = self.box(terminal)
        return (strap.bottom + strap.top) / 2

    def tie_to_gate(self, index):
        """Joins one strip's met1 column to the gate strap."""
        x = index * (self.l + SD) + SD / 2
        self.draw("met1", x - 0.13, self.w / 2, x + 0.13, self.w + 0.3)


def new_device(top, name, kind, w, l, nf, x, y, **orientation):
    return Device(top, mosfet(top.layout(), name, kind, w, l, nf), (w, l, nf), x, y, **orientation)


def line(top, layer, x0, y0, x1, y1, width=LINE, capped=True):
    """Straight wire on one axis; capped wires run half a width past their ends."""
    half = width / 2
    cap = half if capped else 0
    if abs(y1 - y0) < 1e-6:
        return box(top, layer, min(x0, x1) - cap, y0 - half, max(x0, x1) + cap, y0 + half)
    return box(top, layer, x0 - half, min(y0, y1) - cap, x0 + half, max(y0, y1) + cap)


def via1(top, x, y):
    box(top, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(top, "met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box(top, "met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2(top, x, y):
    box(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(top, "met2", x - PAD2 / 2, y - PAD2 / 2, x + PAD2 / 2, y + PAD2 / 2)
    box(top, "met3", x - PAD2 / 2, y - PAD2 / 2, x + PAD2 / 2, y + PAD2 / 2)


def stack(top, x, y):
    via1(top, x, y)
    via2(top, x, y)


def riser(top, x, y0, y1):
    """met3 between via2s at y0 and y1."""
    via2(top, x, y0)
    via2(top, x, y1)
    line(top, "met3", x, y0, x, y1, WIDE)


def draw(layout):
    top = layout.create_cell("ota")

    # PMOS row, sources up on the vdd ring, gates down
    xmpd = new_device(top, "ota_xmpd", "pfet", 25, 0.5, 1, -0.54, PMOS_TOP, flip_y=True)
    xmpt_a = new_device(top, "ota_xmpt_a", "pfet", 25, 0.5, 7, -6.96, PMOS_TOP, flip_y=True)
    xmpt_b = new_device(top, "ota_xmpt_b", "pfet", 25, 0.5, 7, 1.14, PMOS_TOP, flip_x=True, flip_y=True)
    xmp7 = new_device(top, "ota_xmp7", "pfet", 18.75, 0.5, 3, -10.22, PMOS_TOP, flip_y=True)
    xmp8 = new_device(top, "ota_xmp8", "pfet", 18.75, 0.5, 3, 7.56, PMOS_TOP, flip_x=True, flip_y=True)
    xmp5 = new_device(top, "ota_xmp5", "pfet", 15, 0.5, 3, -13.68, PMOS_TOP, flip_y=True)
    xmp6 = new_device(top, "ota_xmp6", "pfet", 15, 0.5, 3, 11.02, PMOS_TOP, flip_x=True, flip_y=True)

    # Small PMOS under the cascodes, sources down on the vdd ring. The two
    # bias devices sit lower than the rest to keep their poly 0.21 clear of
    # the poly of the mirrors above them.
    xmpi = new_device(top, "ota_xmpi", "pfet", 0.42, 1, 1, -13.68, SMALL_BASE)
    xmsp1 = new_device(top, "ota_xmsp1", "pfet", 1, 0.5, 1, -11.5, SMALL_BASE)
    xmpb1 = new_device(top, "ota_xmpb1", "pfet", 5, 0.5, 1, -9.82, BIAS_BASE)
    xmsp2 = new_device(top, "ota_xmsp2", "pfet", 1, 0.5, 1, 8.4, SMALL_BASE)
    xmpb2 = new_device(top, "ota_xmpb2", "pfet", 1, 1.4, 1, 10.08, SMALL_BASE, flip_x=True)
    xmpb3 = new_device(top, "ota_xmpb3", "pfet", 5, 0.5, 1, 12.6, BIAS_BASE)

    # Input pair as dummy, inp, inn, inp, inn, dummy; gates down
    finger = mosfet(layout, "ota_pair_finger", "pfet", 6, 0.18, 1)
    pair = [Device(top, finger, (6, 0.18, 1), -3.38 + 1.2 * index, PAIR_TOP, flip_y=True)
            for index in range(6)]
    dummies, inp_fingers, inn_fingers = (pair[0], pair[5]), (pair[1], pair[3]), (pair[2], pair[4])

    # NMOS row, sources down on the p-tap ring
    xmn1 = new_device(top, "ota_xmn1", "nfet", 8, 0.5, 3, -7.46, NMOS_BASE)
    xmn2 = new_device(top, "ota_xmn2", "nfet", 8, 0.5, 3, 4.8, NMOS_BASE, flip_x=True)
    xmn3 = new_device(top, "ota_xmn3", "nfet", 9, 0.5, 1, -11.31, NMOS_BASE, flip_x=True)
    xmn4 = new_device(top, "ota_xmn4", "nfet", 9, 0.5, 1, 10.23, NMOS_BASE)
    xmni = new_device(top, "ota_xmni", "nfet", 0.5, 0.15, 1, -8.55, NMOS_BASE)
    xmsn2 = new_device(top, "ota_xmsn2", "nfet", 0.5, 0.15, 1, -9.73, NMOS_BASE)
    xmsn1 = new_device(top, "ota_xmsn1", "nfet", 0.5, 0.15, 1, -12.8, NMOS_BASE)
    xmnb1 = new_device(top, "ota_xmnb1", "nfet", 0.5, 4, 1, -13.8, NMOS_BASE, rotation=90)
    xmsn4 = new_device(top, "ota_xmsn4", "nfet", 0.5, 0.15, 1, 7.82, NMOS_BASE)
    xmsn3 = new_device(top, "ota_xmsn3", "nfet", 1, 0.15, 1, 9.0, NMOS_BASE)
    xmnr = new_device(top, "ota_xmnr", "nfet", 4, 1, 1, 12.1, NMOS_BASE)
    xmnb2 = new_device(top, "ota_xmnb2", "nfet", 4, 1, 1, 14.28, NMOS_BASE)

    # Rings and implant fills
    tap_ring(top, *P_RING, "p")
    tap_ring(top, *VDD_RING, "n")
    tap_ring(top, *TAIL_RING, "n")
    box(top, "psdm", -13.805, BIAS_BASE - 0.125, 13.805, PMOS_TOP + 0.125)
    box(top, "psdm", -3.505, PAIR_TOP - 6.125, 3.505, PAIR_TOP + 0.125)
    box(top, "nsdm", -14.425, NMOS_BASE - 0.125, -4.675, NMOS_BASE + 9.125)
    box(top, "nsdm", 4.675, NMOS_BASE - 0.125, 15.985, NMOS_BASE + 9.125)

    vdd_top = VDD_RING[3] - 0.29
    vdd_bottom = VDD_RING[1] + 0.29
    vss_top = P_RING[1] + 0.29

    # vdd
    for device in (xmpd, xmpt_a, xmpt_b, xmp7, xmp8):
        strap = device.box("s")
        box(top, "met1", strap.left, strap.top, strap.right, vdd_top)
    for device in (xmpi, xmsp1, xmpb1, xmsp2, xmpb2, xmpb3):
        strap = device.box("s")
        box(top, "met1", strap.left, vdd_bottom, strap.right, strap.bottom)

    # vss
    for device in (xmn1, xmn2, xmni, xmsn1, xmsn2, xmsn3, xmsn4, xmnr, xmnb2, xmnb1):
        strap = device.box("s")
        box(top, "met1", strap.left, vss_top, strap.right, strap.bottom)

    # Diodes
    for device in (xmpd, xmpb2, xmnr):
        device.tie_to_gate(1)
    xmnb1.draw("met1", 4.305, 0.2, 4.565, 0.8)

    # ibias: gate line under the tail, up to the outer mirrors and bias PMOS
    gate_line = xmpt_a.box("g")
    stub_x = 7.8
    box(top, "met1", -stub_x - 0.16, gate_line.bottom, stub_x + 0.16, gate_line.top)
    for x, mirror in ((-stub_x, xmp7), (stub_x, xmp8)):
        box(top, "met1", x - 0.16, gate_line.bottom, x + 0.16, mirror.box("g").top)
    gate, mirror_gate = xmpb1.box("g"), xmp7.box("g")
    box(top, "met1", gate.left, gate.bottom, gate.right, mirror_gate.top)
    gate, mirror_gate = xmpb3.box("g"), xmp8.box("g")
    box(top, "met1", mirror_gate.left + 1.0, gate.bottom, gate.right, gate.top)
    box(top, "met1", mirror_gate.left + 1.0, gate.bottom, mirror_gate.left + 1.5, mirror_gate.top)
    line(top, "met2", xmsp1.strip_x(1), xmsp1.centre_y("d"), -stub_x, xmsp1.centre_y("d"))
    via1(top, -stub_x, xmsp1.centre_y("d"))

    # tail
    tail_y = TAIL_RING[3] - 0.145
    for device in (xmpt_a, xmpt_b):
        x = device.strip_x(5)
        via1(top, x, tail_y)
        riser(top, x, tail_y, device.centre_y("d"))

    # p1 and p2
    for source, cascode in ((xmp7, xmp5), (xmp8, xmp6)):
        y = source.centre_y("d")
        line(top, "met2", source.strip_x(1), y, cascode.strip_x(0), y)
        for index in (0, 2):
            via1(top, cascode.strip_x(index), y)

    # x
    x_riser = xmp5.strip_x(3)
    riser(top, x_riser, xmn3.centre_y("d"), xmp5.centre_y("d"))
    via2(top, x_riser, TRACK["x"])
    line(top, "met3", x_riser, xmsn2.centre_y("d"), x_riser, xmn3.centre_y("d"), WIDE)
    via2(top, xmsn2.strip_x(1), xmsn2.centre_y("d"))
    line(top, "met3", x_riser, xmsn2.centre_y("d"), xmsn2.strip_x(1), xmsn2.centre_y("d"), WIDE)

    # out, down to its port
    out_riser = xmp6.strip_x(3)
    riser(top, out_riser, xmn4.centre_y("d"), xmp6.centre_y("d"))
    line(top, "met3", out_riser, P_RING[1], out_riser, xmn4.centre_y("d"), WIDE, capped=False)
    via2(top, xmsn3.strip_x(1), xmsn3.centre_y("d"))
    line(top, "met3", out_riser, xmsn3.centre_y("d"), xmsn3.strip_x(1), xmsn3.centre_y("d"), WIDE)

    # Tracks
    left_edge = P_RING[0]
    pd_stub_offset = 0.22
    line(top, "met2", x_riser, TRACK["x"], 6.07, TRACK["x"])
    line(top, "met2", -14.685, TRACK["vbn2"], 10.6, TRACK["vbn2"])
    line(top, "met2", left_edge, TRACK["pd"], xmsn3.strip_x(0) + pd_stub_offset, TRACK["pd"], capped=False)
    line(top, "met2", xmpi.strip_x(1), TRACK["pdb"], 8.3, TRACK["pdb"])
    line(top, "met2", -13.1, TRACK["vbp2"], xmnb2.strip_x(1), TRACK["vbp2"])

    # NMOS gates up to the tracks
    def gate_stub(x, device, net):
        gate = device.box("g")
        box(top, "met1", x - 0.13, gate.bottom, x + 0.13, TRACK[net])
        via1(top, x, TRACK[net])

    gate_stub(-6.07, xmn1, "x")
    gate_stub(6.07, xmn2, "x")
    gate_stub(-10.6, xmn3, "vbn2")
    gate_stub(10.6, xmn4, "vbn2")
    for device in (xmni, xmsn1, xmsn2, xmsn4, xmsn3):
        gate_stub(device.strip_x(0) + pd_stub_offset, device, "pd")
    gate = xmnb1.box("g")
    box(top, "met1", gate.left, gate.bottom, gate.right, TRACK["vbn2"])
    via1(top, (gate.left + gate.right) / 2, TRACK["vbn2"])

    # Drains to the tracks
    riser(top, xmsn1.strip_x(1), xmsn1.centre_y("d"), TRACK["vbn2"])
    riser(top, xmni.strip_x(1), xmni.centre_y("d"), TRACK["pdb"])
    riser(top, xmnb2.strip_x(1), xmnb2.centre_y("d"), TRACK["vbp2"])
    riser(top, xmpb1.strip_x(1), TRACK["vbn2"], xmpb1.centre_y("d"))

    # nref
    nref_y = xmnr.centre_y("d")
    line(top, "met2", xmsn4.strip_x(1), xmsn4.centre_y("d"), xmsn4.strip_x(1), nref_y)
    line(top, "met2", xmsn4.strip_x(1), nref_y, xmnr.strip_x(1), nref_y)
    riser(top, xmnr.strip_x(1), nref_y, xmpb3.centre_y("d"))
    box(top, "met1", xmnr.box("g").right - 0.01, xmnb2.box("g").bottom,
        xmnb2.box("g").left + 0.01, xmnb2.box("g").top)

    # pd to the inverter
    pd_x = -13.88
    gate = xmpi.box("g")
    box(top, "met1", pd_x - 0.16, gate.bottom, gate.left, gate.top)
    stack(top, pd_x, xmpi.centre_y("g"))
    riser(top, pd_x, TRACK["pd"], xmpi.centre_y("g"))

    # pdb
    pdb_x = -11.7
    line(top, "met2", xmpi.strip_x(1), xmpi.centre_y("d"), pdb_x, xmpi.centre_y("d"))
    line(top, "met2", pdb_x, xmpi.centre_y("d"), pdb_x, xmsp1.centre_y("g"))
    gate = xmsp1.box("g")
    box(top, "met1", pdb_x - 0.16, gate.bottom, gate.left, gate.top)
    via1(top, pdb_x, xmsp1.centre_y("g"))
    riser(top, xmpi.strip_x(1), TRACK["pdb"], xmpi.centre_y("d"))
    pdb_x = 8.3
    gate = xmsp2.box("g")
    box(top, "met1", pdb_x - 0.16, gate.bottom, gate.left, gate.top)
    stack(top, pdb_x, xmsp2.centre_y("g"))
    riser(top, pdb_x, TRACK["pdb"], xmsp2.centre_y("g"))

    # vbp2
    for x, cascode in ((-13.1, xmp5), (12.2, xmp6)):
        stack(top, x, cascode.centre_y("g"))
        riser(top, x, TRACK["vbp2"], cascode.centre_y("g"))
    line(top, "met2", xmsp2.strip_x(1), xmsp2.centre_y("d"), xmpb2.strip_x(1), xmpb2.centre_y("d"))
    riser(top, xmpb2.strip_x(1), TRACK["vbp2"], xmpb2.centre_y("d"))

    # Pair sources and dummies on the tail
    box(top, "met1", -3.38, PAIR_TOP + 0.26, 3.38, TAIL_RING[3] - 0.29)
    for dummy in dummies:
        dummy.tie_to_gate(0)
        dummy.tie_to_gate(1)

    # Pair gates: inp and inn lines, each down to its port
    gate_x = {finger: finger.strip_x(0) + 0.235 for finger in inp_fingers + inn_fingers}
    for fingers, y in ((inp_fingers, INP_Y), (inn_fingers, INN_Y)):
        for finger in fingers:
            gate = finger.box("g")
            box(top, "met1", gate_x[finger] - 0.13, y, gate_x[finger] + 0.13, gate.top)
            via1(top, gate_x[finger], y)
        line(top, "met2", gate_x[fingers[0]], y, gate_x[fingers[1]], y)
    inp_x = gate_x[inp_fingers[0]]
    inn_x = gate_x[inn_fingers[1]]
    line(top, "met2", inp_x, INP_Y, inp_x, P_RING[1], capped=False)
    line(top, "met2", inn_x, INN_Y, inn_x, P_RING[1], capped=False)

    # f1 and f2: pair drains to the sinks, then on to the cascode sources
    f1_y = PAIR_TOP - 3 + 0.75
    f2_y = NMOS_BASE + 4
    for fingers, y in ((inp_fingers, f1_y), (inn_fingers, f2_y)):
        for finger in fingers:
            x = finger.strip_x(1)
            via2(top, x, finger.centre_y("d"))
            line(top, "met3", x, finger.centre_y("d"), x, y, WIDE)
    for fingers, y, sink, cascode in ((inp_fingers, f1_y, xmn1, xmn3), (inn_fingers, f2_y, xmn2, xmn4)):
        sink_x = sink.strip_x(3)
        far = max(fingers, key=lambda finger: abs(finger.strip_x(1) - sink_x))
        line(top, "met3", far.strip_x(1), y, sink_x, y, WIDE)
        if abs(y - sink.centre_y("d")) > 0.5:
            riser(top, sink_x, sink.centre_y("d"), y)
        else:
            via2(top, sink_x, y)
        line(top, "met2", sink_x, sink.centre_y("d"), cascode.strip_x(0), sink.centre_y("d"))
        via1(top, cascode.strip_x(0), sink.centre_y("d"))

    # Ports
    def port(metal, text, x0, y0, x1, y1):
        pin = db.DBox(x0, y0, x1, y1)
        box(top, metal, x0, y0, x1, y1)
        label(top, metal, text, (x0 + x1) / 2, (y0 + y1) / 2, pin)

    bottom, top_edge = P_RING[1], P_RING[3]
    port("met2", "inp", inp_x - 0.13, bottom, inp_x + 0.13, bottom + 0.3)
    port("met2", "inn", inn_x - 0.13, bottom, inn_x + 0.13, bottom + 0.3)
    port("met3", "out", out_riser - 0.185, bottom, out_riser + 0.185, bottom + 0.4)
    port("met2", "pd", left_edge, TRACK["pd"] - 0.13, left_edge + 0.3, TRACK["pd"] + 0.13)
    port("met1", "vss", -1.0, bottom, 1.0, bottom + 0.29)

    ibias_x = xmpd.strip_x(1)
    via2(top, ibias_x, xmpd.centre_y("d"))
    line(top, "met3", ibias_x, xmpd.centre_y("d"), ibias_x, top_edge, WIDE, capped=False)
    port("met3", "ibias", ibias_x - 0.185, top_edge - 0.4, ibias_x + 0.185, top_edge)

    vdd_x = -5.0
    via1(top, vdd_x, vdd_top + 0.145)
    line(top, "met2", vdd_x, vdd_top + 0.145, vdd_x, top_edge, capped=False)
    port("met2", "vdd", vdd_x - 0.13, top_edge - 0.3, vdd_x + 0.13, top_edge)

    return top
