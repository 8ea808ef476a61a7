"""Sensing loop against known answers"""

import dataclasses
import math

import numpy as np
import pytest

from apposite_peak import loop, model

HEAD = model.Head.from_deck()
CORNER = model.typical_corner()


def half(**change):
    """A loop at a = 0.5: (C1/C2) S g beta / R_loop = 0.5 x 8 mV/uT x 1 x 0.1 uT/uA / 800 ohm."""
    values = dict(c_ratio=0.5, g=1.0, beta=0.1, r_loop=800.0, r_fb=380.0, r_coil=40.0, s_mv_per_ut=8.0)
    values.update(change)
    return loop.Loop(**values)


def test_gain_follows_its_equation():
    print("a = 0.5 at the reference loop, and its scaling with S, C1/C2 and R_loop")
    assert half().a == pytest.approx(0.5)
    assert half(s_mv_per_ut=4.0).a == pytest.approx(0.25)
    assert half(c_ratio=0.25, g=2.0).a == pytest.approx(0.5)
    assert half(r_fb=780.0, r_loop=1600.0).a == pytest.approx(0.25)
    assert half().pole == pytest.approx(0.5)


def test_error_halves_each_frame_at_half_gain():
    print("a 10 uT step at a = 0.5")
    frames = half().respond([10.0] * 8)
    assert frames.b_err == pytest.approx(10.0 * 0.5 ** np.arange(8))
    assert frames.i_coil == pytest.approx(frames.vout / 800.0 * 1e6)
    assert frames.vout[0] == 0.0


def test_step_nulls_the_field_whatever_s_and_g():
    print("a 10 uT step settles to VOUT = B R_loop / beta at S = 8 and 4 mV/uT and g = 1 and 0.9")
    for s_mv_per_ut, g in ((8.0, 1.0), (4.0, 1.0), (8.0, 0.9)):
        frames = half(s_mv_per_ut=s_mv_per_ut, g=g).respond([10.0] * 200)
        assert abs(frames.b_err[-1]) < 1e-9
        assert frames.vout[-1] == pytest.approx(10.0 * 800.0 / 0.1e6)
        assert frames.i_coil[-1] == pytest.approx(100.0)
    assert half().passband_gain == pytest.approx(8e-3)
    assert half().nulling_error_pct == pytest.approx(0.0, abs=1e-12)


def test_retention_leaves_its_static_error():
    print("r = 0.99 at a = 0.5 leaves 0.01 / 0.51 of the field")
    leaky = half(retention=0.99)
    assert leaky.nulling_error_pct == pytest.approx(100 * 0.01 / 0.51)
    frames = leaky.respond([10.0] * 400)
    assert frames.b_err[-1] / 10.0 == pytest.approx(0.01 / 0.51, rel=1e-9)
    assert leaky.passband_gain == pytest.approx(8e-3 * 0.5 / 0.51)


def test_retention_for_the_opamp_gain():
    print("retention for A0 = 1000 and C1/C2 = 0.4, and for an ideal op-amp")
    assert loop.retention_for_gain(1000.0, 0.4) == pytest.approx(1.001 / 1.0014)
    assert loop.retention_for_gain(math.inf, 0.4) == 1.0
    with pytest.raises(loop.LoopError, match="must be positive"):
        loop.retention_for_gain(float("nan"), 0.4)


def test_exact_bandwidth_at_half_gain():
    print("the -3 dB point at a = 0.5, closed form and by driving the loop there")
    expected = math.acos(0.75) / (2 * math.pi) * 2e6
    assert half().bandwidth() == pytest.approx(expected)
    assert expected == pytest.approx(230.05e3, rel=1e-4)
    frames = np.arange(4000)
    field = np.sin(2 * math.pi * expected / 2e6 * frames)
    output = half().respond(field).vout[2000:] / half().ideal_gain
    basis = np.column_stack([np.sin(2 * math.pi * expected / 2e6 * frames[2000:]),
                             np.cos(2 * math.pi * expected / 2e6 * frames[2000:])])
    amplitude = np.hypot(*np.linalg.lstsq(basis, output, rcond=None)[0])
    assert amplitude == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_small_gain_bandwidth_meets_its_approximation():
    print("a = 0.01 against a f_frame / 2 pi, and a = 0.5 where they part")
    small = half(s_mv_per_ut=0.16)
    assert small.a == pytest.approx(0.01)
    assert small.bandwidth() == pytest.approx(small.bandwidth_approx(), rel=0.01)
    assert small.bandwidth_approx() == pytest.approx(0.01 * 2e6 / (2 * math.pi))
    assert half().bandwidth_approx() == pytest.approx(159.15e3, rel=1e-4)


def test_large_gain_has_no_bandwidth_below_half_the_frame_rate():
    print("a = 0.9 stays within 3 dB up to f_frame / 2")
    with pytest.raises(loop.LoopError, match="within 3 dB"):
        half(s_mv_per_ut=14.4).bandwidth()


def test_swapped_beta_diverges_and_is_refused():
    print("beta = -0.1 uT/uA against a 10 uT field")
    swapped = half(beta=-0.1)
    frames = swapped.respond([10.0] * 20)
    assert frames.b_err[:5] == pytest.approx(10.0 * 1.5 ** np.arange(5))
    assert frames.vout[-1] == pytest.approx(0.4)
    assert frames.b_err[-1] == pytest.approx(60.0)
    for figure in (swapped.bandwidth, lambda: swapped.nulling_error_pct, lambda: loop.recovery_frames(swapped, 2)):
        with pytest.raises(loop.LoopError, match="diverges"):
            figure()


def test_output_clips_and_recovers_in_counted_frames():
    print("two frames at 100 uT from 25 uT, with and without the integrator's own limit")
    frames = half().respond([100.0] * 6)
    assert frames.vout.max() == pytest.approx(0.4)
    assert loop.recovery_frames(half(), 2) == 10
    assert loop.recovery_frames(half(swing=(-0.6, 0.6)), 2) == 9
    assert loop.recovery_frames(half(), 1) < loop.recovery_frames(half(), 5)


def test_linearity_of_the_staircase():
    print("the staircase in a linear loop, and with the output clipped at 37.5 uT")
    assert loop.linearity_pct(half()) < 1e-6
    clipped = half(out_limits=(-0.3, 0.3), swing=(-0.3, 0.3))
    assert loop.linearity_pct(clipped) == pytest.approx(10.0, rel=1e-6)


def test_frame_noise_adds_weighted_terms():
    print("3 and 4 uV add to 5 uV, and HOLD's 224 uV weighs 0.64")
    assert loop.frame_noise_uv({"one": 3.0, "two": 4.0}, {"one": 1.0, "two": 1.0}) == pytest.approx(5.0)
    assert loop.frame_noise_uv({"hold": 224.0}, {"hold": 0.64}) == pytest.approx(143.36)
    assert loop.frame_noise_uv(loop.NOISE_TERMS, loop.NOISE_WEIGHTS) == pytest.approx(205.0, abs=0.5)


def test_noise_floor_spreads_over_half_the_frame_rate():
    print("205 uV at 9.5 mV/uT and 2 MHz, and at twice the sensitivity")
    assert loop.noise_floor_pt(205.0, 9.5) == pytest.approx(205.0 / 9.5)
    assert loop.noise_floor_pt(205.0, 19.0) == pytest.approx(205.0 / 19.0)
    assert loop.noise_floor_pt(205.0, 9.5, f_frame=8e6) == pytest.approx(205.0 / 9.5 / 2)


def test_sensitivity_from_the_model():
    print("S at the calibrated tap, without the pedestal and with the pins' share")
    plain = loop.sensitivities(HEAD, CORNER, 380.0)
    one = model.samples_mv(dataclasses.replace(HEAD, field=1.0), CORNER)
    zero = model.samples_mv(dataclasses.replace(HEAD, field=0.0), CORNER)
    assert plain == pytest.approx(one - zero)
    assert 8.0 < plain[2] < 11.0
    shifted = dataclasses.replace(CORNER, pedestal=5e-3)
    assert loop.sensitivities(HEAD, shifted, 380.0) == pytest.approx(plain)
    unloaded = loop.sensitivities(HEAD, CORNER, 1e9)
    assert plain == pytest.approx(unloaded * 0.95)
    built = loop.Loop.from_model(HEAD, CORNER, 2, 0.4, 1.0, 380.0)
    assert (built.s_mv_per_ut, built.r_loop, built.beta) == (pytest.approx(plain[2]), 800.0, 0.1)


def test_c_ratio_gives_the_target_gain():
    print("C1/C2 for a = 0.5 at tap 2, near C2 = 2.5 C1")
    c_ratio = loop.c_ratio_for(0.5, HEAD, CORNER, 2, 1.0, 380.0)
    assert loop.Loop.from_model(HEAD, CORNER, 2, c_ratio, 1.0, 380.0).a == pytest.approx(0.5)
    s_mv_per_ut = loop.sensitivities(HEAD, CORNER, 380.0)[2]
    assert 1 / c_ratio == pytest.approx(s_mv_per_ut * 1e-3 * 0.1e6 / 800.0 / 0.5, rel=1e-9)
    with pytest.raises(loop.LoopError, match="no C1/C2"):
        loop.c_ratio_for(0.5, HEAD, CORNER, 9, 1.0, 380.0)


def test_worst_gain_in_either_order():
    print("the spread's worst a with its factors given both ways round")
    forward = loop.worst_gain(loop.spread_cases(HEAD, CORNER, 2, 0.4, 1.0, 380.0, factors=(0.8, 1.0, 1.2)))
    backward = loop.worst_gain(loop.spread_cases(HEAD, CORNER, 2, 0.4, 1.0, 380.0, factors=(1.2, 1.0, 0.8)))
    assert forward[0] == backward[0] == dict(tap=2, beta_factor=1.2, r_coil_factor=0.8)
    assert forward[1].a == backward[1].a
    low, high = ("low", half(s_mv_per_ut=4.0)), ("high", half(s_mv_per_ut=6.0))
    assert loop.worst_gain([low, high])[0] == loop.worst_gain([high, low])[0] == "high"
    with pytest.raises(loop.LoopError, match="no loop"):
        loop.worst_gain([])


def test_sweep_marks_the_inverted_lobe():
    print("sweeping the 16 taps at the typical corner")
    rows = loop.tap_sweep(HEAD, CORNER, 0.4, 1.0, 380.0, 205.0)
    assert len(rows) == model.TAPS
    assert max(rows, key=lambda row: row["bandwidth_hz"] if row["a"] > 0 else 0)["tap"] == 2
    for row in rows:
        if row["a"] < 0:
            assert math.isnan(row["bandwidth_hz"]) and math.isnan(row["floor_pt"]) and "diverges" in row["note"]
        else:
            assert row["bandwidth_hz"] > 0 and row["floor_pt"] > 0 and not row["note"]
    assert any(row["a"] < 0 for row in rows)


@pytest.mark.parametrize("change, message", [
    (dict(r_loop=-800.0), "r_loop must be positive"),
    (dict(r_loop=900.0), "is not 2 r_fb"),
    (dict(s_mv_per_ut=0.0), "a = 0"),
    (dict(beta=0.0), "a = 0"),
    (dict(c_ratio=float("nan")), "c_ratio must be finite"),
    (dict(s_mv_per_ut=float("nan")), "s_mv_per_ut must be finite"),
    (dict(g="one"), "g is not a number"),
    (dict(retention=1.5), "retention must lie"),
    (dict(retention=0.0), "retention must lie"),
    (dict(out_limits=(0.4, -0.4)), "must straddle zero"),
    (dict(out_limits=(-0.4,)), "pair"),
    (dict(swing=(-0.4, float("nan"))), "swing high must be finite"),
    (dict(r_coil=-1.0, r_fb=400.5), "r_coil must not be negative"),
])
def test_garbled_loop_fails(change, message):
    print(f"building a loop that should fail with {message!r}")
    with pytest.raises(loop.LoopError, match=message):
        half(**change)


@pytest.mark.parametrize("fields, message", [
    ([10.0, float("nan")], "not finite at frame 1"),
    ([], "at least one frame"),
    ([[1.0, 2.0]], "one value a frame"),
    (["ten"], "not numeric"),
])
def test_garbled_fields_fail(fields, message):
    print(f"driving the loop with fields that should fail with {message!r}")
    with pytest.raises(loop.LoopError, match=message):
        half().respond(fields)


@pytest.mark.parametrize("terms, weights, message", [
    ({}, {}, "at least one term"),
    ({"hold": 224.0}, {}, "one weight"),
    ({"hold": 224.0}, {"hold": 0.64, "amp": 1.0}, "one weight"),
    ({"hold": -224.0}, {"hold": 0.64}, "must not be negative"),
    ({"hold": float("nan")}, {"hold": 0.64}, "must be finite"),
])
def test_garbled_noise_terms_fail(terms, weights, message):
    print(f"adding noise terms that should fail with {message!r}")
    with pytest.raises(loop.LoopError, match=message):
        loop.frame_noise_uv(terms, weights)


def test_other_garbled_inputs_fail():
    print("a negative S for the floor, odd recoveries and staircases, a tap off the line")
    with pytest.raises(loop.LoopError, match="diverges"):
        loop.noise_floor_pt(205.0, -9.5)
    with pytest.raises(loop.LoopError, match="v_n and f_frame must be positive"):
        loop.noise_floor_pt(0.0, 9.5)
    with pytest.raises(loop.LoopError, match="VOUT = 0"):
        loop.recovery_frames(half(), 2, final=0.0)
    with pytest.raises(loop.LoopError, match="beyond the output's range"):
        loop.recovery_frames(half(), 2, final=60.0)
    with pytest.raises(loop.LoopError, match="whole number"):
        loop.recovery_frames(half(), 0)
    with pytest.raises(loop.LoopError, match="not recovered"):
        loop.recovery_frames(half(s_mv_per_ut=0.08), 2, record=20)
    with pytest.raises(loop.LoopError, match="three distinct"):
        loop.linearity_pct(half(), steps=(-50.0, 50.0))
    with pytest.raises(loop.LoopError, match="tap must be"):
        loop.Loop.from_model(HEAD, CORNER, 16, 0.4, 1.0, 380.0)


def test_main_prints_its_figures(capsys):
    print("running the typical corner's figures")
    assert loop.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["a"]) == pytest.approx(0.5)
    assert float(figures["bandwidth_khz"]) == pytest.approx(230.1, abs=0.2)
    assert float(figures["worst_a"]) < 1
