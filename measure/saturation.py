#!/usr/bin/env python3
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RAILS = {"vdd", "vss"}
BALANCE = 0.05  # a pair beyond this gate difference is steered by design
ACTIVE = 0.2  # share of its largest current that a device must carry to count


class Parser(argparse.ArgumentParser):
    # Raise instead of printing usage, so a bad option still gives one line on stderr
    def error(self, message):
        raise ValueError(message)


@dataclass
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current]["lines"].append(words)
    return subcircuits


def flatten(subcircuits, cell, prefix="", nets=None):
    # MOS devices of cell with their nets, subcircuits expanded; names as ngspice gives them
    if cell not in subcircuits:
        raise ValueError(f"the netlist has no .subckt {cell}")
    nets = nets or {}
    devices = []
    for words in subcircuits[cell]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        model = nodes.pop()
        local = [nets.get(node, prefix + node) for node in nodes]
        instance = prefix + words[0].lower()
        if model.endswith("_nmos") or model.endswith("_pmos"):
            if len(local) != 4:
                raise ValueError(f"{instance}: a MOS device needs four nodes, found {len(local)}")
            drain, gate, source, bulk = local
            devices.append(Device(f"{instance}.n{model}", model[-4], drain, gate, source, bulk))
        elif model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(ports) != len(local):
                raise ValueError(f"{instance}: {len(local)} nodes for the {len(ports)} ports of {model}")
            devices += flatten(subcircuits, model, instance + ".", dict(zip(ports, local)))
    return devices


def read_devices(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the netlist: {error}") from error
    devices = flatten(read_subcircuits(text), cell)
    if not devices:
        raise ValueError(f"{path}: {cell} holds no MOS device")
    return devices


# ROLES
def source_of(device):
    # Magic writes drain and source in either order, so the source is the terminal
    # tied to the bulk, or else the device's own rail
    rail = "vdd" if device.polarity == "p" else "vss"
    for candidate in (device.bulk, rail):
        if candidate in (device.drain, device.source):
            other = device.source if candidate == device.drain else device.drain
            return candidate, other
    return None, None


def classify(devices):
    # tails, mirrors and sinks hang from their rail on an analog gate; a pair shares its
    # source with a device on another analog gate; a cascode sits on a pair's drain
    ends = {device.name: source_of(device) for device in devices}
    rail = {"n": "vss", "p": "vdd"}

    inverters = set()
    for n in devices:
        if n.polarity != "n" or ends[n.name][0] != "vss":
            continue
        for p in devices:
            if p.polarity == "p" and ends[p.name][0] == "vdd" and p.gate == n.gate and ends[p.name][1] == ends[n.name][1]:
                inverters.update({n.name, p.name})
    digital = set(RAILS)
    for device in devices:
        if device.name in inverters:
            digital.update({device.gate, ends[device.name][1]})

    roles = {}
    candidates = []
    for device in devices:
        source, drain = ends[device.name]
        if device.drain == device.source or device.name in inverters or device.gate in digital:
            continue
        if source == rail[device.polarity]:
            roles[device.name] = ("source", None)
        elif source is not None:
            candidates.append(device)
    for device in candidates:
        source, drain = ends[device.name]
        partners = [other for other in candidates
                    if other.polarity == device.polarity and ends[other.name][0] == source
                    and ends[other.name][1] != drain and other.gate != device.gate]
        if partners:
            roles[device.name] = ("pair", partners[0].name)

    pairs_by_drain = {}
    pairs_by_source = {}
    for name, (kind, _) in roles.items():
        if kind == "pair":
            pairs_by_drain.setdefault(ends[name][1], name)
            pairs_by_source.setdefault(ends[name][0], name)
    for name, (kind, _) in list(roles.items()):
        fed = pairs_by_source.get(ends[name][1])
        loaded = pairs_by_drain.get(ends[name][1])
        if kind == "source" and fed:
            roles[name] = ("tail", fed)
        elif kind == "source" and loaded:
            roles[name] = ("load", loaded)
    for device in devices:
        source, drain = ends[device.name]
        if device.name in roles or device.drain == device.source or source is None:
            continue
        below = pairs_by_drain.get(source)
        if below and below in roles and next(d for d in devices if d.name == below).polarity == device.polarity:
            roles[device.name] = ("cascode", below)
    return roles


# OPERATING POINTS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_instants(path, parameters=("vds", "vdss", "ids", "vgs")):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the operating points: {error}") from error
    instants = []
    device = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "instant":
            if len(words) % 2:
                raise ValueError(f"{path}:{number}: garbled instant line")
            fields = dict(zip(words[::2], words[1::2]))
            try:
                header = {key: float(value) for key, value in fields.items()}
            except ValueError as error:
                raise ValueError(f"{path}:{number}: garbled instant line") from error
            instants.append({"header": header, "devices": {}})
            device = None
        elif line.endswith(":") and len(words) == 1:
            if not instants:
                raise ValueError(f"{path}:{number}: device before the first instant")
            device = words[0][:-1].lower()
            instants[-1]["devices"][device] = {}
        elif words[0] in parameters:
            if device is None or len(words) != 2:
                raise ValueError(f"{path}:{number}: garbled value line: {line.strip()}")
            # ngspice prints question marks for a parameter the device does not have
            if re.fullmatch(r"\?+", words[1]):
                continue
            if not re.fullmatch(NUMBER, words[1]):
                raise ValueError(f"{path}:{number}: garbled value line: {line.strip()}")
            instants[-1]["devices"][device][words[0]] = float(words[1])
        elif words[0] == "model":
            continue
        else:
            raise ValueError(f"{path}:{number}: unexpected line: {line.strip()}")
    if not instants:
        raise ValueError(f"{path}: no instant")
    return instants


# MARGINS
HEADER = {"time", "clock", "supply"}


def outputs_of(device, devices, roles):
    # the drain of a pair device, or of the cascode above it
    drain = source_of(device)[1]
    for other in devices:
        if roles.get(other.name, ("",))[0] == "cascode" and source_of(other)[0] == drain:
            return source_of(other)[1]
    return drain


def margins(devices, roles, instants, instance, supply):
    # each counted device's smallest vds - vdss in track and in hold, with its time
    names = sorted(roles)
    rows = {name: index for index, name in enumerate(names)}
    values = np.full((4, len(names), len(instants)), np.nan)
    for column, instant in enumerate(instants):
        for name in names:
            found = instant["devices"].get(f"n.{instance}.{name}")
            if found is None:
                raise ValueError(f"no operating point for {instance}.{name} at instant {column}")
            for layer, key in enumerate(("vds", "vdss", "ids", "vgs")):
                if key not in found:
                    raise ValueError(f"{instance}.{name} has no {key} at instant {column}")
                values[layer, rows[name], column] = found[key]
    vds, vdss, ids, vgs = (np.abs(layer) for layer in values)
    margin = vds - vdss

    counted = ids >= ACTIVE * ids.max(axis=1, keepdims=True)
    counted &= ids.max(axis=1, keepdims=True) > 0
    # A pair counts while the latch nets on its outputs, or else on its gates, are within
    # BALANCE of each other, since a latch that has decided drives its pairs into triode by
    # design. Its cascodes and its tail go with it. A pair on no printed net always counts.
    printed = {key: np.array([instant["header"].get(key, np.nan) for instant in instants])
               for key in set().union(*(instant["header"] for instant in instants)) - HEADER}
    by_name = {device.name: device for device in devices}
    for name, (kind, link) in roles.items():
        pair = name if kind == "pair" else link
        if pair is None:
            continue
        sides = [by_name[pair], by_name[roles[pair][1]]]
        outputs = [outputs_of(side, devices, roles) for side in sides]
        gates = [side.gate for side in sides]
        for first, second in (outputs, gates):
            if first in printed and second in printed:
                counted[rows[name]] &= np.abs(printed[first] - printed[second]) < BALANCE
                break

    clock = np.array([instant["header"]["clock"] for instant in instants])
    phases = {"track": clock > 0.9 * supply, "hold": clock < 0.1 * supply}
    worst = {}
    for phase, mask in phases.items():
        usable = counted & mask[np.newaxis, :]
        if not usable.any():
            raise ValueError(f"no counted device at any instant in {phase}")
        masked = np.where(usable, margin, np.inf)
        worst[phase] = (masked.min(axis=1), masked.argmin(axis=1))
    times = np.array([instant["header"]["time"] for instant in instants])
    return [(by_name[name], roles[name][0], {phase: (worst[phase][0][row], times[worst[phase][1][row]])
                                              for phase in phases})
            for row, name in enumerate(names)]


def label(device, kind):
    source, drain = source_of(device)
    return f"{kind} {device.polarity}mos drain {drain} gate {device.gate} source {source}"


def main(argv=None):
    parser = Parser(description="saturation margins of a slice from the operating points that the deck wrote")
    parser.add_argument("--instance", default="x7", help="instance of the slice in the deck")
    parser.add_argument("--cell", default="comparator")
    parser.add_argument("--points", default="ops.txt", help="file of operating points in the run folder")

    try:
        args = parser.parse_args(argv)
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise ValueError("SIGNOFF_DIR is not set")
        folder = Path(run_dir)
        devices = read_devices(folder / "cells.spice", args.cell)
        roles = classify(devices)
        kinds = [kind for kind, _ in roles.values()]
        for needed in ("source", "tail", "pair"):
            if needed not in kinds:
                raise ValueError(f"{args.cell}: no device classed as a {needed}")
        instants = read_instants(folder / args.points)
        supplies = {instant["header"].get("supply") for instant in instants}
        if None in supplies or len(supplies) != 1:
            raise ValueError("every instant must give the same supply")
        table = margins(devices, roles, instants, args.instance.lower(), supplies.pop())
    except ValueError as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1

    counts = {kind: kinds.count(kind) for kind in ("source", "tail", "load", "pair", "cascode")}
    print(f"devices of {args.cell}: {len(devices)}; counted: " + ", ".join(f"{n} {k}" for k, n in counts.items())
          + f"; {len(instants)} instants")

    # fingers of one device share a line
    groups = {}
    for device, kind, phases in table:
        entry = groups.setdefault(label(device, kind), {"track": (np.inf, 0.0, ""), "hold": (np.inf, 0.0, "")})
        for phase, (value, time) in phases.items():
            if value < entry[phase][0]:
                entry[phase] = (value, time, device.name.rsplit(".", 1)[0])
    for text, entry in sorted(groups.items()):
        shown = " ".join(f"{phase} {1000 * entry[phase][0]:.1f}" if np.isfinite(entry[phase][0])
                         else f"{phase} -" for phase in ("track", "hold"))
        print(f"margin mV: {shown}: {text}")

    figures = {}
    for phase in ("track", "hold"):
        text, entry = min(groups.items(), key=lambda item: item[1][phase][0])
        value, time, name = entry[phase]
        figures[phase] = 1000 * value
        print(f"worst in {phase}: {args.instance.lower()}.{name}, {text}, at {1e9 * time:.3f} ns")
    print(f"track_margin_mv = {figures['track']:.3f}")
    print(f"hold_margin_mv = {figures['hold']:.3f}")
    print(f"saturation_margin_mv = {min(figures.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
