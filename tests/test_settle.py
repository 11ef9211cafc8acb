import math

import pytest

from junrot.measure import MeasureError
from junrot.settle import circuit, settling_error, steps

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


def write_settling(path, stretch, residue_at_end, jump=0.02):
    """Ten clocks of period `stretch` with PH1 from 0.1 to 0.55 of each. V1 starts a 150 mV step at
    0.12 and settles exponentially through phase 1 into phase 2, leaving `residue_at_end(clock)` of
    the step 3 ns before PH1 falls; in the middle of each phase 2 it jumps by `jump`, as the input
    charge would, and keeps it."""
    step = 0.15
    lines = []
    v1_before = 0.0
    for clock in range(10):
        sign = 1 if clock % 2 == 0 else -1
        share = residue_at_end(clock) if stretch < 2e-6 else 1e-9
        tau = (0.55 * stretch - 3e-9 - 0.12 * stretch) / -math.log(share)
        for i in range(400):
            t = clock * stretch + i * stretch / 400
            phase = i / 400
            ph1 = VDD if 0.1 <= phase < 0.55 else 0.0
            v1 = v1_before
            if phase >= 0.12:
                v1 += sign * step * (1 - math.exp(-(phase - 0.12) * stretch / tau))
            if phase >= 0.75:
                v1 += jump
            lines.append(f"{t:.12e} {VDD} {t:.12e} {ph1} {t:.12e} {0.6 + v1 / 2:.12e} {t:.12e} {0.6 - v1 / 2:.12e}")
        v1_before = v1_before + sign * step + jump
    path.write_text("\n".join(lines) + "\n")
    return path


def test_error_taken_at_the_end_of_integration(tmp_path):
    # 0.1 % of the step is left when PH1 falls in the compared clocks, under 0.001 % by the middle
    # of phase 2 and 1 % in every other clock; a jump in phase 2 must not count. What the clock
    # before leaves (about 0.008 % of a step) adds to the first compared clock.
    def residue(clock):
        return 1e-3 if clock in (8, 9) else 1e-2
    fast = steps(write_settling(tmp_path / "fast.txt", 1e-6, residue))
    slow = steps(write_settling(tmp_path / "slow.txt", 8e-6, residue))
    assert [abs(s) for s in slow] == pytest.approx([0.15, 0.15], rel=1e-6)
    assert settling_error(fast, slow) == pytest.approx(0.1, rel=0.05)


def test_circuit_takes_the_missing_blocks_from_their_schematics(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator1_core A B\n.ends\n.SUBCKT OTA2 A B\n.ends\n")
    text = circuit(tmp_path / "header.spice", netlist)
    included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert str(netlist) in included
    assert any(path.endswith("netlist/adder.sp") for path in included)
    assert not any(path.endswith("netlist/comparator.sp") for path in included)
    assert any(path.endswith("netlist/sc_cmfb.sp") for path in included)
    assert not any(path.endswith("netlist/ota2.sp") for path in included)
    assert not any(path.endswith("netlist/integrator1_core.sp") for path in included)


def test_circuit_without_the_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota2 A B\n.ends\n")
    with pytest.raises(MeasureError):
        circuit(tmp_path / "header.spice", netlist)
