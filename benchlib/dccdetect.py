# Duty-cycle detector threshold
from pathlib import Path

import numpy as np

from benchlib import measure
from benchlib import spicerun

# The logic holds az for 32 ns. The run starts its filters at their settled voltages, so 8 ns suffice here.
AZ_SECONDS = 8e-9
# Duty at clk_tile rises from LOW_PCT to HIGH_PCT and falls back, slowly against the filters
LOW_PCT = 46.0
HIGH_PCT = 54.0
RAMP_START_SECONDS = 0.0
RAMP_SECONDS = 40e-9
SOURCE_EDGE_SECONDS = 20e-12
MAX_STEP = "5p"
TRAN_OPTIONS = "method=trap"
TILE_FARADS = "50f"
# A flip that comes this soon after az falls may still be the comparator settling
SETTLE_SECONDS = 2e-9
# Per-period duties within this distance of a flip are fitted with a line
FIT_SECONDS = 4e-9
# The filtered reference must lie this close to vdd/2 when az falls
REFERENCE_VOLTS = 0.2e-3


class DetectError(measure.MeasureError):
    pass


def ramp_duty(moment):
    """The source's duty in % at a moment: flat, up across 50 %, then down again."""
    moment = np.asarray(moment, dtype=float)
    rise = LOW_PCT + (HIGH_PCT - LOW_PCT) * (moment - RAMP_START_SECONDS) / RAMP_SECONDS
    fall = HIGH_PCT - (HIGH_PCT - LOW_PCT) * (moment - RAMP_START_SECONDS - RAMP_SECONDS) / RAMP_SECONDS
    return np.where(moment < RAMP_START_SECONDS, LOW_PCT,
                    np.where(moment < RAMP_START_SECONDS + RAMP_SECONDS, rise, np.maximum(fall, LOW_PCT)))


def stop_seconds():
    return RAMP_START_SECONDS + 2 * RAMP_SECONDS


def source_pwl(frequency, vdd):
    """PWL points of the clock source: one rising and one falling edge a period, the duty from ramp_duty."""
    if frequency <= 0:
        raise DetectError("the clock frequency must be positive")
    period = 1.0 / frequency
    count = int(np.ceil(stop_seconds() / period)) + 1
    points = []
    for index in range(count):
        start = index * period
        high = ramp_duty(start + 0.5 * period) / 100 * period
        points += [(start, 0.0), (start + SOURCE_EDGE_SECONDS, vdd),
                   (start + high, vdd), (start + high + SOURCE_EDGE_SECONDS, 0.0)]
    return " ".join(f"{moment:.6e} {value:.4g}" for moment, value in points)


def body(frequency, vdd):
    """Clock source, the spine's last repeater pair and segment, the tile load and the detector."""
    az_points = f"0 0 {AZ_SECONDS:.4e} 0 {AZ_SECONDS + 20e-12:.4e} {vdd:.4g}"
    low = LOW_PCT / 100 * vdd
    return f"""
Vdd vdd 0 {{vdd}}
Vsrc src 0 PWL({source_pwl(frequency, vdd)})
Vaz az_src 0 PWL({az_points})
xrep3 src rep3_out vdd 0 spine_rep
Rseg4a rep3_out seg4_1 {{125/3*rscale}}
Rseg4b seg4_1 seg4_2 {{125/3*rscale}}
Rseg4c seg4_2 rep4_in {{125/3*rscale}}
Cseg4a rep3_out 0 {{62.5e-15/6*cscale}}
Cseg4b seg4_1 0 {{62.5e-15/3*cscale}}
Cseg4c seg4_2 0 {{62.5e-15/3*cscale}}
Cseg4d rep4_in 0 {{62.5e-15/6*cscale}}
xrep4 rep4_in clk_tile vdd 0 spine_rep
Ctile clk_tile 0 {{{TILE_FARADS}*cscale}}
xaz az_src az vdd 0 az_driver
xdet clk_tile az dcc_high vdd 0 dcc_detect
Cload dcc_high 0 {{1f*cscale}}
.subckt az_driver in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2
Nn out in vss vss nmos_rvt l=20n nfin=2
.ends
* Start the operating point from the clock's low state and the comparator at its trip points: with some seeds
* gmin stepping otherwise lands on a false state of xrep3 or of the comparator
.nodeset v(rep3_out)={vdd:.4g} v(rep4_in)={vdd:.4g} v(clk_tile)=0 v(az)={vdd:.4g}
.nodeset v(xdet.x1p)={vdd / 2:.4g} v(xdet.y1p)={vdd / 2:.4g} v(xdet.x1n)={vdd / 2:.4g} v(xdet.y1n)={vdd / 2:.4g}
.nodeset v(xdet.x2a)={vdd / 2:.4g} v(xdet.x2b)={vdd / 2:.4g} v(xdet.cinp)={vdd / 2:.4g}
.nodeset v(xdet.hold)={vdd:.4g} v(xdet.sel)={vdd:.4g} v(xdet.hold_b)=0 v(xdet.sel_b)=0
.ic v(xdet.fc1)={low:.4g} v(xdet.fc2)={low:.4g} v(xdet.fr1)={vdd / 2:.4g} v(xdet.fr2)={vdd / 2:.4g}
.option {TRAN_OPTIONS}
{spicerun.control(f"tran {MAX_STEP} {stop_seconds():.4e} 0 {MAX_STEP}",
                  "wrdata detect.txt v(clk_tile) v(dcc_high) v(xdet.fr2)")}
"""


def period_duties(time, clock_wave, vdd):
    """Centre time and duty in % of every whole period of the clock, rising edge to rising edge."""
    rises = measure.crossings(time, clock_wave, 0.5 * vdd, "rise")
    falls = measure.crossings(time, clock_wave, 0.5 * vdd, "fall")
    if rises.size < 3:
        raise DetectError("fewer than two whole clock periods at clk_tile")
    centres, duties = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise DetectError("a clock period at clk_tile holds no single falling edge")
        centres.append(0.5 * (first + second))
        duties.append(100.0 * (inside[0] - first) / (second - first))
    return np.array(centres), np.array(duties)


def duty_at(centres, duties, moment, begin, end):
    """Duty at a moment from a line through the period duties near it, within one ramp [begin, end]."""
    near = (np.abs(centres - moment) <= FIT_SECONDS) & (centres >= begin) & (centres <= end)
    if near.sum() < 4:
        raise DetectError(f"too few clock periods near {moment * 1e9:.2f} ns to read the duty")
    slope, offset = np.polyfit(centres[near] - moment, duties[near], 1)
    return float(offset)


def flip_threshold(time, clock_wave, decision, vdd, compare_start=None):
    """Detector threshold in % from one auto-zero and one up-and-down compare.

    dcc_high must rise once while the duty rises and fall once while it falls. Each flip lags the
    duty by the same filter delay, so the threshold is the mean of the duties at the two flips,
    and half their difference is the lag."""
    time, clock_wave, decision = (np.asarray(values, dtype=float) for values in (time, clock_wave, decision))
    if time.ndim != 1 or clock_wave.shape != time.shape or decision.shape != time.shape:
        raise DetectError("time, clk_tile and dcc_high must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(clock_wave)) and np.all(np.isfinite(decision))):
        raise DetectError("a waveform holds a value that is not finite")
    if not np.isfinite(vdd) or vdd <= 0:
        raise DetectError("the supply must be a positive voltage")
    compare_start = AZ_SECONDS if compare_start is None else compare_start
    later = time >= compare_start + SETTLE_SECONDS
    if later.sum() < 2:
        raise DetectError("the run ends before the compare")
    if decision[later][0] > 0.5 * vdd:
        raise DetectError("dcc_high is high at the start of the compare, below 50 % duty")
    rises = measure.crossings(time[later], decision[later], 0.5 * vdd, "rise")
    falls = measure.crossings(time[later], decision[later], 0.5 * vdd, "fall")
    peak = RAMP_START_SECONDS + RAMP_SECONDS
    if rises.size == 0:
        raise DetectError("dcc_high never rose while the duty rose: the threshold lies outside the sweep")
    if falls.size == 0:
        raise DetectError("dcc_high never fell while the duty fell")
    if rises.size != 1 or falls.size != 1:
        raise DetectError(f"dcc_high rose {rises.size} and fell {falls.size} times, not once each")
    if falls[0] < rises[0]:
        raise DetectError("dcc_high fell before it rose: the detector's sign is swapped")
    if rises[0] > peak + RAMP_SECONDS / 2:
        raise DetectError("dcc_high rose after the duty had turned down")
    centres, duties = period_duties(time, clock_wave, vdd)
    up = duty_at(centres, duties, rises[0], RAMP_START_SECONDS, peak)
    down = duty_at(centres, duties, falls[0], peak, peak + RAMP_SECONDS)
    return {"threshold_pct": 0.5 * (up + down), "lag_pct": 0.5 * (up - down),
            "up_pct": up, "down_pct": down, "rise_s": float(rises[0]), "fall_s": float(falls[0])}


def check_reference(time, reference, vdd, moment=None):
    """Fail unless the filtered reference has settled at vdd/2 by the end of auto-zero."""
    moment = AZ_SECONDS if moment is None else moment
    time, reference = (np.asarray(values, dtype=float) for values in (time, reference))
    if time.ndim != 1 or reference.shape != time.shape or time.size < 2:
        raise DetectError("the reference waveform must be one-dimensional and as long as its time axis")
    if not (time[0] <= moment <= time[-1]):
        raise DetectError("the run does not reach the end of auto-zero")
    error = float(np.interp(moment, time, reference)) - 0.5 * vdd
    if not np.isfinite(error) or abs(error) > REFERENCE_VOLTS:
        raise DetectError(f"the filtered reference lies {error * 1e3:.2f} mV from vdd/2 when az falls")
    return error


def threshold(frequency, seed=None, folder=None, name=None):
    """Run one auto-zero and compare at a clock frequency; seed adds threshold mismatch."""
    vdd = spicerun.corner()["vdd"]
    folder = Path(folder) if folder else spicerun.workdir()
    name = name or f"detect_{frequency / 1e9:g}ghz" + (f"_seed{seed}" if seed is not None else "")
    text = spicerun.deck(f"duty detector threshold {name}", body(frequency, vdd),
                         mismatch=seed is not None, seed=seed)
    spicerun.run(name, text, folder / name)
    time, (clock_wave, decision, reference) = spicerun.read_table(folder / name / "detect.txt", columns=3)
    check_reference(time, reference, vdd)
    return flip_threshold(time, clock_wave, decision, vdd)


def residual(thresholds):
    """Largest distance of any threshold from 50 %, in % of duty."""
    values = np.asarray(list(thresholds), dtype=float)
    if values.size == 0:
        raise DetectError("no thresholds to judge")
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(values >= 100):
        raise DetectError("a threshold is not a percentage")
    return float(np.max(np.abs(values - 50.0)))
