# Logic bench cases of droops through a wrap of Tin
import dataclasses
import math

import numpy as np

from model.params import Corner

from . import cases
from .cases import Case, Verdict

HOLD_LENGTH = 2e-6
HOLD_BIT = cases.LOCK_BIT + 1

# A wrap must land within this of its target, and hold must rise within this many cycles of the droop
LANDING_TOLERANCE = 2e-12
RISE_CYCLES = 8


@dataclasses.dataclass(frozen=True)
class WrapDroop:
    """A droop that slows the clock by `slow` for 2 us from `begin`, during which a Stop lands `landing` after a
    Start."""
    name: str
    corner: str
    ratio: int
    begin: float
    slow: float
    landing: float
    duration: float

    def case(self):
        # Take the depth that slows the DCO by `slow` at the corner's supply sensitivity
        sensitivity = Corner.from_json(cases.ROOT / self.corner).oscillator.supply_sensitivity
        depth = 1 - (1 - self.slow) ** (1 / sensitivity)
        return Case(name=self.name, corner=self.corner, ratio=self.ratio, duration=self.duration, start_error=0.0,
                    check="droop_wrap", cold=True, droop=(self.begin, HOLD_LENGTH, depth))


# Each begin puts one wrap of the hold within 2 ps of its landing. The ff case lands inside that corner's 105 ps
# Stop window, where a stopless margin of 3 codes ended the hold
WRAPS = {wrap.name: wrap for wrap in [
    WrapDroop("droop_7pct_wrap20ps_tt", "tests/cases/logic_tt.json", 16, 18.00356e-6, 0.07, 20e-12, 30e-6),
    WrapDroop("droop_7pct_wrap60ps_tt", "tests/cases/logic_tt.json", 16, 18.00041e-6, 0.07, 60e-12, 30e-6),
    WrapDroop("droop_8pct_wrap20ps_ss", "tests/cases/logic_ss.json", 16, 24.00144e-6, 0.08, 20e-12, 36e-6),
    WrapDroop("droop_8pct_wrap60ps_ss", "tests/cases/logic_ss.json", 16, 24.002e-6, 0.08, 60e-12, 36e-6),
    WrapDroop("droop_7pct_wrap90ps_ff", "tests/cases/logic_ff.json", 16, 18.002e-6, 0.07, 90e-12, 40e-6),
]}

WRAP_CASES = {name: wrap.case() for name, wrap in WRAPS.items()}


def wraps(tin, period, first, end):
    """(cycle, landing) of each cycle from `first` to `end` that holds no Stop, the landing being how far after the
    next Start its Stop came."""
    found = []
    for cycle in range(first, min(end, len(tin))):
        if np.isfinite(tin[cycle]) and tin[cycle] >= period:
            found.append((cycle, float(tin[cycle] - period)))
    return found


def droop_wrap(setup, record, pins):
    """A droop held 2 us through a wrap of Tin that lands at its target: hold up from its rise until the supply
    returns, and the droop case's own checks, the output never above 1.01 N fref among them."""
    verdict = cases.droop(setup, record, pins)
    failures = [verdict.reason] if verdict.reason else []
    figures = dict(verdict.figures)
    wrap = WRAPS[setup.case.name]
    period = setup.corner.reference_period
    begin = int(math.ceil(wrap.begin / period))
    back = int(math.ceil((wrap.begin + HOLD_LENGTH) / period))
    status = np.asarray([-1 if word is None else word for word in pins.get("status_by_cycle", [])], dtype=int)
    if status.size <= back or np.any(status[begin:back + 1] < 0):
        failures.append("the status was not read through the droop")
        return Verdict(False, "; ".join(failures), figures)
    hold = status >> HOLD_BIT & 1

    # Find the hold's rise and the first cycle it fell
    risen = np.flatnonzero(hold[begin:back])
    if not risen.size or risen[0] > RISE_CYCLES:
        failures.append(f"hold did not rise within {RISE_CYCLES} cycles of the droop")
        return Verdict(False, "; ".join(failures), figures)
    rise = begin + int(risen[0])
    fallen = np.flatnonzero(hold[rise:] == 0)
    fall = rise + int(fallen[0]) if fallen.size else hold.size
    figures.update(hold_rise_cycle=rise, hold_fall_cycle=fall, supply_back_cycle=back,
                   hold_length_us=(fall - rise) * period * 1e6)
    if fall < back:
        failures.append(f"hold fell at cycle {fall}, {back - fall} cycles before the supply returned")

    # Check that a wrap inside the hold landed at its target
    landings = wraps(record.tin, period, rise, min(fall, back))
    figures["wraps_in_hold"] = len(landings)
    if landings:
        cycle, landing = min(landings, key=lambda item: abs(item[1] - wrap.landing))
        figures.update(wrap_cycle=cycle, wrap_landing_ps=landing * 1e12,
                       wrap_landings_ps=[round(value * 1e12, 1) for _, value in landings])
    if not landings or abs(figures["wrap_landing_ps"] * 1e-12 - wrap.landing) > LANDING_TOLERANCE:
        failures.append(f"no wrap in the hold landed within {LANDING_TOLERANCE * 1e12:.0f} ps of "
                        f"{wrap.landing * 1e12:.0f} ps after a Start")

    # Report the clock in the hold and the peak after it
    target = setup.case.ratio / period
    held = record.frequency[rise:min(fall, back)]
    if held.size:
        figures["held_slow_pct"] = 100 * float(1 - np.mean(held) / target)
    if fall < len(record.frequency):
        figures["peak_after_release_ratio"] = float(np.max(record.frequency[fall:]) / target)
    return Verdict(not failures, "; ".join(failures), figures)


WRAP_CHECKS = {"droop_wrap": droop_wrap}
