"""Plot the whole-row run: the floating rail, one switch gate, its fuse node and its read bit."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from snapfuse_measure import read_wrdata  # noqa: E402

NAMES = ["vl", "gate7", "fz7", "q7", "vpp"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", help="row_waves.txt written by the row bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="whole row, tt, bias_gen and rail_reg extracted")
    args = parser.parse_args()

    time, wave = read_wrdata(args.waves, NAMES)
    micro = time * 1e6

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(micro, wave["vpp"], label="VPP")
    axes[0].plot(micro, wave["vl"], label="VL")
    axes[0].plot(micro, wave["gate7"], label="GATE (bit 7)")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].plot(micro, wave["fz7"], label="FZ (bit 7)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(micro, wave["q7"], label="q (bit 7)")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper left", fontsize=8)
    axes[0].set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)


if __name__ == "__main__":
    main()
