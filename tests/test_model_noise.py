"""Noise sources and loop transfer functions of the model."""

import copy
import math

import numpy as np
import pytest

from model import converter as tdc
from model import noise
from model import oscillator as dco
from model.params import Converter, FitError
from test_model_params import worked_corner

TS = 4e-9
NYQUIST = np.linspace(1.0, 0.5 / TS, 200001)


def test_quantisation_with_unity_loop():
    """White (Tst/2)^2/12 a sample, shaped by 1 - z^-1, integrates over 0 to fref/2 to (Tst/2) sqrt(2/12)."""
    print("noise: TDC quantisation with a unity loop", flush=True)
    density = noise.quantisation_psd(16.55e-12, TS, NYQUIST)
    assert math.sqrt(noise.integrate(NYQUIST, density)) == pytest.approx(16.55e-12 * math.sqrt(2 / 12), rel=1e-4)

    # The shaping leaves almost nothing at low offsets
    low = noise.quantisation_psd(16.55e-12, TS, [1e5])[0]
    assert low == pytest.approx(2 * 16.55e-12 ** 2 / 12 * TS * (2 * math.pi * 1e5 * TS) ** 2, rel=1e-3)
    with pytest.raises(FitError):
        noise.quantisation_psd(0.0, TS, NYQUIST)


def test_skew_with_unity_loop():
    """A skew table of +0.8 ps at eleven boundaries and -0.8 ps at the other eleven has a variance of (0.8 ps)^2.
    Each D carries the skew of two turns, each phi_skew/2 of Tin, so with the turns at unrelated phases the
    Tin-referred density is white, 2 x 2 (0.4 ps)^2 Ts = 2.56e-33 s^2/Hz at every offset, and it integrates over
    0 to fref/2 to 2 (0.4 ps)^2, 0.566 ps rms."""
    print("noise: TDC skew with a unity loop", flush=True)
    skew = [0.8e-12] * 11 + [-0.8e-12] * 11
    density = noise.skew_psd(skew, TS, [1e6, 100e6])
    assert density == pytest.approx([2.56e-33, 2.56e-33], rel=0.02, abs=0)
    total = math.sqrt(noise.integrate(NYQUIST, noise.skew_psd(skew, TS, NYQUIST)))
    assert total == pytest.approx(0.4e-12 * math.sqrt(2), rel=1e-4, abs=0)

    # A sinusoid of amplitude A has a variance of A^2/2, so two turns give A/2 in Tin
    amplitude = 2e-12
    sine = amplitude * np.sin(2 * np.pi * np.arange(22) / 22)
    total = math.sqrt(noise.integrate(NYQUIST, noise.skew_psd(sine, TS, NYQUIST)))
    assert total == pytest.approx(amplitude / 2, rel=1e-4, abs=0)
    with pytest.raises(FitError):
        noise.skew_psd(sine[:20], TS, NYQUIST)


def test_skew_with_a_lag_between_the_turns():
    """Turns a whole number of turns apart look up the same boundary, so the same table gives 4 (0.4 ps)^2 of
    Tin, 5.12e-33 s^2/Hz. Half a turn apart they always cancel."""
    skew = [0.8e-12] * 11 + [-0.8e-12] * 11
    assert noise.skew_psd(skew, TS, [1e6], lag=44.0)[0] == pytest.approx(5.12e-33, rel=1e-9)
    assert noise.skew_psd(skew, TS, [1e6], lag=33.0)[0] == pytest.approx(0.0, abs=1e-45)


def test_skew_of_scrambled_turns_is_white():
    """Open-loop codes with Tin spread over 0.3 to 0.6 Ts put the turns at unrelated phases. With a random skew
    table of 5 ps rms, the D error against the ring's advance summed over blocks of 64 cycles keeps the
    quantisation's 2/12 codes^2 a block and the skew's full variance a cycle, as a white term does: within 8 %
    of skew_psd, whose low-offset density is 2 var Ts in Tin. One-draw skew or skew shaped by the first
    difference would read half or almost none of it. The estimate's own spread is about 1.6 %."""
    print("noise: skew of scrambled turns in 2^19 open-loop cycles", flush=True)
    random = np.random.default_rng(11)
    skew = random.normal(0.0, 5e-12, 22)
    converter = Converter(forward_state_time=33.1e-12, backward_state_time=33.1e-12, path_offset=0.0,
                          stop_window=140e-12, skew=skew.tolist(), supply_coefficient=-2.6, ring_thermal=0.0,
                          ring_flicker=0.0)
    tin = random.uniform(0.3, 0.6, 1 << 19) * TS
    d, _ = tdc.codes(converter, tin, TS, position=0.3)
    error = d - tdc.advance(converter, tin, TS)
    block = 64
    sums = error.reshape(-1, block).sum(axis=1)
    measured = np.var(sums) / block - 2 * noise.CODE_VARIANCE / block
    density = noise.skew_psd(skew, TS, [1e5])[0]
    expected = density / (2 * TS) / tdc.tin_per_code(converter) ** 2
    assert measured == pytest.approx(expected, rel=0.08)


def ring_converter(wander=1e-12, flicker=0.0, state_time=33.1e-12):
    """A converter whose ring gathers `wander` rms of white time error over one reference period of 4 ns."""
    omega = 2 * math.pi / (22 * state_time)
    thermal = 2 * omega ** 2 * wander ** 2 / TS
    return Converter(forward_state_time=state_time, backward_state_time=state_time, path_offset=0.0, stop_window=0.0,
                     skew=[0.0] * 22, supply_coefficient=-2.6, ring_thermal=thermal, ring_flicker=flicker)


def test_ring_white_noise_by_hand():
    """A ring of 33.1 ps states turns at 1.3733 GHz. A white coefficient of 2 omega^2 (1 ps)^2/Ts = 3.723e4 rad^2 Hz
    lets it wander 1 ps in 4 ns, whatever Tin is. D takes that walk once, half of it as Tin, so the Tin-referred
    density is flat at 2 (0.5 ps)^2 Ts = 2e-33 s^2/Hz and integrates over 0 to fref/2 to (0.5 ps)^2."""
    print("noise: TDC ring's white phase noise", flush=True)
    converter = ring_converter()
    assert converter.ring_thermal == pytest.approx(3.723e4, rel=1e-3)
    assert tdc.ring_frequency(converter) == pytest.approx(1.3733e9, rel=1e-4)
    assert math.sqrt(tdc.ring_variance(converter, TS)) == pytest.approx(1e-12, rel=1e-9, abs=0)
    density = noise.ring_psd(converter, TS, np.array([1e6, 60e6, 125e6]))
    assert density == pytest.approx([2e-33] * 3, rel=0.01, abs=0)
    assert math.sqrt(noise.integrate(NYQUIST, noise.ring_psd(converter, TS, NYQUIST))) == \
        pytest.approx(0.5e-12, rel=1e-3, abs=0)

    # Four times the coefficient doubles the wander
    louder = ring_converter(wander=2e-12)
    assert noise.ring_psd(louder, TS, [1e6])[0] == pytest.approx(4 * density[0], rel=1e-6, abs=0)
    with pytest.raises(FitError):
        noise.ring_psd(converter, TS, [0.0])
    with pytest.raises(FitError):
        noise.ring_psd(converter, TS, [200e6])


def test_ring_flicker_noise_by_hand():
    """Flicker phase noise K/f/(2 pi f)^2, first-order shaped by (2 pi f Ts)^2 well below fref and referred to Tin
    by 1/(2 omega), gives K Ts^2/(4 omega^2 f): with K = 1e9 rad^2 Hz^2 and omega = 8.629e9 rad/s, 5.37e-34 s^2/Hz
    at 100 kHz and ten times less at 1 MHz."""
    converter = ring_converter(wander=0.0, flicker=1e9)
    omega = 2 * math.pi * tdc.ring_frequency(converter)
    assert omega == pytest.approx(8.629e9, rel=1e-3)
    density = noise.ring_psd(converter, TS, np.array([1e5, 1e6]))
    assert density[0] == pytest.approx(5.37e-34, rel=0.01, abs=0)
    assert density[1] == pytest.approx(density[0] / 10, rel=0.01, abs=0)


def test_ring_noise_in_the_loop():
    """The ring's term follows the converter's other terms through the loop's tracking response."""
    corner = worked_corner()
    corner.converter = ring_converter()
    offset = np.array([1e6, 10e6, 100e6])
    shaped = noise.output_psd(corner, offset)["tdc_ring"]
    tracking = np.abs(noise.transfer(corner).tracking(offset)) ** 2
    assert shaped == pytest.approx(2e-33 * tracking, rel=0.01, abs=0)
    assert noise.jitter(corner)["tdc_ring"] > 0


def first_order(gain):
    """A loop with no integral path and no latency: L = K z^-1/(1 - z^-1), a first-order high-pass at
    K fref/(2 pi) for K << 1."""
    return noise.Transfer(period=TS, kp=gain * 16.55e-12 / (0.0025 * TS), ki=0.0, tin_per_code=16.55e-12,
                          fine_gain=0.0025, latency=0.0)


def test_random_walk_high_passed_by_first_order_loop():
    """A 1/f^2 time noise A/f^2 through |j f/(j f + fc)|^2 integrates from f1 to f2 to (A/fc)(atan(f2/fc) -
    atan(f1/fc))."""
    print("noise: 1/f^2 noise through a first-order loop", flush=True)
    gain = 0.02
    corner_frequency = gain / (2 * math.pi * TS)
    loop = first_order(gain)
    offset = np.geomspace(1e5, 20e6, 20001)
    level = 1e-12
    shaped = level / offset ** 2 * np.abs(loop.error(offset)) ** 2
    expected = level / corner_frequency * (math.atan(20e6 / corner_frequency) - math.atan(1e5 / corner_frequency))
    # The sampled loop departs from the continuous first-order form by about 1 % at K = 0.02
    assert noise.integrate(offset, shaped) == pytest.approx(expected, rel=0.02, abs=0)
    assert abs(loop.error(corner_frequency)) ** 2 == pytest.approx(0.5, rel=0.03)
    assert abs(loop.tracking(corner_frequency)) ** 2 == pytest.approx(0.5, rel=0.03)


def test_worked_loop_crossover_and_latency():
    """The loop gains put the crossover at 5 MHz, and the latency from the Stop to the pins is Ts - Tin_lock,
    1.5 Ts and 3.5 clk_sd periods of 1 ns."""
    corner = worked_corner()
    assert noise.latency(corner) == pytest.approx(4e-9 - tdc.lock_tin(corner) + 6e-9 + 3.5e-9)
    loop = noise.transfer(corner)
    assert loop.whole == 2 and loop.fraction == pytest.approx(0.915, abs=0.001)
    offset = np.geomspace(1e6, 30e6, 3001)
    crossover = offset[np.argmin(np.abs(np.abs(loop.open_loop(offset)) - 1))]
    assert 4.5e6 < crossover < 5.5e6
    margin = 180 + np.degrees(np.angle(loop.open_loop(crossover)))
    assert 40 < margin < 60

    # Gear doubles both gains
    geared = noise.transfer(corner, gear=True)
    assert geared.kp == 2 * loop.kp and geared.ki == 2 * loop.ki


def test_modulator_total_variance():
    """The MASH time error integrates over all offsets to (g P)^2/12: (g P)^2 (2/12) at the clk_sd edges, and half
    of that on average along the ramps between them."""
    print("noise: modulator", flush=True)
    offset = np.linspace(1e3, 40e9, 400001)
    density = noise.modulator_psd(0.0025, 4e9, offset)
    assert noise.integrate(offset, density) == pytest.approx((0.0025 * 1e-9) ** 2 / 12, rel=0.01)

    # Second-order frequency shaping leaves the time error rising as f^2 at low offsets
    low = noise.modulator_psd(0.0025, 4e9, [1e6, 2e6])
    assert low[1] / low[0] == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(FitError):
        noise.modulator_psd(0.0, 4e9, offset)


def test_code_without_modulator():
    """A white code error of variance 1/12 at 250 MHz: S_x = 2 g^2 Ts/12 / (2 pi f)^2 while sinc^2 is near one,
    so 1 to 10 MHz integrates to 2 g^2 Ts/12/(4 pi^2) (1/f1 - 1/f2)."""
    offset = np.geomspace(1e6, 10e6, 20001)
    density = noise.code_psd(0.000875, TS, offset)
    expected = 2 * 0.000875 ** 2 * TS / 12 / (4 * math.pi ** 2) * (1 / 1e6 - 1 / 10e6)
    assert noise.integrate(offset, density) == pytest.approx(expected, rel=0.01)


def test_rounded_variance_limits():
    """Rounding a Gaussian: sigma^2 + step^2/12 when sigma >> step, step sigma/sqrt(pi) when sigma << step."""
    assert noise.rounded_variance(1.0, 0.01) == pytest.approx(1.0 + 0.01 ** 2 / 12, rel=1e-6)
    assert noise.rounded_variance(0.001, 0.0625) == pytest.approx(0.0625 * 0.001 / math.sqrt(math.pi), rel=1e-3)
    assert noise.rounded_variance(0.0, 0.0625) == 0.0
    with pytest.raises(FitError):
        noise.rounded_variance(-1.0, 0.0625)


def test_trim_inputs():
    """Sixteen samples with four fractional bits against one sample kept to whole codes (the case the review
    found): sigma 0.08 sqrt(2/12/16) = 0.00816 codes gives 0.0625 * 0.00816/sqrt(pi)."""
    averaged = noise.trim_variance(0.46, 16, 4)
    assert averaged == pytest.approx(0.0625 * 0.08 * math.sqrt(2 / 12 / 16) / math.sqrt(math.pi), rel=0.02)
    single = noise.trim_variance(0.46, 1, 0)
    assert single > 40 * averaged
    assert noise.trim_variance(0.5, 16, 4) == 0.0

    # A new value every 256 cycles holds its variance: the held spectrum integrates to it
    offset = np.linspace(1.0, 2e9, 2000001)
    density = noise.trim_psd(16.55e-12, TS, offset)
    assert noise.integrate(offset, density) == pytest.approx(averaged * 16.55e-12 ** 2, rel=0.01)
    with pytest.raises(FitError):
        noise.trim_variance(0.46, 0, 4)


def test_jitter_by_source():
    print("noise: jitter of the worked corner", flush=True)
    corner = worked_corner()
    result = noise.jitter(corner)
    for name in noise.RANDOM_SOURCES + ("total", "total_without_modulator", "code_without_modulator", "coherent"):
        assert result[name] >= 0
        print(f"noise: {name} {result[name] * 1e12:.3f} ps", flush=True)
    assert result["skew"] == 0.0
    assert result["tdc_ring"] > 0
    assert result["total"] == pytest.approx(math.sqrt(sum(result[name] ** 2 for name in noise.RANDOM_SOURCES)))
    assert result["total_without_modulator"] ** 2 == pytest.approx(result["total"] ** 2 - result["modulator"] ** 2)
    assert result["code_without_modulator"] > 10 * result["modulator"]

    # The coherent term: 8.32 ps at the converter through the loop's response at 10 MHz, as rms
    tracking = abs(noise.transfer(corner).tracking(10e6))
    expected = abs(tdc.coherent_error(tdc.lock_tin(corner) / TS, TS, -2.6, 0.02)) / math.sqrt(2) * tracking
    assert result["coherent"] == pytest.approx(expected)
    assert abs(tdc.coherent_error(tdc.lock_tin(corner) / TS, TS, -2.6, 0.02)) == pytest.approx(8.32e-12, rel=0.01)


def test_jitter_scales_with_its_inputs():
    """Four times the white noise doubles the DCO thermal jitter; twice the state time doubles the TDC's."""
    corner = worked_corner()
    base = noise.jitter(corner)
    louder = copy.deepcopy(corner)
    louder.oscillator.noise_white = [4e-23, 4e-23]
    assert noise.jitter(louder)["dco_thermal"] == pytest.approx(2 * base["dco_thermal"], rel=1e-6)
    skewed = copy.deepcopy(corner)
    skewed.converter.skew = list(1e-12 * np.sin(2 * np.pi * np.arange(22) / 22))
    assert noise.jitter(skewed)["skew"] > 0
    assert noise.jitter(skewed)["tdc"] == pytest.approx(base["tdc"])


def test_dco_noise_is_high_passed():
    """Below the loop bandwidth the DCO's own noise is suppressed, far above it it passes."""
    corner = worked_corner()
    offset = np.array([1e5, 100e6])
    free = dco.time_noise(corner.oscillator, offset)["thermal"]
    shaped = noise.output_psd(corner, offset)["dco_thermal"]
    assert shaped[0] < 1e-3 * free[0]
    # At 100 MHz the sampled loop's error transfer still lifts the noise by about 7 %
    assert shaped[1] == pytest.approx(free[1], rel=0.1, abs=0)


def test_phase_noise_total_and_scale():
    corner = worked_corner()
    offset = np.array([1e6, 1e7])
    curves = noise.phase_noise(corner, offset)
    density = noise.output_psd(corner, offset)
    total = sum(density[name] for name in noise.RANDOM_SOURCES)
    assert curves["total"] == pytest.approx(10 * np.log10(total * (2 * math.pi * 4e9) ** 2 / 2))


@pytest.mark.parametrize("low, high", [(125e6, 1e6), (0.0, 1e6), (1e6, 1e6)])
def test_jitter_rejects_bad_band(low, high):
    with pytest.raises(FitError):
        noise.jitter(worked_corner(), low, high)


def test_jitter_rejects_invalid_corner():
    corner = worked_corner()
    corner.converter.skew = [0.0] * 21
    with pytest.raises(FitError):
        noise.jitter(corner)
