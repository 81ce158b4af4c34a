"""Logic bench: the controller's cocotb cases around the model and its Icarus reset test, as one count of failed cases."""

import argparse
import ast
import contextlib
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .corners import ROOT

RTL = ROOT / "rtl" / "sar_ctrl.sv"
BENCH = ROOT / "tests" / "logic"
CASES = BENCH / "sar_ctrl_cases.py"
RESET_BENCH = BENCH / "tb_reset.sv"
SEED = 7

MISSES = BENCH / "misses.txt"

RESET_COUNT = re.compile(r"^reset: (\d+) passed, (\d+) failed$")
RESET_FAIL = re.compile(r"^FAIL ")
RESET_CASE = re.compile(r"^CASE (\w+) (pass|fail)$")


def listed_misses(path=MISSES):
    """Cases that fail and stay in as listed misses: {"bench:case": reason}."""
    misses = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if ":" not in name or not reason.strip():
            raise ValueError(f"{path.name}: a listed miss needs bench:case and a reason: {line!r}")
        misses[name] = reason.strip()
    return misses


def case_names(path=CASES):
    """Names of the cocotb tests in the cases module, in order."""
    names = []
    for node in ast.parse(path.read_text()).body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if isinstance(target, ast.Attribute) and target.attr == "test" and getattr(target.value, "id", "") == "cocotb":
                names.append(node.name)
    return names


def read_results(path, expected):
    """Failed cases from cocotb's results XML: failed, errored, skipped or missing ones each count."""
    root = ElementTree.parse(path).getroot()
    outcome = {}
    for case in root.iter("testcase"):
        bad = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcome[case.get("name")] = outcome.get(case.get("name"), False) or bad
    failed = [name for name in expected if outcome.get(name, True)]
    failed += [name for name, bad in outcome.items() if bad and name not in expected]
    missing = [name for name in expected if name not in outcome]
    return failed, missing


def read_reset_log(text):
    """Failed reset cases by name from its log; an unread line or a missing or inconsistent count adds one."""
    counts, failed, names, unread = None, [], [], 0
    for line in text.splitlines():
        line = line.strip()
        match = RESET_COUNT.match(line)
        case = RESET_CASE.match(line)
        if match and counts is None:
            counts = int(match[1]), int(match[2])
        elif case:
            names.append(case[1])
            if case[2] == "fail":
                failed.append(case[1])
        elif line and not RESET_FAIL.match(line):
            unread += 1
            print(f"error: unread line of the reset test: {line!r}", file=sys.stderr)
    if counts is None:
        print("error: the reset test printed no count", file=sys.stderr)
        return None, failed, 1 + unread
    if sum(counts) == 0:
        print("error: the reset test ran no case", file=sys.stderr)
        return counts, failed, 1 + unread
    if counts != (len(names) - len(failed), len(failed)):
        print(f"error: the reset test's count {counts} disagrees with its {len(names)} cases", file=sys.stderr)
        unread += 1
    return counts, failed, unread


def run_cases(folder):
    """Names of the failed cocotb cases, a count of failures no case names, and whether a tool crashed."""
    expected = case_names()
    if not expected:
        print(f"error: no cocotb test in {CASES.relative_to(ROOT)}", file=sys.stderr)
        return [], 1, True
    build = folder / "cases"
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    # the runner hands this process's sys.path to the simulator's Python
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)

    crashed = False
    try:
        from cocotb_tools.runner import get_runner

        runner = get_runner("icarus")
        # the runner reports on stdout, which sign-off reads for figures
        with contextlib.redirect_stdout(sys.stderr):
            runner.build(sources=[RTL], hdl_toplevel="sar_ctrl", build_dir=build, timescale=("1ns", "1ps"),
                         build_args=["-Wall"], always=True, log_file=build / "build.log")
            runner.test(test_module=CASES.stem, hdl_toplevel="sar_ctrl", build_dir=build, test_dir=build,
                        results_xml=str(results), seed=SEED, extra_env={"PYTHONDONTWRITEBYTECODE": "1"}, log_file=build / "cases.log")
    except (ImportError, RuntimeError, OSError, ValueError) as e:
        print(f"error: the cocotb cases did not run to the end: {e}", file=sys.stderr)
        crashed = True
    except SystemExit as e:
        print(f"error: the simulator of the cocotb cases exited with {e.code}", file=sys.stderr)
        crashed = True

    if not results.exists():
        print(f"error: no results file {results}", file=sys.stderr)
        return list(expected), 0, True
    try:
        failed, missing = read_results(results, expected)
    except ElementTree.ParseError as e:
        print(f"error: results file {results} unreadable: {e}", file=sys.stderr)
        return list(expected), 0, True
    for name in failed:
        print(f"note: cocotb case {name} {'did not run' if name in missing else 'failed'}", file=sys.stderr)
    print(f"cocotb_cases = {len(expected)}")
    return failed, 1 if crashed and not failed else 0, crashed


def run_reset(folder):
    """Names of the failed reset cases, a count of failures no case names, and whether a tool crashed."""
    build = folder / "reset"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "tb_reset.vvp"
    image.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset", "-o", str(image), str(RESET_BENCH), str(RTL)]
    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True)
        if compiled.returncode != 0:
            print(f"error: iverilog failed on the reset test:\n{compiled.stderr}", file=sys.stderr)
            return [], 1, True
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
    except OSError as e:
        print(f"error: {e}", file=sys.stderr)
        return [], 1, True
    (build / "reset.log").write_text(run.stdout + run.stderr)
    counts, failed, unnamed = read_reset_log(run.stdout)
    if run.returncode != 0 or run.stderr.strip():
        print(f"error: vvp exited with {run.returncode} on the reset test:\n{run.stderr}", file=sys.stderr)
        return failed, max(unnamed, 1), True
    if counts is not None:
        print(f"reset_cases = {sum(counts)}")
    return failed, unnamed, False


def main(argv=None):
    parser = argparse.ArgumentParser(description="the controller's cocotb cases and reset test, as one count of failed cases")
    parser.add_argument("--check", action="store_true", help="exit non-zero on any failed case, not only when a tool crashed")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    cases_failed, cases_unnamed, cases_crashed = run_cases(folder)
    reset_failed, reset_unnamed, reset_crashed = run_reset(folder)
    failed = [f"cocotb:{name}" for name in cases_failed] + [f"reset:{name}" for name in reset_failed]

    # A listed miss fails and stays in, printed, without failing the row; one that passes must leave the list.
    misses = listed_misses()
    for name in failed:
        if name in misses:
            print(f"note: listed miss {name}: {misses[name]}", file=sys.stderr)
    passing = [name for name in misses if name not in failed]
    for name in passing:
        print(f"error: listed miss {name} passes: take it off {MISSES.relative_to(ROOT)}", file=sys.stderr)
    unlisted = [name for name in failed if name not in misses]
    failures = len(unlisted) + len(passing) + cases_unnamed + reset_unnamed
    if cases_crashed or reset_crashed:
        failures = max(failures, 1)

    print(f"cocotb_failures = {len(cases_failed) + cases_unnamed}")
    print(f"reset_failures = {len(reset_failed) + reset_unnamed}")
    print(f"listed_misses = {len(failed) - len(unlisted)}")
    print(f"failures = {failures}")
    if cases_crashed or reset_crashed:
        return 1
    return 1 if arguments.check and failures else 0

if __name__ == "__main__":
    sys.exit(main())
