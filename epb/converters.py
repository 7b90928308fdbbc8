"""Row cells of the CML transmitter and its bias cell, drawn from their device lists."""

import itertools
from dataclasses import replace

from . import cml, place, rx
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
                      "CMOS to CML transmitter, rppd loads on an NMOS pair and tail")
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


def receiver(name="epb_cml2cmos_1", sizes=rx.DEFAULT):
    # The Metal2 rows, not the devices, set this order. TAIL, VSST, FA, FB and AP all need
    # rows over the tail and the pair, so the feeds stand alone beside the pair, and the
    # tail's gate contact goes to its end to free the channel above it for TAIL. OUT, OUTB,
    # O1 and O2 meet in the inverters, so each feedback resistor lies beside its own
    # inverter with the head it shares turned inwards. MRD stands over RB1 and the replica
    # over RB2, where the upper half would be empty. Without a leaf both go to the end.
    analogue = [
        # VBL generator, replica tail, tails and pair
        Stack(("MVN*",)),
        Stack(("MVM*", "MVO*"), pattern="ABBA"),
        Stack(("MVD*",)),
        Stack(("MRT*",)),
        Stack(("MT*",), ends=True),
        Stack(("MPA*", "MPB*"), pattern="ABBA"),
        Stack(("RFA*", "RFB*"), alone=True),

        # cascodes and NMOS mirrors
        Stack(("MCA*", "MDA*"), ends=True),
        Stack(("MCB*", "MDB*"), ends=True),
        Stack(("MMA*", "MMO*"), pattern="ABBA"),
        Stack(("MMB*", "MMP*"), pattern="ABBA"),
    ]
    inverters = [
        # restoring inverters, output leaf and cross-coupled pair
        Stack(("MIN1*",)),
        Stack(("MIP1*",), align="MIN1*"),
        Stack(("MYN*",), optional=True),
        Stack(("MYP*",), optional=True, align="MYN*"),
        Stack(("MXNA*",), optional=True),
        Stack(("MXPA*",), optional=True, align="MXNA*"),
        Stack(("MXNB*",), optional=True),
        Stack(("MXPB*",), optional=True, align="MXNB*"),
        Stack(("MZN*",)),
        Stack(("MZP*",), align="MZN*"),
        Stack(("MIN2*",)),
        Stack(("MIP2*",), align="MIN2*"),
    ]
    first, second = Stack(("RB1",), optional=True), Stack(("RB2",), optional=True, turned=True)
    diode, replica = Stack(("MRD*",)), Stack(("RV*",))
    floorplans = [
        analogue + [first, diode] + inverters + [second, replica],
        analogue + [first] + inverters + [second, diode, replica],
    ]
    cell = place.draw_first(name, rx.receiver_devices(sizes), rx.PORTS, floorplans,
                            "CML to CMOS receiver, folded NMOS pair on rhigh feeds with restoring inverters")
    return replace(cell, function={"Y": "AP"}, biased_by="epb_bias_1")


def cells():
    return {"epb_cmos2cml_1": transmitter, "epb_bias_1": bias, "epb_cml2cmos_1": receiver}
