"""The OTA with its common-mode feedback, drawn from the kit's rules and written to build/gds/ota.gds."""

import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

GRID = 0.005

DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
POLY, POLY_RES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
NSDM, PSDM, LVTN, RPM = (93, 44), (94, 20), (125, 44), (86, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4, CAPM = (
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44))
M2_LABEL, M3_LABEL = (69, 5), (70, 5)

# contact and finger geometry, as the kit's Magic generators draw it
CONTACT = 0.17
SD = 0.29                 # diffusion between gates, licon centred
GATE_END = 0.13           # poly past the diffusion
BAR = (0.11, 0.485)       # gate contact bar above the diffusion, its licons 0.235 clear of a p-diffusion
ISLAND_GAP = 0.6
TRACK_PITCH = 0.7
TRUNK_PITCH = 1.0
PAD = 0.32                # via1 landing on m1 and m2

# resistor heads: licon 0.19 x 2.0 and poly 0.08 past it
HEAD = 2.0
RES_PITCH = 0.83
SEGMENT = 25.0


def snap(value):
    return round(value / GRID) * GRID


# floorplan, bottom up, by instance name

def abba(count):
    return "ABBA" * (count // 2) + "AB" * (count % 2)


def centroid(a, b, unit=2):
    """Units in ABBA order, so that both devices share one centroid."""
    return lambda devices: _units([a, b], devices, abba, unit)


def interleave(a, b, unit=2, part=(0, 1)):
    """Units in turn. Single fingers go ABBA, so that each contact between them is shared."""
    return lambda devices: _units([a, b], devices, abba if unit == 1 else lambda count: "AB" * count, unit, part)


def separated(group, separator):
    """The group's fingers with a finger of SEPARATOR, a device held off by its gate, wherever two
    neighbouring fingers share no contact, so that the whole group runs on one diffusion."""
    def fingers(devices):
        names, found = group(devices), []
        for name in names:
            if found and found[-1] != name:
                left, right = devices[found[-1]].nets, devices[name].nets
                if not {left[0], left[2]} & {right[0], right[2]}:
                    found.append(separator)
            found.append(name)
        return found
    return fingers


def spread(outer, *inner):
    """Half of outer, then the inner devices, then the other half of outer."""
    def fingers(devices):
        half = devices[outer].nf // 2
        return [outer] * half + [name for name in inner for _ in range(devices[name].nf)] + [outer] * (devices[outer].nf - half)
    return fingers


def single(name):
    return lambda devices: [name] * devices[name].nf


def _units(names, devices, pattern, unit=2, part=(0, 1)):
    counts = {devices[name].nf for name in names}
    if len(counts) != 1 or next(iter(counts)) % unit:
        raise SystemExit(f"error: {names} need equal finger counts in steps of {unit}")
    letters = pattern(next(iter(counts)) // unit)
    start, end = len(letters) * part[0] // part[1], len(letters) * (part[0] + 1) // part[1]
    return [names["AB".index(letter)] for letter in letters[start:end] for _ in range(unit)]


NMOS_ROWS = [
    [spread("xmt", "xmct", "xmb"), single("xmpl")],
    [interleave("xm7", "xm8")],
    [centroid("xm1", "xm2"), interleave("xm11", "xm12", unit=1)],
    [separated(centroid("xm9", "xm10"), "xm17")],
]

PMOS_ROWS = [
    [interleave("xm3", "xm4", unit=1, part=(0, 2))],
    [interleave("xm3", "xm4", unit=1, part=(1, 2))],
    [single("xmpd"), interleave("xm13", "xm14")],
    [interleave("xm5", "xm6", part=(0, 2))],
    [interleave("xm5", "xm6", part=(1, 2))],
]

RESISTOR_ROWS = [
    [("xrk1", "xrk3"), ("xrk2", "xrk4")],
    [("xrc1", "xrc2"), ("xrh",), ("xrd",)],
]

CAPACITORS = ["xcc1", "xcc2"]


def loose_rows(devices, pmos, per_row=4):
    """Rows of lone devices that the floorplan does not name, one flavour a row, so that a bias device can be
    added or changed without a new floorplan. Dummies are placed by the rows they end."""
    try:
        named = {name for row in (PMOS_ROWS if pmos else NMOS_ROWS) for group in row for name in group(devices)}
    except KeyError as missing:
        raise SystemExit(f"error: the floorplan places {missing}, which the netlist lacks") from None
    loose = {}
    for device in devices.values():
        if device.kind != "mos" or device.pmos != pmos or device.name in named or device.nets[0] == device.nets[2]:
            continue
        loose.setdefault(device.model, []).append(device.name)
    rows = []
    for model in sorted(loose):
        names = loose[model]
        rows += [[single(name) for name in names[k:k + per_row]] for k in range(0, len(names), per_row)]
    return rows


# netlist

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    nf: int = 1

    @property
    def kind(self):
        return "res" if "res_" in self.model else "cap" if "cap_" in self.model else "mos"

    @property
    def pmos(self):
        return "pfet" in self.model

    @property
    def finger(self):
        return snap(self.w / self.nf)


def evaluate(text, params):
    text = text.strip("{}'\"")
    if text in params:
        return evaluate(params[text], params)
    match = re.fullmatch(r"([-+.\deE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise SystemExit(f"error: can't read the value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale.get(match[2], 1)


def read_subckt(path, top):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    ports, params, devices, inside = None, {}, {}, False
    for line in lines:
        words = line.split()
        pairs = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if plain[0].lower() == ".subckt" and plain[1] == top:
            ports, params, inside = plain[2:], pairs, True
        elif plain[0].lower() == ".ends":
            inside = False
        elif inside and plain[0][0].lower() == "x":
            name, model = plain[0].lower(), plain[-1]
            values = {key: evaluate(value, params) for key, value in pairs.items()}
            devices[name] = Device(name, model, plain[1:-1], values["w"], values["l"], int(values.get("nf", 1)))
        elif inside and plain[0][0].lower() != "c":
            raise SystemExit(f"error: the layout has no place for {plain[0]}")
    if ports is None:
        raise SystemExit(f"error: no subcircuit {top} in {path}")
    return ports, devices


# drawing

def pairs(nets):
    """Differential pairs (inp and inn, sx1 and sx2) and the shared nets, vss first and vdd last."""
    nets, found = set(nets), []
    for net in sorted(nets):
        for first, second in (("p", "n"), ("1", "2")):
            if net.endswith(first) and net[:-1] + second in nets:
                found.append((net, net[:-1] + second))
    paired = {net for pair in found for net in pair}
    return found, sorted(nets - paired, key=lambda net: (net != "vss", net == "vdd", net))


def mirrored(nets, weight):
    """Trunk order: the pairs nested about a free slot (None), the heaviest innermost, then the shared nets,
    the heaviest first."""
    found, shared = pairs(nets)
    found.sort(key=lambda pair: weight(pair[0]) + weight(pair[1]))
    return ([pair[0] for pair in found] + [None] * bool(found) + [pair[1] for pair in reversed(found)]
            + sorted(shared, key=lambda net: -weight(net)))


def stacked(nets, rail):
    """Track order from the devices outwards: shared nets first, then each half of each pair between rail
    tracks, so that both halves cross the same tracks, have like neighbours and no long run side by side.
    Those rail tracks are named rail#0, rail#1 and carry no via."""
    found, shared = pairs(nets)
    order = shared + ([f"{rail}#0"] if found and shared[-1:] != [rail] else [])
    for net in (net for pair in found for net in pair):
        order += [net, f"{rail}#{len(order)}"]
    return order


@dataclass
class Wiring:
    """Tracks on m2 that end on trunks on m3, one trunk a net."""
    cell: gdstk.Cell
    tracks: dict = field(default_factory=dict)    # (net, y): x of each via1 on the track
    straps: list = field(default_factory=list)    # y of tap straps that join the ring's sides

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def tap(self, net, x, y):
        self.via1(x, y)
        self.tracks.setdefault((net, snap(y)), []).append(x)

    def shields(self, tracks, x0, x1):
        for name, y in tracks.items():
            if "#" in name:
                self.tracks.setdefault((name.split("#")[0], snap(y)), []).extend([x0, x1])

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box(M1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(M2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box(M2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(M4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def contacts(self, layer, x0, y0, x1, y1, size, pitch):
        """A centred column or row of square cuts inside the box."""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - size - (nx - 1) * pitch) / 2)
        bottom = snap((y0 + y1 - size - (ny - 1) * pitch) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)


def islands(fingers, devices):
    """Split a finger sequence into diffusions whose fingers share their contacts."""
    found, current = [], None
    for index, name in enumerate(fingers):
        device = devices[name]
        drain, gate, source = device.nets[:3]
        shape = (device.model, device.finger, device.l)
        if current and current["shape"] == shape and current["nets"][-1] in (source, drain):
            left = current["nets"][-1]
            current["fingers"].append(name)
            current["nets"].append(drain if left == source else source)
            continue
        after = devices[fingers[index + 1]] if index + 1 < len(fingers) else None
        # turn the first finger so that its far contact is shared with the next device
        if after and after.name != name and source in after.nets[::2] and drain not in after.nets[::2]:
            nets = [drain, source]
        else:
            nets = [source, drain]
        current = {"shape": shape, "fingers": [name], "nets": nets}
        found.append(current)
    return found


def dummy(shape, rail):
    return {"shape": shape, "fingers": [None], "nets": [rail, rail]}


def end_dummy(devices, shape, net, rail):
    """The schematic's dummy for an end on NET: a device of the array's shape with its drain and source on
    NET and its gate on the rail. An end on the rail needs none, since a dummy there is all rail."""
    if net == rail:
        return None
    for device in (device for device in devices.values() if device.kind == "mos"):
        drain, gate, source = device.nets[:3]
        if drain == source == net and gate == rail and (device.model, device.finger, device.l) == shape:
            return device.name
    return False


def with_dummies(part, devices, rail):
    """The group's diffusion with a dummy finger at each end at the array's own pitch, or, for a lone device
    whose end is not the rail and that has no dummy in the schematic, dummies on islands of their own."""
    ends = [end_dummy(devices, part["shape"], net, rail) for net in (part["nets"][0], part["nets"][-1])]
    if False in ends:
        if len(set(part["fingers"])) > 1:
            raise SystemExit(f"error: the group of {part['fingers'][0]} ends on {part['nets'][0]} and "
                             f"{part['nets'][-1]} and needs a dummy device there in the schematic")
        return [dummy(part["shape"], rail), part, dummy(part["shape"], rail)]
    return [{"shape": part["shape"], "fingers": [ends[0], *part["fingers"], ends[1]],
             "nets": [part["nets"][0], *part["nets"], part["nets"][-1]]}]


def row_parts(groups, devices, rail):
    """The diffusions of one row of MOS groups, each group on one diffusion with a dummy at each end."""
    row = []
    for group in groups:
        parts = islands(group(devices), devices)
        if len(parts) != 1:
            raise SystemExit(f"error: {parts[0]['fingers'][0]} and its group break into {len(parts)} diffusions")
        row += with_dummies(parts[0], devices, rail)
    return row


def mos_row(wiring, groups, devices, y, rail):
    """Draw one row of MOS groups. Returns the row's top."""
    row = row_parts(groups, devices, rail)
    model = {part["shape"][0] for part in row}
    height = max(part["shape"][1] for part in row)
    sd_nets = stacked({net for part in row for net in part["nets"]}, rail)
    gate_nets = stacked({devices[name].nets[1] for part in row for name in part["fingers"] if name} | {rail}, rail)
    low = y + 0.6 + (len(sd_nets) - 1) * TRACK_PITCH
    wiring.straps.append(low + 0.5)
    centre = snap(low + 0.5 + 0.41 + 0.6 + height / 2)
    sd_track = {net: low - index * TRACK_PITCH for index, net in enumerate(sd_nets)}
    gate_base = centre + height / 2 + BAR[1] + 0.7
    gate_track = {net: gate_base + index * TRACK_PITCH for index, net in enumerate(gate_nets)}

    x, left, right = 0.0, None, 0.0
    for part in row:
        _, width, length = part["shape"]
        bottom, top = centre - width / 2, centre + width / 2
        end = x + SD + len(part["fingers"]) * (length + SD)
        wiring.box(DIFF, x, bottom, end, top)
        for index, net in enumerate(part["nets"]):
            cx = x + SD / 2 + index * (length + SD)
            wiring.contacts(LICON, cx - CONTACT / 2, bottom + 0.1, cx + CONTACT / 2, top - 0.1, CONTACT, 0.34)
            wiring.box(LI, cx - CONTACT / 2, bottom, cx + CONTACT / 2, top)
            wiring.contacts(MCON, cx - CONTACT / 2, bottom + 0.09, cx + CONTACT / 2, top - 0.09, CONTACT, 0.36)
            wiring.box(M1, cx - 0.115, sd_track[net], cx + 0.115, top)
            wiring.tap(net, cx, sd_track[net])
        gates = []
        for index, name in enumerate(part["fingers"]):
            gx = x + SD + index * (length + SD)
            wiring.box(POLY, gx, bottom - GATE_END, gx + length, top + BAR[0])
            net = devices[name].nets[1] if name else rail
            if gates and gates[-1][0] == net:
                gates[-1][2] = gx + length
            else:
                gates.append([net, gx, gx + length])
        for net, x0, x1 in gates:
            wiring.box(POLY, x0, top + BAR[0], x1, top + BAR[1])
            wiring.contacts(LICON, x0 + 0.08, top + 0.235, x1 - 0.08, top + 0.405, CONTACT, 0.34)
            wiring.box(LI, x0, top + 0.235, x1, top + 0.405)
            gx = snap((x0 + x1) / 2)
            wiring.box(MCON, gx - 0.085, top + 0.235, gx + 0.085, top + 0.405)
            wiring.box(M1, gx - 0.145, top + 0.205, gx + 0.145, gate_track[net])
            wiring.tap(net, gx, gate_track[net])
        wiring.box(NPC, gates[0][1] - 0.02, top + 0.135, gates[-1][2] + 0.02, top + 0.505)
        left = x if left is None else left
        right = end
        x = end + ISLAND_GAP

    wiring.box(PSDM if "pfet" in next(iter(model)) else NSDM, left - 0.125, centre - height / 2 - 0.125,
               right + 0.125, centre + height / 2 + 0.125)
    if all("lvt" in name for name in model):
        wiring.box(LVTN, left - 0.18, centre - height / 2 - 0.18, right + 0.18, centre + height / 2 + 0.18)
    elif any("lvt" in name for name in model):
        raise SystemExit("error: a row mixes lvt and standard devices")
    wiring.shields(sd_track, left, right)
    wiring.shields(gate_track, left, right)
    return max(gate_track.values()) + 0.16, right


def resistor_row(wiring, groups, devices, y, rail):
    """Straight segments of one length in series, the resistors of a group side by side in turn."""
    columns = [(None, 0)]
    for group in groups:
        count = max(1, round(devices[group[0]].l / SEGMENT))
        if any(max(1, round(devices[name].l / SEGMENT)) != count for name in group):
            raise SystemExit(f"error: {group} need equal lengths to be interleaved")
        columns += [(name, index) for index in range(count) for name in group]
    columns.append((None, 0))
    lengths = {name: snap(devices[name].l / max(1, round(devices[name].l / SEGMENT))) for group in groups for name in group}
    span = max(lengths.values()) / 2 + HEAD + 0.08
    terminals = {net for group in groups for name in group for net in devices[name].nets[:2]} | {rail}
    low = y + 0.6 + (len(stacked(terminals, rail)) - 1) * TRACK_PITCH
    centre = snap(low + 0.9 + span)
    below = {net: low - index * TRACK_PITCH for index, net in enumerate(stacked(terminals, rail))}
    above = {net: centre + span + 0.9 + index * TRACK_PITCH for index, net in enumerate(stacked(terminals, rail))}
    slots = {name: index for group in groups for index, name in enumerate(group)}
    # a resistor that shares an end with the first of its group turns to have that end on the same side
    facing = {}
    for group in groups:
        first = devices[group[0]].nets[:2]
        for name in group:
            nets = devices[name].nets[:2]
            facing[name] = nets[::-1] if nets[0] == first[1] or nets[1] == first[0] else nets

    previous = {}
    for column, (name, index) in enumerate(columns):
        cx = column * RES_PITCH
        body = lengths[name] / 2 if name else SEGMENT / 2
        wiring.box(POLY, cx - 0.175, centre - body - HEAD - 0.08, cx + 0.175, centre + body + HEAD + 0.08)
        wiring.box(POLY_RES, cx - 0.175, centre - body, cx + 0.175, centre + body)
        wiring.box(NPC, cx - 0.27, centre - body - HEAD - 0.175, cx + 0.27, centre + body + HEAD + 0.175)
        heads = {}
        for side in (1, -1):
            inner, outer = centre + side * body, centre + side * (body + HEAD)
            low_edge, high_edge = min(inner, outer), max(inner, outer)
            wiring.box(LICON, cx - 0.095, low_edge, cx + 0.095, high_edge)
            wiring.box(LI, cx - 0.175, low_edge - 0.08, cx + 0.175, high_edge + 0.08)
            wiring.contacts(MCON, cx - 0.085, low_edge + 0.01, cx + 0.085, high_edge - 0.01, CONTACT, 0.36)
            wiring.box(M1, cx - 0.125, low_edge - 0.055, cx + 0.125, high_edge + 0.055)
            heads[side] = (inner, outer)
        nets = facing[name] if name else [rail, rail]
        count = max(1, round(devices[name].l / SEGMENT)) if name else 1
        # segment k joins k + 1 at the top for even k, at the bottom for odd k
        ends = {-1: nets[0] if index == 0 else None, 1: None}
        if index == count - 1:
            ends[1 if index % 2 == 0 else -1] = nets[1]
        if not name:
            ends = {-1: rail, 1: rail}
        for side, net in ends.items():
            if net is None:
                continue
            track = (above if side > 0 else below)[net]
            wiring.box(M1, cx - 0.125, min(heads[side][1], track), cx + 0.125, max(heads[side][1], track))
            wiring.tap(net, cx, track)
        if name and index > 0:
            side = 1 if (index - 1) % 2 == 0 else -1
            inner, outer = heads[side]
            jy = min(inner, outer) + 0.3 + slots[name] * 0.7
            px = previous[name]
            wiring.via1(px, jy)
            wiring.via1(cx, jy)
            wiring.box(M2, px, jy - PAD / 2, cx, jy + PAD / 2)
        if name:
            previous[name] = cx

    right = (len(columns) - 1) * RES_PITCH
    top = centre + max(lengths.values()) / 2 + HEAD
    bottom = 2 * centre - top
    wiring.box(RPM, -0.635, bottom - 0.28, right + 0.635, top + 0.28)
    wiring.box(PSDM, -0.285, bottom - 0.19, right + 0.285, top + 0.19)
    wiring.shields(below, 0.0, right)
    wiring.shields(above, 0.0, right)
    return max(above.values()) + 0.16, right


def ring(wiring, x0, y0, x1, y1, pmos, net):
    """A tap ring just outside the box, on li and m1, tied to its rail's trunk by an m2 track."""
    width = 0.41
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for a, b, c, d in sides:
        wiring.box(TAP, a, b, c, d)
        wiring.box(NSDM if pmos else PSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        wiring.box(LI, a, b, c, d)
        wiring.box(M1, a, b, c, d)
    for a, b, c, d in sides[:2]:
        wiring.contacts(LICON, a + width + 0.1, b, c - width - 0.1, d, CONTACT, 0.34)
        wiring.contacts(MCON, a + width + 0.1, b, c - width - 0.1, d, CONTACT, 0.36)
    for a, b, c, d in sides[2:]:
        wiring.contacts(LICON, a, b + 0.1, c, d - 0.1, CONTACT, 0.34)
        wiring.contacts(MCON, a, b + 0.1, c, d - 0.1, CONTACT, 0.36)
    # straps across the rows keep every diffusion near a tap
    for strap in wiring.straps:
        wiring.box(TAP, x0, strap, x1, strap + width)
        wiring.box(NSDM if pmos else PSDM, x0, strap - 0.125, x1, strap + width + 0.125)
        wiring.box(LI, x0, strap, x1, strap + width)
        wiring.contacts(LICON, x0 + 0.1, strap, x1 - 0.1, strap + width, CONTACT, 0.34)
    wiring.straps.clear()
    if pmos:
        wiring.box(NWELL, x0 - width - 0.18, y0 - width - 0.18, x1 + width + 0.18, y1 + width + 0.18)
    wiring.tap(net, x1 + width / 2, y0 - width / 2)


def mim(wiring, device, x, y):
    """A MIM capacitor with its top plate on m4 and its bottom plate brought up on m4 above it.

    Returns the y of the top plate's and the bottom plate's m4 feeds, which run to the left."""
    w, l = device.w, device.l
    wiring.box(CAPM, x, y, x + w, y + l)
    wiring.box(M3, x - 0.2, y - 0.2, x + w + 0.2, y + l + 1.66)
    wiring.contacts(VIA3, x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.4)
    wiring.box(M4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    wiring.contacts(VIA3, x, y + l + 1.3, x + w, y + l + 1.5, 0.2, 0.4)
    wiring.box(M4, x - 0.14, y + l + 1.16, x + w + 0.14, y + l + 1.64)
    return y + l / 2, y + l + 1.4


def draw(netlist, top):
    ports, devices = read_subckt(netlist, top)
    vdd, vss = "vdd", "vss"
    unknown = sorted(({name for row in RESISTOR_ROWS for group in row for name in group} | set(CAPACITORS)) - set(devices))
    if unknown:
        raise SystemExit(f"error: the floorplan places {unknown}, which the netlist lacks")
    nmos_rows, pmos_rows = NMOS_ROWS + loose_rows(devices, False), PMOS_ROWS + loose_rows(devices, True)
    fingers = [name for rows, rail in ((nmos_rows, vss), (pmos_rows, vdd)) for row in rows
               for part in row_parts(row, devices, rail) for name in part["fingers"] if name]
    placed = {name: fingers.count(name) for name in set(fingers)}
    placed |= {name: 1 for row in RESISTOR_ROWS for group in row for name in group} | {name: 1 for name in CAPACITORS}
    wrong = sorted(name for name, device in devices.items() if placed.get(name) != (device.nf if device.kind == "mos" else 1))
    if wrong:
        raise SystemExit(f"error: the floorplan does not place every finger of {wrong} once")
    for device in devices.values():
        if device.kind == "mos" and device.nets[3] != (vdd if device.pmos else vss):
            raise SystemExit(f"error: {device.name} has its body on {device.nets[3]}, not on its well's tap")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    wiring = Wiring(cell)
    margin, y, width = 1.2, 0.0, 0.0

    # resistors, nmos and pmos regions, each in its own ring
    regions = [(RESISTOR_ROWS, resistor_row, vss, False), (nmos_rows, mos_row, vss, False), (pmos_rows, mos_row, vdd, True)]
    for rows, drawer, rail, pmos in regions:
        bottom = y
        for row in rows:
            y, right = drawer(wiring, row, devices, y + margin, rail)
            width = max(width, right)
        y += margin
        ring(wiring, -margin, bottom, width + margin, y, pmos, rail)
        y += 3.0

    # trunks on m3, right of the rings
    first = width + margin + 2.0
    counts = {}
    for net, _ in wiring.tracks:
        counts[net] = counts.get(net, 0) + 1
    nets = {net for net in counts if counts[net] > 1 or net in ports}
    nets = mirrored(nets | {net for name in CAPACITORS for net in devices[name].nets[:2]}, lambda net: counts.get(net, 0))
    trunk = {net: first + index * TRUNK_PITCH for index, net in enumerate(nets) if net}
    nets = list(trunk)
    reach = {net: [] for net in nets}
    # a pair's tracks both run to the farther of its two trunks, so that both halves see the same wire
    partner = {one: other for pair in pairs(nets)[0] for one, other in (pair, pair[::-1])}
    for (net, ty), xs in wiring.tracks.items():
        end = max(trunk[net], trunk.get(partner.get(net), 0)) + 0.185 if net in trunk else max(xs) + PAD / 2
        wiring.box(M2, min(xs) - PAD / 2, ty - 0.1, end, ty + 0.1)
        if net in trunk:
            wiring.via2(trunk[net], ty)
            reach[net].append(ty)

    # capacitors right of the trunks, fed on m4
    x = max(trunk.values()) + 3.0
    cy = 0.0
    for name in CAPACITORS:
        device = devices[name]
        plate, bottom_plate = mim(wiring, device, x, cy)
        for net, fy in zip(device.nets[:2], (plate, bottom_plate)):
            wiring.box(M4, trunk[net] - 0.2, fy - 0.2, x + 0.4, fy + 0.2)
            wiring.via3(trunk[net], fy)
            reach[net].append(fy)
        cy += device.l + 4.0

    # every net is labelled, so that the extraction keeps the schematic's names for probes
    for net, ys in reach.items():
        wiring.box(M3, trunk[net] - 0.2, min(ys) - 0.4, trunk[net] + 0.2, max(ys) + 0.4)
        cell.add(gdstk.Label(net, (trunk[net], (min(ys) + max(ys)) / 2), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
    for (net, ty), xs in wiring.tracks.items():
        if net not in trunk and "#" not in net:
            cell.add(gdstk.Label(net, (min(xs), ty), layer=M2_LABEL[0], texttype=M2_LABEL[1]))
    unlabelled = [port for port in ports if port not in trunk]
    if unlabelled:
        raise SystemExit(f"error: the ports {unlabelled} reach no device")
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="circuits/ota.sp")
    parser.add_argument("--top", default="ota")
    parser.add_argument("--out", default="build/gds/ota.gds")
    args = parser.parse_args()
    library = draw(args.netlist, args.top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    x0, y0 = library.cells[0].bounding_box()[0]
    x1, y1 = library.cells[0].bounding_box()[1]
    print(f"{args.out}: {args.top}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
