"""alyinject macro: the drawn column, core and stop path, with its pins on the edges."""

import klayout.db as db

from layout import bias, column, comparator, drain_switch, level_shifter, ota
from layout.column import cell_pins, port
from layout.devices import LICON, MCON, box
from layout.fgcell import hwire, vwire

# Floorplan (um)
LEFT = 3.0          # vss strap, vtarg and the cgbus riser to the comparator
BOTTOM = 4.0        # pins, antenna diodes, vsref and the vss rail under the bias
OTA_GAP = 0.8       # bias to OTA: the OTA sits low, so that srcbus is short
LOW_GAP = 3.3       # bias to comparator: two met2 lines and the vdd spur
CORE_GAP = 5.3      # comparator to stop path: five risers and the middle vdd strap
STOP_GAP = 6.0      # OTA to stop path: six met2 lines and the stop path's vss
DNWELL_GAP = 4.0    # level shifter to drain switch: 6.3 between their deep n-wells (dnwell.2)
CHANNEL = 15.4      # core to column: eleven risers, then the vdd and vss straps
TOP = 4.0           # comparator out and pd over the comparator, 1 um clear of the edge
RIGHT = 3.0         # vtun to the right edge

STRAP = 2.0         # met4 power straps
PIN_DEPTH = 0.6     # pin shapes at the edge

# Risers in the channel, from the core. srcbus is first and on met2, so that
# its stubs to the OTA and bias are short; vread and vcg_read turn left over
# the bias on met3 below every riser to their right.
RISERS = ("srcbus", "cgbus", "vread", "vcg_read", "pd", "stopped", "inj_en", "vsref", "comp_ibias",
          "ota_ibias", "drn")
RISER_PITCH = 0.8
RISER_START = 1.2

# Lines under the stop path, from the top, and the risers they turn down in
# between the comparator and the OTA
STOP_LINES = ("stopped", "inj_en", "pd", "comp_ibias", "ota_ibias", "cgbus")
GAP_RISERS = ("pd", "comp", "comp_ibias", "cgbus", "ota_ibias")
# Lines under the comparator, from the top
LOW_LINES = ("comp_ibias", "cgbus")
# The references' met3 lines over the bias
REFERENCE_Y = {"vcg_read": 6.0, "vread": 7.5}

# Antenna diode: n+ diffusion in the substrate
DIODE_SIDE = 0.58


# Via cut, its size and the landing pads below and above it
CUTS = {
    ("met1", "met2"): ("via", 0.15, 0.32, 0.32),
    ("met2", "met3"): ("via2", 0.2, 0.37, 0.37),
    ("met3", "met4"): ("via3", 0.2, 0.5, 0.5),
}
METALS = ("met1", "met2", "met3", "met4")


def via(cell, x, y, lower, upper):
    """Cuts from lower to upper metal at one point, each with its landings."""
    start, stop = METALS.index(lower), METALS.index(upper)
    for index in range(min(start, stop), max(start, stop)):
        pair = (METALS[index], METALS[index + 1])
        cut, size, below, above = CUTS[pair]
        box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        box(cell, pair[0], x - below / 2, y - below / 2, x + below / 2, y + below / 2)
        box(cell, pair[1], x - above / 2, y - above / 2, x + above / 2, y + above / 2)


def put(top, leaf, left, bottom, rotation=0, mirror=False):
    """Places a leaf with its box's lower left corner at (left, bottom).
    Returns its box and its pins (metal, box) in the macro's coordinates."""
    turn = db.DCplxTrans(1, rotation, mirror, 0, 0)
    outline = turn * leaf.dbbox()
    trans = db.DCplxTrans(1, rotation, mirror, left - outline.left, bottom - outline.bottom)
    top.insert(db.DCellInstArray(leaf.cell_index(), trans))
    pins = {name: (metal, trans * pin) for name, (metal, pin) in cell_pins(leaf).items()}
    return trans * leaf.dbbox(), pins


def antenna_diode(cell, x, y):
    """sky130_fd_pr__diode_pw2nd_05v5 centred at (x, y): one contact up to met1.
    Returns the met1 pad."""
    half = DIODE_SIDE / 2
    box(cell, "diff", x - half, y - half, x + half, y + half)
    box(cell, "diode", x - half, y - half, x + half, y + half)
    box(cell, "nsdm", x - half - 0.125, y - half - 0.125, x + half + 0.125, y + half + 0.125)
    box(cell, "licon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
    box(cell, "li", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
    box(cell, "mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
    return box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def draw(layout):
    top = layout.create_cell("alyinject")
    leaves = {
        "column": column.draw(layout),
        "ota": ota.draw(layout),
        "comparator": comparator.draw(layout),
        "bias": bias.draw(layout),
        "level_shifter": level_shifter.draw(layout),
        "drain_switch": drain_switch.draw(layout),
    }
    size = {name: (cell.dbbox().width(), cell.dbbox().height()) for name, cell in leaves.items()}

    # Core: the bias along the bottom with its ports at the channel, the OTA
    # on it with its inputs and output facing the channel, the comparator
    # beside, the stop path over the OTA
    stop_width = size["level_shifter"][0] + DNWELL_GAP + size["drain_switch"][0]
    core_right = LEFT + size["comparator"][0] + CORE_GAP + max(size["ota"][0], stop_width)
    bias_box, bias_pins = put(top, leaves["bias"], core_right - size["bias"][0], BOTTOM, 180, True)
    comp_box, comp_pins = put(top, leaves["comparator"], LEFT, bias_box.top + LOW_GAP, 0, True)
    ota_box, ota_pins = put(top, leaves["ota"], core_right - size["ota"][1], bias_box.top + OTA_GAP, 270, True)
    stop_row = ota_box.top + STOP_GAP
    ls_box, ls_pins = put(top, leaves["level_shifter"], core_right - stop_width, stop_row)
    ds_box, ds_pins = put(top, leaves["drain_switch"], ls_box.right + DNWELL_GAP, stop_row + 1.4)

    # Column: srcbus level with the OTA's inn
    source_y = ota_pins["inn"][1].center().y
    column_bottom = source_y - (column.fgcell.BUS_Y["srcbus"] - leaves["column"].dbbox().bottom)
    col_box, col_pins = put(top, leaves["column"], core_right + CHANNEL, column_bottom)

    width = col_box.right + RIGHT
    height = max(comp_box.top + TOP, ds_box.top + 2.5, col_box.top + 2.0)
    box(top, "boundary", 0, 0, width, height)
    # No met5, and no chip fill on it, over the floating gates
    box(top, "met5_block", col_box.left, col_box.bottom, col_box.right, col_box.top)

    riser = {name: core_right + RISER_START + index * RISER_PITCH for index, name in enumerate(RISERS)}
    gap_riser = {name: comp_box.right + 0.9 + index * 0.9 for index, name in enumerate(GAP_RISERS)}
    stop = {name: ls_box.bottom - 0.7 - index * 0.7 for index, name in enumerate(STOP_LINES)}
    low = {name: comp_box.bottom - 1.0 - index * 0.8 for index, name in enumerate(LOW_LINES)}
    # The straps keep met4 0.3 and their vias' met3 1.34 from the column's
    # compensation plates (capm.11)
    vss_x = col_box.left - 1.5
    vdd_x = vss_x - STRAP - 0.5
    if vdd_x - STRAP / 2 < riser["drn"] + 0.8:
        raise ValueError("layout: the channel is too narrow for its risers and straps")
    mid_x = (gap_riser["ota_ibias"] + ota_box.left) / 2 - 0.3
    left_vss_x = LEFT / 2 + 0.25

    def bus(name):
        """The column's bus at its left edge: y and width."""
        _, pin = col_pins[name]
        return pin.center().y, column.fgcell.BUS_WIDTH.get(name, column.fgcell.WIRE)

    def from_column(name, x):
        """The column's met1 bus carried left to x."""
        y, width = bus(name)
        hwire(top, "met1", x, col_box.left + 0.3, y, width)
        return y

    def pin_stub(pins, name, x, width=None):
        """A line from a pin on a block's left or right edge to x, on the pin's metal."""
        metal, pin = pins[name]
        y = pin.center().y
        edge = pin.right - 0.1 if x > pin.right else pin.left + 0.1
        hwire(top, metal, edge, x, y, width or pin.height())
        return y

    def down_from(pins, name, y):
        """A met2 line from a pin on a block's top or bottom edge to y."""
        _, pin = pins[name]
        vwire(top, "met2", pin.center().x, y, pin.center().y, pin.width())
        return pin.center().x

    def turn(x, y):
        via(top, x, y, "met2", "met3")

    # Power straps, each with a pin at the bottom and top edges
    for name, x, strap in (("vss", left_vss_x, 1.5), ("vdd", mid_x, STRAP), ("vdd", vdd_x, STRAP),
                           ("vss", vss_x, STRAP)):
        vwire(top, "met4", x, 0, height, strap)
        port(top, "met4", name, db.DBox(x - strap / 2, 0, x + strap / 2, PIN_DEPTH))
        port(top, "met4", name, db.DBox(x - strap / 2, height - PIN_DEPTH, x + strap / 2, height))

    # srcbus: the column's tap, the OTA's inn and the bias's iprog, narrow on met2
    x = riser["srcbus"]
    y = from_column("srcbus", x)
    via(top, x, y, "met1", "met2")
    pin_stub(ota_pins, "inn", x + 0.07, 0.14)
    iprog_y = pin_stub(bias_pins, "iprog", x + 0.07, 0.14)
    vwire(top, "met2", x, iprog_y - 0.07, y, 0.14)

    # cgbus: OTA out and the column, then over the OTA, down between the
    # comparator and the OTA, under the comparator to its inp
    x = riser["cgbus"]
    y_column = from_column("cgbus", x)
    via(top, x, y_column, "met1", "met3")
    out_y = pin_stub(ota_pins, "out", x + 0.15)
    vwire(top, "met3", x, out_y - 0.15, stop["cgbus"], 0.3)
    turn(x, stop["cgbus"])
    hwire(top, "met2", gap_riser["cgbus"], x, stop["cgbus"], 0.3)
    turn(gap_riser["cgbus"], stop["cgbus"])
    vwire(top, "met3", gap_riser["cgbus"], low["cgbus"], stop["cgbus"], 0.3)
    turn(gap_riser["cgbus"], low["cgbus"])
    cg_left = LEFT - 0.9
    hwire(top, "met2", cg_left, gap_riser["cgbus"], low["cgbus"], 0.3)
    turn(cg_left, low["cgbus"])
    _, inp = comp_pins["inp"]
    vwire(top, "met3", cg_left, low["cgbus"], inp.center().y, 0.3)
    turn(cg_left, inp.center().y)
    hwire(top, "met2", cg_left, inp.left + 0.1, inp.center().y, inp.height())

    # Bias currents: up the channel, over the OTA, down between the comparator and the OTA
    for name in ("comp_ibias", "ota_ibias"):
        x = riser[name]
        y = pin_stub(bias_pins, name, x)
        turn(x, y)
        vwire(top, "met3", x, y, stop[name], 0.3)
        turn(x, stop[name])
        hwire(top, "met2", gap_riser[name], x, stop[name], 0.3)
        turn(gap_riser[name], stop[name])
    x = gap_riser["comp_ibias"]
    vwire(top, "met3", x, low["comp_ibias"], stop["comp_ibias"], 0.3)
    turn(x, low["comp_ibias"])
    comp_ibias_x = down_from(comp_pins, "ibias", low["comp_ibias"])
    hwire(top, "met2", comp_ibias_x - 0.15, x, low["comp_ibias"], 0.3)
    x = gap_riser["ota_ibias"]
    _, ota_ibias = ota_pins["ibias"]
    vwire(top, "met3", x, ota_ibias.center().y, stop["ota_ibias"], 0.3)
    hwire(top, "met3", x - 0.15, ota_ibias.left + 0.1, ota_ibias.center().y, ota_ibias.height())

    # vsref: under the bias from its pin to the channel, up to the OTA's inp
    x = riser["vsref"]
    vsref_y = BOTTOM - 1.0
    vsref_x = down_from(bias_pins, "vsref", vsref_y - 0.15)
    hwire(top, "met2", vsref_x - 0.15, x, vsref_y, 0.3)
    turn(x, vsref_y)
    inp_y = pin_stub(ota_pins, "inp", x)
    turn(x, inp_y)
    vwire(top, "met3", x, vsref_y, inp_y, 0.3)

    # References: from the column over the bias to the left edge, on met3
    for name in ("vread", "vcg_read"):
        x = riser[name]
        y = from_column(name, x)
        via(top, x, y, "met1", "met3")
        line_y = bias_box.bottom + REFERENCE_Y[name]
        vwire(top, "met3", x, line_y, y, 0.3)
        hwire(top, "met3", 0, x + 0.15, line_y, 0.3)
        port(top, "met3", name, db.DBox(0, line_y - 0.15, PIN_DEPTH, line_y + 0.15))

    # drn: up from the drain switch, over to the channel, down to the column, wide
    x = riser["drn"]
    y = from_column("drn", x)
    via(top, x, y, "met1", "met3")
    _, drn = ds_pins["drn"]
    drn_y = drn.top + 0.8
    vwire(top, "met2", drn.center().x, drn.bottom, drn_y + 0.3, drn.width())
    hwire(top, "met2", drn.left, x + 0.3, drn_y, 0.6)
    turn(x, drn_y)
    vwire(top, "met3", x, y, drn_y, 0.6)

    # pd, inj_en and stopped: from their blocks to the channel and down to
    # their pins on the bottom edge, each with its antenna diode but stopped
    for name in ("inj_en", "stopped"):
        pin_x = down_from(ls_pins, name, stop[name] - 0.15)
        hwire(top, "met2", pin_x - 0.15, riser[name], stop[name], 0.3)
    _, ota_pd = ota_pins["pd"]
    turn(ota_pd.center().x, ota_pd.center().y)
    vwire(top, "met3", ota_pd.center().x, ota_pd.center().y, stop["pd"], 0.3)
    turn(ota_pd.center().x, stop["pd"])
    hwire(top, "met2", gap_riser["pd"], riser["pd"], stop["pd"], 0.3)
    pd_y = pin_stub(bias_pins, "pd", riser["pd"])
    turn(riser["pd"], pd_y)
    for name in ("pd", "stopped", "inj_en"):
        x = riser[name]
        turn(x, stop[name])
        vwire(top, "met3", x, 2.4, stop[name], 0.3)
        turn(x, 2.4)
        vwire(top, "met2", x, 0, 2.4, 0.3)
        port(top, "met2", name, db.DBox(x - 0.15, 0, x + 0.15, PIN_DEPTH))
        if name != "stopped":
            pad = antenna_diode(top, x - 0.5, 1.5)
            via(top, x, 1.5, "met1", "met2")
            hwire(top, "met1", x, pad.center().x, 1.5, 0.32)

    # pd and comp over the comparator, in the top margin
    _, comp_pd = comp_pins["pd"]
    _, comp_out = comp_pins["out"]
    _, ls_comp = ls_pins["comp"]
    pd_top = comp_box.top + 2.2
    out_top = comp_box.top + 1.2
    x = gap_riser["pd"]
    turn(x, stop["pd"])
    vwire(top, "met3", x, stop["pd"], pd_top, 0.3)
    turn(x, pd_top)
    hwire(top, "met2", comp_pd.center().x, x, pd_top, 0.3)
    turn(comp_pd.center().x, pd_top)
    vwire(top, "met3", comp_pd.center().x, comp_pd.bottom + 0.1, pd_top, 0.3)
    turn(comp_pd.center().x, comp_pd.center().y)
    x = gap_riser["comp"]
    turn(comp_out.center().x, comp_out.center().y)
    vwire(top, "met3", comp_out.center().x, comp_out.bottom + 0.1, out_top, 0.3)
    turn(comp_out.center().x, out_top)
    hwire(top, "met2", comp_out.center().x, x, out_top, 0.3)
    turn(x, out_top)
    vwire(top, "met3", x, ls_comp.center().y, out_top, 0.3)
    turn(x, ls_comp.center().y)
    hwire(top, "met2", x, ls_comp.left + 0.1, ls_comp.center().y, ls_comp.height())

    # vtarg: a pin on the left edge below the comparator, up to its inn
    _, inn = comp_pins["inn"]
    vtarg_x = 1.2
    vtarg_y = bias_box.bottom + 12.0
    port(top, "met3", "vtarg", db.DBox(0, vtarg_y - 0.15, PIN_DEPTH, vtarg_y + 0.15))
    hwire(top, "met3", 0, vtarg_x + 1.2, vtarg_y, 0.37)
    vwire(top, "met3", vtarg_x, vtarg_y - 0.15, inn.center().y, 0.3)
    turn(vtarg_x, inn.center().y)
    hwire(top, "met2", vtarg_x, inn.left + 0.1, inn.center().y, inn.height())
    antenna_diode(top, vtarg_x + 1.2, vtarg_y)
    via(top, vtarg_x + 1.2, vtarg_y, "met1", "met3")

    # Level shifter to drain switch
    _, drive = ls_pins["drive"]
    _, ds_drive = ds_pins["drive"]
    mid = (ls_box.right + ds_box.left) / 2
    hwire(top, "met2", drive.right - 0.1, mid, drive.center().y, 0.3)
    vwire(top, "met2", mid, drive.center().y, ds_drive.center().y, 0.3)
    hwire(top, "met2", mid, ds_drive.left + 0.1, ds_drive.center().y, 0.3)
    _, drive_b = ls_pins["drive_b"]
    _, ds_drive_b = ds_pins["drive_b"]
    jog = mid - 0.9
    hwire(top, "met2", drive_b.right - 0.1, jog, drive_b.center().y, 0.3)
    turn(jog, drive_b.center().y)
    vwire(top, "met3", jog, drive_b.center().y, ds_drive_b.center().y, 0.3)
    turn(jog, ds_drive_b.center().y)
    hwire(top, "met2", jog, ds_drive_b.left + 0.1, ds_drive_b.center().y, 0.3)

    # vneg: the level shifter's and drain switch's, up to its pin on the top edge
    vneg_x = mid + 1.0
    _, ls_vneg = ls_pins["vneg"]
    _, ds_vneg = ds_pins["vneg"]
    hwire(top, "met2", ls_vneg.right - 0.1, vneg_x, ls_vneg.center().y, 0.3)
    via(top, vneg_x, ls_vneg.center().y, "met2", "met4")
    turn(ds_vneg.right + 0.3, ds_vneg.center().y)
    hwire(top, "met2", ds_vneg.right - 0.1, ds_vneg.right + 0.3, ds_vneg.center().y, 0.3)
    hwire(top, "met3", vneg_x, ds_vneg.right + 0.3, ds_vneg.center().y, 0.4)
    vwire(top, "met3", vneg_x, ls_vneg.center().y, ds_vneg.center().y, 0.5)
    vwire(top, "met4", vneg_x, ls_vneg.center().y, height, 1.0)
    port(top, "met4", "vneg", db.DBox(vneg_x - 0.5, height - PIN_DEPTH, vneg_x + 0.5, height))

    # Supplies to the channel's straps on met1
    def to_strap(y, x_from, strap_x):
        hwire(top, "met1", x_from, strap_x, y, 0.4)
        via(top, strap_x, y, "met1", "met4")

    def met1_out(pin):
        """A met2 pin on a right edge taken down to met1 just outside it."""
        via(top, pin.right + 0.3, pin.center().y, "met1", "met2")
        hwire(top, "met2", pin.right - 0.1, pin.right + 0.3, pin.center().y, 0.3)
        return pin.right + 0.3

    to_strap(from_column("vss", vss_x), col_box.left, vss_x)
    to_strap(from_column("vdd", vdd_x), col_box.left, vdd_x)
    _, ota_vss = ota_pins["vss"]
    to_strap(ota_vss.top - 0.25, ota_vss.left, vss_x)
    _, bias_vss = bias_pins["vss"]
    to_strap(bias_vss.center().y, bias_vss.left, vss_x)
    _, bias_vdd = bias_pins["vdd"]
    to_strap(bias_vdd.center().y, met1_out(bias_vdd), vdd_x)
    _, ds_vss = ds_pins["vss"]
    to_strap(ds_vss.center().y, ds_vss.left, vss_x)
    _, ds_vdd = ds_pins["vdd"]
    to_strap(ds_vdd.center().y, met1_out(ds_vdd), vdd_x)
    _, ls_vss = ls_pins["vss"]
    ls_vss_y = stop[STOP_LINES[-1]] - 0.8
    vwire(top, "met1", ls_vss.center().x, ls_vss_y, ls_vss.top, 0.4)
    to_strap(ls_vss_y, ls_vss.center().x, vss_x)

    # vdd of the comparator, OTA and level shifter to the middle strap on
    # met4; the comparator's spur goes on to join the channel's strap
    _, comp_vdd = comp_pins["vdd"]
    y = comp_vdd.bottom - 0.45
    down_from(comp_pins, "vdd", y)
    via(top, comp_vdd.center().x, y, "met2", "met4")
    hwire(top, "met4", comp_vdd.center().x, vdd_x, y, 0.8)
    _, ota_vdd = ota_pins["vdd"]
    x = ota_vdd.left - 0.5
    hwire(top, "met2", x, ota_vdd.right - 0.1, ota_vdd.center().y, ota_vdd.height())
    via(top, x, ota_vdd.center().y, "met2", "met4")
    hwire(top, "met4", mid_x, x, ota_vdd.center().y, 0.8)
    _, ls_vdd = ls_pins["vdd"]
    y = ls_vdd.top + 0.5
    vwire(top, "met2", ls_vdd.center().x, ls_vdd.bottom, y, ls_vdd.width())
    via(top, ls_vdd.center().x, y, "met2", "met4")
    hwire(top, "met4", mid_x, ls_vdd.center().x, y, 0.8)

    # The left vss strap joins the channel's on a met1 rail along the bottom
    rail_y = BOTTOM - 0.45
    hwire(top, "met1", left_vss_x, vss_x, rail_y, 0.4)
    via(top, left_vss_x, rail_y, "met1", "met4")
    via(top, vss_x, rail_y, "met1", "met4")
    _, comp_vss = comp_pins["vss"]
    via(top, left_vss_x, comp_vss.center().y, "met1", "met4")
    hwire(top, "met1", left_vss_x, comp_vss.left + 0.1, comp_vss.center().y, comp_vss.height())

    # sel: down from the column to the bottom edge, each with its antenna diode
    for index in range(column.CELLS):
        name = f"sel{index}"
        _, pin = col_pins[name]
        x = pin.center().x
        vwire(top, "met2", x, 0, pin.top, pin.width())
        port(top, "met2", name, db.DBox(pin.left, 0, pin.right, PIN_DEPTH))
        pad = antenna_diode(top, x + 1.0, 1.6)
        hwire(top, "met1", x, pad.center().x, 1.6, 0.32)
        via(top, x, 1.6, "met1", "met2")

    # iout: up from each cell to the top edge, on met3 at the edge
    for index in range(column.CELLS):
        name = f"iout{index}"
        _, pin = col_pins[name]
        x = pin.center().x
        vwire(top, "met2", x, pin.bottom, height - 1.6, pin.width())
        turn(x, height - 1.6)
        vwire(top, "met3", x, height - 1.6, height, 0.37)
        port(top, "met3", name, db.DBox(x - 0.185, height - PIN_DEPTH, x + 0.185, height))

    # vtun: the column's bus out past the cgbus riser to the right edge, on met4
    y, _ = bus("vtun")
    x = col_box.left + column.CELLS * column.PITCH
    hwire(top, "met1", x - 0.3, x + 3.0, y, 0.29)
    via(top, x + 3.0, y, "met1", "met4")
    hwire(top, "met4", x + 3.0, width, y, 1.0)
    port(top, "met4", "vtun", db.DBox(width - PIN_DEPTH, y - 0.5, width, y + 0.5))
    return top
