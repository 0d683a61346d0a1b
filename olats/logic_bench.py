# ----------------------------------------------------------------------------
# logic_bench.py    cocotb bench of olats_decim in Icarus
# ----------------------------------------------------------------------------

import ast
import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .measure import MeasureError

SOURCES = ("rtl/olats_decim.sv",)
TOP = "olats_decim"
BENCH_FOLDER = "tests/logic"
BENCH_MODULE = "decim_bench"
SEED = 1
TIMESCALE = ("1ns", "1fs")


# ----------------------------------------------------------------------------
# Cases and results
# ----------------------------------------------------------------------------

def is_case(decorator):
    """True for cocotb.test and cocotb.test(...)."""
    if isinstance(decorator, ast.Call):
        decorator = decorator.func
    return (isinstance(decorator, ast.Attribute) and decorator.attr == "test"
            and isinstance(decorator.value, ast.Name) and decorator.value.id == "cocotb")


def defined_cases(path):
    """Names of the cocotb cases that a bench module defines."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except SyntaxError as error:
        raise MeasureError(f"{path} does not parse: {error}") from None
    names = [node.name for node in ast.walk(tree)
             if isinstance(node, (ast.AsyncFunctionDef, ast.FunctionDef)) and any(map(is_case, node.decorator_list))]
    if not names:
        raise MeasureError(f"{path} defines no cocotb case")
    return names


def read_results(path, expected=None):
    """Cases and failed cases of a cocotb results file; a skipped case counts as failed.

    Where expected names the bench's cases, each must be in the results
    exactly once, and no other.
    """
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path} is not a results file: {error}") from None

    cases = root.findall(".//testcase")
    if not cases:
        raise MeasureError(f"{path} holds no test case")
    listed = sum(int(suite.get("tests", "0")) for suite in root.iter("testsuite"))
    if listed != len(cases):
        raise MeasureError(f"{path} lists {listed} tests but holds {len(cases)} test cases")
    failed = []
    for case in cases:
        name = case.get("name")
        if not name:
            raise MeasureError(f"{path} holds a test case without a name")
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.append(name)

    # every case of the bench ran
    if expected is not None:
        names = [case.get("name") for case in cases]
        missing = sorted(set(expected) - set(names))
        if missing:
            raise MeasureError(f"{path} holds {len(cases)} of the bench's {len(expected)} cases; "
                               f"missing: {', '.join(missing)}")
        if extra := sorted(set(names) - set(expected)):
            raise MeasureError(f"{path} holds cases that the bench does not define: {', '.join(extra)}")
        if len(names) != len(set(names)):
            raise MeasureError(f"{path} holds a case twice")
    return len(cases), failed


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_folder(root):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    (root / "build" / "logic").mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run-", dir=root / "build" / "logic"))


def simulate(root, folder):
    """Build and run the bench; return the results file. Exits of the simulator raise."""
    from cocotb_tools.runner import get_runner

    for path in (root / BENCH_FOLDER, root):
        sys.path.insert(0, str(path))
    runner = get_runner("icarus")
    results = folder / "results.xml"
    try:
        runner.build(
            sources=[root / source for source in SOURCES],
            hdl_toplevel=TOP,
            build_dir=folder / "sim_build",
            timescale=TIMESCALE,
            always=True,
            log_file=folder / "build.log",
        )
        runner.test(
            test_module=BENCH_MODULE,
            hdl_toplevel=TOP,
            build_dir=folder / "sim_build",
            test_dir=folder,
            results_xml=str(results),
            seed=SEED,
            timescale=TIMESCALE,
            log_file=folder / "sim.log",
        )
    except subprocess.CalledProcessError as error:
        raise MeasureError(f"{error.cmd[0]} failed with exit code {error.returncode}; see {folder}") from None
    except RuntimeError as error:
        raise MeasureError(f"the build failed ({error}); see {folder / 'build.log'}") from None
    except SystemExit as stop:
        raise MeasureError(f"the simulation stopped with exit code {stop.code}; see {folder / 'sim.log'}") from None
    return results


def main():
    root = Path.cwd()
    try:
        folder = run_folder(root)
        expected = defined_cases(root / BENCH_FOLDER / f"{BENCH_MODULE}.py")
        cases, failed = read_results(simulate(root, folder), expected)
    except (MeasureError, OSError) as error:
        print(f"Error: logic_bench: {error}")
        return 1
    except ImportError as error:
        print(f"Error: logic_bench: cocotb is missing ({error})")
        return 1
    for name in failed:
        print(f"failed case: {name}")
    print(f"cases = {cases}")
    print(f"cases_defined = {len(expected)}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
