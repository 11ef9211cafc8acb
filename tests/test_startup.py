import pytest

from junrot.measure import MeasureError, read_wrdata, state_figures
from junrot.startup import NotSettled, settle_clocks

VDD = 1.2


def clocks(count, step=0.01):
    time = [i * step for i in range(int(count / step) + 1)]
    ph1 = [VDD if 0.1 <= (t % 1) < 0.55 else 0.0 for t in time]
    ph2 = [VDD if 0.6 <= (t % 1) < 0.98 else 0.0 for t in time]
    return time, ph1, ph2


def record(offset_1, offset_2, count=10):
    time, ph1, ph2 = clocks(count)
    cm1 = [0.6 + offset_1(t) for t in time]
    cm2 = [0.6 + offset_2(t) for t in time]
    # a differential part that must not count
    return time, [[VDD] * len(time), ph1, ph2, [0.6] * len(time),
                  [c + 0.1 for c in cm1], [c - 0.1 for c in cm1], [c + 0.05 for c in cm2], [c - 0.05 for c in cm2]]


def test_count_ends_with_the_last_clock_out_of_band():
    time, vectors = record(lambda t: 0.05 if t < 3.2 else 0.0, lambda t: 0.0)
    assert settle_clocks(time, vectors) == 3


def test_either_integrator_sets_the_count_in_both_orders():
    late_2 = record(lambda t: 0.05 if t < 2.2 else 0.0, lambda t: -0.02 if t < 5.2 else 0.0)
    late_1 = record(lambda t: -0.02 if t < 5.2 else 0.0, lambda t: 0.05 if t < 2.2 else 0.0)
    assert settle_clocks(*late_2) == 5
    assert settle_clocks(*late_1) == 5


def test_within_tolerance_from_the_start_counts_zero():
    assert settle_clocks(*record(lambda t: 0.009, lambda t: -0.009)) == 0


def test_never_settled_fails():
    with pytest.raises(MeasureError):
        settle_clocks(*record(lambda t: 0.02, lambda t: 0.0))


def write(path, time, vectors):
    with open(path, "w") as out:
        for i, t in enumerate(time):
            out.write(" ".join(f"{t:.9e} {v[i]:.9e}" for v in vectors) + "\n")


def test_state_figures(tmp_path):
    time, ph1, _ = clocks(6)
    rstn = [VDD if t > 1.6 else 0.0 for t in time]
    # V1 steps to 12 mV in the first phase 1 after release (from 2.1 to 2.55), V2 peaks at -80 mV
    v1 = [0.012 if t > 2.2 else 0.0 for t in time]
    v2 = [-0.08 if 3.0 < t < 3.5 else 0.01 for t in time]
    path = tmp_path / "states.txt"
    write(path, time, [[VDD] * len(time), ph1, rstn, [0.6 + v / 2 for v in v1], [0.6 - v / 2 for v in v1],
                       [0.6 + v / 2 for v in v2], [0.6 - v / 2 for v in v2]])
    figures = state_figures(path)
    assert figures["v1_first_mv"] == pytest.approx(12, abs=1e-6)
    assert figures["v2_peak_mv"] == pytest.approx(80, abs=1e-6)


def test_state_figures_need_the_release(tmp_path):
    time, ph1, _ = clocks(3)
    path = tmp_path / "states.txt"
    write(path, time, [[VDD] * len(time), ph1] + [[0.0] * len(time)] * 5)
    with pytest.raises(MeasureError):
        state_figures(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "commonmode.txt", 8)


def test_a_record_that_never_settles_reports_its_length_and_worst_error():
    with pytest.raises(NotSettled) as late:
        settle_clocks(*record(lambda t: 0.0, lambda t: -0.015))
    assert late.value.clocks == 10
    assert late.value.worst == pytest.approx(-0.015)
