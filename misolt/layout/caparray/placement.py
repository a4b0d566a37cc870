"""Placement of an array's pieces on its grid.

Whole units go in point-symmetric pairs, and singles and trimmed units take
the places nearest the centre, each capacitor held to the columns that offer
its top net. The guards at the end of placement refuse an array that breaks
the datasheet's placement rules, before anything is drawn.
"""

import math

from misolt.layout.caparray.units import CapArrayError

# a centroid may lie this many pitches from the array centre, in x and in y
HALF_PITCH = 0.5
OFFSET_TOLERANCE = 1e-9
GRID_TRIES = 20


# decimals of the grid skew that the choice compares
SKEW_DECIMALS = 9


def grid_for(pieces_by_cap):
    """Cell size (the largest plate) and active grid of an array's pieces."""
    pieces = [p for v in pieces_by_cap.values() for p in v]
    cell_width = max(p.width for p in pieces)
    cell_length = max(p.length for p in pieces)
    cols, rows = choose_grid(len(pieces), cell_width, cell_length)
    return cell_width, cell_length, cols, rows


def choose_grid(count, cell_width, cell_length):
    """Columns and rows near square in size, with the fewest empty cells.

    The skew is compared at nine decimals, so that a grid and its transpose
    of a square cell, or a grid at the aspect limit of 2, tie exactly
    whatever the last bits of the unit's sides. A tie goes to fewer rows.
    """
    best = None
    limit = round(math.log(2.0), SKEW_DECIMALS)
    for rows in range(1, count + 1):
        cols = math.ceil(count / rows)
        slack = cols * rows - count
        aspect = (cols * cell_width) / (rows * cell_length)
        skew = round(abs(math.log(aspect)), SKEW_DECIMALS)
        in_range = skew <= limit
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
