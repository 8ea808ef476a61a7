"""Datasheet plots"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import blocks, channel, waves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:orange"}
NOISE_TERMS = {
    "noise_c1_uv": "C1 tracking",
    "noise_hold_uv": "HOLD",
    "noise_reset_uv": "C2c reset",
    "noise_amp_uv": "AMP",
    "noise_comp_uv": "comparator",
}


class PlotError(ValueError):
    """A run folder or table that cannot be plotted."""


def read_sweep(path):
    """Read the channel bench's sweep.csv: taps, samples, instants, the model's samples and the footer."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no sweep table")
    rows, footer = [], {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            footer = dict(word.split("=", 1) for word in line[1:].split())
        elif line and not line.startswith("tap,"):
            try:
                tap, sample, off, model_mv = line.split(",")
                rows.append((int(tap), float(sample), float(off), float(model_mv)))
            except ValueError:
                raise PlotError(f"{path}: unreadable row {line!r}") from None
    if len(rows) != 16 or not {"coil_peak_ns", "cal_tap", "step_ns", "model_tap"} <= set(footer):
        raise PlotError(f"{path}: expected 16 taps and a footer with coil_peak_ns, cal_tap, step_ns and model_tap")
    return np.array(rows), {key: float(value) for key, value in footer.items()}


def finish(figure, axes, png, title):
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png}")


def sweep_plot(spec, png):
    """The sweep of every corner that ran, with the model's samples and each calibrated tap."""
    found = [corner for corner in CORNERS if (Path(spec) / "channel" / corner / "sweep.csv").is_file()]
    if not found:
        raise PlotError(f"{spec}: no channel run with a sweep.csv")
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in found:
        rows, footer = read_sweep(Path(spec) / "channel" / corner / "sweep.csv")
        instants, samples, model_mv = rows[:, 2], rows[:, 1], rows[:, 3]
        cal_tap = int(footer["cal_tap"])
        colour = COLOURS[corner]
        axes.plot(instants, samples, "o", color=colour, markersize=4, label=f"{corner}, transistors")
        axes.plot(instants, model_mv, "-", color=colour, linewidth=1, label=f"{corner}, model")
        axes.plot([instants[cal_tap]], [samples[cal_tap]], "s", color=colour, markersize=11, fillstyle="none",
                  markeredgewidth=2)
        axes.axvline(footer["coil_peak_ns"], color=colour, linestyle=":", linewidth=1)
    axes.set_xlabel("sampling instant after the wire current's edge (ns)")
    axes.set_ylabel("held sample COIL_P - COIL_N (mV)")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, png, "Tap sweep; squares: calibrated tap, dotted: coil voltage peak")


def calibration_plot(run, png):
    """TAP and COMP through the wait and the search of one channel run."""
    table = channel.rename(waves.read_table(Path(run) / "channel.txt", channel.column_names()))
    time = table["time"]
    vdd = float(np.max(table["fire"]))
    if vdd < 1.0:
        raise PlotError(f"{run}: FIRE never rises above 1 V")
    # Read TAP once a frame, just after FIRE, where its bits have settled
    starts = waves.crossings(time, table["fire"], vdd / 2, "rise")
    if starts.size < 2:
        raise PlotError(f"{run}: fewer than two frames")
    tap = [channel.read_tap(table, start + 1e-9, vdd) for start in starts]
    comp = table["comp"] > vdd / 2
    done = table["done"] > vdd / 2
    calibrating = table["ce"] > vdd / 2

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.step(starts * 1e6, tap, where="post", color="tab:blue")
    top.fill_between(time * 1e6, 0, 15.5, where=calibrating, step="post", color="tab:green", alpha=0.12,
                     label="CE (search)")
    if done.any():
        top.axvline(time[np.argmax(done)] * 1e6, color="tab:red", linestyle="--", label="CAL_DONE")
    top.set_ylabel("TAP")
    top.set_yticks(range(0, 16, 3))
    top.legend(fontsize=8, loc="upper left")
    top.grid(alpha=0.3)
    bottom.step(time * 1e6, comp.astype(int), where="post", color="tab:purple")
    bottom.set_ylabel("COMP")
    bottom.set_yticks([0, 1])
    bottom.set_xlabel("time (us)")
    finish(figure, bottom, png, "")
    return png


def printed_once(log, name):
    """The one value that a run's log prints as 'name = number'."""
    try:
        return blocks.one(Path(log).read_text(errors="replace"), name)
    except blocks.BlockError as error:
        raise PlotError(f"{log}: {error}") from None


def offset_samples(spec, corner):
    """The signed offset of every mismatch sample that a run made at one corner."""
    logs = sorted((Path(spec) / "offset").glob(f"{corner}_sample_*/run.log"))
    return np.array([printed_once(log, "offset_mv") for log in logs])


def offset_plot(spec, png):
    """The signed offset of every mismatch sample at each corner."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        samples = offset_samples(spec, corner)
        if samples.size < 2:
            raise PlotError(f"{spec}: fewer than two offset samples at {corner}")
        spread = np.linspace(-0.25, 0.25, samples.size)
        axes.plot(samples, index + spread, "o", color=COLOURS[corner], markersize=4,
                  label=f"{corner}: sigma {np.std(samples, ddof=1):.2f} mV of {samples.size}")
    axes.set_yticks(range(len(CORNERS)), CORNERS)
    axes.set_xlabel("offset at the coil input, Vs(k+1) - Vs(k) at which COMP flips (mV)")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.legend(fontsize=8)
    finish(figure, axes, png, "Detector offset, fixed-seed mismatch samples")


def noise_terms(log):
    """The noise bench's terms and total from its log."""
    return {name: printed_once(log, name) for name in (*NOISE_TERMS, "noise_uv")}


def noise_plot(spec, png):
    """Each phase's noise at the input, at each corner."""
    logs = {corner: Path(spec) / "noise" / corner / "run.log" for corner in CORNERS}
    missing = [corner for corner, log in logs.items() if not log.is_file()]
    if missing:
        raise PlotError(f"{spec}: no noise run at {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    width = 0.8 / (len(NOISE_TERMS) + 1)
    for index, corner in enumerate(CORNERS):
        terms = noise_terms(logs[corner])
        for offset, (name, label) in enumerate((*NOISE_TERMS.items(), ("noise_uv", "total"))):
            axes.bar(index + (offset - len(NOISE_TERMS) / 2) * width, terms[name], width,
                     color=f"C{offset}", label=label if index == 0 else None)
    axes.axhline(300, color="tab:red", linestyle="--", linewidth=1, label="limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("input-referred noise (uVrms)")
    axes.legend(fontsize=7, ncol=4)
    finish(figure, axes, png, "Detector noise terms, estimates from .noise")


def read_csv(path, columns):
    """A table that a bench wrote, as one array a column, with its footer's words."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != list(columns):
        raise PlotError(f"{path}: expected the columns {', '.join(columns)}")
    rows, footer = [], {}
    for line in lines[1:]:
        if line.startswith("#"):
            footer = dict(word.split("=", 1) for word in line[1:].split())
            continue
        try:
            rows.append([float(value) for value in line.split(",")])
        except ValueError:
            raise PlotError(f"{path}: unreadable row {line!r}") from None
        if len(rows[-1]) != len(columns):
            raise PlotError(f"{path}: unreadable row {line!r}")
    if not rows:
        raise PlotError(f"{path}: no rows")
    return {name: np.array(column) for name, column in zip(columns, zip(*rows))}, footer


def step_plot(spec, png):
    """The error field after a +50 uT step, frame by frame, transistors against the model."""
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        table, _ = read_csv(Path(spec) / "sense" / corner / "step.csv", ("frame", "error_ut", "model_error_ut"))
        axes.semilogy(table["frame"], np.abs(table["error_ut"]), "o", color=COLOURS[corner], label=f"{corner} transistors")
        axes.semilogy(table["frame"], np.abs(table["model_error_ut"]), "-", color=COLOURS[corner], label=f"{corner} model")
    axes.set_xlabel("frames after the step (500 ns each)")
    axes.set_ylabel("|error field| (uT)")
    axes.legend(fontsize=7, ncol=3)
    finish(figure, axes, png, "Error field after a +50 uT step")


def loop_taps_plot(spec, png):
    """The model's bandwidth and noise floor at every tap, with each corner's transistor bandwidth at its tap."""
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    floor_axes = axes.twinx()
    for corner in CORNERS:
        table, footer = read_csv(Path(spec) / "sense" / corner / "taps.csv",
                                 ("tap", "s_mv_per_ut", "a", "bandwidth_khz", "floor_pt"))
        axes.plot(table["tap"], table["bandwidth_khz"], "-", color=COLOURS[corner], label=f"{corner} bandwidth, model")
        floor_axes.plot(table["tap"], table["floor_pt"], "--", color=COLOURS[corner], label=f"{corner} noise floor, model")
        axes.plot(float(footer["tap"]), float(footer["bandwidth_khz"]), "o", color=COLOURS[corner],
                  label=f"{corner} bandwidth, transistors")
    axes.set_xlabel("tap")
    axes.set_ylabel("bandwidth (kHz)")
    floor_axes.set_ylabel("noise floor (pT/rtHz)")
    floor_axes.set_yscale("log")
    axes.legend(fontsize=6, loc="upper right")
    finish(figure, axes, png, "Loop bandwidth and noise floor against the tap")


COMMANDS = {"sweep": sweep_plot, "calibration": calibration_plot, "offset": offset_plot, "noise": noise_plot,
            "step": step_plot, "loop_taps": loop_taps_plot}


def main(argv):
    if len(argv) != 3 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m apposite_peak.plots {{{'|'.join(COMMANDS)}}} RUN_FOLDER PNG", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](argv[1], argv[2])
    except (PlotError, waves.WaveError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
