"""Command line: python -m osric bench wires --kit KIT, bench stages --kit KIT, bench scale, bench trees,
bench steps --kit KIT, bench mapping --kit KIT, report --kit KIT [--stages], characterise --kit KIT,
median --kit KIT, pending."""

import argparse
import json
import os
import sys
from pathlib import Path

from . import kits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osric")
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("bench", help="run a bench and print its figures as name = value")
    bench.add_argument("bench", choices=["wires", "stages", "scale", "trees", "steps", "mapping"])
    bench.add_argument("--kit", help="kit of the wire and stage benches, the step check and the mapping bench")
    bench.add_argument("--nodes", type=int, action="append",
                       help="RC line size of the scale bench (repeatable); default 1000, 10000 and 100000")
    bench.add_argument("--spec", default=None, help="seeds and ranges of the random-tree study")
    bench.add_argument("--jobs", type=int, default=None)
    bench.add_argument("--build", default="build")

    report = commands.add_parser("report", help="run the wire bench and print histograms and misses")
    report.add_argument("--kit", action="append", help="kit (repeatable); default every kit")
    report.add_argument("--jobs", type=int, default=None)
    report.add_argument("--build", default="build")
    report.add_argument("--from-results", action="store_true",
                        help="read build/wires/KIT/results.json (or build/stages/KIT/results.json) instead of "
                             "running the bench")
    report.add_argument("--stages", action="store_true",
                        help="the stage report: OpenSTA's calculators and the Elmore baseline against ngspice")

    characterise = commands.add_parser("characterise", help="characterise the kits' cells and write their Liberty")
    characterise.add_argument("--kit", action="append", required=True, help="kit (repeatable)")
    characterise.add_argument("--cell", action="append", help="cell of the one kit named (repeatable); default every cell")
    characterise.add_argument("--jobs", type=int, default=None, help="ngspice sessions at once; default the cores")
    characterise.add_argument("--build", default="build")

    median = commands.add_parser("median", help="fail when a cell of the written library misses the kit's tables "
                                                "by a median error over the bound")
    median.add_argument("--kit", required=True, help="sky130hd or sg13g2")
    median.add_argument("--csv",
                        help="signoff's reference table; default build/signoff/NAME/models/reference.CORNER.csv")
    median.add_argument("--lib", help="the written library; default build/lib/KIT/CORNER.lib")
    median.add_argument("--build", default="build")

    pending = commands.add_parser("pending", help="fail when signoff/pending names an accuracy gate or a locked row")
    pending.add_argument("--pending", default="signoff/pending")
    pending.add_argument("--signoff", default="signoff", help="folder of the signoff configurations")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "pending":
            return run_pending(arguments)
        if arguments.command == "median":
            return run_median(arguments)
        if arguments.command == "bench":
            return run_bench(arguments)
        if arguments.command == "characterise":
            return run_characterise(arguments)
        return run_report(arguments)
    except (kits.KitError, ValueError, RuntimeError, FileNotFoundError) as error:
        print(f"osric: error: {error}", file=sys.stderr)
        return 1


def run_bench(arguments):
    if arguments.bench == "scale":
        return run_scale(arguments.nodes)
    if arguments.bench == "trees":
        return run_trees(arguments.spec)
    if arguments.kit is None:
        names = {"wires": "the wire bench", "stages": "the stage bench", "steps": "the step check",
                 "mapping": "the mapping bench"}
        raise ValueError(f"{names[arguments.bench]} needs --kit")
    if arguments.bench == "steps":
        return run_steps(arguments)
    if arguments.bench == "mapping":
        return run_mapping(arguments)
    if arguments.bench == "stages":
        return run_stage_bench(arguments)

    from .benches.wires import print_figures, run_wires
    summary = run_wires(arguments.kit, jobs=arguments.jobs, build_root=arguments.build)
    print_figures(summary)
    return 0


def run_steps(arguments):
    from .benches import steps
    from .cells import measure

    kits.kit(arguments.kit)
    if arguments.jobs is not None:
        measure.set_jobs(arguments.jobs)
    lines, passed = steps.run(arguments.kit, arguments.build)
    print("\n".join(lines))
    return 0 if passed else 1


def _stage_summary(kit_name, arguments):
    from .benches import stages
    from .cells import measure

    if arguments.jobs is not None:
        measure.set_jobs(arguments.jobs)
    summary = stages.run_stages(kit_name, arguments.build, corner=os.environ.get("SIGNOFF_CORNER") or None)
    stages.write_summary(summary, arguments.build)
    return summary


def run_stage_bench(arguments):
    from .benches.stages import figure_lines

    kits.kit(arguments.kit)
    print("\n".join(figure_lines(_stage_summary(arguments.kit, arguments))))
    return 0


def run_mapping(arguments):
    from .benches.mapping import check_kit

    lines, passed = check_kit(arguments.kit, arguments.build)
    print("\n".join(lines))
    return 0 if passed else 1


def run_pending(arguments):
    from .pending import check

    lines, passed = check(arguments.pending, arguments.signoff)
    print("\n".join(lines), file=sys.stdout if passed else sys.stderr)
    return 0 if passed else 1


def run_median(arguments):
    from .benches.median import check, default_paths

    table, library = default_paths(arguments.kit, arguments.build)
    lines, passed = check(arguments.csv or table, arguments.lib or library)
    print("\n".join(lines), file=sys.stdout if passed else sys.stderr)
    return 0 if passed else 1


def run_scale(sizes):
    from .benches import scale

    results = []
    for nodes in sizes or scale.SIZES:
        results.append(scale.run_size(nodes))
        print(f"scale: {nodes} nodes reduced in {results[-1]['seconds']:.2f} s", file=sys.stderr, flush=True)
    lines, passed = scale.figures(results)
    print("\n".join(lines))
    return 0 if passed else 1


def run_trees(spec_path):
    from .benches import trees

    study = trees.run(trees.TreeSpec.read(spec_path or trees.SPEC))
    print("\n".join(trees.report(study)))
    return 0 if study.passed else 1


def run_characterise(arguments):
    from .cells import measure
    from .cells.characterise import run_libraries

    for kit_name in arguments.kit:
        kits.kit(kit_name)
    if arguments.cell and len(arguments.kit) != 1:
        raise ValueError("--cell needs exactly one --kit")
    if arguments.jobs is not None:
        measure.set_jobs(arguments.jobs)
    cells = {arguments.kit[0]: arguments.cell} if arguments.cell else None
    for path, written in run_libraries(list(dict.fromkeys(arguments.kit)), arguments.build, cells).values():
        for cell in written:
            print(f"{cell.name}_seconds = {cell.seconds:.1f}")
        print(f"library = {path}")
    return 0


def run_stage_report(arguments):
    from .report import read_stage_summary, stage_plot, stage_report

    for kit_name in arguments.kit or sorted(kits.KITS):
        kits.kit(kit_name)
        results = Path(arguments.build, "stages", kit_name, "results.json")
        summary = read_stage_summary(results) if arguments.from_results else _stage_summary(kit_name, arguments)
        print(stage_report(summary))
        for path in stage_plot(summary, results.parent):
            print(f"wrote {path}")
        print()
    return 0


def run_report(arguments):
    from .benches.wires import run_wires
    from .report import plot, read_summary, text_report

    if arguments.stages:
        return run_stage_report(arguments)
    for kit_name in arguments.kit or sorted(kits.KITS):
        kits.kit(kit_name)
        results = Path(arguments.build, "wires", kit_name, "results.json")
        if arguments.from_results:
            summary = read_summary(results)
        else:
            summary = json.loads(json.dumps(run_wires(kit_name, jobs=arguments.jobs, build_root=arguments.build),
                                            default=float))
        print(text_report(summary))
        for path in plot(summary, results.parent):
            print(f"wrote {path}")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
