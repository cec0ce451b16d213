from pathlib import Path

import pytest

from osric import mna
from osric.layout import build_net
from osric.projection import MOMENT_LIMIT, ROUNDING_LIMIT, Reducer

NETS = Path(__file__).resolve().parent.parent / "nets"


@pytest.fixture(scope="module")
def wire_5mm(tmp_path_factory):
    return build_net(NETS / "sky130hd" / "met1_5mm.toml", build_root=tmp_path_factory.mktemp("build"))


def test_oblique_5mm_wire_at_order_12(wire_5mm):
    # every model whose rounding estimate is within the limit meets its moments, and the far
    # end's model, whose estimate is over it, is recorded as a breakdown
    reducer = Reducer(mna.build(wire_5mm), wire_5mm.name)
    broken = []
    for output in wire_5mm.outputs:
        model = reducer.reduce("oblique", 12, target=output)
        assert model.order == 12
        if model.breakdown:
            assert model.rounding > ROUNDING_LIMIT
            broken.append(output)
        else:
            assert model.rounding <= ROUNDING_LIMIT
            assert model.moment_error < MOMENT_LIMIT
    assert "sink1" in broken


def test_other_methods_5mm_wire_at_order_12(wire_5mm):
    reducer = Reducer(mna.build(wire_5mm), wire_5mm.name)
    for method in ("orthogonal", "ginv"):
        model = reducer.reduce(method, 12)
        assert model.usable
        assert model.moment_error < MOMENT_LIMIT


def test_unstable_oblique_orders_of_the_stem_tree(tmp_path):
    # the 300 um met3 stem with met1 branches of 200 and 700 um: some oblique models of order 4
    # have a pole in the right half plane, and are left out at that order only
    tree = build_net(NETS / "sky130hd" / "met3_stem_tree.toml", build_root=tmp_path)
    reducer = Reducer(mna.build(tree), tree.name)
    unstable = []
    for output in tree.outputs:
        model = reducer.reduce("oblique", 4, target=output)
        if not model.stable:
            assert max(model.poles.real) > 0
            unstable.append(output)
        assert reducer.reduce("oblique", 2, target=output).usable
    assert unstable == ["tap2", "tap6", "sink2"]
