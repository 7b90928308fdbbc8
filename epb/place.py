"""Devices placed in the row's two halves and joined net by net."""

import fnmatch
import math
from dataclasses import dataclass, field

from .cell import Cell, Resistor
from .geometry import Box, CellError, Drawing, snap
from .inverter import contact_rows
from .kit import (ACTIV_OVER_CONTACT, GRID, CONTACT, CONTACT_TO_GATE, GATE_ENDCAP, METAL1_ENDCAP,
                  METAL1_SPACE, NWELL_BOTTOM, POLY_OVER_CONTACT, PSD_BAND, RAIL_WIDTH, ROW_HEIGHT,
                  SITE_WIDTH, TIE_WIDTH)
from .row import draw_row

NMOS_MODELS = ("sg13_lv_nmos",)
PMOS_MODELS = ("sg13_lv_pmos",)

# diffusion windows; NMOS gates keep 0.30 um from the tie's pSD (pSD.j), PMOS gates stay
# inside the pSD band (pSD.i)
WINDOWS = {"lower": (0.50, 1.39), "upper": (2.10, 3.30)}

# Gate contacts of both halves sit in one channel between the diffusions. It lies low
# enough that an rhigh unit above it keeps its SalBlock 0.20 um from the poly (Sal.d).
GATE_POLY = (1.53, 1.83)
GATE_METAL = (1.55, 1.81)
PAD_HALF = 0.175
POLY_PAD_HALF = CONTACT / 2 + POLY_OVER_CONTACT
PAD_BEYOND_COLUMN = 0.53
PAD_ROOM = 0.52

COLUMN_HALF = CONTACT / 2 + METAL1_ENDCAP
COLUMN_EDGE = ACTIV_OVER_CONTACT + CONTACT / 2
COLUMN_MIN_LENGTH = 0.35
ISLAND_GAP = 0.31
EDGE_MARGIN = 0.30

# Metal2 straps run on fixed rows, and a terminal reaches a row through its own Metal1.
# Gate contacts reach only the channel's row, so a strap there first costs four times its
# length, and only if that fails, its plain length.
ROWS = (0.66, 1.07, 1.68, 2.09, 2.50, 2.91)
PAD_ROW = 1.68
PAD_ROW_WEIGHTS = (4.0, 1.0)
JOG_COST = 1.0
MAX_REROUTES = 12
VIA = 0.20
VIA_REACH = VIA / 2 + METAL1_ENDCAP
STRAP_WIDTH = 0.20
STRAP_END = VIA / 2 + 0.05
STRAP_MIN_LENGTH = 0.72
METAL2_SPACE = 0.21

# rhigh units lie along x. In the upper half their implants stay inside the pSD band and
# their SalBlock (0.20 um past the poly) stays 0.20 um from the NWell tie and the channel
# poly. Neighbouring units share EXTBlock and implants with 0.30 um of poly between them,
# and transistors stay 0.70 um away, which keeps the implants clear of their gates.
RESISTOR_MODELS = ("rhigh", "rppd")
RESISTOR_HEAD = 0.43
RESISTOR_CONTACT = (0.07, 0.23)
RESISTOR_GAP = 0.30
RESISTOR_CLEARANCE = 0.70
RESISTOR_IMPLANT = 0.18
SALBLOCK = 0.20
RESISTOR_TOP = round(ROW_HEIGHT - TIE_WIDTH / 2 - 2 * SALBLOCK, 3)
RESISTOR_BOTTOM = round(max(GATE_POLY[1] + 2 * SALBLOCK, PSD_BAND[0] + RESISTOR_IMPLANT), 3)

# In the lower half a unit sits on the substrate tie's side of the channel. Its pSD is
# carried down into the tie's pSD, so that its EXTBlock lies inside pSD (EXTB.c).
LOWER_RESISTOR_BOTTOM = round(TIE_WIDTH / 2 + 2 * SALBLOCK, 3)
LOWER_RESISTOR_TOP = round(GATE_POLY[0] - 2 * SALBLOCK, 3)

# An upper unit wider than the half may reach down to just inside the NWell edge. Its
# SalBlock then comes too close to the channel's poly and to any NMOS gate, so nothing
# else of either half is placed beneath it.
DEEP_RESISTOR_BOTTOM = round(NWELL_BOTTOM + 0.05, 3)

# fingers narrower than a contact get 0.30 um of Activ at each column, kept 0.07 um from
# the gate (Gat.d)
NARROW = 2 * ACTIV_OVER_CONTACT + CONTACT
NARROW_CONTACT_TO_GATE = 0.14

# Metal1 lines that run side by side for more than 1 um keep 0.22 um apart (M1.e)
METAL1_WIDE_SPACE = 0.22
WIDE_RUN = 1.0

SPACING = {"m1": METAL1_SPACE, "m2": METAL2_SPACE, "poly": 0.18, "via1": 0.22}


@dataclass(frozen=True)
class Stack:
    """Devices side by side in one half, left to right.

    align names a device of the other half; the stack's first column then lies over the
    first column of that device's island. ends puts the gate contacts of the runs at
    either end of an island beyond its outer columns, which keeps the channel above the
    inner columns free for their own wires. An optional stack may match no device.

    pattern interleaves the fingers of the stack's device patterns, A for the first, B for
    the second and so on. Each letter takes an equal block of its group's fingers, so
    "ABBA" draws a common-centroid pair and "ABAB" an interleaved one. Blocks whose nets
    do not meet become islands of their own.

    turned draws resistors with their second terminal on the left, and alone keeps the
    other half clear along them, which leaves the Metal2 rows there to their own wires.
    """

    devices: tuple
    align: str = None
    ends: bool = False
    optional: bool = False
    pattern: str = None
    turned: bool = False
    alone: bool = False


@dataclass
class Finger:
    device: object
    w: float
    left: str = ""
    right: str = ""


@dataclass
class Island:
    half: str
    fingers: list
    x: float = 0.0
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def w(self):
        return self.fingers[0].w

    @property
    def span(self):
        return 2 * COLUMN_EDGE + sum(pitch(f.device.l, f.w) for f in self.fingers)


@dataclass
class Terminal:
    net: str
    box: Box
    kind: str
    stub: tuple = None

    @property
    def reach_box(self):
        """The Metal1 that a stretch to a row continues, as wide as a column."""
        if self.stub is None:
            return self.box
        return Box(self.stub[0], self.box.y1, self.stub[1], self.box.y2)


class Unrouted(CellError):
    def __init__(self, net, message):
        super().__init__(message)
        self.net = net


def to_gate(w):
    return NARROW_CONTACT_TO_GATE if w < NARROW - 1e-9 else CONTACT_TO_GATE


def pitch(length, w=NARROW):
    return CONTACT + 2 * to_gate(w) + length


def half_of(device):
    if isinstance(device, Resistor):
        if device.model not in RESISTOR_MODELS:
            raise CellError(f"{device.name}: resistor model {device.model} is not one of "
                            f"{', '.join(RESISTOR_MODELS)}")
        # the bulk tells the half: VSS for the substrate, VDD for the NWell
        halves = {"VSS": "lower", "VDD": "upper"}
        if device.bulk not in halves:
            raise CellError(f"{device.name}: a resistor's bulk is VSS or VDD, not {device.bulk}")
        return halves[device.bulk]
    if device.model in NMOS_MODELS:
        return "lower"
    if device.model in PMOS_MODELS:
        return "upper"
    raise CellError(f"{device.name}: model {device.model} has no place in the row")


def rail_of(half):
    return "VSS" if half == "lower" else "VDD"


def parallel(devices):
    """Runs of neighbouring devices that are wired in parallel, so that LVS merges them."""
    runs = []
    for device in devices:
        key = (device.model, frozenset((device.drain, device.source)), device.gate, device.bulk,
               device.l)
        if runs and runs[-1][0] == key:
            runs[-1][1].append(device)
        else:
            runs.append((key, [device]))
    return [run for _, run in runs]


def fold(devices, multiple=1):
    """Draw a run of parallel devices as the fewest equal fingers that fit the half.

    The fingers carry the run's total width, which is what LVS compares once it has merged
    parallel devices. A 1.0 um NMOS, for example, does not fit the lower half and is drawn
    as two fingers of 0.5 um. The count is rounded up to a multiple, so that each block of
    a patterned stack gets the same number of fingers.
    """
    first = devices[0]
    total = sum(device.w for device in devices)
    bottom, top = WINDOWS[half_of(first)]
    room = round(top - bottom, 3)
    count = max(len(devices), math.ceil(total / room - 1e-9))
    while count > len(devices) and math.ceil(total / (count - 1) / GRID - 1e-9) * GRID <= room:
        count -= 1
    count = math.ceil(count / multiple) * multiple
    w = snap(total / count)
    names = ", ".join(device.name for device in devices)
    if w < 0.15 - 1e-9:
        raise CellError(f"{names}: a finger of {w:g} um is narrower than the kit's 0.15 um")
    if abs(w * count - total) > 0.005 * total:
        raise CellError(f"{names}: {total:g} um does not split into {count} equal fingers")
    if len(devices) == 1 and count == 1 and w != first.w:
        raise CellError(f"{first.name}: {first.w:g} um is off the {GRID:g} um grid")
    return [Finger(first, w) for _ in range(count)]


class Layout:
    def __init__(self, name, devices, ports, stacks):
        self.name = name
        self.devices = {device.name: device for device in devices}
        if len(self.devices) != len(devices):
            raise CellError(f"{name}: repeated device name in the device list")
        self.ports = ports
        self.stacks = [found for found in map(self.expand, stacks) if found]
        placed = [d.name for _, _, found in self.stacks for d in found]
        missing = sorted(set(self.devices) - set(placed))
        if missing:
            raise CellError(f"{name}: devices {', '.join(missing)} are in no stack")
        repeated = sorted({n for n in placed if placed.count(n) > 1})
        if repeated:
            raise CellError(f"{name}: devices {', '.join(repeated)} are in more than one stack")
        port_names = {port.name for port in ports}
        for device in devices:
            for net in device.nets:
                if net in ("VDD", "VSS") and net not in port_names:
                    raise CellError(f"{name}: {device.name} uses rail {net}, which is no port")
        self.shapes = []
        self.terminals = []
        self.islands = []
        self.resistors = []
        self.reserved = []
        self.turned = set()

    def expand(self, stack):
        if isinstance(stack, (list, tuple)):
            stack = Stack(tuple(stack))
        found = []
        for pattern in stack.devices:
            names = [n for n in self.devices if fnmatch.fnmatchcase(n, pattern)]
            if not names and not stack.optional:
                raise CellError(f"{self.name}: no device matches '{pattern}'")
            found += [self.devices[n] for n in names]
        if not found:
            return None
        if stack.pattern:
            letters = sorted(set(stack.pattern))
            expected = [chr(ord("A") + i) for i in range(len(stack.devices))]
            if letters != expected:
                raise CellError(f"{self.name}: pattern {stack.pattern} must use exactly the "
                                f"letters {''.join(expected)}, one for each of {', '.join(stack.devices)}")
        halves = {half_of(device) for device in found}
        if len(halves) > 1:
            raise CellError(f"{self.name}: stack {', '.join(stack.devices)} mixes devices of "
                            f"both halves")
        if len({isinstance(device, Resistor) for device in found}) > 1:
            raise CellError(f"{self.name}: resistors and transistors share a stack")
        return stack, halves.pop(), found

    # drawing helpers

    def paint(self, layer, net, x1, y1, x2, y2, part="devices"):
        box = Box(x1, y1, x2, y2)
        self.drawing.paint(part, layer, box.x1, box.y1, box.x2, box.y2)
        if net is not None and layer in SPACING:
            self.shapes.append((layer, net, box))
        return box

    # placement

    def place(self):
        self.cursor = {"lower": EDGE_MARGIN, "upper": EDGE_MARGIN}
        self.channel = {"lower": [], "upper": []}
        for stack, half, devices in self.stacks:
            if isinstance(devices[0], Resistor):
                deep = stack.alone or half == "upper" and any(
                    device.w > RESISTOR_TOP - RESISTOR_BOTTOM + 1e-9 for device in devices)
                x = max(self.cursor.values()) if deep else self.cursor[half]
                if stack.align:
                    x = self.aligned(stack.align, "upper" if half == "lower" else "lower", x)
                self.cursor[half] = self.place_resistors(half, devices, x)
                if stack.turned:
                    self.turned.update(device.name for device in devices)
                if deep:
                    for other in self.cursor:
                        self.cursor[other] = self.cursor[half]
            else:
                self.place_transistors(stack, half, devices)
        return max(self.cursor.values()) - ISLAND_GAP + EDGE_MARGIN

    def fingers(self, stack, devices):
        """The stack's fingers in drawing order, interleaved by its pattern."""
        if not stack.pattern:
            return [f for run in parallel(devices) for f in fold(run)]
        blocks = {}
        for letter, pattern in zip("ABCDEFGH", stack.devices):
            group = [d for d in devices if fnmatch.fnmatchcase(d.name, pattern)]
            count = stack.pattern.count(letter)
            fingers = [f for run in parallel(group) for f in fold(run, count)]
            size, extra = divmod(len(fingers), count)
            sizes = [size + (1 if i < extra else 0) for i in range(count)]
            starts = [sum(sizes[:i]) for i in range(count)]
            blocks[letter] = [fingers[a:a + n] for a, n in zip(starts, sizes)]
        order = []
        for letter in stack.pattern:
            order += blocks[letter].pop(0)
        return order

    def place_transistors(self, stack, half, devices):
        islands = []
        for finger in self.fingers(stack, devices):
            if not (islands and self.join(islands[-1], finger, bool(stack.pattern))):
                finger.left, finger.right = finger.device.source, finger.device.drain
                islands.append(Island(half, [finger]))
        quiet = self.quiet_nets(half)
        other = "upper" if half == "lower" else "lower"
        for n, island in enumerate(islands):
            self.plan_gates(island, quiet, stack.ends)
            ends = [pad for _, _, _, pad in island.groups if pad in ("left", "right")]
            x = snap(self.cursor[half] + PAD_ROOM * ends.count("left"))
            if stack.align and n == 0:
                x = self.aligned(stack.align, other, x)
            x = self.clear(island, x, self.channel[other])
            island.x = x
            self.channel[half] += [(net, x + a, x + b) for net, a, b in self.footprint(island)]
            self.cursor[half] = snap(x + island.span + PAD_ROOM * ends.count("right") + ISLAND_GAP)
            self.islands.append(island)

    @staticmethod
    def join(island, finger, in_order=False):
        """Add a finger to the island's diffusion, turning the island if that lets it share.

        A patterned island is never reversed, because that would undo its pattern. Its
        fingers can only swap their columns in place.
        """
        nets = (finger.device.source, finger.device.drain)
        if island.fingers[-1].w != finger.w:
            return False
        ways = [[(f, f.left, f.right) for f in island.fingers]]
        columns = [island.fingers[0].left] + [f.right for f in island.fingers]
        if len(set(columns)) == 2:
            ways.append([(f, f.right, f.left) for f in island.fingers])
        if not in_order:
            ways.append([(f, f.right, f.left) for f in reversed(island.fingers)])
        for way in ways:
            if way[-1][2] in nets:
                island.fingers = [f for f, _, _ in way]
                for f, left, right in way:
                    f.left, f.right = left, right
                finger.left = way[-1][2]
                finger.right = nets[1] if finger.left == nets[0] else nets[0]
                island.fingers.append(finger)
                return True
        return False

    def aligned(self, pattern, half, x):
        for island in self.islands:
            if island.half == half and any(fnmatch.fnmatchcase(f.device.name, pattern)
                                           for f in island.fingers):
                if island.x < x - 1e-9:
                    raise CellError(f"{self.name}: cannot align with {pattern}, which lies left "
                                    f"of the stack before")
                return island.x
        raise CellError(f"{self.name}: no placed island of the {half} half holds {pattern}")

    def clear(self, island, x, taken):
        """Move the island right until its channel poly keeps clear of the other half's."""
        moved = True
        while moved:
            moved = False
            for net, a, b in self.footprint(island):
                for other, c, d in taken:
                    space = SPACING["poly"] - 1e-6
                    if other != net and x + a < d + space and x + b > c - space:
                        x = snap(math.ceil((d + SPACING["poly"] - a) / 0.005 - 1e-6) * 0.005)
                        moved = True
        return x

    def footprint(self, island):
        """Poly of each gate run in the channel, as (net, x1, x2) from the island's left edge."""
        columns, x = [], COLUMN_EDGE
        for finger in island.fingers:
            columns.append(x)
            x += pitch(finger.device.l, finger.w)
        columns.append(x)
        spans = []
        for first, last, net, where in island.groups:
            if where == "left":
                pad = columns[0] - PAD_BEYOND_COLUMN
            elif where == "right":
                pad = columns[-1] + PAD_BEYOND_COLUMN
            else:
                pad = columns[where]
            left = columns[first] + CONTACT / 2 + to_gate(island.w)
            right = columns[last] + CONTACT / 2 + to_gate(island.w) + island.fingers[last].device.l
            spans.append((net, min(left, pad - POLY_PAD_HALF), max(right, pad + POLY_PAD_HALF)))
        return spans

    def place_resistors(self, half, devices, x):
        x = snap(x + RESISTOR_CLEARANCE - ISLAND_GAP)
        for device in devices:
            if half == "lower":
                lowest, bottom, highest = (LOWER_RESISTOR_BOTTOM, LOWER_RESISTOR_BOTTOM,
                                           LOWER_RESISTOR_TOP)
            else:
                lowest, bottom, highest = (DEEP_RESISTOR_BOTTOM, snap(RESISTOR_TOP - device.w),
                                           RESISTOR_TOP)
            if device.w > highest - lowest + 1e-9:
                raise CellError(f"{device.name}: a resistor of {device.w:g} um is wider than the "
                                f"{highest - lowest:.2f} um that the {half} half holds")
            length = snap(device.l + 2 * RESISTOR_HEAD)
            self.resistors.append((device, Box(x, bottom, x + length, bottom + device.w)))
            x = snap(x + length + RESISTOR_GAP)
        return snap(x - RESISTOR_GAP + RESISTOR_CLEARANCE)

    # devices

    def draw_islands(self):
        for island in self.islands:
            self.draw_island(island)

    def draw_island(self, island):
        bottom, _ = WINDOWS[island.half]
        top = snap(bottom + island.w)
        layer = "ndiff" if island.half == "lower" else "pdiff"
        contact = "ndc" if island.half == "lower" else "pdc"
        self.paint(layer, None, island.x, bottom, island.x + island.span, top)
        if island.w < NARROW - 1e-9:
            top = snap(bottom + NARROW)

        x = island.x + COLUMN_EDGE
        nets = [island.fingers[0].left] + [f.right for f in island.fingers]
        cuts = contact_rows(bottom, top)
        for i, net in enumerate(nets):
            column = snap(x)
            if island.w < NARROW - 1e-9:
                self.paint(layer, None, column - COLUMN_EDGE, bottom, column + COLUMN_EDGE, top)
            for y in cuts:
                self.paint(contact, None, column - CONTACT / 2, y, column + CONTACT / 2, y + CONTACT)
            y1 = cuts[0] - METAL1_ENDCAP
            y2 = cuts[-1] + CONTACT + METAL1_ENDCAP
            if y2 - y1 < COLUMN_MIN_LENGTH:
                if island.half == "lower":
                    y1 = y2 - COLUMN_MIN_LENGTH
                else:
                    y2 = y1 + COLUMN_MIN_LENGTH
            box = Box(column - COLUMN_HALF, y1, column + COLUMN_HALF, y2)
            island.columns.append((column, net, box))
            if i < len(island.fingers):
                gate = snap(column + CONTACT / 2 + to_gate(island.w))
                finger = island.fingers[i]
                island.gates.append((gate, finger.device.l, finger.device.gate))
                x = column + pitch(finger.device.l, finger.w)
        self.draw_gates(island, bottom, snap(bottom + island.w))

    def plan_gates(self, island, quiet, ends=False):
        """Group runs of fingers with one gate net and choose where each group's contact goes."""
        nets = [island.fingers[0].left] + [f.right for f in island.fingers]
        runs = []
        for i, finger in enumerate(island.fingers):
            if runs and runs[-1][2] == finger.device.gate:
                runs[-1][1] = i
            else:
                runs.append([i, i, finger.device.gate])
        for g, (first, last, net) in enumerate(runs):
            at_left, at_right = g == 0, g == len(runs) - 1
            inside = range(first if at_left else first + 1, (last + 1 if at_right else last) + 1)
            middle = (first + last + 1) / 2
            quiet_columns = sorted((i for i in inside if nets[i] in quiet),
                                   key=lambda i: abs(i - middle))
            if ends and at_right:
                pad = "right"
            elif ends and at_left:
                pad = "left"
            elif quiet_columns:
                pad = quiet_columns[0]
            elif at_left:
                pad = "left"
            elif at_right:
                pad = "right"
            else:
                names = sorted({f.device.name for f in island.fingers[first:last + 1]})
                raise CellError(f"{self.name}: the gates of {', '.join(names)} ({net}) have no "
                                f"room for a contact; put a rail column or an island end beside them")
            island.groups.append((first, last, net, pad))

    def draw_gates(self, island, bottom, top):
        # each run of fingers with one gate net shares a poly bar and one contact
        for first, last, net, where in island.groups:
            if where == "left":
                pad = snap(island.columns[0][0] - PAD_BEYOND_COLUMN)
            elif where == "right":
                pad = snap(island.columns[-1][0] + PAD_BEYOND_COLUMN)
            else:
                pad = island.columns[where][0]
            left = island.gates[first][0]
            right = island.gates[last][0] + island.gates[last][1]
            bar_x1 = min(left, pad - POLY_PAD_HALF)
            bar_x2 = max(right, pad + POLY_PAD_HALF)
            self.paint("poly", net, bar_x1, GATE_POLY[0], bar_x2, GATE_POLY[1])
            for gate, length, _ in island.gates[first:last + 1]:
                if island.half == "lower":
                    self.paint("poly", net, gate, bottom - GATE_ENDCAP, gate + length, GATE_POLY[1])
                else:
                    self.paint("poly", net, gate, GATE_POLY[0], gate + length, top + GATE_ENDCAP)
            centre = snap(sum(GATE_POLY) / 2 - CONTACT / 2)
            self.paint("pc", None, pad - CONTACT / 2, centre, pad + CONTACT / 2, centre + CONTACT)
            box = self.paint("m1", net, pad - PAD_HALF, GATE_METAL[0], pad + PAD_HALF, GATE_METAL[1])
            self.terminals.append(Terminal(net, box, "gate", (pad - COLUMN_HALF, pad + COLUMN_HALF)))

        for column, net, box in island.columns:
            self.paint("m1", net, box.x1, box.y1, box.x2, box.y2)
            self.terminals.append(Terminal(net, box, "column"))

    def quiet_nets(self, half):
        """Nets whose columns never climb into the channel: the half's rail and nets local to it."""
        kinds = {}
        for device in self.devices.values():
            if isinstance(device, Resistor):
                for net in (device.plus, device.minus):
                    kinds.setdefault(net, set()).add("resistor")
                continue
            h = half_of(device)
            for net in (device.drain, device.source):
                kinds.setdefault(net, set()).add(h)
            kinds.setdefault(device.gate, set()).add("gate")
        return {rail_of(half)} | {net for net, seen in kinds.items() if seen == {half}}

    def draw_resistors(self):
        for device, poly in self.resistors:
            self.drawing.resistors.append((device, poly))
            self.shapes.append(("poly", f"{device.name} body", poly))
            nets = (device.plus, device.minus)
            if device.name in self.turned:
                nets = nets[::-1]
            heads = ((nets[0], poly.x1 + RESISTOR_CONTACT[0]),
                     (nets[1], poly.x2 - RESISTOR_CONTACT[1]))
            for net, x in heads:
                box = self.paint("m1", net, x - METAL1_ENDCAP, poly.y1 + 0.02,
                                 x + CONTACT + METAL1_ENDCAP, poly.y2 - 0.02, "resistors")
                self.terminals.append(Terminal(net, box, "head"))
            grown = Box(poly.x1 - RESISTOR_IMPLANT, poly.y1 - RESISTOR_IMPLANT,
                        poly.x2 + RESISTOR_IMPLANT, poly.y2 + RESISTOR_IMPLANT)
            # Magic writes neither EXTBlock nor the nSD that makes poly rhigh, so both come
            # from the first Magic run (an EXTBlock mask hint keeps only its first box)
            if device.model == "rhigh":
                self.drawing.nsd.append(grown)
            self.drawing.extblock.append(grown)
            if grown.y2 < PSD_BAND[0]:
                self.hint("MASKHINTS_PSD", Box(grown.x1, 0, grown.x2, grown.y2))

    def hint(self, key, box):
        values = self.drawing.properties.get(key, ())
        self.drawing.properties[key] = tuple(values) + (box.x1, box.y1, box.x2, box.y2)

    # wiring

    def obstacles(self, net):
        return [box for layer, other, box in self.shapes if layer == "m1" and other != net]

    def reach(self, terminal):
        """Lowest and highest y that the terminal's Metal1 can be stretched to."""
        box = terminal.reach_box
        down, up = -ROW_HEIGHT, 2 * ROW_HEIGHT
        for other in self.obstacles(terminal.net):
            gap = max(other.x1 - box.x2, box.x1 - other.x2)
            if gap >= METAL1_WIDE_SPACE - 1e-9:
                continue
            if gap >= METAL1_SPACE - 1e-9:
                # a neighbour at less than 0.22 um may run beside us for 1 um at most (M1.e)
                if other.y2 > box.y2:
                    up = min(up, max(other.y1, box.y1) + WIDE_RUN)
                if other.y1 < box.y1:
                    down = max(down, min(other.y2, box.y2) - WIDE_RUN)
            elif other.y1 >= box.y2:
                up = min(up, other.y1 - METAL1_SPACE)
            elif other.y2 <= box.y1:
                down = max(down, other.y2 + METAL1_SPACE)
        return down, up

    def wire(self):
        """Route, and when a net finds no way, route again with that net first.

        The channel's row is first spared for the gate contacts; when that fails too,
        it is taken like any other row. Last, each gate contact keeps its own stretch of
        the channel's row, which cross-coupled gates need.
        """
        shapes = list(self.shapes)
        parts = {name: list(items) for name, items in self.drawing.parts.items()}
        boxes = [(t.box, t.stub) for t in self.terminals]
        last = None
        modes = [(weight, False) for weight in PAD_ROW_WEIGHTS]
        modes += [(weight, True) for weight in PAD_ROW_WEIGHTS]
        for weight, reserve in modes:
            first, seen = [], set()
            for _ in range(MAX_REROUTES):
                try:
                    return self.route(first, weight, reserve)
                except Unrouted as failure:
                    last = failure
                    if failure.net in first:
                        first.remove(failure.net)
                    first.insert(0, failure.net)
                    self.shapes = list(shapes)
                    self.drawing.parts = {name: list(items) for name, items in parts.items()}
                    for terminal, (box, stub) in zip(self.terminals, boxes):
                        terminal.box, terminal.stub = box, stub
                    if tuple(first) in seen:
                        break
                    seen.add(tuple(first))
        raise Unrouted(last.net, str(last))

    def route(self, first, weight, reserve=False):
        nets = {}
        for terminal in self.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        busy = {row: [] for row in ROWS}
        stranded = []
        for rail in ("VSS", "VDD"):
            terminals = nets.pop(rail, [])
            left = [t for t in terminals if not self.to_rail(t, rail)]
            stranded += [(t, rail, [tap for tap in terminals if tap not in left]) for t in left]
        pending = {net: terms for net, terms in nets.items() if len(terms) > 1}

        # A gate contact reaches the channel's row alone, so no other net may cover it there.
        gates = [t for terms in pending.values() for t in terms] + [t for t, _, _ in stranded]
        self.reserved = [(t.net, (t.box.x1 + t.box.x2) / 2 - STRAP_END,
                          (t.box.x1 + t.box.x2) / 2 + STRAP_END)
                         for t in gates if reserve and t.kind == "gate"]
        while pending:
            options = {net: self.rows_for(net, terms, busy, weight)
                       for net, terms in pending.items()}
            # nets that failed before go first, then nets held to one half's rows, then
            # the ones with the fewest ways
            net = min(options, key=lambda n: (n not in first, first.index(n) if n in first else 0,
                                              not self.local(pending[n]), len(options[n]),
                                              -len(pending[n]), n))
            if not options[net]:
                where = ", ".join(f"{t.kind} at x {(t.box.x1 + t.box.x2) / 2:.2f}"
                                  for t in pending[net])
                raise Unrouted(net, f"{self.name}: no free Metal2 row joins net {net} ({where})")
            self.strap(net, pending.pop(net), options[net][0], busy)

        # terminals that cannot reach their rail take the rows left over
        for terminal, rail, taps in stranded:
            self.tap_rail(terminal, rail, taps, busy)

    @staticmethod
    def local(terminals):
        if any(t.kind != "column" for t in terminals):
            return False
        return len({t.box.y1 < GATE_POLY[0] for t in terminals}) == 1

    def to_rail(self, terminal, rail):
        """Run the terminal's Metal1 straight into its rail, if nothing is in the way."""
        box = terminal.reach_box
        down, up = self.reach(terminal)
        if rail == "VSS":
            if box.y1 <= RAIL_WIDTH / 2:
                return True
            if down > RAIL_WIDTH / 2 - 0.05:
                return False
            self.paint("m1", rail, box.x1, 0, box.x2, box.y2, "wiring")
        else:
            if box.y2 >= ROW_HEIGHT - RAIL_WIDTH / 2:
                return True
            if up < ROW_HEIGHT - RAIL_WIDTH / 2 + 0.05:
                return False
            self.paint("m1", rail, box.x1, box.y1, box.x2, ROW_HEIGHT, "wiring")
        return True

    def tap_rail(self, terminal, rail, taps, busy):
        """Strap a terminal that cannot reach its rail to the nearest one that does."""
        x = (terminal.box.x1 + terminal.box.x2) / 2
        for tap in sorted(taps, key=lambda t: abs((t.box.x1 + t.box.x2) / 2 - x)):
            options = self.rows_for(rail, [terminal, tap], busy)
            if options:
                self.strap(rail, [terminal, tap], options[0], busy)
                return
        raise Unrouted(rail, f"{self.name}: {terminal.kind} of {rail} at x {x:.2f} reaches "
                       f"neither the {rail} rail nor a Metal2 row shared with another {rail} "
                       f"terminal")

    def rows_for(self, net, terminals, busy, weight=1.0):
        """Ways to strap the terminals, cheapest first.

        A way is one Metal2 row that every terminal reaches, or two rows joined by a
        vertical Metal2 jog where no row between them is taken. Only when neither exists
        are three rows with two jogs tried, which a net needs when its gate contacts lie
        between terminals that cannot reach the channel's row.
        """
        reach = [self.reach(t) for t in terminals]
        centre = [snap((t.box.x1 + t.box.x2) / 2) for t in terminals]

        def fits(i, row):
            down, up = reach[i]
            return row - VIA_REACH >= down - 1e-9 and row + VIA_REACH <= up + 1e-9

        def stretch(i, row):
            box = terminals[i].reach_box
            return max(0.0, box.y1 - (row - VIA_REACH), (row + VIA_REACH) - box.y2)

        def span(xs):
            x1, x2 = min(xs) - STRAP_END, max(xs) + STRAP_END
            return (x1, max(x2, x1 + STRAP_MIN_LENGTH))

        def free(row, x1, x2):
            taken = list(busy[row])
            if row == PAD_ROW:
                taken += [(a, b) for other, a, b in self.reserved if other != net]
            return all(x2 + METAL2_SPACE <= a or x1 >= b + METAL2_SPACE for a, b in taken)

        def length(row, x1, x2):
            return (x2 - x1) * (weight if row == PAD_ROW else 1.0)

        everyone = range(len(terminals))
        found = []
        for row in ROWS:
            if all(fits(i, row) for i in everyone):
                x1, x2 = span(centre)
                if free(row, x1, x2):
                    cost = sum(stretch(i, row) for i in everyone) + length(row, x1, x2)
                    found.append((cost, [(row, list(everyone), (x1, x2))], []))

        order = sorted(everyone, key=lambda i: centre[i])
        for left_row in ROWS:
            for right_row in ROWS:
                if left_row == right_row:
                    continue
                low, high = sorted((left_row, right_row))
                between = [row for row in ROWS if low < row < high]
                for k in range(1, len(order)):
                    left, right = order[:k], order[k:]
                    if not (all(fits(i, left_row) for i in left)
                            and all(fits(i, right_row) for i in right)):
                        continue
                    for x in {centre[left[-1]], centre[right[0]]}:
                        first = span([centre[i] for i in left] + [x])
                        second = span([centre[i] for i in right] + [x])
                        if not (free(left_row, *first) and free(right_row, *second)):
                            continue
                        if not all(free(row, x - VIA / 2, x + VIA / 2) for row in between):
                            continue
                        cost = (JOG_COST + sum(stretch(i, left_row) for i in left)
                                + sum(stretch(i, right_row) for i in right)
                                + length(left_row, *first) + length(right_row, *second))
                        found.append((cost, [(left_row, left, first), (right_row, right, second)],
                                      [(x, low, high)]))
        if not found:
            found = self.three_rows(order, centre, fits, stretch, span, free, length)
        return [(plan, jogs) for _, plan, jogs in sorted(found, key=lambda f: f[0])]

    @staticmethod
    def three_rows(order, centre, fits, stretch, span, free, length):
        found = []
        rows_of = {i: [row for row in ROWS if fits(i, row)] for i in order}
        for a in range(1, len(order) - 1):
            for b in range(a + 1, len(order)):
                groups = [order[:a], order[a:b], order[b:]]
                choices = [[row for row in ROWS if all(row in rows_of[i] for i in group)]
                           for group in groups]
                for rows in ((r1, r2, r3) for r1 in choices[0] for r2 in choices[1]
                             for r3 in choices[2] if r1 != r2 and r2 != r3):
                    for xa in {centre[groups[0][-1]], centre[groups[1][0]]}:
                        for xb in {centre[groups[1][-1]], centre[groups[2][0]]}:
                            ends = [[xa], [xa, xb], [xb]]
                            spans = [span([centre[i] for i in group] + extra)
                                     for group, extra in zip(groups, ends)]
                            if not all(free(row, *where) for row, where in zip(rows, spans)):
                                continue
                            jogs = [(xa, *sorted(rows[:2])), (xb, *sorted(rows[1:]))]
                            if not all(free(row, x - VIA / 2, x + VIA / 2)
                                       for x, low, high in jogs for row in ROWS if low < row < high):
                                continue
                            cost = 2 * JOG_COST + sum(
                                sum(stretch(i, row) for i in group) + length(row, *where)
                                for group, row, where in zip(groups, rows, spans))
                            found.append((cost, [(row, group, where) for group, row, where
                                                 in zip(groups, rows, spans)], jogs))
        return found

    def strap(self, net, terminals, way, busy):
        plan, jogs = way
        for row, members, span in plan:
            busy[row].append(span)
            self.paint("m2", net, span[0], row - STRAP_WIDTH / 2, span[1], row + STRAP_WIDTH / 2,
                       "wiring")
            for i in members:
                terminal = terminals[i]
                box = terminal.reach_box
                x = snap((box.x1 + box.x2) / 2)
                y1 = min(box.y1, row - VIA_REACH)
                y2 = max(box.y2, row + VIA_REACH)
                if (y1, y2) != (box.y1, box.y2):
                    terminal.box = self.paint("m1", net, box.x1, y1, box.x2, y2, "wiring")
                    terminal.stub = None
                self.paint("via1", net, x - VIA / 2, row - VIA / 2, x + VIA / 2, row + VIA / 2,
                           "wiring")
        for x, low, high in jogs or ():
            for row in ROWS:
                if low < row < high:
                    busy[row].append((x - VIA / 2, x + VIA / 2))
            self.paint("m2", net, x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high, "wiring")

    # pins and checks

    def pin(self, port):
        if port.name in ("VDD", "VSS"):
            return
        boxes = [box for layer, net, box in self.shapes if layer == "m1" and net == port.name]
        if not boxes:
            raise CellError(f"{self.name}: port {port.name} is on no device")
        wide = [box for box in boxes if min(box.width, box.height) >= 0.26 - 1e-9]
        if not wide:
            raise CellError(f"{self.name}: port {port.name} has no Metal1 0.26 um wide for its pin")
        box = max(wide, key=lambda b: (b.width * b.height, -b.x1))
        self.drawing.pin(port.name, "m1", box, port.direction, port.use)

    def bridge(self):
        """Fill the slot between two close pieces of one net, which would be a notch."""
        metal = [(net, box) for layer, net, box in self.shapes if layer == "m1"]
        for i, (net, a) in enumerate(metal):
            for other, b in metal[i + 1:]:
                if net != other:
                    continue
                x1, x2 = max(a.x1, b.x1), min(a.x2, b.x2)
                y1, y2 = max(a.y1, b.y1), min(a.y2, b.y2)
                if x2 - x1 > 1e-9 and 1e-9 < y1 - y2 < METAL1_WIDE_SPACE:
                    self.paint("m1", net, x1, y2, x2, y1, "wiring")
                elif y2 - y1 > 1e-9 and 1e-9 < x1 - x2 < METAL1_WIDE_SPACE:
                    self.paint("m1", net, x2, y1, x1, y2, "wiring")

    def check(self):
        """Different nets, and pieces of one net, keep the layer's spacing."""
        self.bridge()
        by_layer = {}
        for layer, net, box in self.shapes:
            by_layer.setdefault(layer, []).append((net, box))
        for layer, shapes in by_layer.items():
            for i, (net, a) in enumerate(shapes):
                for other, b in shapes[i + 1:]:
                    dx = max(b.x1 - a.x2, a.x1 - b.x2, 0)
                    dy = max(b.y1 - a.y2, a.y1 - b.y2, 0)
                    touching = dx <= 1e-9 and dy <= 1e-9
                    if net == other and (touching or (layer == "m1" and min(dx, dy) <= 1e-9)):
                        continue
                    space = SPACING[layer]
                    run = max(min(a.x2, b.x2) - max(a.x1, b.x1), min(a.y2, b.y2) - max(a.y1, b.y1))
                    if layer == "m1" and run > WIDE_RUN + 1e-9:
                        space = METAL1_WIDE_SPACE
                    if touching or math.hypot(dx, dy) < space - 1e-9:
                        raise CellError(
                            f"{self.name}: {layer} of {net} at ({a.x1:.3f}, {a.y1:.3f}) and of "
                            f"{other} at ({b.x1:.3f}, {b.y1:.3f}) are closer than {space:g} um")

    def build(self, about):
        width = self.place()
        sites = math.ceil(width / SITE_WIDTH - 1e-9)
        self.drawing = Drawing(self.name, sites * SITE_WIDTH)
        draw_row(self.drawing)
        for pin in self.drawing.pins:
            self.shapes.append(("m1", pin.name, pin.box))
        self.draw_islands()
        self.draw_resistors()
        self.wire()
        self.check()
        for port in self.ports:
            self.pin(port)
        devices = list(self.devices.values())
        return Cell(self.name, self.ports, self.drawing, devices, {}, about)


def draw(name, devices, ports, stacks, about=""):
    """A row cell of the devices in the given stacks, lower half NMOS, upper half PMOS and rhigh."""
    return Layout(name, devices, ports, stacks).build(about)


def draw_first(name, devices, ports, floorplans, about=""):
    """The first of several floorplans that the router completes.

    Sizes still move, and a floorplan that routes today can miss a row tomorrow, so a
    cell may offer fallbacks. Errors other than routing are raised at once.
    """
    first_error = None
    for stacks in floorplans:
        try:
            return draw(name, devices, ports, stacks, about)
        except Unrouted as error:
            first_error = first_error or error
    raise Unrouted(first_error.net, f"{first_error} (in every one of {len(floorplans)} floorplans)")
