# Corner parameters
import dataclasses
import json
import math
import types
from pathlib import Path

import numpy as np

SKEW_STATES = 22
STATE_TIME_MIN = 15e-12
STATE_TIME_MAX = 80e-12
ISF_TOLERANCE = 0.30
# The kicks resolve the ISF's period mean only to a few per cent of its rms (7 % of fit residual a kick over 24 kicks
# at ff), so a mean and a DC value that both lie below this share of the rms are compared against it instead
ISF_RESOLUTION = 0.10
FLICKER_SUM_TOLERANCE = 0.05
FLICKER_SUM_FLOOR = 1e-3
RATIO_MIN = 8
RATIO_MAX = 16
KP_BITS = 12
KI_BITS = 16
DTARGET_BITS = 16
BANDS = 64
FINE_TOP = 127


class FitError(ValueError):
    pass


@dataclasses.dataclass
class FlickerDevice:
    """One device's flicker at the noise bias points: K in A^2 of its output noise current S(f) = K/f."""
    name: str
    flicker: list[float]


@dataclasses.dataclass
class Oscillator:
    frequency: float
    band: int
    fine: float
    fine_gain: float
    band_gain: float
    supply_sensitivity: float
    stages: int
    isf_phase: list[float]
    isf: list[float]
    isf_dc: float
    noise_phase: list[float]
    noise_white: list[float]
    noise_flicker: list[float]
    flicker_devices: list[FlickerDevice] | None = None


@dataclasses.dataclass
class Converter:
    forward_state_time: float
    backward_state_time: float
    path_offset: float
    stop_window: float
    skew: list[float]
    supply_coefficient: float
    ring_thermal: float
    ring_flicker: float


@dataclasses.dataclass
class Divider:
    delay: float


@dataclasses.dataclass
class Logic:
    ratio: int
    kp: int
    ki: int
    dtarget: int


@dataclasses.dataclass
class Bands:
    """DCO frequency in Hz of every band with the fine bank off (fine 0) and on (fine 127)."""
    fine_0: list[float]
    fine_127: list[float]


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    reference_period: float
    oscillator: Oscillator
    converter: Converter
    divider: Divider
    logic: Logic
    bands: Bands | None = None

    def to_dict(self):
        data = dataclasses.asdict(self)
        if self.bands is None:
            del data["bands"]
        return data

    @classmethod
    def from_dict(cls, data):
        # Drop the generator's note, which is provenance and not a parameter
        if isinstance(data, dict) and "generated_by" in data:
            if not isinstance(data["generated_by"], str):
                raise FitError("corner.generated_by: expected a string")
            data = {name: value for name, value in data.items() if name != "generated_by"}
        return _build(cls, data, "corner")

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=2) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise FitError(f"{path}: not JSON ({error})") from error
        return cls.from_dict(data)


def _build(cls, data, where):
    if not isinstance(data, dict):
        raise FitError(f"{where}: expected an object, got {type(data).__name__}")
    fields = {field.name: field for field in dataclasses.fields(cls)}
    required = {name for name, field in fields.items() if field.default is dataclasses.MISSING}
    missing = sorted(required - set(data))
    extra = sorted(set(data) - set(fields))
    if missing:
        raise FitError(f"{where}: missing {', '.join(missing)}")
    if extra:
        raise FitError(f"{where}: unknown {', '.join(extra)}")
    values = {}
    for name, field in fields.items():
        if name in data:
            values[name] = _convert(field.type, data[name], f"{where}.{name}")
    return cls(**values)


def _convert(kind, value, where):
    if isinstance(kind, types.UnionType):
        if value is None and type(None) in kind.__args__:
            return None
        kind = next(member for member in kind.__args__ if member is not type(None))
    if dataclasses.is_dataclass(kind):
        return _build(kind, value, where)
    if getattr(kind, "__origin__", None) is list and dataclasses.is_dataclass(kind.__args__[0]):
        if not isinstance(value, list):
            raise FitError(f"{where}: expected a list")
        return [_build(kind.__args__[0], item, f"{where}[{index}]") for index, item in enumerate(value)]
    if kind is str:
        if not isinstance(value, str):
            raise FitError(f"{where}: expected a string")
        return value
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise FitError(f"{where}: expected an integer, got {value!r}")
        return value
    if kind is float:
        return _number(value, where)
    if kind == list[float]:
        if not isinstance(value, list):
            raise FitError(f"{where}: expected a list")
        return [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]
    raise FitError(f"{where}: unsupported field type {kind}")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{where}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise FitError(f"{where}: not finite")
    return float(value)


def period_mean(phase, values):
    """Mean over one period of samples at phases in 0..2pi, trapezoidal and periodic."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phase)
    phase = phase[order]
    values = values[order]
    if len(phase) == 1:
        return float(values[0])
    closed_phase = np.append(phase, phase[0] + 2 * np.pi)
    closed_values = np.append(values, values[0])
    area = np.sum(0.5 * (closed_values[1:] + closed_values[:-1]) * np.diff(closed_phase))
    return float(area / (2 * np.pi))


def _positive(value, where):
    if not value > 0:
        raise FitError(f"{where} must be positive, got {value!r}")


def _finite(values, where):
    if not np.all(np.isfinite(np.asarray(values, dtype=float))):
        raise FitError(f"{where} holds a value that is not finite")


def _phases(phase, where):
    phase = np.asarray(phase, dtype=float)
    if len(phase) == 0:
        raise FitError(f"{where} is empty")
    _finite(phase, where)
    if np.any(phase < 0) or np.any(phase > 2 * np.pi + 1e-9):
        raise FitError(f"{where} lies outside 0..2pi")
    if np.any(np.diff(np.sort(phase)) <= 0) or np.ptp(phase) >= 2 * np.pi:
        raise FitError(f"{where} repeats a phase (0 and 2pi are the same point)")


def validate(corner):
    """Raise FitError when a fitted value lies outside its physical range."""
    if not isinstance(corner, Corner):
        raise FitError(f"expected a Corner, got {type(corner).__name__}")
    oscillator = corner.oscillator
    converter = corner.converter
    logic = corner.logic

    # check corner scalars
    _positive(corner.vdd, "vdd")
    _positive(corner.reference_period, "reference_period")
    period = corner.reference_period

    # check oscillator gains
    _positive(oscillator.frequency, "oscillator.frequency")
    _positive(oscillator.fine_gain, "oscillator.fine_gain")
    _positive(oscillator.band_gain, "oscillator.band_gain")
    _positive(oscillator.supply_sensitivity, "oscillator.supply_sensitivity")
    _positive(oscillator.isf_dc, "oscillator.isf_dc")
    _positive(oscillator.stages, "oscillator.stages")
    if not 0 <= oscillator.band <= 63:
        raise FitError(f"oscillator.band {oscillator.band} outside 0..63")
    if not 0 <= oscillator.fine <= 127:
        raise FitError(f"oscillator.fine {oscillator.fine} outside 0..127")

    # check ISF against its DC value
    if len(oscillator.isf) != len(oscillator.isf_phase):
        raise FitError(f"oscillator.isf has {len(oscillator.isf)} entries "
                       f"but isf_phase has {len(oscillator.isf_phase)}")
    _phases(oscillator.isf_phase, "oscillator.isf_phase")
    _finite(oscillator.isf, "oscillator.isf")
    mean = period_mean(oscillator.isf_phase, oscillator.isf)
    rms = math.sqrt(period_mean(oscillator.isf_phase, np.square(oscillator.isf)))
    larger = max(abs(mean), abs(oscillator.isf_dc), ISF_RESOLUTION * rms)
    if abs(mean - oscillator.isf_dc) > ISF_TOLERANCE * larger:
        raise FitError(f"ISF mean {mean:.3g} rad/C differs from isf_dc {oscillator.isf_dc:.3g} "
                       f"by more than {ISF_TOLERANCE:.0%}: the ISF does not integrate to its DC value")

    # check noise bias points
    count = len(oscillator.noise_phase)
    if len(oscillator.noise_white) != count or len(oscillator.noise_flicker) != count:
        raise FitError(f"noise_phase, noise_white and noise_flicker have {count}, "
                       f"{len(oscillator.noise_white)} and {len(oscillator.noise_flicker)} entries")
    _phases(oscillator.noise_phase, "oscillator.noise_phase")
    for name in ("noise_white", "noise_flicker"):
        values = np.asarray(getattr(oscillator, name), dtype=float)
        _finite(values, f"oscillator.{name}")
        if np.any(values < 0):
            raise FitError(f"oscillator.{name} holds a negative noise density")
    if oscillator.flicker_devices is not None:
        validate_flicker_devices(oscillator)

    # check converter
    for name in ("forward_state_time", "backward_state_time"):
        value = getattr(converter, name)
        if not STATE_TIME_MIN <= value <= STATE_TIME_MAX:
            raise FitError(f"converter.{name} {value * 1e12:.2f} ps outside "
                           f"{STATE_TIME_MIN * 1e12:.0f} to {STATE_TIME_MAX * 1e12:.0f} ps")
    if abs(converter.path_offset) > period / 4:
        raise FitError(f"converter.path_offset {converter.path_offset * 1e12:.1f} ps "
                       f"exceeds a quarter of the reference period")
    if not 0 <= converter.stop_window < period / 4:
        raise FitError(f"converter.stop_window {converter.stop_window * 1e12:.1f} ps lies outside 0 to a quarter of "
                       "the reference period")
    if len(converter.skew) != SKEW_STATES:
        raise FitError(f"converter.skew has {len(converter.skew)} entries, expected {SKEW_STATES}")
    _finite(converter.skew, "converter.skew")
    if not math.isfinite(converter.supply_coefficient):
        raise FitError("converter.supply_coefficient is not finite")
    for name in ("ring_thermal", "ring_flicker"):
        value = getattr(converter, name)
        if not (math.isfinite(value) and value >= 0):
            raise FitError(f"converter.{name} {value!r} is not a finite, non-negative noise coefficient")

    # A ring that wanders a whole state in one reference period resolves no code: the fit lost its units
    turn = SKEW_STATES * 2 / (1 / converter.forward_state_time + 1 / converter.backward_state_time)
    wander = math.sqrt(converter.ring_thermal * period / 2) * turn / (2 * math.pi)
    if wander >= min(converter.forward_state_time, converter.backward_state_time):
        raise FitError(f"converter.ring_thermal {converter.ring_thermal:.3g} rad^2 Hz lets the ring wander "
                       f"{wander * 1e12:.1f} ps in one reference period, more than a state")

    # check divider
    if not 0 <= corner.divider.delay < period / 2:
        raise FitError(f"divider.delay {corner.divider.delay!r} s outside 0 to half a reference period")

    # check register words
    if not RATIO_MIN <= logic.ratio <= RATIO_MAX:
        raise FitError(f"logic.ratio {logic.ratio} outside {RATIO_MIN}..{RATIO_MAX}")
    if not 0 < logic.kp < (1 << KP_BITS):
        raise FitError(f"logic.kp {logic.kp} outside 1..{(1 << KP_BITS) - 1}")
    if not 0 < logic.ki < (1 << KI_BITS):
        raise FitError(f"logic.ki {logic.ki} outside 1..{(1 << KI_BITS) - 1}")
    limit = 1 << (DTARGET_BITS - 1)
    if not -limit <= logic.dtarget < limit:
        raise FitError(f"logic.dtarget {logic.dtarget} outside a signed {DTARGET_BITS}-bit word")

    # check band table
    if corner.bands is not None:
        validate_bands(corner.bands)
    return corner


def validate_flicker_devices(oscillator):
    """Raise FitError unless the devices are named once each and their flicker adds up to the stage's own."""
    devices = oscillator.flicker_devices
    count = len(oscillator.noise_phase)
    names = [device.name for device in devices]
    if any(not name for name in names) or len(set(names)) != len(names):
        raise FitError("oscillator.flicker_devices: every device needs a name of its own")
    table = np.zeros((len(devices), count))
    for row, device in enumerate(devices):
        where = f"oscillator.flicker_devices[{device.name}]"
        if len(device.flicker) != count:
            raise FitError(f"{where} has {len(device.flicker)} bias points, noise_phase has {count}")
        _finite(device.flicker, where)
        if np.any(np.asarray(device.flicker) < 0):
            raise FitError(f"{where} holds a negative flicker coefficient")
        table[row] = device.flicker

    # Compare with the stage's flicker at each point, with a floor for the points where it nearly vanishes
    total = np.asarray(oscillator.noise_flicker, dtype=float)
    allowed = FLICKER_SUM_TOLERANCE * total + FLICKER_SUM_FLOOR * float(np.max(total, initial=0.0))
    summed = table.sum(axis=0)
    if np.any(np.abs(summed - total) > allowed):
        point = int(np.argmax(np.abs(summed - total) - allowed))
        raise FitError(f"the devices' flicker adds up to {summed[point]:.3g} A^2 at bias point {point}, "
                       f"not to the stage's {total[point]:.3g} A^2")


def validate_bands(bands):
    """Raise FitError unless the table holds every band, each slower with the fine bank on, rising with band."""
    fast = np.asarray(bands.fine_0, dtype=float)
    slow = np.asarray(bands.fine_127, dtype=float)
    if fast.shape != (BANDS,) or slow.shape != (BANDS,):
        raise FitError(f"bands: expected {BANDS} bands at both fine ends, got {fast.size} and {slow.size}")
    _finite(fast, "bands.fine_0")
    _finite(slow, "bands.fine_127")
    if np.any(slow <= 0):
        raise FitError("bands.fine_127 holds a frequency that is not positive")
    if np.any(slow >= fast):
        band = int(np.argmax(slow >= fast))
        raise FitError(f"bands: band {band} is not slower at fine {FINE_TOP} than at fine 0")
    for name, column in (("fine_0", fast), ("fine_127", slow)):
        if np.any(np.diff(column) <= 0):
            band = int(np.argmax(np.diff(column) <= 0)) + 1
            raise FitError(f"bands.{name}: band {band} is not faster than band {band - 1}")
    return bands
