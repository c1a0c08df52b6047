"""Wiring capacitance of an extracted netlist, per net and between pairs of nets."""

import re
from collections import defaultdict

VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(RuntimeError):
    pass


def farads(text):
    match = VALUE.match(text)
    suffix = match.group(2).lower() if match else None
    if suffix not in SCALE:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[suffix]


class Wiring:
    """Capacitors of one subcircuit, in fF, with net names in upper case."""

    def __init__(self, ports, couplings):
        self.couplings = couplings
        self.nets = set(ports)
        self.totals = defaultdict(float)
        for (first, second), value in couplings.items():
            self.nets |= {first, second}
            self.totals[first] += value
            self.totals[second] += value

    def _known(self, net):
        name = net.upper()
        if name not in self.nets:
            raise WiringError(f"net {net} is not in the extracted netlist")
        return name

    def total(self, net):
        name = self._known(net)
        if name not in self.totals:
            raise WiringError(f"net {net} carries no wiring capacitance")
        return self.totals[name]

    def coupling(self, net, other):
        first, second = sorted((self._known(net), self._known(other)))
        return self.couplings.get((first, second), 0.0)


def parse(lines):
    logical = []
    for line in lines:
        if line.startswith("+"):
            if not logical:
                raise WiringError("continuation line without a line to continue")
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)

    ports = None
    couplings = defaultdict(float)
    for line in logical:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise WiringError("more than one subcircuit in the extracted netlist")
            ports = [word.upper() for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            break
        if ports is None or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"unreadable capacitor line {line!r}")
        first, second = sorted((words[1].upper(), words[2].upper()))
        if first == second:
            raise WiringError(f"capacitor with both ends on {words[1]}: {line!r}")
        couplings[(first, second)] += farads(words[3]) * 1e15
    else:
        raise WiringError("the extracted netlist has no subcircuit with an .ends")
    if not couplings:
        raise WiringError("no wiring capacitor in the extracted netlist")
    return Wiring(ports, dict(couplings))


def read(path):
    with open(path) as netlist:
        return parse(netlist.read().splitlines())


def matched(first, second, relative=0.05, floor=2.0):
    """True when two capacitances in fF agree within relative or floor, whichever is looser."""
    return abs(first - second) <= max(floor, relative * max(abs(first), abs(second)))
