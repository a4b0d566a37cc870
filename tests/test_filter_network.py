"""The switched network of bitas_lowpass against the capacitor table and the z-model."""

import functools
import re
from pathlib import Path

import numpy as np
import pytest

from misolt.filter import behavioural, captable, network, zmodel

ROOT = Path(__file__).resolve().parents[1]


@functools.lru_cache(maxsize=None)
def table():
    return captable.design()


@functools.lru_cache(maxsize=None)
def description():
    return network.describe(table())


def switches_on(net):
    return [s for s in description().switches if net in (s.a, s.b)]


def test_every_branch_has_its_capacitor_and_switches():
    drawn = captable.drawn_network(table())
    d = description()
    assert len(d.branches) == len(drawn.branches)
    for branch, model in zip(d.branches, drawn.branches):
        c = d.capacitor(branch.capacitor)
        assert branch.model == model
        assert c.ratio == model.coefficient
        if model.op == "unswitched":
            assert branch.top_switches == () and branch.bottom_switches == ()
            assert c.top == d.integrator(model.into).vg
            assert c.bottom == network.output_net(model.source)
        else:
            assert len(branch.top_switches) == 2 and len(branch.bottom_switches) == 2
            for name in branch.top_switches:
                assert c.top in (d.switch(name).a, d.switch(name).b)
            for name in branch.bottom_switches:
                assert c.bottom in (d.switch(name).a, d.switch(name).b)
    for integrator, value in drawn.integrators.items():
        i = d.integrator(integrator)
        c = d.capacitor(i.capacitor)
        assert c.ratio == value and c.top == i.vg and c.bottom == i.output


def test_capacitor_names_and_nets_follow_the_table():
    d = description()
    for k, row in enumerate(table().rows):
        c = d.capacitor(f"C{k}")
        assert (c.integrator, c.branch) == (row.integrator, row.branch)
        assert c.top == network.global_net(row.integrator, row.top)
        assert c.bottom == network.global_net(row.integrator, row.bottom)


def test_description_gives_the_drawn_z_model():
    freqs = np.linspace(0, behavioural.FS_HZ / 2, 257)
    a = zmodel.ZModel(captable.drawn_network(table()), behavioural.FS_HZ).response(freqs)
    b = zmodel.ZModel(description().network(), behavioural.FS_HZ).response(freqs)
    assert np.max(np.abs(a - b)) == 0.0


def test_top_plates_on_the_virtual_ground_side():
    d = description()
    vgs = {i.vg for i in d.integrators}
    tops = {f"{i.tag}_{net}" for i in d.integrators for net in ("TD", "TQ")}
    for c in d.capacitors:
        assert c.top in vgs | tops, c
        assert c.bottom not in vgs | tops, c


def test_phases_of_the_shared_pairs():
    d = description()
    for branch in d.branches:
        if branch.arrangement == "unswitched":
            continue
        vg = d.integrator(branch.model.into).vg
        to_vg, to_ground = (d.switch(n) for n in branch.top_switches)
        assert vg in (to_vg.a, to_vg.b) and network.GROUND in (to_ground.a, to_ground.b)
        if branch.group == "D":
            assert (to_vg.phase, to_ground.phase) == ("PHI2E", "PHI1E")
        else:
            assert (to_vg.phase, to_ground.phase) == ("PHI1E", "PHI2E")
        to_source, to_vcm = (d.switch(n) for n in branch.bottom_switches)
        assert network.output_net(branch.model.source) in (to_source.a, to_source.b)
        assert network.GROUND in (to_vcm.a, to_vcm.b)
        assert {to_source.phase, to_vcm.phase} == {"PHI1", "PHI2"}


def test_branches_of_one_phasing_share_one_pair():
    d = description()
    pairs = {}
    for branch in d.branches:
        if branch.arrangement == "unswitched":
            continue
        pairs.setdefault((branch.model.into, branch.group), set()).add(branch.top_switches)
    assert all(len(found) == 1 for found in pairs.values())
    assert set(pairs) == {("V1'", "D"), ("V1'", "Q"), ("I2", "Q"), ("V3", "D"), ("I4", "Q"), ("V5'", "D")}
    # a top net has its pair and nothing else, a bottom net its own pair
    for i in d.integrators:
        for net in ("TD", "TQ"):
            found = switches_on(f"{i.tag}_{net}")
            assert len(found) in (0, 2)
    for c in d.capacitors:
        if "_S_" in c.bottom:
            assert len(switches_on(c.bottom)) == 2


def test_reset_switches():
    d = description()
    for i in d.integrators:
        across, to_ground = (d.switch(n) for n in i.reset_switches)
        assert {across.a, across.b} == {i.vg, i.output} and across.phase == "RST"
        assert {to_ground.a, to_ground.b} == {i.vg, "VCM"} and to_ground.phase == "RST"


def op_from_switches(branch):
    """(op, sign) that the switch phases give, read at the end of phi2."""
    d = description()
    to_vg = d.switch(branch.top_switches[0])
    to_source = d.switch(branch.bottom_switches[0])
    transfer = to_vg.phase[:-1]
    sign = -1 if to_source.phase == transfer else +1
    return ("direct" if transfer == "PHI2" else "delayed"), sign


def test_phasing_follows_the_model():
    for branch in description().branches:
        if branch.arrangement != "unswitched":
            assert op_from_switches(branch) == (branch.model.op, branch.model.sign), branch.capacitor


def test_inverting_and_non_inverting_arrangements():
    d = description()
    for branch in d.branches:
        if branch.arrangement == "unswitched":
            continue
        to_source = d.switch(branch.bottom_switches[0])
        if branch.arrangement == "inverting":
            assert to_source.phase == branch.transfer
        else:
            assert to_source.phase != branch.transfer
    kinds = {(b.capacitor, b.arrangement) for b in d.branches}
    assert ("C6", "non-inverting") in kinds and ("C7", "non-inverting") in kinds
    assert ("C5", "inverting") in kinds and ("C18", "inverting") in kinds


def test_names_are_plain_spice_names():
    d = description()
    names = [c.name for c in d.capacitors] + [s.name for s in d.switches] + [i.ota for i in d.integrators]
    assert len(names) == len(set(names))
    for name in names + sorted(d.nets()):
        assert re.fullmatch(r"[A-Z][A-Z0-9_]*", name), name


def test_unknown_names_raise():
    with pytest.raises(network.NetworkError):
        description().switch("V1_TD_NOWHERE")
    with pytest.raises(network.NetworkError):
        network.global_net("V1'", "X_V7")


def test_committed_deck_is_the_generated_one():
    committed = (ROOT / behavioural.COMMITTED_DECK).read_text()
    assert committed == behavioural.deck_text(description(), behavioural.default_stimulus())
    lines = committed.splitlines()
    assert lines[0].startswith("bitas_behavioural: ")
    assert lines[1].startswith("* Generated by misolt.filter.behavioural")
    assert "set num_threads=1" in lines


def test_deck_has_no_multiplier_on_our_subcircuits():
    deck = (ROOT / behavioural.COMMITTED_DECK).read_text()
    for line in deck.splitlines():
        if line[:1].upper() == "X" or line.lower().startswith(".subckt"):
            assert not re.search(r"\bm\s*=", line, re.I), line
    # every switch and capacitor of the description is one element line
    for s in description().switches:
        assert deck.count(f"\nS{s.name} ") == 1
    for c in description().capacitors:
        assert deck.count(f"\n{c.name} ") == 1
