"""Datasheet plots from the run folders of 'signoff run signoff/bluvane.toml'."""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import nf  # noqa: E402
import rawfile  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
NOTE = "schematic, extracted attenuator"


def run_folder(root, bench, corner):
    folder = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise SystemExit("plots: no run folder %s" % folder)
    return folder


def trim_plot(root, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C3")):
        table = np.loadtxt(os.path.join(run_folder(root, "trim", corner), "gains.txt"))
        axis.plot(table[:, 0], table[:, 1], "o-", color=colour, label="%s high gain" % corner)
        axis.plot(table[:, 0], table[:, 2], "s--", color=colour, label="%s low gain" % corner)
    axis.axhline(20.0, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain at 600 MHz (dB)")
    axis.set_title("Gain by trim code, attenuator code 0 (%s)" % NOTE, fontsize=8)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "trim_gain.png"), dpi=110)


def s11_plot(root, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        plot = rawfile.load(os.path.join(run_folder(root, "s11", corner), "s11.raw"))
        freq = plot.scale.real
        s11 = 2 * plot.voltage("inp,inn") / plot.voltage("gp,gn") - 1
        axis.plot(freq / 1e6, 20 * np.log10(np.abs(s11)), label=corner)
    axis.axhline(-8.0, color="red", linewidth=0.8)
    axis.axvspan(170, 860, color="grey", alpha=0.1)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("Input reflection, 75 ohm differential, 1 pF per side (%s)" % NOTE, fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "s11.png"), dpi=110)


def gain_frequency_plot(root, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for code in range(6):
        for corner, style in zip(CORNERS, ("-", ":", "--")):
            if corner != "tt" and code:
                continue
            plot = rawfile.load(os.path.join(run_folder(root, "droop", corner), "gain_code%d.raw" % code))
            gain = 20 * np.log10(np.abs(plot.voltage("outp,outn") / plot.voltage("inp,inn")))
            label = "code %d" % code if corner == "tt" else "code 0, %s" % corner
            axis.plot(plot.scale.real / 1e6, gain, style, color="C%d" % code, label=label)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain, pins to load (dB)")
    axis.set_title("Gain by attenuator code at trim 8, tt unless marked (%s)" % NOTE,
                   fontsize=8)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "gain_frequency.png"), dpi=110)


def calibrated_code(folder):
    with open(os.path.join(folder, "command.log")) as handle:
        for line in handle:
            if line.startswith("calibrated_code = "):
                return int(line.split("=")[1])
    raise SystemExit("plots: %s/command.log names no calibrated code" % folder)


def nf_plot(root, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        folder = run_folder(root, "nf", corner)
        code = calibrated_code(folder)
        plot = rawfile.load(os.path.join(folder, "nf_code%d.raw" % code), "noise spectral")
        freqs = plot.scale.real
        density = plot.vector("inoise_spectrum").real
        axis.plot(freqs / 1e6, [nf.noise_figure_db(value) for value in density], label="%s, trim %d" % (corner, code))
    axis.plot([600], [5.5], "rv", label="5.5 dB limit at 600 MHz")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure at the calibrated trim code, 75 ohm source (%s, .noise)" % NOTE, fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "nf.png"), dpi=110)


def calibration_plot(root, out):
    plot = rawfile.load(os.path.join(run_folder(root, "cal", "tt"), "stress.raw"))
    time = plot.scale.real * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(time, plot.voltage("xdut.detout").real, label="output detector")
    upper.plot(time, plot.voltage("xdut.detref").real, label="reference detector")
    upper.set_ylabel("detector (V)")
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.plot(time, plot.voltage("cmpclk").real, label="CMPCLK")
    lower.plot(time, plot.voltage("cmpout").real, label="CMPOUT")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("V")
    lower.legend(fontsize=7)
    lower.grid(True, alpha=0.3)
    upper.set_title("Calibration at tt, whole circuit, bluvane_cal in d_cosim (%s)" % NOTE, fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "calibration.png"), dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="signoff's out folder, for example build/signoff/bluvane")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    trim_plot(args.root, args.out)
    s11_plot(args.root, args.out)
    gain_frequency_plot(args.root, args.out)
    nf_plot(args.root, args.out)
    calibration_plot(args.root, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
