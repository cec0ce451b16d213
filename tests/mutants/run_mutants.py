"""Apply each mutant of mutants.toml to its own scratch copy of the project and run the suite there.

    .venv/bin/python tests/mutants/run_mutants.py [--jobs N] [--tests PATH ...] [NAME ...]

A mutant is killed when pytest reports a failed test. A mutant whose entry gives a reason it is
equivalent to the original is expected to survive. Any other clean run, an `old` text that is not
found exactly once, a collection error, a crash of pytest itself or a suite still running after
TIMEOUT_S is reported and makes the exit status non-zero, so a mutant never counts as killed by
accident. The unmutated copy runs first and must pass.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIST = Path(__file__).with_name("mutants.toml")

# pytest's exit codes
PASSED, FAILED = 0, 1

# a mutant can make a loop run for ever; the whole suite takes about 2 minutes
TIMEOUT_S = 1800


def read_mutants(path=LIST):
    data = tomllib.loads(path.read_text(encoding="utf-8"))
    mutants = data.get("mutant", [])
    names = [mutant["name"] for mutant in mutants]
    if len(set(names)) != len(names):
        raise SystemExit(f"{path}: mutant names repeat")
    for mutant in mutants:
        if not {"name", "file", "old", "new"} <= set(mutant) <= {"name", "file", "old", "new", "equivalent"}:
            raise SystemExit(f"{path}: mutant {mutant.get('name')!r} needs name, file, old and new, "
                             f"and may give the reason it is equivalent")
        if mutant["old"] == mutant["new"]:
            raise SystemExit(f"{path}: mutant {mutant['name']!r} changes nothing")
    return mutants


def scratch_copy(folder):
    """The tracked and untracked files of the work tree, as they stand, without build output."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                            capture_output=True, check=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        source = ROOT / name
        if not source.is_file():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)


def apply(folder, mutant):
    path = folder / mutant["file"]
    text = path.read_text(encoding="utf-8")
    count = text.count(mutant["old"])
    if count != 1:
        return f"old text found {count} times in {mutant['file']}"
    path.write_text(text.replace(mutant["old"], mutant["new"]), encoding="utf-8")
    return None


def run_suite(folder, tests):
    # the scratch copy's package must win over the editable install of the project
    environment = dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")
    command = [sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", *tests]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return None, "", f"still running after {TIMEOUT_S} s"
    lines = (result.stdout + result.stderr).strip().splitlines()
    failed = next((line.split(" ", 1)[1] for line in lines if line.startswith("FAILED ")), "")
    return result.returncode, failed, lines[-1] if lines else ""


def check(mutant, tests, keep):
    folder = Path(tempfile.mkdtemp(prefix=f"mutant-{mutant['name'] if mutant else 'none'}-"))
    try:
        scratch_copy(folder)
        if mutant:
            problem = apply(folder, mutant)
            if problem:
                return "error", problem
        code, failed, last = run_suite(folder, tests)
    finally:
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)
    if code == PASSED:
        return ("equivalent" if mutant and "equivalent" in mutant else "survived"), last
    if code == FAILED and failed:
        return "killed", failed
    return "error", f"pytest exit {code}: {last}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("names", nargs="*", help="mutants to run (all when none given)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--tests", nargs="*", default=[], help="test paths (the whole suite when none given)")
    parser.add_argument("--keep", action="store_true", help="keep the scratch copies")
    options = parser.parse_args()

    mutants = read_mutants()
    if options.names:
        unknown = set(options.names) - {mutant["name"] for mutant in mutants}
        if unknown:
            raise SystemExit(f"no mutant named {', '.join(sorted(unknown))}")
        mutants = [mutant for mutant in mutants if mutant["name"] in options.names]

    outcome, detail = check(None, options.tests, options.keep)
    print(f"{'unmutated':<40}{'passed' if outcome == 'survived' else outcome:<12}{detail}", flush=True)
    if outcome != "survived":
        return 1

    bad = killed = 0
    with ThreadPoolExecutor(options.jobs) as pool:
        results = pool.map(lambda mutant: (mutant, check(mutant, options.tests, options.keep)), mutants)
        for mutant, (outcome, detail) in results:
            bad += outcome not in ("killed", "equivalent")
            killed += outcome == "killed"
            if outcome == "equivalent":
                detail = f"{mutant['equivalent']} ({detail})"
            print(f"{mutant['name']:<40}{outcome:<12}{detail}", flush=True)
    print(f"{killed} of {len(mutants)} mutants killed, {len(mutants) - killed - bad} equivalent, {bad} not killed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
