"""The model's time-domain loop."""

import copy
import math

import numpy as np
import pytest

from model import converter as tdc
from model import loop
from model import noise
from model.logic import FineModulator
from model.params import FitError
from test_model_params import worked_corner

TS = 4e-9
RATIO = 16


def start_at(ratio, corner=None, **changes):
    corner = corner or worked_corner()
    return loop.Start(tin=ratio * TS, fine_word=loop.lock_word(corner), frequency=4e9, **changes)


def test_replay_starts_like_the_rtl():
    """The preset word holds until the falling edge of cycle 3, which moves it against the phase error."""
    print("loop: replay of 24 cycles from Tin/Ts 0.49", flush=True)
    corner = worked_corner()
    late = loop.replay(corner, start_at(0.49), 24)
    assert len(late.tin) == len(late.d) == len(late.fine_word) == len(late.frequency) == 24
    assert list(late.fine_word[:3]) == [2048] * 3
    assert late.fine_word[3] < 2048
    assert np.all(late.tin[:5] == pytest.approx(0.49 * TS, abs=1e-16))
    assert late.tin[-1] < 0.47 * TS

    early = loop.replay(corner, start_at(0.43), 24)
    assert list(early.fine_word[:3]) == [2048] * 3
    assert early.fine_word[3] > 2048
    assert early.tin[-1] > 0.45 * TS

    # A later first update delays the first move
    delayed = loop.replay(corner, start_at(0.49, updates_after=5), 24)
    assert list(delayed.fine_word[:5]) == [2048] * 5 and delayed.fine_word[5] < 2048


def test_d_and_error_follow_the_converter():
    corner = worked_corner()
    result = loop.replay(corner, start_at(0.49), 24)
    codes, _ = tdc.codes(corner.converter, result.tin, TS, position=loop.RING_START)
    assert list(result.d) == list(codes)
    assert result.error == pytest.approx((16 * result.d + 155) / 16)
    assert result.d[0] in (math.floor((2 * 0.49 - 1) * TS / 33.1e-12), math.ceil((2 * 0.49 - 1) * TS / 33.1e-12))


def test_stop_times_are_exact_at_a_constant_code():
    """With no update and a whole word, every Stop lies N/f after the last one."""
    corner = worked_corner()
    start = loop.Start(tin=0.3 * TS, fine_word=64 * 32, frequency=3.99e9, updates_after=10 ** 6)
    result = loop.replay(corner, start, 30)
    assert np.diff(result.stop_times) == pytest.approx(np.full(29, RATIO / 3.99e9), abs=1e-18)
    assert np.diff(result.tin) == pytest.approx(np.full(29, RATIO / 3.99e9 - TS), abs=1e-18)
    assert result.frequency == pytest.approx(np.full(30, 3.99e9), rel=1e-12)


def test_stop_times_follow_the_modulator_codes():
    """With a word of 64.5 the Stop intervals are sums of four clk_sd ticks of 4/f(code), the codes coming from the
    MASH out of reset, and the first tick after the first Start being the one four edges before the counted one."""
    corner = worked_corner()
    word = 64 * 32 + 16
    start = loop.Start(tin=0.3 * TS, fine_word=word, frequency=4.0e9, updates_after=10 ** 6)
    result = loop.replay(corner, start, 12)
    modulator = FineModulator.after_reset(corner.oscillator.band, word)
    codes = [modulator.rising_sd()[1] for _ in range(60)]
    rate = [4.0e9 * (1 - 0.0025 * (code - word / 32)) for code in codes]
    assert len(set(codes)) > 1
    intervals = [sum(4 / rate[tick] for tick in range(1 + 4 * k, 5 + 4 * k)) for k in range(11)]
    assert np.diff(result.stop_times) == pytest.approx(intervals, abs=1e-18)


def test_slow_clock_wrap_is_read_in_the_earlier_window():
    """A word held 7.2 % slow moves each Stop 288 ps later, so from Tin 3156 ps the fourth Stop lands 20 ps after
    Start 4 and cycle 3 has none. With the worked corner's 33.1 ps states and 140 ps window, windows 0 to 2 read
    (2 Tin - Ts)/Tst = 69.85, 87.25 and 104.65. Window 3 reads (Ts - 2 (140 - 20) ps)/Tst = 113.60 instead of
    Ts/Tst = 120.85, and window 4 (2 x 140 ps - Ts)/Tst = -112.39 instead of the -119.64 of a 20 ps Tin. Windows 5
    and 6 read the Stops 308 and 596 ps after their Starts, -102.24 and -84.83, as at a split at Start."""
    print("loop: a Stop 20 ps after Start in a 7.2 % slow run", flush=True)
    corner = worked_corner()
    start = loop.Start(tin=3156e-12, fine_word=64 * 32, frequency=RATIO / (1.072 * TS), updates_after=10 ** 6)
    result = loop.replay(corner, start, 7)
    assert result.tin * 1e12 == pytest.approx([3156, 3444, 3732, 4020, 4308, 4596, 4884], abs=1e-6)
    expected = np.array([6312 - 4000, 6888 - 4000, 7464 - 4000, 4000 - 240, 280 - 4000, 616 - 4000, 1192 - 4000])
    assert np.diff(result.ring) == pytest.approx(expected / 33.1, abs=1e-6)
    assert list(result.d) == [70, 87, 105, 113, -112, -102, -85]

    # Split at Start, the wrap reads Ts/Tst and then the Stop's own Tin
    corner.converter.stop_window = 0.0
    at_start = loop.replay(corner, start, 7)
    expected[3:5] = [4000, 40 - 4000]
    assert np.diff(at_start.ring) == pytest.approx(expected / 33.1, abs=1e-6)
    assert list(at_start.d) == [70, 87, 105, 121, -120, -102, -85]


def test_skew_of_a_noiseless_run_matches_the_noise_model():
    """In lock the next Start's turn lies (Ts - Tin)/Tb = 65.27 states behind the Stop's, so each D carries two
    looked-up skews that far apart. Over 20000 noiseless cycles with a random skew table of 1 ps rms, the D error
    of the ring before the floor (its step less the advance of the cycle's Tin) has the variance that skew_psd
    gives for that lag, within 10 %; the ring's phase visits the turn unevenly by a few per cent. For seeds 0 and
    5 the value for turns at unrelated phases lies about 30 % lower, outside the tolerance."""
    print("loop: skew in a 20000-cycle noiseless run", flush=True)
    for seed in (0, 1, 5):
        corner = worked_corner()
        skew = np.random.default_rng(seed).normal(0.0, 1e-12, 22)
        corner.converter.skew = list(skew - skew.mean())
        result = loop.run(corner, loop.Start(tin=tdc.lock_tin(corner), fine_word=loop.lock_word(corner)), 20000)
        error = np.diff(result.ring) - tdc.advance(corner.converter, result.tin, TS)
        lag = tdc.backward_states(corner.converter, tdc.lock_tin(corner), TS)
        assert lag == pytest.approx(65.27, abs=0.01)
        density = noise.skew_psd(corner.converter.skew, TS, [1e5], lag)[0]
        expected = density / (2 * TS) / tdc.tin_per_code(corner.converter) ** 2
        assert np.var(error[500:]) == pytest.approx(expected, rel=0.10)


def linear_tin(corner, tin, cycles, updates_after=loop.UPDATES_AFTER, shift=0.0):
    """The loop of the noise model as a difference equation, from a phase error with the DCO at N fref."""
    transfer = noise.transfer(corner)
    latency = transfer.latency + shift * TS
    whole, fraction = int(latency // TS), latency / TS - int(latency // TS)
    lock = tdc.lock_tin(corner)
    tins, words, integrator = [tin], [], 0.0
    for cycle in range(cycles - 1):
        error = (tins[cycle] - lock) / transfer.tin_per_code
        if cycle + 2 >= updates_after:
            words.append(integrator - transfer.kp * error)
            integrator -= transfer.ki * error
        else:
            words.append(0.0)
        step = 0.0
        if cycle - whole >= 0:
            step += (1 - fraction) * words[cycle - whole]
        if cycle - whole - 1 >= 0:
            step += fraction * words[cycle - whole - 1]
        tins.append(tins[cycle] + transfer.fine_gain * TS * step)
    return np.asarray(tins)


@pytest.mark.parametrize("ratio", [0.49, 0.43])
def test_step_response_matches_the_noise_model(ratio):
    """The time-domain loop and the transfer function that the jitter uses agree within 8 % of the phase step,
    and a latency one cycle off in either direction would not."""
    print(f"loop: step response from {ratio} against the noise model's loop", flush=True)
    corner = worked_corner()
    result = loop.replay(corner, start_at(ratio), 60)
    step = abs(ratio * TS - tdc.lock_tin(corner))
    difference = np.max(np.abs(result.tin - linear_tin(corner, ratio * TS, 60))) / step
    assert difference < 0.08
    for shift in (1.0, -1.0):
        assert np.max(np.abs(result.tin - linear_tin(corner, ratio * TS, 60, shift=shift))) / step > 0.10


def test_thermal_noise_matches_the_noise_model():
    """With a hundred times the white noise the rms Tin of a long run agrees with the noise model's output density
    integrated over 0 to fref/2 (DCO thermal, TDC and modulator)."""
    print("loop: thermal noise in a 3000-cycle run", flush=True)
    corner = worked_corner()
    corner.oscillator.noise_white = [1e-21, 1e-21]
    result = loop.run(corner, start_at(tdc.lock_tin(corner) / TS), 3000, noise=loop.Noise(), seed=1)
    offset = np.linspace(1e3, 0.5 / TS, 100001)
    density = noise.output_psd(corner, offset)
    expected = math.sqrt(noise.integrate(offset, density["dco_thermal"] + density["tdc"] + density["modulator"]))
    measured = float(np.std(result.tin[300:]))
    print(f"loop: rms Tin {measured * 1e12:.2f} ps, model {expected * 1e12:.2f} ps", flush=True)
    assert measured == pytest.approx(expected, rel=0.12)


def test_supply_ripple_through_the_converter():
    """A slow ripple on a DCO with almost no supply sensitivity acts only through the ring's state times: Tin
    follows -coherent_error, which is +0.416 ns a volt at Tin/Ts 0.46 and -2.6 /V."""
    corner = worked_corner()
    corner.oscillator.supply_sensitivity = 1e-6
    ripple = loop.Noise(thermal=False, ripple_volts=0.1, ripple_frequency=0.5e6)
    result = loop.run(corner, start_at(tdc.lock_tin(corner) / TS), 1500, noise=ripple)
    times = TS * (np.arange(1500) + 0.5)
    basis = np.column_stack([np.sin(2 * np.pi * 0.5e6 * times), np.cos(2 * np.pi * 0.5e6 * times), np.ones(1500)])
    fit, *_ = np.linalg.lstsq(basis[500:], result.tin[500:], rcond=None)
    per_volt = -tdc.coherent_error(tdc.lock_tin(corner) / TS, TS, -2.6, 1.0)
    assert per_volt == pytest.approx(0.416e-9, rel=0.01)
    tracking = noise.transfer(corner).tracking(0.5e6)
    assert fit[0] / 0.1 == pytest.approx(per_volt * tracking.real, rel=0.1)
    assert abs(fit[1]) < 0.2 * abs(fit[0])


def test_settle_time_of_the_worked_corner():
    print("loop: settling from 4 % both ways", flush=True)
    corner = worked_corner()
    settle = loop.settle_time(corner)
    print(f"loop: settle {settle * 1e9:.0f} ns", flush=True)
    assert 80e-9 < settle < 200e-9

    # The gear acts from 4 % and is off by the end
    fast = loop.run(corner, loop.Start(tin=tdc.lock_tin(corner), fine_word=loop.lock_word(corner) - 512), 250)
    assert fast.frequency[2] == pytest.approx(4e9 * 1.04, rel=1e-3)
    assert np.any(fast.gear[:20]) and not np.any(fast.gear[-40:])
    assert fast.frequency[-50:] == pytest.approx(np.full(50, 4e9), rel=0.003)


def test_settled_after():
    frequency = np.full(40, 4e9)
    frequency[[3, 11]] = 4e9 * 1.0031
    assert loop.settled_after(frequency, 4e9, 0.003, TS) == 12 * TS
    frequency[11] = 4e9 * 0.9969
    assert loop.settled_after(frequency, 4e9, 0.003, TS) == 12 * TS
    assert loop.settled_after(np.full(40, 4e9), 4e9, 0.003, TS) == 0.0
    frequency[30] = 4e9 * 1.01
    with pytest.raises(FitError):
        loop.settled_after(frequency, 4e9, 0.003, TS)


@pytest.mark.parametrize("order", [(10, 30), (30, 10)])
def test_settle_time_takes_the_worse_sign(monkeypatch, order):
    """Whichever sign settles later sets the result."""
    calls = []

    def fake_run(corner, start, cycles, noise=None, seed=0):
        calls.append(start.fine_word)
        frequency = np.full(cycles, 4e9)
        frequency[order[len(calls) - 1]] = 4.1e9
        return loop.Run(*(np.zeros(cycles),) * 5, frequency, np.zeros(cycles))

    monkeypatch.setattr(loop, "run", fake_run)
    assert loop.settle_time(worked_corner(), cycles=100) == 31 * TS
    assert calls[0] < calls[1]


def test_settle_time_fails_when_it_never_settles():
    corner = worked_corner()
    with pytest.raises(FitError):
        loop.settle_time(corner, cycles=30)
    weak = copy.deepcopy(corner)
    weak.logic.kp, weak.logic.ki = 1, 1
    with pytest.raises(FitError):
        loop.settle_time(weak, cycles=100)


@pytest.mark.parametrize("changes", [dict(tin=0.0), dict(tin=TS), dict(fine_word=4096), dict(fine_word=-1),
                                     dict(updates_after=1), dict(frequency=-4e9)])
def test_bad_start_fails(changes):
    start = start_at(0.46)
    for name, value in changes.items():
        setattr(start, name, value)
    with pytest.raises(FitError):
        loop.run(worked_corner(), start, 10)


def test_bad_corner_and_cycles_fail():
    corner = worked_corner()
    with pytest.raises(FitError):
        loop.run(corner, start_at(0.46), 0)
    corner.converter.forward_state_time = 5e-12
    with pytest.raises(FitError):
        loop.replay(corner, start_at(0.46), 24)
