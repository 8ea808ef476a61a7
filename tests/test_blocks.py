"""Block-deck readers against known answers"""

from pathlib import Path

import numpy as np
import pytest

from apposite_peak import blocks, model

CASES = Path(__file__).resolve().parent / "cases" / "blocks"


def log(name):
    return (CASES / name).read_text()


def test_tap_delays_add_the_steps_to_tap_zero():
    print("reading a taps log with two step sizes")
    delays = np.array(blocks.tap_delays(log("taps.log"))) * 1e9
    expected = [2.0 + 1.5 * code for code in range(8)] + [12.5 + 1.0 * code for code in range(1, 9)]
    assert delays == pytest.approx(expected)


@pytest.mark.parametrize("name, message", [("taps_short.log", "14 steps"), ("taps_garbled.log", "not a number")])
def test_bad_taps_log_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(blocks.BlockError, match=message):
        blocks.tap_delays(log(name))


def test_gain_is_the_mean_of_both_sides():
    assert blocks.gain(log("gain.log")) == pytest.approx(4.0)
    with pytest.raises(blocks.BlockError, match="one for each side"):
        blocks.gain(log("gain_one_side.log"))


def test_one_value_is_read_signed():
    assert blocks.one(log("offset.log"), "offset_mv") == -1.25
    with pytest.raises(blocks.BlockError, match="no value of noise_uv"):
        blocks.one(log("offset.log"), "noise_uv")
    with pytest.raises(blocks.BlockError, match="15 times"):
        blocks.one(log("taps.log"), "step_ns")


def test_ngspice_errors_are_found():
    assert blocks.ngspice_errors(log("failed.log")) == ["Error: no such vector v(out)"]
    assert blocks.ngspice_errors(log("offset.log")) == []


def frontend_table(current=0.05, ring_delay=0.0, share=0.06, load=1.0, gate_step=0.0):
    """FIRE at 10 ns, a 0.4 ns ramp of the wire current centred 0.5 ns later, and the ring behind it.

    The pins follow the resonator 40 ps late and the C1 plates 100 ps late, split across both sides.
    SMPL falls 8 ns after FIRE. From then on the floating reference plates follow the coil plates'
    moves but for the share that their own capacitance takes, until HOLD rises 93.75 ns after FIRE.
    The coil's load keeps load of the ring at the pins, and the gate leaves gate_step on C1 as it opens.
    """
    time = np.arange(0, 140e-9, 5e-12)
    head = model.Head()
    fire = np.clip((time - 9.95e-9) / 0.1e-9, 0, 1) * 1.8
    smpl = np.clip((18.05e-9 - time) / 0.1e-9, 0, 1) * 1.8
    hold = np.clip((time - 103.7e-9) / 0.1e-9, 0, 1) * 1.8
    start = 10.3e-9 + ring_delay
    wire = current * np.clip((time - start) / 0.4e-9, 0, 1)
    ring = head.coil(time - start, current, 0.4e-9)
    pins = load * head.coil(time - start - 40e-12, current, 0.4e-9)
    plate = load * head.coil(time - start - 100e-12, current, 0.4e-9)
    frozen = np.interp(np.clip(time, None, 103.75e-9), time, plate)
    at_sample = np.interp(18e-9, time, plate)
    reference = np.where(time < 18e-9, 0.0, (1 - share) * (frozen - at_sample)) - np.where(time > 18.1e-9, gate_step, 0.0)
    return {
        "time": time,
        "v(fire)": fire,
        "v(smpl)": smpl,
        "v(hold)": hold,
        "i(vwire)": wire,
        "v(xhead.res_b)": ring,
        "v(coil_p)": 0.45 + pins / 2,
        "v(coil_n)": 0.45 - pins / 2,
        "v(xsampler.xp)": 0.45 + frozen / 2,
        "v(xsampler.yp)": 0.45 + reference / 2,
        "v(xsampler.xn)": 0.45 - frozen / 2,
        "v(xsampler.yn)": 0.45 - reference / 2,
    }


def test_frontend_reads_the_wire_edge_and_the_lags():
    print("measuring a known wire ramp and ring")
    wire = blocks.frontend(frontend_table(), 1.8)
    assert wire["wire_current"] == pytest.approx(0.05)
    assert wire["wire_delay"] == pytest.approx(0.5e-9, abs=5e-12)
    assert wire["wire_rise"] == pytest.approx(0.4e-9, abs=10e-12)
    assert wire["coil_lag"] == pytest.approx(40e-12, abs=5e-12)
    assert wire["lag"] == pytest.approx(60e-12, abs=5e-12)
    assert wire["coil_peak_mv"] == pytest.approx(100, rel=0.01)
    assert wire["hold_share"] == pytest.approx(0.06, abs=1e-3)
    assert wire["pin_gain"] == pytest.approx(1.0, abs=1e-3)
    assert wire["pedestal"] == pytest.approx(0.0, abs=2e-6)


def test_frontend_reads_the_coil_load():
    print("a coil load that keeps 0.95 of the ring at the pins")
    assert blocks.frontend(frontend_table(load=0.95), 1.8)["pin_gain"] == pytest.approx(0.95, abs=1e-3)


@pytest.mark.parametrize("step", [2e-3, -1e-3])
def test_frontend_pedestal_is_the_gate_step(step):
    print(f"a gate that leaves {step * 1e3:+.1f} mV on C1 as it opens, with the coil plates still moving")
    wire = blocks.frontend(frontend_table(share=0.1, gate_step=step), 1.8)
    assert wire["hold_share"] == pytest.approx(0.1, abs=1e-3)
    assert wire["pedestal"] == pytest.approx(step, abs=5e-6)


def test_frontend_reads_a_falling_wire_current():
    print("measuring the same edge with the wire current falling")
    rising = blocks.frontend(frontend_table(0.05), 1.8)
    falling = blocks.frontend(frontend_table(-0.05), 1.8)
    assert falling["wire_current"] == pytest.approx(-0.05)
    for name in ("wire_delay", "wire_rise", "coil_lag", "lag", "hold_share", "pin_gain"):
        assert falling[name] == pytest.approx(rising[name], abs=1e-12)


def test_frontend_edge_moves_with_the_wire():
    print("delaying the wire edge by 1 ns")
    early = blocks.frontend(frontend_table(), 1.8)
    late = blocks.frontend(frontend_table(ring_delay=1e-9), 1.8)
    assert late["wire_delay"] - early["wire_delay"] == pytest.approx(1e-9, abs=5e-12)


def test_dead_wire_fails():
    print("measuring a wire that carries no current")
    with pytest.raises(blocks.BlockError, match="wire current moved"):
        blocks.frontend(frontend_table(current=1e-5), 1.8)


def test_deck_gets_the_corner_after_its_title(tmp_path):
    text = blocks.deck_text("jitter", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "Delay stage jitter estimate from .noise"
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(blocks.BlockError, match="SIGNOFF_DIR"):
        blocks.environment("SIGNOFF_DIR")


def test_ngspice_gives_its_exit_code_and_cpu(tmp_path):
    print("running ngspice on a small RC deck and on a broken one")
    deck = tmp_path / "rc.spice"
    deck.write_text("RC\nv1 in 0 1\nr1 in out 1k\nc1 out 0 1p\n.control\ntran 1n 10n\nprint v(out)[10]\n.endc\n.end\n")
    code, cpu = blocks.ngspice(deck, tmp_path, tmp_path / "rc.log")
    assert code == 0 and cpu >= 0
    assert blocks.ngspice_errors((tmp_path / "rc.log").read_text()) == []
    broken = tmp_path / "broken.spice"
    broken.write_text("Broken\nr1 in out\n.control\ntran 1n 10n\n.endc\n.end\n")
    blocks.ngspice(broken, tmp_path, tmp_path / "broken.log")
    assert blocks.ngspice_errors((tmp_path / "broken.log").read_text())

