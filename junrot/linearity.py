"""DC linearity after a best-fit line, and noise in a band from a windowed periodogram."""

from dataclasses import dataclass

import numpy as np

# 4-term Blackman-Harris (-92 dB side lobes, main lobe 4 bins either side)
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# f_low must lie at least this many bins above DC, so that the removed mean and the main lobe of
# whatever sits below the band stay out of it
BINS_BELOW_BAND = 8


class LinearityError(ValueError):
    pass


@dataclass
class Fit:
    gain: float
    offset: float
    residuals: np.ndarray
    worst: float
    worst_index: int


@dataclass
class BandNoise:
    rms: float
    frequency: np.ndarray
    psd: np.ndarray
    bins: int


def finite_record(values, name):
    values = np.asarray(values, dtype=np.float64)
    if values.ndim != 1:
        raise LinearityError(f"{name} must be one record, not an array of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise LinearityError(f"{name} hold a value that is not finite")
    return values


def inl(inputs, outputs):
    """Least-squares line of outputs against inputs and the residuals from it.

    A residual is the output minus the line. `worst` is the residual of largest magnitude, with
    its sign, and `worst_index` its place; on a tie within rounding the first one counts.
    """
    inputs = finite_record(inputs, "inputs")
    outputs = finite_record(outputs, "outputs")
    if inputs.size != outputs.size:
        raise LinearityError(f"{inputs.size} inputs against {outputs.size} outputs")
    if inputs.size < 3:
        raise LinearityError(f"{inputs.size} points, a fit with residuals needs at least 3")

    if np.ptp(inputs) == 0:
        raise LinearityError("every input is the same, so no line can be fitted")
    centred = inputs - inputs.mean()
    gain = np.dot(centred, outputs - outputs.mean()) / np.dot(centred, centred)
    offset = outputs.mean() - gain * inputs.mean()
    residuals = outputs - (gain * inputs + offset)
    # A tie is a tie within rounding: the sums above round differently with the BLAS kernel that
    # the machine picks, which parted the two ends of a symmetric bow by 2e-16 V on one host.
    magnitude = np.abs(residuals)
    tolerance = 64 * np.finfo(float).eps * max(float(np.max(np.abs(outputs))), float(magnitude.max()))
    index = int(np.flatnonzero(magnitude >= magnitude.max() - tolerance)[0])
    return Fit(float(gain), float(offset), residuals, float(residuals[index]), index)


def blackman_harris(count):
    """Periodic 4-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def inband_noise(samples, fs, f_low, f_high):
    """Rms in [f_low, f_high] from the one-sided PSD of the record, mean removed.

    S = 2 |DFT(x w)|^2 / (fs sum w^2), without the factor 2 at DC and at fs/2, so that the sum of
    S over every bin times fs/N equals the windowed variance of x. Each bin whose frequency lies in
    the closed band counts whole. The record must hold at least 8 fs / f_low samples, which puts
    f_low 8 bins or more above DC.
    """
    samples = finite_record(samples, "samples")
    if not fs > 0:
        raise LinearityError(f"the sample rate must be positive, not {fs}")
    if not 0 < f_low < f_high:
        raise LinearityError(f"band {f_low} to {f_high} Hz is empty")
    if f_high > fs / 2:
        raise LinearityError(f"band edge {f_high} Hz lies above fs/2 = {fs / 2} Hz")
    count = samples.size
    step = fs / count if count else np.inf
    if f_low < BINS_BELOW_BAND * step:
        raise LinearityError(f"{count} samples give bins of {step:.4g} Hz, so {f_low} Hz lies fewer than "
                             f"{BINS_BELOW_BAND} bins above DC; at least {int(np.ceil(BINS_BELOW_BAND * fs / f_low))} "
                             f"samples are needed")

    weights = blackman_harris(count)
    spectrum = np.fft.rfft((samples - samples.mean()) * weights)
    psd = np.abs(spectrum) ** 2 / (fs * np.dot(weights, weights))
    psd[1:] *= 2
    if count % 2 == 0:
        psd[-1] /= 2
    index = np.arange(psd.size)
    frequency = index * step

    # a bin on an edge counts, whatever the rounding of its frequency
    band = (index >= f_low / step - 1e-9) & (index <= f_high / step + 1e-9)
    bins = int(band.sum())
    if bins == 0:
        raise LinearityError(f"no bin of {step:.4g} Hz lies within {f_low} to {f_high} Hz")
    return BandNoise(float(np.sqrt(psd[band].sum() * step)), frequency, psd, bins)
