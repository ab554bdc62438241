# Droop hold and band re-centring
import dataclasses

SPAN = 704
HALF = 352
D_MIN = -512
D_MAX = 511
FINE_WORD_MAX = 4095
BAND_MAX = 63

HOLD_CYCLES = 500
# The filter's moves before the rise reach D over the next samples, and together read short of the droop until
# the restored word arrives, so a normal pair ends hold only from the eighth edge after the rise on
HOLD_SETTLE_CYCLES = 8
FLOOR_DELAY = 4
CALM_SAMPLES = 16
DIVIDE_STEPS = 18
QUOTIENT_MASK = (1 << DIVIDE_STEPS) - 1
ROUND_HALF = 256
WINDOW_SAMPLES = 256
OFFSET_MAX = 4095
GENTLE_WINDOWS = 4

# 123/1024 is 0.1201 of Ts/Tst, and 524/128 is 4.094 for 0.4 x 0.32 x 32, a floor 0.4 % above the held frequency
THRESHOLD_FACTOR = 123
STEP_FACTOR = 524
# At least 2c/Tst + 1 codes (Q.4), as a Stop within the Stop window c after Start leaves a cycle up to 2c/Tst short
STOPLESS_MARGIN = 192

LOW_BELOW = 512
HIGH_FROM = 3584
DWELL_CYCLES = 64


def step_in_cycle(current, previous, dfull):
    """D[k] - D[k-1] in Q.4 codes, with a wrap of Tin (a move of 2 Ts/Tst) taken out, dfull being Ts/Tst in Q.4."""
    step = (current - previous) << 4
    if step > dfull:
        step -= 2 * dfull
    elif step < -dfull:
        step += 2 * dfull
    return step


def loop_rise(slope, word_change):
    """S dw / 512 in Q.4 codes, rounded to nearest with ties upward."""
    return (slope * word_change + ROUND_HALF) >> 9


def threshold(dfull):
    return (dfull * THRESHOLD_FACTOR) >> 10


def scaled_dividend(dfull):
    return (dfull * STEP_FACTOR) >> 7


def floor_step(dfull, slope):
    """W1, the fine-word step of a 0.4 % frequency change in Q7.5, as the divider leaves it."""
    if slope == 0:
        return FINE_WORD_MAX
    return min(FINE_WORD_MAX, scaled_dividend(dfull) // slope)


@dataclasses.dataclass
class DroopHold:
    """`rtl/droop_hold.sv`, one call of `falling` a falling clk_ref edge."""
    d_last: int = 0
    have_last: bool = False
    word_last: int = 0
    word_before: int = 0
    word_third: int = 0
    word_fourth: int = 0
    held_word: int = 0
    restore: bool = False
    restore_word: int = 0
    release_count: int = 0
    hold: bool = False
    slow_last: bool = False
    stopless_last: bool = False
    stopless_second: bool = False
    slow_sample: bool = False
    kept_floor: bool = False
    normal_last: bool = False
    blocked: bool = False
    hold_cycles: int = 0
    floor_active: bool = False
    calm_count: int = 0
    armed_last: bool = False
    dfull_seen: int = 0
    slope_seen: int = 0
    divide_count: int = 0
    remainder: int = 0
    quotient: int = 0
    floor_step: int = 0
    after_time_out: bool = False
    lagging: bool = False
    freeing: bool = False
    floor_offset: int = 0
    window_count: int = 0
    window_sum: int = 0
    lag_windows: int = 0
    leading: bool = False
    lead_freeing: bool = False

    @classmethod
    def after_reset(cls):
        return cls()

    @property
    def word_floor(self):
        return max(0, self.held_word - self.floor_step - self.floor_offset)

    @property
    def pinned(self):
        """The filter rests at the floor while the clock lags behind it, or at its word after a lead."""
        return (self.floor_active and self.lagging) or self.leading

    def floor_move(self, window_sum, dfull):
        """The floor's move after a window that lagged: W1/8 for the first four, so that a droop of 5 us ends
        well under 1 % fast, then up to 4 W1 where the window's lag is at least twice the move, and W1/4 below."""
        step = self.floor_step
        if self.lag_windows < GENTLE_WINDOWS:
            return step >> 3
        for shift, move in ((5, step << 2), (4, step << 1), (3, step), (2, step >> 1)):
            if window_sum >= dfull << shift:
                return move
        return step >> 2

    def lead_move(self, window_sum, dfull):
        """The word's move toward a slower clock after a window that led: up to 4 W1 where the lead is at least
        four times the move, and W1/4 below a lead of 0.78 %."""
        step = self.floor_step
        for shift, move in ((5, step << 2), (4, step << 1), (3, step), (2, step >> 1)):
            if -window_sum >= dfull << shift:
                return move
        return step >> 2

    def droop_step(self, delta, slope):
        """Delta_droop in Q.4 codes for the phase step `delta` of a sample, less the rise of the word change of three
        edges before, the one that has reached this sample's D."""
        return delta - loop_rise(slope, self.word_third - self.word_fourth)

    def falling(self, armed, d, d_valid, withhold, fine_word, dfull, slope, e_small, shift=0, band_step=0,
                dtarget=0):
        """Register one falling edge and return (hold, floor_active, word_floor) after it; `restore`,
        `restore_word`, `pinned` and `slow_sample` are left on the object. `shift` is +1 or -1 on the edge where
        band re-centring moves the band up or down and the word with it by `band_step`."""
        if not D_MIN <= d <= D_MAX:
            raise ValueError(f"D {d} does not fit the 10-bit input")
        if not (0 <= fine_word <= FINE_WORD_MAX and 0 <= dfull < 1 << 14 and 0 <= slope < 1 << 12
                and 0 <= band_step <= FINE_WORD_MAX):
            raise ValueError("a word does not fit its port")
        if shift not in (-1, 0, 1):
            raise ValueError("shift is -1, 0 or +1")
        if not -(1 << 15) <= dtarget < 1 << 15:
            raise ValueError("Dtarget does not fit 16 bits")
        armed, d_valid, withhold, e_small = bool(armed), bool(d_valid), bool(withhold), bool(e_small)

        # Decide on this sample
        accepted = d_valid and not withhold
        decision = accepted and self.have_last
        # A cycle with no Stop reads D at Ts/Tst and splits a slow step in two, so it and the two cycles after are
        # slow when D was rising into it. The second one after reads short by as much as a Stop within the Stop
        # window took off the cycle with no Stop.
        delta = step_in_cycle(d, self.d_last, dfull)
        stopless = (accepted and self.have_last and dfull > STOPLESS_MARGIN
                    and (d << 4) >= dfull - STOPLESS_MARGIN and delta >= 0)
        slow = (self.droop_step(delta, slope) > threshold(dfull) or stopless or self.stopless_last
                or self.stopless_second)
        releasing = self.release_count != 0
        hold_rises = (armed and not self.hold and decision and slow and self.slow_last and not self.blocked
                      and not self.pinned)
        timed_out = self.hold and not releasing and self.hold_cycles == HOLD_CYCLES - 1
        normal_pair = decision and not slow and self.normal_last
        settled = self.hold_cycles >= HOLD_SETTLE_CYCLES
        hold_ends = self.hold and not releasing and ((normal_pair and settled) or timed_out)
        hold = self.hold
        window_ends = (armed and not self.hold and not releasing and decision
                       and self.window_count == WINDOW_SAMPLES - 1)
        window_sum = self.window_sum + delta
        # A freed word that rests on its floor while the phase falls over a quarter of Ts behind the lock point lags
        # as well, or a clock just under the quarter-Ts step a window would stay clamped there until Tin wraps
        stalled = not self.lagging and fine_word <= self.word_floor and (d << 4) - dtarget > dfull >> 1
        lags = window_ends and self.floor_active and (window_sum > dfull >> 1 or stalled)
        # A lead pins the word, and once pinned so every window that leads by over a quarter of Ts moves it on
        leads = window_ends and window_sum < (-(dfull >> 1) if self.leading else -(dfull << 3))
        pin_starts = armed and releasing and self.release_count == 1 and self.after_time_out
        offset = min(OFFSET_MAX, self.floor_offset + self.floor_move(window_sum, dfull)) if lags else self.floor_offset
        floor_nudges = (window_ends and self.floor_active and not lags and not leads and self.lagging
                        and not self.freeing and not e_small and not self.leading)
        lead_nudges = window_ends and self.leading and not leads and not self.lead_freeing and not e_small
        nudges = floor_nudges or lead_nudges
        late = (d << 4) > dtarget
        held_word = self.held_word
        if shift > 0:
            held_word = min(FINE_WORD_MAX, held_word + band_step)
        elif shift < 0:
            held_word = max(0, held_word - band_step)
        floor_word = max(0, held_word - self.floor_step - offset)

        # Keep the sample and the words, and the word to go back to
        self.have_last = accepted
        self.slow_sample = decision and slow
        if accepted:
            self.d_last = d
            self.stopless_second = self.stopless_last
            self.stopless_last = stopless
        self.restore = hold_rises or pin_starts or lags or leads or nudges
        if hold_rises:
            self.restore_word = self.word_third
        elif pin_starts:
            self.restore_word = max(0, held_word - self.floor_step - (self.floor_offset if self.kept_floor else 0))
        elif lags:
            self.restore_word = floor_word
        elif leads:
            self.restore_word = min(FINE_WORD_MAX, fine_word + self.lead_move(window_sum, dfull))
        elif nudges:
            # Move the phase toward the lock point at 0.2 %, so the word is freed at a small error
            half = self.floor_step >> 1
            base = fine_word if self.leading else floor_word
            self.restore_word = max(0, base - half) if late else min(FINE_WORD_MAX, base + half)
        self.word_fourth = self.word_third
        self.word_third = self.word_before
        self.word_before = self.word_last
        self.word_last = fine_word
        self.held_word = fine_word if hold and not self.kept_floor else held_word

        # Hold, release and floor
        if not armed:
            self.hold = self.slow_last = self.normal_last = self.blocked = self.floor_active = False
            self.hold_cycles = self.release_count = self.calm_count = 0
            self.after_time_out = self.lagging = self.freeing = self.kept_floor = False
            self.floor_offset = self.window_count = self.window_sum = self.lag_windows = 0
            self.leading = self.lead_freeing = False
        else:
            self.slow_last = decision and slow
            self.normal_last = decision and not slow
            if hold_rises:
                # A droop during the floor of an earlier one keeps that floor, so floors never stack
                self.hold = True
                self.hold_cycles = 0
                self.kept_floor = self.floor_active
                self.floor_active = False
                self.calm_count = 0
            elif hold_ends:
                self.release_count = FLOOR_DELAY
                self.after_time_out = timed_out
            elif releasing:
                self.release_count -= 1
                if self.release_count == 0:
                    self.hold = False
                    self.floor_active = True
                    self.lagging = self.after_time_out
                    self.freeing = False
                    # A short hold on a kept floor leaves its window running, or a slow clock that wraps Tin every
                    # few tens of cycles would restart it at every wrap and the floor could never move
                    if not self.kept_floor or self.after_time_out:
                        self.window_count = self.window_sum = 0
                    if not self.kept_floor:
                        self.floor_offset = self.lag_windows = 0
                    self.kept_floor = False
            elif hold:
                self.hold_cycles += 1
            else:
                # Sum the phase steps over windows of 256 samples
                if window_ends:
                    self.window_count = self.window_sum = 0
                elif decision:
                    self.window_count += 1
                    self.window_sum = window_sum

                # A window that no longer leads frees the word at the next small error, or at the end of the next
                if window_ends:
                    if leads:
                        self.leading, self.lead_freeing = True, False
                    elif self.leading and not self.lead_freeing and not e_small:
                        self.lead_freeing = True
                    else:
                        self.leading = self.lead_freeing = False
                elif self.leading and self.lead_freeing and accepted and e_small:
                    self.leading = self.lead_freeing = False

                # The floor stays while the clock lags, and moves on after each window that lagged
                if self.floor_active:
                    # A window that did not lag frees the word at the next small error, so the filter starts
                    # without a kick, or at the end of the window after
                    lagging = self.lagging
                    if window_ends:
                        # A nudge toward a faster clock takes the floor with it, so the freed filter is not clamped
                        # back to the slower word it left
                        if floor_nudges and late:
                            offset = min(OFFSET_MAX, self.floor_offset + (self.floor_step >> 1))
                        self.floor_offset = offset
                        if lags:
                            self.lagging, self.freeing = True, False
                            if self.lag_windows < GENTLE_WINDOWS:
                                self.lag_windows += 1
                        elif lagging and not self.freeing and not e_small:
                            self.freeing = True
                        else:
                            self.lagging = self.freeing = False
                    elif lagging and self.freeing and accepted and e_small:
                        self.lagging = self.freeing = False
                    if accepted:
                        if lagging or not e_small:
                            self.calm_count = 0
                        elif self.calm_count == CALM_SAMPLES - 1:
                            self.floor_active = False
                            self.calm_count = 0
                        else:
                            self.calm_count += 1
            if normal_pair:
                self.blocked = False
            elif timed_out:
                self.blocked = True

        # Divider
        start = (armed and not self.armed_last) or dfull != self.dfull_seen or slope != self.slope_seen
        self.armed_last = armed
        if start:
            self.dfull_seen = dfull
            self.slope_seen = slope
            self.quotient = scaled_dividend(dfull)
            self.remainder = 0
            self.divide_count = DIVIDE_STEPS
        elif self.divide_count:
            shifted = (self.remainder << 1) | (self.quotient >> (DIVIDE_STEPS - 1))
            bit = shifted >= self.slope_seen
            quotient = ((self.quotient << 1) & QUOTIENT_MASK) | int(bit)
            self.remainder = ((shifted - self.slope_seen) if bit else shifted) & FINE_WORD_MAX
            self.quotient = quotient
            self.divide_count -= 1
            if self.divide_count == 0:
                self.floor_step = min(FINE_WORD_MAX, quotient)

        return self.hold, self.floor_active, self.word_floor


@dataclasses.dataclass
class Recentre:
    """`rtl/recentre.sv`, one call of `falling` a falling clk_ref edge."""
    move: bool = False
    band_next: int = 0
    word_next: int = 0
    exhausted: bool = False
    side_high: bool = False
    dwell_count: int = 0

    @classmethod
    def after_reset(cls):
        return cls()

    def falling(self, enable, hold, fine_word, band, band_step):
        """Register one falling edge and return (move, band_next, word_next, exhausted) after it."""
        if not (0 <= fine_word <= FINE_WORD_MAX and 0 <= band <= BAND_MAX and 0 <= band_step <= FINE_WORD_MAX):
            raise ValueError("a word does not fit its port")
        enable, hold = bool(enable), bool(hold)

        # A high word is the slow rail, so the band steps down and the word with it
        word_high = fine_word >= HIGH_FROM
        word_low = fine_word < LOW_BELOW
        at_limit = (word_high and band == 0) or (word_low and band == BAND_MAX)
        counting = enable and not hold and not self.move and (word_high or word_low) and not at_limit

        self.move = False
        self.exhausted = enable and at_limit
        if not counting:
            self.dwell_count = 0
        elif self.dwell_count == 0 or self.side_high != word_high:
            self.dwell_count = 1
            self.side_high = word_high
        elif self.dwell_count == DWELL_CYCLES - 1:
            self.dwell_count = 0
            self.move = True
            if word_high:
                self.band_next = band - 1
                self.word_next = max(0, fine_word - band_step)
            else:
                self.band_next = band + 1
                self.word_next = min(FINE_WORD_MAX, fine_word + band_step)
        else:
            self.dwell_count += 1
        return self.move, self.band_next, self.word_next, self.exhausted
