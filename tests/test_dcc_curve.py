# Duty adjuster curve bench tests
import pytest

from benchlib import dcotune
from benchlib import dutycurve
from benches import dcc_curve


def test_code_list_default_and_given(monkeypatch):
    print("every code upward by default, the given order otherwise")
    monkeypatch.delenv("DCC_CODES", raising=False)
    assert dcc_curve.code_list() == list(range(64))
    monkeypatch.setenv("DCC_CODES", "33,32, 0")
    assert dcc_curve.code_list() == [33, 32, 0]


def test_code_list_refuses_garbled_codes(monkeypatch):
    print("words and codes past 63 must fail")
    monkeypatch.setenv("DCC_CODES", "32,high")
    with pytest.raises(dutycurve.CurveError):
        dcc_curve.code_list()
    monkeypatch.setenv("DCC_CODES", "32,64")
    with pytest.raises(dcotune.TuneError):
        dcc_curve.code_list()


def test_consecutive_pairs_in_either_order():
    print("steps only between codes one apart, whatever the run order")
    codes = [0, 16, 31, 32, 33, 63]
    duties = [35.0, 39.0, 46.8, 47.5, 48.1, 65.0]
    expected = {31: pytest.approx(0.7), 32: pytest.approx(0.6)}
    assert dcc_curve.consecutive_pairs(codes, duties) == expected
    assert dcc_curve.consecutive_pairs(codes[::-1], duties[::-1]) == expected
    assert dcc_curve.consecutive_pairs([0, 2], [35.0, 36.0]) == {}
