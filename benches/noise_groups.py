import os
import re
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

from rf.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
KIT_PREFIX = "sky130_fd_pr__"


class Device(NamedTuple):
    name: str
    nets: tuple
    model: str


class Group(NamedTuple):
    """Summed output noise of the instances that make one schematic device."""

    name: str
    share: float
    count: int
    density: float  # V/sqrt(Hz)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _device(line):
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        if len(words) < 3:
            raise MeasurementError(f"instance with no nets or no subcircuit: {line!r}")
        return Device(words[0].lower(), tuple(w.lower() for w in words[1:-1]), words[-1].lower())
    if kind in "rcl":
        if len(words) < 3:
            raise MeasurementError(f"element with fewer than two nets: {line!r}")
        return Device(words[0].lower(), tuple(w.lower() for w in words[1:3]), kind)
    if kind in "mdq":
        if len(words) < 4:
            raise MeasurementError(f"device with too few nets: {line!r}")
        return Device(words[0].lower(), tuple(w.lower() for w in words[1:-1]), words[-1].lower())
    return Device(words[0].lower(), tuple(w.lower() for w in words[1:3]), kind)


def read_netlist(text):
    """Subcircuits by name, each a dict of its devices by instance name, and the top level's devices."""
    subckts, top, current, control = {}, {}, None, False
    for line in _logical_lines(text):
        word = line.split()[0].lower()
        if word in (".control", ".endc"):
            control = word == ".control"
        elif control:
            continue
        elif word == ".subckt":
            parts = line.split()
            if len(parts) < 2:
                raise MeasurementError(f"subcircuit with no name: {line!r}")
            current = subckts.setdefault(parts[1].lower(), {})
        elif word == ".ends":
            current = None
        elif word.startswith("."):
            continue
        else:
            device = _device(line)
            (top if current is None else current)[device.name] = device
    return subckts, top


def _signature(device):
    """Model and nets, with a MOS's drain and source and a two-terminal part's ends in either order."""
    nets = device.nets
    if device.model.startswith(KIT_PREFIX) and ("fet" in device.model) and len(nets) == 4:
        return device.model, (frozenset(nets[0::2]), nets[1], nets[3])
    if len(nets) >= 2:
        return device.model, (frozenset(nets[:2]),) + nets[2:]
    return device.model, nets


def _common_prefix(names):
    prefix = os.path.commonprefix(sorted(names))
    return prefix.rstrip("_") or sorted(names)[0]


def schematic_names(devices):
    """Label of each device: the common prefix of the devices with its model and nets (XM1_1..XM1_12 are XM1)."""
    together = defaultdict(list)
    for device in devices.values():
        together[_signature(device)].append(device.name)
    return {signature: _common_prefix(names) for signature, names in together.items()}


def device_labels(names, netlist_text, schematics=None):
    """Group label for every noise contributor name, such as m.xdut.xcascode.x12.msky130_fd_pr__nfet_01v8.

    The instance path is resolved through the netlist that ran. A device of an extracted cell takes the
    name of the schematic device (from schematics, a dict of subcircuit name to netlist text) with the same
    model and nets; elsewhere a device keeps its own name, less an instance suffix such as _3.
    """
    subckts, top = read_netlist(netlist_text)
    drawn = {}
    for cell, text in (schematics or {}).items():
        found, _ = read_netlist(text)
        if cell.lower() not in found:
            raise MeasurementError(f"schematic of {cell} holds no subcircuit {cell}")
        drawn[cell.lower()] = schematic_names(found[cell.lower()])

    labels = {}
    for name in names:
        # ngspice writes a top-level element bare (rbias) and others with a type and a path (r.xboard.r2)
        parts = name.lower().split(".")
        if len(parts) == 1:
            parts = ["", parts[0]]

        # Walk down to the first instance of a kit device or to a plain element.
        scope, where, cell, device = top, [], None, None
        for step in parts[1:]:
            found = scope.get(step)
            if found is None:
                raise MeasurementError(f"{name}: no instance {step!r} in {cell or 'the top level'}")
            if found.model in subckts:
                where.append(step)
                cell = found.model
                scope = subckts[cell]
                continue
            device = found
            break
        if device is None:
            raise MeasurementError(f"{name}: the path ends on a subcircuit, not a device")

        signature = _signature(device)
        label = drawn.get(cell, {}).get(signature) or re.sub(r"_\d+$", "", device.name)
        labels[name] = ".".join(where + [label])
    return labels


def group_contributors(ranking, labels):
    """Sum the noise powers of contributions that carry the same label, largest first."""
    shares, powers, counts = defaultdict(float), defaultdict(float), defaultdict(int)
    for contribution in ranking:
        if contribution.name not in labels:
            raise MeasurementError(f"no group for noise contributor {contribution.name!r}")
        label = labels[contribution.name]
        shares[label] += contribution.share
        powers[label] += contribution.density ** 2
        counts[label] += 1
    return sorted((Group(label, shares[label], counts[label], powers[label] ** 0.5) for label in shares),
                  key=lambda group: (-group.share, group.name))


def format_groups(groups):
    width = max((len(group.name) for group in groups), default=6)
    lines = [f"{'device':<{width}}  instances  share  density (V/rtHz)"]
    for group in groups:
        lines.append(f"{group.name:<{width}}  {group.count:9d}  {100 * group.share:4.1f} %  {group.density:.3e}")
    return "\n".join(lines)


def run_netlist(folder):
    """Text of the deck that ran and the cells it included, from a sign-off run folder."""
    deck = Path(folder) / "run.sp"
    if not deck.exists():
        raise MeasurementError(f"no deck {deck}")
    text = deck.read_text()
    for included in re.findall(r"(?im)^\.include\s+(\S+)", text):
        path = Path(included) if Path(included).is_absolute() else Path(folder) / included
        if path.name == "cells.spice" or str(path).startswith(str(ROOT)):
            if not path.exists():
                raise MeasurementError(f"included file {path} is missing")
            text += "\n" + path.read_text()
    return text
