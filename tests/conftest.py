from types import SimpleNamespace

import pytest

from lucprim import Kit, Npn, Ring


def build(cell, folder):
    gds, spice, pins = cell.write(folder)
    return SimpleNamespace(cell=cell, gds=gds, spice=spice, pins=pins)


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def npn_centroid(kit, tmp_path_factory):
    return build(Npn(ratio="1:8", centroid=True, kit=kit), tmp_path_factory.mktemp("npn"))


@pytest.fixture(scope="session")
def npn_centroid_tie(kit, tmp_path_factory):
    return build(Npn(ratio="1:8", centroid=True, tie=True, kit=kit), tmp_path_factory.mktemp("npn_tie"))


@pytest.fixture(scope="session")
def ring_vss(kit, tmp_path_factory):
    return build(Ring(net="VSS", kit=kit), tmp_path_factory.mktemp("ring_vss"))


@pytest.fixture(scope="session")
def ring_vdd(kit, tmp_path_factory):
    return build(Ring(net="VDD", kit=kit), tmp_path_factory.mktemp("ring_vdd"))
