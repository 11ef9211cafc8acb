from pathlib import Path

import numpy as np
import pytest

from junrot import decimate
from junrot.decimate import DecimateError, dc_level, levels, read_codes, sinc3

CASES = Path(__file__).parent / "cases"


# good streams

def test_constant_stream_gives_the_constant_exactly():
    codes = read_codes(CASES / "stream_constant.txt")
    assert codes.dtype.kind == "i" and codes.size == 400 and set(codes) == {5}
    for osr in (2, 3, 64):
        outputs = sinc3(codes, osr)
        assert outputs.size == (400 - (3 * osr - 2)) // osr + 1
        assert np.all(outputs == 5.0)


def test_constant_level_stays_within_float_rounding():
    volts = levels(read_codes(CASES / "stream_constant.txt"))
    assert volts[0] == pytest.approx(3 / 7 * 0.6, abs=1e-15)
    outputs = sinc3(volts, 64)
    assert np.max(np.abs(outputs - 3 / 7 * 0.6)) < 1e-12


def test_levels_of_every_code():
    sevenths = np.array([-7, -5, -3, -1, 1, 3, 5, 7]) / 7
    assert levels(np.arange(8)) == pytest.approx(0.6 * sevenths, abs=1e-15)
    assert levels([0, 7], vrefp=1.0, vrefn=0.2) == pytest.approx([-0.8, 0.8], abs=1e-15)
    with pytest.raises(DecimateError, match="within 0 to 7"):
        levels([3, 8])


def test_ramp_file_at_osr_2():
    # windows of 4 taps end on inputs 3, 5 and 7 and stand for inputs 1.5, 3.5 and 5.5
    codes = read_codes(CASES / "stream_ramp.txt")
    assert list(codes) == list(range(8))
    assert list(sinc3(codes, 2)) == [1.5, 3.5, 5.5]
    assert list(decimate.output_ends(3, 2)) == [3, 5, 7]


@pytest.mark.parametrize("osr", [64, 256])
def test_ramp_lags_by_half_a_window(osr):
    # one sample of phase error moves every output by the slope, 1e-4 V here
    slope, start = 1e-4, -0.3
    taps = 3 * osr - 2
    count = taps + 5 * osr + 17
    ramp = start + slope * np.arange(count)
    outputs = sinc3(ramp, osr)
    assert outputs.size == 6
    ends = 3 * (osr - 1) + osr * np.arange(6)
    assert list(decimate.output_ends(6, osr)) == list(ends)
    expected = start + slope * (ends - 3 * (osr - 1) / 2)
    assert np.max(np.abs(outputs - expected)) < 1e-12


def test_last_output_ends_on_the_last_sample():
    osr = 64
    ramp = np.arange(3 * osr - 2 + 4 * osr, dtype=float)
    outputs = sinc3(ramp, osr)
    assert outputs.size == 5
    assert outputs[-1] == pytest.approx(ramp.size - 1 - 3 * (osr - 1) / 2, abs=1e-9)
    assert sinc3(ramp[:-1], osr).size == 4


def test_matches_direct_convolution():
    osr = 64
    codes = np.random.default_rng(7).integers(0, 8, 3000)
    direct = np.convolve(codes, decimate.window(osr), "valid")[::osr]
    assert decimate.window(osr).size == 3 * osr - 2
    assert decimate.window(osr).sum() == pytest.approx(1, abs=1e-15)
    assert np.max(np.abs(sinc3(codes, osr) - direct)) < 1e-12
    assert np.max(np.abs(sinc3(levels(codes), osr) - levels(direct))) < 1e-12


def test_long_record_of_levels_matches_the_exact_codes():
    codes = np.random.default_rng(5).integers(0, 8, 400_000)
    assert np.max(np.abs(sinc3(levels(codes), 256) - levels(sinc3(codes, 256)))) < 1e-13


def test_swapped_sign_negates_every_output():
    codes = np.random.default_rng(11).integers(0, 8, 4000)
    volts = levels(codes)
    outputs = sinc3(volts, 64)
    assert np.max(np.abs(outputs)) > 0.05
    assert np.max(np.abs(sinc3(-volts, 64) + outputs)) < 1e-12
    # the complement of every code is the same input with its sign swapped
    assert np.max(np.abs(sinc3(levels(7 - codes), 64) + outputs)) < 1e-12
    assert dc_level(levels(np.full(400, 7)), 64, 0) == pytest.approx(0.6, abs=1e-12)
    assert dc_level(levels(np.full(400, 0)), 64, 0) == pytest.approx(-0.6, abs=1e-12)


def test_dc_level_after_a_start():
    # 300 clocks at code 0, then 3 and 4 in turn, whose mean 3.5 every even box reaches exactly
    osr = 64
    codes = np.array([0] * 300 + [3, 4] * 600)
    ends = decimate.output_ends(sinc3(codes, osr).size, osr)
    clean = int(np.argmax(ends - (3 * osr - 3) >= 300))
    assert dc_level(codes, osr, clean) == 3.5
    assert dc_level(codes, osr, clean - 1) < 3.5
    assert dc_level(levels(codes), osr, clean) == pytest.approx(0.0, abs=1e-12)


# failures

@pytest.mark.parametrize("name, message", [
    ("stream_truncated.txt", "truncated, 399 codes where the header gives 400"),
    ("stream_long.txt", "401 codes where the header gives 400"),
    ("stream_bad_header.txt", "line 1: '# junrot code clocks=8' is not '# junrot codes clocks=N'"),
    ("stream_no_header.txt", "line 1: '4' is not"),
    ("stream_header_count.txt", "line 1: '# junrot codes clocks=eight' is not"),
    ("stream_letter.txt", "line 6: 'l' is not an integer"),
    ("stream_eight.txt", "line 7: 8 lies outside 0 to 7"),
    ("stream_negative.txt", "line 5: -1 lies outside 0 to 7"),
    ("stream_fraction.txt", "line 9: '3.5' is not an integer"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_stream_fails(name, message):
    with pytest.raises(DecimateError, match=message):
        read_codes(CASES / name)


def test_empty_and_zero_clock_streams_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(DecimateError, match="empty file"):
        read_codes(empty)
    zero = tmp_path / "zero.txt"
    zero.write_text("# junrot codes clocks=0\n")
    with pytest.raises(DecimateError, match="no clocks"):
        read_codes(zero)


def test_blank_line_within_a_stream_fails(tmp_path):
    path = tmp_path / "gap.txt"
    path.write_text("# junrot codes clocks=3\n4\n\n4\n")
    with pytest.raises(DecimateError, match="line 3: '' is not an integer"):
        read_codes(path)


def test_record_shorter_than_one_window_fails():
    assert sinc3(np.ones(3 * 64 - 2), 64).size == 1
    with pytest.raises(DecimateError, match="189 samples, fewer than the 190"):
        sinc3(np.ones(3 * 64 - 3), 64)


@pytest.mark.parametrize("osr", [1, 0, -4, 2.0, True])
def test_bad_osr_fails(osr):
    with pytest.raises(DecimateError, match="osr must be an integer of at least 2"):
        sinc3(np.ones(1000), osr)


def test_non_finite_samples_fail():
    samples = np.ones(1000)
    samples[500] = np.nan
    with pytest.raises(DecimateError, match="not finite"):
        sinc3(samples, 64)


def test_dc_level_with_nothing_left_fails():
    with pytest.raises(DecimateError, match="4 sinc3 outputs at osr 64, none left after skipping 4"):
        dc_level(np.ones(400), 64, 4)
    with pytest.raises(DecimateError, match="must not be negative"):
        dc_level(np.ones(400), 64, -1)
