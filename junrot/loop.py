"""Loop bench: the whole modulator at transistor level around benches/loop.sp.

Run by signoff as a command bench. It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDIFF and SIGNOFF_SCAN, runs ngspice once and prints the loop figures.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

from junrot import measure

ROOT = Path(__file__).resolve().parent.parent

# levels above the leaf cells, innermost first
LEVELS = ["integrator1_core", "integrator1", "integrator2", "dwa", "junrot"]


def deck(header, netlist, bench, root=ROOT):
    lines = ["* junrot loop run", f".include {header}", f".include {netlist}"]
    lines += [f".include {root / 'netlist' / (level + '.sp')}" for level in LEVELS]
    lines.append(f'.model dwa_rtl d_cosim simulation="ivlng" sim_args=["{root / "build" / "dwa.vvp"}"] delay=10n')
    bench = Path(bench)
    for line in bench.read_text().splitlines()[1:]:
        fields = line.split()
        if fields[:1] == [".include"] and not Path(fields[1]).is_absolute():
            line = f".include {(bench.parent / fields[1]).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_ngspice(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    errors = [line for line in log.splitlines() if "error" in line.lower() and "d_cosim" not in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError("ngspice failed: " + "; ".join(errors[:5] or [f"exit {result.returncode}"]))
    return cpu


def main():
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        vdiff = float(env["SIGNOFF_VDIFF"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"loop: {missing} is not set; run this through signoff")
    (folder / "run.sp").write_text(deck(header, netlist, ROOT / "benches" / "loop.sp"))
    try:
        cpu = run_ngspice(folder)
        figures = measure.measure(folder / "codes.txt", folder / "supplies.txt", vdiff)
        figures.update(measure.state_figures(folder / "states.txt"))
    except (RuntimeError, measure.MeasureError) as failure:
        sys.exit(f"loop: {failure}")
    print(f"cpu_s = {cpu:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
