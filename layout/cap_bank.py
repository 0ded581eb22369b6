"""A capacitor bank of one MIM unit, drawn from the kit's rules and written to build/gds/CELL.gds."""

import argparse
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from ota import CAPM, M2, M2_LABEL, M3, M3_LABEL, M4, PAD, VIA3, Wiring, mos_row, read_subckt, ring, single, snap  # noqa: E402

# unit pitch, with the capacitor 0.9 um from its neighbours (capm.2a is 0.84)
PITCH = 2.5
# the unit's top-plate strip on m4, over the left part of the capacitor
STRIP = (0.2, 0.6)
# a dummy's plate is tied through an m4 tab to the shield beside it, clear of its column's strip; the tab
# starts from the capacitor's left edge, the shield from its right edge
TAB = (0.95, 0.2)
# an m4 shield on the bottom plate between columns, so that neighbouring columns of two bit lines couple
# to the bottom plate, by the same share for every unit, and not to each other
SHIELD = (0.085, 0.415)
# m3 pads of the via stacks stay 1.34 um from any capacitor (Magic's capm.11), so the switch region
# starts this far above the array
CLEARANCE = 2.4
ASPECT = 4.0


# netlist

def dummy_count(netlist, top, name):
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", top]:
            inside = True
        elif words and words[0] == ".ends":
            inside = False
        elif inside and words and words[0].lower() == name:
            found = re.search(r"\bm=(\d+)", line)
            return int(found[1]) if found else 1
    return 0


def units(devices):
    """The unit's side, the bottom-plate net, the unit count of each top-plate net and the dummies' name."""
    caps = [device for device in devices.values() if device.kind == "cap"]
    sides = {(device.w, device.l) for device in caps}
    if len(sides) != 1:
        raise SystemExit(f"error: the bank mixes capacitor sizes {sorted(sides)}")
    side = next(iter(sides))
    if side[0] != side[1]:
        raise SystemExit("error: the unit must be square")
    bottoms = {device.nets[1] for device in caps}
    if len(bottoms) != 1:
        raise SystemExit(f"error: the units share no bottom plate ({sorted(bottoms)})")
    bottom = next(iter(bottoms))
    counts, dummies = {}, [device.name for device in caps if device.nets[0] == device.nets[1]]
    if len(dummies) != 1:
        raise SystemExit("error: the bank needs one shorted dummy instance")
    for device in caps:
        if device.nets[0] != bottom:
            counts[device.nets[0]] = counts.get(device.nets[0], 0) + 1
    return side[0], bottom, counts, dummies[0]


# floorplan

def slots(counts, rows, centre):
    """Column pairs of each net, in full pairs of ROWS units and one partial pair, spread over the array.

    A pair's two columns mirror each other about the centre column, so every net's centroid lies on the
    array's axis. A partial column holds its units at the exit edge, where its strip passes no dummy: a
    strip over dummies couples to the bottom plate, and point-reflected partial columns made the two
    smallest bits 0.1 LSB heavy each, far more than the centroid's shift along the columns costs. An odd
    count leaves one hole in its partial pair."""
    found = []
    for net, count in counts.items():
        if net == centre:
            continue
        full, rest = divmod(count, 2 * rows)
        own = [(net, rows, 0)] * full + ([(net, (rest + 1) // 2, rest % 2)] if rest else [])
        found += [((index + 0.5) / len(own), net, slot) for index, slot in enumerate(own)]
    ordered = [slot for *_, slot in sorted(found)]
    # a pair with a hole goes next to the centre column, where the hole moves its net least
    return sorted(ordered, key=lambda slot: -slot[2])


def plan(counts, rows):
    """Net of each inner position (column, row from the exit side), or None for a dummy."""
    centre = min(counts, key=counts.get)
    if counts[centre] > rows:
        return None
    pairs = slots(counts, rows, centre)
    columns = 2 * len(pairs) + 1
    middle = len(pairs)
    grid = [[None] * rows for _ in range(columns)]
    for row in range(counts[centre]):
        grid[middle][row] = centre
    for offset, (net, count, hole) in enumerate(pairs, 1):
        left, right = grid[middle - offset], grid[middle + offset]
        for row in range(count):
            left[row] = right[row] = net
        if hole:
            right[count - 1] = None
    return grid


def choose(counts):
    """The row count that leaves the fewest dummies with the array no more than ASPECT times wider than high."""
    best = None
    for rows in range(1, 40, 2):
        grid = plan(counts, rows)
        if grid is None:
            continue
        width, height = len(grid) + 2, rows + 2
        if width > ASPECT * height:
            continue
        positions = width * height
        if best is None or positions < best[0]:
            best = (positions, grid)
    if best is None:
        raise SystemExit("error: no array fits the bank")
    return best[1]


def centroids(grid):
    found = {}
    for column, nets in enumerate(grid):
        for row, net in enumerate(nets):
            if net:
                found.setdefault(net, []).append((column, row))
    middle = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    return {net: max(abs(sum(place[axis] for place in places) / len(places) - middle[axis]) for axis in (0, 1))
            for net, places in found.items()}


# unit cells

def unit_cells(library, top, side):
    edge = snap((PITCH - side) / 2)
    cells = {}
    for kind in ("unit", "dummy", "dummy_strip"):
        cell = library.new_cell(f"{top}_{kind}")
        wiring = Wiring(cell)
        wiring.box(CAPM, edge, edge, edge + side, edge + side)
        wiring.box(M3, 0, 0, PITCH, PITCH)
        middle = edge + side / 2
        if kind != "dummy":
            wiring.box(M4, edge + STRIP[0], 0, edge + STRIP[1], PITCH)
        wiring.box(M4, edge + side + SHIELD[0], 0, edge + side + SHIELD[1], PITCH)
        wiring.box(VIA3, edge + side + 0.15, middle - 0.1, edge + side + 0.35, middle + 0.1)
        if kind == "unit":
            wiring.contacts(VIA3, edge + STRIP[0], edge + 0.3, edge + STRIP[1], edge + side - 0.3, 0.2, 0.4)
        else:
            wiring.box(M4, edge + TAB[0], middle - 0.3, edge + side + TAB[1], middle + 0.3)
            wiring.box(VIA3, edge + side - 0.45, middle - 0.1, edge + side - 0.25, middle + 0.1)
        cells[kind] = cell
    return cells


# drawing

def draw(netlist, top):
    ports, devices = read_subckt(netlist, top)
    side, bottom, counts, dummy = units(devices)
    switches = sorted((device for device in devices.values() if device.kind == "mos"), key=lambda device: device.name)
    for device in switches:
        if device.nets[2] not in counts or device.nets[0] not in counts or device.nets[3] != "vss":
            raise SystemExit(f"error: {device.name} does not join two top-plate nets with its body on vss")
    grid = choose(counts)
    columns, rows = len(grid), len(grid[0])
    positions = (columns + 2) * (rows + 2)
    active = sum(counts.values())
    if dummy_count(netlist, top, dummy) != positions - active:
        raise SystemExit(f"error: the array has {positions - active} dummies and {dummy} has m="
                         f"{dummy_count(netlist, top, dummy)}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    cells = unit_cells(library, top, side)
    wiring = Wiring(cell)

    # switches in a row above the array, one device an island between dummies, in their own ring
    margin = 1.2
    array_height = (rows + 2) * PITCH
    region = array_height + CLEARANCE
    row_top, row_right = mos_row(wiring, [single(device.name) for device in switches], devices, region + margin, "vss")
    ring(wiring, -margin, region, row_right + margin, row_top + margin, False, "vss")
    array_width = (columns + 2) * PITCH
    x0 = snap((row_right - array_width) / 2)

    # the array, every strip running up to its net's track
    edge = snap((PITCH - side) / 2)
    strips = {}
    for column in range(columns + 2):
        nets = [None] + (grid[column - 1] if 0 < column <= columns else [None] * rows) + [None]
        lowest = max((row for row, net in enumerate(nets) if net), default=None)
        for row, net in enumerate(nets):
            kind = "unit" if net else "dummy_strip" if lowest is not None and row < lowest else "dummy"
            origin = (x0 + column * PITCH, (rows + 1 - row) * PITCH)
            cell.add(gdstk.Reference(cells[kind], origin))
        if lowest is not None:
            strips[nets[lowest]] = strips.get(nets[lowest], []) + [x0 + column * PITCH + edge + sum(STRIP) / 2]
    tracks = {net: y for net, y in wiring.tracks if net in counts}
    for net, xs in strips.items():
        for x in xs:
            wiring.box(M4, x - 0.2, array_height - 0.2, x + 0.2, tracks[net] + 0.2)
            wiring.via3(x, tracks[net])
            wiring.via2(x, tracks[net])
            wiring.box(M3, x - 0.25, tracks[net] - 0.25, x + 0.25, tracks[net] + 0.25)

    # tracks on m2, the top-plate nets across the array, and vss to a trunk on m3 at the right
    trunk = snap(max(row_right + margin + 2.0, x0 + array_width + 1.5))
    vss = []
    for (net, y), xs in wiring.tracks.items():
        xs = xs + strips.get(net, [])
        rail = net.split("#")[0] == "vss"
        end = trunk + 0.185 if rail else max(xs) + PAD / 2
        wiring.box(M2, min(xs) - PAD / 2, y - 0.1, end, y + 0.1)
        # pads closer than a spacing leave notches on the track, so they are joined
        pads = sorted(xs)
        for left, right in zip(pads, pads[1:]):
            if 0 < right - left < 0.7:
                wiring.box(M2, left, y - 0.185, right, y + 0.185)
        if rail:
            wiring.via2(trunk, y)
            vss.append(y)
        elif "#" not in net:
            cell.add(gdstk.Label(net, (min(xs), y), layer=M2_LABEL[0], texttype=M2_LABEL[1]))
    wiring.box(M3, trunk - 0.2, min(vss) - 0.4, trunk + 0.2, max(vss) + 0.4)
    cell.add(gdstk.Label("vss", (trunk, (min(vss) + max(vss)) / 2), layer=M3_LABEL[0], texttype=M3_LABEL[1]))

    # the bottom plate, labelled on the sheet
    wiring.box(M3, x0, 0, x0 + PITCH, PITCH)
    cell.add(gdstk.Label(bottom, (x0 + 0.2, 0.2), layer=M3_LABEL[0], texttype=M3_LABEL[1]))

    labelled = set(counts) | {net for net, _ in wiring.tracks} | {bottom, "vss"}
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise SystemExit(f"error: the ports {missing} reach no device")
    return library, grid


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="circuits/cap_bank.sp")
    parser.add_argument("--top", default="cap_bank")
    parser.add_argument("--out", default="build/gds/cap_bank.gds")
    args = parser.parse_args()
    library, grid = draw(args.netlist, args.top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    top = next(cell for cell in library.cells if cell.name == args.top)
    (x0, y0), (x1, y1) = top.bounding_box()
    offsets = ", ".join(f"{net} {offset:.2f}" for net, offset in sorted(centroids(grid).items()))
    print(f"{args.out}: {args.top}, {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(grid)} x {len(grid[0])} units inside "
          f"the dummy ring, centroid offsets in pitches: {offsets}")


if __name__ == "__main__":
    main()
