# Shared test fixtures

from pathlib import Path

import pytest

from pinmargin.kit import open_kit
from pinmargin.netlist import read_library

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return open_kit()


@pytest.fixture(scope="session")
def kit_library(kit):
    return read_library(kit.netlist("R"))


@pytest.fixture
def cases() -> Path:
    return CASES


def pytest_configure(config):
    config.addinivalue_line("markers", "spice: runs ngspice")
