"""Column: eight fgcells at their pitch, the cgbus compensation in a row below."""

import klayout.db as db

from layout import fgcell
from layout.devices import PIN, box, label, mim_cap, place

CELLS = 8
PITCH = fgcell.WIDTH
BUSES = ("cgbus", "vcg_read", "srcbus", "drn", "vread", "vtun", "vdd", "vss")

# Compensation: five 25 um units on one met3 sheet on vss. capm.2b wants
# 1.2 between the units' plates, so their capm sits 1.5 apart.
UNITS = 5
UNIT_SIDE = 25.0
UNIT_GAP = 1.5
# Below the cells, with the vss vias on the sheet above the units' capm
UNIT_TOP = -1.4
PLATE_TOP = -0.9
VSS_VIA_Y = -1.12     # 0.18 clear of capm (capm.5)
VSS_DROP_X = 9.0      # in each cell, clear of the sel riser
M4_BAR = 2.0          # met4 joining the units' top plates

# cgbus rises to met4 beyond the last cell, 2 um clear of its capm (capm.11: 1.34)
RISER_X = CELLS * PITCH + 1.5
RISER_M4 = 1.0


def via_stack(cell, x, y, top_metal):
    """Vias from met1 up to top_metal at one point, each with its landings; the
    met3 landing of via3 is 0.5 square for met3.6's 0.24 um2."""
    cuts = (("via", 0.15, "met1", 0.32, "met2"), ("via2", 0.2, "met2", 0.37, "met3"),
            ("via3", 0.2, "met3", 0.5, "met4"))
    for cut, size, lower, pad, upper in cuts:
        box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        box(cell, lower, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        box(cell, upper, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        if upper == top_metal:
            return


def cell_pins(cell):
    """The cell's pins: name to (metal, box)."""
    layout = cell.layout()
    pins = {}
    for metal, (number, datatype) in PIN.items():
        shapes = cell.shapes(layout.layer(number, datatype))
        boxes = [shape.dbox for shape in shapes.each() if shape.is_box()]
        for shape in shapes.each():
            if shape.is_text():
                where = shape.dtext.position()
                pins[shape.dtext.string] = (metal, next(b for b in boxes if b.contains(where)))
    return pins


def port(cell, metal, name, pin):
    box(cell, metal, pin.left, pin.bottom, pin.right, pin.top)
    label(cell, metal, name, pin.center().x, pin.center().y, pin)


def draw(layout):
    top = layout.create_cell("column")
    leaf = fgcell.draw(layout)
    pins = cell_pins(leaf)

    # Cells: the buses and the vtun well join by abutment, and each cell keeps
    # its wells 2.0 from the vtun well (nwell.8)
    for index in range(CELLS):
        place(top, leaf, index * PITCH, 0)
    right = CELLS * PITCH

    # Compensation row
    unit, unit_terms = mim_cap(layout, "column_ccomp", UNIT_SIDE, UNIT_SIDE)
    unit_bottom = UNIT_TOP - UNIT_SIDE
    lefts = [0.14 + index * (UNIT_SIDE + UNIT_GAP) for index in range(UNITS)]
    for x in lefts:
        place(top, unit, x, unit_bottom)
    row_right = lefts[-1] + UNIT_SIDE + 0.14
    bottom = unit_bottom - 0.14
    box(top, "met3", 0, bottom, row_right, PLATE_TOP)
    m4 = unit_terms["top"].box
    bar_right = max(lefts[-1] + m4.right, RISER_X + RISER_M4 / 2)
    box(top, "met4", lefts[0] + m4.left, UNIT_TOP - m4.bottom - M4_BAR, bar_right, UNIT_TOP - m4.bottom)

    # vss onto the bottom plate, one drop a cell where the plate reaches
    for index in range(CELLS):
        x = index * PITCH + VSS_DROP_X
        if x + 0.5 > row_right:
            continue
        box(top, "met1", x - 0.15, VSS_VIA_Y - 0.16, x + 0.15, sum(fgcell.VSS_RAIL) / 2)
        via_stack(top, x, VSS_VIA_Y, "met3")

    # cgbus out past the last cell and up to the top plates
    cgbus_y = fgcell.BUS_Y["cgbus"]
    box(top, "met1", right - 0.3, cgbus_y - 0.15, RISER_X + 0.16, cgbus_y + 0.15)
    via_stack(top, RISER_X, cgbus_y, "met4")
    box(top, "met4", RISER_X - RISER_M4 / 2, UNIT_TOP - 3.0, RISER_X + RISER_M4 / 2, cgbus_y + 0.2)

    # sel down under the compensation to the bottom edge
    for index in range(CELLS):
        _, sel = pins["sel"]
        x = index * PITCH + sel.center().x
        box(top, "met2", x - sel.width() / 2, bottom, x + sel.width() / 2, sel.top)

    # Ports: buses at the left edge, sel at the bottom, iout at the top
    for name in BUSES:
        metal, pin = pins[name]
        port(top, metal, name, pin)
    for index in range(CELLS):
        shift = db.DVector(index * PITCH, 0)
        metal, pin = pins["iout"]
        port(top, metal, f"iout{index}", pin.moved(shift))
        metal, pin = pins["sel"]
        port(top, metal, f"sel{index}", db.DBox(pin.left + index * PITCH, bottom, pin.right + index * PITCH, bottom + 0.3))
    return top
