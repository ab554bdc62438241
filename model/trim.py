# Phase-centring trim and lock detector
import dataclasses
import typing

from .logic import D_MAX, D_MIN, limit_target

FAST_INTERVAL = 16
SLOW_INTERVAL = 256
MASK_TO_SAMPLE = 3
SAMPLES = 16
SAMPLE_MIN = 64
SAMPLE_MAX = 224
TARGET_GAIN = 5243
TARGET_SHIFT = 16
RESET_DTARGET = -128

LOCK_WINDOW = 64
LOCK_SAMPLES = 64


def _check_d(d):
    if not D_MIN <= d <= D_MAX:
        raise ValueError(f"D {d} does not fit the 10-bit input")


def target_from_sum(total):
    """Dtarget in Q11.4 from the sum of 16 samples of Ts/Tst, -round(0.08 total) with 0.08 as 5243 / 65536."""
    return -((total * TARGET_GAIN + (1 << (TARGET_SHIFT - 1))) >> TARGET_SHIFT)


def lock_threshold(dtarget_used):
    """Error in Q.4 above which lock drops, max(4 codes, 3/4 |Dtarget|)."""
    return max(LOCK_WINDOW, (3 * abs(dtarget_used)) >> 2)


class TrimOutputs(typing.NamedTuple):
    stop_mask: bool
    withhold: bool
    dtarget: int
    dfull: int
    measured: bool


@dataclasses.dataclass
class Trim:
    """`rtl/trim.sv`, one call of `rising` a Start and one of `falling` a falling clk_ref edge."""
    fast_interval: int = FAST_INTERVAL
    slow_interval: int = SLOW_INTERVAL
    interval_count: int = 0
    mask_pipe: int = 0
    stop_mask: bool = False
    hold_seen: bool = False
    sample_count: int = 0
    sample_sum: int = 0
    dtarget: int = RESET_DTARGET
    dfull: int = 0
    measured: bool = False

    @classmethod
    def after_reset(cls, reset_dtarget=RESET_DTARGET, fast_interval=FAST_INTERVAL, slow_interval=SLOW_INTERVAL):
        return cls(fast_interval=fast_interval, slow_interval=slow_interval, dtarget=reset_dtarget)

    @property
    def mask_issued(self):
        """The mask that the next rising edge takes into stop_mask."""
        return bool(self.mask_pipe & 1)

    @property
    def withhold(self):
        return bool(self.mask_pipe >> (MASK_TO_SAMPLE - 1) & 1)

    def outputs(self):
        return TrimOutputs(self.stop_mask, self.withhold, self.dtarget, self.dfull, self.measured)

    def rising(self):
        """Register one rising edge, the Start that opens the masked cycle, and return stop_mask after it."""
        self.stop_mask = self.mask_issued
        return self.stop_mask

    def falling(self, enable, fast, load, dtarget_load, hold, d, d_valid):
        """Register one falling edge and return the outputs after it."""
        _check_d(d)

        # Decide this edge from the registers before it
        last = (self.fast_interval if fast else self.slow_interval) - 1
        due = self.interval_count >= last
        issue = enable and due and not hold and not self.mask_pipe
        accept = (self.withhold and d_valid and not hold and not self.hold_seen
                  and SAMPLE_MIN <= d <= SAMPLE_MAX)
        full_sum = self.sample_sum + (d & 0xff)

        # Cadence, mask pipeline and hold
        if load:
            self.interval_count = last
        elif not enable or due:
            self.interval_count = 0
        else:
            self.interval_count += 1
        self.mask_pipe = ((self.mask_pipe << 1) | int(issue)) & ((1 << MASK_TO_SAMPLE) - 1)
        self.hold_seen = not issue and (self.hold_seen or bool(hold))

        # Averaging
        if load:
            self.sample_count = 0
            self.sample_sum = 0
            self.dtarget = dtarget_load
            self.dfull = 0
            self.measured = False
        elif accept:
            if self.sample_count == SAMPLES - 1:
                self.sample_count = 0
                self.sample_sum = 0
                self.dtarget = target_from_sum(full_sum)
                self.dfull = full_sum
                self.measured = True
            else:
                self.sample_count += 1
                self.sample_sum = full_sum
        return self.outputs()


@dataclasses.dataclass
class LockDetect:
    """`rtl/lock_detect.sv`, one call of `falling` a falling clk_ref edge."""
    lock: bool = False
    calm_count: int = 0
    dtarget_used: int = 0

    @classmethod
    def after_reset(cls):
        return cls()

    def error(self, d):
        """e = 16 D - Dtarget in Q.4, against the Dtarget copied on the previous edge."""
        return (d << 4) - self.dtarget_used

    def falling(self, enable, d, d_valid, withhold, dtarget):
        """Register one falling edge and return lock after it."""
        _check_d(d)
        magnitude = abs(self.error(d))
        threshold = lock_threshold(self.dtarget_used)

        if not enable:
            self.lock = False
            self.calm_count = 0
        elif d_valid and not withhold:
            if self.lock:
                if magnitude > threshold:
                    self.lock = False
            elif magnitude > LOCK_WINDOW:
                self.calm_count = 0
            elif self.calm_count == LOCK_SAMPLES - 1:
                self.lock = True
                self.calm_count = 0
            else:
                self.calm_count += 1

        self.dtarget_used = limit_target(dtarget)
        return self.lock
