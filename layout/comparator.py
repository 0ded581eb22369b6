"""The loop comparator, drawn from the kit's rules and written to build/gds/comparator.gds."""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from ota import (BAR, LI, M1, M2, M2_LABEL, M3, M3_LABEL, M4, NPC, PAD, POLY, TRUNK_PITCH, Wiring,  # noqa: E402
                 centroid, interleave, mos_row, pairs, read_subckt, ring, row_parts, single, snap)

# floorplan by instance name: the strongarm and its first inverters in one column, the other buffers and
# the latch in another, each column an nmos region under a pmos region, bottom up

CORE = [
    [[single("xm0")], [centroid("xm1", "xm2")], [single("xm20"), single("xm3"), single("xm4"), single("xm22")]],
    [[interleave("xm7", "xm8", unit=1), interleave("xm9", "xm10", unit=1)],
     [single("xm19"), single("xm5"), single("xm6"), single("xm21")]],
]

LOGIC = [
    [[single("xm13"), single("xm14"), single("xm17"), single("xm18")], [single("xm24"), single("xm26")]],
    [[single("xm23"), single("xm25")], [single("xm11"), single("xm12"), single("xm15"), single("xm16")]],
]

# trunks are placed in this order, the pairs nested with the clock and tail alone between their halves
PRIORITY = [("outp", "outn"), ("xp", "xn"), "tail", "clk", ("inp", "inn"), ("bp", "bn"), ("sp", "sn"),
            "q", "qb", "vss", "vdd"]
CENTRED = {"clk", "tail"}

# the half of each pair whose track lies nearer in each row, nmos rows then pmos rows. Of the choices
# whose extractions balanced xn against xp and outn against outp best, this one gave the comparator
# bench the least systematic offset at tt
CORE_FIRST = ["nnn", "pn"]
LOGIC_FIRST = ["pp", "nn"]

# pairs whose tracks lie nearest to their devices, in this order
NEAREST = [("outp", "outn"), ("xp", "xn"), ("bp", "bn"), ("sp", "sn"), ("inp", "inn")]

# contact head on a lone short gate: poly 0.05 and li 0.08 past the licon, npc 0.1 past it
HEAD_POLY = 0.27
HEAD_LI = 0.33
HEAD_NPC = 0.37

MARGIN = 0.6
RING_GAP = 1.6
GAP = 2.6


@dataclass
class Drawing(Wiring):
    """The OTA's wiring, with a contact head on every gate bar narrower than its licon. The OTA's gates
    are 0.5 um or longer, so its bars are as wide as the gate, and here a lone 0.15 um gate would leave
    the licon uncovered."""

    def box(self, layer, x0, y0, x1, y1):
        middle = (x0 + x1) / 2
        if layer == POLY and abs(y1 - y0 - (BAR[1] - BAR[0])) < 1e-6 and x1 - x0 < HEAD_POLY:
            x0, x1 = middle - HEAD_POLY / 2, middle + HEAD_POLY / 2
            super().box(NPC, middle - HEAD_NPC / 2, y0 + 0.025, middle + HEAD_NPC / 2, y1 + 0.02)
        elif layer == LI and abs(y1 - y0 - 0.17) < 1e-6 and x1 - x0 < HEAD_LI:
            x0, x1 = middle - HEAD_LI / 2, middle + HEAD_LI / 2
        super().box(layer, x0, y0, x1, y1)

    def level(self, tracks):
        """Give both halves of each pair the same span in one row, source and drain tracks apart from
        gate tracks, so that the two halves carry the same length of wire."""
        heights = sorted({y for _, y in tracks})
        gaps = [b - a for a, b in zip(heights, heights[1:])]
        split = heights[gaps.index(max(gaps)) + 1] if gaps else heights[0]
        for below in (True, False):
            side = {net: xs for (net, y), xs in tracks.items() if (y < split) == below}
            for one, other in pairs(side)[0]:
                span = [min(side[one] + side[other]), max(side[one] + side[other])]
                side[one].extend(span)
                side[other].extend(span)

    def bridge(self, tracks):
        """Join the via pads of neighbouring contacts on one track. At a 0.15 um gate's pitch of 0.44 um
        they stand 0.12 um apart, under the metal spacing."""
        for (net, y), xs in tracks.items():
            xs = sorted(set(xs))
            for left, right in zip(xs, xs[1:]):
                if right - left < PAD + 0.14:
                    for layer in (M1, M2):
                        super().box(layer, left, y - PAD / 2, right, y + PAD / 2)


def region(rows, devices, rail, first):
    """Rows drawn apart, each in its own cell from y = 0, with the region's height and width."""
    # mos_row stacks a row's nets in the order of their names and puts rail tracks between the halves of
    # a pair. The names are ranked, and hidden from its pairing, for tracks half as deep and the latch's
    # nodes nearest to their devices, and given back after. FIRST names the half whose track comes first
    # in each row, so that neither half always has the deeper track
    def ranked(side):
        order = "ab" if side == "p" else "ba"
        rank = {net: f"{index}{letter}{net}_" for index, pair in enumerate(NEAREST) for letter, net in zip(order, pair)}
        return rank, {name: replace(device, nets=[rank.get(net, net) for net in device.nets]) for name, device in devices.items()}
    y, drawn = 0.0, []
    for row, side in zip(rows, first):
        rank, renamed = ranked(side)
        back = {name: net for net, name in rank.items()}
        part = Drawing(gdstk.Cell("row"))
        y, right = mos_row(part, row, renamed, y + MARGIN, rail)
        part.tracks = {(back.get(net, net), ty): xs for (net, ty), xs in part.tracks.items()}
        part.bridge(part.tracks)
        part.level(part.tracks)
        drawn.append((part, right))
    return drawn, y + MARGIN, max(right for _, right in drawn)


def place(wiring, tracks, drawn, x, y, width):
    """Copy a region's rows into the top cell, each centred in the column, and their tracks into TRACKS."""
    for part, right in drawn:
        dx = x + snap((width - right) / 2)
        for polygon in part.cell.polygons:
            wiring.cell.add(polygon.translate(dx, y))
        for (net, ty), xs in part.tracks.items():
            tracks.setdefault((net, snap(ty + y)), []).extend(value + dx for value in xs)
        wiring.straps += [strap + y for strap in part.straps]


def trunks(tracks, ports, shared, extent, taken):
    """An m3 trunk over the column for every net of the column with more than one track, a port or a net
    of both columns, placed in PRIORITY's order where its tracks grow least. TAKEN holds the trunks'
    x and y span, so that no two trunks within a pitch of each other overlap."""
    spans = {}
    for (net, y), xs in tracks.items():
        spans.setdefault(net, []).append((y, min(xs), max(xs)))
    nets = {net for net, found in spans.items() if len(found) > 1 or net in ports or net in shared}
    order = []
    for item in PRIORITY:
        group = tuple(net for net in (item if isinstance(item, tuple) else (item,)) if net in nets)
        if group:
            order.append(group)
    order += [(net,) for net in sorted(nets - {net for group in order for net in group})]
    slots = [snap(extent[0] + 0.5 * step) for step in range(int((extent[1] - extent[0]) / 0.5) + 1)]

    def height(net):
        ys = [y for y, _, _ in spans[net]] + shared.get(net, [])
        return min(ys) - 1.0, max(ys) + 1.0

    def free(net, x):
        low, high = height(net)
        return all(abs(x - other) > TRUNK_PITCH - 1e-6 or high < bottom or low > top for other, bottom, top in taken)

    def cost(net, x):
        return sum(max(0.0, left - x) + max(0.0, x - right) for _, left, right in spans[net])

    # the pairs nest about one centre, the first innermost, so that each half has its mirror's neighbours
    trunk, depth, centre = {}, 0, None
    room = sum(len(group) == 2 for group in order) * TRUNK_PITCH
    for group in order:
        if len(group) == 2:
            depth += 1
            choices = [centre] if centre is not None else [x for x in slots if extent[0] + room <= x <= extent[1] - room]
            options = [[snap(x - depth * TRUNK_PITCH), snap(x + depth * TRUNK_PITCH)] for x in choices]
        elif group[0] in CENTRED or centre is None:
            options = [[x] for x in slots]
        else:
            options = [[x] for x in slots if abs(x - centre) > room + 1e-6]
        best = None
        for xs in options:
            if xs[0] < extent[0] or xs[-1] > extent[1] or not all(free(net, x) for net, x in zip(group, xs)):
                continue
            total = sum(cost(net, x) for net, x in zip(group, xs))
            if best is None or total < best[0] - 1e-9:
                best = (total, xs)
        if best is None:
            raise SystemExit(f"error: no place for the trunk of {group}")
        if len(group) == 2 and centre is None:
            centre = snap((best[1][0] + best[1][1]) / 2)
        for net, x in zip(group, best[1]):
            trunk[net] = (x, *height(net))
            taken.append(trunk[net])
    return trunk


def draw(netlist, top):
    ports, devices = read_subckt(netlist, top)
    vdd, vss = "vdd", "vss"
    floorplan = CORE + LOGIC
    try:
        fingers = [name for rows, rail in zip(floorplan, (vss, vdd, vss, vdd)) for row in rows
                   for part in row_parts(row, devices, rail) for name in part["fingers"] if name]
    except KeyError as missing:
        raise SystemExit(f"error: the floorplan places {missing}, which the netlist lacks") from None
    wrong = sorted(name for name, device in devices.items() if fingers.count(name) != device.nf)
    if wrong:
        raise SystemExit(f"error: the floorplan does not place every finger of {wrong} once")
    for device in devices.values():
        if device.nets[3] != (vdd if device.pmos else vss):
            raise SystemExit(f"error: {device.name} has its body on {device.nets[3]}, not on its well's tap")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    wiring = Drawing(cell)

    # both columns with their nmos and pmos boundary at one height, each with tracks of its own
    columns = [[region(nmos, devices, vss, first[0]), region(pmos, devices, vdd, first[1])]
               for (nmos, pmos), first in ((CORE, CORE_FIRST), (LOGIC, LOGIC_FIRST))]
    boundary = max(column[0][1] for column in columns)
    x, extents, tracks = 0.0, [], []
    for nmos, pmos in columns:
        width = max(nmos[2], pmos[2])
        found = {}
        for (drawn, height, _), y, rail, well in ((nmos, boundary - nmos[1], vss, False),
                                                   (pmos, boundary + RING_GAP, vdd, True)):
            place(wiring, found, drawn, x, y, width)
            ring(wiring, x - MARGIN, y, x + width + MARGIN, y + height, well, rail)
            for key, xs in wiring.tracks.items():
                found.setdefault(key, []).extend(xs)
            wiring.tracks.clear()
        extents.append((x - MARGIN, x + width + MARGIN))
        tracks.append(found)
        x += width + 2 * MARGIN + GAP

    # trunks on m3 over each column, joined across on m4 for the nets of both
    nets = [{net for net, _ in found} for found in tracks]
    both = nets[0] & nets[1]
    heights = {net: [y for found in tracks for (name, y) in found if name == net] for net in both}
    taken, placed = [], []
    for found, extent in zip(tracks, extents):
        placed.append(trunks(found, ports, heights, extent, taken))
    # each strap as near the middle of its trunks' overlap as the straps already drawn leave room
    straps = []
    for net in sorted(both):
        low = max(trunk[net][1] for trunk in placed) + 1.0
        high = min(trunk[net][2] for trunk in placed) - 1.0
        left, right = placed[0][net][0], placed[1][net][0]
        heights = sorted((snap(low + 0.5 * step) for step in range(int((high - low) / 0.5) + 1)),
                         key=lambda y: abs(y - (low + high) / 2))
        free = [y for y in heights if all(abs(y - other) >= 1.0 for other in straps)]
        if not free:
            raise SystemExit(f"error: no room for the m4 strap of {net}")
        strap = free[0]
        straps.append(strap)
        wiring.box(M4, left - 0.2, strap - 0.2, right + 0.2, strap + 0.2)
        for trunk in placed:
            wiring.via3(trunk[net][0], strap)

    for found, trunk in zip(tracks, placed):
        partner = {one: other for pair in pairs(list(trunk))[0] for one, other in (pair, pair[::-1])}
        for (net, ty), xs in found.items():
            # a pair's tracks both run to both of its trunks, so that both halves see the same wire
            ends = xs + [trunk[net][0], trunk[partner.get(net, net)][0]] if net in trunk else xs
            wiring.box(M2, min(ends) - PAD / 2, ty - 0.1, max(ends) + PAD / 2, ty + 0.1)
            if net in trunk:
                wiring.via2(trunk[net][0], ty)
                # a via1 pad just beside the via2 pad would leave a notch in m2
                for value in xs:
                    if abs(value - trunk[net][0]) < PAD / 2 + 0.185 + 0.14:
                        wiring.box(M2, min(value, trunk[net][0]), ty - PAD / 2, max(value, trunk[net][0]), ty + PAD / 2)

        # every net is labelled, so that the extraction keeps the schematic's names for probes
        for net, (tx, low, high) in trunk.items():
            wiring.box(M3, tx - 0.2, low + 0.6, tx + 0.2, high - 0.6)
            cell.add(gdstk.Label(net, (tx, (low + high) / 2), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
        for (net, ty), xs in found.items():
            if net not in trunk and "#" not in net:
                cell.add(gdstk.Label(net, (min(xs), ty), layer=M2_LABEL[0], texttype=M2_LABEL[1]))
    unlabelled = [port for port in ports if not any(port in trunk for trunk in placed)]
    if unlabelled:
        raise SystemExit(f"error: the ports {unlabelled} reach no device")
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="circuits/comparator.sp")
    parser.add_argument("--top", default="comparator")
    parser.add_argument("--out", default="build/gds/comparator.gds")
    args = parser.parse_args()
    library = draw(args.netlist, args.top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = library.cells[0].bounding_box()
    print(f"{args.out}: {args.top}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
