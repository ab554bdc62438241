# Loop gain calibration
import dataclasses

OFFSET_STEP = 512
JUMP_LIMIT = 64
JUMP_GUARD = 2
MIN_STEPS = 3
MAX_ATTEMPTS = 4
QUOTIENT_BITS = 12
RATIO_MIN = 128
RATIO_MAX = 512
RATIO_UNITY = 256
SLOPE_MAX = 4095
KP_MAX = 4095
KI_MAX = 65535
D_MIN = -512
D_MAX = 511

IDLE, UP, DOWN, CHECK, DIVIDE_SLOPE, DIVIDE_RATIO = range(6)


def _wrap(value, bits):
    return value & ((1 << bits) - 1)


def _signed(value, bits):
    value = _wrap(value, bits)
    return value - (1 << bits) if value >> (bits - 1) else value


@dataclasses.dataclass(frozen=True)
class Outputs:
    busy: bool
    freeze: bool
    word_offset: int
    done: bool
    kp: int
    ki: int
    ratio: int
    slope: int
    attempts: int
    fault: bool


@dataclasses.dataclass
class Check:
    """The pass decision and the scaled slopes that `rtl/gain_cal.sv` forms from the sums and counts."""
    passed: bool
    up_scaled: int
    down_scaled: int
    spread: int


def check_attempt(sum_up, count_up, sum_down, count_down):
    # Scale both means by count_up * count_down, so no division is needed
    up_scaled = _wrap(_signed(sum_up * count_down, 15), 15)
    down_scaled = _wrap(-_signed(sum_down * count_up, 15), 15)
    larger = max(up_scaled, down_scaled)
    difference = abs(up_scaled - down_scaled)
    enough_steps = count_up >= MIN_STEPS and count_down >= MIN_STEPS
    signs_right = sum_up > 0 and sum_down < 0
    symmetric = 4 * difference <= larger
    spread = _wrap(up_scaled + down_scaled, 15)
    return Check(enough_steps and signs_right and symmetric, up_scaled, down_scaled, spread)


def gain_words(kp_nominal, ki_nominal, ratio):
    """Kp and Ki scaled by ratio / 256, truncated and saturated to 12 and 16 bits."""
    return min(KP_MAX, (kp_nominal * ratio) >> 8), min(KI_MAX, (ki_nominal * ratio) >> 8)


@dataclasses.dataclass
class GainCalibration:
    """`rtl/gain_cal.sv`, one call of `falling` a falling clk_ref edge."""
    phase_cycles: int = 8
    settle_samples: int = 2
    state: int = IDLE
    cycle: int = 0
    previous: int = 0
    previous_valid: bool = False
    previous_used: bool = False
    queue: list = dataclasses.field(default_factory=list)
    blocked: int = 0
    down_first: bool = False
    sum_up: int = 0
    sum_down: int = 0
    count_up: int = 0
    count_down: int = 0
    spread: int = 0
    slope_measured: int = 0
    calibrated: bool = False
    ratio: int = RATIO_UNITY
    busy: bool = False
    word_offset: int = 0
    done: bool = False
    attempts: int = 0
    fault: bool = False
    divisor: int = 0
    remainder: int = 0
    quotient: int = 0
    iteration: int = 0
    overflow: bool = False

    @classmethod
    def after_reset(cls, phase_cycles=8, settle_samples=2):
        if not 4 <= phase_cycles <= 16 or not 0 <= settle_samples <= phase_cycles - 4:
            raise ValueError(f"{phase_cycles} cycles with {settle_samples} settling samples is not supported")
        return cls(phase_cycles=phase_cycles, settle_samples=settle_samples)

    def outputs(self, kp_nominal, ki_nominal, slope_nominal):
        kp, ki = gain_words(kp_nominal, ki_nominal, self.ratio)
        return Outputs(busy=self.busy, freeze=self.busy, word_offset=self.word_offset, done=self.done, kp=kp, ki=ki,
                       ratio=self.ratio, slope=self.slope_measured if self.calibrated else slope_nominal,
                       attempts=self.attempts, fault=self.fault)

    def rounded(self):
        """Quotient rounded half up from the remainder."""
        return self.quotient + (2 * self.remainder >= self.divisor)

    def load_divider(self, numerator, divisor):
        self.divisor = divisor
        self.iteration = QUOTIENT_BITS
        high = numerator >> QUOTIENT_BITS

        # A quotient of 4096 or more is flagged and the divider runs on zeros
        self.overflow = high >= divisor
        self.remainder = 0 if self.overflow else high
        self.quotient = 0 if self.overflow else numerator & ((1 << QUOTIENT_BITS) - 1)

    def step_divider(self):
        self.iteration -= 1
        trial = (self.remainder << 1) | (self.quotient >> (QUOTIENT_BITS - 1))
        bit = int(trial >= self.divisor)
        self.remainder = _wrap(trial - self.divisor if bit else trial, 15)
        self.quotient = _wrap((self.quotient << 1) | bit, QUOTIENT_BITS)

    def accept(self, up, step):
        if up:
            self.sum_up += step
            self.count_up += 1
        else:
            self.sum_down += step
            self.count_down += 1

    def queue_step(self, jump, candidate, step, last_sample):
        """Hold each candidate step for JUMP_GUARD edges, newest first, and drop the queue at a jump.

        A jump also blocks the candidates of the next JUMP_GUARD edges. The steps still queued after the second
        phase's last sample are accepted."""
        if jump:
            self.queue = []
            self.blocked = JUMP_GUARD
        else:
            self.queue = [(self.state == UP, step) if candidate else None] + self.queue
            leaving = self.queue if last_sample else self.queue[JUMP_GUARD:]
            self.queue = self.queue[:JUMP_GUARD]
            for entry in leaving:
                if entry is not None:
                    self.accept(*entry)
            self.blocked = max(0, self.blocked - 1)
        if last_sample:
            self.queue = []
            self.blocked = 0

    def falling(self, start, d, d_valid, kp_nominal, ki_nominal, slope_nominal):
        """Register one falling edge and return the outputs after it."""
        if not D_MIN <= d <= D_MAX:
            raise ValueError(f"D {d} does not fit the 10-bit input")

        # Watch every step of the attempt for a jump, and offer the steps between used samples
        sampling = self.state in (UP, DOWN)
        sample_used = sampling and self.cycle >= self.settle_samples and bool(d_valid)
        step = d - self.previous
        jump = sampling and bool(d_valid) and self.previous_valid and abs(step) > JUMP_LIMIT
        candidate = sample_used and self.previous_used and not jump and self.blocked == 0
        second = UP if self.down_first else DOWN
        last_sample = self.state == second and self.cycle == self.phase_cycles - 1
        check = check_attempt(self.sum_up, self.count_up, self.sum_down, self.count_down)

        divided = self.iteration == 0
        slope_result = SLOPE_MAX if self.overflow else min(SLOPE_MAX, self.rounded())
        ratio_result = RATIO_MAX if self.overflow else max(RATIO_MIN, min(RATIO_MAX, self.rounded()))

        # Load or step the divider
        if self.state == CHECK and check.passed:
            self.load_divider(check.spread << 3, self.count_up * self.count_down)
        elif self.state == DIVIDE_SLOPE and divided:
            self.load_divider((slope_nominal * self.count_up * self.count_down) << 5, self.spread)
        elif self.state in (DIVIDE_SLOPE, DIVIDE_RATIO) and not divided:
            self.step_divider()

        self.done = False
        if start:
            self.state = UP
            self.cycle = 0
            self.previous_valid = False
            self.previous_used = False
            self.queue = []
            self.blocked = 0
            self.sum_up = self.sum_down = self.count_up = self.count_down = 0
            self.busy = True
            self.word_offset = OFFSET_STEP
            self.attempts = 1
            self.down_first = False
            self.fault = False
        elif sampling:
            self.queue_step(jump, candidate, step, last_sample)
            self.previous = d
            self.previous_valid = bool(d_valid)
            self.previous_used = sample_used

            # Turn the offset at the end of each phase
            if self.cycle == self.phase_cycles - 1:
                self.cycle = 0
                self.previous_used = False
                if self.state != second:
                    self.state = second
                    self.word_offset = OFFSET_STEP if second == UP else -OFFSET_STEP
                else:
                    self.state = CHECK
                    self.word_offset = 0
                    self.previous_valid = False
            else:
                self.cycle += 1
        elif self.state == CHECK:
            if check.passed:
                self.spread = check.spread
                self.state = DIVIDE_SLOPE
            elif self.attempts == MAX_ATTEMPTS:
                self.state = IDLE
                self.calibrated = False
                self.ratio = RATIO_UNITY
                self.busy = False
                self.done = True
                self.fault = True
            else:
                self.down_first = not self.down_first
                self.state = DOWN if self.down_first else UP
                self.sum_up = self.sum_down = self.count_up = self.count_down = 0
                self.word_offset = -OFFSET_STEP if self.down_first else OFFSET_STEP
                self.attempts += 1
        elif self.state == DIVIDE_SLOPE and divided:
            self.slope_measured = slope_result
            self.state = DIVIDE_RATIO
        elif self.state == DIVIDE_RATIO and divided:
            self.state = IDLE
            self.calibrated = True
            self.ratio = ratio_result
            self.busy = False
            self.done = True
        return self.outputs(kp_nominal, ki_nominal, slope_nominal)
