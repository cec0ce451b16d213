from pathlib import Path

import pytest

from osric import mna
from osric.layout import build_net
from osric.projection import CONDITION_LIMIT, MOMENT_LIMIT, Reducer

NETS = Path(__file__).resolve().parent.parent / "nets"


@pytest.fixture(scope="module")
def wire_5mm(tmp_path_factory):
    return build_net(NETS / "sky130hd" / "met1_5mm.toml", build_root=tmp_path_factory.mktemp("build"))


def test_oblique_5mm_wire_at_order_12(wire_5mm):
    # W stays orthonormal, so the moments hold wherever W^T V is well conditioned,
    # and the one model whose W^T V is not is recorded as a breakdown.
    reducer = Reducer(mna.build(wire_5mm), wire_5mm.name)
    broken = []
    for output in wire_5mm.outputs:
        model = reducer.reduce("oblique", 12, target=output)
        assert model.order == 12
        if model.breakdown:
            assert model.condition > CONDITION_LIMIT
            broken.append(output)
        else:
            assert model.condition <= CONDITION_LIMIT
            assert model.moment_error < MOMENT_LIMIT
    assert broken == ["sink1"]


def test_other_methods_5mm_wire_at_order_12(wire_5mm):
    reducer = Reducer(mna.build(wire_5mm), wire_5mm.name)
    for method in ("orthogonal", "ginv"):
        model = reducer.reduce(method, 12)
        assert model.usable
        assert model.moment_error < MOMENT_LIMIT
