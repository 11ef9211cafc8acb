import pytest

from junrot.measure import MeasureError, read_wrdata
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
    assert settle_clocks(time, vectors, 10) == 3


def test_record_cut_short_fails():
    # 5 of the 10 clocks that the run asked for, settled from the start
    time, vectors = record(lambda t: 0.0, lambda t: 0.0, count=5)
    with pytest.raises(MeasureError, match="5 clocks, the run has 10"):
        settle_clocks(time, vectors, 10)


def test_either_integrator_sets_the_count_in_both_orders():
    late_2 = record(lambda t: 0.05 if t < 2.2 else 0.0, lambda t: -0.02 if t < 5.2 else 0.0)
    late_1 = record(lambda t: -0.02 if t < 5.2 else 0.0, lambda t: 0.05 if t < 2.2 else 0.0)
    assert settle_clocks(*late_2, 10) == 5
    assert settle_clocks(*late_1, 10) == 5


def test_within_tolerance_from_the_start_counts_zero():
    assert settle_clocks(*record(lambda t: 0.009, lambda t: -0.009), 10) == 0


def test_never_settled_fails():
    with pytest.raises(MeasureError):
        settle_clocks(*record(lambda t: 0.02, lambda t: 0.0), 10)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "commonmode.txt", 8)


def test_a_record_that_never_settles_reports_its_length_and_worst_error():
    with pytest.raises(NotSettled) as late:
        settle_clocks(*record(lambda t: 0.0, lambda t: -0.015), 10)
    assert late.value.clocks == 10
    assert late.value.worst == pytest.approx(-0.015)
