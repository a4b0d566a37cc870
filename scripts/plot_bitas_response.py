#!/usr/bin/env python3
"""Draws doc/bitas_response.png: the ideal z-model of bitas_lowpass at 20 kHz and 1.024 MHz."""

import argparse
import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from misolt.filter import bitas, prototype, study, zmodel  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/bitas_response.png")
    args = parser.parse_args(argv)

    proto = prototype.CC052548
    analysis = prototype.analyse(proto)
    fc, fs = study.FC_HZ, study.FS_HZ
    model = zmodel.design(proto, fc, fs)
    edge = fs / math.pi * math.atan(analysis.stopband_edge * bitas.warp(fc, fs))

    wide = np.linspace(0, 100e3, 4001)
    narrow = np.linspace(0, 22e3, 2201)
    gain_db = lambda f: 20 * np.log10(np.maximum(np.abs(model.output_response(f)), 1e-12) / 0.5)

    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.3), dpi=100)

    # response to 100 kHz
    axes[0].plot(wide / 1e3, gain_db(wide), color="C0", lw=1.2)
    axes[0].axhline(-analysis.stopband_loss_db, color="C3", lw=0.8, ls="--")
    axes[0].axvline(edge / 1e3, color="C3", lw=0.8, ls=":")
    axes[0].set_ylim(-80, 5)
    axes[0].set_title("VOUT / VIN, ideal", fontsize=9)
    axes[0].set_xlabel("frequency (kHz)", fontsize=8)
    axes[0].set_ylabel("gain re 0.5 (dB)", fontsize=8)
    axes[0].text(edge / 1e3 + 2, -36, f"{analysis.stopband_loss_db:.1f} dB\nabove {edge / 1e3:.1f} kHz",
                 fontsize=7, color="C3")

    # passband ripple
    axes[1].plot(narrow / 1e3, gain_db(narrow), color="C0", lw=1.2)
    axes[1].axhline(-analysis.ripple_db, color="C3", lw=0.8, ls="--")
    axes[1].axvline(fc / 1e3, color="C3", lw=0.8, ls=":")
    axes[1].set_ylim(-1.0, 0.2)
    axes[1].set_title(f"passband, ripple {analysis.ripple_db:.2f} dB", fontsize=9)
    axes[1].set_xlabel("frequency (kHz)", fontsize=8)

    # integrator outputs before scaling
    for name, row in zip(model.nodes, np.abs(model.response(wide[:1801]))):
        axes[2].plot(wide[:1801] / 1e3, row, lw=1.0, label=name)
    axes[2].set_title("integrator outputs per volt, unscaled", fontsize=9)
    axes[2].set_xlabel("frequency (kHz)", fontsize=8)
    axes[2].legend(fontsize=7, frameon=False)

    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
