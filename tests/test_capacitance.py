import math

import pytest

from osric.layout.capacitance import LayerCaps, cuts

# sky130A's metal1 and metal2 over the substrate (aF/um^2, aF/um), side halo 8 um
METAL1 = LayerCaps(order=4, area_af_um2=25.78, perimeter_af_um=40.57)
METAL2 = LayerCaps(order=5, area_af_um2=17.5, perimeter_af_um=37.76)
METAL3 = LayerCaps(order=6, area_af_um2=12.37, perimeter_af_um=40.99)
LAYERS = {"metal1": METAL1, "metal2": METAL2, "metal3": METAL3}
HALO = 8000


def fringe(caps, microns):
    return 0.6366 * math.atan(0.02 * caps.area_af_um2 * microns)


def test_fringe_share_by_hand():
    # 0.6366 atan(0.02 * 17.5 * 8) = 0.78160
    assert METAL2.fringe(8000) == pytest.approx(0.78160, abs=1e-5)


def test_single_wire_has_no_cut():
    assert cuts([("metal1", (0, -70, 100_000, 70), "wire")], LAYERS, HALO) == {}


def test_pad_over_pad_takes_the_upper_area():
    rectangles = [("metal1", (-160, -160, 160, 160), "lower"), ("metal2", (-160, -160, 160, 160), "upper")]
    taken = cuts(rectangles, LAYERS, HALO)
    assert set(taken) == {"upper"}
    assert taken["upper"] == pytest.approx(17.5 * 0.32 ** 2)


def test_area_over_two_lower_layers_is_taken_once():
    rectangles = [("metal1", (-160, -160, 160, 160), "a"), ("metal2", (-185, -185, 185, 185), "b"),
                  ("metal3", (-245, -245, 245, 245), "c")]
    taken = cuts(rectangles, LAYERS, HALO)
    # metal3 over the union of both pads, which is metal2's pad, and metal2 over metal1's; no
    # lower pad reaches beyond an upper edge, so no fringe is taken
    assert taken == {"b": pytest.approx(17.5 * 0.32 ** 2), "c": pytest.approx(12.37 * 0.37 ** 2)}


def test_edge_over_a_lower_wire_by_hand():
    # a metal2 pad whose left edge looks over a metal1 wire leaving to the left
    rectangles = [("metal1", (-100_000, -70, -160, 70), "wire"), ("metal2", (-160, -160, 160, 160), "pad")]
    taken = cuts(rectangles, LAYERS, HALO)
    assert taken == {"pad": pytest.approx(37.76 * 0.14 * 0.78160, rel=1e-4)}


@pytest.mark.parametrize("near, cut", [(7999, True), (8000, False)])
def test_lower_wire_starting_at_the_halo(near, cut):
    # a metal1 wire from near to 10 um out under the pad's left edge takes the fringe from near to 8 um
    rectangles = [("metal1", (-10_160, -70, -160 - near, 70), "wire"), ("metal2", (-160, -160, 160, 160), "pad")]
    taken = cuts(rectangles, LAYERS, HALO)
    if cut:
        assert taken == {"pad": pytest.approx(37.76 * 0.14 * (fringe(METAL2, 8.0) - fringe(METAL2, 7.999)), rel=1e-6)}
    else:
        assert taken == {}


# Splitting the edge at the ends of a shape past the halo would only cut it into pieces whose
# cuts add up to the same figure (to rounding), so the test holds the figure and not the split.
def test_shape_beyond_the_halo_leaves_the_edge_whole():
    # metal1 from 2 to 4 um above a 10 um metal2 edge, and metal2 9 um above it over the edge's right half
    edge = ("metal2", (0, 0, 10_000, 500), "edge")
    under = ("metal1", (0, 2500, 10_000, 4500), "under")
    beyond = ("metal2", (5000, 9500, 20_000, 10_000), "beyond")
    taken = cuts([edge, under, beyond], LAYERS, HALO)
    assert taken["edge"] == pytest.approx(37.76 * 10.0 * (fringe(METAL2, 4.0) - fringe(METAL2, 2.0)), rel=1e-9)


# The ends of every shape within the halo split the edge, so no piece's midpoint falls on one, and
# whether a shape's far end counts as facing the edge (a <= middle < b or <= b) cannot be seen.
@pytest.mark.parametrize("along, length", [((0, 6000), 6.0), ((4000, 10_000), 6.0), ((-5000, 2000), 2.0)])
def test_lower_wire_along_part_of_the_edge(along, length):
    # metal1 from 1 to 3 um above a 10 um metal2 edge takes the fringe of only the length it faces
    edge = ("metal2", (0, 0, 10_000, 500), "edge")
    under = ("metal1", (along[0], 1500, along[1], 3500), "under")
    taken = cuts([edge, under], LAYERS, HALO)
    assert taken == {"edge": pytest.approx(37.76 * length * (fringe(METAL2, 3.0) - fringe(METAL2, 1.0)), rel=1e-9)}


def test_lower_wire_ending_inside_the_halo():
    # the wire under the edge's strip runs from 1 um to 3 um out
    rectangles = [("metal1", (-3160, -70, -1160, 70), "wire"), ("metal2", (-160, -160, 160, 160), "pad")]
    taken = cuts(rectangles, LAYERS, HALO)
    assert taken["pad"] == pytest.approx(37.76 * 0.14 * (fringe(METAL2, 3.0) - fringe(METAL2, 1.0)), rel=1e-9)


@pytest.mark.parametrize("gap, blocked", [(7990, True), (7999, True), (8000, False), (8010, False)])
def test_same_layer_edge_blocks_within_the_halo(gap, blocked):
    rectangles = [("metal1", (0, 0, 1000, 10_000), "left"), ("metal1", (1000 + gap, 0, 2000 + gap, 10_000), "right")]
    taken = cuts(rectangles, LAYERS, HALO)
    if blocked:
        each = 40.57 * 10.0 * (1 - fringe(METAL1, gap / 1000))
        assert taken == {"left": pytest.approx(each, rel=1e-9), "right": pytest.approx(each, rel=1e-9)}
    else:
        assert taken == {}


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_same_layer_shape_sets_the_reach(order):
    # two shapes face the edge at 1 um and 3 um, given in either order; only the nearer counts,
    # and a metal1 wire beyond it gets no fringe from the edge
    edge = ("metal2", (0, 0, 10_000, 500), "edge")
    near = ("metal2", (0, 1500, 10_000, 2000), "near")
    far = ("metal2", (0, 3500, 10_000, 4000), "far")
    under = ("metal1", (0, 2500, 10_000, 3000), "under")
    taken = cuts([edge] + [near, far][::order] + [under], LAYERS, HALO)
    assert taken["edge"] == pytest.approx(37.76 * 10.0 * (1 - fringe(METAL2, 1.0)), rel=1e-9)


def test_abutting_boxes_have_no_edge_between_them():
    rectangles = [("metal1", (0, -70, 10_000, 70), "first"), ("metal1", (10_000, -70, 20_000, 70), "second")]
    assert cuts(rectangles, LAYERS, HALO) == {}


# The abutment's end is a split point of the edge, so the midpoint of the piece after it never lies
# on that end, and whether the abutting interval takes in its end (< b or <= b) cannot be seen.
@pytest.mark.parametrize("order", [1, -1])
def test_edge_past_an_abutment_keeps_its_fringe(order):
    # metal2 abuts the first 4 um of a 10 um metal2 edge; metal1 from 1 to 3 um above the edge takes
    # the fringe of the other 6 um only
    edge = ("metal2", (0, 0, 10_000, 1000), "edge")
    abutting = ("metal2", (0, 1000, 4000, 3000), "abutting")
    under = ("metal1", (0, 2000, 10_000, 4000), "under")
    taken = cuts([edge] + [abutting, under][::order], LAYERS, HALO)
    assert taken["edge"] == pytest.approx(37.76 * 6.0 * (fringe(METAL2, 3.0) - fringe(METAL2, 1.0)), rel=1e-9)
