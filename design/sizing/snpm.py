#!/usr/bin/env python3
# Simultaneous noise and power match of the driver

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

FREQ = 5.2e9
OMEGA = 2 * math.pi * FREQ
BOLTZMANN = 1.380649e-23
T0 = 290.0
DRIVER_BUDGET_A = 6.0e-3
RS_TARGET = 50.0
ROOT = Path(__file__).resolve().parents[2]
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("snpm: PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerHBT.lib").is_file():
        sys.exit(f"snpm: no ihp-sg13g2 models under {pdk_root}")
    return models


def spiceinit(work):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "r3_cmc.osdi")]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(work, name, text, expect):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True,
                            text=True, timeout=600)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    text_out = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or "error" in text_out or "stepping failed" in text_out:
        sys.exit(f"snpm: ngspice failed on {deck}, see {name}.log")
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in expect if key not in values]
    if missing:
        sys.exit(f"snpm: {deck} printed no {', '.join(missing)}")
    return values


def header(models):
    return "\n".join([
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerDIO.lib'} dio_tt",
        f".include {ROOT / 'design' / 'models' / 'coil_q15.spice'}",
        f".include {ROOT / 'design' / 'models' / 'rf_pad.spice'}",
        ".temp 27",
    ])


def driver_instances(emitters, collector, base, emitter):
    # repeat Nx=10 instances, with the remainder in one smaller device
    lines, left, index = [], emitters, 0
    while left > 0:
        nx = min(10, left)
        lines.append(f"xq{index} {collector} {base} {emitter} 0 npn13G2 Nx={nx}")
        left -= nx
        index += 1
    return "\n".join(lines)


def source_points(guess):
    # source impedances around the expected optimum, for the four-term fit
    points = []
    for scale in (0.5, 1.0, 2.0):
        for reactance in (-1.0, 0.0, 1.0):
            points.append((guess * scale, guess * reactance))
    return points


def noise_parameters(work, models, emitters, current, tag):
    guess = 4000.0 / emitters
    points = source_points(guess)
    body = [
        f"noise parameters, {emitters} emitters at {current * 1e3:.3f} mA",
        header(models),
        "rload co cs 50 noisy=0",
        "vcs cs 0 -0.25",
        f"ie e 0 dc {current}",
        "ce e 0 1",
        "lfeed b 0 1u",
        "vs s 0 dc 0 ac 1",
        "rs s x 50 noisy=0",
        "ls x y 1f",
        "cs y b 1",
        driver_instances(emitters, "co", "b", "e"),
        ".control",
        "op",
        "let ic_a = -i(vcs)",
        "let vbe_v = -v(e)",
        "print ic_a vbe_v",
    ]
    for index, (resistance, reactance) in enumerate(points):
        inductance = max(reactance, 0.0) / OMEGA + 1e-15
        capacitance = 1.0 if reactance >= 0 else -1.0 / (OMEGA * reactance)
        body += [
            f"alter rs = {resistance}",
            f"alter ls = {inductance}",
            f"alter cs = {capacitance}",
            f"ac lin 1 {FREQ} {FREQ}",
            f"let av{index} = mag(v(co))",
            f"print av{index}",
            f"noise v(co) vs lin 1 {FREQ} {FREQ}",
            f"let on{index} = onoise_spectrum",
            f"print on{index}",
        ]
    body += [".endc", ".end", ""]
    expect = ["ic_a"] + [f"av{i}" for i in range(len(points))] + [f"on{i}" for i in range(len(points))]
    values = run_deck(work, tag, "\n".join(body), expect)

    # fit F*Gs = a*Gs + Rn*|Ys|^2 + b*Bs + c, exact for a linear noisy two-port
    rows, target = [], []
    for index, (resistance, reactance) in enumerate(points):
        source_noise = 4 * BOLTZMANN * T0 * resistance * values[f"av{index}"] ** 2
        factor = 1 + values[f"on{index}"] ** 2 / source_noise
        admittance = 1 / complex(resistance, reactance)
        rows.append([admittance.real, abs(admittance) ** 2, admittance.imag, 1.0])
        target.append(factor * admittance.real)
    (a, rn, b, c), *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    b_opt = -b / (2 * rn)
    g_opt = math.sqrt(max(c / rn - b_opt ** 2, 1e-12))
    f_min = a + rn * (g_opt ** 2 + b_opt ** 2) / g_opt + b * b_opt / g_opt + c / g_opt
    z_opt = 1 / complex(g_opt, b_opt)
    return {
        "ic": values["ic_a"], "vbe": values["vbe_v"], "nfmin_db": 10 * math.log10(f_min),
        "zopt": z_opt, "rn": rn,
    }


def input_impedance(work, models, design, tag, points):
    # half circuit from the pad inwards, biased as in the amplifier
    lines = [
        f"input impedance, {tag}",
        header(models),
        f".param lb={design['lb']} le={design['le']}",
        "vcc vcc 0 1.5",
        "vprobe pad 0 dc 0 ac 1",
        "xpad pad 0 rf_pad c=60f",
        "xdvdd vcc pad 0 diodevdd_2kv",
        "xdvss vcc pad 0 diodevss_2kv",
        "xlb pad bc coil_q15 l={lb}",
        f"xblock bc b cap_cmim w={design['block_w']} l={design['block_w']} m=1",
        "xfeed qb b 0 rppd w=0.5u l=9.57u m=1 b=0",
        f"ibias vcc qb {design['qb_current']}",
        "xqbase qb qbb 0 0 npn13G2 Nx=2",
        "xqbr qb qbb 0 rppd w=1u l=720u m=1 b=0",
        "xle e ew coil_q15 l={le}",
        f"lwire ew 0 {design['wire_l']}",
        driver_instances(design["emitters"], "cc", "b", "e"),
        "\n".join(f"xcascode{i} tank vcasc cc 0 npn13G2 Nx=10" for i in range(design["cascodes"])),
        f"vcasc vcasc 0 {design['vcasc']}",
        "vtank vcc tankc 0",
        "rtank tankc tank 30",
        ".control",
    ]
    for index, (le, lb) in enumerate(points):
        lines += [
            f"alterparam le = {le}",
            f"alterparam lb = {lb}",
            "reset",
            f"ac lin 1 {FREQ} {FREQ}",
            "let zin = -1 / i(vprobe)",
            f"let re{index} = real(zin)",
            f"let im{index} = imag(zin)",
            f"print re{index} im{index}",
        ]
    lines += ["op", "let idriver = i(vtank)", "print idriver", ".endc", ".end", ""]
    expect = ["idriver"] + [f"re{i}" for i in range(len(points))] + [f"im{i}" for i in range(len(points))]
    values = run_deck(work, tag, "\n".join(lines), expect)
    design["idriver"] = values["idriver"]
    return [complex(values[f"re{i}"], values[f"im{i}"]) for i in range(len(points))]


def solve_match(work, models, design):
    # Newton steps on (Le, Lb) towards Zin = 50 + j0, with a numerical Jacobian
    for step in range(12):
        le, lb = design["le"], design["lb"]
        delta_le, delta_lb = 5e-12, 20e-12
        base, moved_le, moved_lb = input_impedance(
            work, models, design, f"match_{step}", [(le, lb), (le + delta_le, lb), (le, lb + delta_lb)])
        design["qb_current"] *= DRIVER_BUDGET_A / design["idriver"]
        error = base - RS_TARGET
        if abs(error) < 0.05:
            return base
        jacobian = np.array([[(moved_le - base).real / delta_le, (moved_lb - base).real / delta_lb],
                             [(moved_le - base).imag / delta_le, (moved_lb - base).imag / delta_lb]])
        change = np.linalg.solve(jacobian, [-error.real, -error.imag])
        design["le"] = min(max(le + 0.7 * change[0], 20e-12), 1e-9)
        design["lb"] = min(max(lb + 0.7 * change[1], 0.2e-9), 8e-9)
        print(f"  match step {step}: Zin {base.real:.1f}{base.imag:+.1f}j ohm, driver "
              f"{design['idriver'] * 1e3:.2f} mA, next Le {design['le'] * 1e12:.0f} pH, "
              f"Lb {design['lb'] * 1e9:.3f} nH", flush=True)
    sys.exit("snpm: the match did not converge in 12 steps")


def crossing(xs, ys, level):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if (y0 - level) * (y1 - level) <= 0 and y1 != y0:
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    return None


def plot(path, xs, ys, chosen, xlabel, ylabel, title, logx=False, level=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    axes.plot(xs, ys, "o-", markersize=3)
    if level is not None:
        axes.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    axes.plot([chosen[0]], [chosen[1]], "r*", markersize=11)
    if logx:
        from matplotlib.ticker import NullFormatter, ScalarFormatter
        axes.set_xscale("log")
        axes.set_xticks([20, 50, 100, 200, 400])
        axes.xaxis.set_major_formatter(ScalarFormatter())
        axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--work", default="build/sizing")
    args = parser.parse_args()
    out = Path(args.out)
    work = Path(args.work)
    out.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)
    models = kit_models()
    spiceinit(work)

    # step 1: NFmin against current density, one Nx=10 device
    densities = [20e-6, 30e-6, 40e-6, 50e-6, 60e-6, 75e-6, 90e-6, 110e-6, 140e-6, 180e-6,
                 230e-6, 300e-6, 400e-6]
    step1 = []
    for index, density in enumerate(densities):
        params = noise_parameters(work, models, 10, density * 10, f"step1_{index}")
        params["density"] = params["ic"] / 10
        # emitters for 50 ohm scale inversely with Re(Zopt) of parallel devices
        params["emitters_50"] = 10 * params["zopt"].real / RS_TARGET
        params["current_50"] = params["emitters_50"] * params["density"]
        step1.append(params)
        print(f"step 1: {params['density'] * 1e6:6.1f} uA/emitter  NFmin {params['nfmin_db']:.3f} dB"
              f"  Zopt(10) {params['zopt'].real:6.1f}{params['zopt'].imag:+7.1f}j ohm"
              f"  50 ohm needs {params['emitters_50']:5.1f} emitters, {params['current_50'] * 1e3:5.2f} mA",
              flush=True)
    nf_floor = min(p["nfmin_db"] for p in step1)
    xs = [p["density"] for p in step1]
    currents = [p["current_50"] for p in step1]
    density = crossing(xs, currents, DRIVER_BUDGET_A)
    if density is None:
        sys.exit("snpm: no density lands on the driver budget")
    nf_at = float(np.interp(density, xs, [p["nfmin_db"] for p in step1]))
    if nf_at > nf_floor + 0.1:
        print(f"snpm: NFmin at the budget density is {nf_at - nf_floor:.2f} dB above the floor, "
              "more than 0.1 dB")
    print(f"step 1: {density * 1e6:.1f} uA/emitter lands on {DRIVER_BUDGET_A * 1e3:.1f} mA,"
          f" NFmin {nf_at:.3f} dB, {nf_at - nf_floor:.3f} dB above the floor {nf_floor:.3f} dB")
    plot(out / "snpm_nfmin_density.png", [x * 1e6 for x in xs], [p["nfmin_db"] for p in step1],
         (density * 1e6, nf_at), "collector current density (uA per emitter)", "NFmin (dB)",
         "Step 1: NFmin at 5.2 GHz, npn13G2, tt 27 C", logx=True)

    # step 2: Re(Zopt) against emitters at the driver budget
    counts = [40, 50, 60, 70, 80, 90, 100, 120]
    step2 = []
    for count in counts:
        params = noise_parameters(work, models, count, DRIVER_BUDGET_A, f"step2_{count}")
        step2.append(params)
        print(f"step 2: {count:3d} emitters at {DRIVER_BUDGET_A * 1e3:.1f} mA  Re(Zopt) "
              f"{params['zopt'].real:6.1f} ohm  Im(Zopt) {params['zopt'].imag:+6.1f} ohm  NFmin "
              f"{params['nfmin_db']:.3f} dB", flush=True)
    reals = [p["zopt"].real for p in step2]
    exact = crossing(counts, reals, RS_TARGET)
    if exact is None:
        sys.exit("snpm: Re(Zopt) does not cross 50 ohm over the emitter sweep")
    emitters = int(round(exact / 10.0)) * 10
    print(f"step 2: Re(Zopt) = 50 ohm at {exact:.1f} emitters, built as {emitters} (Nx=10 x {emitters // 10})")
    plot(out / "snpm_zopt_emitters.png", counts, reals,
         (emitters, float(np.interp(emitters, counts, reals))), "driver emitters (0.9 um each)",
         "Re(Zopt) per side (ohm)", f"Step 2: Re(Zopt) at {DRIVER_BUDGET_A * 1e3:.0f} mA, 5.2 GHz",
         level=RS_TARGET)

    # steps 3 and 4: emitter coil for Re(Zin), then base coil for Im(Zin), solved together
    design = {"emitters": emitters, "cascodes": emitters // 20, "lb": 2.5e-9, "le": 0.15e-9,
              "wire_l": 30e-12, "block_w": 36e-6, "vcasc": 1.45,
              "qb_current": DRIVER_BUDGET_A * 2 / emitters}
    final = solve_match(work, models, design)
    print(f"match: Zin {final.real:.1f}{final.imag:+.1f}j ohm per side at 5.2 GHz, driver "
          f"{design['idriver'] * 1e3:.2f} mA, Le {design['le'] * 1e12:.0f} pH plus "
          f"{design['wire_l'] * 1e12:.0f} pH wiring, Lb {design['lb'] * 1e9:.3f} nH")
    les = [x * 1e-12 for x in range(40, 361, 20)]
    lbs = [x * 1e-10 for x in range(10, 51, 2)]
    zins = input_impedance(work, models, design, "step3", [(le, design["lb"]) for le in les])
    zins_lb = input_impedance(work, models, design, "step4", [(design["le"], lb) for lb in lbs])
    plot(out / "snpm_rezin_le.png", [x * 1e12 for x in les], [z.real for z in zins],
         (design["le"] * 1e12, final.real), "emitter coil Le (pH), plus 30 pH wiring",
         "Re(Zin) per side (ohm)", "Step 3: Re(Zin) at 5.2 GHz, pad and ESD included",
         level=RS_TARGET)
    plot(out / "snpm_imzin_lb.png", [x * 1e9 for x in lbs], [z.imag for z in zins_lb],
         (design["lb"] * 1e9, final.imag), "base coil Lb (nH)", "Im(Zin) per side (ohm)",
         "Step 4: Im(Zin) at 5.2 GHz, pad and ESD included", level=0.0)
    summary = work / "snpm.txt"
    summary.write_text(
        f"density_ua {density * 1e6:.1f}\nemitters {emitters}\nle_ph {design['le'] * 1e12:.1f}\n"
        f"lb_nh {design['lb'] * 1e9:.3f}\nzin {final.real:.2f} {final.imag:.2f}\n")
    print(f"sizing written to {summary} and four plots to {out}")


if __name__ == "__main__":
    main()
