"""Sense bench figures from a synthetic run with known answers"""

import numpy as np
import pytest

from apposite_peak import loop, sense

VDD = 1.8
FRAME = sense.FRAME
SLOT = sense.SLOT
BETA = 0.1
R_LOOP = 800.0
R_WIRE = 33.0
P_SENSE = 1.2e-3
LOGIC_MW = 0.07
FIRST = sense.channel.FIRST_FRAME


def synthetic(a=0.5, baseline=0.02, residual=0.05, overload_frames=3, recovery_rate=0.5, droop=0.0):
    """A sensing run: FB rises after the wait, then a 50 uT step, an overload and the return.

    The error field moves once a frame, in AMP, by a of itself about its settled value, and VOUT
    follows as (B - error) R_loop / beta. The overload clips the feedback at 60 uT, so the error
    returns at -10 uT and decays at recovery_rate. HOLD moves VOUT by droop volts while it lasts.
    """
    zero = sense.WAIT_FRAMES + sense.ZERO_FRAMES
    step_frames, recovery_frames = 10, 12
    frames = zero + step_frames + overload_frames + recovery_frames
    time = np.arange(0, FIRST + frames * FRAME, 0.5e-9)
    starts = FIRST + FRAME * np.arange(frames)
    position = (time - FIRST) % FRAME
    index = np.floor((time - FIRST) / FRAME).astype(int)

    fire = np.where((time >= FIRST) & (position < SLOT), VDD, 0.0)
    hold = np.where((time >= FIRST) & (position >= 1.5 * SLOT) & (position < 3 * SLOT), VDD, 0.0)
    fb = np.where(time > FIRST + (sense.WAIT_FRAMES - 0.0625) * FRAME, VDD, 0.0)

    # Field and error frame by frame, the error moving at mid-AMP
    field_frames = [0.0] * zero + [50.0] * step_frames + [100.0] * overload_frames + [50.0] * recovery_frames
    error_frames, error = [], baseline
    for frame, field in enumerate(field_frames):
        previous = field_frames[frame - 1] if frame else 0.0
        error += field - previous
        before = error
        if frame >= sense.WAIT_FRAMES:
            rate = recovery_rate if frame >= zero + step_frames + overload_frames else a
            settled = baseline + (residual if field else 0.0)
            if field == 100.0:
                settled, rate = 40.0, 1.0
            error = settled + (1 - rate) * (error - settled)
        error_frames.append((before, error))

    def per_frame(values, switch):
        first = np.array([values[max(i, 0)][0] for i in index])
        second = np.array([values[max(i, 0)][1] for i in index])
        return np.where(position < switch, first, second)

    field = np.array([field_frames[max(i, 0)] for i in index])
    # Apply each new field just ahead of its frame's FIRE, as the bench does
    field = np.where((position > FRAME - sense.STOP_AHEAD) & (index + 1 < frames),
                     np.array([field_frames[max(min(i + 1, frames - 1), 0)] for i in index]), field)
    error_trace = per_frame(error_frames, 4 * SLOT)
    error_trace = error_trace + np.where(position > FRAME - sense.STOP_AHEAD, field - np.array(
        [field_frames[max(i, 0)] for i in index]), 0.0)
    vout = (field - error_trace) / BETA * 1e-6 * R_LOOP
    vout = vout + np.where(hold > 0, droop, 0.0)
    wire = np.where(fire > 0, 0.05, 0.0)
    table = {
        "time": time, "fire": fire, "fb": fb, "hold": hold,
        "tap3": np.zeros_like(time), "tap2": np.zeros_like(time), "tap1": np.full_like(time, VDD),
        "tap0": np.zeros_like(time),
        "field": field, "error": error_trace,
        "vout_p": 0.45 + vout / 2, "vout_n": 0.45 - vout / 2,
        "out_p": 0.9 + vout / 2, "out_n": 0.9 - vout / 2,
        "buf_p": 1.3 + vout / 2, "buf_n": 1.3 - vout / 2,
        "i_wire": wire,
        "i_vdd": np.full_like(time, -P_SENSE / VDD),
        "i_drv": -(R_WIRE * wire ** 2) / VDD,
    }
    return table, starts


def figures(**change):
    table, _ = synthetic(**change)
    return sense.figures(table, VDD, VDD, R_WIRE, BETA, LOGIC_MW)


def test_loop_gain_and_bandwidth():
    for a in (0.5, 0.3):
        result = figures(a=a)
        print(f"a = {a}: measured {result.loop_gain:.4f}, bandwidth {result.bandwidth_khz:.1f} kHz")
        assert result.loop_gain == pytest.approx(a, abs=0.01)
        assert result.bandwidth_khz == pytest.approx(loop.bandwidth_for(a) / 1e3, rel=0.03)


def test_nulling_error_is_the_settled_error():
    result = figures(baseline=0.3, residual=0.25)
    print(f"nulling error {result.nulling_error_pct:.3f} % over a zero-field error of {result.baseline_ut:.2f} uT")
    left = 0.5 ** 10 * (50 - 0.25)
    assert result.nulling_error_pct == pytest.approx(100 * (0.3 + 0.25 + left) / 50, abs=0.002)
    assert result.baseline_ut == pytest.approx(0.3, abs=1e-3)


def test_full_scale_readings():
    result = figures(residual=0.0)
    assert result.tap == 2
    assert result.feedback_current_ma == pytest.approx(0.5, rel=0.01)
    assert result.vout_mv == pytest.approx(400, rel=0.01)
    assert result.r_loop_ohm == pytest.approx(R_LOOP, rel=0.01)
    assert result.passband_mv_per_ut == pytest.approx(8.0, rel=0.01)
    assert result.passband_ratio == pytest.approx(1.0, abs=0.01)
    assert result.headroom_low_mv == pytest.approx(250, abs=2)
    assert result.headroom_high_mv == pytest.approx(1000 * (VDD - 0.65), abs=2)


def test_droop_through_hold():
    assert figures().droop_pct == pytest.approx(0.0, abs=0.01)
    assert figures(droop=8e-3).droop_pct == pytest.approx(2.0, abs=0.05)


def test_recovery_counts_frames():
    fast, slow = figures(recovery_rate=0.8), figures(recovery_rate=0.4)
    print(f"recovery in {fast.recovery_frames} and {slow.recovery_frames} frames")
    assert fast.recovery_frames == 2
    assert slow.recovery_frames == 6


def test_power_leaves_out_the_wire_and_adds_the_logic():
    assert figures().power_zero_field_mw == pytest.approx(P_SENSE * 1e3 + LOGIC_MW, rel=0.01)


def test_missing_overload_fails():
    table, _ = synthetic()
    table["field"] = np.minimum(table["field"], 50.0)
    with pytest.raises(Exception, match="rise|fall|crossing|overload"):
        sense.figures(table, VDD, VDD, R_WIRE, BETA, LOGIC_MW)


def test_deck_ends_each_phase_on_its_criterion():
    text = sense.deck("/h.spice", "/n.spice", "/c.so", VDD, VDD, "/t.txt")
    assert text.count("resume") == 3
    assert "alter vstep dc=100" in text and text.count("alter vstep dc=50") == 2
    assert "MANUAL" not in text or "vmanual manual_src 0 dc 1.8" in text
    staircase = sense.deck("/h.spice", "/n.spice", "/c.so", VDD, VDD, "/t.txt", staircase=True)
    assert staircase.count("resume") == len(sense.STAIRCASE)


@pytest.mark.parametrize("bow", [0.0, 4e-3])
def test_staircase_reads_each_level_and_its_deviation(bow):
    print(f"a staircase whose +50 uT level sits {bow * 1e3:.0f} mV off the line")
    time = np.arange(0, 6e-6, 1e-9)
    level = np.minimum(time // 1e-6, 4).astype(int)
    field = np.array(sense.STAIRCASE)[level]
    vout = field * 8e-3 + np.where(field == 50.0, bow, 0.0)
    table = {"time": time, "field": field, "vout_p": 0.45 + vout / 2, "vout_n": 0.45 - vout / 2}
    levels, measured, linearity = sense.staircase(table)
    assert list(levels) == list(sense.STAIRCASE)
    assert measured == pytest.approx(np.array(sense.STAIRCASE) * 8.0 + np.where(levels == 50.0, bow * 1e3, 0.0))
    residual = bow * 1e3 * (1 - 1 / 5 - 50 * 50 / (2 * 50 ** 2 + 2 * 25 ** 2))
    assert linearity == pytest.approx(100 * abs(residual) / 400.0, abs=0.02)


def test_staircase_with_a_missing_level_fails():
    time = np.arange(0, 4e-6, 1e-9)
    field = np.array(sense.STAIRCASE)[np.minimum(time // 1e-6, 3).astype(int)]
    table = {"time": time, "field": field, "vout_p": 0.45 + field * 4e-3, "vout_n": 0.45 - field * 4e-3}
    with pytest.raises(sense.BenchError, match="fewer field levels"):
        sense.staircase(table)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sense.main([]) == 1
    assert sense.main(["sideways"]) == 2
