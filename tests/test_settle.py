import pytest

from junrot.measure import MeasureError
from junrot.settle import settling_error, steps

VDD = 1.2


def write(path, stretch, step_error):
    """Ten clocks of period `stretch`; early in each phase 1, V1 moves by +-150 mV times (1 - error)."""
    step = 0.15 * (1 - step_error)
    lines = []
    for i in range(10 * 200 + 1):
        t = i * stretch / 200
        clock, phase = divmod(t / stretch, 1)
        ph1 = VDD if 0.1 <= phase < 0.55 else 0.0
        base = step if clock % 2 == 1 else 0.0
        sign = 1 if clock % 2 == 0 else -1
        share = min(max((phase - 0.12) / 0.1, 0.0), 1.0)
        v1 = base + sign * step * share
        lines.append(f"{t:.9e} {VDD} {t:.9e} {ph1} {t:.9e} {0.6 + v1 / 2:.9e} {t:.9e} {0.6 - v1 / 2:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_steps_and_error(tmp_path):
    fast = steps(write(tmp_path / "fast.txt", 1e-6, 0.001))
    slow = steps(write(tmp_path / "slow.txt", 8e-6, 0.0))
    assert abs(slow[0]) == pytest.approx(0.15, rel=1e-6)
    assert settling_error(fast, slow) == pytest.approx(0.1, rel=1e-3)


def test_worst_of_unequal_errors_in_both_orders():
    assert settling_error([0.1498, -0.1490], [0.15, -0.15]) == pytest.approx(0.6667, rel=1e-3)
    assert settling_error([0.1490, -0.1498], [0.15, -0.15]) == pytest.approx(0.6667, rel=1e-3)


def test_no_step_fails():
    with pytest.raises(MeasureError):
        settling_error([0.0, 0.0], [0.0001, -0.0001])


def test_short_record_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1.2 0 0 0 0.6 0 0.6\n1e-6 1.2 1e-6 0 1e-6 0.6 1e-6 0.6\n")
    with pytest.raises(MeasureError):
        steps(path)
