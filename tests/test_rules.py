import subprocess
import sys
import tomllib

import klayout.db as klayout
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "rule_layouts.toml").read_text())


def build(path, boxes, name="top"):
    layout = klayout.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, datatype, box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(klayout.DBox(*box))
    layout.write(str(path))
    return path


def measure(tmp_path, *names):
    paths = [build(tmp_path / f"{name}.gds", CASES[name]["boxes"], name) for name in names]
    return rules.measure(paths, report=print)


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if "error" not in case])
def test_known_answer(tmp_path, name):
    case = CASES[name]
    print(f"{name}: {case['about']}")
    figures = measure(tmp_path, name)
    for key in ("lub_worst_um", "wide_space_worst_um"):
        if key in case:
            assert figures[key] == pytest.approx(case[key], abs=0.01)
    for key in ("lub_violations", "wide_space_violations"):
        if key in case:
            assert figures[key] == case[key]


@pytest.mark.parametrize("first, second, worst_um", [
    ("tie_inside", "tie_outside", 20.1),
    ("contact_inside", "contact_beyond", 20.1),
    ("ring_uncontacted", "tie_inside", 30.0),
], ids=["tie distance", "contact reach", "uncontacted ring"])
def test_worst_in_either_order(tmp_path, first, second, worst_um):
    forward = measure(tmp_path, first, second)
    backward = measure(tmp_path, second, first)
    for figures in (forward, backward):
        assert figures["lub_worst_um"] == pytest.approx(worst_um, abs=0.01)
        assert figures["lub_violations"] == 1


def test_two_areas_worst_in_either_order(tmp_path):
    boxes = CASES["two_areas"]["boxes"]
    for order, listed in (("forward", boxes), ("backward", [boxes[1], boxes[0], *boxes[2:]])):
        path = build(tmp_path / f"two_areas_{order}.gds", listed, f"two_areas_{order}")
        figures = rules.measure([path], report=print)
        assert figures["lub_worst_um"] == pytest.approx(24.0, abs=0.01)
        assert figures["lub_violations"] == 1


def test_spacing_worst_in_either_order(tmp_path):
    forward = measure(tmp_path, "metal1_wide_clear", "metal1_wide_close")
    backward = measure(tmp_path, "metal1_wide_close", "metal1_wide_clear")
    for figures in (forward, backward):
        assert figures["wide_space_worst_um"] == pytest.approx(0.21, abs=0.005)
        assert figures["wide_space_margin_um"] == pytest.approx(-0.01, abs=0.005)
        assert figures["wide_space_violations"] == 1


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if "error" in case])
def test_layout_without_contacted_tie_fails(tmp_path, name):
    print(f"{name}: {CASES[name]['about']}")
    with pytest.raises(rules.RuleError, match=CASES[name]["error"]):
        measure(tmp_path, name)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such layout"):
        rules.measure([tmp_path / "absent.gds"], report=print)


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream" * 8)
    with pytest.raises(rules.RuleError):
        rules.measure([garbled], report=print)


def test_layout_without_n_plus_fails(tmp_path):
    metal_only = build(tmp_path / "metal.gds", [[8, 0, [0, 0, 1, 5]]])
    with pytest.raises(rules.RuleError, match="measured nothing"):
        rules.measure([metal_only], report=print)


def test_command_prints_figures_and_fails_on_missing_file(tmp_path):
    good = build(tmp_path / "good.gds", CASES["tie_inside"]["boxes"])
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(good)],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "lub_worst_um = 19.9" in result.stdout
    assert "lub_violations = 0" in result.stdout
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(good), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such layout" in result.stderr
    assert figure_lines(result.stdout) == []


def test_command_fails_without_contacted_tie(tmp_path):
    ring = build(tmp_path / "ring.gds", CASES["ring_only"]["boxes"])
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(ring)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "no contacted substrate tie" in result.stderr
    assert figure_lines(result.stdout) == []
