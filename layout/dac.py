"""The DAC drivers and the R_dac1 lines, drawn from the kit's rules and written to build/gds/dac.gds."""

import argparse
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from ota import (BAR, HEAD, LI, LICON, M1, M2, M2_LABEL, M3, M3_LABEL, MCON, NPC, PAD, POLY, POLY_RES,  # noqa: E402
                 PSDM, RPM, TRACK_PITCH, TRUNK_PITCH, Wiring, mirrored, mos_row, pairs, read_subckt,
                 ring, row_parts, single, snap, stacked)

# one gate net a row, because d and db switch in opposite directions and side by side their tracks
# coupled 16 fF, which doubled at every edge
NMOS_ROWS = [
    [single("xmn1"), single("xmn3")],
    [single("xmn2"), single("xmn4")],
]

PMOS_ROWS = [
    [single("xmp1"), single("xmp3")],
    [single("xmp2"), single("xmp4")],
]

# the two legs, each a chain of pieces named LEG1, LEG2 ..., side by side in turn between two dummy pieces
LEGS = ("xrdp", "xrdn")
DUMMIES = ("xrdd1", "xrdd2")

# wide res_high_po heads, as the kit's Magic generator draws them at w=1.41: two licon slots 0.71 apart
SLOT_OFFSET = 0.355
POLY_GAP = 0.48
HEAD_METAL = 0.655


def chain(devices, leg):
    """The pieces of one leg in order, each starting where the one before ends."""
    found = sorted((name for name in devices if re.fullmatch(rf"{leg}\d+", name)), key=lambda name: int(name[len(leg):]))
    if not found:
        raise SystemExit(f"error: the netlist has no pieces of {leg}")
    for before, after in zip(found, found[1:]):
        if devices[before].nets[1] != devices[after].nets[0]:
            raise SystemExit(f"error: {after} does not start where {before} ends")
    return found


def wide_resistor_row(wiring, legs, dummies, devices, y, rail):
    """Straight pieces of the legs side by side in turn, a dummy piece at each end, each leg folded
    from piece to piece by m2 jumpers, top and bottom in turn."""
    pieces = [chain(devices, leg) for leg in legs]
    if len({len(leg) for leg in pieces}) != 1:
        raise SystemExit(f"error: {legs} need equal numbers of pieces to be interleaved")
    columns = [dummies[0]] + [name for step in zip(*pieces) for name in step] + [dummies[1]]
    shapes = {(devices[name].w, devices[name].l) for name in columns}
    if len(shapes) != 1:
        raise SystemExit(f"error: the pieces and dummies of {legs} need one width and length, not {sorted(shapes)}")
    (width, length), = shapes
    if abs(width - 1.41) > 1e-6:
        raise SystemExit(f"error: the heads are drawn for w=1.41, not w={width}")
    pitch = snap(width + POLY_GAP)
    body = snap(length / 2)
    span = body + HEAD + 0.08
    half = width / 2

    # every end that is not joined to its neighbour piece lands on a track, the first piece's start at the bottom
    ends = {}
    for leg in pieces:
        for index, name in enumerate(leg):
            first, second = devices[name].nets[:2]
            start, finish = (-1, 1) if index % 2 == 0 else (1, -1)
            if index == 0:
                ends[(name, start)] = first
            if index == len(leg) - 1:
                ends[(name, finish)] = second
    for name in dummies:
        ends[(name, -1)], ends[(name, 1)] = devices[name].nets[:2]
    below_nets = stacked({net for (_, side), net in ends.items() if side < 0} | {rail}, rail)
    above_nets = stacked({net for (_, side), net in ends.items() if side > 0} | {rail}, rail)
    low = y + 0.6 + (len(below_nets) - 1) * TRACK_PITCH
    centre = snap(low + 0.9 + span)
    below = {net: low - index * TRACK_PITCH for index, net in enumerate(below_nets)}
    above = {net: centre + span + 0.9 + index * TRACK_PITCH for index, net in enumerate(above_nets)}

    first_x = snap(half - 0.175)
    place = {name: first_x + column * pitch for column, name in enumerate(columns)}
    heads = {}
    for name in columns:
        cx = place[name]
        wiring.box(POLY, cx - half, centre - span, cx + half, centre + span)
        wiring.box(POLY_RES, cx - half, centre - body, cx + half, centre + body)
        wiring.box(NPC, cx - half - 0.095, centre - span - 0.095, cx + half + 0.095, centre + span + 0.095)
        for side in (1, -1):
            inner, outer = centre + side * body, centre + side * (body + HEAD)
            low_edge, high_edge = min(inner, outer), max(inner, outer)
            for offset in (-SLOT_OFFSET, SLOT_OFFSET):
                wiring.box(LICON, cx + offset - 0.095, low_edge, cx + offset + 0.095, high_edge)
            wiring.box(LI, cx - half, low_edge - 0.08, cx + half, high_edge + 0.08)
            wiring.contacts(MCON, cx - HEAD_METAL + 0.015, low_edge + 0.01, cx + HEAD_METAL - 0.015, high_edge - 0.01, 0.17, 0.36)
            wiring.box(M1, cx - HEAD_METAL, low_edge - 0.055, cx + HEAD_METAL, high_edge + 0.055)
            heads[(name, side)] = (low_edge, outer)

    for (name, side), net in ends.items():
        cx, outer = place[name], heads[(name, side)][1]
        track = (above if side > 0 else below)[net]
        wiring.box(M1, cx - 0.125, min(outer, track), cx + 0.125, max(outer, track))
        wiring.tap(net, cx, track)

    # jumpers of one leg at one height of the head, the other leg's 0.7 um further in
    for slot, leg in enumerate(pieces):
        for index, (before, after) in enumerate(zip(leg, leg[1:])):
            side = 1 if index % 2 == 0 else -1
            jy = heads[(before, side)][0] + 0.3 + slot * 0.7
            wiring.via1(place[before], jy)
            wiring.via1(place[after], jy)
            wiring.box(M2, place[before], jy - PAD / 2, place[after], jy + PAD / 2)

    left, right = first_x - half, place[columns[-1]] + half
    top, bottom = centre + body + HEAD, centre - body - HEAD
    wiring.box(RPM, left - 0.46, bottom - 0.28, right + 0.46, top + 0.28)
    wiring.box(PSDM, left - 0.11, bottom - 0.19, right + 0.11, top + 0.19)
    wiring.shields(below, first_x, place[columns[-1]])
    wiring.shields(above, first_x, place[columns[-1]])
    return max(above.values()) + 0.16, right - 0.175


def short_gates(wiring, start):
    """Widen the contact bars that mos_row drew over lone gates too short for a contact (l=0.15), on poly, li
    and npc, so that the gate contact keeps its enclosures. A lone gate always has diffusion at least 0.29 um
    either side, so the widened bar stays 0.23 um from its neighbours."""
    for polygon in wiring.cell.polygons[start:]:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) != POLY or abs(y1 - y0 - (BAR[1] - BAR[0])) > 1e-3 or x1 - x0 >= 0.27:
            continue
        middle, top = (x0 + x1) / 2, y0 - BAR[0]
        wiring.box(POLY, middle - 0.135, y0, middle + 0.135, y1)
        wiring.box(LI, middle - 0.165, top + 0.235, middle + 0.165, top + 0.405)
        wiring.box(NPC, middle - 0.2, top + 0.135, middle + 0.2, top + 0.505)


def close_pads(wiring):
    """Join the via pads of one track that sit closer than the metal spacing, as the contacts of a short
    gate's two sides on one net do."""
    for (net, y), xs in wiring.tracks.items():
        xs = sorted(set(xs))
        for left, right in zip(xs, xs[1:]):
            if right - left < PAD + 0.14:
                for layer in (M1, M2):
                    wiring.box(layer, left, y - PAD / 2, right, y + PAD / 2)


def draw(netlist, top):
    ports, devices = read_subckt(netlist, top)
    vss, vrefp, vrefn = "vss", "vrefp", "vrefn"
    for device in devices.values():
        if device.kind == "cap":
            raise SystemExit(f"error: the layout has no place for {device.name}")
        if device.kind == "mos" and device.nets[3] != (vrefp if device.pmos else vss):
            raise SystemExit(f"error: {device.name} has its body on {device.nets[3]}, not on its well's tap")
    fingers = [name for rows, rail in ((NMOS_ROWS, vrefn), (PMOS_ROWS, vrefp)) for row in rows
               for part in row_parts(row, devices, rail) for name in part["fingers"] if name]
    placed = {name: fingers.count(name) for name in set(fingers)}
    placed |= {name: 1 for leg in LEGS for name in chain(devices, leg)} | {name: 1 for name in DUMMIES}
    wrong = sorted(name for name, device in devices.items() if placed.get(name) != (device.nf if device.kind == "mos" else 1))
    if wrong:
        raise SystemExit(f"error: the floorplan does not place every finger of {wrong} once")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    wiring = Wiring(cell)
    margin, y, width = 1.2, 0.0, 0.0

    # resistors and nmos in rings on vss, the pmos in a well on vrefp, where their bodies are
    # the drivers' dummies sit on the reference that their row's sources share, so they end the arrays at pitch
    bottom = y
    y, right = wide_resistor_row(wiring, LEGS, DUMMIES, devices, y + margin, vss)
    width = max(width, right)
    y += margin
    ring(wiring, -margin, bottom, width + margin, y, False, vss)
    y += 3.0
    for rows, rail, pmos, tap in ((NMOS_ROWS, vrefn, False, vss), (PMOS_ROWS, vrefp, True, vrefp)):
        bottom = y
        for row in rows:
            start = len(cell.polygons)
            y, right = mos_row(wiring, row, devices, y + margin, rail)
            short_gates(wiring, start)
            width = max(width, right)
        y += margin
        ring(wiring, -margin, bottom, width + margin, y, pmos, tap)
        y += 3.0

    close_pads(wiring)

    # trunks on m3, right of the rings
    first = width + margin + 2.0
    counts = {}
    for net, _ in wiring.tracks:
        counts[net] = counts.get(net, 0) + 1
    nets = {net for net in counts if counts[net] > 1 or net in ports}
    trunk = {net: first + index * TRUNK_PITCH for index, net in enumerate(mirrored(nets, lambda net: counts.get(net, 0))) if net}
    reach = {net: [] for net in trunk}
    partner = {one: other for pair in pairs(list(trunk))[0] for one, other in (pair, pair[::-1])}
    for (net, ty), xs in wiring.tracks.items():
        end = max(trunk[net], trunk.get(partner.get(net), 0)) + 0.185 if net in trunk else max(xs) + PAD / 2
        wiring.box(M2, min(xs) - PAD / 2, ty - 0.1, end, ty + 0.1)
        if net in trunk:
            wiring.via2(trunk[net], ty)
            reach[net].append(ty)

    # a port that no device uses (vdd) gets a labelled stub of its own beside the trunks
    spare = max(trunk.values()) + TRUNK_PITCH
    for net in (port for port in ports if port not in trunk):
        trunk[net] = spare
        reach[net] = [0.0, 2.0]
        spare += TRUNK_PITCH

    for net, ys in reach.items():
        wiring.box(M3, trunk[net] - 0.2, min(ys) - 0.4, trunk[net] + 0.2, max(ys) + 0.4)
        cell.add(gdstk.Label(net, (trunk[net], (min(ys) + max(ys)) / 2), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
    for (net, ty), xs in wiring.tracks.items():
        if net not in trunk and "#" not in net:
            cell.add(gdstk.Label(net, (min(xs), ty), layer=M2_LABEL[0], texttype=M2_LABEL[1]))
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="circuits/dac.sp")
    parser.add_argument("--top", default="dac")
    parser.add_argument("--out", default="build/gds/dac.gds")
    args = parser.parse_args()
    library = draw(args.netlist, args.top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = library.cells[0].bounding_box()
    print(f"{args.out}: {args.top}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
