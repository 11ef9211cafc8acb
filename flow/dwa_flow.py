"""Stock OpenROAD flow on the DWA logic with sg13g2_stdcell, run in a folder outside the repository."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM_LIB = "platforms/ihp-sg13g2/lib"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"


class FlowError(Exception):
    pass


def run(command, log, env=None, cwd=None):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {status}, see {log}")
    return Path(log).read_text()


def read_slacks(text):
    """Worst setup and hold slack over both corners from report.tcl's 'slack CORNER CHECK VALUE'
    lines; each of the four must be there and finite, and every driver annotated."""
    found = re.search(r"^Found (\d+) unannotated drivers", text, re.MULTILINE)
    if not found:
        raise FlowError("no parasitic annotation report")
    if int(found.group(1)) != 0:
        raise FlowError(f"{found.group(1)} drivers without parasitics")
    slacks = {}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            lines = re.findall(rf"^slack {corner} {check} (\S+)\s*$", text, re.MULTILINE)
            if len(lines) != 1:
                raise FlowError(f"{len(lines)} {check} slacks at {corner}, expected one")
            try:
                value = float(lines[0])
            except ValueError:
                raise FlowError(f"{check} slack at {corner} reads {lines[0]!r}") from None
            # OpenSTA gives a huge value where nothing is timed
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"{check} slack at {corner} is {lines[0]}, so nothing was timed")
            slacks[corner, check] = value
    return (min(slacks["slow", "setup"], slacks["fast", "setup"]),
            min(slacks["slow", "hold"], slacks["fast", "hold"]))


def read_violations(metrics):
    data = json.loads(Path(metrics).read_text())
    value = data.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"no count of routing violations in {metrics}")
    return value


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else str(ROOT / "build/flow"))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    results = folder / "results/ihp-sg13g2/dwa/base"

    # every output of the flow goes under WORK_HOME, the run folder, and a run starts afresh
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)

    try:
        run(["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
             f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"JUNROT_ROOT={ROOT}", f"WORK_HOME={folder}",
             "finish"], folder / "flow.log", cwd=folder)

        sdc = (results / "6_final.sdc").read_text()
        if "set_timing_derate -late 1.05" not in sdc or "set_timing_derate -early 0.95" not in sdc:
            raise FlowError("the routed SDC has lost the 5 % derate")

        env = dict(os.environ, RESULTS_DIR=str(results), REPORT_DIR=str(folder),
                   SLOW_LIB_FILES=str(flow_home / PLATFORM_LIB / SLOW_LIB),
                   FAST_LIB_FILES=str(flow_home / PLATFORM_LIB / FAST_LIB),
                   RCX_RULES=str(flow_home / "platforms/ihp-sg13g2/rcx_patterns.rules"))
        text = run(["openroad", "-exit", "-no_init", str(ROOT / "flow/report.tcl")], folder / "report.log",
                   env=env)
        setup, hold = read_slacks(text)
        violations = read_violations(folder / "logs/ihp-sg13g2/dwa/base/5_2_route.json")
    except (FlowError, OSError, ValueError) as error:
        print(f"dwa_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"dwa_flow: {usage.ru_utime + usage.ru_stime:.0f} CPU seconds, reports in {folder}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
