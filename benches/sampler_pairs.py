"""Largest voltage across any terminal pair of the sampler devices, from a stress run's waveforms."""

import os
import re
import sys
from pathlib import Path

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MOS_TERMINALS = ("drain", "gate", "source", "bulk")
CAPACITOR_MODELS = ("cap_cmim",)
# cparasitic is an estimated wire load over field oxide, not a device, so it carries no limit
WIRE_MODELS = ("cparasitic",)
WELL_MODELS = ("isolbox",)
GROUND = "0"


class BadRun(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file with one real plot, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BadRun(f"{path}: no binary data")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            for entry in header[index + 1:]:
                parts = entry.split()
                if len(parts) >= 2 and parts[0].isdigit():
                    names.append(parts[1].lower())
            break
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise BadRun(f"{path}: header without variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise BadRun(f"{path}: complex plot")
    if len(names) != count:
        raise BadRun(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points or points == 0:
        raise BadRun(f"{path}: data cut short")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    vectors = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match[1] if match else name] = values[:, column]
    return vectors


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def words_of(line):
    """Net and model words of an instance line, without parameters."""
    return [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]


def read_subcircuits(text):
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = words_of(line)
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subcircuits[current] = {"ports": [word.lower() for word in words[2:]], "devices": []}
        elif head == ".ends":
            current = None
        elif current and not head.startswith("."):
            subcircuits[current]["devices"].append(words)
    return subcircuits


def top_instances(text):
    """Instance lines of the deck outside any subcircuit, by lower-case name."""
    instances, depth = {}, 0
    for line in logical_lines(text):
        words = words_of(line)
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head.startswith("x"):
            instances[head] = [word.lower() for word in words[1:]]
    return instances


def devices_of(instance, connection, subcircuit, only_ports=()):
    """Devices of one instance as (name, kind, [(terminal, net)], required nets), nets named as saved.

    With only_ports, a device counts only if it touches one of those ports, and only its
    pairs that include one of them.
    """
    ports = subcircuit["ports"]
    nets = connection[:-1]
    if len(nets) != len(ports):
        raise BadRun(f"{instance}: {len(nets)} nets for {len(ports)} ports")
    outside = dict(zip(ports, nets))
    wanted = {port.lower() for port in only_ports}
    devices = []
    for words in subcircuit["devices"]:
        name = words[0].lower()
        if name.startswith("c"):
            kind, terminals = "capacitor", ("plus", "minus")
            local = words[1:3]
        elif not name.startswith("x"):
            raise BadRun(f"{instance}.{name}: unknown device")
        else:
            model = words[-1].lower()
            if model in MOS_MODELS:
                kind, terminals = "mos", MOS_TERMINALS
            elif model in CAPACITOR_MODELS:
                kind, terminals = "capacitor", ("plus", "minus")
            elif model in WIRE_MODELS:
                continue
            elif model in WELL_MODELS:
                kind, terminals = "well", ("substrate", "ring", "well")
            else:
                raise BadRun(f"{instance}.{name}: unknown device {model}")
            local = words[1:1 + len(terminals)]
        if len(local) != len(terminals):
            raise BadRun(f"{instance}.{name}: {len(local)} nets for {len(terminals)} terminals")
        local = [net.lower() for net in local]
        if wanted and not wanted & set(local):
            continue
        mapped = [outside.get(net, f"{instance}.{net}") for net in local]
        required = {outside[port] for port in wanted if port in outside} or None
        devices.append((f"{instance}.{name}", kind, list(zip(terminals, mapped)), required))
    return devices


def vector(vectors, net):
    if net == GROUND:
        return None
    if net not in vectors:
        raise BadRun(f"net {net} was not saved")
    return vectors[net]


def span(vectors, net_a, net_b):
    """Largest |v(a) - v(b)| over the run, and the index of the point where it occurs."""
    a, b = vector(vectors, net_a), vector(vectors, net_b)
    if a is None and b is None:
        return 0.0, 0
    difference = np.abs((a if a is not None else 0) - (b if b is not None else 0))
    index = int(np.argmax(difference))
    return float(difference[index]), index


def spans(vectors, devices):
    """Every terminal pair of every MOS and capacitor, and every well junction, largest first."""
    pairs, junctions = [], []
    for name, kind, terminals, required in devices:
        if kind == "well":
            named = dict(terminals)
            for low, high in (("substrate", "ring"), ("well", "ring")):
                value, index = span(vectors, named[low], named[high])
                junctions.append((value, index, name, f"{low}-{high}", named[low], named[high]))
            continue
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                (term_a, net_a), (term_b, net_b) = terminals[first], terminals[second]
                if required and not required & {net_a, net_b}:
                    continue
                value, index = span(vectors, net_a, net_b)
                pairs.append((value, index, name, f"{term_a}-{term_b}", net_a, net_b))
    pairs.sort(key=lambda item: -item[0])
    junctions.sort(key=lambda item: -item[0])
    return pairs, junctions


def pmos_wells(vectors, devices, models):
    """n-well of each PMOS against the substrate."""
    junctions = []
    for name, kind, terminals, required in devices:
        if kind == "mos" and not required and models.get(name, "").endswith("pmos"):
            bulk = dict(terminals)["bulk"]
            value, index = span(vectors, GROUND, bulk)
            junctions.append((value, index, name, "substrate-nwell", GROUND, bulk))
    return junctions


def collect(deck_text, cells_text, vectors, selections):
    subcircuits = read_subcircuits(cells_text)
    instances = top_instances(deck_text)
    devices, models = [], {}
    for selection in selections:
        instance, _, filter_text = selection.partition(":")
        instance = instance.lower()
        if instance not in instances:
            raise BadRun(f"instance {instance} is not in the deck")
        connection = instances[instance]
        cell = connection[-1]
        if cell not in subcircuits:
            raise BadRun(f"subcircuit {cell} of {instance} is not in the netlist")
        only = [port for port in filter_text.split(",") if port]
        found = devices_of(instance, connection, subcircuits[cell], only)
        if not found:
            raise BadRun(f"{selection}: no device")
        devices += found
        for words in subcircuits[cell]["devices"]:
            models[f"{instance}.{words[0].lower()}"] = words[-1].lower()
    if "time" not in vectors:
        raise BadRun("the run has no time vector")
    pairs, junctions = spans(vectors, devices)
    junctions = sorted(junctions + pmos_wells(vectors, devices, models), key=lambda item: -item[0])
    return pairs, junctions


def describe(item, time):
    value, index, name, pair, net_a, net_b = item
    return f"{name} {pair} ({net_a} against {net_b}), {value:.6g} V at {time[index] * 1e9:.3f} ns"


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(argv) < 2:
        raise BadRun("usage: sampler_pairs.py RAW INSTANCE[:PORT,PORT] ...")
    raw, selections = folder / argv[0], argv[1:]
    vectors = read_raw(raw)
    deck = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    pairs, junctions = collect(deck, cells, vectors, selections)
    if not pairs:
        raise BadRun("no terminal pair")
    time = vectors["time"]
    print(f"max_terminal_v = {pairs[0][0]:.6g}")
    print("largest span: " + describe(pairs[0], time))
    for item in pairs[1:8]:
        print("next: " + describe(item, time))
    if junctions:
        print(f"well_junction_v = {junctions[0][0]:.6g}")
        print("largest junction: " + describe(junctions[0], time))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BadRun, OSError) as error:
        print(f"sampler_pairs: {error}", file=sys.stderr)
        sys.exit(1)
