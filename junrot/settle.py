"""Settling of integrator 1: full DAC steps at scan speed against the same steps with phases eight times longer.

Run as the post script of benches/settle.sp; reads settle_fast.txt and settle_slow.txt in SIGNOFF_DIR,
each holding v(vdd), v(ph1), v(v1p), v(v1n).
"""

import os
import sys
from pathlib import Path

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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        fast = steps(folder / "settle_fast.txt")
        slow = steps(folder / "settle_slow.txt")
        print(f"step_mv = {slow[0] * 1e3:.4g}")
        print(f"error_pct = {settling_error(fast, slow):.4g}")
    except MeasureError as failure:
        sys.exit(f"settle: {failure}")


if __name__ == "__main__":
    main()
