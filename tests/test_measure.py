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


def stream(folder, codes, current=None, overrides=None):
    """Write codes.txt and power.txt for a run with one code per clock, clock 0 the first after release.

    codes: a list of counts or of 7-bit lists, T0 first. current: VDD's current from the middle
    of phase 2 of a clock to the next one, a function of the clock. overrides: {(clock, line):
    voltage} for T lines between the rails.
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
    power_vectors += [[0.0] * len(times)] * 10
    for name, vectors in (("codes.txt", code_vectors), ("power.txt", power_vectors)):
        with open(folder / name, "w") as out:
            for row, t in enumerate(times):
                out.write(" ".join(f"{t:.12e} {vector[row]:.12e}" for vector in vectors) + "\n")
    return folder / "codes.txt", folder / "power.txt"


def known_codes():
    """Clocks outside the window far from those inside; two window codes at weights 1 and 64."""
    codes = [7] * 32 + [4] * 128 + [0] * 4
    codes[32] = 6
    codes[32 + 64] = 0
    codes[32 + 20] = [1, 1, 0, 1, 0, 1, 0]  # a bubble of four ones
    return codes


def test_known_mean_code(tmp_path):
    codes, power = stream(tmp_path, known_codes())
    figures = measure.measure(codes, power, vdiff=0.075)
    expected = (4160 * level(4) + 1 * (level(6) - level(4)) + 64 * (level(0) - level(4))) / 4160
    assert figures["mean_mv"] == pytest.approx(expected * 1e3, abs=1e-6)
    assert figures["error_mv"] == pytest.approx((expected - 0.075) * 1e3, abs=1e-6)
    assert figures["bubbles"] == 1
    assert figures["codes"] == 164


def test_references_scale_the_levels(tmp_path):
    codes, power = stream(tmp_path, [7] * 32 + [5] * 128)
    figures = measure.measure(codes, power, vdiff=0.0, vrefp=1.0, vrefn=0.2)
    assert figures["mean_mv"] == pytest.approx(3 / 7 * 800, abs=1e-6)


def test_constant_power(tmp_path):
    codes, power = stream(tmp_path, [4] * 160, current=lambda k: -10e-6)
    figures = measure.measure(codes, power, vdiff=0.0)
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
    figures = measure.measure(codes, power, vdiff=0.0)
    assert figures["power_uw"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.7, 0.55), (0.55, 0.7)])
def test_least_margin_of_a_t_line(tmp_path, first, second):
    codes, power = stream(tmp_path, [4] * 160, overrides={(40, 3): first, (50, 5): second})
    figures = measure.measure(codes, power, vdiff=0.0)
    assert figures["t_margin_mv"] == pytest.approx(50.0, abs=1e-6)


def test_truncated_stream_fails(tmp_path):
    codes, power = stream(tmp_path, [4] * 150)
    with pytest.raises(measure.MeasureError, match="truncated, 150 codes"):
        measure.measure(codes, power, vdiff=0.0)


def test_power_waveform_shorter_than_the_window_fails(tmp_path):
    codes, power = stream(tmp_path, [4] * 160)
    text = power.read_text().splitlines()
    power.write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        measure.measure(codes, power, vdiff=0.0)


@pytest.mark.parametrize("name, message", [
    ("codes_unparsable.txt", "line 3: not a number"),
    ("codes_columns.txt", "line 3: 18 columns, expected 20"),
    ("codes_time_back.txt", "line 3: time goes back"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_codes_file_fails(name, message, tmp_path):
    _, power = stream(tmp_path, [4] * 160)
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure(CASES / name, power, vdiff=0.0)


def test_command_line(tmp_path, capsys):
    codes, power = stream(tmp_path, known_codes())
    assert measure.main(["--codes", str(codes), "--power", str(power), "--vdiff", "0.075"]) == 0
    printed = capsys.readouterr().out
    assert "error_mv = 0.247253" in printed
    assert "bubbles = 1" in printed

    assert measure.main(["--codes", str(CASES / "codes_columns.txt"), "--power", str(power),
                         "--vdiff", "0"]) == 1
    assert "18 columns, expected 20" in capsys.readouterr().err
