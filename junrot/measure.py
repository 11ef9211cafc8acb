"""Mean code, power, bubbles and integrator states of a loop run, from ngspice wrdata files.

Usage: python3 -m junrot.measure --codes FILE --power FILE --states FILE --vdiff V --tclk S --end S
                                 [--vrefp V] [--vrefn V] [--sources vdd,vrefp,vrefn,vcm,vcmi,ibias]
"""

import argparse
import bisect
import math
import sys
from pathlib import Path

UNITS = 7
SETTLING = 32
WINDOW = 128
CODE_VECTORS = ["vdd", "ph2", "rstn"] + [f"t{i}" for i in range(UNITS)]
STATE_VECTORS = ["vdd", "ph1", "ph2", "rstn", "vcm", "v1p", "v1n", "v2p", "v2n"]
SOURCES = ["vdd", "vrefp", "vrefn", "vcm", "vcmi", "ibias"]

# how far a record may stop short of its end, and a PH2 period from one clock
END_SLACK = 1e-9
CLOCK_TOLERANCE = 0.01

# integrator states: V1 moves by A1 (U - D) a clock, and both outputs must stay within the swings
# of the architecture; the common modes must be within CM_BAND of VCM once the start-up time of
# the specification has passed
A1 = 0.25
V1_SWING = 0.2
V2_SWING = 0.3
CM_BAND = 10e-3
STARTUP_CLOCKS = 16
BEFORE_EDGE = 5e-9
# V1's first step may differ from A1 (U - D) by the OTA offset and the capacitor ratio
FIRST_STEP_SLACK = 4e-3
FIRST_STEP_SHARE = 0.15


class MeasureError(ValueError):
    pass


def read_wrdata(path, count):
    """Time and `count` vectors from a wrdata file, which writes each vector as a (scale, value) pair."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    time = []
    vectors = [[] for _ in range(count)]
    with open(path) as text:
        for number, line in enumerate(text, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise MeasureError(f"{path}: line {number}: {len(fields)} columns, expected {2 * count}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}: line {number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}: line {number}: value that is not finite")
            scale = values[0]
            if any(values[i] != scale for i in range(2, len(values), 2)):
                raise MeasureError(f"{path}: line {number}: the scale columns differ")
            if time and scale < time[-1]:
                raise MeasureError(f"{path}: line {number}: time goes back from {time[-1]:g} to {scale:g}")
            time.append(scale)
            for vector, value in zip(vectors, values[1::2]):
                vector.append(value)
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return time, vectors


def value_at(time, values, t):
    """Linear interpolation; t must lie within the time span."""
    i = bisect.bisect_left(time, t)
    if i == 0:
        return values[0]
    if i == len(time):
        return values[-1]
    t0, t1 = time[i - 1], time[i]
    if t1 == t0:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def rising_crossings(time, signal, vdd, after=-math.inf):
    """Times at which the signal rises through VDD/2, later than `after`."""
    found = []
    above = signal[0] >= vdd[0] / 2
    for i in range(1, len(time)):
        distance = signal[i] - vdd[i] / 2
        if not above and distance >= 0:
            before = signal[i - 1] - vdd[i - 1] / 2
            t = time[i - 1] + (time[i] - time[i - 1]) * (-before) / (distance - before)
            if t > after:
                found.append(t)
        above = distance >= 0
    return found


def decode(bits):
    """Number of ones, and whether the code is a bubble (not a thermometer from T0 up)."""
    count = sum(bits)
    return count, any(bits[i + 1] and not bits[i] for i in range(len(bits) - 1))


def require_end(path, time, end):
    """A record must reach the end of its run."""
    if time[-1] < end - END_SLACK:
        raise MeasureError(f"{path}: ends at {time[-1]:.9g} s, short of the run's end at {end:.9g} s")


def check_clock(edges, tclk):
    """Consecutive PH2 edges must lie one clock apart, so that no clock is lost from a record."""
    for first, second in zip(edges, edges[1:]):
        if abs(second - first - tclk) > CLOCK_TOLERANCE * tclk:
            raise MeasureError(f"PH2 edges at {first:.9g} s and {second:.9g} s lie "
                               f"{(second - first) / tclk:.4g} clocks apart")


def level(count, vrefp=0.9, vrefn=0.3):
    """Differential DAC level of a code with `count` units selected, in volts."""
    return (2 * count - UNITS) / UNITS * (vrefp - vrefn)


def read_codes(time, vectors):
    """Clock edges, codes and the least distance of a T line from VDD/2, from the release of RSTN on."""
    vdd, ph2, rstn, *thermometer = vectors
    release = rising_crossings(time, rstn, vdd)
    if not release:
        raise MeasureError("RSTN never rises through VDD/2")
    edges, codes = [], []
    margin = math.inf
    for edge in rising_crossings(time, ph2, vdd, after=release[0]):
        half = value_at(time, vdd, edge) / 2
        levels = [value_at(time, line, edge) for line in thermometer]
        edges.append(edge)
        codes.append([1 if level > half else 0 for level in levels])
        margin = min(margin, min(abs(level - half) for level in levels))
    return edges, codes, margin


def weights():
    return [min(i + 1, WINDOW - i) for i in range(WINDOW)]


def mean_code(counts, vrefp, vrefn):
    """Triangular-weighted mean of the DAC levels over the window after settling, in volts."""
    if len(counts) < SETTLING + WINDOW:
        raise MeasureError(f"{len(counts)} codes after release, need {SETTLING + WINDOW}")
    levels = [level(n, vrefp, vrefn) for n in counts[SETTLING:SETTLING + WINDOW]]
    w = weights()
    return sum(a * b for a, b in zip(w, levels)) / sum(w)


def average_power(time, volts, amps, start, stop):
    """Mean power that a source delivers over [start, stop], trapezoidal.

    SPICE gives a source's current as positive into its + node, so it delivers -V I.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"power window {start:g} to {stop:g} s lies outside the waveform "
                           f"({time[0]:g} to {time[-1]:g} s)")
    power = [-v * i for v, i in zip(volts, amps)]
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, value_at(time, power, start))]
    points += [(time[i], power[i]) for i in range(first, last)]
    points.append((stop, value_at(time, power, stop)))
    energy = sum((t1 - t0) * (p0 + p1) / 2 for (t0, p0), (t1, p1) in zip(points, points[1:]))
    return energy / (stop - start)


def measure(codes_path, power_path, vdiff, tclk, end, vrefp=0.9, vrefn=0.3, sources=SOURCES):
    """Mean-code error, power and bubbles of a loop record, and the codes from the release on.

    Every source's power counts at its magnitude: a reference that sinks current costs its
    buffer as much as one that sources it.
    """
    time, vectors = read_wrdata(codes_path, len(CODE_VECTORS))
    require_end(codes_path, time, end)
    edges, codes, margin = read_codes(time, vectors)
    if len(codes) < SETTLING + WINDOW:
        raise MeasureError(f"{codes_path}: truncated, {len(codes)} codes after release, "
                           f"need {SETTLING + WINDOW}")
    check_clock(edges, tclk)
    decoded = [decode(bits) for bits in codes]
    counts = [n for n, _ in decoded]
    mean = mean_code(counts, vrefp, vrefn)

    # the window of a code is the clock period that ends at its PH2 edge
    start, stop = edges[SETTLING - 1], edges[SETTLING + WINDOW - 1]
    power_time, power_vectors = read_wrdata(power_path, 2 * len(sources))
    require_end(power_path, power_time, end)
    powers = {}
    for index, name in enumerate(sources):
        volts, amps = power_vectors[2 * index], power_vectors[2 * index + 1]
        powers[name] = abs(average_power(power_time, volts, amps, start, stop))

    return {
        "error_mv": (mean - vdiff) * 1e3,
        "mean_mv": mean * 1e3,
        "power_uw": sum(powers.values()) * 1e6,
        "bubbles": sum(1 for _, bubble in decoded if bubble),
        "codes": len(codes),
        "t_margin_mv": margin * 1e3,
        **{f"power_{name}_uw": value * 1e6 for name, value in powers.items()},
    }, counts


def falling_crossings(time, signal, vdd, after=-math.inf):
    """Times at which the signal falls through VDD/2, later than `after`."""
    return rising_crossings(time, [v - x for v, x in zip(vdd, signal)], vdd, after)


def phase_ends(time, ph1, ph2, vdd, after):
    """Instants just before each fall of PH1 and PH2 later than `after`, with the phase's number."""
    ends = [(edge, 1) for edge in falling_crossings(time, ph1, vdd, after)]
    ends += [(edge, 2) for edge in falling_crossings(time, ph2, vdd, after)]
    return [(edge - BEFORE_EDGE, phase) for edge, phase in sorted(ends)]


def state_figures(states_path, vdiff, first_count, end, vrefp=0.9, vrefn=0.3):
    """Figures of the integrator outputs at the end of each phase after the release, in mV, and the
    faults that void a loop run's figures.

    V1 after the first phase 1 must be A1 (U - D) of the first code; V1 and V2 must stay within
    their swings; from clock STARTUP_CLOCKS on (clocks counted from the end of the supply ramp,
    the first rise of PH1) both output common modes must lie within CM_BAND of VCM.
    """
    time, vectors = read_wrdata(states_path, len(STATE_VECTORS))
    require_end(states_path, time, end)
    vdd, ph1, ph2, rstn, vcm, v1p, v1n, v2p, v2n = vectors
    releases = rising_crossings(time, rstn, vdd)
    if not releases:
        raise MeasureError(f"{states_path}: RSTN never rises through VDD/2")
    instants = phase_ends(time, ph1, ph2, vdd, releases[0])
    if not any(phase == 1 for _, phase in instants):
        raise MeasureError(f"{states_path}: PH1 never falls after the release")
    starts = rising_crossings(time, ph1, vdd)

    def sample(pos, neg, t):
        return value_at(time, pos, t) - value_at(time, neg, t)

    first = next(t for t, phase in instants if phase == 1)
    v1_first = sample(v1p, v1n, first)
    expected = A1 * (vdiff - level(first_count, vrefp, vrefn))
    faults = []
    if abs(v1_first - expected) > FIRST_STEP_SLACK + FIRST_STEP_SHARE * abs(expected):
        faults.append(f"V1 after the first clock is {v1_first * 1e3:.2f} mV where the first code "
                      f"gives {expected * 1e3:.2f} mV")

    figures = {"v1_first_mv": v1_first * 1e3, "v1_expected_mv": expected * 1e3}
    for name, pos, neg, swing in (("v1", v1p, v1n, V1_SWING), ("v2", v2p, v2n, V2_SWING)):
        peak = 0.0
        for phase in (1, 2):
            values = [sample(pos, neg, t) for t, at in instants if at == phase]
            figures[f"{name}_ph{phase}_min_mv"] = min(values) * 1e3
            figures[f"{name}_ph{phase}_max_mv"] = max(values) * 1e3
            peak = max(peak, max(abs(value) for value in values))
        figures[f"{name}_peak_mv"] = peak * 1e3
        if peak > swing:
            faults.append(f"{name.upper()} reaches {peak * 1e3:.1f} mV at the end of a phase, "
                          f"beyond its swing of {swing * 1e3:.0f} mV")

    worst = 0.0
    for name, pos, neg in (("integrator 1", v1p, v1n), ("integrator 2", v2p, v2n)):
        for t, _ in instants:
            clock = sum(1 for start in starts if start <= t)
            if clock <= STARTUP_CLOCKS:
                continue
            error = (value_at(time, pos, t) + value_at(time, neg, t)) / 2 - value_at(time, vcm, t)
            if abs(error) > abs(worst):
                worst = error
            if abs(error) > CM_BAND:
                faults.append(f"the output common mode of {name} is {error * 1e3:.1f} mV from VCM "
                              f"in clock {clock}")
                break
    figures["cm_worst_mv"] = worst * 1e3
    return figures, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m junrot.measure", description=__doc__.splitlines()[0])
    parser.add_argument("--codes", required=True,
                        help="wrdata of " + " ".join(f"v({name})" for name in CODE_VECTORS))
    parser.add_argument("--power", required=True,
                        help="wrdata of the voltage across and the current of each source, in --sources order")
    parser.add_argument("--states", required=True,
                        help="wrdata of " + " ".join(f"v({name})" for name in STATE_VECTORS))
    parser.add_argument("--vdiff", type=float, required=True, help="differential input, V")
    parser.add_argument("--tclk", type=float, required=True, help="clock period, s")
    parser.add_argument("--end", type=float, required=True, help="end of the run, s")
    parser.add_argument("--vrefp", type=float, default=0.9, help="V, default 0.9")
    parser.add_argument("--vrefn", type=float, default=0.3, help="V, default 0.3")
    parser.add_argument("--sources", default=",".join(SOURCES), help="names of the sources, default %(default)s")
    args = parser.parse_args(argv)
    sources = [name.strip() for name in args.sources.split(",") if name.strip()]
    try:
        figures, counts = measure(args.codes, args.power, args.vdiff, args.tclk, args.end,
                                  args.vrefp, args.vrefn, sources)
        states, faults = state_figures(args.states, args.vdiff, counts[0], args.end, args.vrefp, args.vrefn)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in {**states, **figures}.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for fault in faults:
        print(f"measure: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
