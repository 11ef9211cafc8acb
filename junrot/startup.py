"""Start-up measurement: clocks from the end of the supply ramp until both output common modes stay near VCM.

Run after benches/startup.sp as its post script; reads commonmode.txt in SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

from junrot.measure import MeasureError, crossings, read_wrdata

TOLERANCE = 10e-3
NAMES = ["ph1", "ph2", "vcm", "v1p", "v1n", "v2p", "v2n"]


def sample(time, wave, instants):
    """Wave value at each instant, by linear interpolation."""
    values, index = [], 0
    for instant in instants:
        while index + 1 < len(time) and time[index + 1] < instant:
            index += 1
        if index + 1 >= len(time):
            raise MeasureError(f"no data at {instant:.6g} s")
        share = (instant - time[index]) / (time[index + 1] - time[index])
        values.append(wave[index] + share * (wave[index + 1] - wave[index]))
    return values


def settle_clocks(data, vdd, tolerance=TOLERANCE):
    """Clocks, counted from the first rise of PH1 (the end of the ramp), until every later end-of-phase
    sample of both common modes lies within tolerance of VCM."""
    time = data["time"]
    starts = crossings(time, data["ph1"], vdd / 2, rising=True)
    if len(starts) < 3:
        raise MeasureError("fewer than three clocks in the record")
    ends = sorted(crossings(time, data["ph1"], vdd / 2, rising=False)
                  + crossings(time, data["ph2"], vdd / 2, rising=False))
    # a few ns before each falling edge, where the phase has settled
    instants = [edge - 5e-9 for edge in ends if edge > starts[0]]
    vcm = sample(time, data["vcm"], instants)
    bad_clock = 0
    for node_p, node_n in (("v1p", "v1n"), ("v2p", "v2n")):
        pos = sample(time, data[node_p], instants)
        neg = sample(time, data[node_n], instants)
        for instant, p, n, ref in zip(instants, pos, neg, vcm):
            if abs((p + n) / 2 - ref) > tolerance:
                bad_clock = max(bad_clock, sum(1 for s in starts if s <= instant))
    if bad_clock >= len(starts):
        raise MeasureError(f"the common modes were still outside {tolerance * 1e3:.0f} mV "
                           f"of VCM in the last clock ({len(starts)} simulated)")
    return bad_clock


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        data = read_wrdata(folder / "commonmode.txt", NAMES)
        print(f"clocks = {settle_clocks(data, vdd)}")
    except MeasureError as failure:
        sys.exit(f"startup: {failure}")


if __name__ == "__main__":
    main()
