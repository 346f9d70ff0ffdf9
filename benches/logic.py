# ==============================================================================
# logic.py  controller reset test and cocotb bench
# ==============================================================================

import argparse
import ast
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"
TB_DIR = ROOT / "tb"
CONTROLLER = RTL_DIR / "coeur_lock_controller.sv"
RESET_TEST = TB_DIR / "reset_test.sv"
TEST_MODULE = TB_DIR / "test_controller.py"
TOPLEVEL = "coeur_lock_controller"


class LogicError(Exception):
    pass


# ------------------------------------------------------------------ reset test

def parse_reset_log(text):
    """Unknown outputs reported by the Icarus reset test."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(checked_edges|unknown_outputs)\s*=\s*(\S+)\s*", line)
        if match:
            name, value = match.groups()
            if name in figures:
                raise LogicError(f"reset test printed {name} twice")
            if not value.isdigit():
                raise LogicError(f"reset test printed {name} = {value}, not a count")
            figures[name] = int(value)
    for name in ("checked_edges", "unknown_outputs"):
        if name not in figures:
            raise LogicError(f"reset test printed no {name}")
    if figures["checked_edges"] == 0:
        raise LogicError("reset test checked no clock edge")
    return figures["unknown_outputs"]


def run_reset_test(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")
    image = folder / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(RTL_DIR), "-o", str(image), "-s", "reset_test",
                            str(CONTROLLER), str(RESET_TEST)], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test:\n{build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on the reset test")
    return parse_reset_log(run.stdout)


# ------------------------------------------------------------------ cocotb bench

def expected_cases(path):
    """Names of the coroutines that the test module marks with cocotb.test."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except (OSError, SyntaxError) as error:
        raise LogicError(f"cannot read the test module: {error}") from None
    names = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if isinstance(target, ast.Attribute) and target.attr == "test":
                names.append(node.name)
    if not names:
        raise LogicError(f"{path} holds no cocotb test")
    return names


def count_failures(results, expected):
    """Failed cases in a cocotb results file; a case that did not run counts as failed."""
    try:
        tree = ElementTree.parse(results)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicError(f"cannot read cocotb results: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError(f"{results}: a test case has no name")
        bad = any(child.tag in ("failure", "error", "skipped") for child in case)
        outcome[name] = outcome.get(name, True) and not bad
    if not outcome:
        raise LogicError(f"{results}: no test case ran")
    failed = sorted(name for name, passed in outcome.items() if not passed)
    missing = sorted(set(expected) - set(outcome))
    return failed, missing


def run_bench(folder):
    if shutil.which("iverilog") is None:
        raise LogicError("missing tool: iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"missing package: {error}") from None

    expected = expected_cases(TEST_MODULE)
    results = folder / "results.xml"

    # The simulator's Python inherits this path and writes no bytecode into the tree.
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
    for path in (str(ROOT), str(TB_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[CONTROLLER], includes=[RTL_DIR], hdl_toplevel=TOPLEVEL,
                     build_dir=folder / "sim_build", log_file=folder / "build.log")
        runner.test(test_module=TEST_MODULE.stem, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), log_file=folder / "bench.log", seed=1)
    except (Exception, SystemExit) as error:
        raise LogicError(f"cocotb run crashed: {error}") from None
    if not results.exists():
        raise LogicError("cocotb wrote no results file")
    return count_failures(results, expected)


# ------------------------------------------------------------------ main

def main():
    parser = argparse.ArgumentParser(description="controller reset test and cocotb bench")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else a temporary one)")
    arguments = parser.parse_args()

    chosen = arguments.folder or os.environ.get("SIGNOFF_DIR")
    folder = Path(chosen) if chosen else Path(tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()

    try:
        unknown = run_reset_test(folder)
        failed, missing = run_bench(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"logic: case failed: {name}", file=sys.stderr)
    for name in missing:
        print(f"logic: case did not run: {name}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {len(failed) + len(missing)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
