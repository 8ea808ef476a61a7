"""Logic bench: cases, report reading and the reset test"""

import collections
import dataclasses
import shutil

import numpy as np
import pytest

from apposite_peak import logic, model

DRAWS = logic.DRAWS
WAIT = logic.WAIT_FRAMES


def staircase():
    """Differences of +10, +1 and then -5 mV, with draws that move the decisions at k = 1 to 3."""
    samples = np.cumsum([0.0, 10.0, 1.0] + [-5.0] * 13)
    noise = [0.0, -2.0, 5.0, 0.0, 10.0] + [0.0] * (DRAWS - 5)
    return logic.Case("staircase", list(samples), 0.0, noise)


def report(names, reset="reset_unknowns 0", end=None, extra=()):
    lines = ["reset powerup_unknowns=16", reset]
    lines += [f"case {name} tap=2 fail=0 done=1 wait=24 searches=1 frames=6 decisions=110" for name in names]
    lines += list(extra)
    lines.append(end if end is not None else f"end cases={len(names)}")
    return [line + "\n" for line in lines]


# Expected answers

def test_nominal_ring_expects_tap_2():
    print("expecting the sign chain's nominal ring")
    case = logic.sign_chain_cases()[0]
    assert case.samples[:4] == [51.0, 87.0, 100.0, 91.0]
    assert logic.expect(case) == logic.Expected(2, False, True, 1, 6, [True, True, False])


def test_every_sign_chain_answer_matches_the_model():
    for case in logic.sign_chain_cases():
        expected = logic.expect(case)
        print(f"{case.name}: model tap {expected.tap} fail {expected.fail} done {expected.done}, "
              f"sign chain {case.known}")
        assert (expected.tap, expected.fail, expected.done) == case.known


def test_no_ring_fails_with_either_offset():
    cases = [case for case in logic.sign_chain_cases() if case.name.startswith("no_ring")]
    print(f"no-ring cases: {[case.name for case in cases]}")
    assert sorted(case.offset_mv for case in cases) == [-1.0, 1.0]
    assert sorted(logic.expect(case).tap for case in cases) == [0, 15]
    assert all(logic.expect(case).fail for case in cases)


def test_search_without_reset():
    print("expecting the staircase without a reset")
    assert logic.expect(staircase()) == logic.Expected(1, False, True, 1, 4, [True, False])


@pytest.mark.parametrize("frame, tap, decisions", [
    (WAIT + 1, 1, [True, False]),
    (WAIT + 2, 1, [True, False]),
    (WAIT + 3, 2, [True, True, True, False]),
    (WAIT + 4, 2, [True, True, True, False]),
])
def test_reset_restarts_on_the_next_draws(frame, tap, decisions):
    print(f"expecting the staircase with reset in frame {frame}")
    case = dataclasses.replace(staircase(), reset_mode="search", reset_frame=frame)
    expected = logic.expect(case)
    before = (frame - WAIT - 1) // 2
    assert (expected.tap, expected.decisions, expected.searches) == (tap, decisions, 2)
    assert expected.frames == frame - WAIT + 2 * (len(decisions) - before)


@pytest.mark.parametrize("mode, frame, message", [
    ("search", WAIT, "outside the search"),
    ("search", WAIT + 5, "outside the search"),
    ("wait", WAIT + 1, "outside the wait"),
    ("sensing", -1, "after sensing starts"),
])
def test_reset_outside_its_mode_is_refused(mode, frame, message):
    print(f"refusing a reset in {mode} at frame {frame}")
    with pytest.raises(logic.BenchError, match=message):
        logic.expect(dataclasses.replace(staircase(), reset_mode=mode, reset_frame=frame))


def test_short_noise_is_refused():
    with pytest.raises(logic.BenchError, match="noise draws"):
        logic.expect(dataclasses.replace(staircase(), noise_mv=[0.0] * 3))


@pytest.mark.parametrize("settings, message", [
    ({"reset_mode": "later", "reset_frame": 3}, "no reset mode"),
    ({"reset_frame": WAIT + 1}, "its mode and its frame"),
    ({"manual_tap": 16, "manual_fall": 10}, "a tap and the slot"),
    ({"manual_tap": 3}, "a tap and the slot"),
    ({"manual_tap": 3, "manual_fall": 10, "manual_seed": 5}, "neither MANUAL moving"),
    ({"manual_tap": 3, "manual_fall": 10, "manual_back": 5}, "rise again only within the wait"),
    ({"sweep": True}, "needs MANUAL held"),
    ({"recals": 3}, "0 to 2 pulses"),
    ({"recals": 1, "recal_clocks": 0}, "0 to 2 pulses"),
    ({"recals": 2, "recal_clocks": 9}, "each end within"),
    ({"reset_mode": "recal", "reset_frame": 1}, "needs one RECAL"),
    ({"recals": 1, "recal_samples": [1.0] * 15}, "15 RECAL samples"),
])
def test_case_the_bench_cannot_run_is_refused(settings, message):
    print(f"refusing {settings}")
    with pytest.raises(logic.BenchError, match=message):
        logic.expect(dataclasses.replace(staircase(), **settings))


# Modes in the model's timeline

def ring():
    return logic.sign_chain_cases()[0]


def test_skip_runs_no_search():
    case = dataclasses.replace(ring(), manual_tap=6, manual_fall=logic.WAIT_SLOTS)
    print("expecting MANUAL through the wait to skip the search")
    assert logic.expect(case) == logic.Expected(6, False, False, 0, 0, [])


def test_manual_falling_in_the_last_slot_gives_the_search():
    case = dataclasses.replace(ring(), manual_tap=6, manual_fall=logic.WAIT_SLOTS - 1)
    print("expecting MANUAL that falls in s7 of the last wait frame to give the search")
    assert logic.expect(case) == logic.Expected(2, False, True, 1, 6, [True, True, False])


def test_recal_follows_an_inverted_ring():
    case = dataclasses.replace(ring(), recals=1, recal_samples=model.under_field(ring().samples, -30.0))
    print("expecting a RECAL under -30 uT to step while COMP is 0")
    assert logic.expect(case) == logic.Expected(2, False, True, 2, 12, [True, True, False, False, False, True])


def test_flat_recal_keeps_the_previous_tap():
    case = dataclasses.replace(ring(), offset_mv=1.0, manual_tap=9, manual_fall=logic.MANUAL_AFTER_WAIT, recals=1,
                               recal_samples=[0.0] * logic.TAPS)
    expected = logic.expect(case)
    print(f"flat RECAL after a skip to tap 9: {expected}")
    assert (expected.tap, expected.fail, expected.done, expected.searches) == (9, True, True, 1)
    assert expected.decisions == [False] * logic.SEARCH_DECISIONS


def test_reset_in_recal_restarts_the_power_on_search():
    case = dataclasses.replace(ring(), recals=1, recal_samples=model.under_field(ring().samples, -30.0),
                               reset_mode="recal", reset_frame=3)
    expected = logic.expect(case)
    print(f"reset in frame 3 of the RECAL search: {expected}")
    assert expected == logic.Expected(2, False, True, 3, 6 + 3 + 6, [True, True, False, False, True, True, False])


def test_reset_in_sensing_repeats_the_power_on_search():
    case = dataclasses.replace(ring(), reset_mode="sensing", reset_frame=2)
    assert logic.expect(case) == logic.Expected(2, False, True, 2, 12, [True, True, False] * 2)


# Seeded cases

def test_seeded_cases_follow_their_draws():
    cases = logic.seeded_cases(count=200)
    print(f"checking {len(cases)} seeded cases")
    assert [case.line() for case in cases] == [case.line() for case in logic.seeded_cases(count=200)]

    head = model.Head.from_deck()
    corner = model.typical_corner()
    spread = np.array([case.f_res / head.f_res - 1 for case in cases])
    offsets = np.array([case.offset_mv for case in cases])
    noise = np.concatenate([case.noise_mv for case in cases])
    print(f"f_res {spread.min():+.3f} to {spread.max():+.3f}, offset sigma {offsets.std():.2f} mV, "
          f"noise sigma {noise.std() * 1e3:.0f} uV")
    assert np.all(np.abs(spread) <= logic.F_RES_SPREAD) and spread.min() < -0.08 and spread.max() > 0.08
    assert 2.5 < offsets.std() < 3.5 and abs(offsets.mean() - corner.offset_mv) < 0.6
    assert 0.8 * corner.noise_uv < noise.std() * 1e3 < 1.2 * corner.noise_uv

    for case in cases[:10]:
        drawn = dataclasses.replace(head, f_res=case.f_res)
        assert case.samples == list(model.samples_mv(drawn, corner))


def test_seeded_cases_cover_every_mode():
    cases = logic.seeded_cases(count=80)
    count = collections.Counter((case.reset_mode, case.recals, bool(case.manual_seed)) for case in cases)
    print(f"seeded kinds: {dict(count)}")
    assert count == {("none", 0, False): 10, ("search", 0, False): 10, ("none", 0, True): 10,
                     ("search", 0, True): 10, ("none", 1, False): 10, ("none", 2, False): 10,
                     ("recal", 1, False): 10, ("sensing", 1, False): 10}
    assert {case.release_high for case in cases} == {False, True}
    backgrounds = [case.background_ut for case in cases if case.recals]
    assert min(backgrounds) < -20 and max(backgrounds) > 20
    assert {case.recal_clocks for case in cases if case.recals} == set(logic.RECAL_CLOCKS)
    for case in cases:
        expected = logic.expect(case)
        assert case.tap_after != expected.tap
        if case.reset_mode == "search":
            assert WAIT < case.reset_frame <= WAIT + 2 * len(model.search(case.samples, case.offset_mv,
                                                                          case.noise_mv).decisions)


def test_case_line_keeps_every_digit():
    case = logic.seeded_cases(count=1)[0]
    fields = case.line().split()
    print(f"{case.name}: {len(fields)} fields")
    assert len(fields) == 15 + 2 * logic.TAPS + DRAWS
    assert [float(value) for value in fields[15:15 + logic.TAPS]] == case.samples
    assert [float(value) for value in fields[15 + 2 * logic.TAPS:]] == case.noise_mv


def test_repeated_names_are_refused(tmp_path):
    with pytest.raises(logic.BenchError, match="share a name"):
        logic.write_cases(tmp_path / "cases.txt", [staircase(), staircase()])


# Report reading

def test_report_is_read():
    outcome = logic.parse(report(["one", "two"], extra=["error two RST2 in frame B at 10.0 ns"]), ["one", "two"])
    print(outcome)
    assert outcome.reset_unknowns == 0 and outcome.powerup_unknowns == 16
    assert outcome.results["one"] == logic.Result(2, 0, 1, 24, 1, 6, [True, True, False])
    assert outcome.results["two"].errors == ["RST2 in frame B at 10.0 ns"]


def test_reset_count_is_read():
    lines = report(["one"], reset="reset_unknowns 2",
                   extra=["reset unknown POL at 138.5 ns", "reset unknown CAL_FAIL at 138.5 ns"])
    outcome = logic.parse(lines, ["one"])
    assert outcome.reset_unknowns == 2 and outcome.unknown_outputs == ["POL", "CAL_FAIL"]


@pytest.mark.parametrize("lines, message", [
    (report(["one"], end="end cases=2"), "no result"),
    (report(["one", "two"], extra=["case one tap=2 fail=0 done=1 wait=24 searches=1 frames=6 decisions=110"]),
     "repeated"),
    (report(["one", "two"], extra=["case one tap=two fail=0"]), "not a line"),
    (report(["one", "two"], extra=["case one tap=2 fail=0 frames=6 decisions=110"]), "not a line"),
    (report(["one", "two"], extra=["$finish called at 70421875 (1ps)"]), "not a line"),
    (report(["one", "two"], extra=["error three late"]), "unknown case"),
    (report(["one", "two"], end=""), "stopped before its end"),
    (report(["one", "two"], end="end cases=1"), "after 1 of 2"),
    (report(["one", "two"], reset=""), "no reset test"),
    (report(["one", "two"], reset="reset_unknowns 1"), "does not match"),
    (["reset powerup_unknowns=0\n"] + report(["one", "two"])[1:], "shows nothing"),
    ([], "no reset test"),
])
def test_bad_report_fails(lines, message):
    print(f"expecting the report to fail with {message!r}")
    with pytest.raises(logic.BenchError, match=message):
        logic.parse(lines, ["one", "two"])


# Judging

def test_agreeing_result_passes():
    case = logic.sign_chain_cases()[0]
    result = logic.Result(2, 0, 1, WAIT, 1, 6, [True, True, False])
    assert logic.judge(case, logic.expect(case), result) == []


@pytest.mark.parametrize("result, reason", [
    (logic.Result(3, 0, 1, WAIT, 1, 6, [True, True, False]), "tap 3, model 2"),
    (logic.Result(2, 1, 1, WAIT, 1, 6, [True, True, False]), "CAL_FAIL 1, model 0"),
    (logic.Result(2, 0, 0, WAIT, 1, 6, [True, True, False]), "CAL_DONE 0, model 1"),
    (logic.Result(2, 0, 1, WAIT - 1, 1, 6, [True, True, False]), "lasted 23 frames, not 24"),
    (logic.Result(2, 0, 1, WAIT, 2, 6, [True, True, False]), "2 searches, model 1"),
    (logic.Result(2, 0, 1, WAIT, 1, 6, [True, False, True]), "decisions 101, model 110"),
    (logic.Result(2, 0, 1, WAIT, 1, 5, [True, True, False]), "5 search frames, model 6"),
    (logic.Result(2, 0, 1, WAIT, 1, 6, [True, True, False], ["POL is 1 in frame A"]), "POL is 1"),
])
def test_disagreeing_result_fails(result, reason):
    case = logic.sign_chain_cases()[0]
    reasons = logic.judge(case, logic.expect(case), result)
    print(reasons)
    assert any(reason in text for text in reasons)


def test_model_against_the_sign_chain_fails():
    case = dataclasses.replace(logic.sign_chain_cases()[0], known=(3, False, True))
    result = logic.Result(2, 0, 1, WAIT, 1, 6, [True, True, False])
    assert any("sign chain tap 3" in text for text in logic.judge(case, logic.expect(case), result))


# Icarus runs

@pytest.fixture(scope="module")
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic tests")


def test_sign_chain_runs_clean(icarus, tmp_path):
    cases = logic.sign_chain_cases()
    outcome = logic.run(tmp_path, cases)
    failing = {case.name: logic.judge(case, logic.expect(case), outcome.results[case.name]) for case in cases}
    failing = {name: reasons for name, reasons in failing.items() if reasons}
    print(f"{len(cases)} cases, failing {failing}, reset_unknowns {outcome.reset_unknowns}")
    assert not failing and outcome.reset_unknowns == 0


# Each term leaves outputs unknown after reset once it is cut from the reset branch
RESET_TERMS = {
    "pol_r": ("pol_r    <= 1'b0;\n", ["POL"]),
    "sw_f": ("sw_f    <= 1'b0;\n", ["SW"]),
    "TAP": ("TAP          <= 4'd0;\n            CE", ["TAP[3]", "TAP[2]", "TAP[1]", "TAP[0]"]),
    "FB": ("FB           <= 1'b0;\n            CAL_DONE", ["FB"]),
    "CAL_FAIL": ("CAL_FAIL     <= 1'b0;\n        end else if", ["CAL_FAIL"]),
    "reset_n": ("reset_n    <= 1'b0;\n", ["FIRE", "SW", "HOLD", "AMP", "RST2", "POL", "STROBE", "CE", "CMCLK",
                                            "FB", "TAP[3]", "TAP[2]", "TAP[1]", "TAP[0]", "CAL_DONE", "CAL_FAIL"]),
}


@pytest.mark.parametrize("register", sorted(RESET_TERMS))
def test_reset_test_sees_a_missing_reset(icarus, tmp_path, register):
    term, outputs = RESET_TERMS[register]
    text = logic.RTL.read_text()
    assert text.count(term) == 1, term
    rtl = tmp_path / "mi_logic.sv"
    rtl.write_text(text.replace(term, term[term.index("\n"):]))
    print(f"cutting {register} from the reset branch of a copy")
    outcome = logic.run(tmp_path, [], rtl=rtl)
    print(f"reset_unknowns {outcome.reset_unknowns}: {outcome.unknown_outputs}")
    assert outcome.reset_unknowns == len(outputs)
    assert sorted(outcome.unknown_outputs) == sorted(outputs)


def test_clean_reset_has_no_unknowns(icarus, tmp_path):
    outcome = logic.run(tmp_path, [])
    print(f"reset_unknowns {outcome.reset_unknowns}, {outcome.powerup_unknowns} unknown at power-up")
    assert outcome.reset_unknowns == 0 and outcome.powerup_unknowns > 0


def test_broken_testbench_fails(icarus, tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial begin\n")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run(tmp_path, [], testbench=broken)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.run(tmp_path, [])


def test_bench_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# Each fault, made in a copy of the RTL, fails the named sign-chain case with the reason given
FAULTS = {
    "reset_unsynchronised": ([("logic       reset_meta, reset_n;",
                               "logic reset_meta, reset_held, reset_n;\n    assign reset_n = RST_N;"),
                              ("reset_n    <= 1'b0;", "reset_held <= 1'b0;"),
                              ("reset_n    <= reset_meta;", "reset_held <= reset_meta;")],
                             "ring_peak_tap2_release_high", "lasted 23 frames, not 24"),
    "pol_toggling_in_sensing": ([("pol_r <= frame_b || state == SENSING;", "pol_r <= frame_b;")],
                                "ring_peak_tap2", "POL is 0 in frame of sensing"),
    "strobe_in_sensing": ([("next_slot == 3'd6 && state == CALIBRATING", "next_slot == 3'd6 && state != WAITING")],
                          "ring_peak_tap2", "STROBE in frame of sensing"),
    "fb_missing_after_search": ([("                        FB           <= 1'b1;\n                        CAL_DONE",
                                  "                        CAL_DONE")],
                                "ring_peak_tap2", "not sensing"),
    "manual_read_once_a_frame": ([("else if (state == WAITING && !MANUAL)",
                                   "else if (state == WAITING && !MANUAL && slot == 3'd7)")],
                                 "ring_peak_tap2_manual_dips", "CAL_DONE 0, model 1"),
    "recal_by_level": ([("assign recal_rise  = recal_sync && !recal_last;", "assign recal_rise  = recal_sync;")],
                       "ring_peak_tap2_recal_long", "searches, model 2"),
    "recal_kept_outside_sensing": ([("recal_pending <= state == SENSING && !recal_start",
                                     "recal_pending <= !recal_start")],
                                   "ring_peak_tap2_recal_outside_sensing", "FB falls without a RECAL"),
    "recal_through_one_flop": ([("recal_sync    <= recal_meta;", "recal_sync    <= RECAL;")],
                               "ring_peak_tap2_recal_plus_30uT", "FB falls before the edge that RECAL asks for"),
    "recal_by_power_on_rule": ([("assign first_decision = recal_search && search_tap == 4'd0;",
                                 "assign first_decision = 1'b0;")],
                               "ring_peak_tap2_recal_minus_30uT", "tap 0, model 2"),
    "recal_keeping_tap_15": ([("recal_search ? kept_tap : 4'(LAST_TAP)", "4'(LAST_TAP)")],
                             "ring_peak_tap2_recal_rising", "tap 15, model 2"),
    "recal_keeping_cal_done": ([("                        CAL_DONE     <= 1'b0;\n", "")],
                               "ring_peak_tap2_recal_minus_30uT", "RECAL search starts with CAL_DONE"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bench_catches_a_fault(icarus, tmp_path, fault):
    edits, name, reason = FAULTS[fault]
    text = logic.RTL.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    rtl = tmp_path / "mi_logic.sv"
    rtl.write_text(text)
    cases = logic.sign_chain_cases()
    print(f"running the sign chain on a copy with {fault}")
    outcome = logic.run(tmp_path, cases, rtl=rtl)
    case = next(case for case in cases if case.name == name)
    reasons = logic.judge(case, logic.expect(case), outcome.results[name])
    print(f"{name}: {reasons}")
    assert any(reason in text for text in reasons)


def test_relative_folder_runs(icarus, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    outcome = logic.run("run", [])
    print(f"reset_unknowns {outcome.reset_unknowns} from a relative folder")
    assert outcome.reset_unknowns == 0
