"""The OTA's headroom and conductance budget: operating points of ota_dc at balance and at the swing ends.

ota_dc's own circuit and servo are kept, and in place of its sweeps each OTA's output is forced to -0.3, 0 and
+0.3 V per side in turn. At each point every MOSFET of the OTA prints its drain-source voltage and saturation
voltage, and a 10 mV step of the forced output gives the net conductance, the cross pair's negative conductance
and so the positive one, which is split into the devices' output conductance and the rest (resistors and the
next stages).
"""

import argparse
import re
import sys
from pathlib import Path

from ctdsm import blocks
from ctdsm.blocks import BlockRunError

# forced outp - outn, so -0.6 puts outp 0.3 V under the common mode and outn 0.3 V over it
POINTS = {"minus": -0.6, "balance": 0.0, "plus": 0.6}
HEADINGS = {"minus": "outp -0.3 V", "balance": "balance", "plus": "outp +0.3 V"}
# the cross pair's sources: a device between an output and one of these is part of g_neg as measured
PAIR_SOURCES = ("sx1", "sx2")
STEP = 0.01
FIELDS = ("vds", "vgs", "vth", "vdsat", "id", "gm", "gds")
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([\d.eE+-]+)")
# the OTA's instance path and source nodes in ota_dc: OTA1 inside int1, OTA2 bare
OTAS = {"ota1": ("xint1.xota", "vsw1", "vm1", "xint1.sxa", "xint1.sxb", "rd1"),
        "ota2": ("xo2", "vsw2", "vm2", "t2a", "t2b", "rd2")}


def devices(text, cell="ota"):
    """MOSFETs of subcircuit CELL in a netlist: [(name, drain, gate, source, flavour, w, l)]."""
    found, inside = [], False
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        start = SUBCKT.match(line)
        if start:
            inside = start.group(1).lower() == cell
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        match = DEVICE.match(line) if inside else None
        if match:
            sizes = dict((key.lower(), float(value)) for key, value in SIZE.findall(match.group(7)))
            if "w" not in sizes or "l" not in sizes:
                raise BlockRunError(f"device without w or l: {line}")
            found.append((match.group(1).lower(), match.group(2).lower(), match.group(3).lower(),
                          match.group(4).lower(), match.group(6).lower(), sizes["w"], sizes["l"]))
    if not found:
        raise BlockRunError(f"no MOSFET of subcircuit {cell} found")
    return found


def name_map(schematic, netlist):
    """Schematic device name -> (netlist instance name, flavour, drain, source), matching flavour, size, gate and
    channel nets, for every device that is not held off.

    The extraction names its devices anew and may swap drain and source, so each schematic device is found by
    what it is and where it sits.
    """
    mapped, taken = {}, set()
    for name, drain, gate, source, flavour, w, l in schematic:
        hits = [d for d in netlist if d[0] not in taken and d[4] == flavour and d[2] == gate
                and {d[1], d[3]} == {drain, source} and abs(d[5] - w) < 1e-3 and abs(d[6] - l) < 1e-3]
        if len(hits) != 1:
            raise BlockRunError(f"{name} ({flavour} w={w} l={l}, gate {gate}) matches {len(hits)} devices of the netlist")
        taken.add(hits[0][0])
        if not held_off(flavour, drain, gate, source):
            mapped[name] = (hits[0][0], flavour, drain, source)
    return mapped


def held_off(flavour, drain, gate, source):
    """Dummies (drain on source) and devices whose gate sits on their own rail carry no signal."""
    return drain == source or gate == ("vdd" if "pfet" in flavour else "vss")


def control(mapped):
    lines = [".control", "option reltol=1e-5", "op", "setplot const",
             "let rd1 = 1/(abs(op1.vr#branch) + abs(op1.vrt#branch))", "let rd2 = 1/abs(op1.vr#branch)",
             "alter @hs1[gain] = 0", "alter @hs2[gain] = 0",
             "alter @vfix1[dc] = op1.sv1", "alter @vfix2[dc] = op1.sv2"]
    for ota, (path, source, meter, sxa, sxb, rd) in OTAS.items():
        for point, value in POINTS.items():
            for step, offset in (("at", 0.0), ("step", STEP)):
                lines += [f"alter {source} dc = {value + offset}", "op",
                          f"let b_i = {meter}#branch", f"let b_x = (v({sxa}) - v({sxb}))/const.{rd}",
                          f"echo budget_point {ota} {point} {step} $&b_i $&b_x"]
            for name, (instance, flavour, _, _) in mapped.items():
                model = f"m.{path}.{instance}.m{flavour}"
                for field in FIELDS:
                    lines.append(f"let b_{field} = @{model}[{field}]")
                values = " ".join(f"$&b_{field}" for field in FIELDS)
                lines.append(f"echo budget_device {ota} {point} {name} {values}")
        lines.append(f"alter {source} dc = 0")
    return lines + [".endc", ".end"]


def deck(bench, mapped):
    """ota_dc's circuit with the budget's control section in place of its own."""
    text = Path(bench).read_text()
    head = text.split("\n.control", 1)[0]
    if head == text:
        raise BlockRunError(f"{bench} has no .control section")
    return head + "\n" + "\n".join(control(mapped)) + "\n"


def parse(text):
    """(points, devices) from the budget's echo lines."""
    points, found = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("budget_point", "budget_device"):
            continue
        try:
            if words[0] == "budget_point":
                ota, point, step, current, pair = words[1:6]
                points[(ota, point, step)] = (float(current), float(pair))
            else:
                ota, point, name = words[1:4]
                values = [float(x) for x in words[4:4 + len(FIELDS)]]
                if len(values) != len(FIELDS):
                    raise ValueError("short line")
                found[(ota, point, name)] = dict(zip(FIELDS, values))
        except ValueError as error:
            raise BlockRunError(f"unreadable budget line {line!r}: {error}") from error
    return points, found


def conductances(points, ota, point):
    """(g_net, g_neg) per side in uS from the 10 mV step, as ota_dc defines them."""
    try:
        (i0, x0), (i1, x1) = points[(ota, point, "at")], points[(ota, point, "step")]
    except KeyError as error:
        raise BlockRunError(f"no operating point {error} in the run") from error
    return -2e6 * (i1 - i0) / STEP, -2e6 * (x1 - x0) / STEP


def device_conductance(found, mapped, ota, point, output="outp"):
    """Sum of the output conductance of the devices whose channel ends on OUTPUT, in uS.

    The cross devices are left out, because the current through the degeneration, which g_neg is measured
    from, already carries their own output conductance.
    """
    total = 0.0
    for name, (_, _, drain, source) in mapped.items():
        if output in (drain, source) and not {drain, source} & set(PAIR_SOURCES):
            total += found[(ota, point, name)]["gds"]
    return 1e6 * total


def margin(values):
    """Drain-source voltage beyond saturation, in mV (positive is saturated), signs taken for either polarity."""
    return 1e3 * (abs(values["vds"]) - abs(values["vdsat"]))


def report(points, found, mapped):
    lines = []
    for ota in OTAS:
        lines += [f"### {ota}", "", "| device | " + " | ".join(f"vds {HEADINGS[p]} (mV) | margin {HEADINGS[p]} (mV)" for p in POINTS) + " |",
                  "|---" * (1 + 2 * len(POINTS)) + "|"]
        for name, (_, flavour, _, _) in mapped.items():
            cells = []
            for point in POINTS:
                values = found.get((ota, point, name))
                if values is None:
                    raise BlockRunError(f"{ota} {name} printed nothing at {point}")
                cells += [f"{1e3 * abs(values['vds']):.0f}", f"{margin(values):.0f}"]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines += ["", "| outputs | G_net (uS) | G_neg (uS) | G_pos (uS) | devices (uS) | resistors and loads (uS) | G_neg/G_pos |",
                  "|---|---|---|---|---|---|---|"]
        for point in POINTS:
            gnet, gneg = conductances(points, ota, point)
            gpos = gnet + gneg
            # g_net is the mean of both halves once the outputs are apart, so the devices are too
            gdev = (device_conductance(found, mapped, ota, point, "outp")
                    + device_conductance(found, mapped, ota, point, "outn")) / 2
            lines.append(f"| {HEADINGS[point]} | {gnet:.2f} | {gneg:.2f} | {gpos:.2f} | {gdev:.2f} | {gpos - gdev:.2f} | "
                         f"{gneg / gpos if gpos else float('nan'):.3f} |")
        lines.append("")
    return "\n".join(lines)


CROSSINGS = {"ff_lv_hot_ph": "ff, 1.62 V, 85 C, passives high", "fs_lv_hot_ph": "fs, 1.62 V, 85 C, passives high",
             "ss_lv_cold_ph": "ss, 1.62 V, -40 C, passives high", "ff_hv_hot_pl": "ff, 1.98 V, 85 C, passives low"}


def collect(folder):
    """The budget tables of every corner under FOLDER (signoff's spec/ota_budget), the hard crossings first."""
    found = {path.parent.name: path for path in sorted(Path(folder).glob("*/budget.md"))}
    if not found:
        raise BlockRunError(f"{folder} holds no budget.md")
    order = [name for name in CROSSINGS if name in found] + [name for name in found if name not in CROSSINGS]
    parts = []
    for name in order:
        title = f"{name} ({CROSSINGS[name]})" if name in CROSSINGS else name
        parts += [f"## {title}", "", found[name].read_text().replace("### ", "#### ").rstrip(), ""]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctdsm.budget", description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", default=str(blocks.ROOT / "circuits" / "ota.sp"))
    parser.add_argument("--bench", default=str(blocks.ROOT / "benches" / "ota_dc.sp"))
    parser.add_argument("--collect", metavar="FOLDER", help="print the tables of a finished run folder's corners")
    args = parser.parse_args(argv)
    if args.collect:
        try:
            print(collect(args.collect))
        except BlockRunError as problem:
            print(f"error: {problem}", file=sys.stderr)
            return 1
        return 0
    try:
        header, netlist, folder = blocks.environment()
        mapped = name_map(devices(Path(args.schematic).read_text()), devices(netlist.read_text()))
        body = folder / "ota_budget_body.sp"
        body.write_text(deck(args.bench, mapped))
        blocks.run(body, "ota_budget", folder, header, netlist)
        points, found = parse((folder / "ota_budget.log").read_text(errors="replace"))
        table = report(points, found, mapped)
    except (BlockRunError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    (folder / "budget.md").write_text(table + "\n")
    print(table)
    for ota in OTAS:
        gnet, gneg = conductances(points, ota, "balance")
        print(f"gneg_ratio = {gneg / (gnet + gneg):.6g}")
        worst = min(margin(found[(ota, point, name)]) for name, (_, flavour, _, _) in mapped.items()
                    for point in POINTS)
        print(f"worst_margin_mv = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
