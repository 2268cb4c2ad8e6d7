"""Drain switch layout: nFETs in an isolated p-well on vneg, inverter pFETs on its deep n-well, park pFET above."""

import klayout.db as db

from layout.devices import box, contact_row, deep_nwell, label, mosfet, place, snap, tap_ring

RING = 0.29           # tap ring width
WIRE = 0.3            # met2 wire width
PAD = 0.32            # via1 landing on both metals
DRN_WIDTH = 0.6
L = 0.5
DEVICE_WIDTH = L + 2 * 0.29
PITCH = 1.4           # column pitch, for 0.3 between thick-oxide diffusions

# Gate riser (over the source strip) and drain strip of a one-finger device, from its left edge
GATE_X = 0.15
DRAIN_X = 0.935

# Outline (um), origin at the substrate ring's outer corner
DNW_X0 = 1.15         # p tap 0.76 from the ring's thick-oxide n taps
WELL_BOTTOM = 0.47    # n-well and hvi 0.18 above the substrate ring (hvi to tap)
P_TOP = 3.12          # pFET diffusion top: their gate heads 0.1 inside the well
WELL_TO_PARK = 4.55   # n-well to deep n-well, 4.5 at least
INSIDE = 1.03 + 0.13 + RING  # deep n-well edge to the inner edge of the p ring
TAP_GAP = 0.37        # n diffusion to p tap
WELL_REACH = 0.63     # pFET well past its diffusion: the gate head 0.08 inside, hvi 0.18 from the ring

# One column each: drive, park_b and drive_b inverters, then the switch
NMOS = (("xmbn", 0.42), ("xmkn", 1), ("xmgn", 1), ("xmsw", 1))
PMOS = (("xmbp", 0.84), ("xmkp", 2), ("xmgp", 2))


def via1(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for metal in ("met1", "met2"):
        box(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def hwire(cell, metal, x0, x1, y, width=WIRE):
    left, right = sorted((x0, x1))
    box(cell, metal, left - width / 2, y - width / 2, right + width / 2, y + width / 2)


def vwire(cell, metal, x, y0, y1, width=WIRE):
    bottom, top = sorted((y0, y1))
    box(cell, metal, x - width / 2, bottom - width / 2, x + width / 2, top + width / 2)


def device(top, name, kind, w, x, y, mirror=False):
    """One-finger thick-oxide device; returns its left x and terminals in top's coordinates.
    A pFET's well and hvi reach WELL_REACH past its diffusion."""
    cell, terminals = mosfet(top.layout(), f"drain_switch_{name}", kind, w, L, 1, WELL_REACH)
    trans = place(top, cell, x, y, 0, mirror)
    return {key: terminal.transformed(trans).box for key, terminal in terminals.items()}


def n_tap(cell, x0, y0, x1, y1):
    """Thick-oxide n tap strip with its contacts up to met1."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, "li", x0, y0, x1, y1)
    box(cell, "met1", x0, y0, x1, y1)
    contact_row(cell, "licon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12, 0.17, 0.34)
    contact_row(cell, "mcon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12, 0.17, 0.36)


def draw(layout):
    top = layout.create_cell("drain_switch")

    column_x = [snap(DNW_X0 + INSIDE + TAP_GAP + index * PITCH) for index in range(len(NMOS))]
    dnw_x1 = snap(column_x[-1] + DEVICE_WIDTH + TAP_GAP + INSIDE)

    # Deep n-well with the nFETs' p-well. It and its n-well reach down under
    # the pFETs, so that they share the ring's n-well and no other n-well
    # comes within 4.5 um of the deep n-well.
    dnw_y0 = snap(P_TOP + 0.34)
    n_bottom = snap(dnw_y0 + INSIDE + TAP_GAP)
    inside_top = n_bottom + max(w for _, w in NMOS) + 0.57 + 0.2
    dnw_y1 = snap(inside_top + INSIDE)
    wells = deep_nwell(top, DNW_X0, dnw_y0, dnw_x1, dnw_y1, RING)
    outer = wells["well"]
    box(top, "dnwell", DNW_X0, WELL_BOTTOM + 0.4, dnw_x1, dnw_y0)
    box(top, "nwell", outer.left, WELL_BOTTOM, outer.right, dnw_y0)
    box(top, "hvi", outer.left, WELL_BOTTOM, outer.right, dnw_y0)

    # Park pFET in its own n-well, gate down
    park_top = snap(dnw_y1 + WELL_TO_PARK + 2 + 0.68)
    park_x = column_x[3]
    tap_x0 = park_x + DEVICE_WIDTH + 0.27
    park_well = (park_x - 0.33, park_top - 2.68, tap_x0 + RING + 0.33, park_top + WELL_REACH)
    box(top, "nwell", *park_well)
    box(top, "hvi", *park_well)

    # Substrate ring
    right = snap(outer.right + 0.46 + RING)
    height = snap(park_top + 0.81 + RING)
    tap_ring(top, 0, 0, right, height, "p", RING)

    # Devices
    nmos = {}
    pmos = {}
    for index, (name, w) in enumerate(NMOS):
        nmos[name] = device(top, name, "nfet_g5v0d10v5", w, column_x[index], n_bottom)
    for index, (name, w) in enumerate(PMOS):
        pmos[name] = device(top, name, "pfet_g5v0d10v5", w, column_x[index], P_TOP, mirror=True)
    park = device(top, "xmpk", "pfet_g5v0d10v5", 2, park_x, park_top, mirror=True)

    # Implant fills between the columns
    for index in range(len(NMOS) - 1):
        low = min(NMOS[index][1], NMOS[index + 1][1])
        box(top, "nsdm", column_x[index] + DEVICE_WIDTH, n_bottom - 0.125,
            column_x[index + 1], n_bottom + low + 0.125)
    for index in range(len(PMOS) - 1):
        low = min(PMOS[index][1], PMOS[index + 1][1])
        box(top, "psdm", column_x[index] + DEVICE_WIDTH, P_TOP - low - 0.125,
            column_x[index + 1], P_TOP + 0.125)

    # Sources: nFETs on the p ring (vneg), pFETs on the n ring (vdd), park on the substrate ring
    p_ring, n_ring = wells["p_ring"], wells["n_ring"]
    for strap in (terminals["s"] for terminals in nmos.values()):
        box(top, "met1", strap.left, p_ring.bottom + 0.1, strap.right, strap.top)
    for strap in (terminals["s"] for terminals in pmos.values()):
        box(top, "met1", strap.left, strap.bottom, strap.right, n_ring.bottom + RING)
    box(top, "met1", park["s"].left, park["s"].bottom, park["s"].right, height - RING + 0.01)

    # Park well tap, on vss with the source
    n_tap(top, tap_x0, park_top - 2, tap_x0 + RING, park_top)
    box(top, "met1", park["s"].right - 0.01, park["s"].bottom, tap_x0 + RING, park["s"].top)
    box(top, "met1", tap_x0, park_top - 1, tap_x0 + RING, park["s"].top)

    # Gates and drains
    jog_y = dnw_y0 + 0.6
    columns = [(nmos["xmbn"], pmos["xmbp"]), (nmos["xmkn"], pmos["xmkp"]),
               (nmos["xmgn"], pmos["xmgp"]), (nmos["xmsw"], None)]
    for index, (n_device, p_device) in enumerate(columns):
        x = column_x[index]
        gate_top = n_device["g"].center().y
        via1(top, x + GATE_X, gate_top)
        if p_device is not None:
            gate_bottom = p_device["g"].center().y
            via1(top, x + GATE_X, gate_bottom)
            vwire(top, "met2", x + GATE_X, gate_top, gate_bottom)
            vwire(top, "met2", x + DRAIN_X, n_device["d"].center().y, p_device["d"].center().y)
        else:
            vwire(top, "met2", x + GATE_X, gate_top, jog_y)

    # park_b and gsw: each inverter's output to the next column's gate
    hwire(top, "met2", column_x[0] + DRAIN_X, column_x[1] + GATE_X, jog_y)
    hwire(top, "met2", column_x[2] + DRAIN_X, column_x[3] + GATE_X, jog_y)

    # gpk up to the park gate
    park_gate_y = park["g"].center().y
    gpk_x = column_x[1] + DRAIN_X
    vwire(top, "met2", gpk_x, nmos["xmkn"]["d"].center().y, park_gate_y)
    via1(top, gpk_x, park_gate_y)
    hwire(top, "met1", gpk_x, park["g"].left, park_gate_y)

    # drn: short and wide, from the switch through the park drain to the top edge
    drn_x = column_x[3] + DRAIN_X
    box(top, "met2", drn_x - DRN_WIDTH / 2, nmos["xmsw"]["d"].bottom, drn_x + DRN_WIDTH / 2, height)

    # Inputs from the left edge: drive on the first column, drive_b under the pFETs to the third
    drive_y = pmos["xmbp"]["g"].center().y
    box(top, "met2", 0, drive_y - WIRE / 2, column_x[0] + GATE_X, drive_y + WIRE / 2)
    drive_b_y = snap(P_TOP - 2.9)
    drive_b_x = column_x[2] + GATE_X
    vwire(top, "met2", drive_b_x, pmos["xmgp"]["g"].center().y, drive_b_y)
    box(top, "met2", 0, drive_b_y - WIRE / 2, drive_b_x, drive_b_y + WIRE / 2)

    # Supplies to the right edge
    vneg_y = n_bottom + 0.5
    vneg_x = p_ring.right - RING / 2
    via1(top, vneg_x, vneg_y)
    box(top, "met2", vneg_x, vneg_y - WIRE / 2, right, vneg_y + WIRE / 2)
    vdd_y = jog_y
    vdd_x = n_ring.right - RING / 2
    via1(top, vdd_x, vdd_y)
    box(top, "met2", vdd_x, vdd_y - WIRE / 2, right, vdd_y + WIRE / 2)

    # Ports
    edge = 0.3
    pins = (
        ("drive", "met2", db.DBox(0, drive_y - WIRE / 2, edge, drive_y + WIRE / 2)),
        ("drive_b", "met2", db.DBox(0, drive_b_y - WIRE / 2, edge, drive_b_y + WIRE / 2)),
        ("drn", "met2", db.DBox(drn_x - DRN_WIDTH / 2, height - edge, drn_x + DRN_WIDTH / 2, height)),
        ("vneg", "met2", db.DBox(right - edge, vneg_y - WIRE / 2, right, vneg_y + WIRE / 2)),
        ("vdd", "met2", db.DBox(right - edge, vdd_y - WIRE / 2, right, vdd_y + WIRE / 2)),
        ("vss", "met1", db.DBox(right - RING, height / 2 - 0.2, right, height / 2 + 0.2)),
    )
    for name, metal, pin in pins:
        label(top, metal, name, pin.center().x, pin.center().y, pin)
    return top
