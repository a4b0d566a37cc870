"""Fixtures that many test files share."""

import subprocess
from pathlib import Path

import pytest

from misolt import kit as kitmod

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def device_dir(tmp_path_factory):
    """One device cache for the whole run, so that each PCell variant is drawn once."""
    return tmp_path_factory.mktemp("devices")


@pytest.fixture(scope="session")
def kit():
    return kitmod.load()


@pytest.fixture
def kit_drc(tmp_path):
    """A function that runs signoff run --only drc on tmp_path/CELL.gds, a written case, and returns stdout.

    The case's schematic is an empty subcircuit, and the configuration takes
    the primitives' limits. A run that gives no verdict, or none for drc,
    fails the test.
    """
    def run(cell):
        # a missing case would fail drc for want of a file, which reads like the deck's known miss
        assert (tmp_path / f"{cell}.gds").is_file(), f"{cell}.gds was not written"
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A\n.ends\n")
        config = tmp_path / f"{cell}_drc.toml"
        config.write_text(f'include = "signoff/primitives.limits.toml"\n[library]\ncells = ["{cell}"]\n'
                          f'layout = "{tmp_path}/{{cell}}.gds"\nschematic = "{tmp_path}/{{cell}}.spice"\n')
        done = subprocess.run(["signoff", "run", str(config), "--only", "drc"], cwd=ROOT, capture_output=True,
                              text=True, timeout=600)
        assert "SIGNOFF PARTIAL" in done.stdout or "SIGNOFF FAIL" in done.stdout, done.stdout + done.stderr
        assert " drc " in done.stdout, done.stdout
        return done.stdout
    return run
