#!/usr/bin/env python3
"""Draws doc/device_data_gm_id.png: gm/Id against current density at ss, both devices, every length."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from misolt.measure import device_data  # noqa: E402

CORNER = "ss"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("view", nargs="?", default="views/device_data.csv")
    parser.add_argument("out", nargs="?", default="doc/device_data_gm_id.png")
    args = parser.parse_args(argv)
    rows = device_data.read_view(args.view)

    figure, axes = plt.subplots(1, 2, figsize=(7.6, 3.0), dpi=90, sharey=True)
    for axis, device in zip(axes, device_data.DEVICES):
        for shade, length in enumerate(device_data.LENGTHS_UM):
            chosen = device_data.series(rows, device, CORNER, length)
            axis.semilogx([row["id_per_sq_ua"] for row in chosen], [row["gm_id"] for row in chosen],
                          marker="o", markersize=2.5, lw=1.0, color=f"C{shade}", label=f"L = {length:g} um")
        _, temp = device_data.CORNERS[CORNER]
        axis.set_title(f"sg13_hv_{device}, {CORNER}, {temp:g} C, |Vds| = {device_data.DRAIN_V:g} V", fontsize=8)
        axis.set_xlabel("Id / (W/L)  (uA)", fontsize=8)
        axis.grid(True, which="both", lw=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("gm / Id  (1/V)", fontsize=8)
    axes[0].legend(fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
