"""Start-up count: clocks from the end of the supply ramp until both output common modes stay near VCM.

Run by signoff as a command bench: it runs benches/startup.sp for CLOCKS clocks in pieces, as
junrot.loop runs the loop deck and with its settings, and counts from commonmode.txt, which holds
v(vdd), v(ph1), v(ph2), v(vcm), v(v1p), v(v1n), v(v2p), v(v2n).
"""

import os
import sys
from pathlib import Path

from junrot import loop
from junrot.measure import MeasureError, falling_crossings, read_wrdata, rising_crossings, value_at

TOLERANCE = 10e-3


class NotSettled(MeasureError):
    """A common mode is still out of the band in the last clock of the record."""

    def __init__(self, message, clocks, worst):
        super().__init__(message)
        self.clocks = clocks
        self.worst = worst


def settle_clocks(time, vectors, clocks, tolerance=TOLERANCE):
    """Clocks counted from the first rise of PH1, which starts at the end of the ramp, up to the last
    clock that holds an end-of-phase sample of either common mode outside the tolerance. The record
    must hold every one of the run's `clocks` clocks."""
    vdd, ph1, ph2, vcm, v1p, v1n, v2p, v2n = vectors
    starts = rising_crossings(time, ph1, vdd)
    if len(starts) != clocks:
        raise MeasureError(f"the record holds {len(starts)} clocks, the run has {clocks}")
    ends = sorted(falling_crossings(time, ph1, vdd) + falling_crossings(time, ph2, vdd))
    # a few ns before each falling edge, where the phase has settled
    instants = [edge - 5e-9 for edge in ends if edge > starts[0]]
    last_bad = 0
    worst = 0.0
    for instant in instants:
        ref = value_at(time, vcm, instant)
        for pos, neg in ((v1p, v1n), (v2p, v2n)):
            error = (value_at(time, pos, instant) + value_at(time, neg, instant)) / 2 - ref
            if abs(error) > tolerance:
                clock = sum(1 for start in starts if start <= instant)
                last_bad = max(last_bad, clock)
                if clock == len(starts) and abs(error) > abs(worst):
                    worst = error
    if last_bad >= len(starts):
        raise NotSettled(f"a common mode was still more than {tolerance * 1e3:.0f} mV from VCM "
                         f"in the last of {len(starts)} clocks", len(starts), worst)
    return last_bad


CLOCKS = 24


def main():
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        scan = float(env["SIGNOFF_SCAN"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"startup: {missing} is not set; run this through signoff")
    try:
        totals = loop.run_pieces(folder, loop.ROOT / "benches" / "startup.sp", loop.circuit(header, netlist),
                                 loop.tclk_of(scan), loop.SETTINGS[int(scan > 0.5)], CLOCKS,
                                 ("codes.txt", "commonmode.txt"), dac=False,
                                 report=lambda line: print(line, flush=True))
        time, vectors = read_wrdata(folder / "commonmode.txt", 8)
        try:
            clocks, settled = settle_clocks(time, vectors, CLOCKS), 1
        except NotSettled as late:
            # still out of the band in the last clock: the count is more than the run's length,
            # so the run's length plus one stands as a lower bound, and settled says so
            clocks, settled = late.clocks + 1, 0
            print(f"cm_last_mv = {late.worst * 1e3:.3f}")
    except (loop.LoopError, MeasureError, OSError, ValueError) as failure:
        sys.exit(f"startup: {failure}")
    print(f"cpu_s = {totals['cpu_s']:.1f}")
    print(f"seam_mv = {totals['seam_mv']:.4g}")
    print(f"settled = {settled}")
    print(f"clocks = {clocks}")


if __name__ == "__main__":
    main()
