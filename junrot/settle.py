"""Settling of integrator 1: full DAC steps at scan speed against the same steps with phases eight times longer.

Run by signoff as a command bench. It runs benches/settle.sp twice, with stretch 1 (fast) and 8
(slow), each in its own folder; each run writes settle.txt with v(vdd), v(ph1), v(v1p), v(v1n).
A run that stops with 'timestep too small' is run again with the next setting of STEPS (maximum-step
scale, trtol); fast_reruns and slow_reruns say how many reruns there were.
"""

import os
import re
import sys
from pathlib import Path

from junrot import loop
from junrot.measure import MeasureError, falling_crossings, read_wrdata, rising_crossings, value_at

# clocks after the ramp whose phase-1 steps are compared, well after the release in the third clock
CLOCKS = (8, 9)
BEFORE_EDGE = 3e-9


def steps(path):
    """Differential V1 step across phase 1 of each compared clock."""
    time, (vdd, ph1, v1p, v1n) = read_wrdata(path, 4)
    starts = rising_crossings(time, ph1, vdd)
    ends = falling_crossings(time, ph1, vdd)
    found = []
    for clock in CLOCKS:
        if clock >= len(starts):
            raise MeasureError(f"{path}: only {len(starts)} clocks, need {max(CLOCKS) + 1}")
        begin = starts[clock] - BEFORE_EDGE
        end = next((edge for edge in ends if edge > starts[clock]), None)
        if end is None:
            raise MeasureError(f"{path}: phase 1 of clock {clock} never ends")
        end -= BEFORE_EDGE

        def v1(t):
            return value_at(time, v1p, t) - value_at(time, v1n, t)

        found.append(v1(end) - v1(begin))
    return found


def settling_error(fast, slow):
    """Worst error of the fast steps against the settled ones, in percent of the settled step."""
    errors = []
    for got, settled in zip(fast, slow):
        if abs(settled) < 1e-3:
            raise MeasureError(f"the settled step is only {settled * 1e3:.3f} mV, so no DAC step was taken")
        errors.append(abs(got - settled) / abs(settled) * 100)
    return max(errors)


# reruns of a run that stopped: maximum-step scale and trtol
STEPS = [(1.0, 4), (0.7, 4), (1.0, 7), (0.5, 4), (1.0, 1), (0.35, 4)]


# Blocks around the core of integrator 1 that the deck instantiates. The analog configuration hands
# over the drawn core alone, and the deck takes the schematics of the others as its load; the models
# configuration hands over all of them.
AROUND = ["ota1", "sc_cmfb", "bootstrap_switch", "dac_unit", "clock_buffers", "bias", "ota2", "adder",
          "ladder", "comparator"]


def deck(header, netlist, bench=loop.ROOT / "benches" / "settle.sp"):
    """The settle deck with the header and the cells, its relative includes made absolute."""
    held = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    if "integrator1_core" not in held:
        raise MeasureError(f"{netlist} holds no integrator1_core")
    lines = ["* junrot settle run", f".include {header}", f".include {netlist}"]
    lines += [f".include {loop.ROOT / 'netlist' / (name + '.sp')}" for name in AROUND if name not in held]
    return "\n".join(lines + loop.bench_lines(bench)) + "\n"


def run(folder, base, stretch):
    """One run of the deck with every phase `stretch` times longer; returns the path of its
    settle.txt, the CPU seconds and the number of reruns."""
    cpu_total = 0.0
    for attempt, (tstep, trtol) in enumerate(STEPS):
        where = folder / f"stretch{stretch}" / f"try{attempt}"
        where.mkdir(parents=True, exist_ok=True)
        text = loop.replace_once(base, {".param stretch = 1": f".param stretch = {stretch}",
                                        ".param tstep = 1": f".param tstep = {tstep!r}",
                                        ".options trtol=4": f".options trtol={trtol}"},
                                 "benches/settle.sp")
        (where / "run.sp").write_text(text)
        cpu, done = loop.run_ngspice(where)
        cpu_total += cpu
        if done:
            return where / "settle.txt", cpu_total, attempt
    raise MeasureError(f"the run with stretch {stretch} stopped with 'timestep too small' at every "
                       f"setting of {STEPS}; see {where / 'ngspice.log'}")


def main():
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"settle: {missing} is not set; run this through signoff")
    try:
        base = deck(header, netlist)
        (folder / "run.sp").write_text(base)
        fast_path, fast_cpu, fast_reruns = run(folder, base, 1)
        slow_path, slow_cpu, slow_reruns = run(folder, base, 8)
        fast = steps(fast_path)
        slow = steps(slow_path)
        error = settling_error(fast, slow)
    except (MeasureError, loop.LoopError, OSError, ValueError) as failure:
        sys.exit(f"settle: {failure}")
    print(f"cpu_s = {fast_cpu + slow_cpu:.1f}")
    print(f"fast_reruns = {fast_reruns}")
    print(f"slow_reruns = {slow_reruns}")
    print(f"step_mv = {slow[0] * 1e3:.4g}")
    print(f"error_pct = {error:.4g}")


if __name__ == "__main__":
    main()
