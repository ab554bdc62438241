# Oscillator code search
import dataclasses
import math

import numpy as np

from . import measure
from . import spicerun

TARGET = 4.0e9
BANDS = 64
FINE_CODES = 128
MID_CODE = 64
GAIN_SPAN = 8
SURVEY_BANDS = (12, 36, 63)
SURVEY_CODES = (48, 80)
RELEASE = 0.6e-9
TICKS = 3
SETTLE_TICKS = 8
MAX_STEP = "1p"
CODE_OHMS = 200
DUTY_BITS = 6
DUTY_CODE = 32

# A run stops once its last code is measured. Its time limit assumes no code runs slower than this,
# so a run whose oscillator has stopped still ends.
SLOWEST = 0.4e9

# DCO outputs into the spine and a stand-in for the divider inputs
SPINE_LOADS = """
xspine clk_spine clk_tile vdd_load 0 spine
Ctile clk_tile 0 {50f*cscale}
Cdivider clk_div 0 1f
"""
SPINE_LEVELS = ["dco.sp", "spine.sp"]

# The oscillator's loads in the closed loop
LOOP_LOADS = """
xspine clk_spine clk_tile vdd_load 0 spine
Ctile clk_tile 0 {50f*cscale}
xdivider clk_div 0 0 0 0 vdd_load stop vdd_load 0 div
xquarter clk_div clk_sd vdd_load 0 div4
"""
LOOP_LOAD_LEVELS = ["dco.sp", "spine.sp", "div.sp", "div4.sp"]


class TuneError(RuntimeError):
    pass


@dataclasses.dataclass
class LockCode:
    """A band and fractional fine code for a target frequency.

    gain_hz is the frequency change per fine code, negative because a larger code is slower, and
    fine_gain is its size as a share of the frequency.
    """
    band: int
    fine: float
    frequency: float
    gain_hz: float
    fine_gain: float


def code_bits(band, fine):
    """Line levels (0 or 1) of band0..5 then fine0..6."""
    if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
        raise TuneError(f"code ({band}, {fine}) lies outside the DCO's range")
    return [(band >> bit) & 1 for bit in range(6)] + [(fine >> bit) & 1 for bit in range(7)]


def line_names():
    return [f"band{bit}" for bit in range(6)] + [f"fine{bit}" for bit in range(7)]


def duty_names():
    return [f"duty{bit}" for bit in range(DUTY_BITS)]


def duty_bits(code):
    """Line levels (0 or 1) of duty0..5."""
    if not 0 <= code < 2 ** DUTY_BITS:
        raise TuneError(f"duty code {code} lies outside 0 to {2 ** DUTY_BITS - 1}")
    return [(code >> bit) & 1 for bit in range(DUTY_BITS)]


def duty_ties(high, low="0", code=DUTY_CODE):
    """Resistors that hold the duty lines at a code, as the code lines are held."""
    return "\n".join(f"R{name} {name} {high if bit else low} {{{CODE_OHMS}*rscale}}"
                     for name, bit in zip(duty_names(), duty_bits(code)))


def dco_ports():
    """The DCO's control ports in their order."""
    return " ".join(line_names() + duty_names())


def point_ticks(codes):
    """Clock edges given to each code: a few after a band step, more after a fine step or at the start.

    A fine switch that opens leaves its capacitor plate floating, and the plate takes about two cycles to
    find its level, so a fine step gets SETTLE_TICKS edges where a band step needs only TICKS.
    """
    ticks = []
    for point, (_, fine) in enumerate(codes):
        ticks.append(SETTLE_TICKS if point == 0 or fine != codes[point - 1][1] else TICKS)
    return ticks


def sequencer(codes, ticks):
    """Netlist lines that step band and fine through the codes, code p lasting ticks[p] clk_spine edges.

    Every edge of clk_spine, rising or falling, is a tick. A ripple counter counts the ticks and a register
    copies it on the next tick, so every bit of the index moves at once and the code lines see no glitch.
    """
    if not codes or len(ticks) != len(codes):
        raise TuneError("every code needs its own tick count")
    if min(ticks) < 3:
        raise TuneError("each code needs a settling tick and a whole measured cycle")
    ends = np.cumsum(ticks)
    last = int(ends[-1]) + 1
    width = max(2, math.ceil(math.log2(last + 1)))
    lines = [
        "* Code sequencer clocked by clk_spine",
        f"Vhold seq_hold_in 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 10e-12:.4e} 0)",
        "Aseq_sense [clk_spine seq_hold_in] [seq_clock seq_reset] seq_sense",
        ".model seq_sense adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1e-12 fall_delay=1e-12)",
        "Aseq_late seq_clock seq_clock_late seq_delay",
        ".model seq_delay d_buffer(rise_delay=2e-12 fall_delay=2e-12)",
        "Aseq_tick [seq_clock seq_clock_late] seq_tick seq_xor",
        ".model seq_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)",
        "Aseq_one seq_one seq_high",
        ".model seq_high d_pullup(load=0)",
        "Aseq_zero seq_zero seq_low",
        ".model seq_low d_pulldown(load=0)",
        ".model seq_toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        ".model seq_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        ".model seq_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)",
    ]
    clock = "seq_tick"
    for bit in range(width):
        lines.append(f"Aseq_count{bit} seq_one {clock} seq_zero seq_reset seq_q{bit} seq_qn{bit} seq_toggle")
        lines.append(f"Aseq_reg{bit} seq_q{bit} seq_tick seq_zero seq_reset seq_r{bit} seq_rn{bit} seq_flop")
        clock = f"seq_qn{bit}"
    registers = " ".join(f"seq_r{bit}" for bit in range(width))
    levels = " ".join(f"seq_v{bit}" for bit in range(width))
    lines.append(f"Aseq_out [{registers}] [{levels}] seq_drive")
    lines.append("Bseq_index seq_index 0 V = " + " + ".join(f"{2 ** bit}*v(seq_v{bit})" for bit in range(width)))

    # Look up each line's level from the index. A line moves while the index ramps by one, since an
    # abrupt step in the lookup has stalled the time step at the fast corner.
    table = [code_bits(band, fine) for band, fine in codes]
    for line, name in enumerate(line_names()):
        pairs = [(-1.0, table[0][line])]
        for point in range(1, len(codes)):
            if table[point][line] != table[point - 1][line]:
                pairs += [(ends[point - 1] - 1, table[point - 1][line]), (ends[point - 1], table[point][line])]
        pairs.append((last + 1.0, table[-1][line]))
        points = ", ".join(f"{x:g},{y}" for x, y in pairs)
        lines.append(f"B{name}_source {name}_source 0 V = {{vdd}}*pwl(v(seq_index), {points})")
        lines.append(f"R{name}_source {name}_source {name} {{{CODE_OHMS}*rscale}}")

    # Decode what the DCO receives
    band_sum = " + ".join(f"{2 ** bit}*u(v(band{bit})-0.5*{{vdd}})" for bit in range(6))
    fine_sum = " + ".join(f"{2 ** bit}*u(v(fine{bit})-0.5*{{vdd}})" for bit in range(7))
    lines.append(f"Bband_seen band_seen 0 V = {band_sum}")
    lines.append(f"Bfine_seen fine_seen 0 V = {fine_sum}")
    return "\n".join(lines)


def sweep_body(codes, loads=SPINE_LOADS, slowest=SLOWEST, max_step=MAX_STEP):
    """Deck body that runs the DCO through the codes and writes sweep.txt, max_step being ngspice's text."""
    ticks = point_ticks(codes)
    stop = RELEASE + (sum(ticks) + 4) / (2 * slowest)
    finish = sum(ticks) - 0.5
    return f"""
Vdco vdd_dco 0 {{vdd}}
Vload vdd_load 0 {{vdd}}
xdco {dco_ports()} clk_spine clk_div vdd_dco 0 dco
{loads.strip()}
{sequencer(codes, ticks)}
{duty_ties("vdd_dco")}
.ic v(xdco.ring1)=0 v(xdco.ring2)={{vdd}} v(xdco.ring3)=0 v(xdco.ring4)={{vdd}}
.option method=trap
{spicerun.control(f"stop when v(seq_index) > {finish}",
                  f"tran 1p {stop:.4e} 0 {max_step} uic",
                  "wrdata sweep.txt v(clk_spine) v(seq_index) v(band_seen) v(fine_seen) i(Vdco)")}
"""


def measured_cycles(time, clock, index, level, ticks):
    """Start and end of the last whole clock cycle of every point, point p lasting ticks[p] ticks.

    Ticks are the clock's edges of either sense. The register index becomes 1 just after the second tick,
    which anchors the count. Each point is measured over its last two ticks, which end when the index
    moves on.
    """
    edges = np.sort(measure.crossings(time, clock, level, "both"))
    moved = measure.crossings(time, index, 0.5, "rise")
    if moved.size == 0:
        raise measure.MeasureError("the code index never advanced: the oscillator did not run")
    before = edges[edges < moved[0]]
    if before.size == 0:
        raise measure.MeasureError("no clock edge before the index first advanced")
    second = before.size - 1
    found = []
    for point, end in enumerate(np.cumsum(ticks)):
        last = second + int(end) - 1
        if last >= edges.size:
            raise measure.MeasureError(f"the record ends before point {point} was measured")
        found.append((edges[last - 2], edges[last]))
    return found


def read_sweep(path, codes, vdd):
    """Frequency and DCO power of every code, checked against the code lines the DCO saw."""
    time, (clock, index, band_seen, fine_seen, current) = spicerun.read_table(path, columns=5)
    cycles = measured_cycles(time, clock, index, 0.5 * vdd, point_ticks(codes))
    results = []
    for (band, fine), (start, stop) in zip(codes, cycles):
        middle = 0.5 * (start + stop)
        seen = (round(float(np.interp(middle, time, band_seen))), round(float(np.interp(middle, time, fine_seen))))
        if seen != (band, fine):
            raise spicerun.SimError(f"cycle at {middle * 1e9:.3f} ns ran code {seen}, not {(band, fine)}")
        power = measure.average_power(time, -current, vdd, start, stop)
        results.append((1.0 / (stop - start), power))
    return results


def sweep(name, codes, loads=SPINE_LOADS, levels=SPINE_LEVELS):
    """Run the codes in one ngspice process; return [(frequency, power)] in code order."""
    vdd = spicerun.corner()["vdd"]
    folder = spicerun.workdir() / name
    text = spicerun.deck(f"DCO code sweep {name}", sweep_body(codes, loads), includes=levels)
    spicerun.run(name, text, folder)
    return read_sweep(folder / "sweep.txt", codes, vdd)


def band_estimate(bands, frequencies, target):
    """Fractional band at which the frequency meets the target, linear between measured bands."""
    bands = np.asarray(bands, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if bands.size < 2 or np.any(np.diff(bands) <= 0):
        raise TuneError("the survey needs at least two bands in rising order")
    if np.any(np.diff(frequencies) <= 0):
        raise TuneError("the survey's frequency does not rise with the band")
    if target <= frequencies[0]:
        slope = (frequencies[1] - frequencies[0]) / (bands[1] - bands[0])
    elif target >= frequencies[-1]:
        slope = (frequencies[-1] - frequencies[-2]) / (bands[-1] - bands[-2])
    else:
        return float(np.interp(target, frequencies, bands))
    anchor = 0 if target <= frequencies[0] else -1
    return float(bands[anchor] + (target - frequencies[anchor]) / slope)


def code_for(codes, frequencies, target):
    """Fractional fine code for the target, with the period taken as linear in the code."""
    codes = np.asarray(codes, dtype=float)
    periods = 1.0 / np.asarray(frequencies, dtype=float)
    if codes.size < 2:
        raise TuneError("a fine code needs two measured codes")
    slope, offset = np.polyfit(codes, periods, 1)
    if slope <= 0:
        raise TuneError("the period does not grow with the fine code: the fine bank has the wrong sign")
    return float((1.0 / target - offset) / slope)


def choose_band(candidates):
    """The band whose lock code lies nearest mid-range, from {band: fractional code}."""
    usable = {band: code for band, code in candidates.items() if 0 <= code <= FINE_CODES - 1}
    if not usable:
        raise TuneError("no measured band reaches the target within the fine range")
    return min(usable, key=lambda band: (abs(usable[band] - MID_CODE), band))


def find_code(target=TARGET, loads=SPINE_LOADS, levels=SPINE_LEVELS):
    """Band, fractional fine code and gain that put clk_spine at the target at this corner."""
    # Name the runs by target, as a bench may search for two targets at once
    tag = f"tune_{target / 1e9:.4f}".replace(".", "p")
    print(f"dcotune: survey of bands {list(SURVEY_BANDS)} at fine {MID_CODE}", flush=True)
    survey = sweep(f"{tag}_survey", [(band, MID_CODE) for band in SURVEY_BANDS], loads, levels)
    frequencies = [frequency for frequency, _ in survey]
    print("dcotune: " + ", ".join(f"band {band} {frequency / 1e9:.4f} GHz"
                                  for band, frequency in zip(SURVEY_BANDS, frequencies)), flush=True)
    guess = band_estimate(SURVEY_BANDS, frequencies, target)
    centre = int(np.clip(round(guess), 1, BANDS - 2))
    bands = [centre - 1, centre, centre + 1]

    # Fit the lock code in each nearby band, widening once if the best band sits at an edge
    candidates = {}
    for attempt in range(2):
        missing = [band for band in bands if band not in candidates]
        codes = [(band, code) for code in SURVEY_CODES for band in missing]
        print(f"dcotune: bands {missing} at fine {list(SURVEY_CODES)}", flush=True)
        found = dict(zip(codes, sweep(f"{tag}_bands{attempt}", codes, loads, levels)))
        for band in missing:
            pair = [found[(band, code)][0] for code in SURVEY_CODES]
            candidates[band] = code_for(SURVEY_CODES, pair, target)
        best = choose_band(candidates)
        print("dcotune: lock codes " + ", ".join(f"{band}: {code:.2f}" for band, code in sorted(candidates.items())),
              flush=True)
        edge = (best == min(candidates) and best > 0) or (best == max(candidates) and best < BANDS - 1)
        if not edge:
            break
        bands = [best - 1, best, best + 1]
    band = choose_band(candidates)

    # Refine around the lock code and take the gain over +-8 codes
    middle = int(np.clip(round(candidates[band]), GAIN_SPAN, FINE_CODES - 1 - GAIN_SPAN))
    codes = [middle - GAIN_SPAN, middle, middle + GAIN_SPAN]
    print(f"dcotune: band {band} at fine {codes}", flush=True)
    results = sweep(f"{tag}_gain", [(band, code) for code in codes], loads, levels)
    found = [frequency for frequency, _ in results]
    fine = code_for(codes, found, target)
    gain = (found[2] - found[0]) / (codes[2] - codes[0])
    if gain >= 0:
        raise TuneError("the frequency does not fall as the fine code rises")
    code = LockCode(band=band, fine=fine, frequency=target, gain_hz=gain, fine_gain=-gain / target)
    print(f"dcotune: lock code band {band} fine {fine:.3f}, gain {gain / 1e6:.3f} MHz a code "
          f"({code.fine_gain * 100:.4f} % a code)", flush=True)
    return code
