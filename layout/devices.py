"""SKY130 devices drawn from layers: MOSFET, res_high_po strip, tap ring."""

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "dnwell": (64, 18),
    "hvi": (75, 20),
    "rpm": (86, 20),
    "li": (67, 20),
    "lires": (67, 13),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "diode": (81, 23),
    "met5_block": (117, 4),
    "boundary": (235, 4),
}

# Label and pin purposes of the routing layers
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005

# Rules used below (um)
LICON = 0.17
LICON_PITCH = 0.34
MCON = 0.17
MCON_PITCH = 0.36
VIA = 0.15
SD = 0.29            # source/drain strip: licon plus 0.06 to each gate
GATE_TO_CONTACT = 0.30  # diff edge to the gate contacts: keeps li and met1 0.14 clear of the S/D strips
STRAP = 0.29         # met1 and met2 strap height
RES_HEAD = 2.08      # poly beyond the resistor body
RES_CONTACT = 2.0    # resistor licon length
RES_PITCH_GAP = 0.48  # poly to poly between strips


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x0, y0, x1, y1):
    """Rectangle on a named layer, in um."""
    layout = cell.layout()
    left, right = sorted((snap(x0), snap(x1)))
    bottom, top = sorted((snap(y0), snap(y1)))
    cell.shapes(layer(layout, name)).insert(db.DBox(left, bottom, right, top))
    return db.DBox(left, bottom, right, top)


def label(cell, metal, text, x, y, pin_box=None):
    """Port label on metal; a pin shape under it when pin_box is given."""
    layout = cell.layout()
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, snap(x), snap(y)))
    if pin_box is not None:
        cell.shapes(layout.layer(*PIN[metal])).insert(pin_box)
        cell.shapes(layout.layer(*PIN[metal])).insert(db.DText(text, snap(x), snap(y)))


def cuts(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, centred.

    Counted in grid steps, so the spacing is exact and a centre never lands
    on half a step.
    """
    start_steps = math.ceil(start / GRID - 1e-6)
    stop_steps = math.floor(stop / GRID + 1e-6)
    size_steps = round(size / GRID)
    pitch_steps = round(pitch / GRID)
    room = stop_steps - start_steps - size_steps
    if room < 0:
        return []
    count = room // pitch_steps + 1
    slack = room - (count - 1) * pitch_steps
    first = start_steps + slack // 2 + size_steps / 2
    return [(first + i * pitch_steps) * GRID for i in range(count)]


def contact_row(cell, cut, x0, y0, x1, y1, size, pitch):
    """Cuts of one layer filling a box, in a grid."""
    for cx in cuts(x0, x1, size, pitch):
        for cy in cuts(y0, y1, size, pitch):
            box(cell, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


class Terminal:
    """A device terminal: its layer and box in the parent's coordinates."""

    def __init__(self, metal, dbox):
        self.metal = metal
        self.box = dbox

    def transformed(self, trans):
        return Terminal(self.metal, trans * self.box)


def mosfet(layout, name, kind, w, l, nf=1, well_reach=0.68):
    """One MOSFET of nf fingers of width w and length l, all in one cell.

    kind is nfet, nfet_lvt or pfet (1.8 V devices), or nfet_g5v0d10v5 or
    pfet_g5v0d10v5 (thick oxide, under hvi). Sources are even strips,
    joined by a met1 strap below the diffusion; drains are odd strips, joined
    by a met2 strap across the middle of the device; gates are joined by a
    poly bar above with a met1 strap. Place it turned or mirrored for
    other orientations. A pFET's n-well reaches well_reach past both ends of
    the diffusion: 0.68 clears the gate head (0.55 past the diffusion) by 0.13.
    Returns the cell and a dict of terminals s, d, g.
    """
    cell = layout.create_cell(name)
    pitch = l + SD
    width = nf * l + (nf + 1) * SD
    box(cell, "diff", 0, 0, width, w)

    thick = kind.endswith("g5v0d10v5")
    p_type = kind.startswith("pfet")
    implant = "psdm" if p_type else "nsdm"
    box(cell, implant, -0.125, -0.125, width + 0.125, w + 0.125)
    if p_type:
        # Thick-oxide p diffusion needs 0.33 of n-well around it, and hvi over
        # the whole well
        side = 0.33 if thick else 0.18
        well = box(cell, "nwell", -side, -well_reach, width + side, w + well_reach)
        if thick:
            box(cell, "hvi", well.left, well.bottom, well.right, well.top)
    elif thick:
        box(cell, "hvi", -0.185, -0.185, width + 0.185, w + 0.185)

    # S/D strips
    sources, drains = [], []
    for i in range(nf + 1):
        x0 = i * pitch
        cx = x0 + SD / 2
        licon_rows = cuts(0.04, w - 0.04, LICON, LICON_PITCH)
        for cy in licon_rows:
            box(cell, "licon", cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
        li_bottom = licon_rows[0] - LICON / 2 - 0.08
        li_top = licon_rows[-1] + LICON / 2 + 0.08
        box(cell, "li", cx - 0.085, li_bottom, cx + 0.085, li_top)
        mcon_rows = cuts(li_bottom, li_top, MCON, MCON_PITCH)
        for cy in mcon_rows:
            box(cell, "mcon", cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
        m1_bottom = mcon_rows[0] - MCON / 2 - 0.06
        m1_top = mcon_rows[-1] + MCON / 2 + 0.06
        (sources if i % 2 == 0 else drains).append((cx, m1_bottom, m1_top))

    # Gates, poly bar and its contacts
    gate_x = [SD + i * pitch for i in range(nf)]
    for gx in gate_x:
        box(cell, "poly", gx, (-0.13), gx + l, (w + GATE_TO_CONTACT - 0.08))
    bar_left, bar_right = gate_x[0], gate_x[-1] + l
    if bar_right - bar_left < 0.37:
        middle = (bar_left + bar_right) / 2
        bar_left, bar_right = middle - 0.185, middle + 0.185
    contact_y0 = w + GATE_TO_CONTACT
    box(cell, "poly", bar_left, (contact_y0 - 0.08), bar_right, (contact_y0 + LICON + 0.08))
    gate_cuts = cuts(bar_left + 0.05, bar_right - 0.05, LICON, LICON_PITCH)
    for cx in gate_cuts:
        box(cell, "licon", cx - LICON / 2, (contact_y0), cx + LICON / 2, (contact_y0 + LICON))
    box(cell, "npc", gate_cuts[0] - LICON / 2 - 0.1, (contact_y0 - 0.1),
        gate_cuts[-1] + LICON / 2 + 0.1, (contact_y0 + LICON + 0.1))
    li_left = gate_cuts[0] - LICON / 2 - 0.08
    li_right = gate_cuts[-1] + LICON / 2 + 0.08
    box(cell, "li", li_left, (contact_y0), li_right, (contact_y0 + LICON))
    gate_mcons = cuts(li_left, li_right, MCON, MCON_PITCH)
    for cx in gate_mcons:
        box(cell, "mcon", cx - MCON / 2, (contact_y0), cx + MCON / 2, (contact_y0 + MCON))
    gate_strap = box(cell, "met1", min(0, gate_mcons[0] - MCON / 2 - 0.06), (contact_y0 - 0.03),
                     max(width, gate_mcons[-1] + MCON / 2 + 0.06), (contact_y0 + MCON + 0.03))

    if kind == "nfet_lvt":
        box(cell, "lvtn", gate_x[0] - 0.18 - 0.0, -0.18, gate_x[-1] + l + 0.18, w + 0.18)

    # Source strap below
    strap_near = -0.26
    strap = box(cell, "met1", 0, strap_near, width, strap_near - STRAP)
    middle = w / 2
    for cx, m1_bottom, m1_top in sources:
        box(cell, "met1", cx - 0.13, strap_near - 0.01, cx + 0.13, max(m1_top, middle + 0.16))
    for cx, m1_bottom, m1_top in drains:
        box(cell, "met1", cx - 0.13, min(m1_bottom, middle - 0.16), cx + 0.13, max(m1_top, middle + 0.16))

    # Drain strap on met2 across the middle, one via a drain strip
    drain_left = drains[0][0] - 0.13 - 0.085
    drain_right = drains[-1][0] + 0.13 + 0.085
    drain_strap = box(cell, "met2", drain_left, middle - 0.13, drain_right, middle + 0.13)
    for cx, _, _ in drains:
        box(cell, "via", cx - VIA / 2, middle - VIA / 2, cx + VIA / 2, middle + VIA / 2)

    return cell, {
        "s": Terminal("met1", strap),
        "d": Terminal("met2", drain_strap),
        "g": Terminal("met1", gate_strap),
    }


def res_strip(layout, name, w, l):
    """One res_high_po strip: body l by w along y from 0 to l, heads beyond.

    Returns the cell and terminals a (bottom head) and b (top head) on met1.
    """
    cell = layout.create_cell(name)
    half = w / 2
    box(cell, "poly", -half, -RES_HEAD, half, l + RES_HEAD)
    box(cell, "polyres", -half, 0, half, l)
    # psdm and rpm reach half the gap, so strips placed at res_pitch share them
    implant_half = half + RES_PITCH_GAP / 2
    box(cell, "psdm", -implant_half, -RES_HEAD - 0.11, implant_half, l + RES_HEAD + 0.11)
    box(cell, "npc", -half - 0.095, -RES_HEAD - 0.095, half + 0.095, l + RES_HEAD + 0.095)
    rpm_half = max(half + 0.2, 1.27 / 2, implant_half)
    box(cell, "rpm", -rpm_half, -RES_HEAD - 0.2, rpm_half, l + RES_HEAD + 0.2)
    terminals = {}
    metal_half = max(half - 0.05, 0.125)
    for key, start, sign in (("a", 0, -1), ("b", l, 1)):
        box(cell, "licon", -0.095, start, 0.095, start + sign * RES_CONTACT)
        li_near = start - sign * 0.08
        li_far = start + sign * RES_HEAD
        box(cell, "li", -half, li_near, half, li_far)
        for cy in cuts(min(li_near, li_far), max(li_near, li_far), MCON, MCON_PITCH):
            box(cell, "mcon", -MCON / 2, cy - MCON / 2, MCON / 2, cy + MCON / 2)
        m1_near = start - sign * 0.055
        m1_far = start + sign * (RES_HEAD - 0.03)
        terminals[key] = Terminal("met1", box(cell, "met1", -metal_half, m1_near, metal_half, m1_far))
    return cell, terminals


def res_pitch(w):
    return snap(w + RES_PITCH_GAP)


def tap_ring(cell, x0, y0, x1, y1, kind, width=0.29, well=True):
    """Tap ring whose outer edge is the box; p taps (substrate) or n taps in n-well.

    well=False leaves out the n taps' n-well, for a ring inside a well drawn
    apart, such as the ring of a deep n-well.

    The ring carries licons, li, mcons and a met1 ring of the same width.
    Returns the met1 ring's outer box.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    sides = [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]
    region = db.Region()
    for side in sides:
        region.insert(db.DBox(*side).to_itype(cell.layout().dbu))
    for name in ("tap", "li", "met1"):
        cell.shapes(layer(cell.layout(), name)).insert(region)
    implant_region = region.sized(int(round(0.125 / cell.layout().dbu)))
    cell.shapes(layer(cell.layout(), implant)).insert(implant_region)
    if kind == "n" and well:
        cell.shapes(layer(cell.layout(), "nwell")).insert(
            db.DBox(x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18).to_itype(cell.layout().dbu))
    # The upright sides' cuts stop short of the others' at the corners
    for index, side in enumerate(sides):
        sx0, sy0, sx1, sy1 = side
        end = 0.12 if index < 2 else 0.14
        if index < 2:
            contact_row(cell, "licon", sx0 + end, sy0 + 0.06, sx1 - end, sy1 - 0.06, LICON, LICON_PITCH)
            contact_row(cell, "mcon", sx0 + end, sy0 + 0.06, sx1 - end, sy1 - 0.06, MCON, MCON_PITCH)
        else:
            contact_row(cell, "licon", sx0 + 0.06, sy0 + end, sx1 - 0.06, sy1 - end, LICON, LICON_PITCH)
            contact_row(cell, "mcon", sx0 + 0.06, sy0 + end, sx1 - 0.06, sy1 - end, MCON, MCON_PITCH)
    return db.DBox(x0, y0, x1, y1)


def deep_nwell(cell, x0, y0, x1, y1, width=0.29):
    """Deep n-well over the box, its n-well ring with n taps, and inside it an
    isolated p-well with a ring of p taps, all under hvi.

    The n-well reaches 0.4 um outside the deep n-well and 1.03 um inside. A
    p-tap ring sits 0.13 inside the n-well's hole.
    Returns the met1 outer boxes of the n-tap ring (n_ring) and the p-tap ring
    (p_ring), the n-well's outer box (well) and the box inside the p-tap ring
    (inside), all in um.
    """
    layout = cell.layout()
    box(cell, "dnwell", x0, y0, x1, y1)
    well = db.DBox(x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    hole = db.DBox(x0 + 1.03, y0 + 1.03, x1 - 1.03, y1 - 1.03)
    ring = db.Region(well.to_itype(layout.dbu)) - db.Region(hole.to_itype(layout.dbu))
    cell.shapes(layer(layout, "nwell")).insert(ring)
    box(cell, "hvi", well.left, well.bottom, well.right, well.top)

    # Thick-oxide n taps need 0.33 of n-well around them
    n_ring = tap_ring(cell, well.left + 0.33, well.bottom + 0.33, well.right - 0.33, well.top - 0.33,
                      "n", width, well=False)
    p_ring = tap_ring(cell, hole.left + 0.13, hole.bottom + 0.13, hole.right - 0.13, hole.top - 0.13,
                      "p", width)
    inside = db.DBox(p_ring.left + width, p_ring.bottom + width, p_ring.right - width, p_ring.top - width)
    return {"n_ring": n_ring, "p_ring": p_ring, "well": well, "inside": inside}


def place(parent, child, x, y, rotation=0, mirror=False):
    """Places child in parent at (x, y) um, turned by rotation degrees after
    a mirror about the x axis. Returns the transformation, for terminals."""
    trans = db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


# MIM capacitor rules (um): capm on met3, its top plate reached by via3 and met4
MIM_M3_ENCLOSURE = 0.14   # capm.3
MIM_VIA3_INSET = 0.14     # capm.4, capm enclosure of via3
MIM_M4_INSET = 0.05       # met4 edge inside capm: 0.09 of met4 round the outer via3
VIA3 = 0.2
MIM_VIA3_PITCH = 1.0      # a sparse grid keeps the top plate's via3 area low (antenna)


def mim_cap(layout, name, w, l):
    """One cap_mim_m3_1: capm w by l from (0, 0), on a met3 bottom plate.

    The met3 bottom plate encloses capm by 0.14 (capm.3); the top plate's
    contacts are via3 on capm, inset 0.14 from its edge (capm.4), on a 1 um
    grid, under a met4 sheet that stops 0.05 inside capm. Keep other met3
    1.34 from capm (Magic's capm.11) and via2 0.1 from it, so contacts to the
    bottom plate go where the parent widens the met3 beyond capm.
    Returns the cell and terminals top (met4) and bottom (met3).
    """
    cell = layout.create_cell(name)
    box(cell, "capm", 0, 0, w, l)
    bottom = box(cell, "met3", -MIM_M3_ENCLOSURE, -MIM_M3_ENCLOSURE, w + MIM_M3_ENCLOSURE, l + MIM_M3_ENCLOSURE)
    top = box(cell, "met4", MIM_M4_INSET, MIM_M4_INSET, w - MIM_M4_INSET, l - MIM_M4_INSET)
    inset = MIM_VIA3_INSET + VIA3 / 2
    for cx in cuts(inset - VIA3 / 2, w - inset + VIA3 / 2, VIA3, MIM_VIA3_PITCH):
        for cy in cuts(inset - VIA3 / 2, l - inset + VIA3 / 2, VIA3, MIM_VIA3_PITCH):
            box(cell, "via3", cx - VIA3 / 2, cy - VIA3 / 2, cx + VIA3 / 2, cy + VIA3 / 2)
    return cell, {"top": Terminal("met4", top), "bottom": Terminal("met3", bottom)}
