from pathlib import Path

import pytest

from junrot import measure

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-6
EDGE = 2e-9
VDD = 1.2
RELEASE = 3  # clocks before RSTN rises


def level(n):
    return (2 * n - 7) / 7 * 0.6


def waveform(start, steps, times):
    """Piecewise-linear signal: `start`, then each (time, new value) reached EDGE later."""
    values = []
    for t in times:
        value = start
        for at, target in steps:
            if t >= at + EDGE:
                value = target
            elif t > at:
                value += (target - value) * (t - at) / EDGE
        values.append(value)
    return values


def stream(folder, codes, current=None, overrides=None, vcm_current=0.0):
    """Write codes.txt and power.txt for a run with one code per clock, clock 0 the first after release.

    codes: a list of counts or of 7-bit lists, T0 first. current: VDD's current from the middle
    of phase 2 of a clock to the next one, a function of the clock. overrides: {(clock, line):
    voltage} for T lines between the rails. vcm_current: the steady current of the VCM source,
    positive into its + node as SPICE gives it, so positive when VCM sinks current.
    """
    clocks = RELEASE + len(codes)
    bits = [[1, 1, 1, 1, 1, 1, 1]] * RELEASE
    bits += [code if isinstance(code, list) else [1] * code + [0] * (7 - code) for code in codes]

    ph2, rstn = [], [(RELEASE * PERIOD + PERIOD / 4, VDD)]
    lines = [[] for _ in range(7)]
    for k in range(clocks):
        ph2 += [(k * PERIOD + PERIOD / 2, VDD), ((k + 1) * PERIOD - PERIOD / 32, 0.0)]
        for i in range(7):
            value = (overrides or {}).get((k - RELEASE, i), VDD * bits[k][i])
            lines[i].append((k * PERIOD + PERIOD / 8, value))
    amps = [(k * PERIOD, current(k - RELEASE)) for k in range(clocks)] if current else []

    marks = {0.0, clocks * PERIOD}
    for steps in [ph2, rstn, amps, *lines]:
        for at, _ in steps:
            marks.update((at, at + EDGE))
    times = sorted(marks)

    code_vectors = [[VDD] * len(times), waveform(0.0, ph2, times), waveform(0.0, rstn, times)]
    code_vectors += [waveform(0.0, steps, times) for steps in lines]
    power_vectors = [[VDD] * len(times), waveform(amps[0][1] if amps else 0.0, amps, times)]
    power_vectors += [[0.0] * len(times)] * 4
    power_vectors += [[0.6] * len(times), [vcm_current] * len(times)]
    power_vectors += [[0.0] * len(times)] * 4
    for name, vectors in (("codes.txt", code_vectors), ("power.txt", power_vectors)):
        with open(folder / name, "w") as out:
            for row, t in enumerate(times):
                out.write(" ".join(f"{t:.12e} {vector[row]:.12e}" for vector in vectors) + "\n")
    return folder / "codes.txt", folder / "power.txt"


def end_of(codes):
    return (RELEASE + len(codes)) * PERIOD


def run(codes, power, count, vdiff=0.0, **options):
    figures, _ = measure.measure(codes, power, vdiff, PERIOD, end_of([0] * count), **options)
    return figures


def known_codes():
    """Clocks outside the window far from those inside; two window codes at weights 1 and 64."""
    codes = [7] * 32 + [4] * 128 + [0] * 4
    codes[32] = 6
    codes[32 + 64] = 0
    codes[32 + 20] = [1, 1, 0, 1, 0, 1, 0]  # a bubble of four ones
    return codes


def test_known_mean_code(tmp_path):
    codes, power = stream(tmp_path, known_codes())
    figures, counts = measure.measure(codes, power, 0.075, PERIOD, end_of(known_codes()))
    assert counts[:3] == [7, 7, 7] and counts[32] == 6
    expected = (4160 * level(4) + 1 * (level(6) - level(4)) + 64 * (level(0) - level(4))) / 4160
    assert figures["mean_mv"] == pytest.approx(expected * 1e3, abs=1e-6)
    assert figures["error_mv"] == pytest.approx((expected - 0.075) * 1e3, abs=1e-6)
    assert figures["bubbles"] == 1
    assert figures["codes"] == 164


def test_references_scale_the_levels(tmp_path):
    codes, power = stream(tmp_path, [7] * 32 + [5] * 128)
    figures = run(codes, power, 160, vrefp=1.0, vrefn=0.2)
    assert figures["mean_mv"] == pytest.approx(3 / 7 * 800, abs=1e-6)


def test_constant_power(tmp_path):
    codes, power = stream(tmp_path, [4] * 160, current=lambda k: -10e-6)
    figures = run(codes, power, 160)
    assert figures["power_uw"] == pytest.approx(12.0, rel=1e-9)
    assert figures["power_vdd_uw"] == pytest.approx(12.0, rel=1e-9)
    assert figures["power_vcm_uw"] == 0


def test_switched_power_over_the_window_only(tmp_path):
    # The window runs from the PH2 edge of clock 31 to that of clock 159, so it
    # holds half of clock 31, clocks 32 to 158 and half of clock 159.
    def current(k):
        if k < 31 or k > 159:
            return -1e-3
        return -20e-6 if k % 2 == 0 else 0.0
    codes, power = stream(tmp_path, [4] * 170, current=current)
    figures = run(codes, power, 170)
    assert figures["power_uw"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.7, 0.55), (0.55, 0.7)])
def test_least_margin_of_a_t_line(tmp_path, first, second):
    codes, power = stream(tmp_path, [4] * 160, overrides={(40, 3): first, (50, 5): second})
    figures = run(codes, power, 160)
    assert figures["t_margin_mv"] == pytest.approx(50.0, abs=1e-6)


def test_truncated_stream_fails(tmp_path):
    codes, power = stream(tmp_path, [4] * 150)
    with pytest.raises(measure.MeasureError, match="truncated, 150 codes"):
        run(codes, power, 150)


def test_power_waveform_shorter_than_the_window_fails(tmp_path):
    codes, power = stream(tmp_path, [4] * 160)
    text = power.read_text().splitlines()
    power.write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(measure.MeasureError, match="short of the run's end"):
        run(codes, power, 160)


@pytest.mark.parametrize("name, message", [
    ("codes_unparsable.txt", "line 3: not a number"),
    ("codes_columns.txt", "line 3: 18 columns, expected 20"),
    ("codes_time_back.txt", "line 3: time goes back"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_codes_file_fails(name, message, tmp_path):
    _, power = stream(tmp_path, [4] * 160)
    with pytest.raises(measure.MeasureError, match=message):
        run(CASES / name, power, 160)


def test_sinking_reference_counts_at_its_magnitude(tmp_path):
    # VDD delivers 12 uW; VCM sinks 10 uA at 0.6 V, which costs its buffer 6 uW and must not subtract
    codes, power = stream(tmp_path, [4] * 160, current=lambda k: -10e-6, vcm_current=10e-6)
    figures = run(codes, power, 160)
    assert figures["power_vcm_uw"] == pytest.approx(6.0, rel=1e-9)
    assert figures["power_uw"] == pytest.approx(18.0, rel=1e-9)


def test_record_short_of_its_end_fails(tmp_path):
    codes, power = stream(tmp_path, [4] * 160)
    with pytest.raises(measure.MeasureError, match="short of the run's end"):
        run(codes, power, 161)


def cut(path, start, stop):
    """Drop the rows of a wrdata file between two times, as a piece lost from a joined record would."""
    rows = [line for line in path.read_text().splitlines()
            if not start < float(line.split()[0]) < stop]
    path.write_text("\n".join(rows) + "\n")


def test_lost_clocks_fail(tmp_path):
    # five clocks cut out of the window; the rest still holds more than 160 codes
    codes, power = stream(tmp_path, [4] * 170)
    for path in (codes, power):
        cut(path, (RELEASE + 80) * PERIOD, (RELEASE + 85) * PERIOD)
    with pytest.raises(measure.MeasureError, match="6 clocks apart"):
        run(codes, power, 170)


def test_clock_of_another_speed_fails(tmp_path):
    codes, power = stream(tmp_path, [4] * 160)
    with pytest.raises(measure.MeasureError, match="clocks apart"):
        measure.measure(codes, power, 0.0, 1.02 * PERIOD, end_of([0] * 160))


def test_command_line(tmp_path, capsys):
    codes, power = stream(tmp_path, known_codes())
    states = tmp_path / "states.txt"
    write_states(states, 0.075, 7, len(known_codes()) + RELEASE)
    arguments = ["--codes", str(codes), "--power", str(power), "--states", str(states), "--vdiff", "0.075",
                 "--tclk", str(PERIOD), "--end", str(end_of(known_codes()))]
    assert measure.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "error_mv = 0.247253" in printed
    assert "bubbles = 1" in printed
    assert "v1_first_mv = " in printed

    arguments[1] = str(CASES / "codes_columns.txt")
    assert measure.main(arguments) == 1
    assert "18 columns, expected 20" in capsys.readouterr().err


# integrator states after the release

def write_states(path, vdiff, first_count, clocks, v1_first=None, v1=None, v2=None, cm1=None, cm2=None,
                 vcm=0.6):
    """States of a run of `clocks` clocks, PH1 over the first 45 % of each, RSTN released at 2.9 clocks.

    V1 takes A1 (U - D) of the first code (or v1_first) in the first phase 1 after the release and
    then follows v1(t); V2 follows v2(t); cm1 and cm2 give the common modes' offsets from VCM.
    """
    expected = measure.A1 * (vdiff - level(first_count)) if v1_first is None else v1_first
    release = RELEASE - 0.1
    rows = []
    steps = 40
    for index in range(clocks * steps + 1):
        t = index * PERIOD / steps
        phase = (t / PERIOD) % 1
        ph1 = VDD if 0.01 <= phase < 0.45 else 0.0
        ph2 = VDD if 0.5 <= phase < 0.97 else 0.0
        rstn = VDD if t > release * PERIOD else 0.0
        d1 = expected if t > (RELEASE + 0.1) * PERIOD else 0.0
        if v1 and t > (RELEASE + 1) * PERIOD:
            d1 = v1(t / PERIOD)
        d2 = v2(t / PERIOD) if v2 else 0.0
        c1 = cm1(t / PERIOD) if cm1 else 0.0
        c2 = cm2(t / PERIOD) if cm2 else 0.0
        values = [VDD, ph1, ph2, rstn, vcm, vcm + c1 + d1 / 2, vcm + c1 - d1 / 2, vcm + c2 + d2 / 2,
                  vcm + c2 - d2 / 2]
        rows.append(" ".join(f"{t:.12e} {value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def states_of(tmp_path, vdiff=0.45, first_count=6, clocks=40, **waves):
    path = write_states(tmp_path / "states.txt", vdiff, first_count, clocks, **waves)
    return measure.state_figures(path, vdiff, first_count, clocks * PERIOD)


def test_first_step_known_answer(tmp_path):
    # +0.45 V against a first code of 6 units (0.4286 V): V1 = (0.45 - 0.4286) / 4 = 5.36 mV
    figures, faults = states_of(tmp_path)
    assert figures["v1_expected_mv"] == pytest.approx((0.45 - 5 / 7 * 0.6) / 4 * 1e3, abs=1e-9)
    assert figures["v1_first_mv"] == pytest.approx(figures["v1_expected_mv"], abs=1e-6)
    assert faults == []


@pytest.mark.parametrize("wrong", [-1.0, 2.0, 0.5])
def test_first_step_of_wrong_sign_or_size_is_refused(tmp_path, wrong):
    # at 0 V against a first code of 4 units the step is -21.4 mV
    step = measure.A1 * (0.0 - level(4))
    _, faults = states_of(tmp_path, vdiff=0.0, first_count=4, v1_first=wrong * step)
    assert len(faults) == 1 and "first clock" in faults[0]


def test_first_step_of_a_swapped_dac_is_refused(tmp_path):
    # a DAC that adds to the input: V1 grows by (U + D) / 4, 220 mV at +0.45 V
    _, faults = states_of(tmp_path, v1_first=(0.45 + level(6)) / 4)
    assert any("first clock" in fault for fault in faults)


@pytest.mark.parametrize("first, second", [(0.29, -0.25), (-0.25, 0.29)])
def test_peaks_at_the_ends_of_phases_in_both_orders(tmp_path, first, second):
    def v2(clock):
        if 10.5 < clock < 11.5:
            return first
        if 20.5 < clock < 21.5:
            return second
        return 0.01
    figures, faults = states_of(tmp_path, v2=v2)
    assert figures["v2_peak_mv"] == pytest.approx(290, abs=1e-6)
    assert figures["v2_ph2_max_mv"] == pytest.approx(290 if 0.29 in (first, second) else 10, abs=1e-6)
    assert figures["v2_ph1_min_mv"] == pytest.approx(-250, abs=1e-6)
    assert faults == []


def test_v2_beyond_its_swing_is_refused(tmp_path):
    figures, faults = states_of(tmp_path, v2=lambda clock: 0.31 if 30.5 < clock < 31.5 else 0.0)
    assert figures["v2_peak_mv"] == pytest.approx(310, abs=1e-6)
    assert any("V2 reaches 310.0 mV" in fault for fault in faults)


def test_v1_beyond_its_swing_is_refused(tmp_path):
    _, faults = states_of(tmp_path, v1=lambda clock: -0.21 if 12.2 < clock < 12.6 else 0.0)
    assert any("V1 reaches 210.0 mV" in fault for fault in faults)


def test_swing_between_phase_ends_does_not_count(tmp_path):
    # a spike in the middle of phase 2 is not the end of a phase
    figures, faults = states_of(tmp_path, v2=lambda clock: 0.5 if 20.6 < clock < 20.8 else 0.0)
    assert figures["v2_peak_mv"] == pytest.approx(0, abs=1e-6)
    assert faults == []


@pytest.mark.parametrize("late_1, late_2", [(0.012, -0.005), (-0.005, 0.012)])
def test_common_mode_leaving_the_band_is_refused_for_either_integrator(tmp_path, late_1, late_2):
    figures, faults = states_of(tmp_path, cm1=lambda clock: late_1 if clock > 25 else 0.0,
                                cm2=lambda clock: late_2 if clock > 25 else 0.0)
    assert figures["cm_worst_mv"] == pytest.approx(12, abs=1e-6)
    assert len(faults) == 1 and "12.0 mV from VCM in clock 26" in faults[0]
    assert ("integrator 1" in faults[0]) == (late_1 > 0)


def test_common_mode_settling_within_the_startup_clocks_counts(tmp_path):
    figures, faults = states_of(tmp_path, cm1=lambda clock: 0.05 if clock < 8 else 0.003)
    assert figures["cm_worst_mv"] == pytest.approx(3, abs=1e-6)
    assert faults == []


def test_states_need_the_release(tmp_path):
    path = write_states(tmp_path / "states.txt", 0.0, 4, 10)
    rows = [row.split() for row in path.read_text().splitlines()]
    for row in rows:
        row[7] = "0"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(measure.MeasureError, match="RSTN never rises"):
        measure.state_figures(path, 0.0, 4, 10 * PERIOD)


def test_states_short_of_the_end_fail(tmp_path):
    path = write_states(tmp_path / "states.txt", 0.0, 4, 30)
    with pytest.raises(measure.MeasureError, match="short of the run's end"):
        measure.state_figures(path, 0.0, 4, 31 * PERIOD)
