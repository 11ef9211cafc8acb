"""Flash bench: the trip points of the seven comparators on U, through the adder and the ladder.

Run by signoff as a command bench around benches/flash.sp, which holds the adder, the ladder and
the seven comparators clocked as in the loop, with U from 1 kOhm sources and V2 at rest. Every
clock gives each comparator one decision at one level of U. A coarse staircase over +-0.63 V in
two thirds of a threshold step brackets all seven trip points at once; five bisections, one clock
for each comparator, then narrow each bracket to 3.6 mV of U. With `offset` as its argument the
bench searches the trip point of the middle comparator alone by seven bisections over +-128 mV,
and prints the differential Y at that trip point, which is that comparator's offset at its
inputs.

Each stage is one ngspice run. ngspice cannot recover once a Newton iteration of the kit's OSDI
models has failed, and runs of this bench stopped so at a LATCH edge about once in 20 to 60
clocks; a stage that stops is run again with the next setting of ATTEMPTS.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "flash.sp"

STEP = 0.6 * 2 / 7                 # threshold step on X = U + 2 V2
DESIGN = [STEP * (k - 3) for k in range(7)]
COARSE = [(k - 5.5) * STEP * 2 / 3 for k in range(12)]
BISECTIONS = 5
OFFSET_RANGE = 0.128
OFFSET_BISECTIONS = 7
MIDDLE = 3
RAMP = 10e-9                       # U moves between levels over 10 ns, in the middle of phase 2
BEFORE_LATCH = 1.5e-9              # Y is read this long before LATCH crosses half supply
BEFORE_RELEASE = 5e-9              # decisions are read this long before LATCH falls again
NAMES = ["vdd", "latch", "u", "yp", "yn"] + [f"t{k}" for k in range(7)]

# Solver settings of a stage and of its reruns: maximum-step scale and options. Shorter steps
# alone often stop at the same edge, since the steps there are set by the breakpoints; another
# integration method or reltol moves them.
ATTEMPTS = [(1.0, "trtol=7"), (1.0, "method=trap"), (1.0, "reltol=2e-4"), (0.5, "trtol=4"),
            (1.0, "maxord=1"), (1.0, "reltol=5e-5"), (1.0, "method=trap reltol=2e-4"), (0.7, "maxord=1"),
            (1.0, "trtol=4 reltol=2e-4"), (0.5, "method=trap")]


class FlashError(RuntimeError):
    pass


def tclk(scan):
    return 3.25521e-6 if scan else 52.0833e-6


def stage_text(scan, levels, attempt, attempts=ATTEMPTS):
    """stage.sp for one run: the speed, the end time, the staircase of U and the solver settings."""
    if not levels:
        raise FlashError("a stage needs at least one level")
    period = tclk(scan)
    tstep, options = attempts[attempt]
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        start = (k + 0.5) * period
        points += [(start, levels[k - 1]), (start + RAMP, levels[k])]
    pwl = " ".join(f"{t:.9e} {v:.9e}" for t, v in points)
    return "\n".join([
        f".param scan = {1 if scan else 0}",
        f".param tstop = {(len(levels) + 0.75) * period:.9e}",
        f".param tstep = {tstep}",
        f".options {options}",
        f"Vu u 0 pwl({pwl})",
    ]) + "\n"


def read_stage(path, levels):
    """Decisions and held Y of each level of a stage from its flash.txt.

    Returns a list of seven-bit decision lists and a list of differential Y values, one for each
    level. The record must hold one LATCH pulse more than there are levels (the first is not
    read), and U at each read must be the level asked for.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise FlashError(f"{path}: {failure}") from None
    if data.shape[1] != 2 * len(NAMES) or len(data) < 2:
        raise FlashError(f"{path}: expected {2 * len(NAMES)} columns of a run, got {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise FlashError(f"{path}: time does not increase")
    wave = dict(zip(NAMES, data[:, 1::2].T))
    half = np.median(wave["vdd"]) / 2
    high = wave["latch"] > half
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(rises) != len(levels) + 1:
        raise FlashError(f"{path}: {len(rises)} LATCH pulses for {len(levels)} levels and the one before")

    def crossing(index):
        share = (half - wave["latch"][index]) / (wave["latch"][index + 1] - wave["latch"][index])
        return time[index] + share * (time[index + 1] - time[index])

    def at(name, t):
        return float(np.interp(t, time, wave[name]))

    codes, held = [], []
    for level, rise in zip(levels, rises[1:]):
        fall = next((index for index in falls if index > rise), None)
        if fall is None:
            raise FlashError(f"{path}: the last LATCH pulse never ends")
        before = crossing(rise) - BEFORE_LATCH
        if abs(at("u", before) - level) > 1e-4:
            raise FlashError(f"{path}: U is {at('u', before):.4f} V at a decision, not {level:.4f} V")
        late = crossing(fall) - BEFORE_RELEASE
        codes.append([int(at(f"t{k}", late) > half) for k in range(7)])
        held.append(at("yp", before) - at("yn", before))
    return codes, held


def brackets(levels, codes, comparators=range(7)):
    """Lower end of each comparator's bracket on an ascending staircase, and the reversals.

    The bracket of a comparator ends at the first level where it reads 1 and starts at the level
    below; a 0 above that is a reversal. A comparator that reads 1 at the first level or never
    reads 1 has no bracket inside the staircase.
    """
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise FlashError("the staircase must rise")
    lows, reversals = {}, 0
    for m in comparators:
        column = [code[m] for code in codes]
        if 1 not in column:
            raise FlashError(f"comparator {m} never trips below {levels[-1] * 1e3:.1f} mV of U")
        first = column.index(1)
        if first == 0:
            raise FlashError(f"comparator {m} trips below {levels[0] * 1e3:.1f} mV of U")
        lows[m] = levels[first - 1]
        reversals += column[first:].count(0)
    return lows, reversals


def bisect(lows, width, codes, order):
    """New lower ends after one bisection, in which clock i tested comparator order[i] at the middle
    of its bracket of the given width."""
    new = dict(lows)
    for code, m in zip(codes, order):
        if code[m] == 0:
            new[m] = lows[m] + width / 2
    return new


def search(run, lows, width, bisections, coarse=None):
    """Trip points on U, by an optional coarse staircase and then bisections.

    run(levels) simulates one stage and returns (codes, held) for its levels. lows holds the lower
    end of each comparator's bracket of the given width; a coarse staircase replaces both. Each
    bisection tests every comparator once at the middle of its bracket. Returns the trip points
    and the differential Y at each, by comparator, the reversals of the coarse stage and every
    (level, Y) pair seen.
    """
    comparators = sorted(lows)
    seen, reversals = [], 0
    if coarse is not None:
        codes, held = run(coarse)
        lows, reversals = brackets(coarse, codes, comparators)
        seen += list(zip(coarse, held))
        width = coarse[1] - coarse[0]
    tested = {}
    for _ in range(bisections):
        order = sorted(comparators, key=lambda m: lows[m])
        levels = [lows[m] + width / 2 for m in order]
        codes, held = run(levels)
        seen += list(zip(levels, held))
        tested = dict(zip(order, zip(levels, held)))
        lows = bisect(lows, width, codes, order)
        width /= 2
    trips = {m: lows[m] + width / 2 for m in comparators}
    slope = adder_gain(*zip(*seen)) / 3
    at_trip = {m: held + slope * (trips[m] - level) for m, (level, held) in tested.items()}
    return trips, at_trip, reversals, seen


def adder_gain(levels, held, span=0.35):
    """Y against U over |U| < span, times 3: the adder's gain on U with the flash as its load."""
    pairs = [(u, y) for u, y in zip(levels, held) if abs(u) < span]
    if len({u for u, _ in pairs}) < 2:
        raise FlashError("too few levels to fit the adder gain")
    u, y = np.array(pairs).T
    return 3 * float(np.polyfit(u, y, 1)[0])


def errors(trips):
    """Each trip point's error as a share of the step, in percent, by comparator."""
    return {m: (trip - DESIGN[m]) / STEP * 100 for m, trip in trips.items()}


def run_ngspice(folder):
    """Run run.sp in folder; returns CPU seconds and whether it ran through."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if "Timestep too small" in log:
        return cpu, False
    errors_seen = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors_seen:
        raise FlashError(f"ngspice failed in {folder}: " + "; ".join(errors_seen[:3] or [f"exit {result.returncode}"]))
    return cpu, True


class Stages:
    """Runs the stages of a search, each in its own folder, with reruns; counts CPU and reruns."""

    def __init__(self, folder, header, netlist, scan, attempts=ATTEMPTS):
        self.folder, self.scan, self.attempts = Path(folder), scan, attempts
        self.base = f"* junrot flash stage\n.include {header}\n.include {netlist}\n" + \
            "\n".join(DECK.read_text().splitlines()[1:]) + "\n"
        self.count, self.cpu, self.reruns = 0, 0.0, 0

    def __call__(self, levels):
        for attempt in range(len(self.attempts)):
            where = self.folder / f"stage{self.count}" / f"try{attempt}"
            where.mkdir(parents=True, exist_ok=True)
            (where / "run.sp").write_text(self.base)
            (where / "stage.sp").write_text(stage_text(self.scan, levels, attempt, self.attempts))
            cpu, done = run_ngspice(where)
            self.cpu += cpu
            if done:
                self.count += 1
                self.reruns += attempt
                return read_stage(where / "flash.txt", levels)
        raise FlashError(f"stage {self.count} stopped with 'timestep too small' at every setting; see {where}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    offset = argv == ["offset"]
    if argv and not offset:
        sys.exit("flash: the only argument is 'offset'")
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        scan = float(env["SIGNOFF_SCAN"]) > 0.5
    except KeyError as missing:
        sys.exit(f"flash: {missing} is not set; run this through signoff")
    stages = Stages(folder, header, netlist, scan)
    try:
        if offset:
            trips, at_trip, reversals, seen = search(stages, {MIDDLE: -OFFSET_RANGE}, 2 * OFFSET_RANGE,
                                                     OFFSET_BISECTIONS)
            final = 2 * OFFSET_RANGE / 2 ** OFFSET_BISECTIONS
            if abs(trips[MIDDLE]) > OFFSET_RANGE - final:
                raise FlashError(f"the trip point lies at the end of the +-{OFFSET_RANGE * 1e3:.0f} mV searched")
        else:
            trips, at_trip, reversals, seen = search(stages, dict.fromkeys(range(7)), None, BISECTIONS,
                                                     COARSE)
        gain = adder_gain(*zip(*seen))
    except (FlashError, OSError) as failure:
        sys.exit(f"flash: {failure}")
    print(f"cpu_s = {stages.cpu:.1f}")
    print(f"reruns = {stages.reruns}")
    print(f"reversals = {reversals}")
    print(f"adder_gain = {gain:.4g}")
    if offset:
        print(f"trip_mv = {trips[MIDDLE] * 1e3:.4g}")
        print(f"offset_mv = {at_trip[MIDDLE] * 1e3:.4g}")
        return
    found = errors(trips)
    for m in range(7):
        print(f"th{m}_mv = {trips[m] * 1e3:.4g}")
    for m in range(7):
        print(f"yth{m}_mv = {at_trip[m] * 1e3:.4g}")
    for m in range(7):
        print(f"error{m}_pct = {found[m]:.3g}")
    print(f"error_pct = {max(abs(value) for value in found.values()):.3g}")


if __name__ == "__main__":
    main()
