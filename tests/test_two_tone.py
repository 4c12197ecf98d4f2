import math

import pytest

from conftest import ROOT

CASE = (ROOT / "tests" / "cases" / "two_tone.sp").read_text()


def deck(fund, low, high, source=14.142e-3, measure=True):
    text = CASE.replace("TWO_TONE_CTL", str(ROOT / "benches" / "two_tone.ctl"))
    if not measure:
        text = text.replace("let two_tone_out = v(out)\n", "")
    return text.replace(".param fund=100m low=1m high=1m source=10m",
                        f".param fund={fund} low={low} high={high} source={source}")


def tone_dbm(source):
    return 10 * math.log10((2 * source) ** 2 / 0.8)


@pytest.mark.parametrize("low, high", [(1e-3, 0.25e-3), (0.25e-3, 1e-3)],
                         ids=["lower product larger", "upper product larger"])
def test_intercept_from_known_products(ngspice, low, high):
    print(f"products of {low * 1e3:g} and {high * 1e3:g} mV under tones of 100 mV")
    result, values = ngspice(deck(0.1, low, high))
    assert result.returncode == 0, result.stdout + result.stderr
    # 100 mV against 1 mV is 40 dBc, so that intercept lies 20 dB over the tone
    expected_low = tone_dbm(14.142e-3) - 20 * math.log10(low / 0.1) / 2
    expected_high = tone_dbm(14.142e-3) - 20 * math.log10(high / 0.1) / 2
    assert values["two_tone_tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert values["iip3_low_dbm"] == pytest.approx(expected_low, abs=0.02)
    assert values["iip3_high_dbm"] == pytest.approx(expected_high, abs=0.02)
    assert values["iip3_two_tone_dbm"] == pytest.approx(min(expected_low, expected_high), abs=0.02)


def test_cubic_scaling_moves_the_intercept(ngspice):
    # products of twice the amplitude lower the intercept by 3 dB
    _, single = ngspice(deck(0.1, 1e-3, 1e-3), name="single")
    _, double = ngspice(deck(0.1, 2e-3, 2e-3), name="double")
    assert single["iip3_two_tone_dbm"] - double["iip3_two_tone_dbm"] == pytest.approx(3.0103, abs=0.02)


def test_missing_output_fails(ngspice):
    result, values = ngspice(deck(0.1, 1e-3, 1e-3, measure=False))
    failed = result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert failed
    assert "iip3_two_tone_dbm" not in values
