#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mellow_sar import histogram, spectrum  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot"]
SAMPLE_RATE_HZ = 1e6


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def linearity_plot(codes, source, output):
    result = histogram.ramp_linearity(codes)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    codes_axis = np.arange(len(result.dnl_lsb))
    upper.plot(codes_axis, result.dnl_lsb, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model DNL and INL at tt: peak {result.peak_dnl_lsb:.3f} and {result.peak_inl_lsb:.3f} LSB")
    lower.plot(codes_axis, result.inl_lsb, linewidth=0.6, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    caption(figure, f"real-number model, 2^20-sample ramp; make plots, {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=90)
    plt.close(figure)


def spectrum_plot(codes, source, output):
    power, signal = spectrum.tone_power(codes)
    power_db = 10 * np.log10(np.maximum(power, 1e-30) / power[signal])
    frequency = np.arange(len(power)) * SAMPLE_RATE_HZ / len(codes) / 1e3
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(frequency[1:], power_db[1:], linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model output spectrum at tt, {frequency[signal]:.1f} kHz, -1 dBFS: "
                   f"SNDR {spectrum.sndr_db(codes):.1f} dB, SFDR {spectrum.sfdr_db(codes):.1f} dB", fontsize=9)
    caption(figure, f"real-number model, 4096-point coherent record; make plots, {source}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=90)
    plt.close(figure)


def sampler_plot(values, source, output):
    sfdr = [values[corner] for corner in CORNERS]
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    bars = axis.bar(CORNERS, sfdr, color="tab:blue")
    axis.axhline(70, color="tab:red", linestyle="--", linewidth=1, label="limit 70 dB")
    for bar, value in zip(bars, sfdr):
        axis.text(bar.get_x() + bar.get_width() / 2, value + 1, f"{value:.1f}", ha="center", fontsize=8)
    axis.set_ylabel("SFDR (dB)")
    axis.set_ylim(0, max(sfdr) + 12)
    axis.set_title("Sampled-signal SFDR, 484 kHz, -1 dBFS", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    caption(figure, f"transistors, extracted array; make plots, {source}")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output, dpi=90)
    plt.close(figure)


def row_values(path, row):
    """Return {corner: value} of one row in a run's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row:
                values[record["where"]] = float(record["value"])
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise SystemExit(f"Error: {path} has no {row} value at {', '.join(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run's folder, such as build/signoff/mellow_sar")
    parser.add_argument("--output", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--label", help="the run's name in the captions (default: its folder)")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    source = arguments.label or str(run)
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    model = run / "spec" / "adc_model" / "tt"
    try:
        print("plotting the model's DNL and INL", file=sys.stderr)
        linearity_plot(histogram.read_codes(model / "ramp" / "codes.txt"), source, output / "model_linearity.png")
        print("plotting the model's spectrum", file=sys.stderr)
        spectrum_plot(histogram.read_codes(model / "sine" / "codes.txt"), source, output / "model_spectrum.png")
    except (histogram.RecordError, spectrum.RecordError) as error:
        raise SystemExit(f"Error: {error}")
    print("plotting the sampler's SFDR", file=sys.stderr)
    sampler_plot(row_values(run / "spec" / "values.csv", "sampler_sfdr"), source, output / "sampler_sfdr.png")
    print(f"wrote the plots to {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
