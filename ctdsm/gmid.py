"""gm/ID tables of the SKY130 1.8 V transistors, swept in ngspice.

Each table build/gmid/<device>_<corner>.csv holds one row per (l_um, vds, vgs)
point of a device 5 um wide with source and bulk at 0. id_per_um is in A/um.
PMOS voltages and currents are written as magnitudes.
"""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

WIDTH = 5.0
DIFFUSION = 0.29
VGS_STEP = 0.01
VGS_MAX = 1.8
VDS_POINTS = (0.2, 0.4, 0.9)
MAX_RUNS = 3

DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.5, 1.0, 2.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8": ("p", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0)),
}

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ff_hot": ("ff", 85.0),
}

COLUMNS = ("device", "corner", "l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vth")
FIELDS = ("id", "gm", "gds", "cgg", "vth")

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "gmid"


class TableError(Exception):
    pass


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set, so the sky130A kit can't be found")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"kit model library not found: {library}")
    return library


def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise TableError("ngspice is not on PATH")
    return path


def probe(device, index, field):
    return f"@m.xl{index}.msky130_fd_pr__{device}[{field}]"


def deck_text(device, corner, library):
    polarity, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    sign = 1 if polarity == "n" else -1
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)

    lines = [
        f"gm/ID sweep {device} {corner}",
        f".lib {library} {process}",
        f".temp {temp}",
        "vg g 0 0",
        f"vd d 0 {sign * VDS_POINTS[0]}",
    ]
    for index, length in enumerate(lengths):
        lines.append(
            f"xl{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
        )

    vectors = " ".join(probe(device, index, field) for index in range(len(lengths)) for field in FIELDS)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {vectors}"]
    for vds in VDS_POINTS:
        lines += [
            f"alter vd dc = {sign * vds}",
            f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
            f"wrdata sweep_{vds}.txt {vectors}",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, device, count):
    try:
        text = path.read_text().split("\n")
    except OSError as error:
        raise TableError(f"missing sweep output {path}: {error}") from None
    header = text[0].split()
    expected = 1 + count * len(FIELDS)
    if len(header) != expected:
        raise TableError(f"{path}: {len(header)} columns, expected {expected}")
    rows = [line.split() for line in text[1:] if line.strip()]
    points = int(round(VGS_MAX / VGS_STEP)) + 1
    if len(rows) != points:
        raise TableError(f"{path}: {len(rows)} sweep points, expected {points}")
    return np.array(rows, dtype=float)


def run_corner(device, corner, library, ngspice):
    polarity, lengths = DEVICES[device]
    folder = TABLE_DIR / "runs" / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep_*.txt"):
        old.unlink()
    deck = folder / "sweep.sp"
    deck.write_text(deck_text(device, corner, library))

    result = subprocess.run([ngspice, "-b", "-o", "sweep.log", "sweep.sp"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = (folder / "sweep.log").read_text(errors="replace") if (folder / "sweep.log").exists() else ""
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise TableError(f"ngspice failed for {device} at {corner}, see {folder / 'sweep.log'}")

    rows = []
    for vds in VDS_POINTS:
        data = read_sweep(folder / f"sweep_{vds}.txt", device, len(lengths))
        vgs = np.abs(data[:, 0])
        for index, length in enumerate(lengths):
            block = np.abs(data[:, 1 + index * len(FIELDS): 1 + (index + 1) * len(FIELDS)])
            current, gm, gds, cgg, vth = block.T
            for point in range(len(vgs)):
                rows.append((
                    device, corner, length, vds, round(vgs[point], 4),
                    current[point] / WIDTH,
                    gm[point] / max(current[point], 1e-30),
                    gm[point] / max(gds[point], 1e-30),
                    gm[point] / (2 * math.pi * max(cgg[point], 1e-30)) / 1e9,
                    vth[point],
                ))

    target = TABLE_DIR / f"{device}_{corner}.csv"
    with open(target, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(row[:5] + tuple(f"{value:.6g}" for value in row[5:]))
    return target


def build_tables():
    library = kit_library()
    ngspice = ngspice_path()
    TABLE_DIR.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        futures = [pool.submit(run_corner, device, corner, library, ngspice) for device, corner in jobs]
        return [future.result() for future in futures]


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table not found: {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
        rows = list(reader)
    if not rows:
        raise TableError(f"{path}: no rows")
    table = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        for name, value in zip(COLUMNS, row):
            if name in ("device", "corner"):
                table[name].append(value)
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: {name} is not a number ({value!r})") from None
            if not math.isfinite(number_value):
                raise TableError(f"{path}:{number}: {name} is not finite")
            table[name].append(number_value)
    return {name: np.array(values) if name not in ("device", "corner") else values
            for name, values in table.items()}


def curve(table, l_um, vds):
    lengths = np.unique(table["l_um"])
    if not np.any(np.isclose(lengths, l_um)):
        raise TableError(f"length {l_um} um not in table (has {', '.join(f'{x:g}' for x in lengths)})")
    drains = np.unique(table["vds"])
    if not np.any(np.isclose(drains, vds)):
        raise TableError(f"vds {vds} V not in table (has {', '.join(f'{x:g}' for x in drains)})")
    mask = np.isclose(table["l_um"], l_um) & np.isclose(table["vds"], vds)
    order = np.argsort(table["vgs"][mask])
    return {name: table[name][mask][order] for name in COLUMNS[4:]}


def at_gm_id(table, l_um, vds, gm_id):
    """Interpolates every column at a gm/ID on the strong-inversion side of the peak."""
    points = curve(table, l_um, vds)
    peak = int(np.argmax(points["gm_id"]))
    falling = {name: values[peak:] for name, values in points.items()}
    if not falling["gm_id"][-1] <= gm_id <= falling["gm_id"][0]:
        raise TableError(f"gm/ID {gm_id} outside {falling['gm_id'][-1]:.3g} to {falling['gm_id'][0]:.3g}"
                         f" at l={l_um}, vds={vds}")
    key = falling["gm_id"][::-1]
    return {name: float(np.interp(gm_id, key, values[::-1])) for name, values in falling.items()}


def table_path(device, corner):
    return TABLE_DIR / f"{device}_{corner}.csv"


def headroom_stack():
    corner = "ss_cold"
    supply = 1.62
    common_mode = 0.8
    tail_minimum = 0.15
    output_low, output_high = 0.55, 1.05
    pair_current = 100e-6
    pair_length = 0.5
    cross_length = 0.5

    pair = load_table(table_path("nfet_01v8_lvt", corner))
    cross = load_table(table_path("pfet_01v8_lvt", corner))
    lines = [f"headroom stack at {corner} ({supply} V, -40 C), vds 0.4 V tables, body effect not included",
             f"{'item':<48}{'value':>8}{'limit':>8}{'margin':>8}"]

    def row(item, value, limit=None):
        if limit is None:
            lines.append(f"{item:<48}{value:>8.3f}{'-':>8}{'-':>8}")
        else:
            lines.append(f"{item:<48}{value:>8.3f}{limit:>8.3f}{value - limit:>8.3f}")

    for gm_id in (12.0, 15.0):
        point = at_gm_id(pair, pair_length, 0.4, gm_id)
        tail = common_mode - point["vgs"]
        lines.append(f"input pair nfet_01v8_lvt l={pair_length} at gm/ID {gm_id:g}, "
                     f"{pair_current * 1e6:.0f} uA (w {pair_current / point['id_per_um']:.1f} um)")
        row("  vgs", point["vgs"])
        row("  tail vds (vcm - vgs)", tail, tail_minimum)
        row(f"  pair vds at output {output_low} V, against 2/(gm/ID)", output_low - tail, 2.0 / gm_id)

    lines.append(f"input pair gm/ID that leaves the tail {tail_minimum} V")
    for length in DEVICES["nfet_01v8_lvt"][1]:
        points = curve(pair, length, 0.4)
        gm_id = float(np.interp(common_mode - tail_minimum, points["vgs"], points["gm_id"]))
        row(f"  l={length:g}", gm_id)

    row(f"pmos current source vsd at output {output_high} V", supply - output_high, 0.2)

    for gm_id in (8.0, 12.0):
        point = at_gm_id(cross, cross_length, 0.4, gm_id)
        lines.append(f"cross pair pfet_01v8_lvt l={cross_length} at gm/ID {gm_id:g}, gate at vcm")
        row("  vsg", point["vgs"])
        row("  degeneration drop left (vdd - vcm - vsg)", supply - common_mode - point["vgs"], 0.0)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctdsm.gmid",
                                     description="Build the gm/ID tables in build/gmid/.")
    parser.add_argument("--stack", action="store_true", help="print the headroom stack at ss_cold from the tables")
    arguments = parser.parse_args(argv)
    try:
        if arguments.stack:
            print(headroom_stack())
            return 0
        for path in build_tables():
            print(path.relative_to(ROOT))
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
