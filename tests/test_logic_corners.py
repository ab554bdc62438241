"""Fitted corners of the logic bench: the generator and the plant's band table."""

import json
import math
import shutil

import pytest

from benches.logic import corners
from benches.logic.plant import BandTable, Plant
from model import loop
from model.params import BANDS, Corner, FitError, validate

CASES = corners.ROOT / "tests" / "cases"
FIXTURE = CASES / "logic_dco_fixture.log"
MADE_UP = CASES / "model_corner.json"
FITTED_TT = CASES / "logic_tt.json"

# Band 39 of the tt table and the fitted lock point
TT_FAST = 4.7661e9
TT_SLOW = 3.4719e9
TT_NEXT_FAST = 4.8534e9
TT_FINE = 65.33759061297144


def broken_fixture(tmp_path, old, new):
    text = FIXTURE.read_text()
    assert old in text
    path = tmp_path / "command.log"
    path.write_text(text.replace(old, new))
    return path


def synthetic_log(path, offset=0.0):
    """A 64-band log of a made-up linear table, 1.5 GHz plus 80 MHz a band at fine 0."""
    lines = ["dco: 64 bands at fine 0 and 127, end codes with the divider load",
             "dco: band, GHz with fine off, GHz with fine on, mW with fine off"]
    for band in range(BANDS):
        fast = 1.5 + 0.08 * band + offset
        lines.append(f"dco: {band:2d} {fast:.4f} {0.75 * fast:.4f} 1.000")
    path.write_text("\n".join(lines) + "\n")


def results_tree(tmp_path):
    for name in corners.CORNERS:
        model = tmp_path / "spec" / "model" / name
        dco = tmp_path / "spec" / "dco" / name
        model.mkdir(parents=True)
        dco.mkdir(parents=True)
        shutil.copy(MADE_UP, model / "corner.json")
        synthetic_log(dco / "command.log", offset=0.01 * corners.CORNERS.index(name))
    return tmp_path


def test_table_known_answers():
    print("corners: four-band fixture read into Hz", flush=True)
    table = corners.read_table(FIXTURE, bands=4)
    assert table["fine_0"] == [2.0e9, 2.1e9, 2.225e9, 2.3e9]
    assert table["fine_127"] == [1.5e9, 1.58e9, 1.66e9, 1.74e9]


@pytest.mark.parametrize("old, new", [
    ("dco:  1 2.1000 1.5800 1.050", "dco:  1 2.1000 1.58O0 1.050"),
    ("dco:  1 2.1000 1.5800 1.050", "dco:  1 2.1000 1.5800"),
    ("dco:  1 2.1000 1.5800 1.050", "dco:  1 2.1000 1.5800 1.050 7"),
    ("dco:  1 2.1000 1.5800 1.050", "dco:  1 2.1000 nan 1.050"),
    ("dco:  1 2.1000 1.5800 1.050", "dco:  1 2.1000 -1.5800 1.050"),
], ids=["letter", "short", "long", "nan", "negative"])
def test_garbled_row_fails(tmp_path, old, new):
    print(f"corners: garbled row {new!r} must raise", flush=True)
    with pytest.raises(FitError, match="garbled"):
        corners.read_table(broken_fixture(tmp_path, old, new), bands=4)


@pytest.mark.parametrize("old, new, message", [
    ("dco:  2 2.2250 1.6600 1.100\n", "", "band 2 missing"),
    ("dco:  3 2.3000 1.7400 1.150", "dco:  2 2.3000 1.7400 1.150", "band 2 repeated"),
    ("dco:  3 2.3000 1.7400 1.150", "dco:  4 2.3000 1.7400 1.150", "band 4 outside"),
    ("dco:  2 2.2250 1.6600", "dco:  2 2.0500 1.6600", "band 2 is not faster than band 1 at fine 0"),
    ("dco:  2 2.2250 1.6600", "dco:  2 2.2250 1.5700", "band 2 is not faster than band 1 at fine 127"),
    ("dco:  3 2.3000 1.7400", "dco:  3 1.7400 2.3000", "band 3 is not slower"),
], ids=["missing", "repeated", "beyond", "fast_falls", "slow_falls", "swapped_ends"])
def test_bad_table_fails(tmp_path, old, new, message):
    print(f"corners: table with {message} must raise", flush=True)
    with pytest.raises(FitError, match=message):
        corners.read_table(broken_fixture(tmp_path, old, new), bands=4)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FitError, match="no DCO bench log"):
        corners.read_table(tmp_path / "command.log")


def test_generator_writes_every_corner(tmp_path):
    print("corners: generator on a made-up results tree", flush=True)
    results = results_tree(tmp_path / "results")
    output = tmp_path / "cases"
    output.mkdir()
    assert corners.main(["--results", str(results), "--run", "test tree", "--output", str(output)]) == 0

    made_up = json.loads(MADE_UP.read_text())
    for name in corners.CORNERS:
        data = json.loads((output / f"logic_{name}.json").read_text())
        keys = list(data)
        assert keys[0] == "generated_by" and keys[-1] == "bands"
        assert "benches/logic/corners.py" in data["generated_by"] and "test tree" in data["generated_by"]
        assert f"spec/dco/{name}/command.log" in data["generated_by"]
        assert {key: data[key] for key in made_up} == made_up
        offset = 0.01 * corners.CORNERS.index(name)
        assert data["bands"]["fine_0"][5] == round((1.9 + offset) * 1e9)
        assert data["bands"]["fine_127"][5] == round(round(0.75 * (1.9 + offset), 4) * 1e9)
        corner = Corner.from_json(output / f"logic_{name}.json")
        assert len(corner.bands.fine_0) == BANDS


def test_generator_writes_nothing_on_a_missing_file(tmp_path):
    results = results_tree(tmp_path / "results")
    (results / "spec" / "dco" / "ff" / "command.log").unlink()
    output = tmp_path / "cases"
    output.mkdir()
    with pytest.raises(FitError, match="no DCO bench log"):
        corners.main(["--results", str(results), "--run", "test tree", "--output", str(output)])
    assert not list(output.iterdir())


def test_corner_table_must_rise(tmp_path):
    data = json.loads(FITTED_TT.read_text())
    data["bands"]["fine_0"][40], data["bands"]["fine_0"][41] = data["bands"]["fine_0"][41], data["bands"]["fine_0"][40]
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match="band 41 is not faster than band 40"):
        validate(Corner.from_json(path))


def test_committed_corners_name_their_generator():
    for name in corners.CORNERS:
        text = (CASES / f"logic_{name}.json").read_text()
        assert text.splitlines()[1].startswith('  "generated_by": "benches/logic/corners.py')


def tt_scale():
    """Factor that puts band 39 of the tt table at 4.0 GHz at the fitted code, with the period linear in code."""
    period = 1 / TT_FAST + TT_FINE / 127 * (1 / TT_SLOW - 1 / TT_FAST)
    return 4.0e9 * period


def test_table_frequency_known_answers():
    print("corners: band table of the tt corner at the fine ends and the fitted point", flush=True)
    corner = Corner.from_json(FITTED_TT)
    table = BandTable(corner)
    scale = tt_scale()
    assert abs(scale - 1) < 2e-3
    assert table.scale == pytest.approx(scale, rel=1e-12)
    assert table.frequency(39, 0) == pytest.approx(TT_FAST * scale, rel=1e-12)
    assert table.frequency(39, 127) == pytest.approx(TT_SLOW * scale, rel=1e-12)
    assert table.frequency(40, 0) == pytest.approx(TT_NEXT_FAST * scale, rel=1e-12)
    assert table.frequency(39, TT_FINE) == pytest.approx(4.0e9, rel=1e-12)

    # Half-way in code is the harmonic mean of the ends, not the arithmetic one
    harmonic = 2 / (1 / TT_FAST + 1 / TT_SLOW) * scale
    assert table.frequency(39, 63.5) == pytest.approx(harmonic, rel=1e-12)
    assert abs(table.frequency(39, 63.5) / ((TT_FAST + TT_SLOW) / 2 * scale) - 1) > 0.02


def test_table_search_and_step():
    corner = Corner.from_json(FITTED_TT)
    table = BandTable(corner)
    assert table.search(4.0e9) == 39
    assert table.code(39, 4.0e9) == pytest.approx(TT_FINE, abs=1e-9)
    step = table.step(39, 4.0e9)
    fitted = corner.oscillator.band_gain / corner.oscillator.fine_gain
    print(f"corners: tt band step {step:.3f} codes from the table, {fitted:.3f} from the fit", flush=True)
    assert step == pytest.approx(fitted, rel=0.05)


def test_plant_runs_from_the_table():
    corner = Corner.from_json(FITTED_TT)
    table = BandTable(corner)
    start = loop.Start(tin=1.2e-9, fine_word=2048)
    plant = Plant(corner, 16, start, band=39)
    assert plant.rate == pytest.approx(table.frequency(39, 64), rel=1e-12)
    assert plant._frequency(127, 40, 0.0) == pytest.approx(table.frequency(40, 127), rel=1e-12)

    # Apply the supply factor to the table
    droop = Plant(corner, 16, start, band=39, supply=lambda time: -0.07)
    factor = (1 - 0.07 / corner.vdd) ** corner.oscillator.supply_sensitivity
    assert droop.rate == pytest.approx(table.frequency(39, 64) * factor, rel=1e-12)
    assert math.isclose(factor, 0.83, abs_tol=0.01)


def test_plant_refuses_a_start_frequency_with_a_table():
    corner = Corner.from_json(FITTED_TT)
    with pytest.raises(FitError, match="start frequency"):
        Plant(corner, 16, loop.Start(tin=1.2e-9, fine_word=2048, frequency=4.0e9), band=39)


def test_plant_without_table_unchanged():
    corner = Corner.from_json(MADE_UP)
    assert corner.bands is None
    start = loop.Start(tin=1.2e-9, fine_word=2048)
    plant = Plant(corner, 16, start, band=33)
    assert plant.rate == pytest.approx(4.0e9 * 1.02, rel=1e-12)
