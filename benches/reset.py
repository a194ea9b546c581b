#!/usr/bin/env python3
"""Reset test of pll_ctrl in Icarus: every output bit known in reset and after it, fb_half held still."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/pll_ctrl_sync.sv", "rtl/pll_ctrl_counter.sv", "rtl/pll_ctrl_lock.sv", "rtl/pll_ctrl_watchdog.sv",
           "rtl/pll_ctrl.sv"]
TESTBENCH = "benches/reset_tb.sv"
OUTPUTS = {"reg_rdata_0": 8, "reg_rdata_1": 8, "reg_rdata_2": 8, "reg_rdata_3": 8, "reg_rdata_3_high": 8,
           "band": 4, "force_en": 1,
           "cp_en": 1, "bias_en": 1, "lock": 1, "lock_stable": 1, "lol": 1, "cal_fail": 1}
CHECKS = ("reset_before_clock", "reset_clocked", "released_20", "released_620", "released_3620")
LINE = re.compile(r"^out (\S+) (\S+) ([01xzXZ]+)$")


def fail(message):
    sys.exit(f"reset: {message}")


def read_outputs(log):
    """{check: {output: bits}} from the testbench's 'out' lines; a garbled, missing or repeated line is an error."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("out "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"garbled line: {line!r}")
        check, name, bits = match.groups()
        if name not in OUTPUTS:
            raise ValueError(f"unknown output {name!r}")
        if len(bits) != OUTPUTS[name]:
            raise ValueError(f"{name} has {len(bits)} bits, not {OUTPUTS[name]}")
        if name in found.setdefault(check, {}):
            raise ValueError(f"{name} printed twice at {check}")
        found[check][name] = bits.lower()
    for check in CHECKS:
        if check not in found:
            raise ValueError(f"no outputs at {check}")
        missing = sorted(set(OUTPUTS) - set(found[check]))
        if missing:
            raise ValueError(f"no {missing[0]} at {check}")
    extra = sorted(set(found) - set(CHECKS))
    if extra:
        raise ValueError(f"unexpected check {extra[0]!r}")
    return found


def unknown_bits(outputs):
    """Output bits that read x or z at any check, as (output, bit) pairs, bit 0 the least significant."""
    unknown = set()
    for values in outputs.values():
        for name, bits in values.items():
            for index, bit in enumerate(reversed(bits)):
                if bit in "xz":
                    unknown.add((name, index))
    return sorted(unknown)


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"{command[0]} failed ({result.returncode}): {(result.stderr or result.stdout).strip()[-2000:]}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(ROOT / TESTBENCH)]
        + [str(ROOT / source) for source in SOURCES], folder)
    log = run(["vvp", "-n", str(image)], folder)
    (folder / "reset.log").write_text(log)
    if "done" not in log.splitlines():
        fail("the testbench did not reach its end")
    try:
        outputs = read_outputs(log)
    except ValueError as error:
        fail(str(error))
    unknown = unknown_bits(outputs)
    for name, index in unknown:
        print(f"unknown: {name}[{index}]")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_outputs = {len(unknown)}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.3g}")


if __name__ == "__main__":
    main()
