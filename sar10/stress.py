"""Largest terminal voltages of every MOSFET in the sampling switch, from a bench's saved nodes."""
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

CELL = "sar10_bootsw"
CELL_FILE = Path("cells") / f"{CELL}.spice"

THIN = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
THICK = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
PASSIVE = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
GROUND = {"0", "gnd"}
WINDOW_PREFIX = "window_"


class Device(NamedTuple):
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


class Peak(NamedTuple):
    volts: float
    where: str


def spice_lines(text):
    """Logical lines of a netlist, lower case, with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip().lower()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def positional(line):
    return [token for token in line.split() if "=" not in token]


def read_cell(text, cell=CELL):
    """Ports and MOSFETs of one subcircuit. Anything that is not a kit MOSFET or MIM fails."""
    ports = None
    devices = []
    for line in spice_lines(text):
        tokens = positional(line)
        if ports is None:
            if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
                ports = tokens[2:]
            continue
        if tokens[0] == ".ends":
            break
        if not tokens[0].startswith("x") or len(tokens) < 3:
            raise ValueError(f"{cell}: line not understood: {line!r}")
        model, nodes = tokens[-1], tokens[1:-1]
        if model in PASSIVE:
            continue
        if model not in THIN | THICK:
            raise ValueError(f"{cell}: unknown device {model} in {tokens[0]}")
        if len(nodes) != 4:
            raise ValueError(f"{cell}: {tokens[0]} has {len(nodes)} terminals, expected 4")
        devices.append(Device(tokens[0], model, *nodes))
    else:
        if ports is None:
            raise ValueError(f"no subcircuit {cell}")
        raise ValueError(f"{cell}: no .ends")
    if not devices:
        raise ValueError(f"{cell}: no MOSFETs")
    return ports, devices


def read_instances(text, cell=CELL):
    """Top-level instances of the cell in a bench deck, as (name, nodes). Line one is the title."""
    instances = []
    depth = 0
    in_control = False
    body = text.split("\n", 1)[1] if "\n" in text else ""
    for line in spice_lines(body):
        word = line.split()[0]
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not in_control and depth == 0 and word.startswith("x"):
            tokens = positional(line)
            if tokens[-1] == cell:
                instances.append((tokens[0], tokens[1:-1]))
    if not instances:
        raise ValueError(f"no instance of {cell} in the deck")
    return instances


def read_raw(path):
    """Vectors of an ngspice binary rawfile with real values, keyed by lower-case name.

    The scale must be time and strictly increase, and every value must be finite.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing; the deck did not write it")
    data = path.read_bytes()
    if not data.strip():
        raise ValueError(f"{path}: empty; the deck wrote no points")
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        if b"\nValues:\n" in data:
            raise ValueError(f"{path}: an ascii rawfile; write the nodes with the default binary filetype")
        raise ValueError(f"{path}: not an ngspice binary rawfile")
    header = data[:split].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith("\t"):
            parts = line.split()
            names.append(parts[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: no variable or point count") from error
    if count < 1 or len(set(names)) != count:
        raise ValueError(f"{path}: {len(set(names))} names for {count} variables")
    if points < 2:
        raise ValueError(f"{path}: {points} points, at least 2 needed")
    body = data[split + len(marker):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    if names[0] != "time":
        raise ValueError(f"{path}: the scale is {names[0]}, expected time")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        point, column = bad[0]
        raise ValueError(f"{path}: {names[column]} is not finite ({table[point, column]}) at point {point + 1}")
    falls = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if falls.size:
        point = falls[0] + 1
        raise ValueError(f"{path}: time does not increase at point {point + 1} "
                         f"({table[point - 1, 0]:.9e} s, then {table[point, 0]:.9e} s)")
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = table[:, index]
    return vectors


def bench_node(instance, ports, node):
    """Name of a cell node as the bench saves it, or None for ground."""
    name, nodes = instance
    if node in ports:
        node = nodes[ports.index(node)]
    elif node not in GROUND:
        node = f"{name}.{node}"
    return None if node in GROUND else node


def needed_nodes(instances, ports, devices):
    return {
        bench_node(instance, ports, getattr(device, terminal))
        for instance in instances
        for device in devices
        for terminal in ("drain", "gate", "source")
    } - {None}


def terminal_voltage(vectors, instance, ports, node):
    node = bench_node(instance, ports, node)
    if node is None:
        return None
    if node not in vectors:
        raise ValueError(f"node {node} of {instance[0]} was not saved")
    return vectors[node]


def device_stress(vectors, instance, ports, device):
    """|Vgs|, |Vgd| and |Vds| of one device over time."""
    length = len(vectors["time"])
    volts = {}
    for terminal in ("drain", "gate", "source"):
        wave = terminal_voltage(vectors, instance, ports, getattr(device, terminal))
        volts[terminal] = np.zeros(length) if wave is None else wave
    return {
        "vgs": np.abs(volts["gate"] - volts["source"]),
        "vgd": np.abs(volts["gate"] - volts["drain"]),
        "vds": np.abs(volts["drain"] - volts["source"]),
    }


def windows_of(vectors):
    """Whole run as "max", then every window_* mask the deck wrote, in its order."""
    windows = {"max": np.ones(len(vectors["time"]), dtype=bool)}
    for name, values in vectors.items():
        if name.startswith(WINDOW_PREFIX):
            mask = values > 0.5
            if not mask.any():
                raise ValueError(f"window {name} is empty")
            windows[name[len(WINDOW_PREFIX):]] = mask
    return windows


def stress(vectors, instances, ports, devices):
    """Largest stress of each oxide, keyed (oxide, kind) over the whole run and (oxide, window)."""
    if "time" not in vectors:
        raise ValueError("no time vector")
    time = vectors["time"]
    windows = windows_of(vectors)
    worst = {}

    def keep(key, volts, where):
        if key not in worst or volts > worst[key].volts:
            worst[key] = Peak(volts, where)

    for instance in instances:
        for device in devices:
            oxide = "5v" if device.model in THICK else "1v8"
            for kind, wave in device_stress(vectors, instance, ports, device).items():
                for window, mask in windows.items():
                    index = int(np.argmax(np.where(mask, wave, -1.0)))
                    where = f"{instance[0]}.{device.name} {kind} at {time[index] * 1e6:.3f} us"
                    keep((oxide, window), float(wave[index]), where)
                    if window == "max":
                        keep((oxide, kind), float(wave[index]), where)
    return worst


def report(deck, raw, cell_file=CELL_FILE):
    """Figure lines, thin oxide first, each followed by the device and instant that set it."""
    ports, devices = read_cell(Path(cell_file).read_text())
    instances = read_instances(Path(deck).read_text())
    for name, nodes in instances:
        if len(nodes) != len(ports):
            raise ValueError(f"{name} has {len(nodes)} nodes, {CELL} has {len(ports)} ports")
    vectors = read_raw(raw)
    missing = needed_nodes(instances, ports, devices) - set(vectors)
    if missing:
        raise ValueError(f"{raw}: nodes not saved: {' '.join(sorted(missing))}")
    worst = stress(vectors, instances, ports, devices)

    keys = ["vgs", "vgd", "vds", *windows_of(vectors)]
    lines = []
    for oxide, prefix in (("1v8", "stress"), ("5v", "stress_5v")):
        for key in keys:
            if (oxide, key) in worst:
                peak = worst[oxide, key]
                lines.append(f"{prefix}_{key}_v = {peak.volts:.4f}")
                lines.append(f"  largest {oxide} {key}: {peak.where}")
    return lines


def main(argv):
    if len(argv) != 2:
        raise ValueError("usage: python3 -m sar10.stress DECK RAWFILE (rawfile in $SIGNOFF_DIR)")
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[1]
    for line in report(argv[0], raw):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
