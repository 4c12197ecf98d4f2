import re
import tomllib

import pytest

from conftest import ROOT, parse_values

RUNS = ROOT / "build" / "signoff" / "lna" / "spec"
LIMITS = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
CONFIG = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}
SEARCHED = ["ac", "noise", "tran", "stability", "headroom"]
RESET = ["startup", "tank_sweep"]
KEPT = re.compile(r"trim: kept tank code (\d) and bias code (\d)")


def corners_of(bench):
    # a bench runs at the union of the corners of the rows that read it
    rows = [row for row in LIMITS["spec"] + CONFIG["spec"] if row["figure"].startswith(bench + ".")]
    if not rows:
        pytest.fail(f"no row reads the bench {bench}")
    names = set()
    for row in rows:
        names.update(row.get("corners", CORNERS))
    return sorted(names)


CASES = [(bench, corner) for bench in SEARCHED + RESET for corner in corners_of(bench)]


def run_log(bench, corner):
    path = RUNS / bench / corner / "run.log"
    if not path.is_file():
        pytest.fail(f"no run of {bench} at {corner}: {path} is missing (run signoff first)")
    return path.read_text()


@pytest.mark.parametrize("bench, corner", CASES)
def test_bench_prints_its_corner(bench, corner):
    values = parse_values(run_log(bench, corner))
    expected = CORNERS[corner]
    print(f"{bench} at {corner}: vdd {values.get('vdd_v')} V, temp {values.get('temp_c')} C")
    assert values["vdd_v"] == pytest.approx(expected["vdd"], abs=1e-4)
    assert values["temp_c"] == pytest.approx(expected["temp"], abs=0.05)
    for name in ("tank_code", "bias_code"):
        assert values[name] in range(8), f"{name} is {values[name]}"


@pytest.mark.parametrize("bench, corner", [case for case in CASES if case[0] in SEARCHED])
def test_measured_codes_are_the_kept_codes(bench, corner):
    text = run_log(bench, corner)
    kept = KEPT.findall(text)
    assert len(kept) == 1, "the search must keep exactly one pair of codes"
    values = parse_values(text)
    assert (values["tank_code"], values["bias_code"]) == (int(kept[0][0]), int(kept[0][1]))
    assert values["trim_vdd_v"] == pytest.approx(1.5, abs=1e-4)
    assert values["trim_temp_c"] == pytest.approx(27.0, abs=0.05)


@pytest.mark.parametrize("bench, corner", [case for case in CASES if case[0] in RESET])
def test_reset_benches_run_at_reset_codes(bench, corner):
    values = parse_values(run_log(bench, corner))
    assert values["bias_code"] == 4
    assert values["tank_code"] == 4
