# Noise sources and loop transfer functions
import dataclasses
import math

import numpy as np
from scipy import special

from . import converter as tdc
from . import oscillator as dco
from .logic import KI_SCALE, KP_SCALE
from .params import FitError, validate

SD_DIVISION = 4
REGISTER_DELAY = 1.5
CROSSING_PERIODS = 3.5
CODE_VARIANCE = 1 / 12
TRIM_SAMPLES = 16
TRIM_FRACTION_BITS = 4
TRIM_INTERVAL = 256
RIPPLE_VOLTS = 0.02
RIPPLE_FREQUENCY = 10e6
GRID_POINTS = 4000
JITTER_LOW = 1e6
JITTER_HIGH = 125e6
LOW_EDGE_PERIODS = 16
RING_IMAGES = 200


@dataclasses.dataclass
class Transfer:
    """The sampled loop at the reference rate.

    D = Tin/tin_per_code, the filter gives w = -(Kp + Ki z^-1/(1 - z^-1)) e, and the word reaches the DCO
    `latency` after the Stop that it measured. Writing latency = (whole + fraction) Ts, the Stop-to-Stop
    interval m sees w[m - whole - 1] for `fraction` of its length and w[m - whole] for the rest, so the DCO
    as a phase integrator gives Tin = fine_gain Ts z^-(whole+1) ((1 - fraction) + fraction z^-1)/(1 - z^-1) w."""
    period: float
    kp: float
    ki: float
    tin_per_code: float
    fine_gain: float
    latency: float

    @property
    def whole(self):
        return int(math.floor(self.latency / self.period))

    @property
    def fraction(self):
        return self.latency / self.period - self.whole

    def open_loop(self, offset):
        inverse = np.exp(-2j * np.pi * np.asarray(offset, dtype=float) * self.period)
        integrator = 1 / (1 - inverse)
        controller = self.kp + self.ki * inverse * integrator
        plant = (self.fine_gain * self.period * inverse ** (self.whole + 1)
                 * ((1 - self.fraction) + self.fraction * inverse) * integrator)
        return controller * plant / self.tin_per_code

    def tracking(self, offset):
        """Output Tin for Tin-referred noise at the converter, L/(1 + L), a low-pass."""
        loop = self.open_loop(offset)
        return loop / (1 + loop)

    def error(self, offset):
        """Output Tin for time noise of the DCO, 1/(1 + L), a high-pass."""
        return 1 / (1 + self.open_loop(offset))


def latency(corner):
    """From the Stop that D measured to the word at the DCO pins: to the next Start, the 1.5 Ts register delay,
    and on average 3.5 clk_sd periods of crossing and modulator register."""
    period = corner.reference_period
    sd_period = SD_DIVISION / corner.oscillator.frequency
    return period - tdc.lock_tin(corner) + REGISTER_DELAY * period + CROSSING_PERIODS * sd_period


def transfer(corner, gear=False):
    """The loop's transfer functions from the corner's register words, latency and block gains."""
    scale = 2 if gear else 1
    return Transfer(period=corner.reference_period,
                    kp=scale * corner.logic.kp / KP_SCALE,
                    ki=scale * corner.logic.ki / KI_SCALE,
                    tin_per_code=tdc.tin_per_code(corner.converter),
                    fine_gain=corner.oscillator.fine_gain,
                    latency=latency(corner))


def first_difference(offset, period):
    """|1 - z^-1|^2 at the offset frequencies."""
    return 4 * np.sin(np.pi * np.asarray(offset, dtype=float) * period) ** 2


def sinc_squared(offset, hold):
    """(sin(pi f T)/(pi f T))^2 of a hold of length T."""
    return np.sinc(np.asarray(offset, dtype=float) * hold) ** 2


def sampled_white(variance, period, offset):
    """One-sided density of a white sequence of the given variance, one sample a period."""
    return np.full(np.shape(offset), 2.0 * variance * period)


def quantisation_psd(tin_per_code, period, offset):
    """Tin-referred TDC quantisation: (Tst/2)^2/12 a sample, first-order shaped by the ring's memory."""
    if not tin_per_code > 0:
        raise FitError("the TDC's Tin per code must be positive")
    return sampled_white(tin_per_code ** 2 / 12, period, offset) * first_difference(offset, period)


def skew_psd(skew, period, offset, lag=None):
    """Tin-referred skew noise, one-sided in s^2/Hz.

    Every mode change leaves phi_skew at the ring's phase in the ring, so each D carries the skew of two turns,
    its Stop's and the next Start's, once and unshaped. A turn's phi_skew is phi_skew/2 of Tin, so the density is
    white at the sample rate with a quarter of the pair's variance (`model.converter.skew_pair_variance`, with
    `lag` the states from the Stop's turn back to the Start's, or None for turns at unrelated phases)."""
    return sampled_white(tdc.skew_pair_variance(skew, lag) / 4, period, offset)


def ring_psd(converter, period, offset):
    """Tin-referred noise of the ring's own phase noise, one-sided in s^2/Hz at offsets up to fref/2.

    Each D is the ring's phase gained over one period, so the phase noise S_phi enters first-order shaped,
    |1 - z^-1|^2 S_phi/(2 omega_ring)^2 with its images folded in. The walk of the white part gathers
    ring_variance over a period, whatever Tin is, and half of it is Tin, so that part is white. The flicker
    part, ring_flicker/f/(2 pi f)^2 of phase, leaves a 1/f density."""
    offset = np.asarray(offset, dtype=float)
    if np.any(offset <= 0) or np.any(offset > 0.5 / period * (1 + 1e-9)):
        raise FitError("the ring's noise is folded into offsets above zero and up to half the reference rate")
    omega = 2 * np.pi * tdc.ring_frequency(converter)
    white = sampled_white(tdc.ring_variance(converter, period) / 4, period, offset)
    images = np.arange(-RING_IMAGES, RING_IMAGES + 1) / period
    folded = np.sum(np.abs(offset[..., None] + images) ** -3.0, axis=-1)
    flicker = (converter.ring_flicker / (2 * np.pi) ** 2 * folded * first_difference(offset, period)
               / (2 * omega) ** 2)
    return white + flicker


def modulator_psd(fine_gain, frequency, offset):
    """Output time noise of the MASH 1-1 alone, in s^2/Hz.

    The code error (1 - z^-1)^2 e, with e of variance 1/12, is held for a clk_sd period P = 4/f, and each code
    takes fine_gain of the frequency, so the fractional frequency error is second-order shaped at f/4 and the
    time error is its integral."""
    if not fine_gain > 0 or not frequency > 0:
        raise FitError("the fine gain and the frequency must be positive")
    offset = np.asarray(offset, dtype=float)
    hold = SD_DIVISION / frequency
    fractional = (2 * fine_gain ** 2 * CODE_VARIANCE * hold * first_difference(offset, hold) ** 2
                  * sinc_squared(offset, hold))
    return fractional / (2 * np.pi * offset) ** 2


def code_psd(fine_gain, period, offset):
    """Output time noise of the 7-bit code updated at the reference rate with no modulator (white code error of
    variance 1/12, held for Ts), in s^2/Hz before the loop."""
    if not fine_gain > 0 or not period > 0:
        raise FitError("the fine gain and the period must be positive")
    offset = np.asarray(offset, dtype=float)
    fractional = 2 * fine_gain ** 2 * CODE_VARIANCE * period * sinc_squared(offset, period)
    return fractional / (2 * np.pi * offset) ** 2


def rounded_variance(sigma, step):
    """Variance of a Gaussian value of deviation sigma rounded to a grid of `step`, averaged over where its mean
    lies on the grid. It tends to step*sigma/sqrt(pi) for sigma << step and to sigma^2 + step^2/12 above."""
    if sigma < 0 or not step > 0:
        raise FitError("the deviation must not be negative and the step must be positive")
    if sigma == 0:
        return 0.0
    count = int(min(20000, max(64, 20 * step / sigma)))
    offsets = (np.arange(count) + 0.5) / count * step
    reach = int(math.ceil(6 * sigma / step)) + 2
    levels = np.arange(-reach, reach + 1) * step
    upper = special.ndtr((levels[None, :] + step / 2 - offsets[:, None]) / sigma)
    lower = special.ndtr((levels[None, :] - step / 2 - offsets[:, None]) / sigma)
    weight = upper - lower
    mean = np.sum(weight * levels, axis=1)
    square = np.sum(weight * levels ** 2, axis=1)
    return float(np.mean(square - mean ** 2))


def trim_variance(tin_ratio=0.46, samples=TRIM_SAMPLES, fraction_bits=TRIM_FRACTION_BITS):
    """Variance of the trimmed Dtarget in codes^2.

    Each masked sample reads Ts/Tst through the ring with an error q[k] - q[k+1] of variance 2/12 codes^2, the
    samples lie 256 cycles apart so their errors are independent, and Dtarget = (2 Tin/Ts - 1) times their mean,
    rounded to `fraction_bits` fractional bits."""
    if samples < 1 or fraction_bits < 0:
        raise FitError("the trim needs at least one sample and no negative bit count")
    sigma = abs(2 * tin_ratio - 1) * math.sqrt(2 * CODE_VARIANCE / samples)
    return rounded_variance(sigma, 2.0 ** -fraction_bits)


def trim_psd(tin_per_code, period, offset, tin_ratio=0.46, samples=TRIM_SAMPLES,
             fraction_bits=TRIM_FRACTION_BITS, interval=TRIM_INTERVAL):
    """Tin-referred noise of the trimmed target: a new, independent value every `interval` cycles."""
    hold = interval * period
    variance = trim_variance(tin_ratio, samples, fraction_bits) * tin_per_code ** 2
    return 2 * variance * hold * sinc_squared(offset, hold)


def coherent_amplitude(corner, volts=RIPPLE_VOLTS):
    """Tin-referred amplitude of the coherent term at the lock point for a supply ripple of `volts`."""
    ratio = tdc.lock_tin(corner) / corner.reference_period
    return abs(tdc.coherent_error(ratio, corner.reference_period, corner.converter.supply_coefficient, volts))


def _fold(offset, period):
    """Offsets folded into the first Nyquist zone of the reference rate."""
    offset = np.asarray(offset, dtype=float)
    return np.abs(offset - np.round(offset * period) / period)


def output_psd(corner, offset, gear=False):
    """Time noise at the output by source, one-sided in s^2/Hz.

    Up to fref/2 the sampled loop shapes every source. Above it the DCO's own noise passes unchanged, and noise
    that enters at the converter appears only as images of the loop's correction, which the DCO's integration of
    a cycle-long step rolls off as (f_folded/f)^4."""
    validate(corner)
    offset = np.asarray(offset, dtype=float)
    period = corner.reference_period
    loop = transfer(corner, gear)
    folded = _fold(offset, period)
    above = offset > 0.5 / period
    image = np.where(above, (folded / offset) ** 4, 1.0)
    dco_side = np.where(above, 1.0, np.abs(loop.error(folded)) ** 2)
    tdc_side = np.abs(loop.tracking(folded)) ** 2 * image

    per_code = tdc.tin_per_code(corner.converter)
    oscillator = corner.oscillator
    lag = tdc.backward_states(corner.converter, tdc.lock_tin(corner), period)

    # Whole multiples of fref fold onto zero, where the ring's 1/f part has no value, but their images vanish
    ring_offset = np.where(folded > 0, folded, 0.5 / period)
    free = dco.time_noise(oscillator, offset)
    return {
        "dco_thermal": free["thermal"] * dco_side,
        "dco_flicker": free["flicker"] * dco_side,
        "tdc": quantisation_psd(per_code, period, folded) * tdc_side,
        "skew": skew_psd(corner.converter.skew, period, folded, lag) * tdc_side,
        "modulator": modulator_psd(oscillator.fine_gain, oscillator.frequency, offset) * dco_side,
        "trim": trim_psd(per_code, period, folded, tdc.lock_tin(corner) / period) * tdc_side,
        "code_without_modulator": code_psd(oscillator.fine_gain, period, offset) * dco_side,
        "tdc_ring": ring_psd(corner.converter, period, ring_offset) * tdc_side,
    }


RANDOM_SOURCES = ("dco_thermal", "dco_flicker", "tdc", "skew", "modulator", "trim", "tdc_ring")


def phase_noise(corner, offset):
    """Output phase noise L(f) = S_phi/2 in dBc/Hz by source and in total (modulator included)."""
    density = output_psd(corner, offset)
    density["total"] = sum(density[name] for name in RANDOM_SOURCES)
    scale = (2 * np.pi * corner.oscillator.frequency) ** 2 / 2
    return {name: 10 * np.log10(np.maximum(value * scale, 1e-300)) for name, value in density.items()}


def integrate(offset, density):
    """Trapezoidal integral of a density over its offset grid."""
    offset = np.asarray(offset, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(offset)))


def jitter(corner, low=JITTER_LOW, high=JITTER_HIGH):
    """RMS output time jitter in seconds from low to high, by source and in total.

    `total` is the root sum of squares of the random sources with the modulator, `total_without_modulator`
    leaves it out, `code_without_modulator` is the 7-bit code at the reference rate with no modulator, and
    `coherent` is the rms output error of 20 mV of supply ripple at 10 MHz through the coherent term, which is
    no random source and joins no total."""
    if not 0 < low < high:
        raise FitError("the band needs 0 < low < high")
    offset = np.geomspace(low, high, GRID_POINTS)
    density = output_psd(corner, offset)
    result = {name: math.sqrt(integrate(offset, value)) for name, value in density.items()}
    result["total"] = math.sqrt(sum(result[name] ** 2 for name in RANDOM_SOURCES))
    result["total_without_modulator"] = math.sqrt(
        sum(result[name] ** 2 for name in RANDOM_SOURCES if name != "modulator"))
    tracking = abs(transfer(corner).tracking(_fold(RIPPLE_FREQUENCY, corner.reference_period)))
    result["coherent"] = coherent_amplitude(corner) / math.sqrt(2) * float(tracking)
    return result


def record_jitter(time_error, period, low=JITTER_LOW, high=JITTER_HIGH):
    """RMS of a time-error record sampled once a period, over the offsets from low to high, in its own unit.

    The record loses a fitted straight line, which is phase and frequency offset rather than jitter, and takes a
    Hann window. Its periodogram is summed over the bins in the band and scaled so that a sinusoid well inside
    the band gives its own rms. The record must span at least 16 periods of `low`."""
    if time_error is None:
        raise FitError("there is no time-error record")
    values = np.asarray(time_error, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise FitError("the time-error record must be one finite sequence")
    if not period > 0 or not 0 < low < high:
        raise FitError("the record needs a positive period and a band with 0 < low < high")
    nyquist = 0.5 / period
    if high > nyquist * (1 + 1e-9):
        raise FitError(f"the band ends at {high / 1e6:g} MHz, above the record's {nyquist / 1e6:g} MHz Nyquist limit")
    if values.size * period * low < LOW_EDGE_PERIODS:
        raise FitError(f"a record of {values.size} samples is too short for {low / 1e6:g} MHz, "
                       f"which needs {math.ceil(LOW_EDGE_PERIODS / (low * period))}")

    # Detrend and window
    samples = np.arange(values.size)
    residual = values - np.polyval(np.polyfit(samples, values, 1), samples)
    window = np.hanning(values.size)
    spectrum = np.abs(np.fft.rfft(residual * window)) ** 2

    # Sum the one-sided power within the band
    offsets = np.fft.rfftfreq(values.size, period)
    weight = np.full(offsets.size, 2.0)
    weight[0] = 1.0
    if values.size % 2 == 0:
        weight[-1] = 1.0
    inside = (offsets >= low) & (offsets <= high * (1 + 1e-9))
    power = np.sum(weight[inside] * spectrum[inside]) / (values.size * np.sum(window ** 2))
    return float(math.sqrt(power))
