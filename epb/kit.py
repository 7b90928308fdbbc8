"""Process kit lookup and the row and rule values the generators draw with."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root(name=KIT):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported: the cells are drawn for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit's Magic set-up cannot be found")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' is not installed: {root} does not exist")
    return root


def magicrc(name=KIT):
    path = kit_root(name) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"the kit's magicrc is missing: {path}")
    return path


# row, from the kit's CoreSite and rows
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
RAIL_WIDTH = 0.44
TIE_WIDTH = 0.30
TIE_PITCH = 0.48
NWELL_BOTTOM = 1.75
PSD_BAND = (1.76, 3.60)
PSD_OVERHANG = 0.07

# layout rules (SG13G2 layout rules, section 5)
GRID = 0.005
ACTIV_SPACE = 0.21          # Act.b
CONTACT = 0.16              # Cnt.a
CONTACT_SPACE = 0.18        # Cnt.b
ACTIV_OVER_CONTACT = 0.07   # Cnt.c
POLY_OVER_CONTACT = 0.07    # Cnt.d
POLY_CONTACT_TO_ACTIV = 0.14  # Cnt.e
CONTACT_TO_GATE = 0.11      # Cnt.f
GATE_LENGTH = 0.13          # Gat.a
GATE_ENDCAP = 0.18          # Gat.c
POLY_TO_ACTIV = 0.07        # Gat.d
METAL1_SPACE = 0.18         # M1.b
METAL1_ENDCAP = 0.05        # M1.c1
NWELL_OVER_NTAP = 0.24      # NW.e
NWELL_OVER_PACTIV = 0.31    # NW.c
