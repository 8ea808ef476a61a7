"""Channel bench"""

import concurrent.futures
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, flow, model, model_bench, waves

ROOT = Path(__file__).resolve().parent.parent
SLOT = 62.5e-9
FRAME = 8 * SLOT
TAPS = 16

RESET_RELEASE = 1.515e-6
FIRST_FRAME = 1.6251e-6
SWEEP_FIRST_FRAME = 4
WAIT_FRAMES = 24

# Size the run for the longest search, 16 steps of two frames, and stop it a few frames after CAL_DONE
FRAMES = WAIT_FRAMES + 2 * TAPS + 8
DONE_DELAY = 0.6e-6

# ngspice takes the print step as its largest time step. The ring and the sampling edges hold
# the step near 50 ps by the truncation-error control alone, so the largest step only sets the
# step between them. CHANNEL_MAX_STEP_NS sets it for the runs that check this choice.
MAX_STEP = float(os.environ.get("CHANNEL_MAX_STEP_NS", "2.5")) * 1e-9

# C1 plates inside the sampler, coil side and reference side of each half
ANALOG = "xchannel.xanalog"
C1_PLATES = tuple(f"{ANALOG}.xsampler.{plate}" for plate in ("xp", "yp", "xn", "yn"))

SPICE_LEVELS = ("delay_line.spice", "sampler.spice", "mi_analog.spice", "mi_channel.spice")

TRACES = {
    "fire": f"v({ANALOG}.fire)",
    "smpl": f"v({ANALOG}.smpl)",
    "ce": f"v({ANALOG}.ce)",
    "fb": f"v({ANALOG}.fb)",
    "manual": "v(manual)",
    "done": "v(cal_done)",
    "fail": "v(cal_fail)",
    "tap3": "v(tap3)",
    "tap2": "v(tap2)",
    "tap1": "v(tap1)",
    "tap0": "v(tap0)",
    "comp": "v(xchannel.comp)",
    "pol": f"v({ANALOG}.pol)",
    "out_p": f"v({ANALOG}.out_p)",
    "out_n": f"v({ANALOG}.out_n)",
    "vout_p": "v(vout_p)",
    "vout_n": "v(vout_n)",
    "coil_p": "v(coil_p)",
    "coil_n": "v(coil_n)",
    "c1p_coil": f"v({C1_PLATES[0]})",
    "c1p_ref": f"v({C1_PLATES[1]})",
    "c1n_coil": f"v({C1_PLATES[2]})",
    "c1n_ref": f"v({C1_PLATES[3]})",
    "i_wire": "i(vwire)",
    "i_vdd": "i(vsupply)",
    "i_drv": "i(vsupply_drv)",
}


class BenchError(RuntimeError):
    """The channel run gave no usable figure."""


@dataclasses.dataclass
class Frame:
    start: float
    tap: int
    manual: bool
    calibrating: bool
    sensing: bool
    edge: float
    sample_off: float
    coil_peak: float
    coil_peak_mv: float
    sample_mv: float
    held_mv: float
    positive: bool
    amp_out_mv: float
    vout_mv: float


@dataclasses.dataclass
class Result:
    sweep_mv: list
    sample_off_ns: list
    coil_peak_ns: float
    step_ns: float
    cal_tap: int
    cal_fail: bool
    sweep_peak_tap: int
    nearest_tap: int
    cal_peak_error_taps: float
    tap_error: int
    peak_error_taps: float
    tap0_lead_taps: float
    sample_lag_ns: float
    power_analog_mw: float
    power_logic_mw: float
    power_mw: float


def logic_level(trace, vdd):
    return trace > vdd / 2


def read_tap(table, when, vdd):
    bits = [waves.value_at(table["time"], table[f"tap{bit}"], when) > vdd / 2 for bit in range(4)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def c1_voltage(table, when):
    """Voltage across C1, coil plates against reference plates, differential."""
    across = [waves.value_at(table["time"], table[name], when) for name in ("c1p_coil", "c1p_ref", "c1n_coil", "c1n_ref")]
    return (across[0] - across[1]) - (across[2] - across[3])


def charge_record(frames, gain):
    """Calibration frames that sample with POL low after the reset of C2c: C1's voltage at the
    sampling instant and in HOLD, and what AMP leaves at the op-amp's output over -G."""
    rows = []
    for frame in frames:
        if frame.calibrating and not frame.positive and abs(frame.sample_mv) > 1.0:
            referred = -frame.amp_out_mv / gain
            rows.append((frame.tap, frame.sample_mv, frame.held_mv, referred))
    if not rows:
        raise BenchError("no calibration frame samples with POL low, so the charge record is empty")
    return rows


def split_frames(table, vdd):
    """Measure every whole frame: tap, sampling instant, wire edge, coil peak and the held sample."""
    time = table["time"]
    starts = waves.crossings(time, table["fire"], vdd / 2, "rise")
    frames = []
    for start in starts:
        if start + FRAME > time[-1]:
            break

        # Find the wire edge and the ring's first lobe
        current = table["i_wire"]
        window = (time >= start) & (time <= start + SLOT)
        full = current[window].max()
        if full <= 0:
            raise BenchError(f"no wire current in the frame at {start * 1e6:.3f} us")
        edge = waves.first_crossing(time, current, full / 2, "rise", start - 5e-9, start + SLOT)
        coil = table["coil_p"] - table["coil_n"]
        peak_time, peak_value = waves.peak(time, coil, edge, edge + 12e-9)

        # Take the sampling instant and C1's voltage just after it, which sets the charge that AMP moves
        sample_off = waves.first_crossing(time, table["smpl"], vdd / 2, "fall", start, start + SLOT)
        sample = c1_voltage(table, sample_off + blocks.SAMPLE_READ)

        # Read C1 again in HOLD, and the op-amp's output at the end of AMP, for the charge record
        held = c1_voltage(table, start + 2 * SLOT)
        amp_end = start + 6 * SLOT - 1e-9
        amp_out = waves.value_at(time, table["out_p"], amp_end) - waves.value_at(time, table["out_n"], amp_end)

        frames.append(Frame(
            start=start,
            tap=read_tap(table, start + 1e-9, vdd),
            manual=bool(waves.value_at(time, table["manual"], start) > vdd / 2),
            calibrating=bool(waves.value_at(time, table["ce"], start + SLOT) > vdd / 2),
            sensing=bool(waves.value_at(time, table["fb"], start + SLOT) > vdd / 2),
            edge=edge,
            sample_off=sample_off,
            coil_peak=peak_time,
            coil_peak_mv=peak_value * 1e3,
            sample_mv=sample * 1e3,
            held_mv=held * 1e3,
            positive=bool(waves.value_at(time, table["pol"], start + 4 * SLOT) > vdd / 2),
            amp_out_mv=amp_out * 1e3,
            vout_mv=1e3 * (waves.value_at(time, table["vout_p"], start + FRAME - 1e-9)
                           - waves.value_at(time, table["vout_n"], start + FRAME - 1e-9)),
        ))
    if not frames:
        raise BenchError("no whole frame in the run")
    return frames


def sweep(frames):
    """The last manual frame of every tap before calibration."""
    by_tap = {}
    for frame in frames:
        if frame.manual and not frame.calibrating:
            by_tap[frame.tap] = frame
    missing = [tap for tap in range(TAPS) if tap not in by_tap]
    if missing:
        raise BenchError(f"the sweep has no frame for taps {missing}")
    return [by_tap[tap] for tap in range(TAPS)]


def tracking_lag(frames, table):
    """Median lag of the C1 voltage's first peak behind the coil voltage's, over frames sampled after both."""
    time = table["time"]
    across = (table["c1p_coil"] - table["c1p_ref"]) - (table["c1n_coil"] - table["c1n_ref"])
    lags = []
    for frame in frames:
        # Use only frames whose switches open well after the peak, so C1 tracks through it
        if frame.sample_off < frame.coil_peak + 2e-9:
            continue
        peak_time, _ = waves.peak(time, across, frame.edge, frame.sample_off - 0.5e-9)
        lags.append(peak_time - frame.coil_peak)
    if not lags:
        raise BenchError("no frame samples after the coil voltage's peak, so the tracking lag is not measured")
    return float(np.median(lags))


def figures(frames, table, vdd, vdd_drv, logic_power_mw, r_wire):
    """The channel's figures from its frames, with the wire's dissipation taken out at the head's r_wire."""
    swept = sweep(frames)
    time = table["time"]

    # Time the taps against each frame's own wire edge
    sample_off = np.array([frame.sample_off - frame.edge for frame in swept])
    coil_peak = float(np.median([frame.coil_peak - frame.edge for frame in swept]))
    step = float(np.mean(np.diff(sample_off)))
    if step <= 0:
        raise BenchError(f"the sampling instants do not advance with the tap (mean step {step * 1e9:.3f} ns)")

    # Read the calibration result at the end
    end = time[-1]
    if waves.value_at(time, table["done"], end) < vdd / 2:
        raise BenchError("CAL_DONE is not set at the end of the run")
    if waves.value_at(time, table["manual"], end) > vdd / 2:
        raise BenchError("MANUAL is still set at the end of the run, so TAP is not the calibrated tap")
    cal_tap = read_tap(table, end, vdd)
    cal_fail = bool(waves.value_at(time, table["fail"], end) > vdd / 2)

    sweep_mv = [frame.sample_mv for frame in swept]
    sweep_peak_tap = int(np.argmax(sweep_mv))
    nearest_tap = int(np.argmin(np.abs(sample_off - coil_peak)))

    # Average the power over the search's whole frames
    searching = [frame.start for frame in frames if frame.calibrating]
    if len(searching) < 2:
        raise BenchError("fewer than two whole calibration frames to average the power over")
    start, stop = searching[0], searching[-1] + FRAME
    if not any(frame.sensing for frame in frames):
        raise BenchError("FB never rose after CAL_DONE, so the channel did not start sensing")
    supply = -(vdd * waves.average(time, table["i_vdd"], start, stop) + vdd_drv * waves.average(time, table["i_drv"], start, stop))
    wire = r_wire * waves.average(time, table["i_wire"] ** 2, start, stop)
    power_analog_mw = (supply - wire) * 1e3

    return Result(
        sweep_mv=sweep_mv,
        sample_off_ns=list(sample_off * 1e9),
        coil_peak_ns=coil_peak * 1e9,
        step_ns=step * 1e9,
        cal_tap=cal_tap,
        cal_fail=cal_fail,
        sweep_peak_tap=sweep_peak_tap,
        nearest_tap=nearest_tap,
        cal_peak_error_taps=abs(sample_off[cal_tap] - coil_peak) / step,
        tap_error=abs(cal_tap - sweep_peak_tap),
        peak_error_taps=abs(sample_off[sweep_peak_tap] - coil_peak) / step,
        tap0_lead_taps=(coil_peak - sample_off[0]) / step,
        sample_lag_ns=tracking_lag(swept, table) * 1e9,
        power_analog_mw=power_analog_mw,
        power_logic_mw=logic_power_mw,
        power_mw=power_analog_mw + logic_power_mw,
    )


def pwl(points):
    words = [f"{time:.9g} {value:.6g}" for time, value in points]
    lines = [" ".join(words[index:index + 16]) for index in range(0, len(words), 16)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def stimulus(vdd):
    """TAP_SET and MANUAL for a 16-tap sweep during the wait, changed at s3 of the frame before."""
    edge = 100e-12
    setting = {bit: [(0.0, 0.0)] for bit in range(4)}
    for tap in range(TAPS):
        change = FIRST_FRAME + (SWEEP_FIRST_FRAME + tap - 1) * FRAME + 3 * SLOT
        for bit in range(4):
            level = vdd * ((tap >> bit) & 1)
            setting[bit] += [(change, setting[bit][-1][1]), (change + edge, level)]
    manual_off = FIRST_FRAME + (SWEEP_FIRST_FRAME + TAPS - 1) * FRAME + 3 * SLOT
    manual = [(0.0, vdd), (manual_off, vdd), (manual_off + edge, 0.0)]
    return {bit: pwl(points) for bit, points in setting.items()}, pwl(manual)


def circuit(title, header, netlist, cosim, vdd, vdd_drv, manual, settings, field):
    """The channel from a supply ramp, with its head, inputs and field, up to the control block."""
    return [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT / "spice" / name}"' for name in SPICE_LEVELS),
        f'.include "{ROOT / "benches" / "mi_head.spice"}"',
        f".param vdd={vdd} vdd_drv={vdd_drv}",
        f'.model mi_logic_cosim d_cosim simulation="{cosim}"',
        "",
        "* Ramp the supplies",
        f"vsupply vdd 0 pwl(0 0 1u {vdd})",
        f"vsupply_drv vdd_drv 0 pwl(0 0 1u {vdd_drv})",
        "",
        "* Drive the inputs through their source impedance",
        f"vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {SLOT / 2 - 200e-12:.6g} {SLOT:.6g})",
        "rclk clk_src clk 50",
        "cclk clk 0 20f",
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 200e-12:.6g} {vdd})",
        "rrst rst_src rst_n 1k",
        f"vmanual manual_src 0 {manual}",
        "rmanual manual_src manual 1k",
        "vrecal recal_src 0 0",
        "rrecal recal_src recal 1k",
        *(f"vset{bit} set{bit}_src 0 {settings[bit]}\nrset{bit} set{bit}_src tap_set{bit} 1k" for bit in range(4)),
        "ibias vdd ibias 10u",
        "",
        "* Channel and head",
        "xchannel vdd vdd_drv 0 clk rst_n recal ibias manual tap_set3 tap_set2 tap_set1 tap_set0",
        "+ wire coil_p coil_n tap3 tap2 tap1 tap0 cal_done cal_fail vout_p vout_n mi_channel",
        "vwire wire wire_head 0",
        "xhead wire_head coil_p coil_n field 0 mi_head",
        "cout_p vout_p 0 50f",
        "cout_n vout_n 0 50f",
        "",
        *field,
    ]


def deck(header, netlist, cosim, vdd, vdd_drv, table_path):
    settings, manual = stimulus(vdd)
    stop = FIRST_FRAME + FRAMES * FRAME
    traces = " ".join(column_names())
    field = [
        "* Apply the calibration field while FB is low, and no field once the channel senses",
        f"bfield field 0 v = {model.CALIBRATION_FIELD:g} * (1 - v({ANALOG}.fb) / {vdd})",
    ]
    lines = circuit("MI channel from a supply ramp", header, netlist, cosim, vdd, vdd_drv, manual, settings, field) + [
        "",
        "* Delay CAL_DONE by a few frames to end the run",
        "rlate cal_done late 1meg",
        f"clate late 0 {DONE_DELAY / 1e6:.6g}",
        "",
        ".control",
        "set num_threads=1",
        f"save {traces} v(late)",
        "option klu",
        f"stop when v(late) > {0.95 * vdd:.6g}",
        f"tran {MAX_STEP:.6g} {stop:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table_path} {traces}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def column_names():
    return list(TRACES.values())


def rename(table):
    return {"time": table["time"], **{key: table[name] for key, name in TRACES.items()}}


def run(folder, header, netlist, cosim, vdd, vdd_drv):
    folder = Path(folder)
    table_path = folder / "channel.txt"
    deck_path = folder / "channel.spice"
    log_path = folder / "ngspice.log"
    deck_path.write_text(deck(header, netlist, cosim, vdd, vdd_drv, table_path))
    table_path.unlink(missing_ok=True)

    print(f"channel: simulating up to {FRAMES} frames at {vdd} V, largest step {MAX_STEP * 1e9:g} ns, "
          f"log in {log_path}", flush=True)
    code, cpu = blocks.ngspice(deck_path, folder, log_path)
    print(f"channel: ngspice used {cpu:.0f} s of CPU", flush=True)
    text = log_path.read_text(errors="replace")
    errors = blocks.ngspice_errors(text)
    if code != 0 or errors:
        raise BenchError(f"ngspice failed ({errors[0] if errors else f'exit {code}'}); see {log_path}")
    table = rename(waves.read_table(table_path, column_names()))
    print(f"channel_time_points = {len(table['time'])}", flush=True)
    return table


def report(result):
    for tap, (mv, off) in enumerate(zip(result.sweep_mv, result.sample_off_ns)):
        print(f"sweep tap {tap:2d}: sample {mv:8.2f} mV at {off:6.3f} ns after the wire edge")
    print(f"coil peak {result.coil_peak_ns:.3f} ns after the wire edge, mean tap step {result.step_ns:.3f} ns")
    print(f"cal_tap = {result.cal_tap}")
    print(f"cal_fail = {int(result.cal_fail)}")
    print(f"sweep_peak_tap = {result.sweep_peak_tap}")
    print(f"nearest_tap = {result.nearest_tap}")
    print(f"cal_peak_error_taps = {result.cal_peak_error_taps:.4f}")
    print(f"tap_error = {result.tap_error}")
    print(f"peak_error_taps = {result.peak_error_taps:.4f}")
    print(f"tap0_lead_taps = {result.tap0_lead_taps:.4f}")
    print(f"sample_lag_ns = {result.sample_lag_ns:.4f}")
    print(f"power_analog_mw = {result.power_analog_mw:.4f}")
    print(f"power_logic_mw = {result.power_logic_mw:.4f}")
    print(f"power_mw = {result.power_mw:.4f}")


def write_sweep(path, result, predicted):
    lines = ["tap,sample_mv,sample_off_ns,model_mv"]
    lines += [f"{tap},{mv:.4f},{off:.4f},{model_mv:.4f}"
              for tap, (mv, off, model_mv) in enumerate(zip(result.sweep_mv, result.sample_off_ns, predicted["samples"]))]
    lines += [f"# coil_peak_ns={result.coil_peak_ns:.4f} cal_tap={result.cal_tap} step_ns={result.step_ns:.4f} "
              f"model_tap={predicted['search'].tap}"]
    Path(path).write_text("\n".join(lines) + "\n")


def compare(result, predicted):
    """The model against the same run's transistors, at the tap that the model keeps."""
    tap = predicted["search"].tap
    transistor = result.sweep_mv[tap]
    if abs(transistor) < 1.0:
        raise BenchError(f"the transistor sample at tap {tap} is {transistor:.3f} mV, too small to compare with")
    return {
        "model_tap": tap,
        "model_tap_diff": abs(tap - result.cal_tap),
        "model_amplitude_error_pct": 100 * abs(predicted["samples"][tap] - transistor) / abs(transistor),
    }


def bench_settings():
    """The run folder, supplies, corner files and logic library that signoff gives a channel bench."""
    folder = Path(blocks.environment("SIGNOFF_DIR"))
    vdd = float(blocks.environment("SIGNOFF_VDD"))
    vdd_drv = float(os.environ.get("SIGNOFF_VDD_DRV") or vdd)
    header = blocks.environment("SIGNOFF_HEADER")
    netlist = blocks.environment("SIGNOFF_NETLIST")
    cosim = ROOT / "build" / "rtl" / "mi_logic_cosim.so"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing; run make rtl")
    return folder, vdd, vdd_drv, header, netlist, cosim


def main():
    try:
        folder, vdd, vdd_drv, header, netlist, cosim = bench_settings()
        head = model.Head.from_deck()
        corner_name, logic_power_mw = flow.logic_power(ROOT)
        print(f"channel: the logic takes {logic_power_mw:.4f} mW at 16 MHz, the {corner_name} corner of the flow's "
              f"power report", flush=True)

        # Run the block decks beside the channel, one at a time in folders of their own
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            decks = pool.submit(blocks.corner, folder / "blocks", header, netlist, vdd)
            table = run(folder, header, netlist, cosim, vdd, vdd_drv)
            frames = split_frames(table, vdd)
            print(f"channel_frames = {len(frames)}", flush=True)
            result = figures(frames, table, vdd, vdd_drv, logic_power_mw, head.r_wire)
            corner, _, _ = decks.result()

        model_bench.report_parameters(corner)
        predicted = model_bench.predict(head, corner)
        comparison = compare(result, predicted)
        shift = model.time_offset(head, corner, result.sweep_mv)
        charges = charge_record(frames, corner.gain)
    except (BenchError, blocks.BlockError, flow.FlowError, model.ModelError, waves.WaveError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    report(result)
    for frame in frames:
        if frame.sensing:
            print(f"sensing frame at {frame.start * 1e6:.3f} us: tap {frame.tap}, VOUT {frame.vout_mv:8.3f} mV at its end")
    for tap, sample_mv, held_mv, referred_mv in charges:
        print(f"charge tap {tap:2d}: C1 {sample_mv:8.2f} mV after SMPL, {held_mv:8.2f} mV in HOLD, "
              f"output after AMP over -G {referred_mv:8.2f} mV")
    print(f"amp_charge_ratio = {np.median([referred / sample for _, sample, _, referred in charges]):.4f}")
    print(f"hold_read_ratio = {np.median([held / sample for _, sample, held, _ in charges]):.4f}")
    print(f"model_time_offset_ns = {shift * 1e9:.4f}")
    print(f"model_time_offset_taps = {abs(shift) / corner.step:.4f}")
    print(f"model_tap = {comparison['model_tap']}")
    print(f"model_tap_diff = {comparison['model_tap_diff']}")
    print(f"model_amplitude_error_pct = {comparison['model_amplitude_error_pct']:.4f}")
    print(f"model_success_pct = {predicted['success_pct']:.2f}")
    write_sweep(folder / "sweep.csv", result, predicted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
