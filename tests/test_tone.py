import math

import pytest

from conftest import ROOT

CASE = (ROOT / "tests" / "cases" / "tone.sp").read_text()
LIMIT_DB = 1.0


def deck(level, small_signal_db, phase=0.0):
    text = CASE.replace("SMALL_SIGNAL_DB", repr(small_signal_db))
    text = text.replace("TONE_CTL", str(ROOT / "benches" / "tone.ctl"))
    text = text.replace("COMPRESSION_CTL", str(ROOT / "benches" / "compression.ctl"))
    return text.replace(".param level=10m phase=0", f".param level={level} phase={phase}")


@pytest.mark.parametrize("level, expected_db", [(10e-3, 20.0), (20e-3, 26.0206), (2e-3, 6.0206)])
def test_tone_gain_is_the_fundamental(ngspice, level, expected_db):
    print(f"tone of {level * 1e3:g} mV against 1 mV")
    result, values = ngspice(deck(level, expected_db))
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["tone_gain_db"] == pytest.approx(expected_db, abs=0.01)
    assert values["compression_db"] == pytest.approx(0.0, abs=0.01)


def test_phase_does_not_move_the_gain(ngspice):
    result, values = ngspice(deck(10e-3, 20.0, phase=73.0))
    assert result.returncode == 0
    assert values["tone_gain_db"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("change_db", [+1.5, -1.5], ids=["expansion", "compression"])
def test_gain_change_either_way_fails_the_row(ngspice, change_db):
    # the tone shows 20 dB plus the change, against a small-signal gain of 20 dB
    level = 10e-3 * 10 ** (change_db / 20)
    print(f"known gain change of {change_db:+.1f} dB")
    result, values = ngspice(deck(level, 20.0))
    assert result.returncode == 0
    assert values["compression_db"] == pytest.approx(1.5, abs=0.01)
    assert values["compression_db"] > LIMIT_DB


def test_missing_waveform_fails(ngspice):
    text = deck(10e-3, 20.0).replace("let tone_out = v(out)", "let other = v(out)")
    result, values = ngspice(text)
    failed = result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert failed
    assert not math.isfinite(values.get("compression_db", math.nan))


def test_garbled_small_signal_gain_fails(ngspice):
    text = deck(10e-3, 20.0).replace("set small_signal_db = 20.0", "set small_signal_db = abc")
    result, values = ngspice(text)
    failed = result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert failed
    assert "compression_db" not in values
