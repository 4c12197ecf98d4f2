import math

import numpy as np
import pytest

from conftest import ROOT

CASE = (ROOT / "tests" / "cases" / "trim_case.sp").read_text()
GRID = 4.7e9 + 5e6 * np.arange(201)


def deck(gm, rtank, ltank, c0, step):
    text = CASE.replace("TRIM_CTL", str(ROOT / "benches" / "trim.ctl"))
    text = text.replace("CONDITIONS_CTL", str(ROOT / "benches" / "conditions.ctl"))
    for name, value in (("GM", gm), ("RTANK", rtank), ("LTANK", ltank), ("C0", c0), ("STEP", step)):
        text = text.replace(name, repr(value))
    return text


def tank_impedance(frequency, rtank, ltank, capacitance):
    omega = 2 * math.pi * frequency
    return 1 / abs(1 / rtank + 1 / (1j * omega * ltank) + 1j * omega * capacitance)


def expected_codes(gm, rtank, ltank, c0, step):
    # the tester's answer, worked on the same 5 MHz grid
    errors = []
    for code in range(8):
        capacitance = c0 * (1 + step * code)
        gains = [tank_impedance(f, rtank, ltank, capacitance) for f in GRID]
        errors.append(abs(GRID[int(np.argmax(gains))] - 5.2e9))
    tank = int(np.argmin(errors))
    capacitance = c0 * (1 + step * tank)
    for bias in range(8):
        gain_db = 20 * math.log10(2 * gm * (1 + 0.1 * bias) * tank_impedance(5.2e9, rtank, ltank, capacitance))
        if gain_db >= 15:
            return tank, bias
    return tank, 7


def capacitance_for(frequency, ltank):
    return 1 / ((2 * math.pi * frequency) ** 2 * ltank)


# The first case centres 5.2 GHz near code 2 with the peak above it, the second
# near code 5 with the peak below it, so both sides of the target are tried.
CASES = {
    "nearest_above": (0.08, 40.0, 0.25e-9, capacitance_for(5.45e9, 0.25e-9), 0.031),
    "nearest_below": (0.05, 40.0, 0.25e-9, capacitance_for(5.62e9, 0.25e-9), 0.034),
    "bias_runs_out": (0.01, 40.0, 0.25e-9, capacitance_for(5.3e9, 0.25e-9), 0.030),
}

# Parts whose bank cannot reach 5.2 GHz: every code peaks above it, or below
# it, by more than 60 MHz, and one part at each end that the bank just reaches.
ENDS = {
    "high_out_of_range": (0.08, 40.0, 0.25e-9, capacitance_for(5.80e9, 0.25e-9), 0.020, 7, True),
    "low_out_of_range": (0.08, 40.0, 0.25e-9, capacitance_for(5.05e9, 0.25e-9), 0.020, 0, True),
    "high_within_reach": (0.08, 40.0, 0.25e-9, capacitance_for(5.59e9, 0.25e-9), 0.020, 7, False),
    "low_within_reach": (0.08, 40.0, 0.25e-9, capacitance_for(5.17e9, 0.25e-9), 0.020, 0, False),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_search_keeps_the_testers_codes(ngspice, name):
    parameters = CASES[name]
    tank, bias = expected_codes(*parameters)
    print(f"{name}: expect tank code {tank}, bias code {bias}")
    result, values = ngspice(deck(*parameters))
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"trim: kept tank code {tank} and bias code {bias}" in result.stdout
    assert (values["tank_code"], values["bias_code"]) == (tank, bias)
    assert values["trim_vdd_v"] == pytest.approx(1.5, abs=1e-6)
    assert values["trim_temp_c"] == pytest.approx(27.0, abs=1e-3)


def test_cases_reach_both_sides():
    sides = set()
    for parameters in CASES.values():
        tank, _ = expected_codes(*parameters)
        capacitance = parameters[3] * (1 + parameters[4] * tank)
        peak = 1 / (2 * math.pi * math.sqrt(parameters[2] * capacitance))
        sides.add(peak > 5.2e9)
    assert sides == {True, False}


def test_missing_output_fails(ngspice):
    text = deck(*CASES["nearest_above"]).replace("rother out_n 0 1k", "rother other 0 1k")
    result, values = ngspice(text)
    assert "Error: the trim search measured no gain peak" in result.stdout
    assert "trim: kept" not in result.stdout


@pytest.mark.parametrize("name", sorted(ENDS))
def test_flag_marks_parts_beyond_the_bank(ngspice, name):
    *parameters, end_code, flagged = ENDS[name]
    tank, _ = expected_codes(*parameters)
    assert tank == end_code
    capacitance = parameters[3] * (1 + parameters[4] * tank)
    peak = 1 / (2 * math.pi * math.sqrt(parameters[2] * capacitance))
    print(f"{name}: end code {tank}, peak {peak / 1e6:.0f} MHz")
    result, values = ngspice(deck(*parameters))
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["tank_code"] == end_code
    assert values["trim_out_of_range"] == (1 if flagged else 0)
    assert ("trim: out of range" in result.stdout) == flagged


def test_middle_code_is_never_flagged(ngspice):
    result, values = ngspice(deck(*CASES["nearest_above"]))
    assert values["trim_out_of_range"] == 0
