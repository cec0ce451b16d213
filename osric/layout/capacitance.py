"""Substrate capacitance of one drawn net, counted the way Magic's extractor counts it.

Magic starts from area and perimeter per layer and then takes three amounts off, even where the
conductor that causes them belongs to the same net: the area of an upper layer over any lower
one, the fringe of an upper layer's edge that lands on a lower layer within the side halo, and
the fringe of an edge that a shape of its own layer faces within the halo. We reproduce those
cuts on our own rectangles, so that the capacitance we spread over the nodes adds up to Magic's
printed total, and give each cut to the piece whose edge or area it comes from.
"""

import math
from collections import defaultdict
from dataclasses import dataclass

FRINGE_MULTIPLIER = 0.02    # Magic's fringe scale, per aF/um^2 of the layer's area capacitance
ARCTAN_SCALE = 0.6366       # Magic's 2/pi, truncated as in its source
BUCKET_NM = 10_000


@dataclass(frozen=True)
class LayerCaps:
    order: int              # Magic's planeorder; higher is further from the substrate
    area_af_um2: float
    perimeter_af_um: float

    def fringe(self, distance_nm):
        """Share of the edge's fringe capacitance that lands within distance_nm."""
        return ARCTAN_SCALE * math.atan(FRINGE_MULTIPLIER * self.area_af_um2 * distance_nm / 1000)


class _Index:
    """Rectangles of the net bucketed on a coarse grid, for strip queries."""

    def __init__(self, rectangles):
        self.rectangles = rectangles
        self.buckets = defaultdict(list)
        for number, (_, box, _) in enumerate(rectangles):
            for key in self._keys(box):
                self.buckets[key].append(number)

    @staticmethod
    def _keys(box):
        for i in range(box[0] // BUCKET_NM, box[2] // BUCKET_NM + 1):
            for j in range(box[1] // BUCKET_NM, box[3] // BUCKET_NM + 1):
                yield i, j

    def near(self, box):
        found = set()
        for key in self._keys(box):
            found.update(self.buckets.get(key, ()))
        return [self.rectangles[number] for number in sorted(found)]


def _frame(box, side, rectangle):
    """A rectangle in the frame of one edge of box: (along low, along high, normal low, normal high).

    The normal points out of box, so that a shape beyond the edge has positive normal values.
    """
    x0, y0, x1, y1 = rectangle
    if side == "top":
        return x0, x1, y0 - box[3], y1 - box[3]
    if side == "bottom":
        return x0, x1, box[1] - y1, box[1] - y0
    if side == "right":
        return y0, y1, x0 - box[2], x1 - box[2]
    return y0, y1, box[0] - x1, box[0] - x0


def _edge(box, side):
    if side in ("top", "bottom"):
        return box[0], box[2]
    return box[1], box[3]


def _strip(box, side, low, high, halo):
    x0, y0, x1, y1 = box
    if side == "top":
        return low, y1, high, y1 + halo
    if side == "bottom":
        return low, y0 - halo, high, y0
    if side == "right":
        return x1, low, x1 + halo, high
    return x0 - halo, low, x0, high


def _merge(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def _covered_area(box, others):
    """Area of box covered by the union of others, in nm^2."""
    clipped = []
    for other in others:
        piece = (max(box[0], other[0]), max(box[1], other[1]), min(box[2], other[2]), min(box[3], other[3]))
        if piece[0] < piece[2] and piece[1] < piece[3]:
            clipped.append(piece)
    if not clipped:
        return 0
    xs = sorted({value for piece in clipped for value in (piece[0], piece[2])})
    ys = sorted({value for piece in clipped for value in (piece[1], piece[3])})
    area = 0
    for left, right in zip(xs, xs[1:]):
        for low, high in zip(ys, ys[1:]):
            if any(p[0] <= left < p[2] and p[1] <= low < p[3] for p in clipped):
                area += (right - left) * (high - low)
    return area


def cuts(rectangles, layers, halo_nm):
    """Capacitance taken off each owner, in aF.

    rectangles: (metal type, box in nm, owner) with no two boxes of one type overlapping.
    layers: {metal type: LayerCaps}.
    """
    index = _Index(rectangles)
    taken = defaultdict(float)
    for magic_type, box, owner in rectangles:
        caps = layers[magic_type]

        # area over the net's own lower layers
        lower = [other for other_type, other, _ in index.near(box) if layers[other_type].order < caps.order]
        covered = _covered_area(box, lower)
        if covered:
            taken[owner] += caps.area_af_um2 * covered / 1e6

        for side in ("left", "right", "bottom", "top"):
            start, stop = _edge(box, side)
            strip = _strip(box, side, start, stop, halo_nm)
            framed = [(other_type, _frame(box, side, other)) for other_type, other, _ in index.near(strip)]

            # exposed parts of the edge, and where they change what lies beyond
            abutting = [(a, b) for t, (a, b, n0, n1) in framed if t == magic_type and n0 <= 0 < n1]
            points = {start, stop}
            for _, (a, b, n0, n1) in framed:
                if n1 > 0 and n0 < halo_nm:
                    points.update(value for value in (a, b) if start < value < stop)
            points = sorted(points)
            for low, high in zip(points, points[1:]):
                middle = (low + high) / 2
                if any(a <= middle < b for a, b in abutting):
                    continue
                length_um = (high - low) / 1000
                beyond = [(t, n0, n1) for t, (a, b, n0, n1) in framed if a <= middle < b and n1 > 0 and n0 < halo_nm]

                # a shape of the same layer facing the edge stops its fringe there
                blockers = [n0 for t, n0, _ in beyond if t == magic_type and n0 > 0]
                reach = min(blockers, default=halo_nm)
                if reach < halo_nm:
                    taken[owner] += caps.perimeter_af_um * length_um * (1 - caps.fringe(reach))

                # fringe landing on each lower layer, one layer at a time
                by_layer = defaultdict(list)
                for t, n0, n1 in beyond:
                    if layers[t].order < caps.order and n0 < reach:
                        by_layer[t].append((max(n0, 0), min(n1, reach)))
                for intervals in by_layer.values():
                    for near, far in _merge(intervals):
                        taken[owner] += caps.perimeter_af_um * length_um * (caps.fringe(far) - caps.fringe(near))
    return dict(taken)
