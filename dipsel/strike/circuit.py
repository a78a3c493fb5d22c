import re
from dataclasses import dataclass
from pathlib import Path

from dipsel.pulse.bench import read_subcircuit


class StrikeError(RuntimeError):
    pass


# DEVICES

@dataclass(frozen=True)
class Device:
    name: str
    kind: str      # "p" or "n"
    drain: str     # lower-case nets
    gate: str
    source: str


@dataclass(frozen=True)
class Circuit:
    name: str
    source: Path
    ports: tuple
    nets: frozenset   # lower-case, ports included
    devices: tuple    # transistors only


TWO_TERMINALS = "crld"
KINDS = {"pfet": "p", "pmos": "p", "nfet": "n", "nmos": "n"}


def kind_of(model):
    found = {kind for word, kind in KINDS.items() if word in model.lower()}
    return found.pop() if len(found) == 1 else None


def elements(subcircuit):
    """Element lines of a subcircuit as (line number in the block, words), continuations joined."""
    joined = []
    for number, line in enumerate(subcircuit.lines, 1):
        text = line.strip()
        if not text or text.startswith("*") or text.startswith("$"):
            continue
        if text.startswith("+"):
            joined[-1][1].append(text[1:])
        else:
            joined.append((number, [text]))

    # The header and .ends are the first and last entries; any other control line is refused.
    found = []
    for number, parts in joined[1:-1]:
        words = re.sub(r"\s*=\s*", "=", " ".join(parts)).split()
        if words[0].startswith("."):
            raise StrikeError("%s: line %d of %s is a control line inside the subcircuit: '%s'"
                              % (subcircuit.source, number, subcircuit.name, " ".join(words)))
        found.append((number, words))
    return found


def read_circuit(path, cell):
    """Nets and transistors of the flat subcircuit cell in a CDL or SPICE netlist."""
    subcircuit = read_subcircuit(path, cell)
    if subcircuit is None:
        raise StrikeError("%s holds no subcircuit %s" % (path, cell))
    nets = {port.lower() for port in subcircuit.ports}
    devices = []
    for number, words in elements(subcircuit):
        letter = words[0][0].lower()
        terminals = [word.lower() for word in words[1:] if "=" not in word]
        where = "%s line %d of %s" % (subcircuit.source, number, cell)
        if letter in TWO_TERMINALS and len(terminals) >= 2:
            nets.update(terminals[:2])
        elif letter in "xm" and len(terminals) >= 2:
            *connected, model = terminals
            nets.update(connected)
            kind = kind_of(model)
            if kind is None and letter == "m":
                raise StrikeError("%s: transistor %s of model %s is neither p nor n" % (where, words[0], model))
            if kind is not None:
                if len(connected) != 4:
                    raise StrikeError("%s: transistor %s has %d terminals, not 4" % (where, words[0],
                                                                                   len(connected)))
                devices.append(Device(words[0], kind, connected[0], connected[1], connected[2]))
        else:
            raise StrikeError("%s: cannot read '%s'" % (where, " ".join(words)))
    return Circuit(cell, subcircuit.source, tuple(subcircuit.ports), frozenset(nets), tuple(devices))


def port(circuit, name):
    """A port of the circuit as it spells it, matched without case."""
    for candidate in circuit.ports:
        if candidate.lower() == name.lower():
            return candidate
    raise StrikeError("%s in %s has no port %s" % (circuit.name, circuit.source, name))


def require_nets(circuit, nodes):
    for node in nodes:
        if node.lower() not in circuit.nets:
            raise StrikeError("storage node %s is no net of %s in %s" % (node, circuit.name, circuit.source))


# GATE CONNECTIONS

def pulls(circuit, kind, supply):
    """Gates of the devices of one kind that join each net to supply, keyed by that net."""
    supply = supply.lower()
    found = {}
    for device in circuit.devices:
        if device.kind != kind:
            continue
        if device.source == supply:
            found.setdefault(device.drain, set()).add(device.gate)
        elif device.drain == supply:
            found.setdefault(device.source, set()).add(device.gate)
    return found


@dataclass(frozen=True)
class Pair:
    low: str          # node at 0, struck on its p drain
    high: str         # node at 1, struck on its n drain
    sensitive: bool


def adjacent_pairs(circuit, ring, values):
    """Every pair of ring neighbours at opposite values, from the node at 0 to the node at 1.
    A pair is sensitive where the node at 0 gates the pfet of the node at 1 and that node gates
    the nfet of the node at 0; the others are controls."""
    ups = pulls(circuit, "p", port(circuit, "VPWR"))
    downs = pulls(circuit, "n", port(circuit, "VGND"))
    pairs = []
    for index, first in enumerate(ring):
        second = ring[(index + 1) % len(ring)]
        if values[first] == values[second]:
            continue
        low, high = (first, second) if values[first] == 0 else (second, first)
        sensitive = low.lower() in ups.get(high.lower(), ()) and high.lower() in downs.get(low.lower(), ())
        pairs.append(Pair(low, high, sensitive))
    return pairs


def same_value_pairs(ring):
    """Nodes of a ring an even number of places apart, which always hold the same value."""
    return [(ring[i], ring[j]) for i in range(len(ring)) for j in range(i + 1, len(ring)) if (j - i) % 2 == 0]
