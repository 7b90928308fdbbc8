"""The row every cell shares with the kit's cells: rails, ties, NWell and pSD band."""

from .geometry import Box
from .kit import (CONTACT, NWELL_BOTTOM, NWELL_OVER_NTAP, PSD_BAND, PSD_OVERHANG,
                  RAIL_WIDTH, ROW_HEIGHT, TIE_PITCH, TIE_WIDTH)


def draw_row(drawing):
    width = drawing.width
    top = ROW_HEIGHT

    # NWell first, so that later diffusion inside it paints as p-type
    drawing.paint("row", "nwell", -NWELL_OVER_NTAP, NWELL_BOTTOM,
                  width + NWELL_OVER_NTAP, top + TIE_WIDTH / 2 + NWELL_OVER_NTAP)

    # substrate and NWell ties under the rails
    drawing.paint("row", "psd", 0, -TIE_WIDTH / 2, width, TIE_WIDTH / 2)
    drawing.paint("row", "nsd", 0, top - TIE_WIDTH / 2, width, top + TIE_WIDTH / 2)
    for site in range(drawing.sites):
        x = site * TIE_PITCH + (TIE_PITCH - CONTACT) / 2
        drawing.paint("row", "psc", x, -CONTACT / 2, x + CONTACT, CONTACT / 2)
        drawing.paint("row", "nsc", x, top - CONTACT / 2, x + CONTACT, top + CONTACT / 2)

    # rails
    vss = Box(0, -RAIL_WIDTH / 2, width, RAIL_WIDTH / 2)
    vdd = Box(0, top - RAIL_WIDTH / 2, width, top + RAIL_WIDTH / 2)
    drawing.paint("row", "m1", vss.x1, vss.y1, vss.x2, vss.y2)
    drawing.paint("row", "m1", vdd.x1, vdd.y1, vdd.x2, vdd.y2)
    drawing.pin("VDD", "m1", vdd, "inout", "power", abutment=True)
    drawing.pin("VSS", "m1", vss, "inout", "ground", abutment=True)

    # Magic derives pSD from the diffusion only; the band keeps it level with the kit's rows
    drawing.properties["MASKHINTS_PSD"] = (
        -PSD_OVERHANG, PSD_BAND[0], width + PSD_OVERHANG, PSD_BAND[1])
