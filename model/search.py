# Band search and loss-of-lock monitor
import dataclasses

TARGET = 256
COUNT_MASK = 4095
BAND_MAX = 63
FINE_MID = 2048
FINE_FAST = 0
FINE_SLOW = 4095
LAST_OF_RUN = 3

IDLE, SEARCH, NEIGHBOURS, DECIDE, EXTRA, CHECK, RAIL, FINE = range(8)


def distance(count):
    return abs(count - TARGET)


def _check_count(count, name="count"):
    if not 0 <= count <= COUNT_MASK:
        raise ValueError(f"{name} {count} does not fit 12 bits")


@dataclasses.dataclass(frozen=True)
class SearchOutputs:
    window_start: bool
    band: int
    fine_word: int
    busy: bool
    done: bool
    cal_error: bool
    count_kept: int
    count_below: int
    count_above: int


@dataclasses.dataclass
class BandSearch:
    """`rtl/band_search.sv`, one call of `falling` a falling clk_ref edge."""
    state: int = IDLE
    bit_index: int = 0
    result: int = 0
    kept_band: int = 32
    band: int = 32
    fine_word: int = FINE_MID
    window_start: bool = False
    busy: bool = False
    done: bool = False
    cal_error: bool = False
    count_kept: int = 0
    count_below: int = 0
    count_above: int = 0

    @classmethod
    def after_reset(cls, reset_band=32):
        return cls(kept_band=reset_band, band=reset_band)

    def outputs(self):
        return SearchOutputs(self.window_start, self.band, self.fine_word, self.busy, self.done, self.cal_error,
                             self.count_kept, self.count_below, self.count_above)

    def _launch(self, band):
        self.band = band
        self.window_start = True

    def _finish(self):
        self.busy = False
        self.done = True
        self.state = IDLE

    def _decide(self):
        result = self.result
        below, kept, above = (distance(value) for value in (self.count_below, self.count_kept, self.count_above))
        keep_below = result != 0 and below <= kept and (result == BAND_MAX or below <= above)
        keep_above = not keep_below and result != BAND_MAX and above < kept

        # Shift the counts so they name the kept band and its neighbours
        if keep_below:
            self.kept_band = result - 1
            self.count_kept, self.count_above = self.count_below, self.count_kept
            if result == 1:
                self.band = 0
                self.state = CHECK
            else:
                self._launch(result - 2)
                self.state = EXTRA
        elif keep_above:
            self.kept_band = result + 1
            self.count_kept, self.count_below = self.count_above, self.count_kept
            if result == BAND_MAX - 1:
                self.band = BAND_MAX
                self.state = CHECK
            else:
                self._launch(result + 2)
                self.state = EXTRA
        else:
            self.kept_band = result
            self.band = result
            if result == 0:
                self.count_below = self.count_kept
            if result == BAND_MAX:
                self.count_above = self.count_kept
            self.state = CHECK

    def falling(self, start, count, count_valid):
        """Register one falling edge and return the outputs after it."""
        _check_count(count)
        taken = count_valid and not self.window_start
        self.window_start = False
        self.done = False

        if start:
            self.state = SEARCH
            self.bit_index = 5
            self.result = 0
            self.fine_word = FINE_MID
            self._launch(32)
            self.busy = True
            self.cal_error = False
            return self.outputs()

        if self.state == SEARCH and taken:
            result_next = self.band if count <= TARGET else self.result
            self.result = result_next
            if self.bit_index == 0:
                self.state = NEIGHBOURS
                self._launch(max(result_next - 1, 0))
            else:
                self.bit_index -= 1
                self._launch(result_next | (1 << self.bit_index))
        elif self.state == NEIGHBOURS and taken:
            if self.band < self.result:
                self.count_below = count
                self._launch(self.result)
            elif self.band == self.result:
                self.count_kept = count
                if self.result == BAND_MAX:
                    self.state = DECIDE
                else:
                    self._launch(self.result + 1)
            else:
                self.count_above = count
                self.state = DECIDE
        elif self.state == DECIDE:
            self._decide()
        elif self.state == EXTRA and taken:
            if self.band < self.kept_band:
                self.count_below = count
            else:
                self.count_above = count
            self.band = self.kept_band
            self.state = CHECK
        elif self.state == CHECK:
            if self.kept_band == BAND_MAX and self.count_kept < TARGET:
                self.fine_word = FINE_FAST
                self.window_start = True
                self.state = RAIL
            elif self.kept_band == 0 and self.count_kept > TARGET:
                self.fine_word = FINE_SLOW
                self.window_start = True
                self.state = RAIL
            else:
                self._finish()
        elif self.state == RAIL and taken:
            # No band reaches the target, or the word lies between mid-code and the rail and is searched for
            if (count < TARGET) if self.fine_word == FINE_FAST else (count > TARGET):
                self.cal_error = True
                self.fine_word = FINE_MID
                self._finish()
            else:
                self.bit_index = 5
                self.fine_word = 1024 if self.fine_word == FINE_FAST else 3072
                self.window_start = True
                self.state = FINE
        elif self.state == FINE and taken:
            bit = 32 << self.bit_index
            kept = self.fine_word if count >= TARGET else self.fine_word & ~bit
            if self.bit_index == 0:
                self.fine_word = kept | 16
                self._finish()
            else:
                self.bit_index -= 1
                self.fine_word = kept | (bit >> 1)
                self.window_start = True
        return self.outputs()


@dataclasses.dataclass(frozen=True)
class LossOfLockOutputs:
    window_start: bool
    lol: bool
    lol_seen: bool


@dataclasses.dataclass
class LossOfLock:
    """`rtl/lol_detect.sv`, one call of `falling` a falling clk_ref edge."""
    waiting: bool = False
    clean: bool = False
    run: int = 0
    window_start: bool = False
    lol: bool = False
    lol_seen: bool = False

    @classmethod
    def after_reset(cls):
        return cls()

    def outputs(self):
        return LossOfLockOutputs(self.window_start, self.lol, self.lol_seen)

    def falling(self, enable, hold, exhausted, count, count_valid, spacing):
        """Register one falling edge and return the outputs after it."""
        _check_count(count)
        _check_count(spacing, "spacing")
        if not enable:
            self.waiting = self.clean = self.window_start = self.lol = self.lol_seen = False
            self.run = 0
            return self.outputs()

        taken = self.waiting and count_valid and not self.window_start
        excused = hold or not exhausted
        far = distance(count) > spacing
        clean = self.clean
        self.window_start = False
        self.lol = False

        # Windows back to back
        if not self.waiting or taken:
            self.waiting = True
            self.window_start = True
            self.clean = not excused
        else:
            self.clean = clean and not excused

        # Count off-frequency windows in a row
        if taken:
            if clean and not excused and far:
                if self.run == LAST_OF_RUN:
                    self.lol = self.lol_seen = True
                    self.run = 0
                else:
                    self.run += 1
            else:
                self.run = 0
        return self.outputs()
