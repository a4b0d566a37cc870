"""Ratioed cap_cmim arrays in common centroid, with a dummy ring and a guard ring.

Each capacitor is split into whole units and at most one trimmed unit. The
units are placed on a grid, point-symmetric about the array centre, singles
and trimmed units nearest the centre. Singles exchange places where they
would pull a centroid more than half a pitch out, and an array that still
breaks the placement rules is refused. One ring of dummy units with both
plates on VSS surrounds them, a Metal5 VSS ring holds the dummies' plates, and a p+
guard ring runs under it. Top plates are joined on TopMetal1 through vertical
routes in the channels between columns; bottom plates drop through Via4 to
Metal4 tracks under each row, which Metal3 collectors join at the left edge.
"""

import math
from dataclasses import asdict, dataclass
from pathlib import Path

import gdstk

from misolt import devices as devmod
from misolt.layout import guardring, shapes
from misolt import kit as kitmod
from misolt.circuit import NAME_PATTERN, Subcircuit
from misolt.kit import cmim_capacitance_ff, snap, snap_down, snap_up

VSS = "VSS"
SNAP_TOLERANCE = 1e-9
MAX_TOP_NETS = 3
# a centroid may lie this many pitches from the array centre, in x and in y
HALF_PITCH = 0.5
OFFSET_TOLERANCE = 1e-9
# depth of the ring dummies across the ring, in um; a unit smaller keeps its own
RING_DEPTH = 4.0
# Metal5 ring, buses and bottom-net collectors, in um
RING_WIDTH = 3.0
BUS_HEIGHT = 2.0
SHIELD_OVERHANG = 0.5
COLLECTOR_OFFSET = 2.0
COLLECTOR_WIDTH = 1.0
COLLECTOR_SPACE = 0.6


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


# placement

def grid_for(pieces_by_cap):
    """Cell size (the largest plate) and active grid of an array's pieces."""
    pieces = [p for v in pieces_by_cap.values() for p in v]
    cell_width = max(p.width for p in pieces)
    cell_length = max(p.length for p in pieces)
    cols, rows = choose_grid(len(pieces), cell_width, cell_length)
    return cell_width, cell_length, cols, rows


def choose_grid(count, cell_width, cell_length):
    """Columns and rows near square in size, with the fewest empty cells."""
    best = None
    for rows in range(1, count + 1):
        cols = math.ceil(count / rows)
        slack = cols * rows - count
        aspect = (cols * cell_width) / (rows * cell_length)
        skew = abs(math.log(aspect))
        in_range = skew <= math.log(2.0)
        key = (0 if in_range else 1, slack if in_range else skew, skew)
        if best is None or key < best[0]:
            best = (key, cols, rows)
    return best[1], best[2]


def symmetric_slots(cols, rows):
    """Grid cells as point-symmetric pairs, innermost first; a centre cell pairs with itself."""
    cx, cy = (cols - 1) / 2, (rows - 1) / 2
    cells = [(c, r) for r in range(rows) for c in range(cols)]

    def key(cell):
        dx, dy = cell[0] - cx, cell[1] - cy
        return (round(dx * dx + dy * dy, 9), round(math.atan2(dy, dx) % math.pi, 9), cell[1], cell[0])

    pairs, used = [], set()
    for cell in sorted(cells, key=key):
        if cell in used:
            continue
        mirror = (cols - 1 - cell[0], rows - 1 - cell[1])
        used.update({cell, mirror})
        pairs.append((cell, mirror) if cell != mirror else (cell,))
    return pairs


def place(pieces_by_cap, cols, rows, allowed=None):
    """Maps (col, row) of the active grid to a Piece; empty cells become dummies.

    allowed maps a capacitor to the columns that offer its top net (all where
    not given); the sets are mirror-symmetric, so a pair's two places always
    suit the same capacitors.
    """
    allowed = allowed or {}
    capacitors = list(pieces_by_cap)

    def fits(name, cell):
        return name not in allowed or cell[0] in allowed[name]

    unit_pairs = {}
    singles = []
    for name in capacitors:
        units = [p for p in pieces_by_cap[name] if p.kind == "unit"]
        fractions = [p for p in pieces_by_cap[name] if p.kind == "fraction"]
        unit_pairs[name] = [(units[2 * i], units[2 * i + 1]) for i in range(len(units) // 2)]
        size = len(pieces_by_cap[name])
        if len(units) % 2:
            singles.append((size, 0, name, units[-1]))
        for fraction in fractions:
            singles.append((size, 1, name, fraction))
    # the smallest capacitors' singles nearest the centre, trimmed units first
    singles.sort(key=lambda s: (s[0], -s[1], capacitors.index(s[2])))
    waiting = [(s[2], s[3]) for s in singles]

    slots = symmetric_slots(cols, rows)
    assignment = {}
    slot_index = 0
    while waiting:
        if slot_index >= len(slots):
            raise CapArrayError(f"no place of the {cols} x {rows} grid suits the single of {waiting[0][0]}")
        for cell in slots[slot_index]:
            # the single held to the fewest columns first, so that none is crowded out of the centre
            fitting = [k for k, (name, _) in enumerate(waiting) if fits(name, cell)]
            if fitting:
                pick = min(fitting, key=lambda k: (len(allowed.get(waiting[k][0], range(cols))), k))
                assignment[cell] = waiting.pop(pick)[1]
        slot_index += 1
    hold_singles_at_centre(assignment, cols, rows, allowed)
    balance_singles(pieces_by_cap, assignment, cols, rows, allowed)

    total = sum(len(v) for v in unit_pairs.values())
    given = {name: 0 for name in capacitors}
    step = 0
    while step < total:
        if slot_index >= len(slots):
            left = [n for n in capacitors if given[n] < len(unit_pairs[n])]
            raise CapArrayError(f"the {cols} x {rows} grid has no pair of places left for {left[0]}")
        pair = slots[slot_index]
        slot_index += 1
        if len(pair) == 1 or pair[0] in assignment or pair[1] in assignment:
            continue
        candidates = [n for n in capacitors if given[n] < len(unit_pairs[n]) and fits(n, pair[0])]
        if not candidates:
            continue
        # a capacitor held to fewer columns goes first where it may stand
        name = max(candidates, key=lambda n: (-len(allowed.get(n, range(cols))),
                                              len(unit_pairs[n]) * (step + 1) / total - given[n],
                                              len(unit_pairs[n]), -capacitors.index(n)))
        first, second = unit_pairs[name][given[name]]
        given[name] += 1
        assignment[pair[0]] = first
        assignment[pair[1]] = second
        step += 1
    return assignment


def centroid_offsets(pieces_by_cap, assignment, cols, rows):
    """Each capacitor's centroid from the grid centre, (x, y) in pitches, from the pieces placed so far.

    Whole units still to be placed go in mirror pairs, so they add area but no offset.
    """
    centre_x, centre_y = (cols - 1) / 2, (rows - 1) / 2
    moments = {name: [0.0, 0.0] for name in pieces_by_cap}
    for (col, row), piece in assignment.items():
        if not (0 <= col < cols and 0 <= row < rows):
            raise CapArrayError(f"place ({col}, {row}) lies outside the {cols} x {rows} grid")
        if piece.capacitor not in moments:
            raise CapArrayError(f"place ({col}, {row}) holds a piece of {piece.capacitor}, "
                                f"which is no capacitor of the array")
        area = piece.width * piece.length
        moments[piece.capacitor][0] += area * (col - centre_x)
        moments[piece.capacitor][1] += area * (row - centre_y)
    offsets = {}
    for name, (moment_x, moment_y) in moments.items():
        area = sum(p.width * p.length for p in pieces_by_cap[name])
        if not area > 0:
            raise CapArrayError(f"capacitor {name} has no plate area to place")
        offsets[name] = (moment_x / area, moment_y / area)
    return offsets


def _worst_offset(offsets):
    """(offset, name) of the capacitor whose centroid lies farthest out in x or y, the first of equals."""
    return max(((max(abs(x), abs(y)), -k, name) for k, (name, (x, y)) in enumerate(offsets.items())))[::2]


def _held(name, cols, allowed):
    """Why a capacitor may stand in only some columns, for a message; empty where it may stand anywhere."""
    columns = sorted((allowed or {}).get(name, range(cols)))
    if len(columns) == cols:
        return ""
    return f", which its top net holds to column{'s' if len(columns) > 1 else ''} {', '.join(map(str, columns))}"


def hold_singles_at_centre(singles, cols, rows, allowed=None):
    """Refuses a placement whose singles do not all stand among the places nearest the centre.

    There are as many of those places as singles, counted by distance in
    places, ties included. The farthest single is named, the first by place
    of equals.
    """
    if not singles:
        return
    centre_x, centre_y = (cols - 1) / 2, (rows - 1) / 2

    def distance(cell):
        return round((cell[0] - centre_x) ** 2 + (cell[1] - centre_y) ** 2, 9)

    for col, row in singles:
        if not (0 <= col < cols and 0 <= row < rows):
            raise CapArrayError(f"place ({col}, {row}) lies outside the {cols} x {rows} grid")
    ranked = sorted(distance((c, r)) for c in range(cols) for r in range(rows))
    reach = ranked[len(singles) - 1]
    farthest = max(sorted(singles), key=distance)
    if distance(farthest) > reach:
        piece = singles[farthest]
        kind = "trimmed unit" if piece.kind == "fraction" else "single unit"
        raise CapArrayError(
            f"capacitor {piece.capacitor}: its {kind} at {farthest} is not among the {len(singles)} places "
            f"nearest the centre of the {cols} x {rows} grid{_held(piece.capacitor, cols, allowed)}")


def balance_singles(pieces_by_cap, assignment, cols, rows, allowed=None):
    """Exchanges singles between their places until every centroid lies within half a pitch of the centre.

    Singles weigh by area, so a capacitor of one whole and one trimmed unit
    whose trimmed unit takes the centre has its centroid more than half a
    pitch out. Each round makes the exchange of two singles that leaves the
    least worst offset; where none brings it down, the array is refused.
    """
    def fits(name, cell):
        return allowed is None or name not in allowed or cell[0] in allowed[name]

    offsets = centroid_offsets(pieces_by_cap, assignment, cols, rows)
    worst, name = _worst_offset(offsets)
    while worst > HALF_PITCH + OFFSET_TOLERANCE:
        cells = sorted(assignment)
        best = None
        for i, first in enumerate(cells):
            for second in cells[i + 1:]:
                a, b = assignment[first], assignment[second]
                if a == b or not (fits(a.capacitor, second) and fits(b.capacitor, first)):
                    continue
                trial = {**assignment, first: b, second: a}
                trial_worst = _worst_offset(centroid_offsets(pieces_by_cap, trial, cols, rows))[0]
                if best is None or trial_worst < best[0] - OFFSET_TOLERANCE:
                    best = (trial_worst, first, second)
        if best is None or best[0] >= worst - OFFSET_TOLERANCE:
            places = ", ".join(f"({c}, {r})" for (c, r), p in sorted(assignment.items()) if p.capacitor == name)
            x, y = offsets[name]
            raise CapArrayError(
                f"capacitor {name}: its singles at {places} of the {cols} x {rows} grid put its centroid "
                f"({x:.3f}, {y:.3f}) pitches from the centre, more than half a pitch, and no exchange of "
                f"singles brings it closer{_held(name, cols, allowed)}")
        _, first, second = best
        assignment[first], assignment[second] = assignment[second], assignment[first]
        offsets = centroid_offsets(pieces_by_cap, assignment, cols, rows)
        worst, name = _worst_offset(offsets)


def _central_pitch(centres, middle, tolerance):
    """Distance of the two places nearest the middle: the pitch that a centroid is held to.

    Centres within tolerance of the last one make one place, since a trimmed
    unit centred in its cell may stand a grid step off the whole units.
    """
    places = []
    for centre in sorted(centres):
        if not places or centre - places[-1] > tolerance:
            places.append(centre)
    if len(places) < 2:
        return 0.0
    nearest = sorted(places, key=lambda c: (abs(c - middle), c))[:2]
    return abs(nearest[1] - nearest[0])


def refuse_stray_centroids(units, tolerance):
    """Refuses drawn units whose capacitor's centroid lies more than half the central pitch from the centre.

    The centre is that of the units' extent, ring included, and the pitch is
    the distance of the two unit centres nearest it, in x and in y, as the
    datasheet's placement rules give them. The capacitor that strays farthest
    beyond its allowance is named, the first of equals.
    """
    if not units:
        raise CapArrayError("no units to hold to the common-centroid rule")
    try:
        boxes = [(u["capacitor"], float(u["x"]), float(u["y"]), float(u["width"]), float(u["length"]))
                 for u in units]
    except (KeyError, TypeError, ValueError) as error:
        raise CapArrayError(f"a unit record can't be read for the common-centroid rule: {error!r}") from None
    if any(not (w > 0 and l > 0) for _, _, _, w, l in boxes):
        raise CapArrayError("a unit of no area can't be held to the common-centroid rule")
    mid_x = (min(x for _, x, _, _, _ in boxes) + max(x + w for _, x, _, w, _ in boxes)) / 2
    mid_y = (min(y for _, _, y, _, _ in boxes) + max(y + l for _, _, y, _, l in boxes)) / 2
    half_x = _central_pitch([x + w / 2 for _, x, _, w, _ in boxes], mid_x, 2 * tolerance) / 2
    half_y = _central_pitch([y + l / 2 for _, _, y, _, l in boxes], mid_y, 2 * tolerance) / 2

    moments = {}
    for name, x, y, w, l in boxes:
        if name is None:
            continue
        area, moment_x, moment_y = moments.get(name, (0.0, 0.0, 0.0))
        moments[name] = (area + w * l, moment_x + w * l * (x + w / 2), moment_y + w * l * (y + l / 2))
    worst = None
    for name, (area, moment_x, moment_y) in moments.items():
        dx, dy = abs(moment_x / area - mid_x), abs(moment_y / area - mid_y)
        beyond = max(dx - half_x, dy - half_y)
        if beyond > tolerance and (worst is None or beyond > worst[0]):
            worst = (beyond, name, dx, dy)
    if worst is not None:
        _, name, dx, dy = worst
        raise CapArrayError(f"capacitor {name}: its centroid lies ({dx:.3f}, {dy:.3f}) um from the array centre, "
                            f"more than half the central pitch ({half_x:.3f}, {half_y:.3f}) um")


def net_sides(capacitors, pieces_by_cap=None):
    """(left, right, centre) top nets of the columns; centre is None with fewer than three nets.

    One net: both sides. Two: the first on the left, the second on the right.
    Three: the second largest by units on the left of every column, the
    largest on the right, the smallest on the right of the centre column.
    """
    tops = []
    for c in capacitors:
        if c.top not in tops:
            tops.append(c.top)
    if len(tops) == 1:
        return tops[0], tops[0], None
    if len(tops) == 2:
        return tops[0], tops[1], None
    size = {net: sum(c.ratio for c in capacitors if c.top == net) for net in tops}
    big, mid, small = sorted(tops, key=lambda n: (-size[n], tops.index(n)))
    return mid, big, small


# geometry

def _centred(centre, width):
    """An interval of at least width about centre, on the grid."""
    width = snap_up(width)
    start = snap(centre - width / 2)
    return start, snap(start + width)


def _via_boxes(box, size, space, enclosure):
    """Square vias of the given size filling box, enclosure kept on every side, centred."""
    (x0, y0), (x1, y1) = box
    x0, y0, x1, y1 = x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure
    pitch = size + space
    nx = int((x1 - x0 + space) / pitch + 1e-9)
    ny = int((y1 - y0 + space) / pitch + 1e-9)
    if nx < 1 or ny < 1:
        return []
    sx = snap_down(x0 + (x1 - x0 - (nx * pitch - space)) / 2)
    sy = snap_down(y0 + (y1 - y0 - (ny * pitch - space)) / 2)
    boxes = []
    for i in range(nx):
        for j in range(ny):
            xa, ya = snap(sx + i * pitch), snap(sy + j * pitch)
            boxes.append(((xa, ya), (snap(xa + size), snap(ya + size))))
    return boxes


def _via_array(cell, box, layer, size, space, enclosure):
    """Fills box with square vias of the given size, enclosure kept on every side."""
    boxes = _via_boxes(box, size, space, enclosure)
    if not boxes:
        raise CapArrayError(f"no room for a via of layer {layer} in {box}")
    for via in boxes:
        shapes.rect(cell, via, layer)
    return boxes


def channel_plan(cols, top_nets, sides=None):
    """The nets of every channel ({boundary: [net, ...]}) and the channel each column's net uses.

    With two top nets the first always goes left and the second right; with one,
    the left half of the columns goes left and the right half right. With three
    (sides from net_sides), every column's left net goes left, and its right net,
    the centre column's own, goes right. A channel left empty keeps the width of
    its mirror's, so the array stays symmetric.
    """
    connect = {}
    channels = {b: [] for b in range(cols + 1)}
    if len(top_nets) == 3:
        left, right, centre = sides
        if cols % 2 == 0:
            raise CapArrayError(f"three top nets need an odd count of columns, not {cols}")
        for col in range(cols):
            own = centre if col == cols // 2 else right
            connect[(col, left)] = col
            connect[(col, own)] = col + 1
        for b in range(cols + 1):
            if b >= 1:
                channels[b].append(centre if b - 1 == cols // 2 else right)
            if b <= cols - 1:
                channels[b].append(left)
    elif len(top_nets) == 2:
        for b in range(cols + 1):
            if b >= 1:
                channels[b].append(top_nets[1])
            if b <= cols - 1:
                channels[b].append(top_nets[0])
        for col in range(cols):
            connect[(col, top_nets[0])] = col
            connect[(col, top_nets[1])] = col + 1
    else:
        for col in range(cols):
            b = col if col < cols / 2 else col + 1
            channels[b] = [top_nets[0]]
            connect[(col, top_nets[0])] = b
    for b in range(cols + 1):
        mirror = cols - b
        if channels[b] == [] and channels[mirror]:
            channels[b] = [None] * len(channels[mirror])
    return channels, connect


def three_net_grid(capacitors, pieces_by_cap, cols, rows, sides):
    """An odd count of columns, and rows enough that every net's units fit the columns that offer it."""
    _, right, centre = sides
    if cols % 2 == 0:
        cols += 1
    count = {net: sum(len(pieces_by_cap[c.name]) for c in capacitors if c.top == net) for net in sides}
    while count[centre] > rows or count[right] > (cols - 1) * rows or \
            count[centre] + count[right] + count[sides[0]] > cols * rows:
        rows += 1
    return cols, rows


GRID_TRIES = 20


def arrange(capacitors, pieces_by_cap):
    """(cell width, cell length, cols, rows, sides, assignment) of an array's pieces.

    With three top nets a grid that the placement cannot fill under the
    columns' nets is grown by a row at a time, at most GRID_TRIES times.
    """
    cell_width, cell_length, cols, rows = grid_for(pieces_by_cap)
    sides = net_sides(capacitors)
    if sides[2] is None:
        return cell_width, cell_length, cols, rows, sides, place(pieces_by_cap, cols, rows)
    cols, rows = three_net_grid(capacitors, pieces_by_cap, cols, rows, sides)
    for _ in range(GRID_TRIES):
        try:
            return (cell_width, cell_length, cols, rows, sides,
                    place(pieces_by_cap, cols, rows, allowed_columns(capacitors, cols, sides)))
        except CapArrayError as error:
            last = error
            rows += 1
    raise CapArrayError(f"no grid of {cols} columns and up to {rows - 1} rows holds the three nets' units; "
                        f"at {rows - 1} rows: {last}")


def allowed_columns(capacitors, cols, sides):
    """{capacitor: columns that offer its top net} for three nets; None for fewer."""
    left, right, centre = sides
    if centre is None:
        return None
    every = set(range(cols))
    return {c.name: every if c.top == left else ({cols // 2} if c.top == centre else every - {cols // 2})
            for c in capacitors}


def footprint(capacitors, unit_width, unit_length, kit, tm1_ext=None):
    """(active cols, rows, width um, height um, MIM with dummies um2) of the array the generator draws.

    tm1_ext is how far the widest top plate reaches past its MIM. Where it is
    not given it is taken from the plates that TM1.a widens (narrower than
    1.64 um), which is all that reaches out at 12 um; some small PCells draw
    their plate a little past the MIM as well. The outline is the
    generator's own: the grid with its ring column and row, the channels, the
    Metal5 ring, the bottom nets' collectors on the left, the ports on the
    right and the buses' shields above and below.
    """
    pieces = plan(capacitors, unit_width, unit_length, kit)
    cell_width, cell_length, cols, rows, sides, _ = arrange(capacitors, pieces)
    if tm1_ext is None:
        narrowest = min(min(p.width, p.length) for v in pieces.values() for p in v)
        tm1_ext = snap_up(max(0.0, (kit.rule("TM1_a") - narrowest) / 2))
    tops = []
    for c in capacitors:
        if c.top not in tops:
            tops.append(c.top)
    bottoms = {c.bottom for c in capacitors}
    lane, space = kit.rule("TM1_a"), kit.rule("TM1_b")
    enclosure = kit.rule("Mim_c")
    gap = snap_up(max(2 * enclosure + kit.rule("Mn_f") + 0.05, space + 2 * tm1_ext))
    channels, _ = channel_plan(cols, tops, sides)
    depth_x, depth_y = ring_depth(unit_width, unit_length)
    grid_width = cols * cell_width + 2 * depth_x + sum(
        snap(2 * tm1_ext + (4 * len(v) + 3) * lane) if v else gap for v in channels.values())
    grid_height = rows * cell_length + 2 * depth_y + (rows + 1) * gap
    ring = enclosure + RING_WIDTH
    collectors = COLLECTOR_OFFSET + len(bottoms) * COLLECTOR_WIDTH + (len(bottoms) - 1) * COLLECTOR_SPACE
    width = collectors + ring + grid_width + ring + space + lane
    bus = space + BUS_HEIGHT + space + lane + SHIELD_OVERHANG
    height = grid_height + 2 * ring + bus * min(len(tops), 2)
    plates = sum(p.width * p.length for v in pieces.values() for p in v)
    inner = cols * rows - sum(len(v) for v in pieces.values())
    ring = 2 * (cols * unit_width * depth_y + rows * depth_x * unit_length) + 4 * depth_x * depth_y
    return cols, rows, width, height, plates + inner * unit_width * unit_length + ring


class _Drawer:
    def __init__(self, name, capacitors, unit_width, unit_length, kit, device_dir):
        self.name = name
        self.capacitors = capacitors
        self.kit = kit
        self.unit_width = unit_width
        self.unit_length = unit_length
        self.device_dir = device_dir
        self.cap_by_name = {c.name: c for c in capacitors}
        self.top_nets = []
        for c in capacitors:
            if c.top not in self.top_nets:
                self.top_nets.append(c.top)
        self.bottom_nets = []
        for c in capacitors:
            if c.bottom not in self.bottom_nets:
                self.bottom_nets.append(c.bottom)

        k = kit
        self.L = {n: k.layer(n) for n in (
            "Activ", "pSD", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
            "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM")}
        self.T = {n: k.layer(n, "text") for n in ("Metal1", "Metal3", "Metal4", "Metal5", "TopMetal1")}
        self.tm1 = k.rule("TM1_a")
        self.tm1_space = k.rule("TM1_b")
        self.m5_enclosure = k.rule("Mim_c")
        self.wide_space = k.rule("Mn_f") + 0.05
        self.via = k.rule("Vn_a")
        self.via_space = k.rule("Vn_b")
        self.via_enc = k.rule("Vn_c1")
        self.tv1 = k.rule("TV1_a")
        self.tv1_space = k.rule("TV1_b")
        self.tv1_m5 = k.rule("TV1_c")
        self.tv1_tm1 = k.rule("TV1_d")
        # shield lines stand one TM1.b from the routes; Metal5 reaches past the outer lines
        self.shield_space = k.rule("TM1_b")
        self.shield_overhang = SHIELD_OVERHANG

    # plan and grid

    def layout_plan(self):
        self.pieces = plan(self.capacitors, self.unit_width, self.unit_length, self.kit)
        (self.cell_width, self.cell_length, self.cols, self.rows, self.sides,
         self.assignment) = arrange(self.capacitors, self.pieces)

    def _device_sizes(self):
        return device_sizes(self.pieces, self.unit_width, self.unit_length)

    def load_devices(self, library):
        wanted = {size: devmod.cmim(*size) for size in self._device_sizes()}
        paths = devmod.ensure(wanted.values(), self.device_dir, self.kit)
        self.device_cells = {}
        self.top_plates = {}
        for size, device in wanted.items():
            cell = devmod.load_cell(device, paths[device], library)
            self.device_cells[size] = cell
            plates = [p for p in cell.polygons if (p.layer, p.datatype) == self.L["TopMetal1"]]
            if len(plates) != 1:
                raise CapArrayError(f"device {device.name} has {len(plates)} TopMetal1 plates, expected one")
            self.top_plates[size] = plates[0].bounding_box()

    def _tm1_box(self, size):
        """The top plate as drawn, widened to TM1.a where the PCell draws it narrower."""
        (x0, y0), (x1, y1) = self.top_plates[size]
        if x1 - x0 < self.tm1:
            x0, x1 = _centred((x0 + x1) / 2, self.tm1)
        if y1 - y0 < self.tm1:
            y0, y1 = _centred((y0 + y1) / 2, self.tm1)
        return ((x0, y0), (x1, y1))

    def geometry(self):
        ext = 0.0
        for size in self._device_sizes():
            (x0, y0), (x1, y1) = self._tm1_box(size)
            ext = max(ext, -x0, -y0, x1 - size[0], y1 - size[1])
        self.tm1_ext = snap_up(ext)
        self.gap_min = snap_up(max(2 * self.m5_enclosure + self.wide_space, self.tm1_space + 2 * self.tm1_ext))

        self.channels, self.connect = channel_plan(self.cols, self.top_nets, self.sides)
        channels = self.channels
        self.lane = self.tm1  # lane width and spacing inside a channel
        self.channel_width = {
            b: (snap(2 * self.tm1_ext + (4 * len(v) + 3) * self.lane) if v else self.gap_min)
            for b, v in channels.items()
        }

        # cell columns: ring column 0, active 1..cols, ring column cols+1
        # boundary b lies right of grid column b (ring column 0 is grid column 0)
        depth_x, depth_y = ring_depth(self.unit_width, self.unit_length)
        self.col_w = [depth_x] + [self.cell_width] * self.cols + [depth_x]
        self.row_h = [depth_y] + [self.cell_length] * self.rows + [depth_y]
        xs = [0.0]
        for b in range(self.cols + 1):
            xs.append(snap(xs[-1] + self.col_w[b] + self.channel_width[b]))
        self.column_x = xs
        self.row_pitch = snap(self.cell_length + self.gap_min)
        ys = [0.0]
        for r in range(self.rows + 1):
            ys.append(snap(ys[-1] + self.row_h[r] + self.gap_min))
        self.row_y = ys

    def lane_x(self, boundary, element):
        """Left edge of lane element (0-based) of the channel at boundary."""
        left_col = boundary  # the grid column left of this boundary (ring column 0 for boundary 0)
        start = self.column_x[left_col] + self.col_w[left_col] + self.tm1_ext
        return snap(start + element * self.lane)

    def route_element(self, boundary, net):
        nets = self.channels[boundary]
        return 3 + 4 * nets.index(net)

    # drawing

    def cell_origin(self, gcol, grow, piece):
        x = self.column_x[gcol] + (self.col_w[gcol] - piece.width) / 2
        y = self.row_y[grow] + (self.row_h[grow] - piece.length) / 2
        return snap(x), snap(y)

    def draw(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.load_devices(library)
        self.geometry()
        top = gdstk.Cell(self.name)
        self.top = top
        self.units = []
        self.shield_pieces = []
        self.tv1_boxes = []

        grid_cols, grid_rows = self.cols + 2, self.rows + 2
        dummy = Piece("dummy", "dummy", self.unit_width, self.unit_length)
        for grow in range(grid_rows):
            for gcol in range(grid_cols):
                ring = gcol in (0, grid_cols - 1) or grow in (0, grid_rows - 1)
                if ring:
                    piece = ring_piece(gcol, grow, self.cols, self.rows, self.unit_width, self.unit_length)
                else:
                    piece = self.assignment.get((gcol - 1, grow - 1), dummy)
                x, y = self.cell_origin(gcol, grow, piece)
                size = (piece.width, piece.length)
                top.add(gdstk.Reference(self.device_cells[size], (x, y)))
                tm1 = self._tm1_box(size)
                tm1 = ((snap(tm1[0][0] + x), snap(tm1[0][1] + y)), (snap(tm1[1][0] + x), snap(tm1[1][1] + y)))
                if tm1 != ((x + self.top_plates[size][0][0], y + self.top_plates[size][0][1]),
                           (x + self.top_plates[size][1][0], y + self.top_plates[size][1][1])):
                    shapes.rect(top, tm1, self.L["TopMetal1"])
                cap = None if piece.kind == "dummy" else self.cap_by_name[piece.capacitor]
                record = {
                    "capacitor": piece.capacitor if cap else None,
                    "kind": piece.kind,
                    "ring": ring,
                    "col": gcol,
                    "row": grow,
                    "x": x,
                    "y": y,
                    "width": piece.width,
                    "length": piece.length,
                    "top": cap.top if cap else VSS,
                    "bottom": cap.bottom if cap else VSS,
                    "tm1": tm1,
                }
                self.units.append(record)

        self.draw_ring()
        self.draw_guard_ring()
        self.draw_channel_strips()
        self.draw_top_routes()
        self.draw_shields()
        self.draw_bottom_routes()
        self.draw_dummy_ties()
        self.place_shield_vias()
        library.add(top)
        return library

    def plate_box(self, unit):
        e = self.m5_enclosure
        return ((unit["x"] - e, unit["y"] - e), (unit["x"] + unit["width"] + e, unit["y"] + unit["length"] + e))

    def draw_ring(self):
        e = self.m5_enclosure
        left = self.column_x[0] - e
        right = self.column_x[-1] + self.col_w[-1] + e
        bottom = self.row_y[0] - e
        top = self.row_y[-1] + self.row_h[-1] + e
        self.ring_inner = ((left, bottom), (right, top))
        width = self.ring_width = RING_WIDTH
        self.ring_outer = ((snap(left - width), snap(bottom - width)), (snap(right + width), snap(top + width)))
        shapes.ring(self.top, self.ring_outer, self.ring_inner, self.L["Metal5"])

        # ring dummies' plates reach the ring
        for unit in self.units:
            if not unit["ring"]:
                continue
            (x0, y0), (x1, y1) = self.plate_box(unit)
            if unit["col"] == 0:
                x0 = left
            if unit["col"] == self.cols + 1:
                x1 = right
            if unit["row"] == 0:
                y0 = bottom
            if unit["row"] == self.rows + 1:
                y1 = top
            shapes.rect(self.top, ((x0, y0), (x1, y1)), self.L["Metal5"])

        self.top.add(gdstk.Label(VSS, (snap((self.ring_outer[0][0] + left) / 2), snap((bottom + top) / 2)),
                                 layer=self.T["Metal5"][0], texttype=self.T["Metal5"][1]))

    def draw_guard_ring(self):
        """A p+ guard ring under the Metal5 ring, tied to it by via stacks at the corners."""
        (left, bottom), (right, top) = self.ring_inner
        active_width = 1.0
        mid = self.ring_width / 2
        outer = ((snap(left - mid - active_width / 2), snap(bottom - mid - active_width / 2)),
                 (snap(right + mid + active_width / 2), snap(top + mid + active_width / 2)))
        inner = ((snap(left - mid + active_width / 2), snap(bottom - mid + active_width / 2)),
                 (snap(right + mid - active_width / 2), snap(top + mid - active_width / 2)))
        guardring.ptap_ring(self.top, outer, inner, self.kit)
        corners = [(outer[0][0], outer[0][1]), (inner[1][0], outer[0][1]),
                   (outer[0][0], inner[1][1]), (inner[1][0], inner[1][1])]
        for cx, cy in corners:
            box = ((snap(cx), snap(cy)), (snap(cx + active_width), snap(cy + active_width)))
            for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", None)):
                _via_array(self.top, box, self.L[via], self.via, self.via_space, self.via_enc)
                if metal:
                    shapes.rect(self.top, box, self.L[metal])

    def draw_channel_strips(self):
        """Metal5 VSS strips under every channel, joined to the Metal5 ring at both ends."""
        e = self.m5_enclosure
        for boundary, nets in self.channels.items():
            if not nets:
                continue
            x0 = snap(self.column_x[boundary] + self.col_w[boundary] + e + self.wide_space)
            x1 = snap(self.column_x[boundary + 1] - e - self.wide_space)
            shapes.rect(self.top, ((x0, self.ring_inner[0][1]), (x1, self.ring_inner[1][1])), self.L["Metal5"])

        # A unit narrower than its cell leaves its stub over the empty part of the
        # cell, so the strip reaches in under the stub, one Mn.f gap from the plate.
        for unit in self.units:
            if unit["kind"] == "dummy":
                continue
            gcol = unit["col"]
            boundary = self.connect[(gcol - 1, unit["top"])]
            (px0, py0), (px1, py1) = self.plate_box(unit)
            if boundary == gcol - 1:
                x0 = snap(self.column_x[gcol] - e - self.wide_space)
                x1 = snap(px0 - self.wide_space)
            else:
                x0 = snap(px1 + self.wide_space)
                x1 = snap(self.column_x[gcol] + self.cell_width + e + self.wide_space)
            if x1 > x0:
                shapes.rect(self.top, ((x0, py0), (x1, py1)), self.L["Metal5"])

    def draw_top_routes(self):
        lane = self.lane
        self.stubs = []  # (boundary, net, y0, y1, from_left)
        for unit in self.units:
            if unit["kind"] == "dummy":
                continue
            acol = unit["col"] - 1
            boundary = self.connect[(acol, unit["top"])]
            element = self.route_element(boundary, unit["top"])
            route_x0 = self.lane_x(boundary, element)
            (tx0, ty0), (tx1, ty1) = unit["tm1"]
            # The stub runs along the top of the plate, so that no bottom-plate track
            # lies under the gap it crosses between the plate and the strip.
            y1 = snap(ty1)
            y0 = snap(y1 - lane)
            from_left = boundary != acol
            if not from_left:
                shapes.rect(self.top, ((route_x0, y0), (snap((tx0 + tx1) / 2), y1)), self.L["TopMetal1"])
            else:
                shapes.rect(self.top, ((snap((tx0 + tx1) / 2), y0), (route_x0 + lane, y1)), self.L["TopMetal1"])
            self.stubs.append((boundary, unit["top"], y0, y1, from_left))

        # The first top net leaves at the top edge, the second at the bottom. Each bus
        # runs between two VSS lines over Metal5 VSS to its port at the right edge.
        # With three nets the left net's bus at the top is split around the centre
        # net's single route, which rises between the halves to the top edge.
        self.bus_height = bus_height = BUS_HEIGHT
        s, w = self.shield_space, lane
        self.port_x = snap(self.ring_outer[1][0] + s + lane)
        bottoms = len(self.bottom_nets)
        self.left_edge = snap(self.ring_outer[0][0] - COLLECTOR_OFFSET - bottoms * COLLECTOR_WIDTH
                              - (bottoms - 1) * COLLECTOR_SPACE)
        left_net, right_net, centre_net = self.sides
        if len(self.top_nets) == 1:
            upward_nets = {self.top_nets[0]}
        elif len(self.top_nets) == 2:
            upward_nets = {self.top_nets[0]}
        else:
            upward_nets = {left_net, centre_net}
        self.buses = []
        self.rising = []    # x of every route that leaves through the top ring band
        self.falling = []   # and through the bottom one
        self.joined = []
        by_top = snap(self.ring_outer[1][1] + s)
        by_bottom = snap(self.ring_outer[0][1] - s - bus_height)
        self.top_edge = snap(by_top + bus_height + s + w + self.shield_overhang)
        for net in self.top_nets:
            upward = net in upward_nets
            spans = {}
            for boundary, stub_net, y0, y1, _ in self.stubs:
                if stub_net == net:
                    low, high = spans.get(boundary, (y0, y1))
                    spans[boundary] = (min(low, y0), max(high, y1))
            by0 = by_top if upward else by_bottom
            by1 = snap(by0 + bus_height)
            xs = []
            for boundary, (low, high) in sorted(spans.items()):
                x0 = self.lane_x(boundary, self.route_element(boundary, net))
                if net == centre_net:
                    y0, y1 = low, self.top_edge
                else:
                    y0, y1 = (low, by1) if upward else (by0, high)
                shapes.rect(self.top, ((x0, y0), (x0 + lane, y1)), self.L["TopMetal1"])
                xs.append(x0)
                (self.rising if upward else self.falling).append(x0)
            if net == centre_net:
                self.centre_x = xs[0]
                self.top.add(gdstk.Label(net, (snap(xs[0] + lane / 2), snap(self.top_edge - lane / 2)),
                                         layer=self.T["TopMetal1"][0], texttype=self.T["TopMetal1"][1]))
                continue
            if net == left_net and centre_net is not None:
                xc = self.centre_x_of(centre_net)
                halves = [((self.left_edge, snap(xc - 2 * s - w)), [x for x in xs if x < xc], "left"),
                          ((snap(xc + 2 * w + 2 * s), self.port_x), [x for x in xs if x > xc], "right")]
                self.joined.append(net)
            else:
                halves = [((min(xs), self.port_x), xs, "right")]
            for (x0, x1), joining, port in halves:
                bus = ((x0, by0), (x1, by1))
                shapes.rect(self.top, bus, self.L["TopMetal1"])
                self.buses.append({"net": net, "box": bus, "upward": upward, "port": port})
                label_x = snap(x1 - lane / 2) if port == "right" else snap(x0 + lane / 2)
                self.top.add(gdstk.Label(net, (label_x, snap(by0 + bus_height / 2)),
                                         layer=self.T["TopMetal1"][0], texttype=self.T["TopMetal1"][1]))

    def centre_x_of(self, net):
        """Left edge of the single route of the centre net, in the channel right of the centre column."""
        boundary = self.cols // 2 + 1
        return self.lane_x(boundary, self.route_element(boundary, net))

    def _shield_line(self, box, vertical):
        """One TopMetal1 VSS line over Metal5 VSS; its TopVia1 row is placed last, clear of every other via."""
        (x0, y0), (x1, y1) = box
        if min(x1 - x0, y1 - y0) < self.tm1 - 1e-9:
            return
        shapes.rect(self.top, box, self.L["TopMetal1"])
        self.shield_pieces.append((box, vertical))

    def place_shield_vias(self):
        """A TopVia1 row along every shield piece, in the stretches that no other TopVia1 is near."""
        size, space, inset = self.tv1, self.tv1_space, self.tv1_tm1
        for box, vertical in self.shield_pieces:
            (x0, y0), (x1, y1) = box
            along = (y0 + inset, y1 - inset) if vertical else (x0 + inset, x1 - inset)
            across = (x0 + inset, x1 - inset) if vertical else (y0 + inset, y1 - inset)
            if across[1] - across[0] < size - 1e-9:
                continue
            c0 = snap_down((across[0] + across[1] - size) / 2)
            blocked = []
            for (vx0, vy0), (vx1, vy1) in self.tv1_boxes:
                a0, a1, b0, b1 = (vy0, vy1, vx0, vx1) if vertical else (vx0, vx1, vy0, vy1)
                if b1 + space > c0 - 1e-9 and b0 - space < c0 + size + 1e-9:
                    blocked.append((a0 - space, a1 + space))
            for start, end in self._open(along, blocked):
                if end - start < size - 1e-9:
                    continue
                free = ((start, c0), (end, c0 + size)) if not vertical else ((c0, start), (c0 + size, end))
                for via in _via_boxes(free, size, space, 0.0):
                    (vx0, vy0), (vx1, vy1) = via
                    # keep the across position exact
                    if vertical:
                        via = ((c0, vy0), (snap(c0 + size), vy1))
                    else:
                        via = ((vx0, c0), (vx1, snap(c0 + size)))
                    shapes.rect(self.top, via, self.L["TopVia1"])
                    self.tv1_boxes.append(via)

    @staticmethod
    def _open(span, gaps):
        """The parts of span left between gaps, in order."""
        pieces = []
        start, end = span
        for g0, g1 in sorted(gaps):
            if g1 <= start or g0 >= end:
                continue
            if g0 > start:
                pieces.append((start, g0))
            start = max(start, g1)
        if end > start:
            pieces.append((start, end))
        return pieces

    def draw_shields(self):
        """TopMetal1 VSS lines beside every top-plate route and bus, broken where a stub or route crosses."""
        s, w = self.shield_space, self.lane
        (rl, rb), (rr, rt) = self.ring_outer
        flank_top = (snap(rt - w), rt)
        flank_bottom = (rb, snap(rb + w))
        two_buses = any(not bus["upward"] for bus in self.buses)

        # channel lines, from flank line to flank line (or into the bottom ring band)
        for boundary, nets in self.channels.items():
            if not any(nets):
                continue
            for k in range(len(nets) + 1):
                element = 1 + 4 * k
                x0 = self.lane_x(boundary, element)
                gaps = []
                for stub_boundary, net, y0, y1, from_left in self.stubs:
                    if stub_boundary != boundary:
                        continue
                    route = self.route_element(boundary, net)
                    if (from_left and element < route) or (not from_left and element > route):
                        gaps.append((snap(y0 - s), snap(y1 + s)))
                bottom = flank_bottom[0] if two_buses else snap(rb + 0.5)
                for y0, y1 in self._open((bottom, flank_top[1]), gaps):
                    self._shield_line(((x0, y0), (snap(x0 + w), y1)), vertical=True)

        # bus lines: the flank line over the ring band, broken where routes cross it,
        # the outer line, and an end cap at each end that is no port
        for upward, inner, crossing in ((True, flank_top, self.rising), (False, flank_bottom, self.falling)):
            buses = [bus for bus in self.buses if bus["upward"] == upward]
            if not buses:
                continue
            reach = [self._bus_reach(bus) for bus in buses]
            span = (min(r[0] for r in reach), max(r[1] for r in reach))
            gaps = [(snap(x - s), snap(x + w + s)) for x in crossing]
            for x0, x1 in self._open(span, gaps):
                self._shield_line(((x0, inner[0]), (x1, inner[1])), vertical=False)
            for bus, (x0, x1) in zip(buses, reach):
                (bx0, by0), (bx1, by1) = bus["box"]
                outer = (snap(by1 + s), snap(by1 + s + w)) if upward else (snap(by0 - s - w), snap(by0 - s))
                self._shield_line(((x0, outer[0]), (x1, outer[1])), vertical=False)
                cap_y = (min(inner[0], outer[0]), max(inner[1], outer[1]))
                if bus["port"] != "left":
                    self._shield_line(((x0, cap_y[0]), (snap(x0 + w), cap_y[1])), vertical=True)
                if bus["port"] != "right":
                    self._shield_line(((snap(x1 - w), cap_y[0]), (x1, cap_y[1])), vertical=True)

            # Metal5 VSS under the buses, their lines and their ports, joined to the ring
            overhang = self.shield_overhang
            x0, x1 = snap(span[0] - (overhang if buses[0]["port"] != "left" else 0)), span[1]
            outer_edge = snap(rt + s + self.bus_height + s + w) if upward else snap(rb - s - self.bus_height - s - w)
            if upward:
                m5 = ((x0, snap(rt - w - overhang)), (x1, snap(outer_edge + overhang)))
            else:
                m5 = ((x0, snap(outer_edge - overhang)), (x1, snap(rb + w + overhang)))
            shapes.rect(self.top, m5, self.L["Metal5"])

    def _bus_reach(self, bus):
        """x span of a bus with its end caps: a cap one space and one line past each end that is no port."""
        s, w = self.shield_space, self.lane
        (bx0, _), (bx1, _) = bus["box"]
        x0 = bx0 if bus["port"] == "left" else snap(bx0 - s - w)
        x1 = bx1 if bus["port"] == "right" else snap(bx1 + s + w)
        return x0, x1

    def draw_bottom_routes(self):
        # tracks: one Metal4 track per bottom net present in the row, VSS for inner dummies
        order = self.bottom_nets + ([VSS] if VSS not in self.bottom_nets else [])
        self.tracks = {}
        rows = {}
        for unit in self.units:
            if unit["ring"]:
                continue
            rows.setdefault(unit["row"], set()).add(unit["bottom"])
        e = self.m5_enclosure
        track_space = 0.3
        for grow, nets in rows.items():
            nets = [n for n in order if n in nets]
            ylo = self.row_y[grow] + (self.cell_length - self.unit_length) / 2 - e + self.via_enc
            yhi = self.row_y[grow] + (self.cell_length + self.unit_length) / 2 + e - self.via_enc
            row_top = self.row_y[grow] + self.cell_length
            # The tracks keep clear of the stubs' band, so that the gap each stub crosses
            # between its plate and the strip has no bottom-plate track under it; a
            # track there would add wiring that does not scale with its net's units.
            half_gap = (self.row_pitch - self.cell_length) / 2
            stubs = [(y0, y1) for _, _, y0, y1, _ in self.stubs
                     if y1 > self.row_y[grow] - half_gap and y0 < row_top + half_gap]
            free = self._open((ylo, yhi), [(y0 - track_space, y1 + track_space) for y0, y1 in stubs])
            least = self.via + 2 * self.via_enc
            room = [int((end - start + track_space) / (least + track_space) + 1e-9) for start, end in free]
            if sum(room) < len(nets):
                raise CapArrayError(
                    f"array {self.name}: row {grow} needs {len(nets)} bottom-plate tracks clear of the top-plate "
                    f"stubs and has room for {sum(room)} at a unit length of {self.unit_length} um; give fewer "
                    f"bottom nets a row or a unit of at least "
                    f"{snap_up(self.unit_length + (len(nets) - sum(room)) * (least + track_space))} um")
            left = list(nets)
            for (start, end), count in zip(free, room):
                here, left = left[:count], left[count:]
                if not here:
                    continue
                width = snap_down(min(1.5, (end - start - (len(here) - 1) * track_space) / len(here)))
                used = len(here) * width + (len(here) - 1) * track_space
                y = snap_down(start + (end - start - used) / 2)
                for net in here:
                    self.tracks[(grow, net)] = (y, snap(y + width))
                    y = snap(y + width + track_space)

        # collectors on Metal3 left of the rings, one per signal net
        signal_nets = [n for n in order if n != VSS and any(k[1] == n for k in self.tracks)]
        collector_width, collector_space = COLLECTOR_WIDTH, COLLECTOR_SPACE
        x = snap(self.ring_outer[0][0] - COLLECTOR_OFFSET)
        self.collectors = {}
        for net in signal_nets:
            x0 = snap(x - collector_width)
            self.collectors[net] = x0
            x = snap(x0 - collector_space)
        right = snap(self.column_x[-2] + self.cell_width + e)

        for (grow, net), (y0, y1) in self.tracks.items():
            if net == VSS:
                x0 = snap(self.ring_outer[0][0] + 0.3)
                shapes.rect(self.top, ((x0, y0), (right, y1)), self.L["Metal4"])
                _via_array(self.top, ((x0, y0), (snap(self.ring_inner[0][0] - 0.3), y1)),
                           self.L["Via4"], self.via, self.via_space, self.via_enc)
                continue
            x0 = self.collectors[net]
            shapes.rect(self.top, ((x0, y0), (right, y1)), self.L["Metal4"])
            _via_array(self.top, ((x0, y0), (x0 + collector_width, y1)),
                       self.L["Via3"], self.via, self.via_space, self.via_enc)

        for net, x0 in self.collectors.items():
            spans = [v for k, v in self.tracks.items() if k[1] == net]
            y0, y1 = min(s[0] for s in spans), max(s[1] for s in spans)
            shapes.rect(self.top, ((x0, y0), (x0 + collector_width, y1)), self.L["Metal3"])
            self.top.add(gdstk.Label(net, (snap(x0 + collector_width / 2), snap((y0 + y1) / 2)),
                                     layer=self.T["Metal3"][0], texttype=self.T["Metal3"][1]))

        # each active unit's plate drops onto its track
        for unit in self.units:
            if unit["ring"]:
                continue
            y0, y1 = self.tracks[(unit["row"], unit["bottom"])]
            (px0, _), (px1, _) = self.plate_box(unit)
            _via_array(self.top, ((px0, y0), (px1, y1)), self.L["Via4"], self.via, self.via_space, self.via_enc)

    def _tv1_tie(self, tm1_box, m5_box):
        """TopMetal1 over Metal5 with a TopVia1 array; both boxes already drawn or drawn here."""
        shapes.rect(self.top, tm1_box, self.L["TopMetal1"])
        shapes.rect(self.top, m5_box, self.L["Metal5"])
        (x0, y0), (x1, y1) = tm1_box
        (mx0, my0), (mx1, my1) = m5_box
        inner = ((max(x0 + self.tv1_tm1, mx0 + self.tv1_m5), max(y0 + self.tv1_tm1, my0 + self.tv1_m5)),
                 (min(x1 - self.tv1_tm1, mx1 - self.tv1_m5), min(y1 - self.tv1_tm1, my1 - self.tv1_m5)))
        self.tv1_boxes += _via_array(self.top, inner, self.L["TopVia1"], self.tv1, self.tv1_space, 0.0)

    def draw_dummy_ties(self):
        """Top plates of the dummies to VSS through TopVia1 onto Metal5 outside the MIM."""
        (rl, rb), (rr, rt) = self.ring_outer
        (il, ib), (ir, it) = self.ring_inner
        w = self.tm1
        for unit in self.units:
            if unit["kind"] != "dummy":
                continue
            (tx0, ty0), (tx1, ty1) = unit["tm1"]
            cx = snap((tx0 + tx1) / 2)
            hx0, hx1 = _centred((tx0 + tx1) / 2, w)
            hy0, hy1 = _centred((ty0 + ty1) / 2, w)
            margin = 0.5
            if unit["row"] == self.rows + 1:
                self._tv1_tie(((hx0, ty0), (hx1, snap(rt - margin))), ((hx0, snap(it + margin)), (hx1, rt)))
            elif unit["row"] == 0:
                self._tv1_tie(((hx0, snap(rb + margin)), (hx1, ty1)), ((hx0, rb), (hx1, snap(ib - margin))))
            elif unit["col"] == 0:
                self._tv1_tie(((snap(rl + margin), hy0), (tx1, hy1)), ((rl, hy0), (snap(il - margin), hy1)))
            elif unit["col"] == self.cols + 1:
                self._tv1_tie(((tx0, hy0), (snap(rr - margin), hy1)), ((snap(ir + margin), hy0), (rr, hy1)))
            else:
                # an inner dummy ties in its own channel, on the lanes next to it
                acol = unit["col"] - 1
                boundary = acol if acol < self.cols / 2 or len(self.top_nets) == 2 else acol + 1
                if boundary == acol:
                    lane_edge = self.lane_x(boundary, len(self.channels[boundary]) * 4 + 1)
                    plate_edge = unit["x"] - self.m5_enclosure
                    self._tv1_tie(((lane_edge, hy0), (cx, hy1)), ((lane_edge, hy0), (plate_edge, hy1)))
                else:
                    lane_edge = self.lane_x(boundary, 2)
                    plate_edge = unit["x"] + unit["width"] + self.m5_enclosure
                    self._tv1_tie(((cx, hy0), (lane_edge, hy1)), ((plate_edge, hy0), (lane_edge, hy1)))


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


def build(name, capacitors, unit_width, unit_length, out_dir="build", kit_name=kitmod.KIT_NAME,
          device_dir=None):
    """Writes GDS, SPICE and intent of one array; returns the intent as a dict."""
    kit = kitmod.load(kit_name)
    capacitors = [c if isinstance(c, Capacitor) else Capacitor(*c) for c in capacitors]
    validate(name, capacitors, unit_width, unit_length, kit)
    out_dir = Path(out_dir)
    drawer = _Drawer(name, capacitors, unit_width, unit_length, kit, device_dir or out_dir / "devices")
    drawer.layout_plan()
    library = drawer.draw()
    refuse_stray_centroids(drawer.units, kit.grid)
    circuit = schematic(name, capacitors, drawer.pieces)

    (x0, y0), (x1, y1) = drawer.top.bounding_box()
    intent = {
        "array": name,
        "generator": "misolt.layout.caparray",
        "unit_width": unit_width,
        "unit_length": unit_length,
        "cell_width": drawer.cell_width,
        "cell_length": drawer.cell_length,
        "cols": drawer.cols,
        "rows": drawer.rows,
        "top_nets": drawer.top_nets,
        "joined": drawer.joined,
        "bottom_nets": drawer.bottom_nets,
        "capacitors": [asdict(c) for c in capacitors],
        "units": [{k: v for k, v in u.items() if k != "tm1"} for u in drawer.units],
        "width_um": round(x1 - x0, 3),
        "height_um": round(y1 - y0, 3),
        "area_um2": round((x1 - x0) * (y1 - y0), 1),
        "mim_area_um2": round(sum(u["width"] * u["length"] for u in drawer.units), 3),
    }

    return shapes.write_cell(out_dir, name, library, circuit, intent)
