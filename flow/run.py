#!/usr/bin/env python3
"""pll_ctrl through the stock OpenROAD flow on sky130hd, judged at its own slow and fast corners."""
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllmeas import flow_reports  # noqa: E402

SOURCES = ["rtl/pll_ctrl_sync.sv", "rtl/pll_ctrl_counter.sv", "rtl/pll_ctrl_lock.sv", "rtl/pll_ctrl_watchdog.sv",
           "rtl/pll_ctrl.sv"]
SDC = "flow/pll_ctrl.sdc"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
THREADS = 2
HOLD_MARGIN_NS = 0.1
UTILISATION_PCT = 40
LOG_TAIL = 30

# the stock final report gives the worst slack over both corners only
CORNER_SLACK_TCL = """\
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  foreach check {max min} {
    puts $report [format "worst slack %s %.4f" $check [sta::worst_slack -corner $corner -$check]]
  }
}
close $report
"""


def fail(message):
    sys.exit(f"flow: {message}")


def drc_deck(flow_home, folder):
    """The platform's DRC deck with its thread count cut to THREADS, so the flow stays within its share."""
    source = flow_home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    if not source.is_file():
        fail(f"no DRC deck {source}")
    text = source.read_text()
    if text.count("threads(4)") != 1:
        fail(f"{source} no longer sets threads(4) once; check the deck before changing its copy")
    deck = folder / "sky130hd.lydrc"
    deck.write_text(text.replace("threads(4)", f"threads({THREADS})"))
    return deck


def write_config(folder, pdk_root):
    library = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for name in LIBERTY.values():
        if not (library / name).is_file():
            fail(f"no Liberty {library / name}")
    hook = folder / "corner_slack.tcl"
    hook.write_text(CORNER_SLACK_TCL)
    settings = {
        "DESIGN_NAME": "pll_ctrl",
        "PLATFORM": "sky130hd",
        "VERILOG_FILES": " ".join(str(ROOT / source) for source in SOURCES),
        "SDC_FILE": str(ROOT / SDC),
        "CORNERS": " ".join(LIBERTY),
        **{f"{corner.upper()}_LIB_FILES": str(library / name) for corner, name in LIBERTY.items()},
        "CORE_UTILIZATION": UTILISATION_PCT,
        "HOLD_SLACK_MARGIN": HOLD_MARGIN_NS,
        "NUM_CORES": THREADS,
        "POST_FINAL_REPORT_TCL": str(hook),
    }
    config = folder / "config.mk"
    config.write_text("".join(f"export {key} = {value}\n" for key, value in settings.items()))
    return config


def run_flow(folder, flow_home, config, deck):
    log = folder / "flow.log"
    # the platform's config.mk sets KLAYOUT_DRC_FILE after the design's, so only the command line overrides it
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={folder}",
               f"FLOW_HOME={flow_home}", f"NUM_CORES={THREADS}", f"KLAYOUT_DRC_FILE={deck}", "finish", "drc"]
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        print("\n".join(tail))
        fail(f"the flow stopped with status {status}; the whole log is {log}")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    pdk_root = Path(os.environ["PDK_ROOT"]).resolve()
    if not (flow_home / "Makefile").is_file():
        fail(f"FLOW_HOME ({flow_home}) holds no Makefile")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    if os.environ.get("SIGNOFF_DIR"):
        folder = (Path(os.environ["SIGNOFF_DIR"]) / "orfs").resolve()
    else:
        folder = ROOT / "build" / "flow"
    if flow_home in folder.parents or folder == flow_home:
        fail(f"the work folder {folder} lies inside FLOW_HOME")
    # every run starts from nothing, since benches share no results
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    config = write_config(folder, pdk_root)
    run_flow(folder, flow_home, config, drc_deck(flow_home, folder))

    reports = folder / "reports" / "sky130hd" / "pll_ctrl" / "base"
    logs = folder / "logs" / "sky130hd" / "pll_ctrl" / "base"
    try:
        routing = flow_reports.route_violations(reports / "5_route_drc.rpt")
        drc = flow_reports.drc_violations(reports / "6_drc.lyrdb")
        slacks = flow_reports.corner_slack(reports / "6_corner_slack.rpt", list(LIBERTY))
        power = flow_reports.corner_power(reports / "6_finish.rpt", list(LIBERTY))
        area = flow_reports.cell_area(logs / "6_report.json")
    except ValueError as error:
        fail(str(error))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [("routing_violations", routing), ("drc_violations", drc), ("violations", routing + drc)]
    for corner in LIBERTY:
        figures += [(f"setup_slack_{corner}_ns", slacks[corner]["max"]),
                    (f"hold_slack_{corner}_ns", slacks[corner]["min"]),
                    (f"slack_{corner}_ns", flow_reports.worst_slack(slacks, corner))]
    figures += [(f"power_{corner}_mw", power[corner] * 1e3) for corner in LIBERTY]
    figures += [("power_mw", max(power.values()) * 1e3), ("area_um2", area),
                ("cpu_s", cpu.ru_utime + cpu.ru_stime)]
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
