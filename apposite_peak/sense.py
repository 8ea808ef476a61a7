"""Sense bench"""

import concurrent.futures
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, channel, flow, loop, model, waves

ROOT = channel.ROOT
SLOT = channel.SLOT
FRAME = channel.FRAME
ANALOG = channel.ANALOG
WAIT_FRAMES = channel.WAIT_FRAMES

TAP = 2
FULL_SCALE = 50.0           # uT
OVERLOAD = 100.0            # uT, twice the range
FULL_SCALE_VOUT = 0.4       # V across VOUT_P and VOUT_N at full scale

# Frames of each phase, counted from the first FIRE after the reset's release
ZERO_FRAMES = 4             # sensing at zero field, for the power and the baseline error
STEP_LIMIT = 20             # most frames the step may take to settle
STEP_MIN = 4
SETTLED_UT = 0.02           # settled once the error moves less than this from frame to frame
OVERLOAD_FRAMES = 3
RECOVERY_LIMIT = 24
RECOVERED = 0.01            # recovered once the error is within this share of full scale

# Field staircase of the linearity record, uT, each level held until it settles
STAIRCASE = loop.STAIRCASE

# Each phase ends this long before a FIRE, once the frame's output has settled
STOP_AHEAD = 20e-9

MAX_STEP = float(os.environ.get("CHANNEL_MAX_STEP_NS", "2.5")) * 1e-9

TRACES = {
    "fire": f"v({ANALOG}.fire)",
    "fb": f"v({ANALOG}.fb)",
    "hold": f"v({ANALOG}.hold)",
    "tap3": "v(tap3)",
    "tap2": "v(tap2)",
    "tap1": "v(tap1)",
    "tap0": "v(tap0)",
    "field": "v(field)",
    "error": "v(xhead.error)",
    "vout_p": "v(vout_p)",
    "vout_n": "v(vout_n)",
    "out_p": f"v({ANALOG}.out_p)",
    "out_n": f"v({ANALOG}.out_n)",
    "buf_p": f"v({ANALOG}.buf_p)",
    "buf_n": f"v({ANALOG}.buf_n)",
    "i_wire": "i(vwire)",
    "i_vdd": "i(vsupply)",
    "i_drv": "i(vsupply_drv)",
}


class BenchError(RuntimeError):
    """The sense run gave no usable figure."""


@dataclasses.dataclass
class Result:
    tap: int
    baseline_ut: float
    step_errors_ut: list
    loop_gain: float
    bandwidth_khz: float
    nulling_error_pct: float
    vout_mv: float
    feedback_current_ma: float
    r_loop_ohm: float
    passband_mv_per_ut: float
    passband_ratio: float
    droop_pct: float
    spike_mv: float
    headroom_low_mv: float
    headroom_high_mv: float
    buffer_headroom_low_mv: float
    buffer_headroom_high_mv: float
    recovery_frames: int
    power_zero_field_mw: float


def frame_end(index):
    """The instant just ahead of FIRE that ends frame index (1 for the first frame)."""
    return channel.FIRST_FRAME + index * FRAME - STOP_AHEAD


def frames_until(count_name, limit, condition):
    """Control lines that run frame by frame until the condition holds or the limit is reached."""
    body = [
        f"let {count_name} = 0",
        f"while {count_name} < {limit}",
        f"  let {count_name} = {count_name} + 1",
        f"  let next = next + {FRAME:.6g}",
        "  delete all",
        "  stop when time > $&next",
        "  resume",
        "  let last = length(time) - 1",
        "  let before = error",
        "  let error = v(xhead.error)[last]",
    ]
    if condition:
        body += [f"  if {condition}", "    break", "  end"]
    return body + ["end", f'echo "sense: {count_name} = $&{count_name}"']


def settle(count_name):
    return frames_until(count_name, STEP_LIMIT, f"{count_name} ge {STEP_MIN} and abs(error - before) lt {SETTLED_UT:g}")


def control(table_path, stop, staircase=False):
    """Run the wait and each phase of fields, each phase ended on its own criterion."""
    traces = " ".join(TRACES.values())
    zero_end = frame_end(WAIT_FRAMES + ZERO_FRAMES)
    if staircase:
        phases = []
        for index, level in enumerate(STAIRCASE):
            phases += ["", f"* Hold {level:g} uT until the error settles", f"alter vstep dc={level:g}",
                       *settle(f"level{index}_frames")]
    else:
        phases = [
            "",
            "* Step to full scale until the error settles",
            f"alter vstep dc={FULL_SCALE:g}",
            *settle("step_frames"),
            "",
            "* Overload at twice the range",
            f"alter vstep dc={OVERLOAD:g}",
            *frames_until("overload_frames", OVERLOAD_FRAMES, ""),
            "",
            "* Return to full scale until the error recovers",
            f"alter vstep dc={FULL_SCALE:g}",
            *frames_until("recovery_frames", RECOVERY_LIMIT, f"abs(error) lt {RECOVERED * FULL_SCALE:g}"),
        ]
    return [
        ".control",
        "set num_threads=1",
        f"save {traces}",
        "option klu",
        "",
        "* Run the wait and the frames at zero field",
        f"stop when time > {zero_end:.9g}",
        f"tran {MAX_STEP:.6g} {stop:.9g}",
        f"let next = {zero_end:.9g}",
        "let error = v(xhead.error)[length(time) - 1]",
        *phases,
        "",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table_path} {traces}",
        ".endc",
        ".end",
    ]


def deck(header, netlist, cosim, vdd, vdd_drv, table_path, staircase=False):
    """The channel under MANUAL from power-on at TAP_SET = 2, so it senses from the end of the wait."""
    settings = {bit: f"dc {vdd * ((TAP >> bit) & 1):g}" for bit in range(4)}
    if staircase:
        frames = WAIT_FRAMES + ZERO_FRAMES + len(STAIRCASE) * STEP_LIMIT + 1
    else:
        frames = WAIT_FRAMES + ZERO_FRAMES + STEP_LIMIT + OVERLOAD_FRAMES + RECOVERY_LIMIT + 1
    field = [
        "* Apply the calibration field while FB is low, and the bench's step once the channel senses",
        f"bfield field 0 v = {model.CALIBRATION_FIELD:g} * (1 - v({ANALOG}.fb) / {vdd}) + v(step)",
        "vstep step 0 dc 0",
    ]
    lines = channel.circuit("MI channel sensing a field step and an overload", header, netlist, cosim, vdd, vdd_drv,
                            f"dc {vdd:g}", settings, field)
    return "\n".join(lines + [""] + control(table_path, channel.FIRST_FRAME + frames * FRAME, staircase)) + "\n"


def rename(table):
    return {"time": table["time"], **{key: table[name] for key, name in TRACES.items()}}


def run(folder, header, netlist, cosim, vdd, vdd_drv, staircase=False):
    folder = Path(folder)
    table_path = folder / "sense.txt"
    deck_path = folder / "sense.spice"
    log_path = folder / "ngspice.log"
    deck_path.write_text(deck(header, netlist, cosim, vdd, vdd_drv, table_path, staircase))
    table_path.unlink(missing_ok=True)
    phases = (f"the staircase {', '.join(f'{level:g}' for level in STAIRCASE)} uT" if staircase else
              f"a {FULL_SCALE:g} uT step and a {OVERLOAD:g} uT overload")
    print(f"sense: simulating the wait, {ZERO_FRAMES} frames at zero field and {phases} at {vdd} V, "
          f"log in {log_path}", flush=True)
    code, cpu = blocks.ngspice(deck_path, folder, log_path)
    print(f"sense: ngspice used {cpu:.0f} s of CPU", flush=True)
    text = log_path.read_text(errors="replace")
    errors = blocks.ngspice_errors(text)
    if code != 0 or errors:
        raise BenchError(f"ngspice failed ({errors[0] if errors else f'exit {code}'}); see {log_path}")
    names = [f"level{index}_frames" for index in range(len(STAIRCASE))] if staircase else \
        ["step_frames", "overload_frames", "recovery_frames"]
    for name in names:
        print(f"sense: ngspice ran {int(blocks.one(text, f'sense: {name}'))} frames in its {name.split('_')[0]} phase")
    table = rename(waves.read_table(table_path, list(TRACES.values())))
    print(f"sense_time_points = {len(table['time'])}", flush=True)
    return table


def frame_starts(table, vdd):
    starts = waves.crossings(table["time"], table["fire"], vdd / 2, "rise")
    if len(starts) < WAIT_FRAMES + ZERO_FRAMES:
        raise BenchError(f"only {len(starts)} frames were simulated")
    return starts


def error_before(table, start):
    """The error field just ahead of a frame's FIRE, once the last frame's output has settled, uT."""
    return waves.value_at(table["time"], table["error"], start - STOP_AHEAD)


def phase_edges(table):
    """When the step, the overload and the return to full scale were applied."""
    time, field = table["time"], table["field"]
    step = waves.first_crossing(time, field, FULL_SCALE / 2, "rise", time[0], time[-1])
    overload = waves.first_crossing(time, field, (FULL_SCALE + OVERLOAD) / 2, "rise", step, time[-1])
    back = waves.first_crossing(time, field, (FULL_SCALE + OVERLOAD) / 2, "fall", overload, time[-1])
    return step, overload, back


def loop_gain(errors, baseline):
    """Per-frame loop gain from the first frames of a step: a = 1 - e[n+1] / e[n] about the baseline."""
    moves = np.asarray(errors, float) - baseline
    if len(moves) < 3 or abs(moves[0]) < 1.0:
        raise BenchError("the step's first frames do not move the error, so the loop gain is not measured")
    ratios = moves[1:3] / moves[:2]
    return float(np.median(1 - ratios))


def figures(table, vdd, vdd_drv, r_wire, beta, logic_power_mw):
    time = table["time"]
    starts = frame_starts(table, vdd)
    sensing_from = waves.first_crossing(time, table["fb"], vdd / 2, "rise", time[0], time[-1])
    step, overload, back = phase_edges(table)
    tap = channel.read_tap(table, step, vdd)

    # Read the error ahead of every FIRE after each change of field
    after_step = [start for start in starts if step < start < overload]
    after_back = [start for start in starts if start > back]
    if len(after_step) < STEP_MIN or not after_back:
        raise BenchError("the run ended before the step settled or before the overload ended")
    baseline = waves.value_at(time, table["error"], step - 1e-9)
    step_errors = [waves.value_at(time, table["error"], step + 1e-9)] + [error_before(table, start) for start in after_step[1:]]
    step_errors.append(waves.value_at(time, table["error"], overload - 1e-9))
    a = loop_gain(step_errors, baseline)

    # Read the settled frame at full scale
    settled_end = overload - 1e-9
    settled_start = settled_end - FRAME
    settled_error = waves.value_at(time, table["error"], settled_end)
    vout = waves.value_at(time, table["vout_p"], settled_end) - waves.value_at(time, table["vout_n"], settled_end)
    current_ua = (waves.value_at(time, table["field"], settled_end) - settled_error) / beta
    if abs(current_ua) < 1.0:
        raise BenchError(f"the feedback current is {current_ua:.3f} uA at full scale")
    r_loop = vout / (current_ua * 1e-6)
    passband = vout * 1e3 / FULL_SCALE
    ideal = r_loop / beta * 1e-3

    # Take VOUT's move through the settled frame's HOLD, from just before it to just before its end
    # The sampling gates' edges kick VOUT for under a nanosecond through R_fb, and the held
    # level is what the coil current follows, so the spike is printed on its own.
    hold_rise = waves.first_crossing(time, table["hold"], vdd / 2, "rise", settled_start, settled_end)
    hold_fall = waves.first_crossing(time, table["hold"], vdd / 2, "fall", hold_rise, settled_end)
    vout_diff = table["vout_p"] - table["vout_n"]
    before = waves.value_at(time, vout_diff, hold_rise - 2e-9)
    droop = abs(waves.value_at(time, vout_diff, hold_fall - 2e-9) - before)
    window = (time >= hold_rise) & (time <= hold_fall)
    spike = float(np.max(np.abs(vout_diff[window] - before)))

    # Take the headroom to each rail over the settled frame
    frame = (time >= settled_start) & (time <= settled_end)
    outputs = np.concatenate([table["vout_p"][frame], table["vout_n"][frame]])
    buffers = np.concatenate([table["buf_p"][frame], table["buf_n"][frame]])

    # Count the frames from the overload's end to an error within 1 % of full scale
    recovery = [error_before(table, start) for start in after_back[1:]] + [waves.value_at(time, table["error"], time[-1])]
    recovered = [frame for frame, error in enumerate(recovery, 1) if abs(error) < RECOVERED * FULL_SCALE]
    if not recovered:
        raise BenchError(f"the error did not recover within {len(recovery)} frames of the overload's end")

    # Average the power over the zero-field frames, the first one after FB left out
    zero = [start for start in starts if sensing_from < start < step]
    if len(zero) < 3:
        raise BenchError(f"only {len(zero)} zero-field frames to average the power over")
    begin, end = zero[1], zero[-1]
    supply = -(vdd * waves.average(time, table["i_vdd"], begin, end) + vdd_drv * waves.average(time, table["i_drv"], begin, end))
    wire = r_wire * waves.average(time, table["i_wire"] ** 2, begin, end)

    return Result(
        tap=tap,
        baseline_ut=baseline,
        step_errors_ut=step_errors,
        loop_gain=a,
        bandwidth_khz=loop.bandwidth_for(a) / 1e3,
        nulling_error_pct=100 * abs(settled_error) / FULL_SCALE,
        vout_mv=vout * 1e3,
        feedback_current_ma=current_ua * 1e-3,
        r_loop_ohm=r_loop,
        passband_mv_per_ut=passband,
        passband_ratio=passband / ideal,
        droop_pct=100 * droop / FULL_SCALE_VOUT,
        spike_mv=spike * 1e3,
        headroom_low_mv=1e3 * float(np.min(outputs)),
        headroom_high_mv=1e3 * (vdd - float(np.max(outputs))),
        buffer_headroom_low_mv=1e3 * float(np.min(buffers)),
        buffer_headroom_high_mv=1e3 * (vdd - float(np.max(buffers))),
        recovery_frames=recovered[0],
        power_zero_field_mw=(supply - wire) * 1e3 + logic_power_mw,
    )


def staircase(table):
    """VOUT at the end of each level of the staircase, mV, and its largest deviation from the best
    straight line in % of the ideal full-scale output."""
    time, field = table["time"], table["field"]
    first = np.flatnonzero(np.abs(field - STAIRCASE[0]) < 0.5)
    if not first.size:
        raise BenchError(f"the run never holds the staircase's first level, {STAIRCASE[0]:g} uT")
    ends, start = [], time[first[0]]
    for level, following in zip(STAIRCASE, STAIRCASE[1:]):
        try:
            change = waves.first_crossing(time, field, (level + following) / 2, "rise", start, time[-1])
        except waves.WaveError:
            raise BenchError(f"the run holds fewer field levels than the {len(STAIRCASE)} of the staircase") from None
        ends.append(change - 1e-9)
        start = change
    ends.append(time[-1])
    levels = np.array([waves.value_at(time, field, end) for end in ends])
    vout = np.array([waves.value_at(time, table["vout_p"], end) - waves.value_at(time, table["vout_n"], end)
                     for end in ends]) * 1e3
    slope, offset = np.polyfit(levels, vout, 1)
    full_scale = abs(slope) * np.max(np.abs(levels))
    return levels, vout, float(100 * np.max(np.abs(vout - (slope * levels + offset))) / full_scale)


def write_tables(folder, result, predicted, taps):
    """The step's error frame by frame beside the model's, and the model's loop at every tap."""
    fields = np.full(len(result.step_errors_ut), FULL_SCALE)
    modelled = predicted.respond(fields).b_err
    lines = ["frame,error_ut,model_error_ut"]
    lines += [f"{frame},{measured:.5f},{model_error:.5f}"
              for frame, (measured, model_error) in enumerate(zip(result.step_errors_ut, modelled))]
    Path(folder, "step.csv").write_text("\n".join(lines) + "\n")
    lines = ["tap,s_mv_per_ut,a,bandwidth_khz,floor_pt"]
    lines += [f"{row['tap']},{row['s_mv_per_ut']:.4f},{row['a']:.4f},{row['bandwidth_hz'] / 1e3:.3f},{row['floor_pt']:.3f}"
              for row in taps]
    lines += [f"# tap={result.tap} bandwidth_khz={result.bandwidth_khz:.3f}"]
    Path(folder, "taps.csv").write_text("\n".join(lines) + "\n")


def report(result):
    print(f"sense_tap = {result.tap}")
    for frame, error in enumerate(result.step_errors_ut):
        print(f"step frame {frame:2d}: error {error:9.4f} uT")
    print(f"zero_field_error_ut = {result.baseline_ut:.4f}")
    print(f"loop_gain = {result.loop_gain:.4f}")
    print(f"bandwidth_khz = {result.bandwidth_khz:.2f}")
    print(f"nulling_error_pct = {result.nulling_error_pct:.4f}")
    print(f"vout_full_scale_mv = {result.vout_mv:.2f}")
    print(f"feedback_current_ma = {result.feedback_current_ma:.4f}")
    print(f"r_loop_ohm = {result.r_loop_ohm:.1f}")
    print(f"passband_mv_per_ut = {result.passband_mv_per_ut:.4f}")
    print(f"passband_ratio = {result.passband_ratio:.5f}")
    print(f"vout_droop_pct = {result.droop_pct:.4f}")
    print(f"vout_hold_spike_mv = {result.spike_mv:.2f}")
    print(f"headroom_low_mv = {result.headroom_low_mv:.1f}")
    print(f"headroom_high_mv = {result.headroom_high_mv:.1f}")
    print(f"buffer_headroom_low_mv = {result.buffer_headroom_low_mv:.1f}")
    print(f"buffer_headroom_high_mv = {result.buffer_headroom_high_mv:.1f}")
    print(f"recovery_frames = {result.recovery_frames}")
    print(f"power_zero_field_mw = {result.power_zero_field_mw:.4f}")


def model_loop(head, corner, logs, r_fb):
    """The model's loop at the bench's tap, from the block decks.

    The feedback buffer's gain is its secant over the first frame of a full-scale step, because its
    class-AB output gains less near rest, and the transistors' loop gain is taken from that step.
    VOUT clips where the buffer's deck finds its largest current through R_loop.
    """
    c_ratio = float(np.mean(blocks.printed(logs["gain"], "integrator_gain")))
    g = blocks.one(logs["fbbuf"], "gain_step")
    swing = blocks.one(logs["fbbuf"], "full_scale_ma") * 1e-3 * (2 * r_fb + head.r_coil)
    return loop.Loop.from_model(head, corner, TAP, c_ratio, g, r_fb, out_limits=(-swing, swing))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    stairs = arguments == ["staircase"]
    if arguments and not stairs:
        print(f"sense: unknown arguments {arguments}; the only one is staircase", file=sys.stderr)
        return 2
    try:
        folder, vdd, vdd_drv, header, netlist, cosim = channel.bench_settings()
        head = model.Head.from_deck()
        _, logic_power_mw = flow.logic_power(ROOT)

        # Run the block decks beside the channel, one at a time in folders of their own
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            decks = pool.submit(blocks.corner, folder / "blocks", header, netlist, vdd, names=blocks.LOOP_DECKS)
            table = run(folder, header, netlist, cosim, vdd, vdd_drv, stairs)
            result = None if stairs else figures(table, vdd, vdd_drv, head.r_wire, head.beta, logic_power_mw)
            corner, wire, logs = decks.result()
        predicted = model_loop(head, corner, logs, wire["r_fb"])
        terms = {name: blocks.one(logs["noise"], name) for name in ("noise_sense_track_uv", "noise_sense_amp_uv", "noise_sense_uv")}
        floor = loop.noise_floor_pt(terms["noise_sense_uv"], predicted.s_mv_per_ut)
        if stairs:
            levels, vout, linearity = staircase(table)
            model_vout = [predicted.steady_vout(level) * 1e3 for level in levels]
            model_linearity = loop.linearity_pct(predicted)
    except (BenchError, channel.BenchError, blocks.BlockError, flow.FlowError, model.ModelError, loop.LoopError,
            waves.WaveError) as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    if stairs:
        for level, measured, modelled in zip(levels, vout, model_vout):
            print(f"staircase {level:6.1f} uT: VOUT {measured:8.2f} mV, model {modelled:8.2f} mV")
        print(f"linearity_pct = {linearity:.4f}")
        print(f"model_linearity_pct = {model_linearity:.4f}")
        return 0
    report(result)
    write_tables(folder, result, predicted, loop.tap_sweep(head, corner, predicted.c_ratio, predicted.g, predicted.r_fb,
                                                           terms["noise_sense_uv"]))
    for name, value in terms.items():
        print(f"{name} = {value:.2f}")
    print(f"model_s_mv_per_ut = {predicted.s_mv_per_ut:.4f}")
    print(f"noise_floor_pt = {floor:.3f}")
    print(f"model_loop_gain = {predicted.a:.4f}")
    print(f"model_bandwidth_khz = {predicted.bandwidth() / 1e3:.2f}")
    print(f"model_loop_gain_error_pct = {100 * abs(predicted.a - result.loop_gain) / abs(result.loop_gain):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
