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
WAIT_SLOTS = 8 * WAIT_FRAMES
SEARCH_DECISIONS = TAPS - 1
DRAWS = 3 * SEARCH_DECISIONS

SEED = 20
SEEDED_CASES = 240
F_RES_SPREAD = 0.10
OFFSET_SIGMA_MV = 3.0
BACKGROUND_UT = 30.0
PROGRESS_EVERY = 60

# Ways to pulse RST_N in a case, numbered as the testbench reads them
RESETS = {"none": 0, "wait": 1, "search": 2, "sensing": 3, "recal": 4}

# RECAL pulse lengths in clock periods, from the shortest allowed to longer than any search
RECAL_CLOCKS = (1, 2, 5, 40, 400)
SHORT_RECAL_CLOCKS = 8

# MANUAL held through the whole wait falls in the third frame of sensing
MANUAL_AFTER_WAIT = WAIT_SLOTS + 16


class BenchError(RuntimeError):
    """The logic bench could not judge the logic."""


@dataclasses.dataclass
class Case:
    name: str
    samples: list
    offset_mv: float
    noise_mv: list
    reset_mode: str = "none"
    reset_frame: int = 0
    release_high: bool = False
    manual_seed: int = 0
    tap_after: int = 0
    manual_tap: int = -1
    manual_fall: int = -1
    manual_back: int = -1
    sweep: bool = False
    recal_outside: bool = False
    recals: int = 0
    recal_slot: int = 0
    recal_clocks: int = 1
    recal_samples: list = None
    known: tuple = None
    f_res: float = None
    background_ut: float = None

    @property
    def skip(self):
        """MANUAL stays high at every falling edge of the wait, so no power-on search runs."""
        return self.manual_tap >= 0 and self.manual_fall >= WAIT_SLOTS

    @property
    def skip_tap(self):
        """TAP_SET at the end of the wait; a sweep sets it to the frame's number at each FIRE."""
        return WAIT_FRAMES % TAPS if self.sweep else self.manual_tap

    def line(self):
        recal_samples = self.samples if self.recal_samples is None else self.recal_samples
        numbers = [repr(float(value)) for value in (*self.samples, *recal_samples, *self.noise_mv)]
        settings = [RESETS.get(self.reset_mode, -1), self.reset_frame, int(self.release_high), self.manual_seed,
                    self.tap_after, self.manual_tap, self.manual_fall, self.manual_back, int(self.sweep),
                    int(self.recal_outside), self.recals, self.recal_slot, self.recal_clocks]
        return " ".join([self.name, repr(float(self.offset_mv)), *map(str, settings), *numbers])


@dataclasses.dataclass
class Expected:
    tap: int
    fail: bool
    done: bool
    searches: int
    frames: int
    decisions: list
    wait: int = WAIT_FRAMES


@dataclasses.dataclass
class Result:
    tap: int
    fail: int
    done: int
    wait: int
    searches: int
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


def check_case(case):
    """Refuse a case that the testbench cannot run as the model reads it."""
    problems = []
    if len(case.noise_mv) != DRAWS:
        problems.append(f"{len(case.noise_mv)} noise draws, the bench needs {DRAWS}")
    if case.reset_mode not in RESETS:
        problems.append(f"no reset mode {case.reset_mode!r}")
    if (case.reset_mode == "none") != (case.reset_frame == 0):
        problems.append("a reset needs its mode and its frame")
    if case.manual_tap >= 0:
        if case.manual_tap >= TAPS or case.manual_fall < 0:
            problems.append("MANUAL needs a tap and the slot where it falls")
        if case.manual_seed or case.reset_mode in ("wait", "search", "sensing"):
            problems.append("MANUAL held from release goes with neither MANUAL moving at random nor a reset "
                            "before the last sensing")
        if case.manual_back >= 0 and not case.manual_fall < case.manual_back < WAIT_SLOTS:
            problems.append("MANUAL may rise again only within the wait")
    elif case.sweep or case.manual_back >= 0:
        problems.append("a sweep or a dip of MANUAL needs MANUAL held from release")
    if case.recal_outside and (case.reset_mode != "none" or (case.skip and case.recals)):
        problems.append("RECAL outside sensing goes with no reset, nor with RECAL after a skip")
    if not 0 <= case.recals <= 2 or case.recal_clocks < 1 or case.recal_slot < 0:
        problems.append("RECAL needs 0 to 2 pulses of at least a clock period")
    if case.recals == 2 and case.recal_clocks > SHORT_RECAL_CLOCKS:
        problems.append(f"two RECAL pulses must each end within {SHORT_RECAL_CLOCKS} clock periods")
    if case.reset_mode == "recal" and case.recals != 1:
        problems.append("a reset in the RECAL search needs one RECAL")
    if case.recal_samples is not None and len(case.recal_samples) != TAPS:
        problems.append(f"{len(case.recal_samples)} RECAL samples, the search needs {TAPS}")
    if problems:
        raise BenchError(f"{case.name}: {'; '.join(problems)}")


class Timeline:
    """The decisions, frames and searches of a case as the model runs them, with the draws in order."""

    def __init__(self, case):
        self.case = case
        self.used = 0
        self.decisions = []
        self.frames = 0
        self.searches = 0

    def search(self, samples, previous_tap=None):
        found = model.search(samples, self.case.offset_mv, self.case.noise_mv[self.used:], previous_tap)
        if self.used + len(found.decisions) > DRAWS:
            raise BenchError(f"{self.case.name}: the case needs more than {DRAWS} noise draws")
        return found

    def finish(self, found):
        self.used += len(found.decisions)
        self.decisions += found.decisions
        self.frames += 2 * len(found.decisions)
        self.searches += 1
        return found

    def cut(self, found, frame, first):
        """A search that a reset cuts in HOLD of its frame, before that frame's STROBE."""
        last = first + 2 * len(found.decisions) - 1
        if not first <= frame <= last:
            raise BenchError(f"{self.case.name}: reset in frame {frame} falls outside the search, "
                             f"frames {first} to {last}")
        before = (frame - first) // 2
        self.used += before
        self.decisions += found.decisions[:before]
        self.frames += frame - first + 1
        self.searches += 1


def expect(case):
    """The model's answer for a case, mode by mode.

    A reset restarts the wait and the power-on search on the next draws. Every power-on search
    takes the case's samples, and every RECAL search its RECAL samples.
    """
    check_case(case)
    line = Timeline(case)
    recal_samples = case.samples if case.recal_samples is None else case.recal_samples

    # Wait, then the power-on search or the skip
    if case.reset_mode == "wait" and not 1 <= case.reset_frame <= WAIT_FRAMES:
        raise BenchError(f"{case.name}: reset in frame {case.reset_frame} falls outside the wait, "
                         f"frames 1 to {WAIT_FRAMES}")
    if case.skip:
        tap, fail, done = case.skip_tap, False, False
    else:
        found = line.search(case.samples)
        if case.reset_mode == "search":
            line.cut(found, case.reset_frame, WAIT_FRAMES + 1)
            found = line.search(case.samples)
        line.finish(found)
        tap, fail, done = found.tap, found.fail, True

    # Reset in sensing
    if case.reset_mode == "sensing":
        if case.reset_frame < 1:
            raise BenchError(f"{case.name}: a reset in sensing needs a frame after sensing starts")
        found = line.finish(line.search(case.samples))
        tap, fail, done = found.tap, found.fail, True

    # RECAL searches, each from the tap kept before it
    for _ in range(case.recals):
        found = line.search(recal_samples, previous_tap=tap)
        if case.reset_mode == "recal":
            line.cut(found, case.reset_frame, 1)
            found = line.finish(line.search(case.samples))
        else:
            line.finish(found)
        tap, fail, done = found.tap, found.fail, True

    return Expected(tap, fail, done, line.searches, line.frames, line.decisions)


def seeded_cases(count=SEEDED_CASES, seed=SEED):
    """Heads within the f_res spread with drawn offsets, noise and release phases.

    The cases take eight kinds in turn: plain, reset in the search, MANUAL and TAP_SET moving,
    both, one RECAL, two RECALs, a reset in the RECAL search, and a reset in sensing before a
    RECAL. Every RECAL search runs under a background field drawn evenly within +-30 uT.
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
        background = float(rng.uniform(-BACKGROUND_UT, BACKGROUND_UT))
        samples = [float(value) for value in model.samples_mv(dataclasses.replace(head, f_res=f_res), corner)]
        case = Case(f"seeded_{index:03d}", samples, float(offset), [float(value) for value in noise],
                    release_high=bool(rng.integers(0, 2)), f_res=f_res)
        kind = index % 8
        first = expect(case)
        if kind in (1, 3):
            case.reset_mode = "search"
            case.reset_frame = WAIT_FRAMES + 1 + int(rng.integers(0, 2 * len(first.decisions)))
        if kind in (2, 3):
            case.manual_seed = int(rng.integers(1, 2 ** 31))
        if kind >= 4:
            case.recals = 2 if kind == 5 else 1
            case.recal_samples = model.under_field(samples, background)
            case.background_ut = background
            case.recal_slot = int(rng.integers(0, 16))
            lengths = RECAL_CLOCKS[:3] if kind == 5 else RECAL_CLOCKS
            case.recal_clocks = int(lengths[int(rng.integers(0, len(lengths)))])
        if kind == 6:
            recal = model.search(case.recal_samples, case.offset_mv, case.noise_mv[len(first.decisions):],
                                 first.tap)
            case.reset_mode = "recal"
            case.reset_frame = 1 + int(rng.integers(0, 2 * len(recal.decisions)))
        if kind == 7:
            case.reset_mode = "sensing"
            case.reset_frame = 1 + int(rng.integers(0, 4))
        case.tap_after = (expect(case).tap + int(rng.integers(1, TAPS))) % TAPS
        cases.append(case)
    return cases


def with_known(case, tap, fail, done=True):
    """Give a case its answer worked by hand, and a TAP_SET that differs from it."""
    case.known = (tap, fail, done)
    case.tap_after = (tap + 8) % TAPS
    return case


def sign_chain_cases(folder=SEARCH_CASES):
    """The sign chain's sequences and every change of mode, each with its answer worked by hand.

    One power-on case comes first for each file, then the modes on the nominal ring, whose
    power-on search keeps tap 2.
    """
    def case(file, offset=0.0, suffix=None, **settings):
        name = Path(file).stem + (f"_offset_{offset:+g}mV" if offset else "") + (f"_{suffix}" if suffix else "")
        return Case(name, read_case(Path(folder) / file), offset, [0.0] * DRAWS, **settings)

    ring = "ring_peak_tap2.txt"
    nominal = read_case(Path(folder) / ring)
    inverted = model.under_field(nominal, -BACKGROUND_UT)
    stronger = model.under_field(nominal, BACKGROUND_UT)
    flat = model.under_field(nominal, -model.CALIBRATION_UT)
    cases = [
        with_known(case(ring), 2, False),
        with_known(case("peak_at_tap0.txt"), 0, True),
        with_known(case("rising.txt"), 15, True),
        with_known(case("peak_at_tap14.txt"), 14, False),
        with_known(case("flat_start.txt"), 0, True),
        with_known(case("no_ring.txt", -1.0), 15, True),
        with_known(case("no_ring.txt", 1.0), 0, True),
    ]

    # Release in both clock phases, and reset in each mode
    for phase, high in (("low", False), ("high", True)):
        cases.append(with_known(case(ring, suffix=f"release_{phase}", release_high=high), 2, False))
        cases.append(with_known(case(ring, suffix=f"reset_wait_{phase}", reset_mode="wait", reset_frame=10,
                                     release_high=high), 2, False))
    for frame in range(WAIT_FRAMES + 1, WAIT_FRAMES + 7):
        cases.append(with_known(case(ring, suffix=f"reset_frame_{frame}", reset_mode="search", reset_frame=frame,
                                     release_high=frame % 2 == 0), 2, False))
    cases.append(with_known(case(ring, suffix="reset_sensing", reset_mode="sensing", reset_frame=2), 2, False))
    cases.append(with_known(case(ring, suffix="reset_recal", reset_mode="recal", reset_frame=3, recals=1,
                                 recal_samples=inverted, release_high=True), 2, False))

    # MANUAL and TAP_SET moving through the wait and the search
    for seed in (1, 77, 4099):
        cases.append(with_known(case(ring, suffix=f"manual_{seed}", manual_seed=seed), 2, False))

    # MANUAL through the whole wait skips the search, and any fall within it gives the search
    cases += [
        with_known(case(ring, suffix="skip", manual_tap=5, manual_fall=MANUAL_AFTER_WAIT), 5, False, False),
        with_known(case(ring, suffix="skip_release_high", manual_tap=11, manual_fall=WAIT_SLOTS,
                        release_high=True), 11, False, False),
        with_known(case(ring, suffix="manual_falls_in_last_slot", manual_tap=5, manual_fall=WAIT_SLOTS - 1),
                   2, False),
        with_known(case(ring, suffix="manual_dips", manual_tap=9, manual_fall=100, manual_back=101), 2, False),
        with_known(case(ring, suffix="sweep_then_search", manual_tap=0, manual_fall=WAIT_SLOTS - 6, sweep=True),
                   2, False),
        with_known(case(ring, suffix="sweep_then_skip", manual_tap=0, manual_fall=MANUAL_AFTER_WAIT, sweep=True),
                   WAIT_FRAMES % TAPS, False, False),
    ]

    # RECAL with either lobe sign, on a flat ring, after a skip and outside sensing
    cases += [
        with_known(case(ring, suffix="recal_minus_30uT", recals=1, recal_samples=inverted), 2, False),
        with_known(case(ring, suffix="recal_plus_30uT", recals=1, recal_samples=stronger, recal_slot=6,
                        release_high=True), 2, False),
        with_known(case(ring, suffix="recal_twice", recals=2, recal_samples=inverted, recal_slot=7,
                        recal_clocks=2), 2, False),
        with_known(case(ring, suffix="recal_long", recals=1, recal_samples=inverted, recal_slot=3,
                        recal_clocks=400), 2, False),
        with_known(case("peak_at_tap14.txt", 1.0, "recal_minus_10uT", recals=1, recal_samples=flat), 14, True),
        with_known(case("peak_at_tap14.txt", -1.0, "recal_minus_10uT", recals=1, recal_samples=flat), 14, True),
        with_known(case(ring, suffix="recal_rising", recals=1, recal_samples=read_case(Path(folder) / "rising.txt")),
                   2, True),
        with_known(case(ring, suffix="recal_past_peak", recals=1,
                        recal_samples=read_case(Path(folder) / "peak_at_tap0.txt")), 8, False),
        with_known(case(ring, suffix="skip_then_recal", manual_tap=9, manual_fall=MANUAL_AFTER_WAIT, recals=1,
                        recal_samples=stronger, recal_slot=20), 2, False),
        with_known(case(ring, 1.0, "skip_then_flat_recal", manual_tap=9, manual_fall=MANUAL_AFTER_WAIT, recals=1,
                        recal_samples=flat, recal_slot=20), 9, True),
        with_known(case(ring, suffix="recal_outside_sensing", recal_outside=True), 2, False),
        with_known(case(ring, suffix="skip_recal_outside_sensing", manual_tap=4, manual_fall=MANUAL_AFTER_WAIT,
                        recal_outside=True), 4, False, False),
    ]
    return cases


def bench_cases():
    return sign_chain_cases() + seeded_cases()


def write_cases(path, cases):
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise BenchError("two cases share a name")
    for case in cases:
        check_case(case)
    Path(path).write_text(f"cases {len(cases)}\n" + "".join(case.line() + "\n" for case in cases))


CASE_LINE = re.compile(r"case (\S+) tap=(-?\d+) fail=(-?\d+) done=(-?\d+) wait=(-?\d+) searches=(-?\d+) "
                       r"frames=(-?\d+) decisions=([01]+|-)")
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
            decisions = [] if match.group(8) == "-" else [bit == "1" for bit in match.group(8)]
            results[name] = Result(*(int(match.group(index)) for index in range(2, 8)), decisions)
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
    if case.known is not None and (expected.tap, expected.fail, expected.done) != tuple(case.known):
        reasons.append(f"the model gives tap {expected.tap} fail {int(expected.fail)} done {int(expected.done)}, "
                       f"the sign chain tap {case.known[0]} fail {int(case.known[1])} done {int(case.known[2])}")
    if result.tap != expected.tap:
        reasons.append(f"tap {result.tap}, model {expected.tap}")
    if result.fail != int(expected.fail):
        reasons.append(f"CAL_FAIL {result.fail}, model {int(expected.fail)}")
    if result.done != int(expected.done):
        reasons.append(f"CAL_DONE {result.done}, model {int(expected.done)}")
    if result.wait != expected.wait:
        reasons.append(f"the last wait lasted {result.wait} frames, not {expected.wait}")
    if result.searches != expected.searches:
        reasons.append(f"{result.searches} searches, model {expected.searches}")
    if result.decisions != expected.decisions:
        reasons.append(f"decisions {bits(result.decisions)}, model {bits(expected.decisions)}")
    if result.frames != expected.frames:
        reasons.append(f"{result.frames} search frames, model {expected.frames}")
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
    folder = Path(folder).resolve()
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
