#!/usr/bin/env python3
"""Logic bench: pll_ctrl in Icarus through cocotb, its loop closed around hand-written plants."""
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/pll_ctrl_sync.sv", "rtl/pll_ctrl_counter.sv", "rtl/pll_ctrl_lock.sv", "rtl/pll_ctrl_watchdog.sv",
           "rtl/pll_ctrl.sv"]


def fail(message):
    sys.exit(f"logic: {message}")


def read_results(path, expected=None):
    """(cases, failures, missed names) from the cases' results file; a missing or garbled file is an error."""
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"no readable results in {path}: {error}") from None
    if not isinstance(results, list) or not results:
        raise ValueError("the results hold no case")
    names = []
    for entry in results:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not isinstance(entry.get("failures"), list):
            raise ValueError(f"garbled case entry: {entry!r}")
        names.append(entry["name"])
    if len(set(names)) != len(names):
        raise ValueError("a case ran twice")
    if expected is not None and sorted(names) != sorted(expected):
        raise ValueError(f"cases run {sorted(names)} differ from the list {sorted(expected)}")
    failures = sum(len(entry["failures"]) for entry in results)
    missed = [entry["name"] for entry in results if entry["failures"]]
    return results, failures, missed


def main():
    from cocotb_tools.runner import get_runner

    sys.path.insert(0, str(ROOT))
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results_path = folder / "logic_results.json"
    if results_path.exists():
        results_path.unlink()
    import logic_cases
    expected = [function.__name__.removeprefix("case_") for function in logic_cases.CASES]
    selected = os.environ.get("LOGIC_CASES")
    if selected:
        expected = [name for name in expected if name in selected.split(",")]

    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(hdl_toplevel="pll_ctrl", test_module="logic_cases", build_dir=folder / "sim_build", test_dir=folder,
                    extra_env={"LOGIC_RESULTS": str(results_path), "PYTHONPATH": f"{ROOT}:{ROOT / 'benches'}"},
                    log_file=folder / "cocotb.log")
    except Exception as error:
        fail(f"the simulation failed: {error}")
    try:
        results, failures, missed = read_results(results_path, expected)
    except ValueError as error:
        fail(str(error))
    for entry in results:
        verdict = "pass" if not entry["failures"] else "MISS"
        print(f"case {entry['name']}: {verdict}")
        for message in entry["failures"]:
            print(f"  {message}")
    print(f"cases_run: {' '.join(entry['name'] for entry in results)}")
    if missed:
        print(f"listed misses: {' '.join(missed)}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.3g}")


if __name__ == "__main__":
    main()
