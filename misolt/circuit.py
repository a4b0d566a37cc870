"""Netlist objects and the SPICE writer.

Schematics are written from the circuit description, never from a layout, so
that LVS compares two independent views. Kit devices are instantiated as the
kit's subcircuits; a subcircuit of our own is repeated, never given m=.
"""

import math
import re
from dataclasses import dataclass, field

NAME_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# kit subcircuits and their pin order
KIT_DEVICES = {
    "cap_cmim": ("PLUS", "MINUS"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}


class CircuitError(ValueError):
    pass


def _check_name(kind, name):
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise CircuitError(f"{kind} name {name!r} is not a plain SPICE name")


def format_um(value_um):
    if not math.isfinite(value_um) or value_um <= 0:
        raise CircuitError(f"length {value_um!r} um is not a positive number")
    text = f"{value_um:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass
class Instance:
    name: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)

    def line(self):
        words = [f"X{self.name}", *self.nets, self.model]
        for key, value in self.params.items():
            words.append(f"{key}={value}")
        return " ".join(words)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    comment: str = ""

    def __post_init__(self):
        _check_name("subcircuit", self.name)
        for port in self.ports:
            _check_name("port", port)
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError(f"subcircuit {self.name} lists a port twice")

    def add(self, name, model, nets, **params):
        _check_name("instance", name)
        for net in nets:
            _check_name("net", net)
        if "m" in params and model not in KIT_DEVICES:
            raise CircuitError(f"instance {name}: m= on subcircuit {model}; repeat the instance instead")
        if model in KIT_DEVICES and len(nets) != len(KIT_DEVICES[model]):
            raise CircuitError(f"instance {name}: {model} takes {len(KIT_DEVICES[model])} nets, got {len(nets)}")
        if any(instance.name == name for instance in self.instances):
            raise CircuitError(f"instance {name} is defined twice in {self.name}")
        self.instances.append(Instance(name, model, tuple(nets), dict(params)))

    def add_cmim(self, name, top, bottom, width_um, length_um):
        """A cap_cmim with its top plate (PLUS) first."""
        self.add(name, "cap_cmim", (top, bottom), w=format_um(width_um), l=format_um(length_um))

    def spice(self):
        lines = []
        if self.comment:
            lines.extend(f"* {text}" for text in self.comment.splitlines())
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines.extend(instance.line() for instance in self.instances)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
