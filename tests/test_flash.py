import numpy as np
import pytest

from junrot import flash
from junrot.flash import FlashError

VDD = 1.2
GAIN = 0.75


def comparator_bank(thresholds, gain=GAIN, calls=None):
    """A stand-in for one stage: comparator k reads 1 when U is above thresholds[k]."""

    def run(levels):
        if calls is not None:
            calls.append(list(levels))
        codes = [[int(u > t) for t in thresholds] for u in levels]
        return codes, [gain * u / 3 for u in levels]

    return run


def test_search_finds_every_trip_point():
    thresholds = [-0.5, -0.36, -0.15, 0.004, 0.2, 0.31, 0.55]
    calls = []
    trips, at_trip, reversals, _ = flash.search(comparator_bank(thresholds, calls=calls),
                                                dict.fromkeys(range(7)), None, flash.BISECTIONS,
                                                flash.COARSE)
    resolution = (flash.COARSE[1] - flash.COARSE[0]) / 2 ** flash.BISECTIONS
    for m, threshold in enumerate(thresholds):
        assert abs(trips[m] - threshold) <= resolution / 2 + 1e-12
        assert at_trip[m] == pytest.approx(GAIN * threshold / 3, abs=GAIN * resolution / 3)
    assert reversals == 0
    assert len(calls) == 1 + flash.BISECTIONS
    assert all(len(levels) == 7 for levels in calls[1:])


def test_errors_catch_a_halved_scale_and_a_swapped_sign():
    halved = flash.errors({m: flash.DESIGN[m] / 2 for m in range(7)})
    assert halved[6] == pytest.approx(-150.0)
    assert halved[0] == pytest.approx(150.0)
    swapped = flash.errors({m: -flash.DESIGN[m] for m in range(7)})
    assert swapped[5] == pytest.approx(-400.0)
    exact = flash.errors({m: flash.DESIGN[m] for m in range(7)})
    assert max(abs(value) for value in exact.values()) < 1e-9


def test_offset_search_reads_y_at_the_trip_point():
    trips, at_trip, _, seen = flash.search(comparator_bank([9, 9, 9, -0.0413, 9, 9, 9]),
                                           {3: -flash.OFFSET_RANGE}, 2 * flash.OFFSET_RANGE,
                                           flash.OFFSET_BISECTIONS)
    assert trips[3] == pytest.approx(-0.0413, abs=1.01e-3)
    assert at_trip[3] == pytest.approx(GAIN * -0.0413 / 3, abs=0.3e-3)
    assert flash.adder_gain(*zip(*seen)) == pytest.approx(GAIN)


def test_brackets_count_reversals_and_refuse_trip_points_outside():
    levels = [-0.2, -0.1, 0.0, 0.1, 0.2]
    codes = [[0], [1], [0], [1], [1]]
    lows, reversals = flash.brackets(levels, codes, [0])
    assert lows == {0: -0.2}
    assert reversals == 1
    with pytest.raises(FlashError):
        flash.brackets(levels, [[0]] * 5, [0])
    with pytest.raises(FlashError):
        flash.brackets(levels, [[1]] * 5, [0])
    with pytest.raises(FlashError):
        flash.brackets(levels[::-1], codes, [0])


def test_stage_text_holds_each_level_from_the_middle_of_phase_2():
    text = flash.stage_text(True, [-0.1, 0.05, 0.2], 0)
    assert ".param scan = 1" in text
    pwl = text.split("pwl(")[1].rstrip(")\n").split()
    points = [(float(t), float(v)) for t, v in zip(pwl[0::2], pwl[1::2])]
    period = flash.tclk(True)
    assert points[0] == (0.0, -0.1)
    assert points[1] == pytest.approx((1.5 * period, -0.1))
    assert points[2] == pytest.approx((1.5 * period + flash.RAMP, 0.05))
    assert points[-1] == pytest.approx((2.5 * period + flash.RAMP, 0.2))
    with pytest.raises(FlashError):
        flash.stage_text(True, [], 0)


def write_record(path, levels, codes, held, pulses=None, shift=0.0):
    """A flash.txt as the deck writes it: LATCH pulses at the deck's times, U at each level,
    Y and the outputs settling in each pulse."""
    period = flash.tclk(True)
    pulses = len(levels) + 1 if pulses is None else pulses
    rises = [(7 / 32 + 1 / 256 + k) * period for k in range(pulses)]
    length = (1 / 2 + 1 / 32 - 1 / 16 - 1 / 256) * period
    time = np.linspace(0, (len(levels) + 0.75) * period, 20001)
    latch = np.zeros_like(time)
    for rise in rises:
        latch += VDD * np.clip((time - rise) / 2e-9, 0, 1) * np.clip((rise + length + 2e-9 - time) / 2e-9, 0, 1)
    u = np.full_like(time, levels[0])
    yp = np.full_like(time, 0.6)
    yn = np.full_like(time, 0.6)
    outputs = np.zeros((7, len(time)))
    for k, level in enumerate(levels):
        u[time >= (k + 0.5) * period] = level + shift
        if k + 1 >= len(rises):
            continue
        window = (time >= rises[k + 1] - 5e-9) & (time < rises[k + 1] + length)
        yp[window] = 0.6 + held[k] / 2
        yn[window] = 0.6 - held[k] / 2
        for m in range(7):
            outputs[m][window] = VDD * codes[k][m]
    columns = [np.full_like(time, VDD), latch, u, yp, yn, *outputs]
    with open(path, "w") as out:
        for i, t in enumerate(time):
            out.write(" ".join(f"{t:.12e} {column[i]:.9e}" for column in columns) + "\n")
    return path


def test_read_stage_returns_each_decision_and_held_y(tmp_path):
    levels = [-0.2, 0.1]
    codes = [[1, 0, 0, 0, 0, 0, 0], [1, 1, 1, 1, 0, 0, 0]]
    held = [-0.05, 0.025]
    path = write_record(tmp_path / "flash.txt", levels, codes, held)
    got_codes, got_held = flash.read_stage(path, levels)
    assert got_codes == codes
    assert got_held == pytest.approx(held)


def test_read_stage_refuses_a_short_or_wrong_record(tmp_path):
    levels = [-0.2, 0.1]
    codes = [[0] * 7, [1] * 7]
    short = write_record(tmp_path / "short.txt", levels, codes, [0.0, 0.0], pulses=2)
    with pytest.raises(FlashError):
        flash.read_stage(short, levels)
    moved = write_record(tmp_path / "moved.txt", levels, codes, [0.0, 0.0], shift=0.01)
    with pytest.raises(FlashError):
        flash.read_stage(moved, levels)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2 0 0\nnot numbers\n")
    with pytest.raises(FlashError):
        flash.read_stage(garbled, levels)
    with pytest.raises(FlashError):
        flash.read_stage(tmp_path / "missing.txt", levels)


def test_adder_gain_needs_two_levels():
    assert flash.adder_gain([-0.1, 0.1], [-0.025, 0.025]) == pytest.approx(0.75)
    with pytest.raises(FlashError):
        flash.adder_gain([0.1, 0.1], [0.025, 0.025])
