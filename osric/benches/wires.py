"""The wire bench: every net of a kit reduced, played back and compared with its full network."""

import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import compare, elmore, kits, mna, sta
from ..pending import read_pending
from ..projection import MAX_ORDER, METHODS, Reducer
from ..rctree import RCTree
from ..spice import decks, run

HAND_TREE = Path("tests/cases/hand_tree.json")
MISS_KEY = re.compile(r"^osric:miss:([^/\s]+)/([^/\s]+)/([^/\s]+)$")
EXTRACTION = "extraction"


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


@dataclass
class Worst:
    """Largest (or least) value seen so far and what set it."""

    least: bool = False
    value: float = None
    where: str = ""

    def offer(self, value, where):
        if value is None:
            return
        if self.value is None or (value < self.value if self.least else value > self.value):
            self.value, self.where = float(value), where


@dataclass
class NetResult:
    name: str
    nodes: int
    elmore_m1_rel_err: float
    mirror_rel_err: float
    choices: dict = field(default_factory=dict)
    ratios: list = field(default_factory=list)      # rows for the histograms
    unusable: list = field(default_factory=list)    # (method, q, target, reason)
    seconds: dict = field(default_factory=dict)


def read_listed_misses(path, kit):
    """{(net, method): reason} from the pending list's osric:miss rows of this kit."""
    path = Path(path)
    listed = {}
    if not path.exists():
        return listed
    for row in read_pending(path):
        if (row.name, row.check) != ("osric", "miss"):
            continue
        match = MISS_KEY.match(row.key)
        if not match:
            raise BenchError(f"{path}:{row.number}: miss key {row.key!r} is not osric:miss:KIT/NET/METHOD")
        if match.group(3) not in METHODS + (EXTRACTION,):
            raise BenchError(f"{path}:{row.number}: unknown method {match.group(3)!r}")
        if match.group(1) != kit:
            continue
        pair = (match.group(2), match.group(3))
        if pair in listed:
            raise BenchError(f"{path}:{row.number}: {row.key} is listed twice")
        listed[pair] = row.reason
    return listed


def new_checks():
    """The worst value of each bench check; the PSD check keeps the least eigenvalue ratio."""
    return {
        "elmore": Worst(), "moments": Worst(), "psd": Worst(least=True), "mirror": Worst(),
        "resistance": Worst(), "capacitance": Worst(),
    }


def load_nets(kit_name, build_root, nets_root="nets"):
    """The hand-built tree and every drawn net of the kit that passes the extraction checks.

    Returns the trees with their extraction time, {net: message} for the nets whose extracted
    network disagrees with their drawing, which are left out, and the names of the trees that
    hold more than one sink on more than one layer.
    """
    from ..layout import build_net, read_spec
    from ..layout.extract import ExtractionMismatch, ShapeMismatch

    trees = [(RCTree.read(HAND_TREE), 0.0)]
    failed, branched = {}, set()
    specs = sorted(Path(nets_root, kit_name).glob("*.toml"))
    if not specs:
        raise BenchError(f"no net specs in {Path(nets_root, kit_name)}")
    for spec in specs:
        start = time.monotonic()
        try:
            tree = build_net(spec, build_root=build_root)
        except ExtractionMismatch as error:
            failed[error.net] = str(error)
            log(f"{kit_name}: {error}")
            continue
        except ShapeMismatch as error:
            failed[spec.stem] = str(error)
            log(f"{kit_name}: {error}")
            continue
        if len(tree.sinks) > 1 and len({segment.layer for segment in read_spec(spec).segments}) > 1:
            branched.add(tree.name)
        trees.append((tree, time.monotonic() - start))
    return trees, failed, branched


def elmore_error(tree, network):
    """Worst relative difference between the tree walk and -m1 over every node."""
    walk = elmore.elmore(tree)
    first = network.solve(network.C @ network.solve(network.B))
    worst = 0.0
    for index, node in enumerate(network.nodes):
        # a branch with no capacitance has zero delay by both routes
        difference = abs(walk[node] - first[index])
        if first[index] == 0:
            worst = max(worst, 0.0 if difference == 0 else math.inf)
        else:
            worst = max(worst, difference / abs(first[index]))
    return worst, walk


def reduce_net(name, reducer, outputs, points, checks, result):
    """Every method at every order: claims into checks, left-out models into result.unusable.

    Returns the playback sessions and {session name: (method, q)}.
    """
    sessions = []
    models = {}
    for method in METHODS:
        targets = outputs if method == "oblique" else [None]
        for q in range(1, MAX_ORDER + 1):
            group = []
            for target in targets:
                model = reducer.reduce(method, q, target=target)
                where = f"{name} {method} q={q}" + (f" for {target}" if target else "")
                # a broken-down model is left out at that order, and so are its claims
                if not model.breakdown:
                    checks["moments"].offer(model.moment_error, where)
                if method == "orthogonal":
                    checks["psd"].offer(model.min_eig_ratio, where)
                measured = [target] if target else outputs
                if not model.usable:
                    reason = "unstable" if not model.stable else f"breakdown ({model.note})"
                    result.unusable.append((method, q, target, reason))
                    continue
                late = decks.unsettled(model, measured, points)
                if late:
                    result.unusable.append((method, q, target, f"unsettled ({late})"))
                    continue
                try:
                    group.append((decks.ReducedDeck(model, measured), measured))
                except decks.DeckError as error:
                    result.unusable.append((method, q, target, str(error)))
            if not group:
                continue

            # the oblique models of one order, one per output, share one session
            deck = group[0][0] if len(group) == 1 else decks.ReducedDeck.group([item for item, _ in group])
            session = f"{name}/{method}/{q}"
            models[session] = (method, q)
            sessions.append(run.Session(session, deck, [label for _, labels in group for label in labels], points))
    return sessions, models


def bench_net(tree, header, jobs, build_root, checks):
    """Reduce one net at every order, play everything back and choose the orders."""
    started = time.monotonic()
    outputs = tree.outputs
    network = mna.build(tree, outputs)
    m1_error, walk = elmore_error(tree, network)
    largest = max(walk.values())
    checks["elmore"].offer(m1_error, tree.name)

    points = [decks.make_point(header, ramp, "rise", largest) for ramp in compare.RAMPS]
    points.append(decks.make_point(header, compare.MIRROR_RAMP, "fall", largest))
    rising = points[:-1]

    result = NetResult(name=tree.name, nodes=network.size, elmore_m1_rel_err=m1_error, mirror_rel_err=None)
    sessions = [run.Session(f"{tree.name}/full", decks.FullDeck(tree, outputs), outputs, points)]
    reduced, models = reduce_net(tree.name, Reducer(network, tree.name), outputs, rising, checks, result)
    sessions += reduced
    result.seconds["reduce"] = time.monotonic() - started

    started = time.monotonic()
    measures = run.run_sessions(sessions, cache_folder=Path(build_root, "cache"),
                                run_root=Path(build_root, "run"), jobs=jobs, progress=False)
    result.seconds["playback"] = time.monotonic() - started
    result.seconds["sessions"] = len(sessions)

    full = measures[f"{tree.name}/full"]
    result.mirror_rel_err = compare.mirror_error(full)
    checks["mirror"].offer(result.mirror_rel_err, tree.name)

    seen, unseen = compare.point_sets(tree.taps, tree.sinks)
    seen_set = set(seen)
    unseen_set = set(unseen)
    for method in METHODS:
        by_order = {q: {} for q in range(1, MAX_ORDER + 1)}
        for name, (model_method, q) in models.items():
            if model_method != method:
                continue
            for (key, label), measure in measures[name].items():
                ramp = float(key[len("rise"):])
                by_order[q][(ramp, label)] = measure
        for q, values in by_order.items():
            for (ramp, label), measure in values.items():
                reference = full[(compare.rise_key(ramp), label)]
                kind = "seen" if (ramp, label) in seen_set else "unseen" if (ramp, label) in unseen_set else "other"
                result.ratios.append({
                    "method": method, "order": q, "ramp": ramp, "output": label, "set": kind,
                    "delay_ratio": compare.bound_ratio(measure.delay_ps, reference.delay_ps),
                    "slew_ratio": compare.bound_ratio(measure.slew_ps, reference.slew_ps),
                    "delay_ps": measure.delay_ps, "full_delay_ps": reference.delay_ps,
                })
        result.choices[method] = compare.choose_order(tree.name, method, seen, unseen, full, by_order)

    # Elmore beside the models, delay only
    for ramp in compare.RAMPS:
        for label in outputs:
            reference = full[(compare.rise_key(ramp), label)]
            estimate = walk[tree.output_node(label)]
            result.ratios.append({
                "method": "elmore", "order": 0, "ramp": ramp, "output": label, "set": "all",
                "delay_ratio": compare.bound_ratio(estimate, reference.delay_ps), "slew_ratio": None,
                "delay_ps": estimate, "full_delay_ps": reference.delay_ps,
            })
    return result


def run_wires(kit_name, jobs=None, build_root="build", pending="signoff/pending"):
    kits.kit(kit_name)
    header = kits.kit_header(kit_name)
    listed = read_listed_misses(pending, kit_name)

    started = time.monotonic()
    trees, failed, branched = load_nets(kit_name, build_root)
    extraction = time.monotonic() - started
    log(f"{kit_name}: extraction of {len(trees) - 1 + len(failed)} drawn nets took {extraction:.1f} s")
    checks = new_checks()
    for tree, _ in trees:
        agreement = getattr(tree, "agreement", None)
        if agreement:
            checks["resistance"].offer(agreement["resistance"], tree.name)
            checks["capacitance"].offer(agreement["capacitance"], tree.name)

    # SPEF of every net read back by OpenSTA
    read = [tree for tree, _ in trees]
    readback = sta.readback(kit_name, read, Path(build_root, "spef", kit_name))
    spef = {"error": sta.spef_cap_rel_err(read, readback.nets),
            "elmore": sta.spef_elmore_rel_err(read, readback.nets, sta.receiver_pin_caps(kit_name)),
            "warnings": sta.spef_warnings(readback)}
    log(f"{kit_name}: OpenSTA read {len(trees)} SPEF files in {readback.seconds:.1f} s, "
        f"{spef['warnings']} warnings")

    results = []
    for tree, extract_seconds in trees:
        result = bench_net(tree, header, jobs, build_root, checks)
        result.seconds["extract"] = extract_seconds
        results.append(result)
        seconds = result.seconds
        log(f"{kit_name}: net {tree.name} ({result.nodes} nodes): extract {extract_seconds:.1f} s, "
            f"reduce {seconds['reduce']:.1f} s, playback {seconds['playback']:.1f} s "
            f"({seconds['sessions']} sessions)")
    log(f"{kit_name}: wire bench took {time.monotonic() - started:.1f} s, of which extraction {extraction:.1f} s")
    return summarise(kit_name, results, checks, listed, build_root, failed, spef, len(branched))


def summarise(kit_name, results, checks, listed, build_root, failed=None, spef=None, branched=None):
    failed = failed or {}
    figures = {"nets": len(results)}
    if branched is not None:
        figures["branched_multilayer_nets"] = branched
    figures["elmore_m1_rel_err"] = checks["elmore"].value
    figures["moment_rel_err"] = checks["moments"].value
    figures["orthogonal_min_eig_ratio"] = checks["psd"].value
    figures["mirror_rel_err"] = checks["mirror"].value
    notes = {
        "elmore_m1_rel_err": checks["elmore"].where,
        "moment_rel_err": checks["moments"].where,
        "orthogonal_min_eig_ratio": checks["psd"].where,
        "mirror_rel_err": checks["mirror"].where,
    }
    for name, key in (("extraction_res_rel_err", "resistance"), ("extraction_cap_rel_err", "capacitance")):
        if key in checks and checks[key].value is not None:
            figures[name] = checks[key].value
            notes[name] = checks[key].where
    if spef is not None:
        figures["spef_cap_rel_err"] = spef["error"].value
        figures["spef_elmore_rel_err"] = spef["elmore"].value
        figures["spef_warnings"] = spef["warnings"]
        notes["spef_cap_rel_err"] = spef["error"].net
        notes["spef_elmore_rel_err"] = spef["elmore"].net

    misses = []
    seen_pairs = set()
    for method in METHODS:
        delay = Worst()
        slew = Worst()
        for result in results:
            choice = result.choices[method]
            pair = (result.name, method)
            seen_pairs.add(pair)
            if choice.miss:
                misses.append((result.name, method, choice))
                if pair in listed:
                    continue
            delay.offer(choice.delay_ratio, f"{result.name} q={choice.order or choice.best_order}")
            slew.offer(choice.slew_ratio, f"{result.name} q={choice.order or choice.best_order}")
        for kind, worst in (("delay", delay), ("slew", slew)):
            # with every pair of the method a listed miss there is nothing to gate, and that must not pass
            name = f"{method}_{kind}_ratio"
            figures[name] = worst.value if worst.value is not None else math.inf
            notes[name] = worst.where if worst.value is not None else "no net outside the listed misses"

    missed_pairs = {(net, method) for net, method, _ in misses}
    missed_pairs |= {(net, EXTRACTION) for net in failed}
    stale = [pair for pair in listed if pair not in missed_pairs]
    figures["extraction_mismatches"] = sum(1 for net in failed if (net, EXTRACTION) not in listed)
    figures["stale_miss_rows"] = len(stale)
    figures["unlisted_misses"] = len(missed_pairs - set(listed))
    figures["unstable_models"] = sum(1 for r in results for item in r.unusable if item[3] == "unstable")
    figures["breakdown_models"] = sum(1 for r in results for item in r.unusable if item[3] != "unstable")

    summary = {
        "kit": kit_name, "figures": figures, "notes": notes,
        "misses": [miss_row(kit_name, net, method, choice) for net, method, choice in misses]
        + [{"key": f"osric:miss:{kit_name}/{net}/{EXTRACTION}", "reason": message}
           for net, message in sorted(failed.items())],
        "stale_rows": [f"osric:miss:{kit_name}/{net}/{method}" for net, method in stale],
        "nets": [net_summary(result) for result in results],
    }
    folder = Path(build_root, "wires", kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(summary, indent=1, default=_json_default) + "\n")
    return summary


def miss_row(kit_name, net, method, choice):
    def at(point):
        return f" ({point[1]}, {point[0]:g} ps ramp)" if point else ""

    if choice.order is None:
        seen = choice.best_seen
        error = (f"best q={choice.best_order}, seen delay ratio {seen.delay:.3g}{at(seen.delay_at)}, "
                 f"slew ratio {seen.slew:.3g}{at(seen.slew_at)}")
    elif not choice.unseen.complete:
        error = (f"seen delay ratio {choice.seen.delay:.3g}, slew ratio {choice.seen.slew:.3g} at q={choice.order}; "
                 f"the other unseen points reach delay ratio {choice.unseen.delay:.3g}, slew ratio {choice.unseen.slew:.3g}")
    else:
        unseen = choice.unseen
        error = (f"unseen delay ratio {unseen.delay:.3g}{at(unseen.delay_at)}, "
                 f"slew ratio {unseen.slew:.3g}{at(unseen.slew_at)}")
    return {"key": f"osric:miss:{kit_name}/{net}/{method}", "reason": f"{choice.miss}; {error}"}


def net_summary(result):
    choices = {}
    for method, choice in result.choices.items():
        choices[method] = {
            "order": choice.order, "best_order": choice.best_order,
            "seen_delay": choice.seen.delay if choice.seen else None,
            "seen_slew": choice.seen.slew if choice.seen else None,
            "unseen_delay": choice.delay_ratio if choice.order else None,
            "unseen_slew": choice.slew_ratio if choice.order else None,
            "delay_ratio": choice.delay_ratio,
            "slew_ratio": choice.slew_ratio,
            "miss": choice.miss,
        }
    return {
        "name": result.name, "nodes": result.nodes, "seconds": result.seconds,
        "elmore_m1_rel_err": result.elmore_m1_rel_err, "mirror_rel_err": result.mirror_rel_err,
        "choices": choices, "ratios": result.ratios,
        "unusable": [list(item) for item in result.unusable],
    }


def _json_default(value):
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    raise TypeError(f"cannot write {type(value).__name__} to JSON")


def format_figure(value):
    if value is None:
        raise BenchError("a figure has no value")
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return f"{value:.6g}"


def print_figures(summary, stream=sys.stdout):
    for name, value in summary["figures"].items():
        print(f"{name} = {format_figure(value)}", file=stream)
    for name, where in summary["notes"].items():
        if where:
            print(f"# {name} set by {where}", file=stream)
    for miss in summary["misses"]:
        print(f"# miss {miss['key']} {miss['reason']}", file=stream)
    for key in summary["stale_rows"]:
        print(f"# listed miss now within bound, remove its row: {key}", file=stream)
