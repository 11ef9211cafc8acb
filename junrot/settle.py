"""Settling of integrator 1: full DAC steps at scan speed against the same steps with phases eight times longer.

Run by signoff as a command bench. It runs benches/settle.sp twice, with the phases of scan (fast)
and with phases eight times longer (slow), each in pieces in its own folder as junrot.loop runs the
loop deck; each run writes settle.txt with v(vdd), v(ph1), v(v1p), v(v1n).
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


# levels above the leaf cells that the deck holds
LEVELS = ["integrator1", "integrator2"]
TFAST = 3.25521e-6
RUN_CLOCKS = 10

# Blocks around the core of integrator 1 that the deck instantiates. The analog configuration hands
# over the drawn core alone, and the deck takes the schematics of the others as its load; the models
# configuration hands over all of them.
AROUND = ["ota1", "sc_cmfb", "bootstrap_switch", "dac_unit", "clock_buffers", "bias", "ota2", "adder"]


def circuit(header, netlist, root=loop.ROOT, scan=1):
    """circuit.sp: the models, the cells that signoff hands over, the schematics of the blocks around
    the core that it does not, the levels above them and the bias level."""
    held = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    if "integrator1_core" not in held:
        raise MeasureError(f"{netlist} holds no integrator1_core")
    lines = ["* models and cells of a junrot settle run", f".include {header}", f".include {netlist}"]
    lines += [f".include {root / 'netlist' / (name + '.sp')}" for name in AROUND if name not in held]
    lines += [f".include {root / 'netlist' / (level + '.sp')}" for level in LEVELS]
    lines.append(f".param scan = {1 if scan else 0}")
    return "\n".join(lines) + "\n"


def settings(tclk):
    """The tolerances of the other benches and at most a fiftieth of a clock a step."""
    return {"reltol": 1e-4, "vntol": 1e-6, "abstol": 1e-12, "tmax": tclk / 50, "xtrtol": 4,
            "method": "gear", "klu": False}


def run(folder, header, netlist, stretch):
    """One run of the deck with every phase `stretch` times longer; returns the path of its
    settle.txt and the CPU seconds."""
    where = folder / f"stretch{stretch}"
    where.mkdir(parents=True, exist_ok=True)
    tclk = TFAST * stretch
    totals = loop.run_pieces(where, loop.ROOT / "benches" / "settle.sp", circuit(header, netlist), tclk,
                             settings(tclk), RUN_CLOCKS, ("settle.txt",), dac=False,
                             dwa=False, report=lambda line: print(f"stretch {stretch}: {line}", flush=True))
    return where / "settle.txt", totals["cpu_s"]


def main():
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"settle: {missing} is not set; run this through signoff")
    try:
        fast_path, fast_cpu = run(folder, header, netlist, 1)
        slow_path, slow_cpu = run(folder, header, netlist, 8)
        fast = steps(fast_path)
        slow = steps(slow_path)
        error = settling_error(fast, slow)
    except (MeasureError, loop.LoopError, OSError, ValueError) as failure:
        sys.exit(f"settle: {failure}")
    print(f"cpu_s = {fast_cpu + slow_cpu:.1f}")
    print(f"step_mv = {slow[0] * 1e3:.4g}")
    print(f"error_pct = {error:.4g}")


if __name__ == "__main__":
    main()
