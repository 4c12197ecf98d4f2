"""Model bench: block simulations, the model, its trim and the transistors"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, trim
from .amplifier import CENTRE, Amplifier

AMPLIFIER_INCLUDES = ("design/models/coil_q15.spice", "design/models/rf_pad.spice",
                      "design/lna_core.spice", "design/lna.spice", "benches/fixture.spice")


def transistors(folder, tank_code, bias_code):
    """The whole amplifier at the corner with the model's codes."""
    includes = [blocks.ROOT / path for path in AMPLIFIER_INCLUDES]
    codes = {"amplifier_tank_code": tank_code, "amplifier_bias_code": bias_code}
    text = blocks.wrapper("whole amplifier", [blocks.DECKS / "amplifier.sp"], None, codes, includes)
    blocks.run_deck("amplifier", text, folder)
    ac = blocks.read_table(folder / "amplifier_ac.txt")
    op = blocks.read_table(folder / "amplifier_op.txt")
    nf = blocks.read_table(folder / "amplifier_nf.txt")
    return ac, op, nf


def peak_db(frequencies, gain_db, low=4.7e9, high=5.7e9):
    window = (frequencies >= low - 1) & (frequencies <= high + 1)
    best = int(np.argmax(gain_db[window]))
    return frequencies[window][best], gain_db[window][best]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    design = blocks.design_values()
    data = blocks.simulate(folder, design)
    tester = Amplifier(design, data["tester"], 27.0)
    corner = Amplifier(design, data["corner"], temperature)

    # production trim at the tester, then the corner's own conditions
    print("model: production trim at 27 C and 1.5 V", flush=True)
    tank_code, bias_code, peaks = trim.search(tester)
    for code in range(8):
        print(f"model: tank code {code} peaks at {peaks[code] / 1e6:.1f} MHz at the tester")
    print(f"model: kept tank code {tank_code:03b} and bias code {bias_code:03b}")
    flagged = trim.out_of_range(tank_code, peaks)
    if flagged:
        print(f"model: out of range, tank code {tank_code:03b} peaks "
              f"{abs(peaks[tank_code] - CENTRE) / 1e6:.1f} MHz from 5.2 GHz")
    model = corner.response(tank_code, bias_code)
    model_peak_hz, model_peak_db = model.peak()

    # the whole amplifier at the same codes
    ac, op, nf = transistors(folder, tank_code, bias_code)
    frequencies = ac["scale"]
    if len(frequencies) != len(model.frequencies) or not np.allclose(frequencies, model.frequencies):
        raise blocks.BlockError("the whole amplifier was simulated on another frequency grid")
    amplifier_db = 20 * np.log10(np.abs(ac["gain"]))
    amplifier_peak_hz, amplifier_peak_db = peak_db(frequencies, amplifier_db)
    band = (frequencies >= 5.15e9 - 1) & (frequencies <= 5.35e9 + 1)
    amplifier_s11 = 20 * np.log10(np.abs(ac["gamma"]))
    amplifier_nf = float(np.interp(CENTRE, nf["scale"], nf["nf_db"]))

    # third-order intercept from the drivers' measured nonlinearity
    iip3 = corner.iip3_dbm(tank_code, bias_code)

    # spread of coils and capacitors
    print("model: production trim over the coil and capacitor spread", flush=True)
    mim_ratio = blocks.mim_density_ratio(os.environ["SIGNOFF_HEADER"])
    print(f"model: the corner's MIM density is {mim_ratio:.3f} of typical", flush=True)
    steps, residual = trim.spread_grid(tester, corner, mim_ratio)
    reach_high = trim.reach(tester, corner, +1)
    reach_low = trim.reach(tester, corner, -1)

    # figures
    report("gain_error_db", abs(model_peak_db - amplifier_peak_db))
    report("iip3_dbm", iip3)
    report("trim_residual_mhz", residual.max() / 1e6)
    report("trim_share_pct", 100 * np.mean(residual <= trim.PEAK_LIMIT_HZ))
    report("trim_reach_coil_high_pct", 100 * reach_high)
    report("trim_reach_coil_low_pct", 100 * reach_low)
    report("trim_out_of_range", int(flagged))
    report("mim_density_ratio", mim_ratio)
    report("model_peak_gain_db", model_peak_db)
    report("amplifier_peak_gain_db", amplifier_peak_db)
    report("model_peak_error_mhz", abs(model_peak_hz - CENTRE) / 1e6)
    report("amplifier_peak_error_mhz", abs(amplifier_peak_hz - CENTRE) / 1e6)
    report("model_nf_db", model.at(model.nf_db))
    report("amplifier_nf_db", amplifier_nf)
    report("nf_error_db", abs(model.at(model.nf_db) - amplifier_nf))
    report("model_s11_db", model.s11_db[band].max())
    report("amplifier_s11_db", amplifier_s11[band].max())
    report("model_supply_ma", corner.supply_ma(bias_code))
    report("amplifier_supply_ma", op["supply_a"][0] * 1e3)
    report("model_tank_code", tank_code)
    report("model_bias_code", bias_code)
    report("vdd_v", float(os.environ["SIGNOFF_VDD"]))
    report("temp_c", temperature)

    # curves for the datasheet
    curves = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "tank_code": tank_code, "bias_code": bias_code,
        "frequency_hz": frequencies.tolist(),
        "model_gain_db": model.gain_db.tolist(),
        "amplifier_gain_db": amplifier_db.tolist(),
        "model_s11_db": model.s11_db.tolist(),
        "amplifier_s11_db": amplifier_s11.tolist(),
        "model_nf_db": model.nf_db.tolist(),
        "amplifier_nf_frequency_hz": nf["scale"].tolist(),
        "amplifier_nf_db": nf["nf_db"].tolist(),
        "tank_codes_gain_db": [corner.response(code, bias_code, noise=False).gain_db.tolist()
                               for code in range(8)],
        "bias_codes_gain_db": [corner.gain_db_at_centre(tank_code, code) for code in range(8)],
        "bias_codes_supply_ma": [corner.supply_ma(code) for code in range(8)],
        "spread_steps": steps.tolist(),
        "spread_residual_mhz": (residual / 1e6).tolist(),
        "mim_density_ratio": mim_ratio,
    }
    (folder / "model_curves.json").write_text(json.dumps(curves))


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
