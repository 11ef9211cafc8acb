import numpy as np
import pytest

from junrot.linearity import LinearityError, blackman_harris, inband_noise, inl

# inl

def test_straight_line():
    inputs = np.linspace(-0.6, 0.6, 33)
    fit = inl(inputs, 0.998 * inputs + 1.5e-3)
    assert fit.gain == pytest.approx(0.998, abs=1e-12)
    assert fit.offset == pytest.approx(1.5e-3, abs=1e-12)
    assert np.max(np.abs(fit.residuals)) < 1e-15


@pytest.mark.parametrize("bow", [200e-6, -200e-6])
def test_bow_keeps_its_sign(bow):
    # outputs bend by bow (x / 0.6)^2 over 33 levels; the line takes up the mean of that square,
    # so both ends sit bow (1 - m) above the line and the middle bow m below it
    steps = np.arange(-16, 17)
    inputs = 0.6 * steps / 16
    mean_square = np.mean((steps / 16) ** 2)
    fit = inl(inputs, 1.002 * inputs - 0.5e-3 + bow * (inputs / 0.6) ** 2)
    assert fit.gain == pytest.approx(1.002, abs=1e-12)
    assert fit.offset == pytest.approx(-0.5e-3 + bow * mean_square, abs=1e-12)
    assert fit.worst == pytest.approx(bow * (1 - mean_square), abs=1e-12)
    assert fit.worst_index == 0
    assert fit.residuals[16] == pytest.approx(-bow * mean_square, abs=1e-12)


# residuals of zero sum and zero trend over inputs -3 to 3, so no line takes any of them up
PATTERN = np.array([5, -4, -2, 0, -1, 0, 2]) * 10e-6


@pytest.mark.parametrize("pattern, index", [(PATTERN, 0), (PATTERN[::-1], 6), (-PATTERN, 0), (-PATTERN[::-1], 6)])
def test_worst_residual_in_either_order(pattern, index):
    inputs = 0.1 * np.arange(-3, 4)
    fit = inl(inputs, 1.01 * inputs - 3e-3 + pattern)
    assert fit.gain == pytest.approx(1.01, abs=1e-12)
    assert fit.offset == pytest.approx(-3e-3, abs=1e-12)
    assert np.max(np.abs(fit.residuals - pattern)) < 1e-15
    assert fit.worst_index == index
    assert fit.worst == pytest.approx(pattern[index], abs=1e-15)


@pytest.mark.parametrize("inputs, outputs, message", [
    ([0.0, 0.1], [0.0, 0.1], "2 points"),
    ([0.0, 0.1, 0.2], [0.0, 0.1], "3 inputs against 2 outputs"),
    ([0.0, 0.1, np.nan], [0.0, 0.1, 0.2], "inputs hold a value that is not finite"),
    ([0.0, 0.1, 0.2], [0.0, np.inf, 0.2], "outputs hold a value that is not finite"),
    ([0.1, 0.1, 0.1], [0.0, 0.1, 0.2], "every input is the same"),
])
def test_bad_inl_data_fails(inputs, outputs, message):
    with pytest.raises(LinearityError, match=message):
        inl(inputs, outputs)


# inband_noise

FS = 1000.0
COUNT = 2**16
TIME = np.arange(COUNT) / FS


def sine(amplitude, frequency):
    return amplitude * np.sin(2 * np.pi * frequency * TIME + 0.3)


def test_window_is_blackman_harris():
    weights = blackman_harris(8)
    assert weights[0] == pytest.approx(6e-5, abs=1e-12)
    assert weights[4] == pytest.approx(1.0, abs=1e-12)
    assert np.dot(weights, weights) / 8 == pytest.approx(0.2580, abs=1e-4)


def test_sine_in_band():
    # 37.31 Hz falls between bins; an offset and sines below and above the band are not counted
    amplitude = 3e-3
    record = 0.5 + sine(amplitude, 37.31) + sine(0.3, 2.0) + sine(0.3, 300.0)
    noise = inband_noise(record, FS, 10.0, 100.0)
    assert noise.rms == pytest.approx(amplitude / np.sqrt(2), rel=0.01)
    assert noise.frequency.size == noise.psd.size == COUNT // 2 + 1
    assert noise.frequency[1] == pytest.approx(FS / COUNT)
    assert noise.frequency[-1] == pytest.approx(FS / 2)
    assert noise.bins == int(100.0 * COUNT / FS) - int(np.ceil(10.0 * COUNT / FS)) + 1


def test_sine_out_of_band_is_not_counted():
    for frequency in (2.0, 150.0, 300.0):
        noise = inband_noise(sine(0.3, frequency), FS, 10.0, 100.0)
        assert noise.rms < 1e-4 * 0.3 / np.sqrt(2)
        whole = np.sqrt(noise.psd.sum() * FS / COUNT)
        assert whole == pytest.approx(0.3 / np.sqrt(2), rel=0.01)


def test_white_noise_share_in_band():
    sigma = 2e-3
    record = np.random.default_rng(3).normal(0.0, sigma, COUNT)
    noise = inband_noise(record, FS, 10.0, 100.0)
    share = noise.bins * (FS / COUNT) / (FS / 2)
    assert noise.rms**2 == pytest.approx(sigma**2 * share, rel=0.10)
    assert noise.psd.sum() * FS / COUNT == pytest.approx(sigma**2, rel=0.03)


def test_bins_on_the_band_edges_count():
    step = FS / COUNT
    noise = inband_noise(sine(1e-3, 40.0), FS, 640 * step, 660 * step)
    assert noise.bins == 21


def test_record_length_rule():
    # 10 Hz at 1 kHz needs 800 samples, 8 bins of 1.25 Hz below the band
    assert inband_noise(sine(1e-3, 40.0)[:800], FS, 10.0, 100.0).bins > 0
    with pytest.raises(LinearityError, match="799 samples .* at least 800 samples are needed"):
        inband_noise(sine(1e-3, 40.0)[:799], FS, 10.0, 100.0)
    # the precision band from 0.1 Hz at 19.2 kHz needs 80 s of codes
    with pytest.raises(LinearityError, match="at least 1536000 samples"):
        inband_noise(np.zeros(COUNT), 19200.0, 0.1, 18.75)


@pytest.mark.parametrize("f_low, f_high, message", [
    (100.0, 10.0, "band 100.0 to 10.0 Hz is empty"),
    (10.0, 10.0, "is empty"),
    (0.0, 10.0, "is empty"),
    (10.0, 501.0, "501.0 Hz lies above fs/2 = 500.0 Hz"),
    (10.001, 10.002, "no bin of"),
])
def test_bad_band_fails(f_low, f_high, message):
    with pytest.raises(LinearityError, match=message):
        inband_noise(sine(1e-3, 40.0), FS, f_low, f_high)


def test_bad_record_fails():
    record = sine(1e-3, 40.0)
    record[100] = np.inf
    with pytest.raises(LinearityError, match="not finite"):
        inband_noise(record, FS, 10.0, 100.0)
    with pytest.raises(LinearityError, match="sample rate must be positive"):
        inband_noise(sine(1e-3, 40.0), 0.0, 10.0, 100.0)
