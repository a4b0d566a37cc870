"""Input checks and the unit plan of an array.

Each capacitor becomes whole units and at most one trimmed unit, sized under
the cap_cmim model. The plan also gives the ring dummies' sizes and the
device variants that an array draws.
"""

import math
from dataclasses import dataclass

from misolt import devices as devmod
from misolt import kit as kitmod
from misolt.circuit import NAME_PATTERN
from misolt.kit import cmim_capacitance_ff, snap, snap_down, snap_up
from misolt.layout import shapes

VSS = "VSS"
SNAP_TOLERANCE = 1e-9
MAX_TOP_NETS = 3
# depth of the ring dummies across the ring, in um; a unit smaller keeps its own
RING_DEPTH = 4.0


class CapArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    ratio: float
    top: str
    bottom: str


@dataclass(frozen=True)
class Piece:
    capacitor: str
    kind: str  # "unit", "fraction" or "dummy"
    width: float
    length: float


# input checks

def validate(name, capacitors, unit_width, unit_length, kit):
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise CapArrayError(f"array name {name!r} is not a plain cell name")
    if not capacitors:
        raise CapArrayError(f"array {name}: no capacitors given")
    for label, value in (("unit width", unit_width), ("unit length", unit_length)):
        if not shapes.is_real(value) or not math.isfinite(value) or value <= 0:
            raise CapArrayError(f"array {name}: {label} {value!r} is not a positive number")
    mim_min = kit.rule("Mim_a")
    for label, value in (("unit width", unit_width), ("unit length", unit_length)):
        if value < mim_min - 1e-9:
            raise CapArrayError(f"array {name}: {label} {value} um is below MIM.a ({mim_min} um)")
        if abs(snap(value, kit.grid) - value) > 1e-9:
            raise CapArrayError(f"array {name}: {label} {value} um is off the {kit.grid} um grid")
    area = unit_width * unit_length
    if area < kit.rule("Mim_f") - 1e-9:
        raise CapArrayError(f"array {name}: unit area {area:.4f} um2 is below MIM.f ({kit.rule('Mim_f')} um2)")
    if area > kit.rule("Mim_g"):
        raise CapArrayError(f"array {name}: unit area {area:.1f} um2 is above MIM.g ({kit.rule('Mim_g')} um2)")

    seen = set()
    pairs = {}
    top_nets, bottom_nets = set(), set()
    for capacitor in capacitors:
        cap_name = getattr(capacitor, "name", None)
        if not isinstance(cap_name, str) or not NAME_PATTERN.match(cap_name):
            raise CapArrayError(f"array {name}: capacitor name {cap_name!r} is not a plain SPICE name")
        if cap_name in seen:
            raise CapArrayError(f"array {name}: capacitor {cap_name} is given twice")
        seen.add(cap_name)
        ratio = capacitor.ratio
        if not shapes.is_real(ratio) or math.isnan(ratio):
            raise CapArrayError(f"capacitor {cap_name}: ratio {ratio!r} is not a number")
        if not math.isfinite(ratio):
            raise CapArrayError(f"capacitor {cap_name}: ratio {ratio!r} is not finite")
        if ratio <= 0:
            raise CapArrayError(f"capacitor {cap_name}: ratio {ratio!r} is not positive")
        for role, net in (("top", capacitor.top), ("bottom", capacitor.bottom)):
            if not isinstance(net, str) or not NAME_PATTERN.match(net):
                raise CapArrayError(f"capacitor {cap_name}: {role} net {net!r} is not a plain SPICE name")
        if capacitor.top == VSS:
            raise CapArrayError(f"capacitor {cap_name}: the top plate may not be on {VSS}")
        if capacitor.top == capacitor.bottom:
            raise CapArrayError(f"capacitor {cap_name}: top and bottom are both {capacitor.top}")
        pair = (capacitor.top, capacitor.bottom)
        if pair in pairs:
            raise CapArrayError(f"capacitor {cap_name}: shares top {pair[0]} and bottom {pair[1]} with "
                                f"capacitor {pairs[pair]}; give one capacitor of the summed ratio instead")
        pairs[pair] = cap_name
        top_nets.add(capacitor.top)
        bottom_nets.add(capacitor.bottom)
    shared = top_nets & bottom_nets
    if shared:
        raise CapArrayError(f"array {name}: net {sorted(shared)[0]} is both a top and a bottom net")
    if len(top_nets) > MAX_TOP_NETS:
        raise CapArrayError(f"array {name}: {len(top_nets)} top nets; the generator routes at most {MAX_TOP_NETS}")


# unit plan

def unit_capacitance_ff(width, length):
    return cmim_capacitance_ff(width, length)


def trimmed_width(remainder, unit_width, unit_length):
    """Width of a unit of full length whose cap_cmim capacitance is remainder units."""
    target = remainder * unit_capacitance_ff(unit_width, unit_length)
    cj, cjsw = kitmod.CMIM_CJ_FF_PER_UM2, kitmod.CMIM_CJSW_FF_PER_UM
    return (target - 2 * cjsw * unit_length) / (cj * unit_length + 2 * cjsw)


def scaled_unit(size_units, unit_width, unit_length):
    """Width and length, in the unit's aspect, of a plate of size_units units."""
    target = size_units * unit_capacitance_ff(unit_width, unit_length)
    cj, cjsw = kitmod.CMIM_CJ_FF_PER_UM2, kitmod.CMIM_CJSW_FF_PER_UM
    a = cj * unit_width * unit_length
    b = 2 * cjsw * (unit_width + unit_length)
    scale = (-b + math.sqrt(b * b + 4 * a * target)) / (2 * a)
    return scale * unit_width, scale * unit_length


def split_ratio(ratio):
    nearest = round(ratio)
    if nearest >= 1 and abs(ratio - nearest) <= SNAP_TOLERANCE:
        return int(nearest), 0.0
    whole = math.floor(ratio)
    return whole, ratio - whole


def plan_capacitor(capacitor, unit_width, unit_length, kit):
    """Whole units plus at most one trimmed unit, as Pieces."""
    grid = kit.grid
    mim_min = kit.rule("Mim_a")
    whole, remainder = split_ratio(capacitor.ratio)
    pieces = [Piece(capacitor.name, "unit", unit_width, unit_length) for _ in range(whole)]
    if remainder == 0.0:
        return pieces
    target = remainder * unit_capacitance_ff(unit_width, unit_length)
    exact = trimmed_width(remainder, unit_width, unit_length)
    width = min((snap_down(exact, grid), snap_up(exact, grid)),
                key=lambda w: abs(unit_capacitance_ff(w, unit_length) - target))
    if width >= mim_min and width * unit_length >= kit.rule("Mim_f"):
        return pieces + [Piece(capacitor.name, "fraction", width, unit_length)]
    if whole == 0:
        raise CapArrayError(
            f"capacitor {capacitor.name}: ratio {capacitor.ratio} is below the smallest drawable unit "
            f"(a width of {mim_min} um at the unit length)"
        )
    # A remainder too small to draw: one unit fewer plus one unit of 1 + remainder.
    # Snap width and length apart, to the grid pair nearest the asked capacitance.
    target = (1 + remainder) * unit_capacitance_ff(unit_width, unit_length)
    width, length = scaled_unit(1 + remainder, unit_width, unit_length)
    width, length = min(
        ((w, l) for w in (snap_down(width, grid), snap_up(width, grid))
         for l in (snap_down(length, grid), snap_up(length, grid))),
        key=lambda size: abs(unit_capacitance_ff(*size) - target))
    if width * length > kit.rule("Mim_g"):
        raise CapArrayError(f"capacitor {capacitor.name}: its enlarged unit breaks MIM.g")
    return pieces[:-1] + [Piece(capacitor.name, "fraction", width, length)]


def plan(capacitors, unit_width, unit_length, kit):
    return {c.name: plan_capacitor(c, unit_width, unit_length, kit) for c in capacitors}


def ring_depth(unit_width, unit_length):
    """(depth across a ring column, depth across a ring row) of the ring dummies."""
    return min(RING_DEPTH, unit_width), min(RING_DEPTH, unit_length)


def ring_piece(gcol, grow, cols, rows, unit_width, unit_length):
    """The dummy at a place of the ring: the unit's extent along the ring, RING_DEPTH across it."""
    depth_x, depth_y = ring_depth(unit_width, unit_length)
    width = depth_x if gcol in (0, cols + 1) else unit_width
    length = depth_y if grow in (0, rows + 1) else unit_length
    return Piece("dummy", "dummy", width, length)


def device_sizes(pieces_by_cap, unit_width, unit_length):
    """Plate sizes that an array draws: the unit, its ring dummies and every trimmed unit."""
    depth_x, depth_y = ring_depth(unit_width, unit_length)
    sizes = {(unit_width, unit_length), (depth_x, unit_length), (unit_width, depth_y), (depth_x, depth_y)}
    sizes |= {(p.width, p.length) for v in pieces_by_cap.values() for p in v}
    return sorted(sizes)


def needed_devices(capacitors, unit_width, unit_length, kit):
    pieces = plan(capacitors, unit_width, unit_length, kit)
    return [devmod.cmim(*size) for size in device_sizes(pieces, unit_width, unit_length)]


def drawn_ratio(pieces, unit_width, unit_length):
    unit = unit_capacitance_ff(unit_width, unit_length)
    return sum(unit_capacitance_ff(p.width, p.length) for p in pieces) / unit
