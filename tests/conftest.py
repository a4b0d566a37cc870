"""Fixtures that many test files share."""

import pytest

from misolt import kit as kitmod


@pytest.fixture(scope="session")
def device_dir(tmp_path_factory):
    """One device cache for the whole run, so that each PCell variant is drawn once."""
    return tmp_path_factory.mktemp("devices")


@pytest.fixture(scope="session")
def kit():
    return kitmod.load()
