"""Channel model against known answers"""

import dataclasses
import math

import numpy as np
import pytest

from apposite_peak import model

HEAD = model.Head()


def corner(**change):
    """A corner with a 1.4 ns step, tap 0 at 2 ns after FIRE and an almost ideal wire edge."""
    values = dict(
        tap_delay=list(2e-9 + 1.4e-9 * np.arange(model.TAPS)),
        wire_delay=0.5e-9,
        wire_rise=1e-12,
        wire_current=0.05,
        coil_lag=0.0,
        lag=0.0,
        pin_gain=1.0,
        pedestal=0.0,
        gain=4.0,
        offset_mv=0.0,
        noise_uv=250.0,
        jitter=1e-12,
    )
    values.update(change)
    return model.Corner(**values)


def test_ring_peaks_at_its_closed_form_time():
    print("ringing the head with a near-ideal step")
    w0 = 2 * math.pi * 50e6
    alpha = w0 / 8
    wd = w0 * math.sqrt(1 - 1 / 64)
    expected = math.atan(wd / alpha) / wd
    assert HEAD.t_peak == pytest.approx(expected)
    assert expected == pytest.approx(4.6374e-9, rel=1e-4)
    time, value = model.ring_peak(HEAD, corner())
    assert time == pytest.approx(expected, abs=2e-12)
    assert value == pytest.approx(0.1, rel=1e-3)


def test_ring_scales_with_current_and_resonance():
    print("doubling f_res halves the peak time; doubling the current doubles the peak")
    fast = dataclasses.replace(HEAD, f_res=100e6)
    time, _ = model.ring_peak(fast, corner())
    assert time == pytest.approx(HEAD.t_peak / 2, abs=2e-12)
    _, value = model.ring_peak(HEAD, corner(wire_current=0.1))
    assert value == pytest.approx(0.2, rel=1e-3)


def test_step_response_integrates_the_impulse():
    print("checking that step() is the integral of impulse()")
    time = np.linspace(0, 30e-9, 30001)
    integral = np.concatenate([[0.0], np.cumsum((HEAD.impulse(time[1:]) + HEAD.impulse(time[:-1])) / 2 * np.diff(time))])
    assert np.max(np.abs(integral - HEAD.step(time))) < 1e-4


def test_pole_delays_the_ring_by_its_time_constant():
    print("passing the ring through a 0.1 ns pole")
    plain, _ = model.ring_peak(HEAD, corner())
    time = np.arange(3e-9, 7e-9, 1e-13)
    filtered = HEAD.coil(time, 0.05, 1e-12, tau=0.1e-9)
    assert time[np.argmax(filtered)] - plain == pytest.approx(0.1e-9, rel=0.05)


def test_pole_matches_a_numerical_filter():
    print("comparing the closed-form pole with a step-by-step filter")
    step = 1e-13
    time = np.arange(0, 10e-9, step)
    raw = HEAD.coil(time, 0.05, 0.4e-9)
    keep = math.exp(-step / 0.2e-9)
    level, filtered = 0.0, []
    for value in raw:
        level = keep * level + (1 - keep) * value
        filtered.append(level)
    assert np.max(np.abs(np.array(filtered) - HEAD.coil(time, 0.05, 0.4e-9, tau=0.2e-9))) < 2e-4


def test_inverted_current_rings_negative_at_the_same_time():
    print("ringing the head with a falling wire current")
    up = model.ring_peak(HEAD, corner(wire_current=0.05))
    down = model.ring_peak(HEAD, corner(wire_current=-0.05))
    assert down[0] == pytest.approx(up[0])
    assert down[1] == pytest.approx(-up[1])


def test_search_keeps_the_peak_of_a_nominal_ring():
    print("searching the sign chain's nominal samples")
    samples = [51, 87, 100, 91] + [80 - 10 * index for index in range(12)]
    found = model.search(samples)
    assert (found.tap, found.fail, found.decisions) == (2, False, [True, True, False])


def test_search_flags_no_rise_and_no_fall():
    print("searching a falling, a flat and a rising sequence")
    assert (model.search(list(range(16, 0, -1))).tap, model.search(list(range(16, 0, -1))).fail) == (0, True)
    assert model.search([0.0] * 16).fail
    rising = model.search(list(range(16)))
    assert (rising.tap, rising.fail, len(rising.decisions)) == (15, True, 15)


def test_offset_is_a_signed_threshold():
    print("a 2 mV rise against thresholds of +3 and -3 mV")
    samples = [0, 2] + [-100] * 14
    assert model.decide(samples, 0, offset_mv=3.0) is False
    assert model.decide(samples, 0, offset_mv=-3.0) is True


def test_noise_draws_are_taken_in_order():
    print("giving the second decision a noise draw that turns it")
    samples = [0, 10, 15, 12] + [0] * 12
    assert model.search(samples, noise_mv=[0.0, -6.0]).tap == 1
    assert model.search(samples, noise_mv=[-6.0, 0.0]).tap == 2


def test_tap_step_moves_the_chosen_tap():
    print("halving the tap step")
    wide = model.calibrate(HEAD, corner())
    narrow = model.calibrate(HEAD, corner(tap_delay=list(2e-9 + 0.7e-9 * np.arange(model.TAPS))))
    assert wide.tap == 2
    assert narrow.tap == 4
    assert model.peak_error_taps(HEAD, corner(), wide.tap) <= 0.5


def test_lag_moves_the_samples_late():
    print("sampling the same ring with and without a 1 ns lag")
    early = model.samples_mv(HEAD, corner())
    late = model.samples_mv(HEAD, corner(lag=1e-9))
    assert late[0] < early[0]
    assert late[5] > early[5]


def test_load_scales_and_pedestal_shifts_every_sample():
    print("a coil load that keeps 0.9 of the ring, with a 2 mV gate step")
    plain = model.samples_mv(HEAD, corner())
    loaded = model.samples_mv(HEAD, corner(pin_gain=0.9, pedestal=2e-3))
    assert loaded == pytest.approx(0.9 * plain + 2.0)
    assert model.calibrate(HEAD, corner(pin_gain=0.9, pedestal=2e-3)).tap == model.calibrate(HEAD, corner()).tap


def test_field_scales_the_ring():
    print("the ring at 20 uT is twice the ring at 10 uT, and inverts at -10 uT")
    plain = model.samples_mv(HEAD, corner())
    assert model.samples_mv(dataclasses.replace(HEAD, field=20.0), corner()) == pytest.approx(2 * plain)
    assert model.samples_mv(dataclasses.replace(HEAD, field=-10.0), corner()) == pytest.approx(-plain)


@pytest.mark.parametrize("shift", [0.3e-9, -0.2e-9])
def test_time_offset_finds_a_shifted_sweep(shift):
    print(f"fitting a sweep taken {shift * 1e9:+.1f} ns from the model's instants")
    measured = model.samples_mv(HEAD, corner(), corner().instants + shift)
    assert model.time_offset(HEAD, corner(), measured) == pytest.approx(shift, abs=2e-12)


@pytest.mark.parametrize("measured, message", [([1.0] * 15, "16 finite"), ([float("nan")] * 16, "16 finite")])
def test_time_offset_needs_a_whole_sweep(measured, message):
    with pytest.raises(model.ModelError, match=message):
        model.time_offset(HEAD, corner(), measured)


def test_success_follows_the_offset():
    print("1,000 seeded runs at no offset and at +60 mV")
    assert model.success_pct(HEAD, corner(), runs=1000) == 100.0
    assert model.success_pct(HEAD, corner(offset_mv=60.0), runs=200) == 0.0
    assert model.success_pct(HEAD, corner(), runs=100, seed=7) == model.success_pct(HEAD, corner(), runs=100, seed=7)


def test_head_is_read_from_its_deck():
    print("reading the head's table")
    head = model.Head.from_deck()
    assert (head.f_res, head.q, head.v_peak, head.i_nom) == (50e6, 4.0, 0.1, 0.05)


@pytest.mark.parametrize("text, message", [
    (".subckt mi_head WIRE COIL_P COIL_N VSS\n+ f_res=50meg q=4 v_peak=0.1\n.ends\n", "no parameter"),
    (".subckt mi_head WIRE COIL_P COIL_N VSS\n+ f_res=fifty q=4 v_peak=0.1 i_nom=50m\n.ends\n", "not a SPICE number"),
    ("* no head here\n", "no .subckt mi_head"),
])
def test_garbled_head_fails(tmp_path, text, message):
    print(f"reading a head deck that should fail with {message!r}")
    path = tmp_path / "head.spice"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.Head.from_deck(path)


def test_missing_head_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such head model"):
        model.Head.from_deck(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, value", [("5n", 5e-9), ("50meg", 50e6), ("50m", 50e-3), ("33", 33.0), ("1.5e-3", 1.5e-3)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("change, message", [
    (dict(tap_delay=[1e-9] * 15), "16 tap delays"),
    (dict(tap_delay=list(2e-9 - 1e-10 * np.arange(16))), "do not advance"),
    (dict(wire_rise=0.0), "wire_rise must be positive"),
    (dict(lag=-1e-12), "lag must not be negative"),
    (dict(pin_gain=0.0), "pin_gain must be positive"),
])
def test_bad_corner_fails(change, message):
    print(f"building a corner that should fail with {message!r}")
    with pytest.raises(model.ModelError, match=message):
        corner(**change)


def test_held_difference_carries_the_gain_and_the_threshold():
    print("a 10 mV rise at G = 4 with a +2 mV threshold holds 32 mV")
    samples = [0, 10] + [0] * 14
    assert model.held_difference_mv(samples, 0, 4.0, 2.0) == pytest.approx(32.0)
    assert model.held_difference_mv(samples, 1, 4.0, 2.0) == pytest.approx(-48.0)
