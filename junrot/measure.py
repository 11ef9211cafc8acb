"""Mean code, power and bubbles of a loop run, from ngspice wrdata files.

Usage: python3 -m junrot.measure --codes FILE --power FILE --vdiff V [--vrefp V] [--vrefn V]
                                 [--sources vdd,vrefp,vrefn,vcm,vcmi,ibias]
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
SOURCES = ["vdd", "vrefp", "vrefn", "vcm", "vcmi", "ibias"]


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
    levels = [(2 * n - UNITS) / UNITS * (vrefp - vrefn) for n in counts[SETTLING:SETTLING + WINDOW]]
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


def measure(codes_path, power_path, vdiff, vrefp=0.9, vrefn=0.3, sources=SOURCES):
    time, vectors = read_wrdata(codes_path, len(CODE_VECTORS))
    edges, codes, margin = read_codes(time, vectors)
    if len(codes) < SETTLING + WINDOW:
        raise MeasureError(f"{codes_path}: truncated, {len(codes)} codes after release, "
                           f"need {SETTLING + WINDOW}")
    decoded = [decode(bits) for bits in codes]
    mean = mean_code([n for n, _ in decoded], vrefp, vrefn)

    # the window of a code is the clock period that ends at its PH2 edge
    start, stop = edges[SETTLING - 1], edges[SETTLING + WINDOW - 1]
    power_time, power_vectors = read_wrdata(power_path, 2 * len(sources))
    powers = {}
    for index, name in enumerate(sources):
        volts, amps = power_vectors[2 * index], power_vectors[2 * index + 1]
        powers[name] = average_power(power_time, volts, amps, start, stop)

    return {
        "error_mv": (mean - vdiff) * 1e3,
        "mean_mv": mean * 1e3,
        "power_uw": sum(powers.values()) * 1e6,
        "bubbles": sum(1 for _, bubble in decoded if bubble),
        "codes": len(codes),
        "t_margin_mv": margin * 1e3,
        **{f"power_{name}_uw": value * 1e6 for name, value in powers.items()},
    }


def falling_crossings(time, signal, vdd, after=-math.inf):
    """Times at which the signal falls through VDD/2, later than `after`."""
    return rising_crossings(time, [v - x for v, x in zip(vdd, signal)], vdd, after)


def state_figures(states_path):
    """V1 at the end of the first phase 1 after release, and the peak of |V2| after release,
    both differential, in mV.

    The states file holds v(vdd), v(ph1), v(rstn), v(v1p), v(v1n), v(v2p), v(v2n).
    """
    time, (vdd, ph1, rstn, v1p, v1n, v2p, v2n) = read_wrdata(states_path, 7)
    releases = rising_crossings(time, rstn, vdd)
    if not releases:
        raise MeasureError(f"{states_path}: RSTN never rises through VDD/2")
    release = releases[0]
    ends = falling_crossings(time, ph1, vdd, after=release)
    if not ends:
        raise MeasureError(f"{states_path}: PH1 never falls after the release")
    first = ends[0] - 5e-9
    v1_first = value_at(time, v1p, first) - value_at(time, v1n, first)
    v2_peak = max(abs(p - n) for t, p, n in zip(time, v2p, v2n) if t > release)
    return {"v1_first_mv": v1_first * 1e3, "v2_peak_mv": v2_peak * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m junrot.measure", description=__doc__.splitlines()[0])
    parser.add_argument("--codes", required=True,
                        help="wrdata of " + " ".join(f"v({name})" for name in CODE_VECTORS))
    parser.add_argument("--power", required=True,
                        help="wrdata of the voltage across and the current of each source, in --sources order")
    parser.add_argument("--vdiff", type=float, required=True, help="differential input, V")
    parser.add_argument("--vrefp", type=float, default=0.9, help="V, default 0.9")
    parser.add_argument("--vrefn", type=float, default=0.3, help="V, default 0.3")
    parser.add_argument("--sources", default=",".join(SOURCES), help="names of the sources, default %(default)s")
    args = parser.parse_args(argv)
    sources = [name.strip() for name in args.sources.split(",") if name.strip()]
    try:
        figures = measure(args.codes, args.power, args.vdiff, args.vrefp, args.vrefn, sources)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
