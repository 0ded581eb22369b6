"""Block runs for the model: ngspice decks through the corner's header and netlist, and what they print."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BlockRunError(RuntimeError):
    pass


def environment():
    """(header, netlist, folder) of the corner and sample that signoff set."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"{', '.join(missing)} not set: run through signoff, or give the files")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BlockRunError(f"{path} does not exist")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    return header, netlist, folder


def write_deck(body, path, header, netlist, params=None, temperature=None):
    """The deck at body with the corner's header and netlist included and the project's paths made absolute. A
    temperature given here replaces the header's, as ngspice takes the last .temp line."""
    lines = Path(body).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BlockRunError(f"{body} has no title line")
    given = set(params or {}) | {"vdd"}
    kept = []
    for line in lines[1:]:
        names = re.findall(r"(\w+)\s*=", line) if line.lower().startswith(".param") else []
        if names and all(name in given for name in names):
            continue
        kept.append(line)
    rest = "\n".join(kept)
    rest = rest.replace("../circuits/", f"{ROOT}/circuits/").replace("$ROOT", str(ROOT))
    text = [lines[0], f".include {header}", f".include {netlist}"]
    if temperature is not None:
        text.append(f".temp {temperature:g}")
    text += [f".param {name}={value}" for name, value in (params or {}).items()]
    Path(path).write_text("\n".join(text) + "\n" + rest + "\n")


def run(body, name, folder, header, netlist, params=None, timeout=1800, temperature=None):
    """Runs the deck in folder as NAME.sp and returns the figures that it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    write_deck(body, deck, header, netlist, params, temperature)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BlockRunError(f"{deck} ran past {timeout} s") from error
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Transient solution failed", text, re.M | re.I):
        tail = "\n".join(text.splitlines()[-15:])
        raise BlockRunError(f"{deck} failed (exit {result.returncode}):\n{tail}\n{result.stderr[-2000:]}")
    return figures(text)


def figures(text):
    """Every 'name = number' line, the last of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError(f"{where} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def read_table(path, columns):
    """A wrdata file with a header of vector names: each named column as an array (complex columns as complex)."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockRunError(f"{path} holds no data")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BlockRunError(f"{path} has an unreadable line: {error}") from error
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path} has ragged or non-finite data")
    names = lines[0].split()
    if len(names) != data.shape[1]:
        raise BlockRunError(f"{path} has {len(names)} names over {data.shape[1]} columns")
    frequency = data[:, 0]
    # wrdata names a complex vector's real and imaginary columns alike
    paired = (len(names) - 1) % 2 == 0 and all(names[k] == names[k + 1] for k in range(1, len(names), 2))
    if paired and len(names) == 1 + 2 * columns:
        return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]
    if not paired and len(names) == 1 + columns:
        return frequency, [data[:, 1 + k] for k in range(columns)]
    raise BlockRunError(f"{path} has columns {' '.join(names)} where {columns} vectors were expected")
