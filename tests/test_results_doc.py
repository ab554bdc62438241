"""The results document's table of logic-bench cases."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402


def write(folder, name, **result):
    (folder / name).mkdir(parents=True)
    (folder / name / "result.json").write_text(json.dumps(dict({"case": name}, **result)))


def test_case_rows(tmp_path):
    write(tmp_path, "first", passed=True, reason="", figures={"lock_rose_us": 11.412, "band_end": 41.0})
    write(tmp_path, "second", passed=False, reason="lock is low at the end", figures={"frequency_max_ratio": 1.0123})
    lines = results.logic_cases(tmp_path, ["first", "second"]).splitlines()
    assert lines[2] == "| `first` | pass | 11.41 |  | 41 |  |  |"
    assert lines[3] == "| `second` | FAIL |  | 1.0123 |  |  | lock is low at the end |"


def test_missing_or_foreign_result_fails(tmp_path):
    write(tmp_path, "first", passed=True, reason="", figures={})
    with pytest.raises(SystemExit):
        results.logic_cases(tmp_path, ["first", "absent"])
    (tmp_path / "other").mkdir()
    (tmp_path / "other" / "result.json").write_text(json.dumps({"case": "first", "passed": True, "figures": {}}))
    with pytest.raises(SystemExit):
        results.logic_cases(tmp_path, ["other"])
    (tmp_path / "third").mkdir()
    (tmp_path / "third" / "result.json").write_text(json.dumps({"case": "third"}))
    with pytest.raises(SystemExit):
        results.logic_cases(tmp_path, ["third"])
