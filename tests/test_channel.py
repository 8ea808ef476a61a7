"""Channel figures from a synthetic run with known answers"""

import dataclasses

import numpy as np
import pytest

from apposite_peak import channel, model, waves

VDD = 1.8
LOGIC_MW = 0.05
SLOT = channel.SLOT
FRAME = channel.FRAME
STEP = 1.4e-9
TAP0 = 1.6e-9
EDGE = 0.5e-9
RING_PEAK = 4.6e-9
P_CORE = 0.9e-3
P_DRIVER = 0.1e-3
LAG = 0.2e-9
R_WIRE = 33.0


def ring(after):
    """Damped 50 MHz ring of the head, peaking 4.6 ns after the edge at 100 mV."""
    w0, q = 2 * np.pi * 50e6, 4
    alpha = w0 / (2 * q)
    wd = w0 * np.sqrt(1 - 1 / (4 * q * q))
    shape = np.where(after > 0, np.exp(-alpha * after) * np.sin(wd * after), 0.0)
    t_peak = np.arctan(wd / alpha) / wd
    return 0.1 * shape / (np.exp(-alpha * t_peak) * np.sin(wd * t_peak))


def synthetic(taps, manual, calibrating, done_frame, final_tap, fail=False, sample_sign=1.0, lag=LAG):
    """A run of whole frames, one tap a frame, with edges of 100 ps."""
    frames = len(taps)
    time = np.arange(0, (frames + 0.5) * FRAME, 0.1e-9)
    table = {"time": time}

    def square(rise, fall):
        return np.clip((time - rise) / 0.1e-9 + 0.5, 0, 1) * np.clip((fall - time) / 0.1e-9 + 0.5, 0, 1)

    fire = np.zeros_like(time)
    smpl = np.zeros_like(time)
    wire = np.zeros_like(time)
    coil = np.zeros_like(time)
    held = np.zeros_like(time)
    tap_trace = np.zeros((4, time.size))
    manual_trace = np.zeros_like(time)
    ce = np.zeros_like(time)
    for index, tap in enumerate(taps):
        start = (index + 0.25) * FRAME
        fire += square(start, start + SLOT)
        off = start + EDGE + TAP0 + tap * STEP
        smpl += square(start - 1.5 * SLOT, off)
        wire += 0.05 * np.clip((time - start - EDGE + 0.15e-9) / 0.3e-9, 0, 1) * (time < start + SLOT)
        coil += ring(time - start - EDGE)
        sample = sample_sign * float(ring(np.array([off - start - EDGE - lag]))[0])
        tracking = np.where(time < off, sample_sign * ring(time - start - EDGE - lag), sample)
        held += tracking * square(start - 0.5 * SLOT, start + FRAME - 2 * SLOT)
        for bit in range(4):
            tap_trace[bit] += ((tap >> bit) & 1) * square(start - 0.5 * SLOT, start + FRAME - 0.5 * SLOT)
        manual_trace += manual[index] * square(start - SLOT, start + FRAME - SLOT)
        ce += calibrating[index] * square(start - 0.5 * SLOT, start + FRAME - 0.5 * SLOT)

    done_at = (done_frame + 0.25) * FRAME - 0.5 * SLOT
    after = time > done_at
    for bit in range(4):
        tap_trace[bit] = np.where(after, ((final_tap >> bit) & 1) * 1.0, tap_trace[bit])

    table |= {
        "fire": VDD * fire, "smpl": VDD * smpl, "ce": VDD * ce, "manual": VDD * manual_trace,
        "done": VDD * after, "fail": VDD * after * fail, "fb": VDD * (time > done_at + 0.1e-9),
        "vout_p": np.full_like(time, 0.45), "vout_n": np.full_like(time, 0.45),
        **{f"tap{bit}": VDD * tap_trace[bit] for bit in range(4)},
        "coil_p": 0.9 + coil / 2, "coil_n": 0.9 - coil / 2,
        "c1p_coil": 0.9 + held / 2, "c1p_ref": np.full_like(time, 0.9),
        "c1n_coil": 0.9 - held / 2, "c1n_ref": np.full_like(time, 0.9),
        "i_wire": wire,
        "pol": np.zeros_like(time), "out_p": np.full_like(time, 0.9), "out_n": np.full_like(time, 0.9),
        "i_vdd": np.full_like(time, -P_CORE / VDD),
        "i_drv": -(R_WIRE * wire ** 2 + P_DRIVER) / VDD,
    }
    return table


def standard_run(final_tap=2, fail=False, sample_sign=1.0, lag=LAG):
    sweep = list(range(16))
    calibration = [0, 1, 1, 2, 2, 3]
    after = [final_tap] * 4
    taps = [0, 0] + sweep + calibration + after
    manual = [1, 1] + [1] * 16 + [0] * (len(calibration) + len(after))
    calibrating = [0, 0] + [0] * 16 + [1] * len(calibration) + [0] * len(after)
    return synthetic(taps, manual, calibrating, 2 + 16 + len(calibration) - 1, final_tap, fail, sample_sign, lag)


@pytest.fixture(scope="module")
def result():
    table = standard_run()
    frames = channel.split_frames(table, VDD)
    print(f"split {len(frames)} synthetic frames")
    return channel.figures(frames, table, VDD, VDD, LOGIC_MW, R_WIRE)


def test_frames_read_taps_and_instants():
    table = standard_run()
    frames = channel.split_frames(table, VDD)
    assert [frame.tap for frame in frames[2:18]] == list(range(16))
    offsets = [frame.sample_off - frame.edge for frame in frames[2:18]]
    assert offsets == pytest.approx([TAP0 + tap * STEP for tap in range(16)], abs=30e-12)


def test_step_and_peak(result):
    assert result.step_ns == pytest.approx(STEP * 1e9, abs=0.01)
    assert result.coil_peak_ns == pytest.approx(RING_PEAK * 1e9, abs=0.05)


def test_sweep_and_calibration_errors(result):
    # Tap 2 opens at 4.4 ns, 0.2 ns before the peak at 4.6 ns
    assert result.sweep_peak_tap == 2
    assert result.nearest_tap == 2
    assert result.cal_tap == 2
    assert result.tap_error == 0
    assert result.cal_peak_error_taps == pytest.approx(0.2 / 1.4, abs=0.03)
    assert result.tap0_lead_taps == pytest.approx((4.6 - 1.6) / 1.4, abs=0.03)


def test_late_tap_is_judged_by_time():
    table = standard_run(final_tap=4)
    result = channel.figures(channel.split_frames(table, VDD), table, VDD, VDD, LOGIC_MW, R_WIRE)
    print(f"tap 4 lies {result.cal_peak_error_taps:.3f} taps from the peak")
    assert result.tap_error == 2
    assert result.cal_peak_error_taps == pytest.approx((1.6 + 4 * 1.4 - 4.6) / 1.4, abs=0.03)


def test_inverted_sample_moves_the_sweep_peak():
    table = standard_run(sample_sign=-1.0)
    result = channel.figures(channel.split_frames(table, VDD), table, VDD, VDD, LOGIC_MW, R_WIRE)
    assert result.sweep_peak_tap != 2


def test_power_excludes_the_wire(result):
    expected = (P_CORE + P_DRIVER) * 1e3
    assert result.power_analog_mw == pytest.approx(expected, rel=0.01)
    assert result.power_logic_mw == LOGIC_MW
    assert result.power_mw == pytest.approx(expected + LOGIC_MW, rel=0.01)


def test_fail_flag_is_read():
    table = standard_run(final_tap=15, fail=True)
    result = channel.figures(channel.split_frames(table, VDD), table, VDD, VDD, LOGIC_MW, R_WIRE)
    assert result.cal_fail and result.cal_tap == 15


def test_missing_sweep_tap_fails():
    table = standard_run()
    table["manual"] = np.where(table["time"] > 10 * FRAME, 0.0, table["manual"])
    with pytest.raises(channel.BenchError, match="no frame for taps"):
        channel.figures(channel.split_frames(table, VDD), table, VDD, VDD, LOGIC_MW, R_WIRE)


def test_unfinished_calibration_fails():
    table = standard_run()
    table["done"] = np.zeros_like(table["time"])
    with pytest.raises((channel.BenchError, waves.WaveError), match="CAL_DONE"):
        channel.figures(channel.split_frames(table, VDD), table, VDD, VDD, LOGIC_MW, R_WIRE)


def test_no_sensing_after_calibration_fails():
    table = standard_run()
    table["fb"] = np.zeros_like(table["time"])
    with pytest.raises(channel.BenchError, match="FB never rose"):
        channel.figures(channel.split_frames(table, VDD), table, VDD, VDD, LOGIC_MW, R_WIRE)


def test_dead_wire_fails():
    table = standard_run()
    table["i_wire"] = np.zeros_like(table["time"])
    with pytest.raises(channel.BenchError, match="no wire current"):
        channel.split_frames(table, VDD)


def test_stimulus_sweeps_every_code():
    settings, manual = channel.stimulus(VDD)
    assert set(settings) == {0, 1, 2, 3}
    assert manual.startswith("pwl(")
    levels = [float(word) for word in settings[3][4:-1].replace("\n+", " ").split()[1::2]]
    assert max(levels) == pytest.approx(VDD) and levels[0] == 0.0


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert channel.main() == 1


@pytest.mark.parametrize("lag", [0.2e-9, 0.5e-9])
def test_tracking_lag_is_measured(lag):
    table = standard_run(lag=lag)
    frames = channel.split_frames(table, VDD)
    result = channel.figures(frames, table, VDD, VDD, LOGIC_MW, R_WIRE)
    print(f"lag {lag * 1e9:.2f} ns measured as {result.sample_lag_ns:.3f} ns")
    assert result.sample_lag_ns == pytest.approx(lag * 1e9, abs=0.05)


def test_tracking_lead_reads_negative():
    table = standard_run(lag=-0.3e-9)
    frames = channel.split_frames(table, VDD)
    result = channel.figures(frames, table, VDD, VDD, LOGIC_MW, R_WIRE)
    assert result.sample_lag_ns == pytest.approx(-0.3, abs=0.05)


def test_tracking_lag_needs_a_late_frame():
    table = standard_run()
    frames = channel.split_frames(table, VDD)
    early = [frame for frame in frames if frame.sample_off < frame.coil_peak]
    with pytest.raises(channel.BenchError, match="tracking lag"):
        channel.tracking_lag(early, table)


def predicted(tap, samples):
    return {"search": model.Search(tap=tap, fail=False, decisions=[]), "samples": samples}


def test_model_is_compared_at_its_own_tap(result):
    print("comparing a model that keeps tap 3 with 5 % more amplitude")
    samples = [1.05 * value for value in result.sweep_mv]
    comparison = channel.compare(result, predicted(3, samples))
    assert comparison["model_tap"] == 3
    assert comparison["model_tap_diff"] == abs(3 - result.cal_tap)
    assert comparison["model_amplitude_error_pct"] == pytest.approx(5.0)


def test_model_error_is_symmetric(result):
    print("a model 4 % low and 4 % high give the same error")
    low = channel.compare(result, predicted(2, [0.96 * value for value in result.sweep_mv]))
    high = channel.compare(result, predicted(2, [1.04 * value for value in result.sweep_mv]))
    assert low["model_amplitude_error_pct"] == pytest.approx(high["model_amplitude_error_pct"]) == pytest.approx(4.0)


def test_model_is_not_compared_at_a_zero_sample(result):
    samples = list(result.sweep_mv)
    zero = dataclasses.replace(result, sweep_mv=[0.0] * 16)
    with pytest.raises(channel.BenchError, match="too small"):
        channel.compare(zero, predicted(2, samples))


def test_power_takes_the_wire_resistance_from_the_head(tmp_path):
    head_deck = (model.HEAD_DECK.read_text()).replace("r_wire=33", "r_wire=40")
    changed = tmp_path / "mi_head.spice"
    changed.write_text(head_deck)
    r_wire = model.Head.from_deck(changed).r_wire
    assert r_wire == 40.0
    table = standard_run()
    frames = channel.split_frames(table, VDD)
    nominal = channel.figures(frames, table, VDD, VDD, LOGIC_MW, model.Head.from_deck().r_wire)
    shifted = channel.figures(frames, table, VDD, VDD, LOGIC_MW, r_wire)
    wire_power_mw = 1e3 * waves.average(table["time"], table["i_wire"] ** 2, frames[-3].start, frames[-1].start)
    print(f"power {nominal.power_mw:.4f} mW at 33 ohm, {shifted.power_mw:.4f} mW at 40 ohm")
    assert nominal.power_mw - shifted.power_mw == pytest.approx(7.0 * wire_power_mw, rel=0.02)
