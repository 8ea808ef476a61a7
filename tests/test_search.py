"""Search cases and their reader"""

from pathlib import Path

import pytest

from apposite_peak import logic, model
from apposite_peak.logic import read_case

CASES = Path(__file__).resolve().parent / "cases" / "search"


def test_every_case_has_an_answer():
    print("matching the case files with the logic bench's sign-chain answers")
    assert sorted(path.name for path in CASES.glob("*.txt")) == sorted({file for file, *_ in logic.SIGN_CHAIN})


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
