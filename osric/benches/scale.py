"""Reduction cost on long RC lines: time, peak memory and claimed-moment error per size."""

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from ..projection import MAX_ORDER, METHODS, MOMENT_LIMIT

SIZES = (1_000, 10_000, 100_000)
SEED = 2026
TAP_COUNT = 8

# one 5 mm met1-like wire cut into more and more segments, so that its moments stay put
LINE_RESISTANCE_KOHM = 4.5
LINE_CAPACITANCE_FF = 800.0

THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")


class ScaleError(RuntimeError):
    pass


def rc_line(nodes, seed=SEED):
    """RC tree of a line of nodes segments, each R and C drawn in 0.5 ... 1.5 of its even share."""
    from ..rctree import RCTree

    if nodes < TAP_COUNT + 1:
        raise ScaleError(f"an RC line needs at least {TAP_COUNT + 1} nodes, not {nodes}")
    generator = np.random.default_rng(seed)
    resistance = LINE_RESISTANCE_KOHM / nodes * generator.uniform(0.5, 1.5, nodes)
    capacitance = LINE_CAPACITANCE_FF / nodes * generator.uniform(0.5, 1.5, nodes)
    names = ["in"] + [f"n{index}" for index in range(1, nodes + 1)]
    taps = {f"tap{index}": names[index * nodes // (TAP_COUNT + 1)] for index in range(1, TAP_COUNT + 1)}
    return RCTree(
        name=f"line_{nodes}",
        root="in",
        capacitance=dict(zip(names, [0.0] + capacitance.tolist())),
        resistors=[(names[index], names[index + 1], value) for index, value in enumerate(resistance.tolist())],
        taps=taps,
        sinks={"sink1": names[-1]},
    )


def measure(nodes, order=MAX_ORDER, seed=SEED):
    """Build, reduce by every method at one order and check the claims, in this process."""
    from ..mna import build
    from ..projection import Reducer

    baseline = peak_rss_mib()
    started = time.perf_counter()
    tree = rc_line(nodes, seed)
    network = build(tree)
    reducer = Reducer(network, tree.name, max_order=order)
    worst, where, models, left_out = 0.0, "", 0, []
    for method in METHODS:
        targets = network.outputs if method == "oblique" else [None]
        for target in targets:
            model = reducer.reduce(method, order, target=target)
            models += 1
            name = method + (f" for {target}" if target else "")
            if model.breakdown:
                left_out.append(f"{name} ({model.note})")
                continue
            error = math.inf if math.isnan(model.moment_error) else model.moment_error
            if error > worst or not where:
                worst, where = error, name
    seconds = time.perf_counter() - started
    if not where:
        raise ScaleError(f"every model of the {nodes}-node line broke down at q = {order}, so no claim was checked")
    return {
        "nodes": nodes, "order": order, "seconds": seconds, "peak_mib": peak_rss_mib(),
        "baseline_mib": baseline, "moment_rel_err": float(worst), "worst_model": where,
        "models": models, "breakdowns": len(left_out), "left_out": left_out,
    }


def peak_rss_mib(status="/proc/self/status"):
    """Peak resident set of this process since its exec, interpreter and libraries included.

    We read Linux's VmHWM and not ru_maxrss, because a child started from a large parent
    inherits the parent's peak in ru_maxrss.
    """
    try:
        text = Path(status).read_text()
    except OSError as error:
        raise ScaleError(f"cannot read the peak memory from {status}: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "VmHWM:":
            if len(words) != 3 or words[2] != "kB" or not words[1].isdigit():
                raise ScaleError(f"{status}: unparsed line {line.strip()!r}")
            return int(words[1]) / 1024
    raise ScaleError(f"{status}: no VmHWM line")


def run_size(nodes, order=MAX_ORDER):
    """measure() in a fresh process on one core with one BLAS thread, so its peak is its own."""
    environment = dict(os.environ)
    environment.update({name: "1" for name in THREAD_VARIABLES})
    core = min(os.sched_getaffinity(0))
    command = ["taskset", "-c", str(core), sys.executable, "-m", "osric.benches.scale", str(nodes), str(order)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-6:])
        raise ScaleError(f"scale run of {nodes} nodes exited {result.returncode}:\n{tail}")
    lines = result.stdout.strip().splitlines()
    try:
        data = json.loads(lines[-1])
    except (IndexError, json.JSONDecodeError):
        raise ScaleError(f"scale run of {nodes} nodes printed no result: {result.stdout[-200:]!r}") from None
    if data.get("nodes") != nodes:
        raise ScaleError(f"scale run of {nodes} nodes reported {data.get('nodes')!r} nodes")
    return data


def figures(results):
    """name = value lines, and whether every size met the moment limit."""
    lines, passed = [], True
    for data in results:
        tag = f"scale_{data['nodes']}"
        lines += [
            f"{tag}_seconds = {data['seconds']:.3g}",
            f"{tag}_peak_mib = {data['peak_mib']:.4g}",
            f"{tag}_baseline_mib = {data['baseline_mib']:.4g}",
            f"{tag}_moment_rel_err = {data['moment_rel_err']:.3g}",
            f"{tag}_breakdowns = {data['breakdowns']}",
        ]
        if data["worst_model"]:
            lines.append(f"# {tag}_moment_rel_err set by {data['worst_model']} at q={data['order']}")
        lines += [f"# {tag} left out {item}, a breakdown, and its claims with it" for item in data["left_out"]]
        if not data["moment_rel_err"] <= MOMENT_LIMIT:
            passed = False
            lines.append(f"# {tag}: claimed moments miss by {data['moment_rel_err']:.3g}, "
                         f"above the limit of {MOMENT_LIMIT:g}")
    return lines, passed


if __name__ == "__main__":
    try:
        print(json.dumps(measure(int(sys.argv[1]), int(sys.argv[2]) if len(sys.argv) > 2 else MAX_ORDER)))
    except (ScaleError, ValueError) as error:
        print(f"osric: error: {error}", file=sys.stderr)
        sys.exit(1)
