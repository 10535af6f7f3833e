"""Magic build of one cell, read back with klayout.db."""

import klayout.db as kdb
import pytest

from vantil import build
from vantil.cells import build_cell

MET1_LABEL = (68, 5)
LICON = (66, 44)
POLY = (66, 20)


def build_and_read(tmp_path_factory, name):
    out = tmp_path_factory.mktemp(name)
    print(f"building {name} in Magic")
    build.build([name], out=out, jobs=1)
    layout = kdb.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    return out, layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_and_read(tmp_path_factory, "mirror_small")


def texts(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()]


def test_files_written(built):
    out, _ = built
    for part in ("tcl/mirror_small.tcl", "mag/mirror_small.mag", "gds/mirror_small.gds",
                 "spice/mirror_small.spice"):
        assert (out / part).is_file(), part


def test_port_labels_reach_gds(built):
    _, layout = built
    assert sorted(texts(layout, MET1_LABEL)) == ["IN", "OUT", "VSS"]


def test_every_gate_has_a_contact(built):
    _, layout = built
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.find_layer(*POLY)))
    licon = kdb.Region(top.begin_shapes_rec(layout.find_layer(*LICON)))
    gates = len([line for line in build_cell("mirror_small").spice.splitlines() if line.startswith("X")])
    # Each finger's poly, merged with its pad, holds one contact
    contacted = [p for p in poly.each_merged() if not (kdb.Region(p) & licon).is_empty()]
    assert len(contacted) == gates


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(KeyError):
        build.build(["nokit_cell"], out=tmp_path)


def test_missing_pdk_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="rc file"):
        build.build(["mirror_small"], out=tmp_path)


DNWELL = (64, 18)
NWELL = (64, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)


@pytest.fixture(scope="module")
def deep(tmp_path_factory):
    return build_and_read(tmp_path_factory, "dnw_nfet_small")[1]


def region(layout, layer):
    index = layout.find_layer(*layer)
    assert index is not None, f"layer {layer} is not in the GDS"
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_deep_nwell_and_isolated_ptap_reach_gds(deep):
    dnw = region(deep, DNWELL)
    ptap = region(deep, TAP) & region(deep, PSDM)
    assert dnw.count() == 1
    assert not ptap.is_empty()
    assert (ptap - dnw).is_empty(), "a p-tap of the isolated well lies outside the deep n-well"


def test_ntap_ring_reaches_gds_in_nwell(deep):
    ntap = region(deep, TAP) & region(deep, NSDM)
    assert ntap.count() == 1, "the n-tap ring is not one closed shape"
    ring = next(iter(ntap.each()))
    assert ring.holes() == 1, "the n-tap ring is not closed"
    assert (ntap - region(deep, NWELL)).is_empty()
