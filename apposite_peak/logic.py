"""Logic bench"""

import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mi_logic.sv"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
SEARCH_CASES = ROOT / "tests" / "cases" / "search"

TAPS = model.TAPS
WAIT_FRAMES = 24
DRAWS = 2 * (TAPS - 1)

SEED = 20
SEEDED_CASES = 240
F_RES_SPREAD = 0.10
OFFSET_SIGMA_MV = 3.0
PROGRESS_EVERY = 60

# Sign-chain sequences with their answers worked by hand from the search rule: file, offset, tap, fail
SIGN_CHAIN = [
    ("ring_peak_tap2.txt", 0.0, 2, False),
    ("peak_at_tap0.txt", 0.0, 0, True),
    ("rising.txt", 0.0, 15, True),
    ("peak_at_tap14.txt", 0.0, 14, False),
    ("flat_start.txt", 0.0, 0, True),
    ("no_ring.txt", -1.0, 15, True),
    ("no_ring.txt", 1.0, 0, True),
]


class BenchError(RuntimeError):
    """The logic bench could not judge the logic."""


@dataclasses.dataclass
class Case:
    name: str
    samples: list
    offset_mv: float
    noise_mv: list
    reset_frame: int = 0
    manual_seed: int = 0
    tap_after: int = 0
    known: tuple = None
    f_res: float = None

    def line(self):
        numbers = [repr(float(value)) for value in (*self.samples, *self.noise_mv)]
        fields = [self.name, repr(float(self.offset_mv)), str(self.reset_frame), str(self.manual_seed),
                  str(self.tap_after), *numbers]
        return " ".join(fields)


@dataclasses.dataclass
class Expected:
    tap: int
    fail: bool
    decisions: list
    frames: int


@dataclasses.dataclass
class Result:
    tap: int
    fail: int
    frames: int
    decisions: list
    errors: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Outcome:
    powerup_unknowns: int
    reset_unknowns: int
    unknown_outputs: list
    results: dict


def read_case(path):
    """Read a search case: one sample a line in mV, '#' lines ignored."""
    values = []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                values.append(float(text))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a sample in mV: {text!r}") from None
    if len(values) != TAPS:
        raise ValueError(f"{path}: {len(values)} samples, the search needs {TAPS}")
    return values


def expect(case):
    """The model's answer, with the decisions before a reset pulse and the whole search after it.

    Reset falls in HOLD of its frame, before that frame's STROBE, so the pairs that ended in earlier
    frames have each used one noise draw, and the search after the reset takes the next.
    """
    if len(case.noise_mv) != DRAWS:
        raise BenchError(f"{case.name}: {len(case.noise_mv)} noise draws, the bench needs {DRAWS}")
    whole = model.search(case.samples, case.offset_mv, case.noise_mv)
    if not case.reset_frame:
        return Expected(whole.tap, whole.fail, list(whole.decisions), WAIT_FRAMES + 2 * len(whole.decisions))

    last = WAIT_FRAMES + 2 * len(whole.decisions)
    if not WAIT_FRAMES < case.reset_frame <= last:
        raise BenchError(f"{case.name}: reset in frame {case.reset_frame} falls outside the search, "
                         f"frames {WAIT_FRAMES + 1} to {last}")
    before = (case.reset_frame - WAIT_FRAMES - 1) // 2
    after = model.search(case.samples, case.offset_mv, case.noise_mv[before:])
    return Expected(after.tap, after.fail, list(whole.decisions[:before]) + list(after.decisions),
                    WAIT_FRAMES + 2 * len(after.decisions))


def seeded_cases(count=SEEDED_CASES, seed=SEED):
    """Heads within the f_res spread with drawn offsets and noise.

    Half the cases pulse reset during the search and half move MANUAL and TAP_SET, so one case in
    four does both.
    """
    rng = np.random.default_rng(seed)
    head = model.Head.from_deck()
    corner = model.typical_corner()
    noise_sigma_mv = corner.noise_uv * 1e-3
    cases = []
    for index in range(count):
        f_res = head.f_res * (1 + F_RES_SPREAD * rng.uniform(-1, 1))
        offset = corner.offset_mv + OFFSET_SIGMA_MV * rng.standard_normal()
        noise = noise_sigma_mv * rng.standard_normal(DRAWS)
        samples = model.samples_mv(dataclasses.replace(head, f_res=f_res), corner)
        case = Case(f"seeded_{index:03d}", [float(value) for value in samples], float(offset),
                    [float(value) for value in noise], f_res=f_res)
        whole = expect(case)
        if index % 4 in (1, 3):
            case.reset_frame = WAIT_FRAMES + 1 + int(rng.integers(0, 2 * len(whole.decisions)))
        if index % 4 in (2, 3):
            case.manual_seed = int(rng.integers(1, 2 ** 31))
        case.tap_after = (expect(case).tap + int(rng.integers(1, TAPS))) % TAPS
        cases.append(case)
    return cases


def sign_chain_cases(folder=SEARCH_CASES):
    """The sign chain's sequences, each plain, then the nominal ring with a reset pulse and with MANUAL moving."""
    cases = []
    for file, offset, tap, fail in SIGN_CHAIN:
        samples = read_case(Path(folder) / file)
        name = f"{Path(file).stem}_offset_{offset:+g}mV" if offset else Path(file).stem
        cases.append(Case(name, samples, offset, [0.0] * DRAWS, tap_after=(tap + 8) % TAPS, known=(tap, fail)))

    ring = cases[0]
    for pulse in range(WAIT_FRAMES + 1, WAIT_FRAMES + 7):
        cases.append(dataclasses.replace(ring, name=f"{ring.name}_reset_frame_{pulse}", reset_frame=pulse))
    for seed in (1, 77, 4099):
        cases.append(dataclasses.replace(ring, name=f"{ring.name}_manual_{seed}", manual_seed=seed))
    return cases


def bench_cases():
    return sign_chain_cases() + seeded_cases()


def write_cases(path, cases):
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise BenchError("two cases share a name")
    Path(path).write_text(f"cases {len(cases)}\n" + "".join(case.line() + "\n" for case in cases))


CASE_LINE = re.compile(r"case (\S+) tap=(-?\d+) fail=(-?\d+) frames=(-?\d+) decisions=([01]+|-)")
ERROR_LINE = re.compile(r"error (\S+) (.+)")
POWERUP_LINE = re.compile(r"reset powerup_unknowns=(\d+)")
UNKNOWN_LINE = re.compile(r"reset unknown (\S+) at .+")
RESET_LINE = re.compile(r"reset_unknowns (\d+)")
END_LINE = re.compile(r"end cases=(\d+)")


def parse(lines, names):
    """Read the testbench's report; anything missing, repeated or unreadable stops the bench."""
    names = list(names)
    known = set(names)
    powerup = reset = end = None
    unknown_outputs = []
    results = {}
    errors = {name: [] for name in names}
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue
        if match := CASE_LINE.fullmatch(line):
            name = match.group(1)
            if name not in known or name in results:
                raise BenchError(f"line {number}: result for an unknown or repeated case: {line!r}")
            decisions = [] if match.group(5) == "-" else [bit == "1" for bit in match.group(5)]
            results[name] = Result(int(match.group(2)), int(match.group(3)), int(match.group(4)), decisions)
        elif match := ERROR_LINE.fullmatch(line):
            if match.group(1) not in known:
                raise BenchError(f"line {number}: error for an unknown case: {line!r}")
            errors[match.group(1)].append(match.group(2))
        elif match := POWERUP_LINE.fullmatch(line):
            powerup = int(match.group(1))
        elif match := UNKNOWN_LINE.fullmatch(line):
            unknown_outputs.append(match.group(1))
        elif match := RESET_LINE.fullmatch(line):
            if reset is not None:
                raise BenchError(f"line {number}: a second reset count")
            reset = int(match.group(1))
        elif match := END_LINE.fullmatch(line):
            end = int(match.group(1))
        else:
            raise BenchError(f"line {number}: not a line of the logic testbench: {line!r}")

    if powerup is None or reset is None:
        raise BenchError("the testbench gave no reset test")
    if powerup == 0:
        raise BenchError("no output was unknown at power-up, so the reset test shows nothing")
    if reset != len(unknown_outputs):
        raise BenchError(f"the reset count {reset} does not match the {len(unknown_outputs)} unknown outputs listed")
    if end != len(names):
        raise BenchError(f"the testbench ended after {end} of {len(names)} cases" if end is not None
                         else "the testbench stopped before its end")
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"no result for {len(missing)} cases, first {missing[0]}")
    for name, result in results.items():
        result.errors = errors[name]
    return Outcome(powerup, reset, unknown_outputs, results)


def judge(case, expected, result):
    """Reasons why a case fails; none if it passes."""
    reasons = list(result.errors)
    if case.known is not None and (expected.tap, expected.fail) != tuple(case.known):
        reasons.append(f"the model gives tap {expected.tap} fail {int(expected.fail)}, "
                       f"the sign chain tap {case.known[0]} fail {int(case.known[1])}")
    if result.tap != expected.tap:
        reasons.append(f"tap {result.tap}, model {expected.tap}")
    if result.fail != int(expected.fail):
        reasons.append(f"CAL_FAIL {result.fail}, model {int(expected.fail)}")
    if result.decisions != expected.decisions:
        reasons.append(f"decisions {bits(result.decisions)}, model {bits(expected.decisions)}")
    if result.frames != expected.frames:
        reasons.append(f"CAL_DONE in frame {result.frames}, model {expected.frames}")
    return reasons


def bits(decisions):
    return "".join("1" if value else "0" for value in decisions) or "-"


def compile_bench(folder, rtl=RTL, testbench=TESTBENCH):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    binary = Path(folder) / "logic_tb.vvp"
    binary.unlink(missing_ok=True)
    print(f"logic: compiling {Path(rtl).name} with {Path(testbench).name}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(testbench)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return binary


def run(folder, cases, rtl=RTL, testbench=TESTBENCH, on_line=None):
    """Run the cases in Icarus after the reset test, and return what the testbench reported."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case_path = folder / "logic_cases.txt"
    log_path = folder / "logic_tb.log"
    write_cases(case_path, cases)
    binary = compile_bench(folder, rtl, testbench)

    # Stream the report so that progress shows while Icarus runs
    print(f"logic: running the reset test and {len(cases)} cases, log in {log_path}", flush=True)
    lines = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(binary), f"+cases={case_path}"], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=log, text=True)
        for line in process.stdout:
            lines.append(line)
            log.write(line)
            if on_line is not None:
                on_line(line.strip())
        status = process.wait()
    if status != 0:
        raise BenchError(f"vvp ended with status {status}; see {log_path}")
    return parse(lines, [case.name for case in cases])


def main():
    try:
        folder = blocks.environment("SIGNOFF_DIR")
        # Build the cases and the model's answers before the run
        cases = bench_cases()
        expected = {case.name: expect(case) for case in cases}
        finished = []

        def progress(line):
            if line.startswith("case "):
                finished.append(line)
                if len(finished) % PROGRESS_EVERY == 0:
                    print(f"logic: {len(finished)} of {len(cases)} cases run", flush=True)

        outcome = run(folder, cases, on_line=progress)
    except (BenchError, blocks.BlockError, model.ModelError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Judge every case against the model
    for output in outcome.unknown_outputs:
        print(f"logic: {output} is unknown after reset")
    failures = 0
    for case in cases:
        reasons = judge(case, expected[case.name], outcome.results[case.name])
        if reasons:
            failures += 1
            print(f"logic: FAIL {case.name}: {'; '.join(reasons)}")
    print(f"logic: {len(cases) - failures} of {len(cases)} cases agree with the model")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {outcome.reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
