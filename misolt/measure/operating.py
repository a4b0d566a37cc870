"""Operating points of a cell's MOS devices, read from ngspice's show and mapped to the schematic.

An extracted netlist renames its devices and splits them into fingers, so a
deck cannot probe a schematic device by name. The deck prints `show` for every
OSDI device instead, and each netlist device is given to the schematic device
with the same model, gate and pair of drain and source nets (a net's extracted
pieces, NET__..., count as NET). Shorted dummies are dropped, and every other
device must find its schematic device, whose fingers must add up to its width.
"""

import re
from pathlib import Path

from misolt.measure.coupling import logical_lines, spice_value

QUANTITIES = ("gm", "gds", "ids", "vds", "vdss", "cgg", "cjd", "cjs")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
WIDTH_TOLERANCE = 0.01
NETLIST = "cells.spice"

# an OSDI device in a cell of the deck: n.<deck instance>.<cell instance>.n<model>
_NAME = re.compile(r"^n\.(x[^.]+)\.(x[^.]+)\.n", re.I)
# a device of the deck itself: n.<deck instance>.n<model>
_DECK_NAME = re.compile(r"^n\.(x[^.]+)\.n", re.I)


class OperatingError(ValueError):
    pass


def show_lines(quantities=QUANTITIES):
    """Control lines that print every OSDI device's operating point after an op."""
    return ["set width=400", f"show n : {' '.join(quantities)}"]


def read_show(text, quantities=QUANTITIES):
    """{(deck instance, cell instance): {quantity: value}} of the show blocks in a run log."""
    result = {}
    names, rows = None, {}

    def close():
        if names is None:
            return
        for quantity in quantities:
            if quantity not in rows:
                raise OperatingError(f"a show block of {names[0]} has no {quantity} row")
        for k, name in enumerate(names):
            if _DECK_NAME.match(name):
                continue
            key = _key(name)
            if key in result:
                raise OperatingError(f"{name} is shown twice")
            result[key] = {quantity: rows[quantity][k] for quantity in quantities}

    for line in text.splitlines():
        words = line.split()
        if not words:
            close()
            names, rows = None, {}
        elif words[0] == "device":
            close()
            names, rows = words[1:], {}
        elif names is not None and words[0] in quantities:
            values = words[1:]
            if len(values) != len(names):
                raise OperatingError(f"the {words[0]} row of {names[0]}'s block has {len(values)} values "
                                     f"for {len(names)} devices")
            try:
                rows[words[0]] = [float(value) for value in values]
            except ValueError:
                raise OperatingError(f"the {words[0]} row of {names[0]}'s block holds a value that is not a number") from None
    close()
    if not result:
        raise OperatingError("the run log holds no show block of the devices")
    return result


def _key(name):
    match = _NAME.match(name)
    if not match:
        raise OperatingError(f"device {name!r} is not a device of a cell in the deck, or its name is cut short")
    return match.group(1).lower(), match.group(2).lower()


def _base(net):
    return net.split("__")[0].upper()


def cell_devices(text, cell):
    """[(instance, model, drain, gate, source, bulk, width um)] of the MOS devices of one subcircuit."""
    devices, inside, found = [], False, False
    for number, line in logical_lines(text, OperatingError):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) >= 2 and words[1] == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "x":
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if model not in MOS_MODELS:
            continue
        if len(positional) != 6:
            raise OperatingError(f"line {number}: {words[0]} has {len(positional) - 2} nets, not four")
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in parameters:
            raise OperatingError(f"line {number}: {words[0]} has no width")
        try:
            width = spice_value(parameters["w"]) * 1e6
        except ValueError:
            raise OperatingError(f"line {number}: {words[0]}'s width {parameters['w']!r} is not a number") from None
        drain, gate, source, bulk = (_base(net) for net in positional[1:5])
        devices.append((words[0].lower(), model, drain, gate, source, bulk, width))
    if not found:
        raise OperatingError(f"the netlist has no subcircuit {cell}")
    return devices


def assign(devices, expected, rails):
    """{schematic device: [(netlist instance, drain and source swapped)]}, each found and its width matched.

    expected is {name: (model, drain, gate, source, width um)}; a device with all
    four terminals on one of rails is a dummy.
    """
    groups = {name: [] for name in expected}
    widths = {name: 0.0 for name in expected}
    for instance, model, drain, gate, source, bulk, width in devices:
        if drain == gate == source == bulk and bulk in rails:
            continue
        matches = [name for name, (m, d, g, s, _) in expected.items()
                   if m == model and g == gate.upper() and {d, s} == {drain, source}]
        if len(matches) != 1:
            what = "none" if not matches else ", ".join(matches)
            raise OperatingError(f"{instance} ({model}, D {drain}, G {gate}, S {source}) matches {what} of the "
                                 "schematic's devices")
        groups[matches[0]].append((instance, drain != expected[matches[0]][1]))
        widths[matches[0]] += width
    for name, (_, _, _, _, width) in expected.items():
        if not groups[name]:
            raise OperatingError(f"the netlist has no device of {name}")
        if abs(widths[name] - width) > WIDTH_TOLERANCE * width:
            raise OperatingError(f"the devices of {name} add up to {widths[name]:.4g} um, not {width:.4g} um")
    return groups


def read_netlist(folder, cell):
    path = Path(folder) / NETLIST
    if not path.is_file():
        raise OperatingError(f"{path} is missing")
    return cell_devices(path.read_text(), cell)


def operating_points(text, folder, cell, deck_instance, expected, rails):
    """{schematic device: [{quantity: value} of each of its netlist devices]} of one run.

    A device drawn with drain and source the other way round has its junction
    capacitances exchanged, so that cjd is always at the schematic's drain.
    """
    shown = read_show(text)
    groups = assign(read_netlist(folder, cell), expected, rails)
    result = {}
    for name, instances in groups.items():
        points = []
        for instance, swapped in instances:
            key = (deck_instance.lower(), instance)
            if key not in shown:
                raise OperatingError(f"{deck_instance}.{instance} ({name}) is not in the run's show output")
            point = dict(shown[key])
            if swapped:
                point["cjd"], point["cjs"] = point["cjs"], point["cjd"]
            points.append(point)
        result[name] = points
    return result
