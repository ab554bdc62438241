# Duty-cycle search and tracking
import dataclasses
import typing

CODE_MAX = 63
FIRST_TRIAL = 32
RESET_CODE = 32
BITS = 6

# Window of the search and of each tracking decision, in reference cycles
WINDOW = 64
COMPARE_FIRST = 40
# Tracking decides in the last of this many windows
TRACK_WINDOWS = 64
TRACK_PERIOD = WINDOW * TRACK_WINDOWS


class DutyOutputs(typing.NamedTuple):
    duty: int
    dcc_az: bool
    busy: bool
    done: bool


def search_result(high_at):
    """The code that a search without disturbances settles on, `high_at(code)` being dcc_high at a trial."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if not high_at(trial):
            code = trial
    return code


@dataclasses.dataclass
class DutySearch:
    """`rtl/duty_search.sv`, one call of `falling` a falling clk_ref edge."""
    duty: int = RESET_CODE
    dcc_az: bool = False
    searching: bool = False
    finishing: bool = False
    done: bool = False
    bit_index: int = 0
    trial: int = FIRST_TRIAL
    window: int = 0
    interval: int = 0
    disturbed_seen: bool = False
    high_sync: tuple = (False, False)

    @classmethod
    def after_reset(cls, reset_code=RESET_CODE):
        if not 0 <= reset_code <= CODE_MAX:
            raise ValueError(f"duty code {reset_code} outside 0 to {CODE_MAX}")
        return cls(duty=reset_code)

    @property
    def busy(self):
        return self.searching or self.finishing

    def outputs(self):
        return DutyOutputs(self.duty, self.dcc_az, self.busy, self.done)

    def falling(self, start, track, load, load_code, slow, hold, dcc_high):
        """Register one falling edge and return the outputs after it. `dcc_high` is the comparator's level at the
        edge, which passes the two-flop synchroniser."""
        if not 0 <= load_code <= CODE_MAX:
            raise ValueError(f"duty code {load_code} outside 0 to {CODE_MAX}")
        start, track, load = bool(start), bool(track), bool(load)

        # Decide this edge from the registers before it
        high = self.high_sync[1]
        disturbed = self.disturbed_seen or bool(slow) or bool(hold)
        window_end = self.window == WINDOW - 1
        deciding = window_end and (self.searching or (track and not self.finishing
                                                      and self.interval == TRACK_WINDOWS - 1))
        mask = 1 << self.bit_index
        trial_kept = self.trial & ~mask if high else self.trial
        walked = self.duty + (self.duty < self.trial) - (self.duty > self.trial)

        duty, trial, bit_index = self.duty, self.trial, self.bit_index
        window, interval = self.window, self.interval
        searching, finishing, done, seen = self.searching, self.finishing, False, self.disturbed_seen
        if load:
            duty, searching, finishing, window, interval, seen = load_code, False, False, 0, 0, False
        elif start:
            searching, finishing, bit_index, trial = True, False, BITS - 1, FIRST_TRIAL
            window, interval, seen = 0, 0, False
        elif self.searching:
            duty = walked
            window = 0 if window_end else self.window + 1
            seen = False if window_end else disturbed

            # Repeat a disturbed decision with the same trial
            if window_end and not disturbed:
                if self.bit_index == 0:
                    searching, finishing, trial = False, True, trial_kept
                else:
                    bit_index = self.bit_index - 1
                    trial = trial_kept | mask >> 1
        elif self.finishing:
            duty = walked
            if self.duty == self.trial:
                finishing, done = False, True
        elif track:
            window = 0 if window_end else self.window + 1
            interval = (self.interval + 1) % TRACK_WINDOWS if window_end else self.interval
            if deciding:
                seen = False
                if not disturbed:
                    if high and self.duty != 0:
                        duty = self.duty - 1
                    elif not high and self.duty != CODE_MAX:
                        duty = self.duty + 1
            elif self.interval == TRACK_WINDOWS - 1:
                seen = disturbed
        else:
            window, interval, seen = 0, 0, False

        self.high_sync = (bool(dcc_high), self.high_sync[0])
        self.duty, self.trial, self.bit_index = duty, trial, bit_index
        self.window, self.interval = window, interval
        self.searching, self.finishing, self.done, self.disturbed_seen = searching, finishing, done, seen

        # Auto-zero in the first 40 cycles of a window that decides
        self.dcc_az = ((searching or (track and not finishing and interval == TRACK_WINDOWS - 1))
                       and window < COMPARE_FIRST)
        return self.outputs()
