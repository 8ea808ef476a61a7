"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_sweep(path):
    """Read the channel bench's sweep.csv: taps, samples, instants and the footer's figures."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no sweep table")
    rows, footer = [], {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            footer = dict(word.split("=", 1) for word in line[1:].split())
        elif line and not line.startswith("tap,"):
            tap, sample, off = line.split(",")
            rows.append((int(tap), float(sample), float(off)))
    if len(rows) != 16 or not {"coil_peak_ns", "cal_tap", "step_ns"} <= set(footer):
        raise ValueError(f"{path}: expected 16 taps and a footer with coil_peak_ns, cal_tap and step_ns")
    return np.array(rows), {key: float(value) for key, value in footer.items()}


def sweep_plot(sweep_csv, png, title):
    rows, footer = read_sweep(sweep_csv)
    taps, samples, instants = rows[:, 0], rows[:, 1], rows[:, 2]
    peak_tap = np.interp(footer["coil_peak_ns"], instants, taps)
    cal_tap = int(footer["cal_tap"])

    # Draw the sweep with the ring's peak and the calibrated tap
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(taps, samples, "o-", color="tab:blue", label="sampled amplitude (transistors)")
    axes.axvline(peak_tap, color="tab:red", linestyle="--", label=f"coil voltage peak ({footer['coil_peak_ns']:.2f} ns)")
    axes.plot([cal_tap], [samples[cal_tap]], "s", color="tab:green", markersize=10, fillstyle="none",
              markeredgewidth=2, label=f"calibrated tap {cal_tap}")
    axes.set_xlabel(f"tap (mean step {footer['step_ns']:.2f} ns)")
    axes.set_ylabel("COIL_P - COIL_N sample (mV)")
    axes.set_xticks(range(16))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m apposite_peak.plots SWEEP_CSV PNG TITLE")
    try:
        sweep_plot(*sys.argv[1:])
    except ValueError as error:
        sys.exit(str(error))
