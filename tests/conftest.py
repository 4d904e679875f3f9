import copy

import pytest

from odrel import generate, source
from odrel.views import lef

XOR2 = source.CELLS / "xor2_1"


@pytest.fixture(scope="session")
def xor2_placement():
    return source.read_placement(XOR2 / "placement.toml")


@pytest.fixture
def placement(xor2_placement):
    return copy.deepcopy(xor2_placement)


@pytest.fixture(scope="session")
def strict_sizes(xor2_placement):
    return source.read_sizes(XOR2 / "sizes.toml", "strict", xor2_placement)


@pytest.fixture(scope="session")
def strict_geometry():
    return generate.build("xor2_1", "strict")


@pytest.fixture(scope="session")
def strict_gds(strict_geometry, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / f"{strict_geometry.name}.gds"
    return generate.write_gds(strict_geometry, path)


@pytest.fixture(scope="session")
def strict_lef(strict_gds, xor2_placement):
    return lef.macro_lef(strict_gds, xor2_placement.ports)
