"""Leaf inverters: N unit fingers side by side on shared diffusion."""

from .cell import Cell, Device, Port
from .geometry import Box, CellError, Drawing, snap
from .kit import (ACTIV_OVER_CONTACT, ACTIV_SPACE, CONTACT, CONTACT_SPACE, CONTACT_TO_GATE,
                  GATE_ENDCAP, GATE_LENGTH, METAL1_ENDCAP, POLY_OVER_CONTACT,
                  ROW_HEIGHT, SITE_WIDTH)
from .row import draw_row

# unit finger; beta = 1.40 balances rise and fall best over the kit corners (P:N ratio report)
NMOS_WIDTH = 0.74
PMOS_WIDTH = 1.035

# fingers and width in sites (the kit's inverters of equal drive are as wide)
SIZES = {
    "epb_inv_1": (1, 3),
    "epb_inv_2": (2, 4),
    "epb_inv_4": (4, 6),
    "epb_inv_8": (8, 10),
    "epb_inv_16": (16, 19),
}

N_BOTTOM = 0.52
P_BOTTOM = 2.10
# the PMOS stays 0.33 um below the NWell tie, so that pSD still covers its gate (pSD.i)
P_TOP_LIMIT = 3.30
N_TOP_LIMIT = 1.26
PITCH = CONTACT + 2 * CONTACT_TO_GATE + GATE_LENGTH
COLUMN_EDGE = ACTIV_OVER_CONTACT + CONTACT / 2
STRAP = CONTACT + 2 * METAL1_ENDCAP
PAD = CONTACT + 2 * POLY_OVER_CONTACT
GAP_BAR = (1.53, 1.83)
A_METAL = (1.42, 1.94)

PORTS = (
    Port("Y", "output"),
    Port("A", "input"),
    Port("VDD", "inout", "power"),
    Port("VSS", "inout", "ground"),
)


def contact_rows(bottom, top):
    """Contact cuts that fit across one diffusion, centred."""
    room = top - bottom - 2 * ACTIV_OVER_CONTACT
    count = int((room + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-9)
    if count < 1:
        raise CellError(f"diffusion {top - bottom:g} um holds no contact")
    used = count * CONTACT + (count - 1) * CONTACT_SPACE
    # snap the first cut only, so that rounding never closes the space between cuts
    first = snap(bottom + ACTIV_OVER_CONTACT + (room - used) / 2)
    return [snap(first + i * (CONTACT + CONTACT_SPACE)) for i in range(count)]


def diffusion_width(fingers):
    return 2 * COLUMN_EDGE + fingers * PITCH


def inverter(name, fingers, sites, nmos_width=NMOS_WIDTH, pmos_width=PMOS_WIDTH):
    if fingers < 1:
        raise CellError(f"{name}: an inverter needs at least one finger, not {fingers}")
    n_activ = (N_BOTTOM, snap(N_BOTTOM + nmos_width))
    p_activ = (P_BOTTOM, snap(P_BOTTOM + pmos_width))
    if n_activ[1] > N_TOP_LIMIT + 1e-9:
        raise CellError(f"{name}: an NMOS finger of {nmos_width:g} um is wider than the row's "
                        f"{N_TOP_LIMIT - N_BOTTOM:.2f} um")
    if p_activ[1] > P_TOP_LIMIT + 1e-9:
        raise CellError(f"{name}: a PMOS finger of {pmos_width:g} um is wider than the row's "
                        f"{P_TOP_LIMIT - P_BOTTOM:.2f} um")
    drawing = Drawing(name, sites * SITE_WIDTH)
    width = drawing.width
    span = diffusion_width(fingers)
    x0 = snap((width - span) / 2)
    if x0 < ACTIV_SPACE / 2:
        raise CellError(f"{name}: {fingers} fingers need {span:.3f} um of diffusion, "
                        f"more than {sites} sites hold")

    draw_row(drawing)
    columns = [snap(x0 + COLUMN_EDGE + i * PITCH) for i in range(fingers + 1)]
    gates = [snap(c + CONTACT / 2 + CONTACT_TO_GATE) for c in columns[:-1]]
    n_cuts = contact_rows(*n_activ)
    p_cuts = contact_rows(*p_activ)

    # diffusion; poly over it later makes the devices
    drawing.paint("nmos", "ndiff", x0, n_activ[0], x0 + span, n_activ[1])
    drawing.paint("pmos", "pdiff", x0, p_activ[0], x0 + span, p_activ[1])

    # gates, joined by a poly bar between the diffusions
    for g in gates:
        drawing.paint("gate", "poly", g, n_activ[0] - GATE_ENDCAP, g + GATE_LENGTH,
                      p_activ[1] + GATE_ENDCAP)
    drawing.paint("gate", "poly", columns[0] - PAD / 2, GAP_BAR[0], gates[-1] + GATE_LENGTH,
                  GAP_BAR[1])
    contact_y = snap(sum(GAP_BAR) / 2 - CONTACT / 2)
    drawing.paint("gate", "pc", columns[0] - CONTACT / 2, contact_y,
                  columns[0] + CONTACT / 2, contact_y + CONTACT)

    # source and drain contacts
    for c in columns:
        for y in n_cuts:
            drawing.paint("contacts", "ndc", c - CONTACT / 2, y, c + CONTACT / 2, y + CONTACT)
        for y in p_cuts:
            drawing.paint("contacts", "pdc", c - CONTACT / 2, y, c + CONTACT / 2, y + CONTACT)

    # sources (even columns) to the rails, drains (odd columns) to Y
    n_top = n_cuts[-1] + CONTACT + METAL1_ENDCAP
    p_bottom = p_cuts[0] - METAL1_ENDCAP
    for i, c in enumerate(columns):
        left, right = c - STRAP / 2, c + STRAP / 2
        if i % 2 == 0:
            drawing.paint("wiring", "m1", left, 0, right, n_top)
            drawing.paint("wiring", "m1", left, p_bottom, right, ROW_HEIGHT)
        else:
            drawing.paint("wiring", "m1", left, n_cuts[0] - METAL1_ENDCAP, right,
                          p_cuts[-1] + CONTACT + METAL1_ENDCAP)
    drains = columns[1::2]
    if len(drains) > 1:
        drawing.paint("wiring", "m1", drains[0] - STRAP / 2, GAP_BAR[0],
                      drains[-1] + STRAP / 2, GAP_BAR[1])
    a_pad = Box(columns[0] - PAD / 2, A_METAL[0], columns[0] + PAD / 2, A_METAL[1])
    drawing.paint("wiring", "m1", a_pad.x1, a_pad.y1, a_pad.x2, a_pad.y2)

    drawing.pin("A", "m1", a_pad, "input")
    y_strap = drains[0]
    drawing.pin("Y", "m1", Box(y_strap - STRAP / 2, GAP_BAR[0], y_strap + STRAP / 2, GAP_BAR[1]),
                "output")

    devices = []
    for i in range(fingers):
        devices.append(Device(f"MN{i}", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", nmos_width, GATE_LENGTH))
    for i in range(fingers):
        devices.append(Device(f"MP{i}", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", pmos_width, GATE_LENGTH))

    about = (f"inverter, {fingers} finger{'s' if fingers > 1 else ''} of "
             f"{nmos_width:g} um NMOS and {pmos_width:g} um PMOS")
    return Cell(name, PORTS, drawing, devices, {"Y": "!A"}, about, fingers)


def cells():
    return {name: (lambda name=name, size=size: inverter(name, *size))
            for name, size in SIZES.items()}
