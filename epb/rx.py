"""Devices of the CML-to-CMOS receiver, a folded stage with split outputs.

An NMOS pair on rhigh feeds takes AP and AN near VDD. PMOS cascodes fold what is left of
each feed's current down into OUT and OUTB, directly on one side and through an NMOS
mirror on the other. Each output drives a restoring inverter held at its own threshold by
an rhigh resistor, and a leaf inverter after the one on OUT gives Y, a node that no
resistor loads. The tails return through VSST, so a bench reads their current at a port.
"""

from dataclasses import dataclass, replace

from .cell import Device, Port, Resistor
from .cml import NMOS, PMOS, RHIGH, fingers
from .geometry import CellError


@dataclass(frozen=True)
class Sizes:
    # VBL: one finger on VBN, a PMOS mirror, a diode of vbl_diode fingers of the tail's size
    vbl_w: float = 1.0
    vbl_l: float = 0.5
    vbl_mirror_fingers: int = 4
    vbl_mirror_w: float = 1.0
    vbl_mirror_l: float = 0.5
    vbl_diode_fingers: int = 1

    # pair, kept small because each input must stay within the transmitter's load budget
    pair_fingers: int = 5
    pair_w: float = 1.0
    pair_l: float = 0.13
    tail_fingers: int = 16
    tail_w: float = 1.0
    tail_l: float = 0.13

    # feeds, units in parallel per side
    feed_units: int = 2
    feed_w: float = 1.0
    feed_l: float = 2.0
    feed_model: str = RHIGH

    # cascodes, fingers per half (four halves)
    cascode_fingers: int = 4
    cascode_w: float = 1.0
    cascode_l: float = 0.13

    # VBP: a feed's replica in series units, a PMOS diode, fingers on VBL
    replica_units: int = 4
    replica_w: float = 0.5
    replica_l: float = 0.9
    replica_model: str = RHIGH
    replica_diode_fingers: int = 4
    replica_tail_fingers: int = 2

    # mirrors, fingers per device
    mirror_fingers: int = 2
    mirror_w: float = 1.0
    mirror_l: float = 0.3

    # restoring inverters and their feedback
    restore_fingers: int = 2
    restore_n: float = 0.74
    restore_p: float = 1.185
    feedback_w: float = 0.5
    feedback_l: float = 5.0
    feedback_model: str = RHIGH
    cross_fingers: int = 2
    cross_on_leaf: bool = False
    cross_n: float = 0.3
    cross_p: float = 0.48

    # Y is O1 when there is no output leaf; O2 then carries a copy of the chain's first
    # leaf as its load
    leaf_fingers: int = 2
    leaf_n: float = 0.74
    leaf_p: float = 1.185
    copy_load_fingers: int = 4

    def changed(self, **values):
        return replace(self, **values)


DEFAULT = Sizes()

PORTS = (
    Port("Y", "output"),
    Port("AP", "input"),
    Port("AN", "input"),
    Port("VBN", "input"),
    Port("VDD", "inout", "power"),
    Port("VSS", "inout", "ground"),
    Port("VSST", "inout", "ground"),
)

# nets of the analogue stage, whose devices must stay saturated
ANALOGUE_GATES = ("AP", "AN", "VBL", "VBP", "VB1", "MA", "MB", "VBN")


def receiver_devices(sizes=DEFAULT):
    s = sizes
    if s.pair_fingers < 1 or s.tail_fingers < 1 or s.feed_units < 1:
        raise CellError("the receiver needs a pair, a tail and a feed")

    # VBL at half the current density of VBN
    devices = fingers("MVN", 1, NMOS, "VB1", "VBN", "VSS", "VSS", s.vbl_w, s.vbl_l)
    devices += fingers("MVM", s.vbl_mirror_fingers, PMOS, "VB1", "VB1", "VDD", "VDD", s.vbl_mirror_w, s.vbl_mirror_l)
    devices += fingers("MVO", s.vbl_mirror_fingers, PMOS, "VBL", "VB1", "VDD", "VDD", s.vbl_mirror_w, s.vbl_mirror_l)
    devices += fingers("MVD", s.vbl_diode_fingers, NMOS, "VBL", "VBL", "VSS", "VSS", s.tail_w, s.tail_l)

    # pair and tail; with a leaf after O1 AP pulls on FA, without one on FB
    first, second = ("AP", "AN") if s.leaf_fingers else ("AN", "AP")
    devices += fingers("MPA", s.pair_fingers, NMOS, "FA", first, "TAIL", "VSS", s.pair_w, s.pair_l)
    devices += fingers("MPB", s.pair_fingers, NMOS, "FB", second, "TAIL", "VSS", s.pair_w, s.pair_l)
    devices += fingers("MT", s.tail_fingers, NMOS, "TAIL", "VBL", "VSST", "VSS", s.tail_w, s.tail_l)

    # feeds
    for side in ("A", "B"):
        for i in range(s.feed_units):
            devices.append(Resistor(f"RF{side}{i}", s.feed_model, "VDD", f"F{side}", "VDD", s.feed_w, s.feed_l))

    # cascodes: OUT takes FB directly and FA through the mirror, OUTB the opposite
    devices += fingers("MCB", s.cascode_fingers, PMOS, "OUT", "VBP", "FB", "VDD", s.cascode_w, s.cascode_l)
    devices += fingers("MCA", s.cascode_fingers, PMOS, "MA", "VBP", "FA", "VDD", s.cascode_w, s.cascode_l)
    devices += fingers("MDA", s.cascode_fingers, PMOS, "OUTB", "VBP", "FA", "VDD", s.cascode_w, s.cascode_l)
    devices += fingers("MDB", s.cascode_fingers, PMOS, "MB", "VBP", "FB", "VDD", s.cascode_w, s.cascode_l)

    # mirrors
    devices += fingers("MMA", s.mirror_fingers, NMOS, "MA", "MA", "VSS", "VSS", s.mirror_w, s.mirror_l)
    devices += fingers("MMO", s.mirror_fingers, NMOS, "OUT", "MA", "VSS", "VSS", s.mirror_w, s.mirror_l)
    devices += fingers("MMB", s.mirror_fingers, NMOS, "MB", "MB", "VSS", "VSS", s.mirror_w, s.mirror_l)
    devices += fingers("MMP", s.mirror_fingers, NMOS, "OUTB", "MB", "VSS", "VSS", s.mirror_w, s.mirror_l)

    # VBP from a replica of a feed
    nodes = ["VDD"] + [f"V{i}" for i in range(1, s.replica_units)] + ["VR"]
    for i in range(s.replica_units):
        devices.append(Resistor(f"RV{i}", s.replica_model, nodes[i], nodes[i + 1], "VDD", s.replica_w, s.replica_l))
    devices += fingers("MRD", s.replica_diode_fingers, PMOS, "VBP", "VBP", "VR", "VDD", s.cascode_w, s.cascode_l)
    devices += fingers("MRT", s.replica_tail_fingers, NMOS, "VBP", "VBL", "VSST", "VSS", s.tail_w, s.tail_l)

    # restoring inverters with their feedback, and the weak cross-coupled pair
    for out, node in (("OUT", "O1"), ("OUTB", "O2")):
        tag = node[-1]
        devices += fingers(f"MIN{tag}", s.restore_fingers, NMOS, node, out, "VSS", "VSS", s.restore_n, 0.13)
        devices += fingers(f"MIP{tag}", s.restore_fingers, PMOS, node, out, "VDD", "VDD", s.restore_p, 0.13)
        if s.feedback_l > 0:
            devices.append(Resistor(f"RB{tag}", s.feedback_model, out, node, "VSS", s.feedback_w, s.feedback_l))
    one, two = ("Y", "Z") if s.cross_on_leaf else ("O1", "O2")
    devices += fingers("MXNA", s.cross_fingers, NMOS, two, one, "VSS", "VSS", s.cross_n, 0.13)
    devices += fingers("MXPA", s.cross_fingers, PMOS, two, one, "VDD", "VDD", s.cross_p, 0.13)
    devices += fingers("MXNB", s.cross_fingers, NMOS, one, two, "VSS", "VSS", s.cross_n, 0.13)
    devices += fingers("MXPB", s.cross_fingers, PMOS, one, two, "VDD", "VDD", s.cross_p, 0.13)

    # output leaf and its copy, so O1 and O2 carry equal loads
    if s.leaf_fingers:
        devices += fingers("MYN", s.leaf_fingers, NMOS, "Y", "O1", "VSS", "VSS", s.leaf_n, 0.13)
        devices += fingers("MYP", s.leaf_fingers, PMOS, "Y", "O1", "VDD", "VDD", s.leaf_p, 0.13)
        devices += fingers("MZN", s.leaf_fingers, NMOS, "Z", "O2", "VSS", "VSS", s.leaf_n, 0.13)
        devices += fingers("MZP", s.leaf_fingers, PMOS, "Z", "O2", "VDD", "VDD", s.leaf_p, 0.13)
    else:
        devices += fingers("MZN", s.copy_load_fingers, NMOS, "Z", "O2", "VSS", "VSS", s.leaf_n, 0.13)
        devices += fingers("MZP", s.copy_load_fingers, PMOS, "Z", "O2", "VDD", "VDD", s.leaf_p, 0.13)
        devices = [rename(d, "O1", "Y") for d in devices]
    return devices


def rename(device, old, new):
    fields = ("plus", "minus", "bulk") if isinstance(device, Resistor) else ("drain", "gate", "source", "bulk")
    return replace(device, **{field: new if getattr(device, field) == old else getattr(device, field)
                              for field in fields})
