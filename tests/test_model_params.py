"""Corner parameters of the model: JSON round trip and range checks."""

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.params import (Converter, Corner, Divider, FitError, FlickerDevice, Logic, Oscillator, period_mean,
                          validate)

CASE = Path(__file__).resolve().parent / "cases" / "model_corner.json"


def worked_corner():
    """The made-up typical corner of the model's worked example."""
    phases = list(np.linspace(0, 2 * np.pi, 16, endpoint=False))
    oscillator = Oscillator(frequency=4.0e9, band=32, fine=64.0, fine_gain=0.0025, band_gain=0.02,
                            supply_sensitivity=1.8, stages=5, isf_phase=phases, isf=[3e13] * 16, isf_dc=3e13,
                            noise_phase=[0.0, math.pi], noise_white=[1e-23, 1e-23], noise_flicker=[1e-15, 1e-15],
                            flicker_devices=[FlickerDevice(name="xstage.nmnb", flicker=[1e-15, 1e-15])])
    converter = Converter(forward_state_time=33.1e-12, backward_state_time=33.1e-12, path_offset=0.0, stop_window=140e-12,
                          skew=[0.0] * 22, supply_coefficient=-2.6, ring_thermal=1.5e3, ring_flicker=1.5e9)
    return Corner(name="worked", vdd=0.7, reference_period=4e-9, oscillator=oscillator, converter=converter,
                  divider=Divider(delay=30e-12), logic=Logic(ratio=16, kp=53, ki=428, dtarget=-155))


def test_round_trip(tmp_path):
    print("params: JSON round trip of the worked corner", flush=True)
    corner = worked_corner()
    path = tmp_path / "corner.json"
    corner.to_json(path)
    again = Corner.from_json(path)
    assert again == corner
    assert isinstance(again.oscillator, Oscillator) and isinstance(again.logic.kp, int)
    assert isinstance(again.oscillator.flicker_devices[0], FlickerDevice)
    validate(again)


def test_case_file_is_valid():
    corner = validate(Corner.from_json(CASE))
    assert corner.logic.ratio == 16


@pytest.mark.parametrize("change", [
    lambda data: data["oscillator"].pop("fine_gain"),
    lambda data: data["converter"].update(colour=1),
    lambda data: data["logic"].update(kp=53.5),
    lambda data: data["oscillator"].update(isf="flat"),
    lambda data: data.update(vdd=True),
    lambda data: data.update(oscillator=[1, 2]),
    lambda data: data["oscillator"].update(flicker_devices={"name": "xstage.nmnb"}),
    lambda data: data["oscillator"]["flicker_devices"][0].pop("name"),
    lambda data: data["oscillator"]["flicker_devices"][0].update(flicker="1e-15"),
])
def test_garbled_json_fails(tmp_path, change):
    data = json.loads(json.dumps(worked_corner().to_dict()))
    change(data)
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        Corner.from_json(path)


def test_not_json_fails(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text("{ not json")
    with pytest.raises(FitError):
        Corner.from_json(path)
    with pytest.raises(FileNotFoundError):
        Corner.from_json(tmp_path / "missing.json")


def test_non_finite_fails(tmp_path):
    data = worked_corner().to_dict()
    data["divider"]["delay"] = float("nan")
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        Corner.from_json(path)


def broken(path, value):
    corner = copy.deepcopy(worked_corner())
    *parents, name = path.split(".")
    target = corner
    for parent in parents:
        target = getattr(target, parent)
    setattr(target, name, value)
    return corner


@pytest.mark.parametrize("path, value", [
    ("oscillator.frequency", 0.0),
    ("oscillator.frequency", -4e9),
    ("oscillator.fine_gain", 0.0),
    ("oscillator.band_gain", -0.02),
    ("oscillator.supply_sensitivity", 0.0),
    ("reference_period", 0.0),
    ("logic.kp", 0),
    ("logic.ki", 0),
    ("logic.ki", 1 << 16),
    ("logic.ratio", 7),
    ("logic.ratio", 17),
    ("converter.forward_state_time", 14.9e-12),
    ("converter.forward_state_time", 80.1e-12),
    ("converter.backward_state_time", 14.9e-12),
    ("converter.backward_state_time", 80.1e-12),
    ("converter.path_offset", 1.01e-9),
    ("converter.path_offset", -1.01e-9),
    ("converter.skew", [0.0] * 21),
    ("converter.skew", [0.0] * 23),
    ("converter.ring_thermal", -1.0),
    ("converter.ring_thermal", float("nan")),
    ("converter.ring_flicker", -1.0),
    # 4.08e7 rad^2 Hz makes a ring of 33.1 ps states wander one state in 4 ns
    ("converter.ring_thermal", 4.1e7),
    ("oscillator.noise_white", [1e-23, -1e-25]),
    ("oscillator.noise_flicker", [-1e-15, 1e-15]),
    ("oscillator.noise_white", [1e-23]),
    ("oscillator.isf", [3e13] * 15),
    ("oscillator.isf_phase", [0.0] * 16),
    ("oscillator.isf_dc", 0.0),
    ("oscillator.isf_dc", 4.5e13),
    ("oscillator.isf_dc", 2.0e13),
])
def test_out_of_range_fails(path, value):
    with pytest.raises(FitError) as raised:
        validate(broken(path, value))
    print(f"params: {path} = {value!r} fails with: {raised.value}", flush=True)


@pytest.mark.parametrize("path, value", [
    ("converter.forward_state_time", 15.1e-12),
    ("converter.backward_state_time", 79.9e-12),
    ("converter.path_offset", -0.99e-9),
    ("converter.ring_thermal", 0.0),
    ("converter.ring_thermal", 4.0e7),
    ("oscillator.isf_dc", 4.2e13),
    ("oscillator.isf_dc", 2.15e13),
])
def test_edges_inside_range_pass(path, value):
    validate(broken(path, value))


def test_isf_tolerance_both_ways():
    """The ISF mean and isf_dc are compared against 30 % of the larger, whichever that is."""
    corner = worked_corner()
    corner.oscillator.isf = [3e13 * 1.45] * 16
    with pytest.raises(FitError):
        validate(corner)
    corner.oscillator.isf = [3e13 * 1.45] * 16
    corner.oscillator.isf_dc = 3e13 * 1.45 * 0.72
    validate(corner)
    corner.oscillator.isf_dc = 3e13 * 1.45 * 0.68
    with pytest.raises(FitError):
        validate(corner)


def test_isf_mean_below_its_resolution():
    """A mean and DC value far below the ISF's rms are compared against a tenth of the rms, not against each other."""
    corner = worked_corner()
    phases = corner.oscillator.isf_phase
    # ff in the model bench: rms 2.2e12, period mean 2.66e10, DC 5.57e9
    corner.oscillator.isf = [2.2e12 * (1 if index % 2 else -1) + 2.66e10 for index in range(len(phases))]
    corner.oscillator.isf_dc = 5.57e9
    validate(corner)
    print("params: a mean of 1.2 % of the rms passes against a DC value of 0.25 %", flush=True)
    corner.oscillator.isf_dc = 1.2e11
    with pytest.raises(FitError):
        validate(corner)
    corner.oscillator.isf = [2.2e12 * (1 if index % 2 else -1) + 1.2e11 for index in range(len(phases))]
    corner.oscillator.isf_dc = 2.66e10
    with pytest.raises(FitError):
        validate(corner)


def test_period_mean():
    """The mean over a period of samples at unequal phases, wrapping from the last phase to the first."""
    phase = [0.0, np.pi / 2, np.pi, 3 * np.pi / 2]
    assert period_mean(phase, [1.0, 1.0, 1.0, 1.0]) == pytest.approx(1.0)
    assert period_mean(phase, [0.0, 1.0, 0.0, -1.0]) == pytest.approx(0.0)
    assert period_mean([0.0, np.pi / 2], [2.0, 0.0]) == pytest.approx(1.0)
    assert period_mean([0.0, np.pi / 2, np.pi], [3.0, 0.0, 0.0]) == pytest.approx(1.125)
    assert period_mean([np.pi / 2, 0.0], [0.0, 2.0]) == pytest.approx(1.0)


def test_flicker_devices_are_optional_in_json(tmp_path):
    """A corner without devices loads and validates as None; the model refuses its flicker later."""
    data = worked_corner().to_dict()
    del data["oscillator"]["flicker_devices"]
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    assert validate(Corner.from_json(path)).oscillator.flicker_devices is None


def devices_corner(*devices):
    corner = worked_corner()
    corner.oscillator.flicker_devices = [FlickerDevice(name=name, flicker=values) for name, values in devices]
    return corner


def test_flicker_devices_must_add_up_to_the_stage():
    """The devices must give the stage's 1e-15 at each point within 5 %, plus 1e-3 of the largest point."""
    print("params: the devices' flicker against the stage's total", flush=True)
    validate(devices_corner(("xstage.nmpb", [6e-16, 0.0]), ("xstage.nmnb", [4e-16, 1e-15])))
    validate(devices_corner(("xstage.nmpb", [1.0e-15, 1.0e-15 * 1.05])))
    validate(devices_corner(("xstage.nmpb", [1.0e-15, 1.0e-15 * 0.95])))
    for values in ([1.0e-15, 1.0e-15 * 1.052], [1.0e-15 * 0.948, 1.0e-15], [5e-16, 5e-16], [2e-15, 2e-15]):
        with pytest.raises(FitError, match="adds up"):
            validate(devices_corner(("xstage.nmpb", values)))

    # A device left out is found whichever it is
    with pytest.raises(FitError, match="adds up"):
        validate(devices_corner(("xstage.nmpb", [6e-16, 0.0])))
    with pytest.raises(FitError, match="adds up"):
        validate(devices_corner(("xstage.nmnb", [4e-16, 1e-15])))


@pytest.mark.parametrize("devices", [
    [("xstage.nmpb", [1e-15])],
    [("xstage.nmpb", [1e-15, 1e-15, 0.0])],
    [("xstage.nmpb", [1.1e-15, -1e-16])],
    [("xstage.nmpb", [1e-15, float("nan")])],
    [("xstage.nmpb", [5e-16, 5e-16]), ("xstage.nmpb", [5e-16, 5e-16])],
    [("", [1e-15, 1e-15])],
])
def test_garbled_flicker_devices_fail(devices):
    with pytest.raises(FitError):
        validate(devices_corner(*devices))
