"""Calibration FSM through the kit's OpenROAD flow."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN_FILES = ("flow/config.mk", "flow/constraint.sdc", "rtl/cal_fsm.sv")
TIMING_TCL = os.path.join(ROOT, "flow", "timing.tcl")
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")


def fail(message, log=None):
    """Stop the bench, with the end of a tool's log if there is one."""
    if log and os.path.exists(log):
        with open(log) as handle:
            for line in handle.readlines()[-30:]:
                print(f"  {line.rstrip()}", file=sys.stderr)
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def make_command(flow_home, design, work, *targets):
    return ["make", "-C", flow_home, "-j1", "NUM_CORES=1",
            f"DESIGN_CONFIG={os.path.join(design, 'config.mk')}", f"WORK_HOME={work}", *targets]


def flow_variables(flow_home, design, work, names):
    """Values of flow variables as the flow's own make file sets them."""
    result = subprocess.run(make_command(flow_home, design, work, *[f"print-{name}" for name in names]) + ["-s"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        fail("the flow's make file could not be read")
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
        if not match or not match.group(1).strip():
            fail(f"the flow does not set {name}")
        values[name] = match.group(1).strip()
    return values


def run_flow(flow_home, design, work):
    """Run the stock flow to the final database, printing each stage as it starts."""
    log = os.path.join(work, "flow.log")
    print(f"running the flow in {work}", flush=True)
    with open(log, "w") as handle:
        process = subprocess.Popen(make_command(flow_home, design, work, "finish"),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            stage = re.match(r"^Running (\S+), stage (\S+)", line)
            if stage:
                print(f"  stage {stage.group(2)} ({stage.group(1)})", flush=True)
        process.wait()
    if process.returncode != 0:
        fail(f"the flow stopped with exit code {process.returncode}", log)


def route_violations(log_dir, reports_dir):
    """Violations left by detailed routing, from its log and its DRC report."""
    log = os.path.join(log_dir, "5_2_route.log")
    report = os.path.join(reports_dir, "5_route_drc.rpt")
    for path in (log, report):
        if not os.path.exists(path):
            fail(f"no {os.path.basename(path)} from detailed routing")
    with open(log) as handle:
        counts = re.findall(r"Number of violations = (\d+)\.", handle.read())
    if not counts:
        fail("the detailed-route log gives no violation count")
    with open(report) as handle:
        listed = len(re.findall(r"^\s*violation type:", handle.read(), re.M))
    if int(counts[-1]) != listed:
        fail(f"the detailed-route log ends on {counts[-1]} violations but its report lists {listed}")
    return listed


def corner_slack(corner, liberty, results_dir, work):
    """Worst setup and hold slack at one corner, on the final database with the 5% derate."""
    log = os.path.join(work, f"timing_{corner}.log")
    environment = dict(os.environ,
                       CINTONE_LIBERTY=liberty,
                       CINTONE_ODB=os.path.join(results_dir, "6_final.odb"),
                       CINTONE_SDC=os.path.join(results_dir, "6_final.sdc"),
                       CINTONE_SPEF=os.path.join(results_dir, "6_final.spef"))
    for name in ("CINTONE_ODB", "CINTONE_SDC", "CINTONE_SPEF", "CINTONE_LIBERTY"):
        if not os.path.exists(environment[name]):
            fail(f"no {environment[name]} for the timing report")
    print(f"timing the {corner} corner with {os.path.basename(liberty)}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", TIMING_TCL],
                                stdout=handle, stderr=subprocess.STDOUT, env=environment)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        fail(f"openroad stopped with exit code {result.returncode} at the {corner} corner", log)
    errors = re.findall(r"^\[ERROR.*$|^Error:.*$", text, re.M)
    if errors:
        fail(f"openroad reported an error at the {corner} corner: {errors[0]}", log)
    loaded = re.search(r"^unannotated loaded drivers (\d+)$", text, re.M)
    if not loaded:
        fail(f"no annotation count at the {corner} corner", log)
    if int(loaded.group(1)) != 0:
        fail(f"{loaded.group(1)} loaded drivers have no parasitics at the {corner} corner", log)
    slack = {}
    for check, min_max in (("setup", "max"), ("hold", "min")):
        match = re.search(rf"^worst slack {min_max} (-?\d+(?:\.\d+)?)$", text, re.M)
        if not match:
            fail(f"no worst {check} slack at the {corner} corner", log)
        slack[check] = float(match.group(1))
    return slack


def main():
    # Check the tools and the kit
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        fail(f"missing tools: {' '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")

    # Copy the design into a work folder of its own
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="cintone_flow_")
    work = os.path.join(os.path.abspath(folder), "flow")
    design = os.path.join(work, "design")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(design)
    for path in DESIGN_FILES:
        shutil.copy(os.path.join(ROOT, path), design)

    # Run the flow and read its results
    run_flow(flow_home, design, work)
    names = ["LOG_DIR", "REPORTS_DIR", "RESULTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(flow_home, design, work, names)
    violations = route_violations(variables["LOG_DIR"], variables["REPORTS_DIR"])

    # Time each corner on its own
    slack = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            fail(f"{corner} corner: one Liberty file expected, the flow lists {len(liberty)}")
        slack[corner] = corner_slack(corner, liberty[0], variables["RESULTS_DIR"], work)

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.4f}")


if __name__ == "__main__":
    main()
