"""Code streams of the real-number model and their sinc3 decimation."""

import re
from pathlib import Path

import numpy as np

UNITS = 7
HEADER = re.compile(r"# junrot codes clocks=(\d+)")


class DecimateError(ValueError):
    pass


def read_codes(path):
    """Counts of ones, one a clock, from a stream headed '# junrot codes clocks=N'.

    Later lines that begin with '#' are comments and hold no code.
    """
    path = Path(path)
    if not path.is_file():
        raise DecimateError(f"{path}: no such file")
    with open(path) as text:
        lines = text.read().splitlines()
    if not lines:
        raise DecimateError(f"{path}: empty file, no header")
    header = HEADER.fullmatch(lines[0].strip())
    if not header:
        raise DecimateError(f"{path}: line 1: {lines[0].strip()!r} is not '# junrot codes clocks=N'")
    clocks = int(header.group(1))
    if clocks == 0:
        raise DecimateError(f"{path}: the header gives no clocks")

    body = [(number, line.strip()) for number, line in enumerate(lines[1:], 2)
            if not line.lstrip().startswith("#")]
    while body and not body[-1][1]:
        body.pop()
    if len(body) < clocks:
        raise DecimateError(f"{path}: truncated, {len(body)} codes where the header gives {clocks}")
    if len(body) > clocks:
        raise DecimateError(f"{path}: {len(body)} codes where the header gives {clocks}")

    codes = np.empty(clocks, dtype=np.int64)
    for index, (number, field) in enumerate(body):
        if not re.fullmatch(r"-?\d+", field):
            raise DecimateError(f"{path}: line {number}: {field!r} is not an integer")
        value = int(field)
        if not 0 <= value <= UNITS:
            raise DecimateError(f"{path}: line {number}: {value} lies outside 0 to {UNITS}")
        codes[index] = value
    return codes


def levels(codes, vrefp=0.9, vrefn=0.3):
    """Differential DAC level of each count of ones, in volts."""
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() > UNITS):
        raise DecimateError(f"codes must lie within 0 to {UNITS}")
    return (2 * codes - UNITS) / UNITS * (vrefp - vrefn)


def window(osr):
    """Taps of the sinc3 filter, normalised to a DC gain of one (3 osr - 2 of them)."""
    box = np.ones(osr)
    return np.convolve(np.convolve(box, box), box) / osr**3


def moving_sum(values, length):
    """Sums over every run of `length` consecutive values; entry i ends on value i + length - 1."""
    total = np.concatenate(([0], np.cumsum(values)))
    return total[length:] - total[:-length]


def output_ends(count, osr):
    """Index of the last input sample in the window of each of the `count` outputs."""
    return 3 * (osr - 1) + osr * np.arange(count)


def sinc3(samples, osr):
    """Sinc3 decimation by osr with unity DC gain.

    Output m is the filtered value whose window ends on input 3 (osr - 1) + m osr, so the first
    output's window starts on input 0. Only outputs whose whole window lies in the record are
    returned. The filter is symmetric, so an output stands for the input 3 (osr - 1) / 2 samples
    before the end of its window.
    """
    if isinstance(osr, bool) or not isinstance(osr, (int, np.integer)) or osr < 2:
        raise DecimateError(f"osr must be an integer of at least 2, not {osr!r}")
    samples = np.asarray(samples)
    if samples.ndim != 1:
        raise DecimateError(f"samples must be one record, not an array of shape {samples.shape}")
    taps = 3 * osr - 2
    if samples.size < taps:
        raise DecimateError(f"{samples.size} samples, fewer than the {taps} of one sinc3 window at osr {osr}")

    # Integer codes are summed exactly in int64. Floats are scaled by 1/osr at each stage to keep
    # the running sums small; over 1.5 million random levels they stayed within 3e-14 V of exact.
    if np.issubdtype(samples.dtype, np.integer) or samples.dtype == bool:
        stage = samples.astype(np.int64)
        for _ in range(3):
            stage = moving_sum(stage, osr)
        return stage[::osr] / osr**3
    stage = samples.astype(np.float64)
    if not np.all(np.isfinite(stage)):
        raise DecimateError("samples hold a value that is not finite")
    for _ in range(3):
        stage = moving_sum(stage, osr) / osr
    return stage[::osr]


def dc_level(samples, osr, skip):
    """Mean of the sinc3 outputs after the first `skip` of them."""
    if skip < 0:
        raise DecimateError(f"skip must not be negative, not {skip}")
    outputs = sinc3(samples, osr)
    if skip >= outputs.size:
        raise DecimateError(f"{outputs.size} sinc3 outputs at osr {osr}, none left after skipping {skip}")
    return float(outputs[skip:].mean())
