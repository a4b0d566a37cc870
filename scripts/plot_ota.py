#!/usr/bin/env python3
"""Draws doc/ota_bode.png and doc/ota_noise.png from one OTA bench's signoff run (default ota_v1 at ss)."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from misolt.measure import ota  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/ota/spec/ota_v1/ss",
                        help="a bench's run folder from `signoff run signoff/ota.toml`")
    parser.add_argument("--bode", default="doc/ota_bode.png")
    parser.add_argument("--noise", default="doc/ota_noise.png")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    label = f"{folder.parent.name}, {folder.name}"

    # loop gain at both loads
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for load, style in (("light", "-"), ("heavy", "--")):
        table = ota.read_table(folder / ota.LOOP_FILES[load], 2, f"{load} loop gain")
        upper.semilogx(table[:, 0], table[:, 1], style, color="black", label=f"{load}est load")
        lower.semilogx(table[:, 0], table[:, 2], style, color="black")
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.axhline(-120, color="grey", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title(f"Loop gain of {label}", fontsize=10)
    upper.legend(fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.bode, dpi=90)
    plt.close(figure)

    # input-referred noise
    table = ota.read_table(folder / ota.NOISE_FILE, 1, "noise")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(table[:, 0], table[:, 1] * 1e9, color="black")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(f"Input-referred noise of {label}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.noise, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except ota.MeasureError as error:
        raise SystemExit(f"error: {error}")
