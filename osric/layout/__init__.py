"""Nets drawn and extracted with Magic, read into RC trees."""

from pathlib import Path

from .draw import LayoutError, SpecError, draw_net, plan_net, read_spec
from .extract import extract_net

__all__ = ["LayoutError", "SpecError", "build_net", "draw_net", "extract_net", "plan_net", "read_spec"]


def build_net(spec_path, build_root="build"):
    """Draw, extract and store one net; returns its RCTree.

    The tree's timing attribute holds the seconds spent in Magic for drawing (draw_s) and for
    extraction (extract_s), so that a bench can log them, and its agreement attribute the
    largest relative differences that the extraction checks found.
    """
    spec = read_spec(spec_path)
    plan = plan_net(spec)
    folder = Path(build_root) / "nets" / spec.kit / spec.name
    drawing = draw_net(plan, folder)
    extraction = extract_net(plan, folder)
    tree = extraction.tree
    tree.write(folder / f"{spec.name}.rctree.json")
    tree.timing = {"draw_s": drawing.seconds, "extract_s": extraction.seconds}
    return tree
