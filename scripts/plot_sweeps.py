#!/usr/bin/env python3
# =============================================================================
# plot_sweeps.py       HODEC datasheet plots from recorded model sweeps
# =============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "records"
DOC = ROOT / "doc"

# Small pictures that stay well under 100 kB
SIZE = (7.0, 3.0)
DPI  = 90


def table(name):
    path = RECORDS / name
    if not path.exists():
        sys.exit(f"{path} is missing: run its sweep first")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    data = np.genfromtxt(lines, delimiter=",", names=True)
    if data.size == 0:
        sys.exit(f"{path} holds no rows")
    return np.atleast_1d(data)


def save(figure, name):
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


# -----------------------------------------------------------------------------
# Transfer and INL
# -----------------------------------------------------------------------------
def transfer():
    rows = table("model_inl.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(rows["dc_ff"], rows["data"] / 1e6, ".", markersize=3, label="model")
    left.plot(rows["dc_ff"], rows["ideal_data"] / 1e6, "-", linewidth=0.8, label="ideal")
    left.set_xlabel("dC (fF)")
    left.set_ylabel("data (millions)")
    left.legend(frameon=False)
    left.grid(alpha=0.3)
    right.plot(rows["dc_ff"], rows["inl_pct"], ".-", markersize=3, linewidth=0.6)
    right.axhline(0.05, color="grey", linestyle="--", linewidth=0.8)
    right.axhline(-0.05, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("dC (fF)")
    right.set_ylabel("INL (% of span)")
    right.grid(alpha=0.3)
    save(figure, "model_transfer.png")


# -----------------------------------------------------------------------------
# Output noise and resolution
# -----------------------------------------------------------------------------
def noise():
    samples = table("model_noise.csv")
    lengths = table("model_resolution.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    deviation = samples["noise_af"]
    left.hist(deviation, bins=16, color="tab:blue", alpha=0.8)
    left.set_xlabel("output noise (aF of dC)")
    left.set_ylabel("outputs")
    left.set_title(f"conv_len 1000, rms {np.sqrt(np.mean(deviation ** 2)):.1f} aF", fontsize=9)
    right.semilogx(lengths["conv_len"], lengths["resolution_bits"], "o-", markersize=4)
    right.axhline(14, color="grey", linestyle="--", linewidth=0.8)
    right.axhline(15, color="grey", linestyle=":", linewidth=0.8)
    right.set_xlabel("conversion length (chop periods)")
    right.set_ylabel("resolution (bits)")
    right.grid(alpha=0.3, which="both")
    save(figure, "model_noise.png")


# -----------------------------------------------------------------------------
# Offset and gain after trim over temperature
# -----------------------------------------------------------------------------
def temperature():
    rows = table("model_temperature.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(rows["temp_c"], rows["offset_pct"], "o-", markersize=4)
    left.axhline(0.6, color="grey", linestyle="--", linewidth=0.8)
    left.axhline(-0.6, color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("temperature (C)")
    left.set_ylabel("offset after trim (% of span)")
    left.grid(alpha=0.3)
    right.plot(rows["temp_c"], rows["gain_error_pct"], "o-", markersize=4, color="tab:orange")
    right.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    right.axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("temperature (C)")
    right.set_ylabel("gain error after trim (% of span)")
    right.grid(alpha=0.3)
    save(figure, "model_temperature.png")


PLOTS = {"transfer": transfer, "noise": noise, "temperature": temperature}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the recorded model sweeps.")
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)}, all when none is given")
    args = parser.parse_args(argv)
    unknown = set(args.plots) - set(PLOTS)
    if unknown:
        parser.error(f"unknown plot {', '.join(sorted(unknown))}")
    for name in args.plots or PLOTS:
        PLOTS[name]()
    return 0


if __name__ == "__main__":
    sys.exit(main())
