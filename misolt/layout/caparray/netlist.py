"""The array's SPICE subcircuit, written from the capacitor list and its plan, never from the geometry."""

from misolt.circuit import Subcircuit
from misolt.layout.caparray.units import VSS


def schematic(name, capacitors, pieces_by_cap):
    ports = []
    for c in capacitors:
        for net in (c.top,):
            if net not in ports:
                ports.append(net)
    for c in capacitors:
        if c.bottom not in ports:
            ports.append(c.bottom)
    if VSS not in ports:
        ports.append(VSS)
    circuit = Subcircuit(name, ports, comment=f"{name}: written by misolt.layout.caparray from the capacitor list")
    for c in capacitors:
        for index, piece in enumerate(pieces_by_cap[c.name]):
            circuit.add_cmim(f"C{c.name}_{index}", c.top, c.bottom, piece.width, piece.length)
    return circuit
