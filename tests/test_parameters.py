import math

import numpy as np
import pytest

from junrot import flash, parameters, spice
from junrot.parameters import ParameterError

TCLK = 3.255e-6


def ramp_record(gain_of, cm=0.0, cmc_shift=0.0, clocks=41):
    """outp, outn, sump, sumn and cmc on a grid of sixteen points a clock; the output rises from
    -0.265 V at clock 24 to +0.265 V at clock 40, and the input follows from gain_of(vout)."""
    time, vectors = [], [[] for _ in range(5)]
    for i in range(clocks * 16 + 1):
        t = i * TCLK / 16
        position = min(max((t / TCLK - 24) / 16, 0.0), 1.0)
        vod = -0.265 + 0.53 * position
        # the input is the integral of 1/gain along the output
        grid = np.linspace(-0.265, vod, 200)
        vid = float(np.trapezoid([1 / gain_of(v) for v in grid], grid)) if vod > -0.265 else 0.0
        for vector, value in zip(vectors, (0.6 + cm + vod / 2, 0.6 + cm - vod / 2, 0.3 + vid / 2,
                                           0.3 - vid / 2, 0.4 + cmc_shift * (t > 10 * TCLK))):
            vector.append(value)
        time.append(t)
    return time, vectors


def test_gain_curve_follows_the_slope():
    def gain_of(vout):
        return 2000 - 20000 * vout ** 2

    curve = parameters.gain_curve(*ramp_record(gain_of), TCLK, 0.4)
    inside = [(v, g) for v, g in curve if abs(v) <= 0.2]
    assert len(inside) >= 9
    # a window two clocks wide gives the mean slope over 66 mV of output, which lies within a few
    # percent of the slope at its middle on this strongly bent curve
    for vout, gain in inside:
        assert gain == pytest.approx(gain_of(vout), rel=0.03)
    # the middle is flat and the ends fall: a curve read backwards or inverted would not pass
    assert max(g for _, g in curve) > 1.5 * min(g for _, g in curve)
    assert curve[0][0] < 0 < curve[-1][0]


def test_gain_curve_refuses_a_common_mode_off_vcm():
    with pytest.raises(ParameterError, match="common mode"):
        parameters.gain_curve(*ramp_record(lambda v: 1000, cm=0.03), TCLK, 0.4)


def test_gain_curve_refuses_an_unconverged_cmfb():
    with pytest.raises(ParameterError, match="CMC"):
        parameters.gain_curve(*ramp_record(lambda v: 1000, cmc_shift=0.01), TCLK, 0.4)


def test_gain_curve_refuses_a_short_record():
    with pytest.raises(ParameterError, match="ends"):
        parameters.gain_curve(*ramp_record(lambda v: 1000, clocks=35), TCLK, 0.4)


def test_gain_curve_needs_the_whole_swing():
    curve = [[-0.15 + 0.03 * k, 1000.0] for k in range(11)]
    parameters.check_gain_curve(curve, -0.2, 0.2)
    with pytest.raises(ParameterError, match="spans"):
        parameters.check_gain_curve(curve, -0.19, 0.21)
    with pytest.raises(ParameterError, match="spans"):
        parameters.check_gain_curve(curve, -0.21, 0.19)
    few = [[-0.25, 1000.0], [-0.1, 1000.0], [0.1, 1000.0], [0.25, 1000.0]]
    with pytest.raises(ParameterError, match="gain points"):
        parameters.check_gain_curve(few, -0.27, 0.27)


def write_noise(path, densities):
    path.write_text("".join(f"{f:.6e} {d:.6e}\n" for f, d in densities))
    return path


def test_noise_density_is_squared(tmp_path):
    path = write_noise(tmp_path / "noise.txt", [(1.0, 2e-7), (10.0, 1e-7)])
    assert parameters.read_noise(path) == [[1.0, pytest.approx(4e-14)], [10.0, pytest.approx(1e-14)]]


@pytest.mark.parametrize("text", ["1 2e-7\n10 x\n", "1 2e-7 3\n10 1e-7\n", "1 2e-7\n", "1 0\n10 1e-7\n",
                                  "10 2e-7\n1 1e-7\n", "1 nan\n10 1e-7\n"])
def test_garbled_noise_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ParameterError):
        parameters.read_noise(path)


def test_missing_noise_fails(tmp_path):
    with pytest.raises(ParameterError):
        parameters.read_noise(tmp_path / "none.txt")


def decade_points(psd_of, low=0.01, high=1e7):
    count = int(round(10 * math.log10(high / low)))
    return [[f, psd_of(f)] for f in np.logspace(math.log10(low), math.log10(high), count + 1)]


def test_white_and_flicker_integrate_exactly():
    white = parameters.integrate_psd(decade_points(lambda f: 4e-14), 0.1, 18.75)
    assert white == pytest.approx(math.sqrt(4e-14 * 18.65), rel=1e-6)
    flicker = parameters.integrate_psd(decade_points(lambda f: 1e-12 / f), 0.1, 18.75)
    assert flicker == pytest.approx(math.sqrt(1e-12 * math.log(187.5)), rel=1e-6)
    both = parameters.integrate_psd(decade_points(lambda f: 1e-12 / f + 4e-14), 0.1, 18.75)
    assert both == pytest.approx(math.sqrt(white ** 2 + flicker ** 2), rel=0.01)


def test_band_outside_the_density_fails():
    with pytest.raises(ParameterError):
        parameters.integrate_psd(decade_points(lambda f: 1e-14, low=1.0), 0.1, 18.75)


def step_record(slew, tau, step, phase=1.5e-6, delay=5e-9, points=20000):
    """V1 that slews at `slew` until the remaining error would fall faster than that, then
    settles with time constant tau, the model's own form."""
    times = np.linspace(-3e-9, phase, points)
    v1 = np.zeros_like(times)
    value = 0.0
    for i in range(1, len(times)):
        dt = times[i] - times[i - 1]
        if times[i] > delay:
            rate = min(slew, (step - value) / tau)
            value += rate * dt
        v1[i] = value
    return times, v1


def test_settling_figures_recover_slew_and_tau():
    times, v1 = step_record(slew=0.8e6, tau=80e-9, step=0.15)
    slew, tau = parameters.settling_figures(times, v1, 0.15)
    assert slew == pytest.approx(0.8e6, rel=0.02)
    assert tau == pytest.approx(80e-9, rel=0.03)


def test_settling_figures_of_a_falling_step():
    times, v1 = step_record(slew=0.8e6, tau=80e-9, step=0.15)
    slew, tau = parameters.settling_figures(times, -v1, -0.15)
    assert slew == pytest.approx(0.8e6, rel=0.02)
    assert tau == pytest.approx(80e-9, rel=0.03)


def test_linear_settling_gives_the_initial_slope():
    times, v1 = step_record(slew=1e9, tau=120e-9, step=0.15)
    slew, tau = parameters.settling_figures(times, v1, 0.15)
    assert tau == pytest.approx(120e-9, rel=0.03)
    assert slew == pytest.approx(0.9 * 0.15 / 120e-9, rel=0.05)


def test_no_step_fails():
    times = np.linspace(0, 1e-6, 100)
    with pytest.raises(ParameterError):
        parameters.settling_figures(times, np.zeros_like(times), 0.0001)


def test_a_step_that_never_arrives_fails():
    times, v1 = step_record(slew=0.8e6, tau=80e-9, step=0.15)
    with pytest.raises(ParameterError):
        parameters.settling_figures(times, v1 * 0.5, 0.15)


def test_unit_mismatch_from_the_kit():
    assert parameters.unit_mismatch() == pytest.approx(1 / 7, rel=1e-6)
    assert parameters.unit_mismatch(side_um=14) == pytest.approx(1 / 14, rel=1e-6)


def kit_copy(tmp_path, old, new):
    text = (spice.MODELS / parameters.MISMATCH_LIBRARY).read_text()
    assert old in text
    (tmp_path / parameters.MISMATCH_LIBRARY).write_text(text.replace(old, new))
    return tmp_path


def test_unit_mismatch_reads_the_spread(tmp_path):
    models = kit_copy(tmp_path, "agauss(1, 0.01, (mm_ok", "agauss(1, 0.02, (mm_ok")
    assert parameters.unit_mismatch(models) == pytest.approx(2 / 7, rel=1e-6)


@pytest.mark.parametrize("old,new", [
    (".param cap_carea_mm='agauss(1, 0.01", ".param cap_carea_mm='gauss(1, 0.01"),
    ("agauss(1, 0.01, (mm_ok", "agauss(1, x, (mm_ok"),
    ("/sqrt(l*w*1e12))'\n.else", "/sqrt(l*w))'\n.else"),
    (".subckt cap_cmim ", ".subckt cap_other "),
    (".param mm_ok=1\n.param sf=1E-6\n.param ic=1E10\nR1 PLUS 1 r=55m\n.param cap_carea_mm",
     ".param mm_ok=0\n.param sf=1E-6\n.param ic=1E10\nR1 PLUS 1 r=55m\n.param cap_carea_mm"),
])
def test_garbled_mismatch_library_fails(tmp_path, old, new):
    with pytest.raises(ParameterError):
        parameters.unit_mismatch(kit_copy(tmp_path, old, new))


def test_missing_mismatch_library_fails(tmp_path):
    with pytest.raises(ParameterError):
        parameters.unit_mismatch(tmp_path)


def test_echoed_values():
    log = "cmc_op = 0.41\ntclk = 3.255e-06\nband_vrms = nan\nwrong = x\n"
    assert parameters.echoed(log, "tclk") == pytest.approx(3.255e-6)
    for name in ("band_vrms", "wrong", "missing"):
        with pytest.raises(ParameterError):
            parameters.echoed(log, name)


@pytest.mark.parametrize("clock", [6, 7])
def test_continuation_keeps_the_clock_parity(clock):
    text = parameters.continuation("fast", 1e-6, clock, 0.5e-6, {"reltol": 1e-4, "vntol": 1e-6,
                                   "abstol": 1e-12, "method": "gear", "tmax": 2e-8, "xtrtol": 4})
    values = dict(line[len(".param "):].split(" = ") for line in text.splitlines() if line.startswith(".param"))
    tstart = float(values["tstart"])
    # clock `clock` starts T/128 after the piece does, and tstart is the start of an even clock
    assert (1e-6 / 128 - tstart) / 1e-6 == pytest.approx(clock % 2)
    assert float(values["trelease"]) < 0
    assert values["resume"] == "1"


def bank(thresholds):
    """A stand-in for one flash stage: comparator k reads 1 when U is above thresholds[k]."""

    def run(levels):
        return [[int(u > t) for t in thresholds] for u in levels], [0.25 * u for u in levels]

    return run


def search(thresholds):
    lows = {m: flash.DESIGN[m] - flash.STEP / 2 for m in range(7)}
    trips, _, _, _ = flash.search(bank(thresholds), lows, flash.STEP, parameters.FLASH_BISECTIONS)
    return trips


def test_trip_points_within_their_brackets():
    thresholds = [d + shift for d, shift in zip(flash.DESIGN, (0.03, -0.02, 0.005, -0.04, 0.04, 0.0, -0.01))]
    trips = search(thresholds)
    resolution = parameters.check_brackets(trips, flash.STEP / 8)
    for m, threshold in enumerate(thresholds):
        assert abs(trips[m] - threshold) <= resolution


@pytest.mark.parametrize("shift", [-0.1, 0.1])
def test_a_trip_point_beyond_its_bracket_fails(shift):
    thresholds = list(flash.DESIGN)
    thresholds[2] += shift
    with pytest.raises(ParameterError, match="comparator 2"):
        parameters.check_brackets(search(thresholds), flash.STEP / 8)


def test_continuation_after_a_stop_starts_later():
    settings = {"reltol": 1e-4, "vntol": 1e-6, "abstol": 1e-12, "method": "gear", "tmax": 2e-8, "xtrtol": 4}
    first = parameters.continuation("fast", 1e-6, 6, 0.5e-6, settings)
    later = parameters.continuation("fast", 1e-6, 6, 0.5e-6, settings, offset=0.2e-6)

    def value(text, name):
        return float(next(line.split("=")[1] for line in text.splitlines() if f" {name} =" in line))

    assert value(first, "tstart") - value(later, "tstart") == pytest.approx(0.2e-6)
    assert value(later, "tlen") == pytest.approx(0.3e-6)


@pytest.mark.parametrize("line", ["bogus_command 1", "let x = nosuchvector + 1", ".include nosuchfile.sp"])
def test_a_deck_that_fails_raises(tmp_path, line):
    deck = tmp_path / "deck.sp"
    control = line if not line.startswith(".") else ""
    card = line if line.startswith(".") else ""
    deck.write_text(f"* failing deck\n{card}\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n{control}\n.endc\n.end\n")
    with pytest.raises(ParameterError):
        parameters.run_deck(tmp_path, deck)


def test_a_deck_that_runs_returns_its_log(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* good deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet va = v(a)\necho \"va = $&va\"\n.endc\n.end\n")
    assert parameters.echoed(parameters.run_deck(tmp_path, deck), "va") == pytest.approx(1.0)
