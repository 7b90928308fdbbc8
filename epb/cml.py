"""Devices of the CML transmitter and its replica-feedback bias cell.

The bias cell closes a loop on a replica of one transmitter half, so the settled swing of
every transmitter on its VBN is the replica's load drop, which the amplifier holds at
VDD - VREF = (1 - ratio) VDD. Both cells read one Sizes record, so the schematic study,
the netlists and the layout use the same numbers.
"""

from dataclasses import dataclass, replace

from .cell import Device, Port, Resistor
from .geometry import CellError

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RHIGH = "rhigh"
RPPD = "rppd"
RESISTORS = (RHIGH, RPPD)


@dataclass(frozen=True)
class Sizes:
    # input split: an inverter on one branch and an always-on transmission gate on the
    # other, then an equal inverter on each branch to drive the pair. The split PMOS is
    # set on the extracted cell, whose wiring loads AT about 2 fF more than AB.
    split_fingers: int = 2
    split_n: float = 0.74
    split_p: float = 0.47
    gate_fingers: int = 2
    gate_n: float = 0.5
    gate_p: float = 0.75
    drive_fingers: int = 1
    drive_n: float = 0.75
    drive_p: float = 1.0

    # pair, tail and loads
    pair_fingers: int = 1
    pair_w: float = 1.0
    pair_l: float = 0.13
    tail_fingers: int = 15
    tail_w: float = 1.0
    tail_l: float = 0.5
    load_w: float = 1.0
    load_l: float = 8.8
    load_model: str = RPPD

    # replica: its tail is replica_fingers of the transmitter's, so its units in series
    # times replica_fingers must equal tail_fingers for the drop to equal the swing
    replica_fingers: int = 3

    # divider of equal rhigh units, taps counted from VSS
    divider_units: int = 10
    divider_taps: int = 7
    divider_w: float = 0.5
    divider_l: float = 2.0
    divider_model: str = RHIGH

    # amplifier
    ota_pair_w: float = 0.3
    ota_pair_l: float = 2.0
    ota_pair_fingers: int = 4
    ota_mirror_w: float = 1.0
    ota_mirror_fingers: int = 4
    ota_mirror_l: float = 2.0
    ota_bias_w: float = 0.15
    ota_bias_l: float = 0.5
    start_w: float = 0.15
    start_l: float = 4.0

    # output PMOS into the VBN diode
    out_fingers: int = 4
    out_w: float = 1.0
    out_l: float = 0.5
    diode_fingers: int = 1
    diode_w: float = 1.0
    diode_l: float = 0.5

    # compensation, PMOS gates with source, drain and well at VDD, reached from VG through
    # the zero resistor
    comp_fingers: int = 4
    comp_w: float = 1.0
    comp_l: float = 4.0
    zero_w: float = 0.5
    zero_l: float = 2.0
    zero_model: str = RHIGH

    @property
    def replica_units(self):
        units, left = divmod(self.tail_fingers, self.replica_fingers)
        if left or units < 1:
            raise CellError(f"a replica of {self.replica_fingers} tail fingers cannot copy a "
                            f"tail of {self.tail_fingers}")
        return units

    @property
    def ratio(self):
        """VREF over VDD."""
        return self.divider_taps / self.divider_units

    def changed(self, **values):
        return replace(self, **values)


DEFAULT = Sizes()

TRANSMITTER_PORTS = (
    Port("YP", "output"),
    Port("YN", "output"),
    Port("A", "input"),
    Port("VBN", "input"),
    Port("VDD", "inout", "power"),
    Port("VSS", "inout", "ground"),
)

BIAS_PORTS = (
    Port("VBN", "output"),
    Port("VDD", "inout", "power"),
    Port("VSS", "inout", "ground"),
)


def rhigh_value(w, l, sheet=1360.0, heads=320.0, narrowing=0.08):
    """Typical resistance of one rhigh unit by the kit's model, in Ohm."""
    if w <= narrowing:
        raise CellError(f"an rhigh of {w:g} um is not wider than the model's {narrowing:g} um")
    return heads + sheet * l / (w - narrowing)


def replica_switch_width(sizes):
    """The replica's pair device, at the current density of the transmitter's pair."""
    s = sizes
    return round(s.pair_w * s.pair_fingers * s.replica_fingers / s.tail_fingers, 3)


def fingers(prefix, count, model, drain, gate, source, bulk, w, l):
    return [Device(f"{prefix}{i}", model, drain, gate, source, bulk, w, l) for i in range(count)]


def transmitter_devices(sizes=DEFAULT):
    s = sizes
    # N1 = !A through the inverter and N2 = A through the gate; the drive inverters then
    # give AT = A to the side of YN and AB = !A to the side of YP
    devices = fingers("MSN", s.split_fingers, NMOS, "N1", "A", "VSS", "VSS", s.split_n, 0.13)
    devices += fingers("MSP", s.split_fingers, PMOS, "N1", "A", "VDD", "VDD", s.split_p, 0.13)
    devices += fingers("MGN", s.gate_fingers, NMOS, "N2", "VDD", "A", "VSS", s.gate_n, 0.13)
    devices += fingers("MGP", s.gate_fingers, PMOS, "N2", "VSS", "A", "VDD", s.gate_p, 0.13)
    for name, node_in, node_out in (("MDT", "N1", "AT"), ("MDB", "N2", "AB")):
        devices += fingers(name + "N", s.drive_fingers, NMOS, node_out, node_in, "VSS", "VSS", s.drive_n, 0.13)
        devices += fingers(name + "P", s.drive_fingers, PMOS, node_out, node_in, "VDD", "VDD", s.drive_p, 0.13)
    devices += fingers("MPP", s.pair_fingers, NMOS, "YP", "AB", "TAIL", "VSS", s.pair_w, s.pair_l)
    devices += fingers("MPN", s.pair_fingers, NMOS, "YN", "AT", "TAIL", "VSS", s.pair_w, s.pair_l)
    devices += fingers("MT", s.tail_fingers, NMOS, "TAIL", "VBN", "VSS", "VSS", s.tail_w, s.tail_l)
    devices += [
        Resistor("RLP", s.load_model, "VDD", "YP", "VDD", s.load_w, s.load_l),
        Resistor("RLN", s.load_model, "VDD", "YN", "VDD", s.load_w, s.load_l),
    ]
    return devices


def bias_devices(sizes=DEFAULT):
    s = sizes
    devices = []

    # divider: VDD, taps from the top down, VSS
    above = s.divider_units - s.divider_taps
    if not 0 < s.divider_taps < s.divider_units:
        raise CellError(f"divider tap {s.divider_taps} of {s.divider_units} units is not inside it")
    nodes = ["VDD"] + [f"D{i}" for i in range(1, s.divider_units)] + ["VSS"]
    nodes[above] = "VREF"
    for i in range(s.divider_units):
        devices.append(Resistor(f"RD{i}", s.divider_model, nodes[i], nodes[i + 1], "VSS",
                                s.divider_w, s.divider_l))

    # replica half-transmitter: loads in series, switch held on, tail fingers on VBN
    units = s.replica_units
    chain = ["VDD"] + [f"R{i}" for i in range(1, units)] + ["VREP"]
    for i in range(units):
        devices.append(Resistor(f"RR{i}", s.load_model, chain[i], chain[i + 1], "VDD", s.load_w, s.load_l))
    devices.append(Device("MRS", NMOS, "VREP", "VDD", "RTAIL", "VSS", replica_switch_width(s), s.pair_l))
    devices += fingers("MRT", s.replica_fingers, NMOS, "RTAIL", "VBN", "VSS", "VSS", s.tail_w, s.tail_l)

    # amplifier: VREF on the diode side of the mirror, VREP on the output side, so that a
    # low VREP raises VG and cuts the current
    devices += fingers("MAR", s.ota_pair_fingers, NMOS, "VM", "VREF", "VX", "VSS", s.ota_pair_w, s.ota_pair_l)
    devices += fingers("MAP", s.ota_pair_fingers, NMOS, "VG", "VREP", "VX", "VSS", s.ota_pair_w, s.ota_pair_l)
    devices += [
    ]
    devices += fingers("MAM", s.ota_mirror_fingers, PMOS, "VM", "VM", "VDD", "VDD", s.ota_mirror_w, s.ota_mirror_l)
    devices += fingers("MAO", s.ota_mirror_fingers, PMOS, "VG", "VM", "VDD", "VDD", s.ota_mirror_w, s.ota_mirror_l)
    devices += [
        Device("MAB", NMOS, "VX", "VBN", "VSS", "VSS", s.ota_bias_w, s.ota_bias_l),
        # always on, so the loop cannot rest with no current at power-up
        Device("MAS", NMOS, "VX", "VDD", "VSS", "VSS", s.start_w, s.start_l),
    ]

    # output PMOS into the VBN diode
    devices += fingers("MO", s.out_fingers, PMOS, "VBN", "VG", "VDD", "VDD", s.out_w, s.out_l)
    devices += fingers("MD", s.diode_fingers, NMOS, "VBN", "VBN", "VSS", "VSS", s.diode_w, s.diode_l)

    # compensation
    plate = "VG"
    if s.zero_w > 0:
        # lead zero in series with the compensation
        plate = "VC"
        devices.append(Resistor("RZ", s.zero_model, "VG", "VC", "VDD", s.zero_w, s.zero_l))
    devices += fingers("MC", s.comp_fingers, PMOS, "VDD", plate, "VDD", "VDD", s.comp_w, s.comp_l)
    return devices


def subckt(name, ports, devices, about, generator):
    from .magic import um
    lines = [f"* {name}: {about}",
             f"* written by epb ({generator}) from the cell description, do not edit",
             f".subckt {name} {' '.join(port.name for port in ports)}"]
    lines += [f"{device.card()} w={um(device.w)}u l={um(device.l)}u" for device in devices]
    lines += [".ends", ""]
    return "\n".join(lines)
