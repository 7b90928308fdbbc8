"""Row cells of the CML transmitter and its bias cell, drawn from their device lists."""

import itertools
from dataclasses import replace

from . import cml, place
from .place import Stack


def transmitter(name="epb_cmos2cml_1", sizes=cml.DEFAULT):
    # each inverter's PMOS stands over its NMOS; MGP's gate (VSS) needs a stretch of
    # channel that no NMOS gate uses, which the placement finds by itself
    stacks = [
        Stack(("MGN*",)),
        Stack(("MSN*",)),
        Stack(("MSP*",), align="MSN*"),
        Stack(("MDTN*",)),
        Stack(("MDTP*",), align="MDTN*"),
        Stack(("MDBN*",)),
        Stack(("MDBP*",), align="MDBN*"),
        Stack(("MGP*",)),
        Stack(("MPP*", "MPN*"), ends=True),
        Stack(("MT*",)),
        Stack(("RLP*", "RLN*"), align="MT*"),
    ]
    cell = place.draw(name, cml.transmitter_devices(sizes), cml.TRANSMITTER_PORTS, stacks,
                      "CMOS to CML transmitter, rhigh loads on an NMOS pair and tail")
    return replace(cell, function={"YP": "A", "YN": "!A"}, biased_by="epb_bias_1")


def bias(name="epb_bias_1", sizes=cml.DEFAULT):
    # PMOS over the divider and NMOS under the replica loads, so that no gate channel
    # meets an rhigh unit's SalBlock; the order of the small NMOS stacks is free
    head = [
        Stack(("RD*",)),
        Stack(("MC*",), ends=True),
        Stack(("RZ*",), optional=True),
        Stack(("MAM*", "MAO*")),
        Stack(("MO*",)),
        Stack(("MAR*", "MAP*")),
    ]
    small = [("MRT*", "MRS*"), ("MAB*", "MAS*"), ("MD*",)]
    floorplans = []
    for order in itertools.permutations(small):
        for loads in ("MRT*", "MAB*", "MD*"):
            floorplans.append(head + [Stack(devices) for devices in order]
                              + [Stack(("RR*",), align=loads)])
    return place.draw_first(name, cml.bias_devices(sizes), cml.BIAS_PORTS, floorplans,
                            "replica bias of the CML transmitter, VBN held by an amplifier loop")


def cells():
    return {"epb_cmos2cml_1": transmitter, "epb_bias_1": bias}
