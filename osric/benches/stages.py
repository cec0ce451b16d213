"""The stage bench: every stage of a kit's sample in ngspice and in OpenSTA under every calculator."""

import concurrent.futures
import json
import statistics
import sys
import time
from dataclasses import asdict
from pathlib import Path

from .. import kits, stages
from ..cells import kitcells, measure
from ..findings import ELMORE, StageFinding, rank, worst_stages
from ..layout import build_net
from ..layout.extract import ExtractionMismatch, ShapeMismatch
from ..liberty.reader import read_library
from ..liberty.writer import library_path
from ..sta import timing

REFERENCE = "dmp_ceff_elmore"
# report_dcalc prints four decimals in the Liberty's unit (0.1 ps for ns), report_checks six of a ps
TIMED_DELAY_PS = 0.1


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def _nets(kit_name, names, build_root):
    """The RC tree of every net, drawn by the drawing step the wire bench shares, and the nets
    whose extraction disagrees with their drawing."""
    trees, failed = {}, {}
    for name in dict.fromkeys(names):
        try:
            trees[name] = build_net(Path("nets", kit_name, f"{name}.toml"), build_root=build_root)
        except (ExtractionMismatch, ShapeMismatch) as error:
            failed[name] = str(error)
    return trees, failed


def _sta_driver(stage, arc):
    return timing.Driver(cell=stage.driver.cell, pin=arc.pin, output=arc.output, side=dict(stage.driver.side))


def _time_stage(stage, arc, tree, liberty, folder, calculators):
    """report_checks and report_dcalc of one stage under every calculator, each in a process of
    its own."""
    folder.mkdir(parents=True, exist_ok=True)
    driver = _sta_driver(stage, arc)
    timing.write_stage(tree, stage.kit, driver, folder, stage.name)
    checks, breakdowns = {}, {}
    for calculator in calculators:
        place = folder / calculator
        checks[calculator] = timing.check_stage(stage.name, tree, driver, liberty, calculator, arc.transitions,
                                                place / "checks", source=folder)
        breakdowns[calculator] = timing.dcalc_stage(stage.name, driver, liberty, calculator, arc.transitions,
                                                    place / "dcalc", source=folder)
    return checks, breakdowns


def _breakdown(dcalc, timing_of_sink, transition, edge):
    """report_dcalc's line for a finding. prima and arnoldi print a lumped-load lookup there, not
    the delay they time with, so a line whose delay is not report_checks' cell delay says so."""
    if dcalc.failed:
        return dcalc.note
    arc = dcalc.breakdown(transition, edge)
    text = arc.summary()
    if abs(arc.delay_ps - timing_of_sink.cell_delay_ps) > TIMED_DELAY_PS:
        text += f"; report_checks timed the cell at {timing_of_sink.cell_delay_ps:.4g} ps"
    return text


def stage_findings(stage, arc, tree, simulated, checks, breakdowns, elmore_delays):
    """Findings of one stage, the (calculator, edge) pairs that fell back to dmp_ceff_elmore and the
    calculators whose report_checks failed."""
    findings, fallen, failed = [], [], {}
    reference = checks.get(REFERENCE)
    for calculator, check in checks.items():
        if check.failed:
            failed[calculator] = check.message
            continue
        for edge in stages.EDGES:
            if calculator != REFERENCE and reference is not None and not reference.failed \
                    and timing.fallen_back(check.numbers(edge), reference.numbers(edge)):
                fallen.append((calculator, edge))
                continue
            for transition in arc.transitions:
                run = stages.run_key(edge, transition)
                for sink in tree.sinks:
                    theirs = check.sink(transition, edge, sink)
                    breakdown = _breakdown(breakdowns[calculator], theirs, transition, edge)
                    ours = simulated.measures[(run, stages.FULL, sink)]
                    findings.append(StageFinding(
                        net=stage.net, driver=stage.driver.cell, calculator=calculator, edge=edge, sink=sink,
                        transition_ps=transition, delay_theirs=theirs.arrival_ps, delay_ours=ours.delay_ps,
                        slew_theirs=theirs.slew_ps, slew_ours=ours.slew_ps, breakdown=breakdown))
    for transition in arc.transitions:
        for (edge, sink), delay in elmore_delays[transition].items():
            ours = simulated.measures[(stages.run_key(edge, transition), stages.FULL, sink)]
            findings.append(StageFinding(net=stage.net, driver=stage.driver.cell, calculator=ELMORE, edge=edge,
                                         sink=sink, transition_ps=transition, delay_theirs=delay,
                                         delay_ours=ours.delay_ps))
    return findings, fallen, failed


def summarise(findings, stage_count, calculators):
    """Per calculator and edge: stages compared, the worst and median of each stage's worst bound
    ratio, and the share of stages within bound."""
    per_stage = worst_stages(findings)
    table = {}
    for calculator in tuple(calculators) + (ELMORE,):
        for edge in stages.EDGES:
            ratios = sorted(item.ratio for key, item in per_stage.items() if key[2:] == (calculator, edge))
            table[(calculator, edge)] = {
                "stages": len(ratios),
                "worst": ratios[-1] if ratios else None,
                "median": statistics.median(ratios) if ratios else None,
                "within": sum(ratio <= 1 for ratio in ratios) / len(ratios) if ratios else None,
            }
    return table


def run_stages(kit_name, build_root="build", jobs=None, corner=None, sample=None):
    """Every stage of the sample; the summary that the figures and the report are made from."""
    kits.kit(kit_name)
    typical = kitcells.corner(kit_name)
    if corner is not None and corner != typical.name:
        raise BenchError(f"kit {kit_name}: the stages run at the typical corner {typical.name} only, not {corner}")
    liberty = Path(build_root).resolve() / library_path(kit_name, typical.name).relative_to("build")
    if not liberty.is_file():
        raise BenchError(f"{liberty}: no library; run python -m osric characterise --kit {kit_name} first")
    library = read_library(liberty)
    started = time.monotonic()

    sample = stages.read_sample(kit_name, sample)
    calculators = timing.delay_calculators()
    if REFERENCE not in calculators:
        raise BenchError(f"sta lists no {REFERENCE} among {', '.join(calculators)}, so no fallback can be marked")
    trees, failed_nets = _nets(kit_name, [stage.net for stage in sample], build_root)
    for net, message in failed_nets.items():
        log(f"{kit_name}: net {net} left out of the stages: {message}")
    running = [stage for stage in sample if stage.net in trees]
    arcs = {stage.name: stages.driver_arc(library, stage.driver) for stage in running}
    pin_capacitance = stages.receiver_capacitance(library, kit_name)
    stages.copy_setups(kit_name, [stage.driver.cell for stage in running] + [kits.kit(kit_name).inverter],
                       build_root)

    folder = Path(build_root) / "stages" / kit_name
    jobs = jobs or measure.jobs()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        simulated = {stage.name: pool.submit(stages.simulate, stage, trees[stage.net], library, build_root)
                     for stage in running}
        timed = {stage.name: pool.submit(_time_stage, stage, arcs[stage.name], trees[stage.net], liberty,
                                         folder / stage.name, calculators)
                 for stage in running}
        simulated = {name: future.result() for name, future in simulated.items()}
        timed = {name: future.result() for name, future in timed.items()}

    findings, fallen, failures, session_points = [], [], [], 0
    for stage in running:
        arc, tree = arcs[stage.name], trees[stage.net]
        checks, breakdowns = timed[stage.name]
        elmore_delays = {transition: stages.elmore_stage(tree, arc, pin_capacitance, transition)
                         for transition in arc.transitions}
        found, stage_fallen, stage_failed = stage_findings(stage, arc, tree, simulated[stage.name], checks,
                                                           breakdowns, elmore_delays)
        findings += found
        fallen += [(stage.name, calculator, edge) for calculator, edge in stage_fallen]
        failures += [(stage.name, calculator, message) for calculator, message in stage_failed.items()]
        session_points += sum(simulated[stage.name].points.values())

    return {
        "kit": kit_name, "corner": typical.name, "library": str(liberty), "calculators": list(calculators),
        "stages": [stage.name for stage in running], "left_out": failed_nets,
        "transitions": {stage.name: list(arcs[stage.name].transitions) for stage in running},
        "findings": [asdict(finding) for finding in rank(findings)],
        "fallen_back": [list(item) for item in fallen], "failures": [list(item) for item in failures],
        "table": {f"{calculator} {edge}": row for (calculator, edge), row in
                  summarise(findings, len(running), calculators).items()},
        "points": session_points, "seconds": time.monotonic() - started,
    }


def write_summary(summary, build_root="build"):
    path = Path(build_root) / "stages" / summary["kit"] / "results.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1) + "\n")
    return path


def figure_lines(summary):
    """name = value lines, named as signoff's rows read them (stages.stages is the line stages)."""
    lines = [f"stages = {len(summary['stages'])}",
             f"left_out = {len(summary['left_out'])}",
             f"calculators = {len(summary['calculators'])}",
             f"sta_failures = {len(summary['failures'])}"]
    for key, row in summary["table"].items():
        calculator, edge = key.split()
        name = f"{calculator}_{edge}"
        fallen = sum(1 for item in summary["fallen_back"] if item[1:] == [calculator, edge])
        if calculator != ELMORE:
            lines.append(f"{name}_fallen_back = {fallen}")
        lines.append(f"{name}_compared = {row['stages']}")
        if row["stages"]:
            lines += [f"{name}_worst_ratio = {row['worst']:.4g}", f"{name}_median_ratio = {row['median']:.4g}",
                      f"{name}_within_share = {row['within']:.4g}"]
    lines.append(f"seconds = {summary['seconds']:.1f}")
    return lines
