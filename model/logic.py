# Loop filter, word crossing and modulator
import dataclasses
import math

from .params import FitError

REFERENCE_PERIOD = 4e-9
BANDWIDTH = 5e6
DAMPING = 1.0

KP_SCALE = 256
KI_SCALE = 65536
SLOPE_SCALE = 16
SLOPE_BITS = 12
TARGET_SCALE = 16
WORD_SCALE = 32

FINE_WORD_MAX = 4095
INTEGRATOR_SHIFT = 15
INTEGRATOR_MAX = FINE_WORD_MAX << INTEGRATOR_SHIFT
ROUND_HALF = 1 << (INTEGRATOR_SHIFT - 1)
DTARGET_LIMIT = 2559
GEAR_ON_ABOVE = 256
GEAR_OFF_BELOW = 128
SMALL_ERROR = 64
CALM_CYCLES = 32
CODE_MAX = 127
D_MIN = -512
D_MAX = 511


def _signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def loop_gains(fine_gain, state_time):
    """Proportional and integral gains, in fine codes per TDC code, for 5 MHz and a damping of one.

    A fine code moves Tin by fine_gain Ts a cycle and a TDC code is Tst/2 of Tin, so the proportional loop
    gain a cycle is 2 Ts fine_gain Kp / Tst, and a damping of one wants an integral gain a cycle of the
    square of half of it."""
    if not fine_gain > 0 or not state_time > 0:
        raise FitError("the DCO gain and the TDC state time must be positive")
    per_cycle = 2 * math.pi * BANDWIDTH * REFERENCE_PERIOD
    integral = (per_cycle / (2 * DAMPING)) ** 2
    scale = state_time / (2 * REFERENCE_PERIOD * fine_gain)
    return per_cycle * scale, integral * scale


def nominal_slope(fine_gain, state_time):
    """The nominal slope S that goes with `loop_gains`: D codes a cycle for a step of 16 fine codes.

    A fine code moves Tin by fine_gain Ts a cycle and a TDC code is Tst/2 of Tin, so S = 32 Ts fine_gain / Tst,
    and S Kp = 32 pi 5 MHz Ts for any DCO and TDC."""
    if not fine_gain > 0 or not state_time > 0:
        raise FitError("the DCO gain and the TDC state time must be positive")
    return 32 * REFERENCE_PERIOD * fine_gain / state_time


def slope_word(slope):
    """The RTL's nominal slope word (Q8.4)."""
    word = round(slope * SLOPE_SCALE)
    if not 0 < word < 1 << SLOPE_BITS:
        raise FitError(f"slope {slope!r} does not fit a 12-bit Q8.4 word")
    return word


def quantised_target(code):
    """Dtarget kept with four fractional bits."""
    return round(code * TARGET_SCALE) / TARGET_SCALE


def register_words(kp, ki, dtarget):
    """The RTL's Kp (Q4.8), Ki (Q0.16) and Dtarget (Q11.4) words."""
    words = (round(kp * KP_SCALE), round(ki * KI_SCALE), round(dtarget * TARGET_SCALE))
    if not 0 < words[0] < 1 << 12:
        raise FitError(f"Kp {kp!r} does not fit a 12-bit Q4.8 word")
    if not 0 < words[1] < 1 << 16:
        raise FitError(f"Ki {ki!r} does not fit a 16-bit Q0.16 word")
    if not -(1 << 15) <= words[2] < 1 << 15:
        raise FitError(f"Dtarget {dtarget!r} does not fit a 16-bit Q11.4 word")
    return words


def limit_target(dtarget):
    return max(-DTARGET_LIMIT, min(DTARGET_LIMIT, dtarget))


@dataclasses.dataclass
class LoopFilter:
    """`rtl/loop_filter.sv`, one call of `falling` a falling clk_ref edge."""
    integrator: int = 2048 << INTEGRATOR_SHIFT
    fine_word: int = 2048
    gear: bool = False
    high_last: bool = False
    calm_count: int = 0
    kp_used: int = 0
    ki_used: int = 0
    dtarget_used: int = 0
    error_small: bool = False

    @classmethod
    def after_reset(cls, reset_fine=2048):
        return cls(integrator=reset_fine << INTEGRATOR_SHIFT, fine_word=reset_fine)

    def error(self, d):
        """e = D - Dtarget in Q9.4, 14 bits as the RTL holds it."""
        return _signed((d << 4) - self.dtarget_used, 14)

    def next_values(self, d):
        error = self.error(d)
        kp_gear = self.kp_used << 1 if self.gear else self.kp_used
        ki_gear = self.ki_used << 1 if self.gear else self.ki_used
        word_sum = _signed(self.integrator + ROUND_HALF - (kp_gear << 8) * error, 38)
        fine_next = max(0, min(FINE_WORD_MAX, word_sum >> INTEGRATOR_SHIFT))
        integrator_sum = _signed(self.integrator - ki_gear * error, 38)
        integrator_next = max(0, min(INTEGRATOR_MAX, integrator_sum))
        return error, fine_next, integrator_next

    def falling(self, d, d_valid, dtarget, kp, ki, run=True, load=False, load_fine=0, skip=False,
                offset_active=False, word_offset=0, floor_active=False, word_floor=0):
        """Register one falling edge and return fine_word_next, the word that the crossing takes on this edge.

        `skip` withholds a trim sample, an active offset moves only the word that the crossing takes (the gain
        calibration), and an active floor keeps the word and the integrator at or above `word_floor` (the
        recovery after a droop hold)."""
        if not D_MIN <= d <= D_MAX:
            raise ValueError(f"D {d} does not fit the filter's 10-bit input")
        error, fine_next, integrator_next = self.next_values(d)
        if floor_active:
            fine_next = max(fine_next, word_floor)
            integrator_next = max(integrator_next, word_floor << INTEGRATOR_SHIFT)
        update = run and d_valid and not skip
        if load:
            word_next = load_fine
        elif offset_active:
            word_next = max(0, min(FINE_WORD_MAX, self.fine_word + word_offset))
        elif update:
            word_next = fine_next
        else:
            word_next = self.fine_word
        self.error_small = abs(error) <= SMALL_ERROR
        magnitude = abs(error)
        error_high = magnitude > GEAR_ON_ABOVE
        error_low = magnitude <= GEAR_OFF_BELOW

        # Take the main registers with the settings from before this edge
        if load:
            self.integrator = load_fine << INTEGRATOR_SHIFT
            self.fine_word = load_fine
            self.gear = False
            self.high_last = False
            self.calm_count = 0
        elif update:
            self.integrator = integrator_next
            self.fine_word = fine_next
            gear, high_last = self.gear, self.high_last
            self.high_last = error_high
            if not gear:
                self.gear = error_high and high_last
                self.calm_count = 0
            elif not error_low:
                self.calm_count = 0
            elif self.calm_count == CALM_CYCLES - 1:
                self.gear = False
                self.calm_count = 0
            else:
                self.calm_count += 1

        # Copy the settings for the next sample
        self.kp_used = kp
        self.ki_used = ki
        self.dtarget_used = limit_target(dtarget)
        return word_next


@dataclasses.dataclass
class FineModulator:
    """`rtl/fine_sdm.sv`: the two-slot toggle crossing and the MASH 1-1 on the five fractional bits."""
    slot_even: int = (32 << 12) | 2048
    slot_odd: int = (32 << 12) | 2048
    toggle: int = 0
    toggle_meta: int = 0
    toggle_sync: int = 0
    toggle_taken: int = 0
    word_sd: int = (32 << 12) | 2048
    acc_first: int = 0
    acc_second: int = 0
    carry_second_last: int = 0
    band: int = 32
    fine: int = 64

    @classmethod
    def after_reset(cls, reset_band=32, reset_fine=2048):
        word = (reset_band << 12) | reset_fine
        return cls(slot_even=word, slot_odd=word, word_sd=word, band=reset_band, fine=reset_fine >> 5)

    def falling_ref(self, band_word, fine_word):
        word = (band_word << 12) | fine_word
        if self.toggle:
            self.slot_even = word
        else:
            self.slot_odd = word
        self.toggle ^= 1

    def rising_sd(self):
        """Register one clk_sd edge and return (band, fine) on the pins after it."""
        fraction = self.word_sd & 31
        base = (self.word_sd >> 5) & CODE_MAX
        sum_first = self.acc_first + fraction
        sum_second = self.acc_second + (sum_first & 31)
        carry_first = sum_first >> 5
        carry_second = sum_second >> 5

        # Step c1 + c2 - c2 of the previous cycle, clamped to the code range
        step = carry_first + carry_second - self.carry_second_last
        code = max(0, min(CODE_MAX, base + step))

        # Take the synchroniser and the word
        word_sd = self.word_sd
        if self.toggle_sync != self.toggle_taken:
            word_sd = self.slot_odd if self.toggle_sync else self.slot_even
        self.toggle_taken = self.toggle_sync
        self.toggle_sync = self.toggle_meta
        self.toggle_meta = self.toggle

        self.band = (self.word_sd >> 12) & 63
        self.word_sd = word_sd
        self.acc_first = sum_first & 31
        self.acc_second = sum_second & 31
        self.carry_second_last = carry_second
        self.fine = code
        return self.band, self.fine
