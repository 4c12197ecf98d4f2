import pytest

from conftest import ROOT

BENCHES = ROOT / "benches"


def case(name, **fields):
    text = (ROOT / "tests" / "cases" / f"{name}.sp").read_text()
    for key, value in fields.items():
        text = text.replace(key, str(value))
    return text


def rollett(s11, s22, s21, s12):
    fields = {"S11_VALUES": s11, "S22_VALUES": s22, "S21_VALUES": s21, "S12_VALUES": s12}
    return case("rollett_case", ROLLETT_CTL=BENCHES / "rollett.ctl", **fields)


def vector(values):
    return "vector(3) * 0 + " + "(" + " + ".join(
        f"{value} * (vector(3) eq {index})" for index, value in enumerate(values)) + ")"


def test_matched_attenuator(ngspice):
    # a matched 6 dB pad: delta is -0.25 and K is (1 + 1/16) / (2 / 4)
    print("matched 6 dB attenuator")
    result, values = ngspice(rollett(0, 0, 0.5, 0.5))
    assert result.returncode == 0
    assert values["k_mode"] == pytest.approx(2.125, rel=1e-6)
    assert values["delta_mode"] == pytest.approx(0.25, rel=1e-6)


def test_potentially_unstable_two_port(ngspice):
    # delta = 0.81 - 0.4, K = (1 - 0.81 - 0.81 + 0.41^2) / 0.8
    result, values = ngspice(rollett(0.9, 0.9, 2, 0.2))
    assert values["k_mode"] == pytest.approx(-0.564875, rel=1e-6)
    assert values["delta_mode"] == pytest.approx(0.41, rel=1e-6)


@pytest.mark.parametrize("order", [(0.5, 0.9, 0.5), (0.9, 0.5, 0.5), (0.5, 0.5, 0.9)])
def test_worst_frequency_in_any_position(ngspice, order):
    # the 0.9 point has K = (1 + 0.45^2) / 0.9 and |delta| = 0.45
    result, values = ngspice(rollett(0, 0, vector(order), 0.5))
    assert result.returncode == 0, result.stdout
    assert values["k_mode"] == pytest.approx(1.2025 / 0.9, rel=1e-6)
    assert values["delta_mode"] == pytest.approx(0.45, rel=1e-6)


def test_missing_parameter_fails(ngspice):
    text = rollett(0, 0, 0.5, 0.5).replace("let s12 = ", "let other = ")
    result, values = ngspice(text)
    assert "error" in (result.stdout + result.stderr).lower()
    assert "k_mode" not in values


@pytest.mark.parametrize("k1, k2, d1, d2", [(2.0, 1.5, 0.3, 0.6), (1.5, 2.0, 0.6, 0.3)])
def test_worse_mode_either_order(ngspice, k1, k2, d1, d2):
    text = case("worst_mode_case", WORST_MODE_CTL=BENCHES / "worst_mode.ctl", K1=k1, K2=k2, D1=d1, D2=d2)
    result, values = ngspice(text)
    assert values["k_min"] == pytest.approx(1.5)
    assert values["delta_max"] == pytest.approx(0.6)


def test_worse_mode_missing_fails(ngspice):
    text = case("worst_mode_case", WORST_MODE_CTL=BENCHES / "worst_mode.ctl", K1=2.0, K2=1.5, D1=0.3, D2=0.6)
    result, values = ngspice(text.replace("set k_mode2 = 1.5\n", ""))
    assert "k_min" not in values


def settle(waveform):
    return case("settle_case", SETTLE_CTL=BENCHES / "settle.ctl", WAVEFORM=waveform)


def test_settling_after_an_overshoot(ngspice):
    # 10.5 mA at 12 us falls to 10 mA at 13 us, so it leaves the 2 % band at 12.6 us
    print("overshoot of 5 % after the ramp")
    result, values = ngspice(settle("12u 10.5m 13u 10m"))
    assert result.returncode == 0
    assert values["settle_us"] == pytest.approx(2.6, abs=0.02)
    assert values["supply_ma"] == pytest.approx(10.0, rel=1e-6)


def test_settled_before_the_ramp_ends(ngspice):
    result, values = ngspice(settle("11u 10.1m 12u 10m"))
    assert values["settle_us"] == pytest.approx(0.0, abs=1e-9)


def test_undershoot_counts_too(ngspice):
    result, values = ngspice(settle("14u 9.5m 15u 10m"))
    assert values["settle_us"] == pytest.approx(4.6, abs=0.02)


def test_missing_current_fails(ngspice):
    result, values = ngspice(settle("12u 10.5m 13u 10m").replace("let supply_current = v(current)", ""))
    assert "error" in (result.stdout + result.stderr).lower()
    assert "settle_us" not in values
