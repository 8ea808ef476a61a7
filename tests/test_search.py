"""Tap search against known sample sequences"""

import shutil
import subprocess
from pathlib import Path

import pytest

from apposite_peak import model
from apposite_peak.logic import read_case

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases" / "search"

# A first difference that is not positive means that no rise was seen, so the search fails at tap 0
EXPECTED = {
    "ring_peak_tap2.txt": (2, False),
    "peak_at_tap0.txt": (0, True),
    "rising.txt": (15, True),
    "flat_start.txt": (0, True),
    "peak_at_tap14.txt": (14, False),
    "no_ring.txt": (0, True),
}


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic tests")
    folder = tmp_path_factory.mktemp("search")
    binary = folder / "search_tb.vvp"
    sources = [ROOT / "rtl" / "mi_logic.sv", HERE / "logic" / "search_tb.sv"]
    print(f"compiling {', '.join(source.name for source in sources)}")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    return folder, binary


def run_logic(simulator, samples):
    folder, binary = simulator
    values = folder / "samples.txt"
    values.write_text("".join(f"{round(mv * 1000)}\n" for mv in samples))
    done = subprocess.run(["vvp", "-n", str(binary), f"+samples={values}"], capture_output=True, text=True, cwd=folder)
    lines = [line for line in done.stdout.splitlines() if line.startswith("result ")]
    assert done.returncode == 0 and len(lines) == 1, done.stdout + done.stderr
    fields = dict(word.split("=") for word in lines[0].split()[1:])
    return int(fields["tap"]), bool(int(fields["fail"]))


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_model_search(case):
    print(f"searching {case} with the model")
    found = model.search(read_case(CASES / case))
    assert (found.tap, found.fail) == EXPECTED[case]


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_logic_search(simulator, case):
    print(f"searching {case} with mi_logic in Icarus")
    assert run_logic(simulator, read_case(CASES / case)) == EXPECTED[case]


def test_every_case_has_an_answer():
    assert sorted(path.name for path in CASES.glob("*.txt")) == sorted(EXPECTED)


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
