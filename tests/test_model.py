"""Tests of the Python model"""

import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import parse_values
from model import blocks, trim
from model.amplifier import available_dbm, intercept_emf, power_series, reflection
from model.network import BOLTZMANN, T0, Network, noise_figure_db, spline

CASES = Path(__file__).parent / "cases" / "model"


# ideal parallel LC tank

def test_lc_tank_resonance_and_q():
    inductance, capacitance, resistance = 0.25e-9, 3.7e-12, 40.0
    frequencies = np.linspace(4.0e9, 7.0e9, 30001)
    omega = 2 * np.pi * frequencies
    net = Network(frequencies, ["tank"])
    net.admittance("tank", None, 1 / (1j * omega * inductance))
    net.admittance("tank", None, 1j * omega * capacitance)
    net.admittance("tank", None, 1 / resistance)
    net.source("tank", 1.0)
    impedance = np.abs(net.solve()[:, 0])

    expected = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    peak = frequencies[np.argmax(impedance)]
    print(f"tank peak {peak / 1e6:.1f} MHz, expected {expected / 1e6:.1f} MHz")
    assert peak == pytest.approx(expected, rel=1e-3)
    assert impedance.max() == pytest.approx(resistance, rel=1e-4)

    # Q from the -3 dB bandwidth
    above = frequencies[impedance >= impedance.max() / np.sqrt(2)]
    quality = expected / (above[-1] - above[0])
    print(f"tank Q {quality:.3f}, expected {resistance / (2 * np.pi * expected * inductance):.3f}")
    assert quality == pytest.approx(resistance / (2 * np.pi * expected * inductance), rel=5e-3)


# lossless L-match, 50 ohm to 200 ohm

def l_match_s11_db(frequencies):
    design = 5.2e9
    load = 200.0
    quality = np.sqrt(load / 50 - 1)
    inductance = quality * 50 / (2 * np.pi * design)
    capacitance = quality / (load * 2 * np.pi * design)
    omega = 2 * np.pi * frequencies
    net = Network(frequencies, ["port", "load"])
    net.admittance("port", None, 1 / 50)
    net.source("port", 1 / 50)
    net.admittance("port", "load", 1 / (1j * omega * inductance))
    net.admittance("load", None, 1j * omega * capacitance + 1 / load)
    return 20 * np.log10(np.abs(reflection(net.solve()[:, 0])))


def test_l_match_reflection():
    frequencies = np.array([4.5e9, 5.2e9, 6.0e9])
    s11 = l_match_s11_db(frequencies)
    print(f"L-match S11 {s11[0]:.1f}, {s11[1]:.1f}, {s11[2]:.1f} dB")
    assert s11[1] < -30
    assert s11[0] > -20 and s11[2] > -20


def test_unmatched_port_reflects():
    net = Network([5.2e9], ["port"])
    net.admittance("port", None, 1 / 50 + 1 / 100)
    net.source("port", 1 / 50)
    gamma = reflection(net.solve()[:, 0])[0]
    # 100 ohm on a 50 ohm port: gamma = +1/3; a short gives -1
    assert gamma.real == pytest.approx(1 / 3, rel=1e-9)
    net = Network([5.2e9], ["port"])
    net.admittance("port", None, 1 / 50 + 1e9)
    net.source("port", 1 / 50)
    assert reflection(net.solve()[:, 0])[0].real == pytest.approx(-1, abs=1e-6)


# matched resistive attenuator

@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_attenuator_noise_figure_is_its_loss(loss_db):
    ratio = 10 ** (loss_db / 20)
    series = 50 * (ratio - 1) / (ratio + 1)
    shunt = 2 * 50 * ratio / (ratio ** 2 - 1)
    net = Network([5.2e9], ["input", "middle", "output"])
    net.admittance("input", None, 1 / 50)
    net.source("input", 1 / 50)
    net.noise_current(None, "input", 4 * BOLTZMANN * T0 / 50, "source")
    for a, b, resistance, name in (("input", "middle", series, "series in"),
                                   ("middle", None, shunt, "shunt"),
                                   ("middle", "output", series, "series out")):
        net.admittance(a, b, 1 / resistance)
        net.thermal(a, b, 1 / resistance, T0, name)
    net.admittance("output", None, 1 / 50)

    # matched: the output is half the EMF over the loss
    output = net.solve()[0, net.index["output"]]
    assert abs(output) == pytest.approx(0.5 / ratio, rel=1e-9)
    nf = noise_figure_db(net.output_noise("output"), ["source"])[0]
    print(f"attenuator of {loss_db} dB: noise figure {nf:.4f} dB")
    assert nf == pytest.approx(loss_db, abs=1e-6)


def test_negative_noise_density_fails():
    net = Network([5.2e9], ["a"])
    with pytest.raises(ValueError):
        net.noise_current("a", None, -1e-20, "wrong")


# production trim search on made-up tables

PEAKS_MHZ = [5440, 5360, 5280, 5195, 5120, 5045, 4975, 4905]


def test_tank_code_nearest_above_and_below():
    peaks = {code: mhz * 1e6 for code, mhz in enumerate(PEAKS_MHZ)}
    assert trim.nearest_tank_code(peaks) == 3
    # nearest code above 5.2 GHz
    peaks[2], peaks[3] = 5215e6, 5170e6
    assert trim.nearest_tank_code(peaks) == 2
    # nearest code below, same distances swapped
    peaks[2], peaks[3] = 5230e6, 5185e6
    assert trim.nearest_tank_code(peaks) == 3


def test_tank_code_tie_keeps_lower_code():
    peaks = {code: mhz * 1e6 for code, mhz in enumerate(PEAKS_MHZ)}
    peaks[2], peaks[3] = 5240e6, 5160e6
    assert trim.nearest_tank_code(peaks) == 2


def test_tank_code_at_the_ends():
    low = {code: (4900 - 60 * code) * 1e6 for code in range(8)}
    high = {code: (5900 - 60 * code) * 1e6 for code in range(8)}
    assert trim.nearest_tank_code(low) == 0
    assert trim.nearest_tank_code(high) == 7


def test_bias_code_least_that_meets_gain():
    gains = {0: 13.2, 1: 13.9, 2: 14.6, 3: 15.1, 4: 15.6, 5: 16.0, 6: 16.4, 7: 16.8}
    assert trim.least_bias_code(gains) == 3
    gains[3] = 15.0
    assert trim.least_bias_code(gains) == 3
    gains[3] = 14.99
    assert trim.least_bias_code(gains) == 4


def test_bias_code_none_meets_gain():
    gains = {code: 12 + 0.3 * code for code in range(8)}
    assert trim.least_bias_code(gains) == 7


def test_searches_need_every_code():
    with pytest.raises(ValueError):
        trim.nearest_tank_code({0: 5.2e9, 1: 5.1e9})
    with pytest.raises(ValueError):
        trim.least_bias_code({0: 15.0})


# nonlinearity and intercept

def test_power_series_of_an_exponential():
    thermal = 0.025852
    centre = 0.77
    volts = centre + np.arange(-0.005, 0.00501, 0.0005)
    current = 4.6e-3 * np.exp((volts - centre) / thermal)
    g1, g2, g3 = power_series(volts, current, centre)
    assert g1 == pytest.approx(4.6e-3 / thermal, rel=1e-4)
    assert g2 == pytest.approx(4.6e-3 / (2 * thermal ** 2), rel=1e-3)
    assert g3 == pytest.approx(4.6e-3 / (6 * thermal ** 3), rel=1e-2)


def test_intercept_of_a_bare_exponential():
    # a driven exponential has its input intercept at sqrt(8) thermal voltages
    thermal = 0.025852
    g1 = 4.6e-3 / thermal
    g3 = 4.6e-3 / (6 * thermal ** 3)
    load = 40.0
    emf = intercept_emf(g1 * load, 1.0, g3, load)
    assert emf == pytest.approx(np.sqrt(8) * thermal, rel=1e-9)


def test_available_power():
    # 4.472 mV a side into 100 ohm differential is -40 dBm
    assert available_dbm(4.472e-3) == pytest.approx(-40, abs=1e-3)
    assert available_dbm(2 * 4.472e-3) == pytest.approx(-40 + 20 * np.log10(2), abs=1e-3)


# interpolation of block results

def test_spline_reproduces_a_line_and_a_smooth_curve():
    x = np.linspace(4.5e9, 6.0e9, 31)
    fine = np.linspace(4.5e9, 6.0e9, 301)
    line = spline(x, 3e-12 * x + 1j * (2 - 1e-10 * x), fine)
    assert np.allclose(line, 3e-12 * fine + 1j * (2 - 1e-10 * fine), rtol=1e-12, atol=1e-12)
    curve = spline(x, 1 / (1 + 1j * x / 5e9), fine)
    assert np.max(np.abs(curve - 1 / (1 + 1j * fine / 5e9))) < 1e-5


def test_spline_refuses_to_extrapolate():
    x = np.linspace(4.5e9, 6.0e9, 31)
    with pytest.raises(ValueError):
        spline(x, x, [6.1e9])


# SPICE values and block results

def test_spice_numbers():
    assert blocks.spice_number("2.1n") == pytest.approx(2.1e-9)
    assert blocks.spice_number("60f") == pytest.approx(60e-15)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("0.067") == pytest.approx(0.067)
    assert blocks.spice_number("236pH") == pytest.approx(236e-12)
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("{lb}")


def test_design_values_read_from_the_levels():
    values = blocks.design_values()
    assert values["lt"] == pytest.approx(236e-12)
    assert values["pad_c"] == pytest.approx(60e-15)
    assert values["mixer_r"] == pytest.approx(2000)


def test_expression_values_are_left_out(tmp_path):
    deck = tmp_path / "levels.spice"
    deck.write_text("* levels\nrfixed a b 0.5\nrswitched b c {1m + pad*1e12}\nlwire c d 1n\n")
    print(f"reading {deck.name}")
    values = blocks.element_values(deck)
    assert values == {"rfixed": pytest.approx(0.5), "lwire": pytest.approx(1e-9)}


def test_block_table_reads_complex_columns():
    table = blocks.read_table(CASES / "tank_good.txt")
    assert table["scale"][0] == pytest.approx(4.5e9)
    assert table["v_tank"][1] == pytest.approx(1.0 + 0j)
    assert table["i_tank"][1] == pytest.approx(0.025 + 0.11j)


@pytest.mark.parametrize("name", ["tank_missing_column.txt", "tank_text.txt", "tank_no_rows.txt",
                                  "tank_nan.txt", "tank_no_header.txt"])
def test_garbled_block_result_fails(name):
    with pytest.raises(blocks.BlockError) as error:
        blocks.read_table(CASES / name)
    print(f"{name}: {error.value}")


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "tank_corner_3.txt")


def write_table(path, scale, columns):
    """A table in the layout that ngspice's wrdata gives."""
    names, values = ["frequency"], [np.asarray(scale, dtype=float)]
    for name, column in columns.items():
        column = np.broadcast_to(np.asarray(column), np.shape(scale))
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column.astype(float))
    rows = [" ".join(f"{name:>17}" for name in names)]
    rows += [" ".join(f"{value: .10e}" for value in row) for row in np.array(values).T]
    path.write_text("\n".join(rows) + "\n")


def known_admittance(frequencies, size, seed):
    rng = np.random.default_rng(seed)
    base = rng.normal(size=(size, size)) + 1j * rng.normal(size=(size, size))
    return base[None, :, :] * (1 + frequencies[:, None, None] / 1e10)


def write_condition(folder, condition, frequencies):
    """Every file of one condition, with known port admittances."""
    rng = np.random.default_rng(7)
    cascode = known_admittance(frequencies, 4, 1)
    buffer = known_admittance(frequencies, 2, 2)
    for code in blocks.CODES:
        for ports, y, block in ((blocks.CASCODE_PORTS, cascode, "cascode"),
                                (blocks.BUFFER_PORTS, buffer, "buffer")):
            for k, port in enumerate(ports):
                # each excitation drives mostly its own port, the others a little
                volts = 0.01 * rng.normal(size=(len(frequencies), len(ports)))
                volts = volts.astype(complex)
                volts[:, k] += 1
                amperes = np.einsum("fij,fj->fi", y, volts)
                columns = {f"v_{name}": volts[:, i] for i, name in enumerate(ports)}
                columns.update({f"i_{name}": amperes[:, i] for i, name in enumerate(ports)})
                write_table(folder / f"{block}_{condition}_{code}_{port}.txt", frequencies, columns)
        write_table(folder / f"tank_{condition}_{code}.txt", frequencies,
                    {"v_tank": np.ones(len(frequencies), complex), "i_tank": (0.02 + 0.1j) * np.ones(len(frequencies))})
        write_table(folder / f"bias_{condition}_{code}.txt", [1.5],
                    {"vbias_v": [0.80], "supply_a": [0.0135]})
        write_table(folder / f"driver_{condition}_{code}.txt", [0.8],
                    {"collector_a": [4.3e-3], "emitter_a": [4.31e-3], "vbe_v": [0.772]})
        write_table(folder / f"follower_{condition}_{code}.txt", [1.5], {"follower_a": [2e-3]})
        write_table(folder / f"force_{condition}_{code}.txt", np.linspace(0.767, 0.777, 21),
                    {"force_collector_a": np.linspace(3.5e-3, 5.3e-3, 21)})
    write_table(folder / f"esd_{condition}.txt", frequencies,
                {"v_pad": np.ones(len(frequencies), complex), "i_pad": 1e-3j * np.ones(len(frequencies))})
    return cascode, buffer


def test_block_set_gives_the_port_admittances(tmp_path):
    frequencies = np.linspace(4.5e9, 6.0e9, 31)
    cascode, buffer = write_condition(tmp_path, "corner", frequencies)
    data = blocks.BlockData.read(tmp_path, "corner")
    assert np.allclose(data.cascode[3], cascode, rtol=1e-8, atol=1e-12)
    assert np.allclose(data.buffer[6], buffer, rtol=1e-8, atol=1e-12)
    assert data.tank[0][0] == pytest.approx(0.02 + 0.1j)


@pytest.mark.parametrize("gone", ["tank_corner_5.txt", "cascode_corner_2_e.txt",
                                  "force_corner_7.txt", "esd_corner.txt"])
def test_block_set_with_one_file_gone_fails(tmp_path, gone):
    frequencies = np.linspace(4.5e9, 6.0e9, 31)
    write_condition(tmp_path, "corner", frequencies)
    os.remove(tmp_path / gone)
    with pytest.raises(blocks.BlockError) as error:
        blocks.BlockData.read(tmp_path, "corner")
    print(f"without {gone}: {error.value}")


def test_block_set_on_another_grid_fails(tmp_path):
    frequencies = np.linspace(4.5e9, 6.0e9, 31)
    write_condition(tmp_path, "corner", frequencies)
    write_table(tmp_path / "tank_corner_4.txt", np.linspace(4.5e9, 6.0e9, 16),
                {"v_tank": np.ones(16, complex), "i_tank": np.ones(16, complex)})
    with pytest.raises(blocks.BlockError):
        blocks.BlockData.read(tmp_path, "corner")


# the model's trim against the transistors' in the sign-off run

RUNS = Path(__file__).resolve().parents[1] / "build" / "signoff" / "lna" / "spec"
KEPT = re.compile(r"trim: kept tank code (\d) and bias code (\d)")


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold"])
def test_model_keeps_the_transistors_codes(corner):
    model_log = RUNS / "model" / corner / "command.log"
    ac_log = RUNS / "ac" / corner / "run.log"
    for path in (model_log, ac_log):
        if not path.is_file():
            pytest.fail(f"{path} is missing (run signoff first)")
    values = parse_values(model_log.read_text())
    kept = KEPT.findall(ac_log.read_text())
    assert len(kept) == 1, "the ac bench must keep exactly one pair of codes"
    print(f"{corner}: model keeps {values['model_tank_code']:.0f} {values['model_bias_code']:.0f}, "
          f"transistors {kept[0][0]} {kept[0][1]}")
    assert (values["model_tank_code"], values["model_bias_code"]) == (int(kept[0][0]), int(kept[0][1]))


# MIM density of the corner and the out-of-range flag

CAP_LIBRARY = Path(__file__).resolve().parent / "cases" / "model" / "cornerCAP.lib"


def corner_header(tmp_path, *sections):
    lines = ["* run at a corner"]
    lines += [f".lib {CAP_LIBRARY} {section}" for section in sections]
    path = tmp_path / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("section, ratio", [("cap_wcs", 1.1), ("cap_bcs", 0.9), ("cap_typ", 1.0)])
def test_mim_density_of_the_corner(tmp_path, section, ratio):
    print(f"{section}: expect {ratio}")
    assert blocks.mim_density_ratio(corner_header(tmp_path, section)) == pytest.approx(ratio)


@pytest.mark.parametrize("sections", [(), ("cap_wcs", "cap_bcs"), ("cap_odd",), ("nokit",)],
                         ids=["none", "two", "no density", "unknown section"])
def test_mim_density_needs_one_known_section(tmp_path, sections):
    with pytest.raises(blocks.BlockError):
        blocks.mim_density_ratio(corner_header(tmp_path, *sections))


def test_mim_density_without_header_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.mim_density_ratio(tmp_path / "missing.spice")


def test_out_of_range_only_at_an_end_beyond_60_mhz():
    # every code above 5.2 GHz, code 000 nearest at 100 MHz, then 50 MHz
    low = {code: 5.3e9 + 0.08e9 * code for code in range(8)}
    assert trim.out_of_range(0, low)
    # every code below, code 111 nearest at 70 MHz, then 50 MHz
    high = {code: 5.1e9 - 0.08e9 * (7 - code) for code in range(8)}
    assert not trim.out_of_range(0, {**low, 0: 5.25e9})
    assert trim.out_of_range(7, {**high, 7: 5.13e9})
    assert not trim.out_of_range(7, {**high, 7: 5.15e9})
    # a middle code is never flagged, however far its peak
    assert not trim.out_of_range(3, {**low, 3: 6.0e9})
