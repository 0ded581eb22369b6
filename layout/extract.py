"""Extract the drawn OTA with Magic (capacitance only) and write the netlist that the benches simulate.

Magic writes one device for each finger. Fingers in parallel are joined into one device of the summed
width with nf fingers, as the schematic writes them, because the kit's models scale the threshold
shift and the mismatch by the instance's width. Dummies, whose every terminal is one net, are left out,
dummy capacitors too. Each MIM unit stays a device of its own, with its own mismatch draw.
Wiring capacitance and the resistor segments are kept as Magic found them.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from ota import read_subckt  # noqa: E402

MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"


def run_magic(gds, top, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    script.write_text(f"""gds read {Path(gds).resolve()}
load {top}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {top}_magic.spice
quit -noprompt
""")
    log = folder / "extract.log"
    with open(log, "w") as output:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", os.path.expandvars(MAGICRC), script.name],
                       cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=True)
    found = folder / f"{top}_magic.spice"
    if not found.exists():
        raise SystemExit(f"error: Magic extracted nothing; see {log}")
    return found


def cards(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def reduce(lines, ports):
    header, body, fingers = None, [], {}
    for line in lines:
        # magic's own node names (a_436_24731#) lose the characters that ngspice reads otherwise
        line = re.sub(r"(\S+)#", lambda match: "n" + match[1].replace("a_", "_", 1), line)
        words = line.split()
        if words[0].lower() == ".subckt":
            header = f".subckt {words[1]} {' '.join(ports)}"
        elif words[0].lower() == ".ends":
            continue
        elif words[0][0].lower() == "x" and "cap_mim" in line and words[1] == words[2]:
            continue
        elif words[0][0].lower() == "x" and "fet" in line:
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            (drain, gate, source, body_net), model = nets[:4], nets[4]
            if drain == gate == source:
                continue
            key = (model, values["l"], gate, body_net, frozenset((drain, source)))
            if key not in fingers:
                fingers[key] = {"nets": [drain, gate, source, body_net], "w": 0.0, "nf": 0,
                                "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            device = fingers[key]
            turned = device["nets"][0] != drain
            device["w"] += number(values["w"])
            device["nf"] += int(number(values.get("nf", "1")))
            for side, other in (("ad", "as"), ("pd", "ps")):
                device[side] += number(values.get(other if turned else side, "0"))
                device[other] += number(values.get(side if turned else other, "0"))
        else:
            body.append(line)
    if header is None:
        raise SystemExit("error: Magic's netlist has no .subckt")
    merged = []
    for index, ((model, length, *_), device) in enumerate(fingers.items()):
        sizes = " ".join(f"{key}={device[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
        merged.append(f"XM{index} {' '.join(device['nets'])} {model} w={device['w']:.6g} l={length} nf={device['nf']} {sizes}")
    return [header, *merged, *body, f".ends {header.split()[1]}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds/ota.gds")
    parser.add_argument("--netlist", default="circuits/ota.sp")
    parser.add_argument("--top", default="ota")
    parser.add_argument("--out", default="build/pex/ota.spice")
    args = parser.parse_args()
    out = Path(args.out)
    found = run_magic(args.gds, args.top, out.parent / "magic" / args.top)
    ports, _ = read_subckt(args.netlist, args.top)
    lines = reduce(cards(found), ports)
    out.write_text("\n".join([f"* {args.top}, extracted by Magic, parallel fingers joined by layout/extract.py", *lines, ""]))
    devices = sum(line[0].lower() == "x" for line in lines)
    print(f"{out}: {devices} devices, {sum(line[0].lower() == 'c' for line in lines)} capacitors")


if __name__ == "__main__":
    main()
