# Gated ring pair layout
import itertools
import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "gro_pair.spice")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met3_pin": (70, 16), "met3_label": (70, 5), "nsdm": (93, 44), "psdm": (94, 20),
    "hvtp": (78, 44), "lvtn": (125, 44), "npc": (95, 20),
}

# Device kinds: implant and threshold marker; PMOS lie in the well over the upper slots
KINDS = {
    "sky130_fd_pr__nfet_01v8": ("nsdm", None),
    "sky130_fd_pr__nfet_01v8_lvt": ("nsdm", "lvtn"),
    "sky130_fd_pr__pfet_01v8": ("psdm", None),
    "sky130_fd_pr__pfet_01v8_hvt": ("psdm", "hvtp"),
    "sky130_fd_pr__pfet_01v8_lvt": ("psdm", "lvtn"),
}

# Rules in nm, from the kit's DRC decks
CONTACT = 170
CONTACT_GATE = 55
DIFF_END = 60
CONTACT_PITCH = 340
SHARED_MIN = 210
SHARED_STEP = 325
SHARED_FLAVOUR = {"hvtp": 360, "lvtn": 600}
STEP_WIDE = 250
ENDCAP = 130
IMPLANT_ENCLOSURE = 125  # nsdm or psdm beyond a diffusion or tap, nsd.5a and psd.5a
BAR_GAP = 340
BAR = 270
STRAP_GAP = 200
STRAP = 320
STRIP_MARGIN = 200
FINGER_MAX = 4000
BUFFER_NMOS_FINGER = 1800
BUFFER_PMOS_FINGER = 3000

STACK_MAX = 20000
SPINE = 300
SPINE_PITCH = 500
BAND_TRACK = 400
SUPPLY_TRACK = 800
BAND_GAP = 3000
BAND_MARGIN = 800
ENABLE_REACH = 1500
NODE_PITCH = 1500
NODE_GROUP_GAP = 2400
NODE_END_GAP = 600
LANE_GAP = 2000
# Metal 2 stubs a load unit, for its share of the node wiring
UNIT_LANES = 3

# Spine order in a stage column, each net sharing the first lane that it fits. The resets and
# the enables have short spines or none in the half where their neighbour lanes run long, and
# the ring nodes lie nearest the devices with a free lane each side, the input left of the output.
ROLE_ORDER = ["rst", "RSTB", "en", "enb", "VSS", "VDD", "VCTRL", None, "in", None, "out"]

# Stage order along the row. Every hop then spans one or two stage pairs and no wire returns
# over the whole row.
FOLD = [0, 8, 1, 7, 2, 6, 3, 5, 4]

# Columns left of the stages, from the left; the others stand right of them. Each ring's
# buffers lie at its own end of the row, the header path nearer the stages.
LEFT_COLUMNS = ("reset", "xfoot", "xhead")

# Tracks of the bands above and below the row, nearest first, for the nets that get no track
# over the columns
BAND_ORDER = ["ENX", "ENXB", "ENY", "ENYB", "RSTB", "rst", "VCTRL"]
SUPPLIES = ("VDD", "VSS")


def nm(value):
    return int(round(value * 1000))


def grid(value):
    return 5 * int(round(value / 5.0))


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    number = float(match.group(1))
    suffix = match.group(2).lower()
    return number * scale.get(suffix[:1], 1.0) if suffix else number


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, params):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.model = model
        self.w = grid(nm(params["w"]))
        self.l = grid(nm(params["l"]))
        if params.get("m", 1) != 1 or params.get("nf", 1) != 1:
            raise SystemExit(f"{name}: m and nf are not drawn, write the devices out")
        if model not in KINDS:
            raise SystemExit(f"{name}: no drawing for {model}")
        self.pmos = "pfet" in model


def read_schematic(path):
    """Return the port list and devices of subcircuit gro_pair."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == "gro_pair":
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=")
                    params[key.lower()] = parse_value(value)
            devices.append(Device(words[0], *nodes[:4], nodes[4], params))
        elif inside and head[0] in "crlvie":
            print(f"skipping {words[0]}: ideal elements are not drawn")
    if ports is None:
        raise SystemExit(f"no subcircuit gro_pair in {path}")
    return ports, devices


class Stage:
    """Devices of one ring stage, with each net given a role shared by all stages."""

    def __init__(self, ring, index, devices, ports):
        self.ring, self.index, self.devices = ring, index, devices
        ring_ports = {f"{ring}{tap}" for tap in range(9)}
        outputs = {net for dev in devices for net in (dev.drain, dev.source) if net in ring_ports}
        inputs = {dev.gate for dev in devices if dev.gate in ring_ports} - outputs
        if len(outputs) != 1 or len(inputs) != 1:
            raise SystemExit(f"stage {ring}{index}: expected one input and one output node")
        self.output, self.input = outputs.pop(), inputs.pop()
        self.roles = {self.output: "out", self.input: "in",
                      net_name(ring, "en"): "en", net_name(ring, "enb"): "enb"}
        self.ports = set(ports)

    def role(self, net):
        if net in self.roles:
            return self.roles[net]
        local = re.fullmatch(f"{self.ring.lower()}{self.index}(\\w+)", net)
        return "local_" + local.group(1) if local else net

    def groups(self):
        """Split the stage into stacks that share an uncontacted diffusion, and rows of fingers."""
        uses = {}
        for dev in self.devices:
            for net in (dev.drain, dev.source):
                uses.setdefault(net, []).append(dev)
        gates = {dev.gate for dev in self.devices}
        stacked, groups = set(), []
        for net, devs in uses.items():
            if net in self.ports or net in gates or len(devs) != 2:
                continue
            first, second = devs
            if first.pmos != second.pmos or first is second:
                continue
            # Put the supply side away from the ring wiring in the middle of the column:
            # above for PMOS, below for NMOS.
            outer = [other_terminal(dev, net) for dev in devs]
            if (outer[0] in SUPPLIES) != first.pmos:
                first, second = second, first
            groups.append(Stack(first, second, net, self))
            stacked.update((first.name, second.name))
        rows = {}
        for dev in self.devices:
            if dev.name in stacked:
                continue
            key = (dev.model, dev.w, dev.l, self.role(dev.gate),
                   tuple(sorted({self.role(dev.drain), self.role(dev.source)})))
            rows.setdefault(key, []).append(dev)
        for key, devs in rows.items():
            groups.append(Row(devs, key, self))
        return groups


def other_terminal(dev, net):
    return dev.source if dev.drain == net else dev.drain


class Stack:
    """Two devices in series, outer device first; the first gate is wired above, the second below."""

    def __init__(self, top, bottom, middle, stage):
        self.top, self.bottom, self.middle = top, bottom, middle
        self.pmos = top.pmos
        self.key = ("stack", top.model, top.w, top.l, stage.role(top.gate),
                    bottom.model, bottom.w, bottom.l, stage.role(bottom.gate),
                    stage.role(other_terminal(top, middle)), stage.role(other_terminal(bottom, middle)))
        if max(top.w, bottom.w) > STACK_MAX:
            raise SystemExit(f"{top.name}, {bottom.name}: stacks wider than {STACK_MAX} nm are not drawn")


class Row:
    """Devices of one kind and size side by side, each split into fingers no wider than FINGER_MAX."""

    def __init__(self, devices, key, stage):
        self.devices = devices
        self.pmos = devices[0].pmos
        self.key = ("row",) + key


class Shapes:
    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.regions[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


class Column:
    """One column: a strip of devices under each slot, net spines on metal 2 at its left."""

    def __init__(self, shapes, x0, width, lanes):
        self.shapes, self.x0, self.width = shapes, x0, width
        self.spines = {}
        for index, lane in enumerate(lanes):
            for role in [lane] if isinstance(lane, str) else lane or []:
                self.spines[role] = x0 + 400 + index * SPINE_PITCH
        self.vias = {}
        self.device_x = x0 + 400 + len(lanes) * SPINE_PITCH + 800

    def rail(self, role, y, height, x_end):
        """Horizontal metal 1 from the net's spine to x_end, with a via on the spine."""
        x_spine = self.spines[role]
        self.shapes.box("met1", x_spine - 180, y - height // 2, x_end, y + height // 2)
        self.shapes.box("via", x_spine - 75, y - 75, x_spine + 75, y + 75)
        self.vias.setdefault(role, []).append(y)


def contact_column(shapes, x_center, y0, y1, direction, strap_y, wire):
    """Diffusion contacts between y0 and y1, local interconnect over them, metal 1 to a strap."""
    count = max(1, (y1 - y0 - 2 * DIFF_END - CONTACT) // CONTACT_PITCH + 1)
    span = (count - 1) * CONTACT_PITCH + CONTACT
    first = grid(y0 + (y1 - y0 - span) / 2)
    for index in range(count):
        y = first + index * CONTACT_PITCH
        shapes.box("licon", x_center - 85, y, x_center + 85, y + CONTACT)
    li_bottom, li_top = first - 90, first + span + 90
    shapes.box("li", x_center - 85, li_bottom, x_center + 85, li_top)
    mcons = max(1, (li_top - li_bottom - CONTACT) // 360 + 1)
    mspan = (mcons - 1) * 360 + CONTACT
    mfirst = grid(li_bottom + (li_top - li_bottom - mspan) / 2)
    for index in range(mcons):
        y = mfirst + index * 360
        shapes.box("mcon", x_center - 85, y, x_center + 85, y + CONTACT)
    if not wire:
        return
    low, high = mfirst - 60, mfirst + mspan + 60
    if direction > 0:
        high = strap_y + STRAP // 2
    else:
        low = strap_y - STRAP // 2
    shapes.box("met1", x_center - 115, low, x_center + 115, high)


def gate_line(shapes, column, role, fingers, y_center):
    """Poly bar over the fingers, contacted along local interconnect to a metal 1 pad left of the strip."""
    left = min(x for x, length in fingers) - 90
    right = max(x + length for x, length in fingers) + 90
    shapes.box("poly", left, y_center - BAR // 2, right, y_center + BAR // 2)
    centers = []
    for x, length in sorted(fingers):
        center = grid(x + length / 2)
        if centers and center - centers[-1] < CONTACT + 170:
            continue
        centers.append(center)
        shapes.box("licon", center - 85, y_center - 85, center + 85, y_center + 85)
    pad = column.device_x - 600
    shapes.box("li", pad - 85, y_center - 85, centers[-1] + 85 + 80, y_center + 85)
    shapes.box("npc", centers[0] - 185, y_center - 185, centers[-1] + 185, y_center + 185)
    shapes.box("mcon", pad - 85, y_center - 85, pad + 85, y_center + 85)
    column.rail(role, y_center, 290, pad + 145)


def finger_plan(group, net_of):
    """Segments along the strip: ('c', net, width), ('g', device, width, side), ('s', gap, left, right), ('b',)."""
    if isinstance(group, Stack):
        top, bottom = group.top, group.bottom
        gap = SHARED_MIN
        if top.w != bottom.w:
            gap = SHARED_STEP
        if top.model != bottom.model:
            markers = {KINDS[top.model][1], KINDS[bottom.model][1]} - {None}
            gap = max([gap] + [SHARED_FLAVOUR[marker] for marker in markers])
        return [("c", net_of(top, other_terminal(top, group.middle)), top.w),
                ("g", top, top.w, "top"),
                ("s", gap, top.w, bottom.w, net_of(top, group.middle)),
                ("g", bottom, bottom.w, "bottom"),
                ("c", net_of(bottom, other_terminal(bottom, group.middle)), bottom.w)]
    segments, last = [], None
    for dev in group.devices:
        fingers = getattr(group, "fingers", None) or math.ceil(dev.w / getattr(group, "finger_max", FINGER_MAX))
        width = int(round(dev.w / fingers / 5)) * 5
        source, drain = net_of(dev, dev.source), net_of(dev, dev.drain)
        if last is not None and last not in (source, drain):
            segments.append(("b",))
            last = None
        if last == drain:
            source, drain = drain, source
        if last is None:
            segments.append(("c", source, width))
        ends = [source, drain]
        for finger in range(fingers):
            segments.append(("g", dev, width, "top"))
            segments.append(("c", ends[(finger + 1) % 2], width))
        last = segments[-1][1]
    return segments


def draw_strip(shapes, column, group, y0, net_of, dummy):
    """Draw one group with its diffusion bottom at y0; return the strip's device width."""
    segments = finger_plan(group, net_of)
    depth = max(seg[2] for seg in segments if seg[0] == "g")
    implant, _ = KINDS[(group.top if isinstance(group, Stack) else group.devices[0]).model]
    contact_nets = [seg[1] for seg in segments if seg[0] == "c"]
    nets = list(dict.fromkeys(contact_nets))
    if len(nets) > 2:
        raise SystemExit("a strip with more than two source and drain nets is not drawn")
    if isinstance(group, Row) and len(nets) == 2 and (nets[0] in SUPPLIES) != group.pmos:
        nets.reverse()
    up_net = nets[0]
    top_strap = y0 + depth + BAR_GAP + BAR + STRAP_GAP + STRAP // 2
    bottom_strap = y0 - BAR_GAP - BAR - STRAP_GAP - STRAP // 2
    bars = {"top": y0 + depth + BAR_GAP + BAR // 2, "bottom": y0 - BAR_GAP - BAR // 2}
    x = column.device_x
    fingers = {}
    diffusion = db.Region()
    for index, seg in enumerate(segments):
        kind = seg[0]
        if kind == "b":
            x += 270
            continue
        if kind == "c":
            first = index == 0 or segments[index - 1][0] == "b"
            last = index == len(segments) - 1 or segments[index + 1][0] == "b"
            length = (DIFF_END if first else CONTACT_GATE) + CONTACT + (DIFF_END if last else CONTACT_GATE)
            length = int(math.ceil(length / 10.0)) * 10
            center = x + (DIFF_END if first else CONTACT_GATE) + CONTACT // 2
            diffusion.insert(db.Box(x, y0, x + length, y0 + seg[2]))
            direction = 1 if seg[1] == up_net else -1
            strap = top_strap if direction > 0 else bottom_strap
            contact_column(shapes, center, y0, y0 + seg[2], direction, strap, True)
            x += length
        elif kind == "g":
            dev, width, side = seg[1], seg[2], seg[3]
            diffusion.insert(db.Box(x, y0, x + dev.l, y0 + width))
            if side == "top":
                shapes.box("poly", x, y0 - ENDCAP, x + dev.l, bars["top"])
            else:
                shapes.box("poly", x, bars["bottom"], x + dev.l, y0 + width + ENDCAP)
            fingers.setdefault((side, net_of(dev, dev.gate)), []).append((x, dev.l))
            marker = KINDS[dev.model][1]
            if marker:
                shapes.box(marker, x - 180, y0 - ENDCAP - 50, x + dev.l + 180, y0 + width + ENDCAP + 50)
            x += dev.l
        else:
            gap, left, right = seg[1], seg[2], seg[3]
            if dummy:
                gap = max(gap, 2 * CONTACT_GATE + CONTACT)
            if left > right:
                diffusion.insert(db.Box(x, y0, x + STEP_WIDE, y0 + left))
                diffusion.insert(db.Box(x + STEP_WIDE, y0, x + gap, y0 + right))
            elif right > left:
                diffusion.insert(db.Box(x, y0, x + gap - STEP_WIDE, y0 + left))
                diffusion.insert(db.Box(x + gap - STEP_WIDE, y0, x + gap, y0 + right))
            else:
                diffusion.insert(db.Box(x, y0, x + gap, y0 + left))
            if dummy:
                # A dummy stack ties its middle diffusion to the supply, so no net of it floats.
                contact_column(shapes, grid(x + gap / 2), y0, y0 + min(left, right), 1, top_strap, True)
            x += gap
    shapes.regions["diff"] += diffusion
    e = IMPLANT_ENCLOSURE
    shapes.box(implant, column.device_x - e, y0 - e, x + e, y0 + depth + e)
    for (side, net), spots in fingers.items():
        gate_line(shapes, column, net, spots, bars[side])
    column.rail(nets[0], top_strap, STRAP, x)
    if len(nets) > 1:
        column.rail(nets[1], bottom_strap, STRAP, x)
    return x - column.device_x


def strip_height(group):
    segments = finger_plan(group, lambda dev, net: net)
    depth = max(seg[2] for seg in segments if seg[0] == "g")
    side = BAR_GAP + BAR + STRAP_GAP + STRAP + STRIP_MARGIN
    return depth + 2 * side, side


def tap_strip(shapes, column, y_center, role, row_width):
    """Well or substrate tap across the whole column, strapped on metal 1. At the cell's
    left and right edges the tap stops IMPLANT_ENCLOSURE short of its implant (nsd.5a,
    psd.5a); between columns the strips abut into one."""
    layer = "nsdm" if role == "VDD" else "psdm"
    x0, x1 = column.x0, column.x0 + column.width
    tap_x0 = x0 + IMPLANT_ENCLOSURE if x0 == 0 else x0
    tap_x1 = x1 - IMPLANT_ENCLOSURE if x1 == row_width else x1
    shapes.box("tap", tap_x0, y_center - 205, tap_x1, y_center + 205)
    shapes.box(layer, x0, y_center - 330, x1, y_center + 330)
    spots = list(range(x0 + 300, x1 - 300, 510))
    for x in spots:
        shapes.box("licon", x - 85, y_center - 85, x + 85, y_center + 85)
        shapes.box("mcon", x - 85, y_center - 85, x + 85, y_center + 85)
    shapes.box("li", spots[0] - 165, y_center - 85, spots[-1] + 165, y_center + 85)
    shapes.box("met1", x0, y_center - 145, x1, y_center + 145)
    x_spine = column.spines[role]
    shapes.box("via", x_spine - 75, y_center - 75, x_spine + 75, y_center + 75)
    column.vias.setdefault(role, []).append(y_center)


TAP_HEIGHT = 1200
TAP_REACH = 12000


def slot_bottoms(pmos_keys, nmos_keys, slots, nmos_top, pmos_bottom):
    """Slot bottoms, filled outwards from the middle taps (PMOS upwards, NMOS downwards),
    with a tap row before a slot that would end farther than TAP_REACH from the last tap
    while the outer tap lies more than twice that away.
    Return the bottoms, the added taps, the top of the PMOS slots and the bottom of the NMOS slots."""
    bottoms, taps = {}, []
    y, last_tap = pmos_bottom, pmos_bottom - TAP_HEIGHT // 2
    for index, key in enumerate(pmos_keys):
        height = slots[key]["height"]
        rest = sum(slots[other]["height"] for other in pmos_keys[index:])
        if y + rest + TAP_HEIGHT // 2 - last_tap > 2 * TAP_REACH and y + height - last_tap > TAP_REACH:
            last_tap = y + TAP_HEIGHT // 2
            taps.append((last_tap, "VDD"))
            y += TAP_HEIGHT
        bottoms[key] = y
        y += height
    pmos_top = y
    y, last_tap = nmos_top, nmos_top + TAP_HEIGHT // 2
    for index, key in enumerate(nmos_keys):
        height = slots[key]["height"]
        rest = sum(slots[other]["height"] for other in nmos_keys[index:])
        if last_tap - (y - rest - TAP_HEIGHT // 2) > 2 * TAP_REACH and last_tap - (y - height) > TAP_REACH:
            last_tap = y - TAP_HEIGHT // 2
            taps.append((last_tap, "VSS"))
            y -= TAP_HEIGHT
        y -= height
        bottoms[key] = y
    return bottoms, taps, pmos_top, y


def slot_order(stages, slots, spines, middle, node_offset):
    """Slot orders that keep the input and output spines of two neighbouring stages shortest."""
    probe = Shapes()
    vias = {}
    for key in ("X", 0), ("X", 1):
        stage = stages[key]
        for group in stage.groups():
            column = Column(probe, 0, 10**6, spines)
            draw_strip(probe, column, group, strip_height(group)[1], role_of(stage), False)
            vias.setdefault(key, []).append((group.key, column.vias))
    pmos = [key for key in slots if slots[key]["pmos"]]
    nmos = [key for key in slots if not slots[key]["pmos"]]
    nmos_top = 0
    best = None
    for pmos_order in itertools.permutations(sorted(pmos, key=str)):
        for nmos_order in itertools.permutations(sorted(nmos, key=str)):
            bottoms = slot_bottoms(pmos_order, nmos_order, slots, nmos_top, nmos_top + middle + TAP_HEIGHT)[0]
            length = 0
            for placed in vias.values():
                for role in ("in", "out"):
                    ys = [nmos_top + node_offset]
                    for key, found in placed:
                        ys += [bottoms[key] + y for y in found.get(role, [])]
                    length += max(ys) - min(ys)
            if best is None or length < best[0]:
                best = (length, list(pmos_order), list(nmos_order))
    return best[1], best[2]


class NoRoom(Exception):
    """The enable buffer strips of one half do not fit beside the stage slots."""

    def __init__(self, pmos, short):
        super().__init__(f"{'PMOS' if pmos else 'NMOS'} half short by {short} nm")
        self.pmos, self.short = pmos, short


def build(out_path, pads):
    ports, devices = read_schematic(SCHEMATIC)
    stages, misc = {}, []
    for dev in devices:
        match = re.fullmatch(r"XM([XY])(\d)\w+", dev.name)
        if match:
            stages.setdefault((match.group(1), int(match.group(2))), []).append(dev)
        else:
            misc.append(dev)
    if sorted(stages) != sorted((ring, k) for ring in "XY" for k in range(9)):
        raise SystemExit("expected nine stages in each of rings X and Y")
    for dev in devices:
        if dev.bulk != ("VDD" if dev.pmos else "VSS"):
            raise SystemExit(f"{dev.name}: bulk must be VDD for PMOS and VSS for NMOS")
    stages = {key: Stage(key[0], key[1], devs, ports) for key, devs in stages.items()}

    # One slot for each kind of group, as tall as its tallest strip
    slots = {}
    for stage in stages.values():
        for group in stage.groups():
            height = strip_height(group)[0]
            slot = slots.setdefault(group.key, {"height": 0, "pmos": group.pmos})
            slot["height"] = max(slot["height"], height)
    roles = {"VDD", "VSS"}
    for stage in stages.values():
        for group in stage.groups():
            for seg in finger_plan(group, role_of(stage)):
                if seg[0] == "c":
                    roles.add(seg[1])
                elif seg[0] == "g":
                    roles.add(stage.role(seg[1].gate))
    spines = [role for role in ROLE_ORDER if role is None or role in roles]
    spines += sorted(roles - set(spines) - {"VDD", "VSS"})
    if "VDD" not in spines:
        spines.append("VDD")

    # Widths: spines, gate pads, then the widest strip
    probe = Shapes()
    widths = []
    for stage in stages.values():
        column = Column(probe, 0, 10**6, spines)
        for group in stage.groups():
            widths.append(draw_strip(probe, column, group, 0, role_of(stage), False))
    strip_width = max(widths) + 600

    # Reset inverter, then the header and footer paths of each ring, every one in a column of its own
    parts = {name: sorted(MiscStage(devs, ports).groups(), key=buffer_rank) for name, devs in misc_parts(misc)}

    # Draw the enable buffers as short fingers, so that the strips of a path fit beside the
    # slots of a stage without making the row taller
    for name, groups in parts.items():
        for group in groups:
            if name != "reset":
                group.finger_max = BUFFER_PMOS_FINGER if group.pmos else BUFFER_NMOS_FINGER

    # Give each footer inverter as many fingers as its header twin. The drain fingers carry
    # most of an output's own wiring, so the two outputs then differ less.
    drawn = {group.devices[0].name: group for groups in parts.values() for group in groups
             if isinstance(group, Row)}
    for name, group in drawn.items():
        twin = drawn.get(re.sub(r"^(XM[XY])F", r"\1H", name))
        if twin is not None and twin is not group:
            group.fingers = math.ceil(twin.devices[0].w / getattr(twin, "finger_max", FINGER_MAX))

    misc_columns = []
    for name, groups in parts.items():
        nets = []
        for group in groups:
            for seg in finger_plan(group, lambda dev, net: net):
                if seg[0] == "c":
                    nets.append(seg[1])
                elif seg[0] == "g":
                    nets.append(seg[1].gate)
        inner = [net for net in dict.fromkeys(nets) if net not in SUPPLIES]
        lanes = ["VSS", None]
        for net in sorted(inner, key=misc_lane_order):
            lanes += [net, None]
        lanes.append("VDD")
        column = Column(probe, 0, 10**6, lanes)
        width = column.device_x + max(draw_strip(probe, column, group, 0, lambda d, n: n, False)
                                      for group in groups) + 600
        misc_columns.append({"name": name, "groups": groups, "spines": lanes,
                             "width": int(math.ceil(width / 10.0)) * 10})
    left_width = sum(entry["width"] for entry in misc_columns if entry["name"] in LEFT_COLUMNS)
    right_width = sum(entry["width"] for entry in misc_columns if entry["name"] not in LEFT_COLUMNS)

    # Stage column order: left dummy, the folded stage pairs, right dummy
    order = [("dummy", "Y")] + [(ring, k) for k in FOLD for ring in "XY"] + [("dummy", "X")]

    def row_plan(lanes):
        """Column width, column origins, row width and the ring hops for a lane list."""
        width = Column(probe, 0, 0, lanes).device_x + strip_width
        width = int(math.ceil(width / 10.0)) * 10
        origins = {entry: left_width + index * width for index, entry in enumerate(order)}
        row_end = left_width + len(order) * width
        routes, count = {}, 0
        for ring in "XY":
            ends = []
            for k in range(9):
                x_out = Column(probe, origins[(ring, k)], width, lanes).spines["out"]
                x_in = Column(probe, origins[(ring, (k + 1) % 9)], width, lanes).spines["in"]
                ends.append((min(x_out, x_in) - 200, max(x_out, x_in) + 200))
            routes[ring], ring_count = node_routes(ends, left_width - width, row_end + width)
            count = max(count, ring_count)
        return width, origins, row_end, routes, count

    # Node tracks a ring, from a first plan with a lane for every spine
    track_count = row_plan(spines)[4]
    node_span = 2 * (track_count - 1) * NODE_PITCH + NODE_GROUP_GAP
    middle = max(node_span, TAP_HEIGHT)

    # Column heights
    pmos_keys, nmos_keys = slot_order(stages, slots, spines, middle, TAP_HEIGHT // 2 + node_span // 2)
    _, _, pmos_top, nmos_bottom = slot_bottoms(pmos_keys, nmos_keys, slots, 0, middle + TAP_HEIGHT)
    pmos_area, nmos_area = pmos_top - middle - TAP_HEIGHT + pads[True], -nmos_bottom + pads[False]
    bottom_tap = TAP_HEIGHT // 2
    nmos_top = TAP_HEIGHT + nmos_area
    middle_tap = nmos_top + TAP_HEIGHT // 2
    lower_well_tap = middle_tap + middle
    pmos_bottom = nmos_top + middle + TAP_HEIGHT
    well_tap = pmos_bottom + pmos_area + TAP_HEIGHT // 2
    column_top = pmos_bottom + pmos_area + TAP_HEIGHT
    node_middle = middle_tap + node_span // 2
    bottoms, extra_taps, _, _ = slot_bottoms(pmos_keys, nmos_keys, slots, nmos_top, pmos_bottom)
    taps = [(bottom_tap, "VSS"), (middle_tap, "VSS"), (lower_well_tap, "VDD"), (well_tap, "VDD")] + extra_taps

    # Sides: a net wired only below the middle taps gets its track under the row, any other
    # above, and a net local to a stage none
    sides = {"VDD": "top", "VSS": "bottom"}
    reach = {}
    for key, stage in stages.items():
        column = Column(probe, 0, 10**6, spines)
        for group in stage.groups():
            draw_strip(probe, column, group, bottoms[group.key] + strip_height(group)[1], role_of(stage), False)
        for role, ys in column.vias.items():
            low, high = reach.get(role, (min(ys), max(ys)))
            reach[role] = (min(low, *ys), max(high, *ys))
            if role in ("in", "out") or role in SUPPLIES or role.startswith("local_"):
                continue
            net = net_name(key[0], role)
            side = "bottom" if max(ys) < node_middle else "top"
            if sides.setdefault(net, side) != side:
                sides[net] = "top"
    for entry in misc_columns:
        for role in entry["spines"]:
            if role:
                sides.setdefault(role, "top")

    # Spines that never overlap share a lane; each runs on to its band
    spans = {}
    for role, (low, high) in reach.items():
        side = sides.get(net_name("X", role))
        spans[role] = {"bottom": (-10**9, high), "top": (low, 10**9)}.get(side, (low, high))
    lanes = share_lanes(spines, spans)

    # One metal 2 stub a load unit, in lanes right of the output spine
    units = {key: unit_count(stage) for key, stage in stages.items()}
    out_lane = next(index for index, lane in enumerate(lanes) if lane and "out" in lane)
    lanes[out_lane + 1:out_lane + 1] = [[f"unit{index}"] for index in range(UNIT_LANES * max(units.values()))]
    stage_width, origins, row_end, routes, count = row_plan(lanes)
    row_width = row_end + right_width
    if count != track_count:
        raise SystemExit("the node track count changed with the lanes")

    shapes = Shapes()
    columns = []

    def place(groups, column, slot_of, net_of, dummy):
        for group in groups:
            side = strip_height(group)[1]
            draw_strip(shapes, column, group, slot_of(group) + side, net_of, dummy)
        for y, role in taps:
            tap_strip(shapes, column, y, role, row_width)

    def stage_slot(group):
        return bottoms[group.key]

    def misc_slot_factory():
        """Strips from the outer tap inwards in each half, stepping over the tap rows."""
        bands = sorted(y for y, role in taps)
        tops = {True: column_top - TAP_HEIGHT, False: nmos_top}
        floors = {True: pmos_bottom, False: TAP_HEIGHT}

        def slot(group):
            height = strip_height(group)[0]
            top = tops[group.pmos]
            while True:
                clash = [y for y in bands if y - TAP_HEIGHT // 2 < top and y + TAP_HEIGHT // 2 > top - height]
                if not clash:
                    break
                top = min(clash) - TAP_HEIGHT // 2
            if top - height < floors[group.pmos]:
                raise NoRoom(group.pmos, floors[group.pmos] - top + height)
            tops[group.pmos] = top - height
            return top - height
        return slot

    # Draw the columns
    x0 = {True: 0, False: row_end}
    for entry in misc_columns:
        left = entry["name"] in LEFT_COLUMNS
        entry["column"] = Column(shapes, x0[left], entry["width"], entry["spines"])
        place(entry["groups"], entry["column"], misc_slot_factory(), lambda dev, net: net, False)
        x0[left] += entry["width"]
    placed = {}
    for entry in order:
        column = Column(shapes, origins[entry], stage_width, lanes)
        if entry[0] == "dummy":
            template = stages[(entry[1], 0)]
            place(template.groups(), column, stage_slot, dummy_net, True)
        else:
            stage = stages[entry]
            place(stage.groups(), column, stage_slot, role_of(stage), False)
            placed[entry] = column
        columns.append((entry, column))

    # Well over the PMOS slots of the whole row
    shapes.box("nwell", -200, lower_well_tap - TAP_HEIGHT // 2, row_width + 200, column_top)

    # Which columns reach each net
    users = {}
    for entry, column in [(("misc", None), item["column"]) for item in misc_columns] + columns:
        for role, x_spine in column.spines.items():
            if role in ("in", "out") or not column.vias.get(role):
                continue
            net = net_name(entry[0], role) if entry[0] in ("X", "Y") else role
            users.setdefault(net, []).append(x_spine)

    # Tracks on metal 3 over the columns for the enables and resets, ENABLE_REACH beyond the
    # gates that they drive, clear of the node tracks and of each other. Ring X's enable
    # lies on the side away from the middle taps and ring Y's on the side towards them, so
    # every enable spine is equally short; each track spans only the columns that it feeds.
    node_low, node_high = middle_tap - TAP_HEIGHT // 2, middle_tap + node_span + TAP_HEIGHT // 2
    tracks, spans = {}, {}
    for role in ("en", "enb", "rst", "RSTB"):
        if role not in reach:
            continue
        low, high = reach[role]
        nets = {ring: net_name(ring, role) for ring in "XY"}
        if len(set(nets.values())) == 1:
            nets = {"X": role}
        if high < node_middle and all(sides.get(net) == "bottom" for net in nets.values()):
            places, outward = {"X": low - ENABLE_REACH, "Y": high + ENABLE_REACH}, -1
        elif low > node_middle and all(sides.get(net) == "top" for net in nets.values()):
            places, outward = {"X": high + ENABLE_REACH, "Y": low - ENABLE_REACH}, 1
        else:
            continue
        for ring, net in nets.items():
            y = places[ring]
            while (node_low - BAND_TRACK // 2 < y < node_high + BAND_TRACK // 2
                   or any(abs(y - other) < BAND_TRACK + BAND_GAP // 2 for other in tracks.values())):
                y += outward * 100
            tracks[net] = y
            spans[net] = (min(users[net]) - 400, max(users[net]) + 400)
            sides[net] = "inside"

    # Nets of the buffer columns alone get a short track over their own columns, as near the
    # middle of their vias as the other tracks and the node tracks allow
    stage_nets = {net_name(entry[0], role) for entry, column in columns if entry[0] in ("X", "Y")
                  for role in column.vias}
    node_reach = (left_width - stage_width, row_end + stage_width)
    for net in sorted(users):
        if net in ports or net in SUPPLIES or net in tracks or net in stage_nets:
            continue
        ys = sorted(y for entry in misc_columns for y in entry["column"].vias.get(net, []))
        left, right = min(users[net]) - 400, max(users[net]) + 400
        target = grid(ys[len(ys) // 2])

        def clear(y):
            if not BAND_TRACK < y < column_top - BAND_TRACK:
                return False
            if (left < node_reach[1] and right > node_reach[0]
                    and node_low - BAND_TRACK < y < node_high + BAND_TRACK):
                return False
            return all(abs(y - tracks[other]) >= BAND_TRACK + BAND_GAP // 2 for other in tracks
                       if spans[other][0] < right + BAND_GAP and spans[other][1] > left - BAND_GAP)
        step = 0
        while not (clear(target + step) or clear(target - step)):
            step += 100
            if step > column_top:
                raise SystemExit(f"no room for a track of {net}")
        tracks[net] = target + step if clear(target + step) else target - step
        spans[net] = (left, right)
        sides[net] = "inside"

    # Other tracks in bands above and below the columns, supplies outermost
    inside = [tracks[name] for name in tracks]
    top_start = max([column_top + BAND_MARGIN] + [y + BAND_TRACK // 2 + BAND_GAP for y in inside])
    bottom_start = min([-BAND_MARGIN] + [y - BAND_TRACK // 2 - BAND_GAP for y in inside])
    for side, start, step in (("top", top_start, 1), ("bottom", bottom_start, -1)):
        names = [name for name in BAND_ORDER if sides.get(name) == side]
        names += sorted(name for name in sides if sides[name] == side and name not in names)
        y = start
        for name in sorted(names, key=lambda name: name in SUPPLIES):
            width = SUPPLY_TRACK if name in SUPPLIES else BAND_TRACK
            tracks[name] = y + step * width // 2
            spans[name] = (0, row_width) if name in SUPPLIES else (min(users[name]) - 400, max(users[name]) + 400)
            y += step * (width + BAND_GAP)
    for name, (left, right) in spans.items():
        width = SUPPLY_TRACK if name in SUPPLIES else BAND_TRACK
        shapes.box("met3", left, tracks[name] - width // 2, right, tracks[name] + width // 2)

    def spine_to(column, role, track_y):
        """Metal 2 over every via of the role in the column, and on to a track if there is one."""
        x_spine = column.spines[role]
        if not column.vias.get(role):
            return
        ys = column.vias[role] + ([] if track_y is None else [track_y])
        shapes.box("met2", x_spine - SPINE // 2, min(ys) - 200, x_spine + SPINE // 2, max(ys) + 200)
        if track_y is not None:
            shapes.box("via2", x_spine - 100, track_y - 100, x_spine + 100, track_y + 100)

    for entry in misc_columns:
        for role in entry["column"].spines:
            spine_to(entry["column"], role, tracks[role])
    for entry, column in columns:
        if entry[0] == "dummy":
            for role in SUPPLIES:
                spine_to(column, role, tracks[role])
            continue
        for role in column.spines:
            if role in ("in", "out"):
                continue
            spine_to(column, role, tracks.get(net_name(entry[0], role)))

    # Ring hops on the node tracks between the middle taps, ring X below ring Y, mirrored about
    # the gap between them
    slots = track_slots(routes["X"], track_count)
    for ring_index, ring in enumerate("XY"):
        base = middle_tap + ring_index * ((track_count - 1) * NODE_PITCH + NODE_GROUP_GAP)
        for k in range(9):
            track, left, right = routes[ring][k]
            slot = slots.index(track) if ring == "X" else track_count - 1 - slots.index(track)
            track_y = base + slot * NODE_PITCH
            source, target = placed[(ring, k)], placed[(ring, (k + 1) % 9)]
            spine_to(source, "out", track_y)
            spine_to(target, "in", track_y)
            unit_stubs(shapes, source, units[(ring, k)], column_top)
            shapes.box("met3", left, track_y - 200, right, track_y + 200)
            x_out, x_in = source.spines["out"], target.spines["in"]
            label(shapes, stages[(ring, k)].output, grid((x_out + x_in) / 2), track_y)

    for name in tracks:
        if name in ports:
            label(shapes, name, spans[name][0] + 600, tracks[name])

    write(shapes, out_path)
    print(f"gro_pair: {row_width / 1000:.2f} um by {(tracks['VDD'] - tracks['VSS'] + SUPPLY_TRACK) / 1000:.2f} um, "
          f"{len(columns)} stage columns of {stage_width / 1000:.2f} um, {track_count} node tracks a ring")


def track_slots(routes, count):
    """Track order from the middle taps outwards that keeps the hops of consecutive stages,
    which switch against each other, off neighbouring tracks where they run side by side."""
    best = None
    for order in itertools.permutations(range(count)):
        overlap = 0
        for index, (track, left, right) in enumerate(routes):
            other, other_left, other_right = routes[(index + 1) % len(routes)]
            if abs(order.index(track) - order.index(other)) == 1:
                overlap += max(0, min(right, other_right) - max(left, other_left))
        if best is None or overlap < best[0]:
            best = (overlap, list(order))
    return best[1]


def share_lanes(spines, spans):
    """Lanes in spine order. A role joins an earlier lane when its span lies LANE_GAP clear of
    every span there; free lanes and the ring node lanes are never shared, and a free lane
    is kept only between spines that run beside each other."""
    lanes = []
    for role in spines:
        if role is None:
            lanes.append(None)
            continue
        low, high = spans.get(role, (-10**9, 10**9))
        for lane in lanes:
            if lane is None or "in" in lane or "out" in lane or role in ("in", "out"):
                continue
            if all(high + LANE_GAP <= spans[other][0] or spans[other][1] + LANE_GAP <= low for other in lane):
                lane.append(role)
                break
        else:
            lanes.append([role])

    # Drop a free lane where the spines on either side never run beside each other
    def apart(first, second):
        return all(spans.get(a, (-10**9, 10**9))[1] + LANE_GAP <= spans.get(b, (-10**9, 10**9))[0]
                   or spans.get(b, (-10**9, 10**9))[1] + LANE_GAP <= spans.get(a, (-10**9, 10**9))[0]
                   for a in first for b in second)
    return [lane for index, lane in enumerate(lanes)
            if lane is not None or not (0 < index < len(lanes) - 1
                                        and lanes[index - 1] and lanes[index + 1]
                                        and apart(lanes[index - 1], lanes[index + 1]))]


def unit_count(stage):
    """Load units of a stage, one for each NMOS gate capacitor."""
    return sum(1 for dev in stage.devices if re.fullmatch(r"XM[XY]\dC\d+N", dev.name))


def unit_stubs(shapes, column, count, column_top):
    """Give each load unit its share of the node's wiring: metal 2 stubs the height of the
    column beside the output spine, joined to it at the spine's lower end."""
    if not count:
        return
    x_out = column.spines["out"]
    bottom = min(column.vias["out"]) - 200
    right = column.spines[f"unit{UNIT_LANES * count - 1}"]
    shapes.box("met2", x_out - SPINE // 2, bottom, right + SPINE // 2, bottom + SPINE)
    for index in range(UNIT_LANES * count):
        x = column.spines[f"unit{index}"]
        shapes.box("met2", x - SPINE // 2, TAP_HEIGHT, x + SPINE // 2, column_top - TAP_HEIGHT)


def net_name(ring, role):
    return {"en": f"{ring.lower()}head", "enb": f"{ring.lower()}foot"}.get(role, role)


def node_routes(ends, low, high):
    """Place the hops of one ring on as few tracks as possible. A hop much shorter than the
    longest is drawn as long, so every node carries about the same track length. Its extra
    length points to the nearer end of the row, where it runs beside no hop of the next or
    previous stage. Return (track, left, right) for each hop and the track count."""
    longest = max(right - left for left, right in ends)
    used, routes = [], [None] * len(ends)
    for index in sorted(range(len(ends)), key=lambda i: (ends[i][0] - ends[i][1], ends[i][0])):
        left, right = ends[index]
        extra = longest - (right - left)
        if extra < longest // 8:
            extra = 0
        outward = [(left - extra, right), (left, right + extra)]
        if left + right > low + high:
            outward.reverse()
        options = outward + [(left - extra // 2, right + extra - extra // 2)]
        options = [(a, b) for a, b in options if a >= low and b <= high]
        choice = None
        for track, spans in enumerate(used):
            for a, b in options:
                if all(b + NODE_END_GAP <= c or d + NODE_END_GAP <= a for c, d in spans):
                    choice = (track, a, b)
                    break
            if choice:
                break
        if choice is None:
            used.append([])
            choice = (len(used) - 1,) + (options[0] if options else (left, right))
        used[choice[0]].append(choice[1:])
        routes[index] = choice
    return routes, len(used)


def misc_parts(devices):
    """Split the devices outside the stages into the reset inverter and, for each ring, the
    header path and the footer path. A device goes with the path whose net it drives, and a
    load on an enable (drain and source on a supply) with the footer path."""
    parts = {}
    for dev in devices:
        match = re.fullmatch(r"XM([XY])[HFC]\d[PN]", dev.name)
        if not match:
            parts.setdefault("reset", []).append(dev)
            continue
        ring = match.group(1).lower()
        path = "head" if dev.drain.startswith(ring + "h") else "foot"
        parts.setdefault(ring + path, []).append(dev)
    order = ["reset", "xfoot", "xhead", "yhead", "yfoot"]
    return [(name, parts[name]) for name in order if name in parts]


def buffer_rank(group):
    """Strip order from the outer tap of the PMOS half and from the middle taps of the NMOS
    half: the output inverter first, then any inverters before it, devices named C last. The
    footer's output NMOS goes to the outer tap instead. The xhead spine must run from
    the NMOS half to its track above the headers, and this gives the xfoot spine about the same
    length."""
    match = re.fullmatch(r"XM[XY]([HFC])(\d)[PN]", group.devices[0].name) if isinstance(group, Row) else None
    if not match:
        return 0
    if match.group(1) == "F" and match.group(2) == "3" and not group.pmos:
        return 5
    return 4 if match.group(1) == "C" else 4 - int(match.group(2))


def misc_lane_order(net):
    """Ports first, then the buffer nets in the order of their stages, the outputs last."""
    stage = re.search(r"(\d)$", net)
    if net.endswith(("head", "foot")):
        return (3, net)
    return (1, net) if stage else (0, net)


class MiscStage(Stage):
    def __init__(self, devices, ports):
        self.devices = devices
        self.ports = set(ports)
        self.roles = {}

    def role(self, net):
        return net


def role_of(stage):
    return lambda dev, net: stage.role(net)


def dummy_net(dev, net):
    return "VDD" if dev.pmos else "VSS"


def label(shapes, text, x, y):
    shapes.box("met3_pin", x - 150, y - 150, x + 150, y + 150)
    shapes.texts.append((text, x, y))


def write(shapes, out_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gro_pair")
    for name, (layer, datatype) in LAYERS.items():
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(shapes.regions[name].merged())
    pin = layout.layer(*LAYERS["met3_pin"])
    text_layer = layout.layer(*LAYERS["met3_label"])
    for text, x, y in shapes.texts:
        top.shapes(pin).insert(db.Text(text, db.Trans(x, y)))
        top.shapes(text_layer).insert(db.Text(text, db.Trans(x, y)))
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: gro_pair.py OUT.gds")

    # Make the row taller, outside the stage slots, until the enable buffers fit
    pads = {True: 0, False: 0}
    while True:
        try:
            build(sys.argv[1], pads)
            break
        except NoRoom as short:
            if sum(pads.values()) > 100000:
                raise SystemExit(f"the enable buffer strips do not fit: {short}")
            pads[short.pmos] += grid(short.short + 100)
