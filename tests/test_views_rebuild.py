"""Every committed view rebuilt from inputs moved by a few units in the last place.

Another CPU makes numpy take other vector code paths, which moves computed
figures by a few units in their last binary place. Moving the inputs by as
much here must leave every view's text as committed.
"""

import csv
import dataclasses
import functools
import math
from pathlib import Path

import pytest

from misolt import kit as kitmod
from misolt import build, sweeps, views
from misolt.filter import captable, prototype, study, table3
from misolt.layout import caparray, mirror

ROOT = Path(__file__).resolve().parents[1]
DEVICE_DIR = ROOT / "build" / "devices"
DIRECTIONS = {"up": 1, "down": -1}


def committed(name):
    return (ROOT / "views" / name).read_text()


def moved_lines(text, name):
    """The lines of text that differ from views/name, as (committed, rebuilt) pairs."""
    old, new = committed(name).splitlines(), text.splitlines()
    pairs = [(a, b) for a, b in zip(old, new) if a != b]
    if len(old) != len(new):
        pairs.append((f"{len(old)} lines", f"{len(new)} lines"))
    return pairs


def nudged(value, steps):
    """value moved by steps units in the last place, up for steps > 0."""
    towards = math.inf if steps > 0 else -math.inf
    for _ in range(abs(steps)):
        value = math.nextafter(value, towards)
    return value


class Nudge:
    """Moves each float it is given by 1 to 4 units in the last place, in turn, in one direction."""

    def __init__(self, direction):
        self.direction = direction
        self.count = 0

    def __call__(self, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            return value
        self.count += 1
        return nudged(float(value), self.direction * (1 + self.count % 4))

    def mapping(self, values):
        return {key: self(value) for key, value in values.items()}

    def parameters(self, values):
        return tuple(self(value) if isinstance(value, float) else value for value in values)

    def prototype(self, proto):
        return dataclasses.replace(proto, **{f.name: self(getattr(proto, f.name)) for f in dataclasses.fields(proto)})

    def capacitors(self, capacitors):
        return [caparray.Capacitor(c.name, self(c.ratio), c.top, c.bottom) for c in capacitors]


@pytest.fixture(params=list(DIRECTIONS))
def nudge(request):
    return Nudge(DIRECTIONS[request.param])


def nudge_filter(monkeypatch, nudge, unit):
    """The filter's published columns, prototype and design point nudged, its unit too where unit is true."""
    monkeypatch.setattr(table3, "SBLP1", nudge.mapping(table3.SBLP1))
    monkeypatch.setattr(table3, "SODLP1", nudge.mapping(table3.SODLP1))
    monkeypatch.setattr(table3, "FS_HZ", nudge(table3.FS_HZ))
    monkeypatch.setattr(table3, "FC_HZ", nudge(table3.FC_HZ))
    proto = nudge.prototype(prototype.CC052548)
    monkeypatch.setattr(prototype, "CC052548", proto)
    monkeypatch.setattr(study, "FS_HZ", nudge(study.FS_HZ))
    monkeypatch.setattr(study, "FC_HZ", nudge(study.FC_HZ))
    unit_um = tuple(nudge(side) for side in captable.UNIT_UM) if unit else captable.UNIT_UM
    design = functools.partial(captable.design, fs=nudge(captable.FS_HZ), fc=nudge(captable.FC_HZ), unit_um=unit_um)
    monkeypatch.setattr(captable, "design", design)
    return proto


@pytest.fixture
def filter_inputs(monkeypatch, nudge):
    """Every input of the filter's views nudged; returns the prototype."""
    # the filter's arrays are cached once a process; drop them before and after
    sweeps.filter_arrays.cache_clear()
    yield nudge_filter(monkeypatch, nudge, unit=True)
    sweeps.filter_arrays.cache_clear()


@pytest.fixture
def filter_ratios(monkeypatch, nudge):
    """The inputs of the filter's capacitor ratios nudged, its unit as given."""
    sweeps.filter_arrays.cache_clear()
    yield nudge_filter(monkeypatch, nudge, unit=False)
    sweeps.filter_arrays.cache_clear()


# the sizing study and the capacitor table

def test_study_views_from_nudged_inputs(filter_inputs):
    texts = study.views(views.STUDY_HEADER, proto=filter_inputs)
    assert sorted(texts) == ["bitas_alphas.csv", "bitas_sblp1.csv", "bitas_sodlp1.csv"]
    moved = {name: moved_lines(text, name) for name, text in texts.items()}
    assert not any(moved.values()), moved


def test_capacitor_table_from_nudged_inputs(filter_inputs):
    assert not moved_lines(captable.view(captable.design()), "bitas_lowpass_caps.csv")


# the capacitor arrays, planned without drawing

def test_array_table_from_nudged_ratios(monkeypatch, filter_ratios, nudge):
    nudged_arrays = {name: (nudge.capacitors(capacitors), width, length)
                     for name, (capacitors, width, length) in sweeps.CAPARRAYS.items()}
    monkeypatch.setattr(sweeps, "CAPARRAYS", nudged_arrays)
    assert not moved_lines(views.caparray_table(), "caparray_table.csv")


def test_array_table_from_nudged_unit_sizes(monkeypatch, filter_inputs, nudge):
    nudged_arrays = {name: (capacitors, nudge(width), nudge(length))
                     for name, (capacitors, width, length) in sweeps.CAPARRAYS.items()}
    monkeypatch.setattr(sweeps, "CAPARRAYS", nudged_arrays)
    assert not moved_lines(views.caparray_table(), "caparray_table.csv")


# the drawn primitives' tables, from the committed figures

def committed_rows(name):
    lines = committed(name).splitlines()
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


def test_tgate_rows_from_nudged_figures(nudge):
    rows = []
    for row in committed_rows("tgate_table.csv"):
        parameters = sweeps.TGATES[row["cell"]]
        intent = {"nmos_finger_width": nudge(float(row["nmos_finger_width_um"])),
                  "pmos_finger_width": nudge(float(row["pmos_finger_width_um"])),
                  "width_um": nudge(float(row["width_um"])), "height_um": nudge(float(row["height_um"]))}
        rows.append(views.tgate_row(row["cell"], nudge.parameters(parameters), intent))
    assert not moved_lines(views._table(views.TGATE_HEADER, views.TGATE_COLUMNS, rows), "tgate_table.csv")


def test_guardring_rows_from_nudged_figures(nudge):
    rows = []
    for row in committed_rows("guardring_table.csv"):
        parameters = sweeps.GUARDRINGS[row["cell"]]
        intent = {"net": row["net"], "width": nudge(float(row["ring_width_um"])), "probe": row["probe"],
                  "width_um": nudge(float(row["width_um"])), "height_um": nudge(float(row["height_um"]))}
        rows.append(views.guardring_row(row["cell"], nudge.parameters(parameters), intent))
    assert not moved_lines(views._table(views.GUARDRING_HEADER, views.GUARDRING_COLUMNS, rows), "guardring_table.csv")


def test_diffpair_rows_from_nudged_figures(nudge):
    gates = {}
    for row in committed_rows("diffpair_table.csv"):
        gates.setdefault(row["cell"], []).append((row["side"], nudge(float(row["x_um"])), nudge(float(row["y_um"]))))
    rows = []
    for name, cell_gates in gates.items():
        rows += views.diffpair_cell_rows(name, nudge.parameters(sweeps.DIFFPAIRS[name]), {"gates": cell_gates})
    assert not moved_lines(views._table(views.DIFFPAIR_HEADER, views.DIFFPAIR_COLUMNS, rows), "diffpair_table.csv")


def test_mirror_rows_from_nudged_figures(nudge):
    intents = {}
    for row in committed_rows("mirror_table.csv"):
        n, m = (int(side) for side in row["ratio"].split(":"))
        intent = intents.setdefault(row["cell"], {"cell": row["cell"], "device": row["device"],
                                                  "nets": {"RAIL": row["rail"]}, "ratio": (n, m),
                                                  "gate_fingers": []})
        intent["gate_fingers"].append({"row": row["row"], "role": row["role"], "x": nudge(float(row["x_um"])),
                                       "y": nudge(float(row["y_um"]))})
    assert not moved_lines(mirror.table(list(intents.values())), "mirror_table.csv")


# the drawn primitives' tables, drawn again from nudged sizes

def sweep_devices():
    return build.primitive_devices(kitmod.load())


@pytest.fixture(scope="module")
def device_cache():
    """build/devices with every device of the drawn primitives' sweep; the tests fail without it."""
    missing = sorted(d.name for d in sweep_devices() if not (DEVICE_DIR / f"{d.name}.gds").is_file())
    if missing:
        pytest.fail(f"build/devices lacks {len(missing)} device variants of the sweep ({missing[0]} first); "
                    f"make devices draws them")
    return DEVICE_DIR


def test_drawn_tables_from_nudged_sizes(monkeypatch, nudge, device_cache):
    for name in ("TGATES", "GUARDRINGS", "DIFFPAIRS", "MIRRORS"):
        monkeypatch.setattr(sweeps, name, {cell: nudge.parameters(parameters)
                                           for cell, parameters in getattr(sweeps, name).items()})
    assert not moved_lines(views.tgate_table(device_cache), "tgate_table.csv")
    assert not moved_lines(views.guardring_table(device_cache), "guardring_table.csv")
    assert not moved_lines(views.diffpair_table(device_cache), "diffpair_table.csv")
    assert not moved_lines(views.mirror_table(device_cache), "mirror_table.csv")


def test_nudge_moves_by_units_in_the_last_place():
    assert nudged(1.0, 1) == 1.0 + 2 ** -52
    assert nudged(1.0, -2) == 1.0 - 2 * 2 ** -53
    nudge = Nudge(-1)
    assert [nudge(2.0) for _ in range(4)] == [nudged(2.0, -2), nudged(2.0, -3), nudged(2.0, -4), nudged(2.0, -1)]
    assert nudge(3) != 3 and nudge("x") == "x" and nudge(True) is True
