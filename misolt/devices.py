"""Device runner: draws every SG13_dev PCell variant that a build needs.

All variants missing from the cache folder are drawn in one KLayout run, since
the PCell library costs seconds to load. Each variant lands in its own GDS,
named by its parameters, and is read back into gdstk by the generators.
"""

import json
import os
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from misolt import kit as kitmod

SCRIPT = Path(__file__).parent / "klayout" / "draw_devices.py"
DEFAULT_DIR = Path("build") / "devices"


class DeviceError(RuntimeError):
    pass


def _nm(value_um):
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class Device:
    pcell: str
    params: tuple = field(default_factory=tuple)  # sorted (name, value in um or count)

    @property
    def name(self):
        parts = [self.pcell]
        for key, value in self.params:
            parts.append(f"{key}{_nm(value)}" if isinstance(value, float) else f"{key}{value}")
        return "_".join(parts)

    def pcell_params(self):
        return {key: (f"{value:.4f}u" if isinstance(value, float) else str(value)) for key, value in self.params}


def cmim(width, length):
    return Device("cmim", (("l", float(length)), ("w", float(width))))


def mos(pcell, width, length, fingers):
    """An nmosHV or pmosHV of total width w over ng fingers."""
    return Device(pcell, (("l", float(length)), ("ng", int(fingers)), ("w", float(width))))


def ensure(devices, folder=DEFAULT_DIR, kit=None):
    """Draws the devices not yet in folder; returns {device: gds path}."""
    kit = kit or kitmod.load()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {device: folder / f"{device.name}.gds" for device in set(devices)}
    missing = [device for device, path in paths.items() if not path.is_file()]
    if missing:
        jobs = [
            {"name": d.name, "pcell": d.pcell, "params": d.pcell_params(), "path": str(paths[d].resolve())}
            for d in sorted(missing, key=lambda d: d.name)
        ]
        with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
            json.dump(jobs, handle)
            job_file = handle.name
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path))
        env.pop("KLAYOUT_HOME", None)
        try:
            result = subprocess.run(
                ["klayout", "-zz", "-rd", f"jobs={job_file}", "-r", str(SCRIPT)],
                env=env, capture_output=True, text=True,
            )
        finally:
            os.unlink(job_file)
        absent = [d.name for d in missing if not paths[d].is_file()]
        if result.returncode != 0 or absent:
            raise DeviceError(
                f"klayout could not draw {', '.join(absent) or 'the devices'}:\n{result.stdout}{result.stderr}"
            )
    return paths


def load_cell(device, path, library):
    """Reads one drawn device into a gdstk library (once) and returns its cell."""
    for cell in library.cells:
        if cell.name == device.name:
            return cell
    source = gdstk.read_gds(str(path))
    cells = [cell for cell in source.cells if cell.name == device.name]
    if len(cells) != 1:
        raise DeviceError(f"{path} does not hold exactly one cell {device.name}")
    library.add(cells[0])
    return cells[0]
