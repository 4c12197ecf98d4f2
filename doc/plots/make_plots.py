#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def table(path):
    rows = Path(path).read_text().split("\n")
    header = rows[0].split()
    data = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    if data.ndim != 2 or data.shape[1] != len(header):
        sys.exit(f"make_plots: {path} is not a complete table")
    return header, data


def run_file(runs, run, name):
    """One file of a named run folder, wherever signoff put the corner."""
    matches = sorted((runs / run).glob(f"spec/*/*/{name}"))
    if not matches:
        sys.exit(f"make_plots: no {name} in {runs / run}")
    return matches[0]


def figure(plt, width=6.4, height=3.8):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    path = out / name
    fig.savefig(path)
    print(f"make_plots: wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=Path("build/datasheet"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = {corner: json.loads(run_file(args.runs, f"model_{corner}", "model_curves.json").read_text())
              for corner in CORNERS}

    # read each tank code's sweep
    fig, axis = figure(plt)
    for code in range(8):
        header, data = table(run_file(args.runs, "tank_sweep_tt", f"tank_sweep_code{code}.txt"))
        axis.plot(data[:, 0] / 1e9, data[:, 1], label=f"{code:03b}")
    axis.axvline(5.2, color="grey", linestyle=":")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("Gain at every tank code, tt, bias code 100 (extracted)")
    axis.legend(title="tank code", ncol=4, fontsize=8)
    save(fig, args.out, "gain_tank_codes.png")

    # noise figure at the corners
    fig, axis = figure(plt)
    for corner in CORNERS:
        c = curves[corner]
        axis.plot(np.array(c["amplifier_nf_frequency_hz"]) / 1e9, c["amplifier_nf_db"],
                  color=COLOURS[corner], label=f"{corner}, codes {c['tank_code']:03b} {c['bias_code']:03b}")
    axis.axhline(4, color="grey", linestyle="--")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_title("Noise figure after trim (extracted)")
    axis.legend(fontsize=8)
    save(fig, args.out, "nf_corners.png")

    # input reflection at the corners
    fig, axis = figure(plt)
    for corner in CORNERS:
        c = curves[corner]
        axis.plot(np.array(c["frequency_hz"]) / 1e9, c["amplifier_s11_db"], color=COLOURS[corner], label=corner)
    axis.plot([5.15, 5.35], [-8, -8], color="grey", linestyle="--")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("Differential S11 after trim (extracted)")
    axis.legend(fontsize=8)
    save(fig, args.out, "s11_corners.png")

    # gain and supply against bias code
    fig, (gain_axis, supply_axis) = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        c = curves[corner]
        gain_axis.plot(range(8), c["bias_codes_gain_db"], "o-", color=COLOURS[corner], label=corner)
        supply_axis.plot(range(8), c["bias_codes_supply_ma"], "o-", color=COLOURS[corner], label=corner)
    for axis, label in ((gain_axis, "Gain at 5.2 GHz (dB)"), (supply_axis, "Supply current (mA)")):
        axis.grid(True, alpha=0.3)
        axis.set_xlabel("Bias code")
        axis.set_ylabel(label)
        axis.set_xticks(range(8))
    gain_axis.axhline(13, color="grey", linestyle="--")
    gain_axis.legend(fontsize=7)
    fig.suptitle("Bias code at the kept tank code (model)", fontsize=10)
    save(fig, args.out, "bias_codes.png")

    # stability of both modes
    fig, (k_axis, delta_axis) = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100)
    for mode, name in ((1, "differential"), (2, "common")):
        header, data = table(run_file(args.runs, "stability_tt", f"stability_mode{mode}.txt"))
        k_axis.semilogx(data[:, 0] / 1e9, data[:, 1], label=name)
        delta_axis.semilogx(data[:, 0] / 1e9, data[:, 2], label=name)
    k_axis.axhline(1, color="grey", linestyle="--")
    delta_axis.axhline(1, color="grey", linestyle="--")
    for axis, label in ((k_axis, "Rollett K"), (delta_axis, "|delta|")):
        axis.grid(True, alpha=0.3)
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel(label)
        axis.legend(fontsize=8)
    k_axis.set_yscale("log")
    fig.suptitle("Stability after trim, tt (extracted)", fontsize=10)
    save(fig, args.out, "stability.png")

    # trim residual over the spread
    fig, axes = plt.subplots(1, 4, figsize=(8.0, 2.6), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        c = curves[corner]
        steps = 100 * np.array(c["spread_steps"])
        residual = np.array(c["spread_residual_mhz"])
        image = axis.imshow(residual, origin="lower", cmap="viridis_r", vmin=0, vmax=200,
                            extent=[steps[0] - 1.25, steps[-1] + 1.25, steps[0] - 1.25, steps[-1] + 1.25])
        axis.contour(steps, steps, residual, levels=[60], colors="white", linewidths=1)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Capacitors (%)", fontsize=8)
    axes[0].set_ylabel("Coils (%)", fontsize=8)
    fig.colorbar(image, ax=axes, label="Peak error (MHz)", shrink=0.9)
    fig.suptitle("Peak error after the production trim over the spread (model); white: 60 MHz", fontsize=9)
    path = args.out / "trim_residual.png"
    fig.savefig(path)
    print(f"make_plots: wrote {path}")

    # the model against the transistors
    fig, axis = figure(plt)
    for corner in CORNERS:
        c = curves[corner]
        frequency = np.array(c["frequency_hz"]) / 1e9
        axis.plot(frequency, c["amplifier_gain_db"], color=COLOURS[corner], label=f"{corner}, extracted")
        axis.plot(frequency, c["model_gain_db"], color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("Model against the transistors at the trimmed codes")
    axis.legend(fontsize=7, ncol=2)
    save(fig, args.out, "model_vs_transistors.png")


if __name__ == "__main__":
    main()
