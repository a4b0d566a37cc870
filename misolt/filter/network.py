"""The switched network of bitas_lowpass: the sign-inverted ladder of eqs. 8 to 10 (BITAS paper, Fig. 4).

Every branch of the capacitor table becomes a capacitor with its top plate on
the virtual-ground side and its switches. A non-delayed branch transfers its
charge in phi2 through the integrator's TD switch pair, a delayed one in phi1
through the TQ pair, and an unswitched coupling sits between the source's
output and the virtual ground. A branch of sign -1 is the inverting
stray-insensitive integrator (bottom plate on the source in the transfer
phase), a branch of sign +1 the non-inverting one (bottom plate on the source
in the other phase), so each source is read at the end of phi2, or at the end
of phi1 for a non-delayed non-inverting branch.

Names follow one scheme, shared with the transistor-level schematic. An
integrator is known by its tag (V1, I2, V3, I4, V5). Its output net is the tag
itself, except V5's, which is the port VOUT, and the input is the port VIN.
Array nets are the tag, an underscore and the array's own net (V1_VG, V1_TD,
V1_TQ, V1_S_VIN_D), while an array's OUT and X_<source> nets are the outputs
themselves. A capacitor keeps its name in the capacitor table (C0 to C20). A
switch is named by its integrator's tag, its array net and the net on its far
side (V1_TD_VG, V1_S_VIN_D_VCM, V1_VG_V1 for the reset across the integrating
capacitor), an OTA by its tag and OTA (V1_OTA). A SPICE deck puts the element
letter in front: S or X for a switch, E or X for an OTA. The phases are
PHI1, PHI2, PHI1E and PHI2E, the reset RST, and the analog ground VCM.
"""

from dataclasses import dataclass

from misolt.filter import captable, zmodel

PHASES = ("PHI1", "PHI2", "PHI1E", "PHI2E")
RESET = "RST"
GROUND = "VCM"
PORTS = ("VIN", "VOUT", "VCM", "CLK", "RST")

# transfer phase, and its early phase on the virtual-ground side, of each group
TRANSFER = {"D": "PHI2", "Q": "PHI1"}
OTHER = {"PHI1": "PHI2", "PHI2": "PHI1"}
EARLY = {"PHI1": "PHI1E", "PHI2": "PHI2E"}


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    name: str
    a: str
    b: str
    phase: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    ratio: float
    integrator: str
    branch: str


@dataclass(frozen=True)
class Branch:
    """One z-model branch as drawn: its capacitor, arrangement and switches."""
    model: zmodel.Branch
    capacitor: str
    arrangement: str      # inverting, non-inverting or unswitched
    group: str            # D, Q, or "" for an unswitched coupling
    transfer: str         # phase in which the charge reaches the virtual ground, "" if unswitched
    top_switches: tuple   # names of the shared virtual-ground-side pair
    bottom_switches: tuple


@dataclass(frozen=True)
class Integrator:
    name: str
    tag: str
    output: str
    vg: str
    capacitor: str
    ota: str
    reset_switches: tuple


@dataclass(frozen=True)
class Description:
    integrators: tuple
    capacitors: tuple
    switches: tuple
    branches: tuple
    unit_farad: float

    def capacitor(self, name):
        return _find(self.capacitors, name, "capacitor")

    def switch(self, name):
        return _find(self.switches, name, "switch")

    def integrator(self, name):
        return _find(self.integrators, name, "integrator")

    def nets(self):
        found = set()
        for c in self.capacitors:
            found.update((c.top, c.bottom))
        for s in self.switches:
            found.update((s.a, s.b, s.phase))
        for i in self.integrators:
            found.update((i.output, i.vg))
        return found

    def network(self):
        """The z-model network of the description, at the drawn ratios."""
        integrators = {i.name: self.capacitor(i.capacitor).ratio for i in self.integrators}
        branches = tuple(_replace_coefficient(b.model, self.capacitor(b.capacitor).ratio) for b in self.branches)
        return zmodel.Network(integrators, branches, zmodel.OUTPUT, 1.0)


def _replace_coefficient(branch, value):
    return zmodel.Branch(branch.into, branch.source, value, branch.op, branch.sign, branch.label)


def _find(items, name, kind):
    for item in items:
        if item.name == name:
            return item
    raise NetworkError(f"no {kind} named {name!r}")


def tag(name):
    return captable.TAGS[name]


def output_net(name):
    """The net driven by an integrator's OTA, or the input port for VIN."""
    if name == zmodel.INPUT:
        return "VIN"
    if name == zmodel.OUTPUT:
        return "VOUT"
    return tag(name)


def global_net(integrator, local):
    """The schematic's net for array net local of integrator's array."""
    if local == "OUT":
        return output_net(integrator)
    if local.startswith("X_"):
        source = local[2:]
        names = {tag(n): n for n in zmodel.NODES + (zmodel.INPUT,)}
        if source not in names:
            raise NetworkError(f"array net {local} of {integrator} names no source")
        return output_net(names[source])
    return f"{tag(integrator)}_{local}"


def switch_name(integrator, local, far):
    return f"{tag(integrator)}_{local}_{far}"


def arrangement_of(branch):
    if branch.op == "unswitched":
        return "unswitched"
    return "inverting" if branch.sign < 0 else "non-inverting"


def describe(table):
    """The description of a capacitor table (captable.design()) at its drawn ratios."""
    drawn = captable.drawn_network(table)
    rows = list(table.rows)
    index = {(row.integrator, row.branch): k for k, row in enumerate(rows)}
    capacitors = [Capacitor(f"C{k}", global_net(row.integrator, row.top), global_net(row.integrator, row.bottom),
                            row.drawn_ratio, row.integrator, row.branch) for k, row in enumerate(rows)]

    switches = {}

    def add(switch):
        known = switches.get(switch.name)
        if known is not None and known != switch:
            raise NetworkError(f"switch {switch.name} is asked for twice with different nets or phases")
        switches[switch.name] = switch
        return switch.name

    # integrators, OTAs and reset switches
    integrators = []
    for k, row in enumerate(rows):
        if row.kind != "integrating":
            continue
        name = row.integrator
        vg = global_net(name, "VG")
        out = output_net(name)
        reset = (add(Switch(switch_name(name, "VG", out), vg, out, RESET)),
                 add(Switch(switch_name(name, "VG", GROUND), vg, GROUND, RESET)))
        integrators.append(Integrator(name, tag(name), out, vg, f"C{k}", f"{tag(name)}_OTA", reset))

    # branches with their switches
    names = [row.branch for row in rows if row.kind != "integrating"]
    branches = []
    for model, name in zip(drawn.branches, names):
        row = rows[index[(model.into, name)]]
        capacitor = capacitors[index[(model.into, name)]]
        arrangement = arrangement_of(model)
        if arrangement == "unswitched":
            if row.top != "VG" or not row.bottom.startswith("X_"):
                raise NetworkError(f"unswitched branch {name} has nets {row.top}, {row.bottom}")
            branches.append(Branch(model, capacitor.name, arrangement, "", "", (), ()))
            continue
        group = "D" if model.op == "direct" else "Q"
        if row.top != f"T{group}" or row.bottom != f"S_{tag(model.source)}_{group}":
            raise NetworkError(f"switched branch {name} has nets {row.top}, {row.bottom}, not of group {group}")
        transfer = TRANSFER[group]
        sampling = OTHER[transfer]
        vg = global_net(model.into, "VG")

        # shared virtual-ground-side pair on the early phases
        top = (add(Switch(switch_name(model.into, row.top, "VG"), capacitor.top, vg, EARLY[transfer])),
               add(Switch(switch_name(model.into, row.top, GROUND), capacitor.top, GROUND, EARLY[sampling])))

        # source-side pair on the late phases
        source = output_net(model.source)
        on_source = transfer if arrangement == "inverting" else sampling
        bottom = (add(Switch(switch_name(model.into, row.bottom, source), capacitor.bottom, source, on_source)),
                  add(Switch(switch_name(model.into, row.bottom, GROUND), capacitor.bottom, GROUND,
                             OTHER[on_source])))
        branches.append(Branch(model, capacitor.name, arrangement, group, transfer, top, bottom))

    return Description(tuple(integrators), tuple(capacitors), tuple(switches.values()), tuple(branches),
                       table.unit_farad)
