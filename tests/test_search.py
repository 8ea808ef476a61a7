"""Search cases and their reader"""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from apposite_peak import logic, model
from apposite_peak.logic import read_case

CASES = Path(__file__).resolve().parent / "cases" / "search"


def test_every_case_has_an_answer():
    print("matching the case files with the logic bench's sign-chain answers")
    answered = {case.name for case in logic.sign_chain_cases() if case.known is not None}
    for path in sorted(CASES.glob("*.txt")):
        assert path.stem in answered or any(name.startswith(path.stem + "_offset") for name in answered), path.name


def test_reversed_ring_moves_the_tap():
    samples = read_case(CASES / "ring_peak_tap2.txt")
    assert model.search(samples[::-1]).tap != model.search(samples).tap


def test_short_case_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1\n2\n3\n")
    with pytest.raises(ValueError, match="3 samples"):
        read_case(path)


def test_garbled_case_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("12\nabc\n" + "1\n" * 14)
    with pytest.raises(ValueError, match="not a sample"):
        read_case(path)


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_case(tmp_path / "absent.txt")


def test_wrong_length_fails():
    with pytest.raises(ValueError, match="16 samples"):
        model.search([1.0] * 15)


def test_wrong_previous_tap_fails():
    with pytest.raises(ValueError, match="previous tap"):
        model.search([1.0] * 16, previous_tap=16)


# RECAL rule

def test_recal_of_a_positive_ring_keeps_the_peak():
    samples = read_case(CASES / "ring_peak_tap2.txt")
    found = model.search(samples, previous_tap=7)
    print(f"RECAL on the nominal ring: {found}")
    assert (found.tap, found.fail, found.decisions) == (2, False, [True, True, False])


def test_recal_of_an_inverted_ring_keeps_its_trough():
    samples = [-value for value in read_case(CASES / "ring_peak_tap2.txt")]
    found = model.search(samples, previous_tap=7)
    print(f"RECAL on the inverted ring: {found}")
    assert (found.tap, found.fail, found.decisions) == (2, False, [False, False, True])
    assert model.search(samples).tap == 0 and model.search(samples).fail


@pytest.mark.parametrize("offset", [-1.0, 1.0])
def test_recal_without_a_change_of_sign_keeps_the_previous_tap(offset):
    for samples in ([0.0] * 16, list(range(16)), list(range(16, 0, -1))):
        found = model.search(samples, offset, previous_tap=11)
        print(f"offset {offset:+g} mV, samples {samples[:3]}...: {found}")
        assert (found.tap, found.fail, len(found.decisions)) == (11, True, 15)


def test_recal_reads_a_ring_past_its_peak_as_inverted():
    samples = read_case(CASES / "peak_at_tap0.txt")
    found = model.search(samples, previous_tap=3)
    print(f"RECAL on a ring past its peak at tap 0: {found}")
    assert (found.tap, found.fail) == (8, False)


def test_field_scales_the_ring():
    samples = read_case(CASES / "ring_peak_tap2.txt")
    print("scaling the nominal ring by -30, -10 and +30 uT of background")
    assert model.under_field(samples, -30.0) == [-2 * value for value in samples]
    assert model.under_field(samples, -10.0) == [0.0] * 16
    assert model.under_field(samples, 30.0) == [4 * value for value in samples]
    assert model.under_field(samples, 0.0, calibration_ut=20.0) == samples


# Recalibration under a background field, with the head deck at tt

@pytest.mark.parametrize("background", [-30.0, -10.0, 30.0])
def test_recal_under_a_background_ends_near_the_peak_or_keeps_the_tap(background):
    head = model.Head.from_deck()
    corner = model.typical_corner()
    samples = list(model.samples_mv(head, corner))
    before = model.search(samples, corner.offset_mv)
    found = model.search(model.under_field(samples, background), corner.offset_mv, previous_tap=before.tap)
    error = model.peak_error_taps(head, corner, found.tap)
    print(f"{background:+g} uT: power-on tap {before.tap}, RECAL {found}, {error:.2f} taps from the peak")
    assert not before.fail
    if background == -10.0:
        assert (found.tap, found.fail) == (before.tap, True)
    else:
        assert not found.fail and error <= 1


@pytest.mark.parametrize("background", [-30.0, 30.0])
def test_seeded_recal_under_a_strong_background_ends_near_the_peak(background):
    head = model.Head.from_deck()
    corner = model.typical_corner()
    rng = np.random.default_rng(11)
    for _ in range(200):
        drawn = dataclasses.replace(head, f_res=head.f_res * (1 + 0.1 * rng.uniform(-1, 1)))
        samples = list(model.samples_mv(drawn, corner))
        offset = corner.offset_mv + 3.0 * rng.standard_normal()
        noise = corner.noise_uv * 1e-3 * rng.standard_normal(15)
        found = model.search(model.under_field(samples, background), offset, noise, previous_tap=5)
        assert not found.fail and model.peak_error_taps(drawn, corner, found.tap) <= 1, (drawn.f_res, offset, found)
    print(f"{background:+g} uT: 200 seeded heads, offsets and draws each end within a tap of the peak")
