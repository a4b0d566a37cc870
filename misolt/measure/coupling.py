"""Coupling capacitance between one net and the ports of an extracted netlist.

Every capacitor between the net and a port is summed, whichever order its two
nodes are written in. A net that the netlist lacks, a capacitor line that can't
be read and a net with no capacitor at all are errors, never a zero.
"""

import math
import re

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class CouplingError(ValueError):
    pass


def spice_value(text):
    """A SPICE number with its scale suffix, in base units."""
    match = _NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SCALE[suffix]


def logical_lines(text, error=None):
    """Logical lines with their first line number, continuations joined; error is the exception class."""
    error = error or CouplingError
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise error(f"line {number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def read_subcircuit(text, cell):
    """Ports and capacitors (name, node, node, farads) of one subcircuit."""
    ports, capacitors, inside, found = None, [], False, False
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) >= 2 and words[1] == cell:
                ports, inside, found = words[2:], True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "c":
            continue
        if len(words) < 4 or "=" in words[3]:
            raise CouplingError(f"line {number}: capacitor line {line!r} does not read NAME NODE NODE VALUE")
        try:
            farads = spice_value(words[3])
        except ValueError:
            raise CouplingError(f"line {number}: capacitor {words[0]} has the value {words[3]!r}, "
                                f"which is not a number") from None
        if not math.isfinite(farads) or farads < 0:
            raise CouplingError(f"line {number}: capacitor {words[0]} has the value {words[3]!r}, "
                                f"which is not a capacitance")
        capacitors.append((words[0], words[1], words[2], farads))
    if not found:
        raise CouplingError(f"the netlist holds no subcircuit {cell}")
    return ports, capacitors


def coupling_ff(text, cell, net):
    """Total capacitance in fF from net to every other port of cell, and to any inner node it touches."""
    ports, capacitors = read_subcircuit(text, cell)
    if net not in ports:
        raise CouplingError(f"net {net} is not a port of {cell} (ports: {' '.join(ports)})")
    totals = {port: 0.0 for port in ports if port != net}
    touched = 0
    for _, first, second, farads in capacitors:
        if net not in (first, second) or first == second:
            continue
        other = second if first == net else first
        touched += 1
        totals[other] = totals.get(other, 0.0) + farads * 1e15
    if not touched:
        raise CouplingError(f"net {net} of {cell} has no capacitor in the netlist")
    return totals
