"""Datasheet plots and their readers"""

import math
from pathlib import Path

import pytest

from apposite_peak import plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def write_sweep(path, footer="# coil_peak_ns=4.7200 cal_tap=2 step_ns=1.4000 model_tap=2", bad_row=None):
    rows = ["tap,sample_mv,sample_off_ns,model_mv"]
    for tap in range(16):
        instant = 1.8 + 1.4 * tap
        value = 125 * math.exp(-instant / 25) * math.sin(2 * math.pi * instant / 20)
        rows.append(f"{tap},{value:.4f},{instant:.4f},{1.01 * value:.4f}")
    if bad_row is not None:
        rows[bad_row + 1] = f"{bad_row},abc,1.0,1.0"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows + ([footer] if footer else [])) + "\n")
    return path


def test_sweep_is_read_with_its_model(tmp_path):
    print("reading a written sweep")
    rows, footer = plots.read_sweep(write_sweep(tmp_path / "sweep.csv"))
    assert rows.shape == (16, 4)
    assert rows[2, 2] == pytest.approx(4.6)
    assert rows[2, 3] == pytest.approx(1.01 * rows[2, 1], abs=1e-3)
    assert footer == {"coil_peak_ns": 4.72, "cal_tap": 2.0, "step_ns": 1.4, "model_tap": 2.0}


@pytest.mark.parametrize("change, message", [
    (dict(bad_row=4), "unreadable row"),
    (dict(footer=None), "footer"),
])
def test_bad_sweep_fails(tmp_path, change, message):
    print(f"reading a sweep that should fail with {message!r}")
    with pytest.raises(plots.PlotError, match=message):
        plots.read_sweep(write_sweep(tmp_path / "sweep.csv", **change))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no sweep table"):
        plots.read_sweep(tmp_path / "absent.csv")
    with pytest.raises(plots.PlotError, match="no channel run"):
        plots.sweep_plot(tmp_path, tmp_path / "sweep.png")


def test_sweep_plot_draws_every_corner_that_ran(tmp_path):
    for corner in ("tt", "ff_hot"):
        write_sweep(tmp_path / "channel" / corner / "sweep.csv")
    plots.sweep_plot(tmp_path, tmp_path / "sweep.png")
    assert (tmp_path / "sweep.png").stat().st_size > 1000


def test_noise_terms_are_read():
    terms = plots.noise_terms(CASES / "noise.log")
    assert terms["noise_hold_uv"] == pytest.approx(199.637, abs=1e-3)
    assert terms["noise_uv"] == pytest.approx(255.567, abs=1e-3)


def test_missing_noise_term_fails():
    with pytest.raises(plots.PlotError, match="no value of noise_amp_uv"):
        plots.noise_terms(CASES / "noise_missing.log")


def test_offset_samples_keep_their_sign(tmp_path):
    for index, value in enumerate((-1.25, 2.5), 1):
        folder = tmp_path / "offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {value}\n")
    assert list(plots.offset_samples(tmp_path, "tt")) == [-1.25, 2.5]
    with pytest.raises(plots.PlotError, match="fewer than two offset samples at ss_cold"):
        plots.offset_plot(tmp_path, tmp_path / "offset.png")


def test_unknown_command_is_refused():
    assert plots.main(["histogram", "a", "b"]) == 2


def write_sense(folder, corner, shift=0.0):
    run = folder / "sense" / corner
    run.mkdir(parents=True)
    (run / "step.csv").write_text("frame,error_ut,model_error_ut\n" + "".join(
        f"{frame},{50 * 0.5 ** frame + shift},{50 * 0.5 ** frame}\n" for frame in range(8)))
    (run / "taps.csv").write_text("tap,s_mv_per_ut,a,bandwidth_khz,floor_pt\n" + "".join(
        f"{tap},{10 - tap},{0.05 * (10 - tap)},{20 * (10 - tap)},{30 / (10 - tap)}\n" for tap in range(16) if tap != 10)
        + "# tap=2 bandwidth_khz=150\n")


def test_sensing_plots_read_every_corner(tmp_path):
    for corner in plots.CORNERS:
        write_sense(tmp_path, corner)
    table, footer = plots.read_csv(tmp_path / "sense" / "tt" / "step.csv", ("frame", "error_ut", "model_error_ut"))
    assert table["error_ut"][1] == pytest.approx(25.0) and footer == {}
    plots.step_plot(tmp_path, tmp_path / "step.png")
    plots.loop_taps_plot(tmp_path, tmp_path / "taps.png")
    assert (tmp_path / "step.png").stat().st_size > 0 and (tmp_path / "taps.png").stat().st_size > 0


def test_sensing_plot_needs_every_corner(tmp_path):
    write_sense(tmp_path, "tt")
    with pytest.raises(plots.PlotError, match="no such table"):
        plots.step_plot(tmp_path, tmp_path / "step.png")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "step.csv"
    path.write_text("frame,error_ut\n0,1\n")
    with pytest.raises(plots.PlotError, match="expected the columns"):
        plots.read_csv(path, ("frame", "error_ut", "model_error_ut"))
    path.write_text("frame,error_ut,model_error_ut\n0,one,1\n")
    with pytest.raises(plots.PlotError, match="unreadable row"):
        plots.read_csv(path, ("frame", "error_ut", "model_error_ut"))
