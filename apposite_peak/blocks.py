"""Block decks for the channel model"""

import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import model, waves

ROOT = Path(__file__).resolve().parent.parent

# Each deck and the figures that the model takes from it
DECKS = {
    "taps": "benches/taps.spice",
    "frontend": "benches/frontend.spice",
    "gain": "benches/cap_ratio.spice",
    "offset": "benches/offset.spice",
    "noise": "benches/noise.spice",
    "jitter": "benches/jitter.spice",
    "fbbuf": "benches/fb_buffer.spice",
}

# The channel model's decks, and the loop model's, which adds the feedback buffer's gain
MODEL_DECKS = ("taps", "frontend", "gain", "offset", "noise", "jitter")
LOOP_DECKS = MODEL_DECKS + ("fbbuf",)

FATAL = ("error", "fatal", "timestep too small", "simulation(s) aborted", "unable to open", "too few parameters",
         "too many parameters", "no such command", "undefined parameter")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# C1's voltage is read this long after SMPL's fall, once the reference-side gate is off
SAMPLE_READ = 0.3e-9

FRONTEND_TRACES = ["v(fire)", "v(smpl)", "v(hold)", "i(vwire)", "v(xhead.res_b)", "v(coil_p)", "v(coil_n)",
                   "v(xsampler.xp)", "v(xsampler.yp)", "v(xsampler.xn)", "v(xsampler.yn)"]


class BlockError(RuntimeError):
    """A block deck that failed or printed no usable figure."""


def environment(name):
    """A setting that signoff gives a command bench."""
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; run this bench through signoff")
    return value


def ngspice_errors(text):
    """Lines of an ngspice log that make its results worthless, an ignored netlist line among them."""
    return [line.strip() for line in text.splitlines()
            if line.strip().lower().startswith(FATAL) or "aborted" in line.lower()
            or re.search(r"is not a valid .* line, ignored", line)]


def deck_text(name, header, netlist):
    """A block deck with the corner's models and the bench's cells put in after its title line."""
    path = ROOT / DECKS[name]
    if not path.is_file():
        raise BlockError(f"{path}: no such deck")
    title, _, body = path.read_text().partition("\n")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def ngspice(deck, folder, log):
    """Run ngspice on a deck and return its exit code and its own CPU time in seconds.

    The CPU time is this run's alone, taken from wait4, since other decks may run beside it.
    """
    with open(log, "w") as output:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_deck(folder, name, header, netlist):
    """Run one deck in a folder of its own and return its log."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    log = folder / "ngspice.log"
    deck.write_text(deck_text(name, header, netlist))
    print(f"blocks: running the {name} deck, log in {log}", flush=True)
    code, cpu = ngspice(deck, folder, log)
    text = log.read_text(errors="replace")
    errors = ngspice_errors(text)
    if code != 0 or errors:
        raise BlockError(f"the {name} deck failed ({errors[0] if errors else f'exit {code}'}); see {log}")
    print(f"blocks: the {name} deck used {cpu:.0f} s of CPU", flush=True)
    return text


def run_decks(folder, header, netlist, names=MODEL_DECKS, workers=1):
    """Run the decks, a few at a time, and return their logs by name."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(run_deck, folder, name, header, netlist) for name in names}
        return {name: job.result() for name, job in jobs.items()}


def printed(text, name):
    """Every value that a log prints as 'name = number'."""
    found = []
    for line in text.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            if not re.fullmatch(NUMBER, match.group(1)):
                raise BlockError(f"{name} is printed as {match.group(1)!r}, not a number")
            found.append(float(match.group(1)))
    if not found:
        raise BlockError(f"no value of {name} in the log")
    return found


def one(text, name):
    values = printed(text, name)
    if len(values) != 1:
        raise BlockError(f"{name} is printed {len(values)} times, once expected")
    return values[0]


def tap_delays(text):
    """SMPL's fall after FIRE for each code, from tap 0's delay and the 15 steps, s."""
    steps = printed(text, "step_ns")
    if len(steps) != model.TAPS - 1:
        raise BlockError(f"the taps deck printed {len(steps)} steps, {model.TAPS - 1} expected")
    return list((one(text, "tap0_ns") + np.concatenate([[0.0], np.cumsum(steps)])) * 1e-9)


def gain(text):
    values = printed(text, "calibration_gain")
    if len(values) != 2:
        raise BlockError(f"the gain deck printed {len(values)} gains, one for each side expected")
    return float(np.mean(values))


def frontend(table, vdd):
    """Wire edge and C1's tracking lag from the front-end deck's traces.

    The wire current's step is signed. The model drives the head with a ramp as long as the step's
    10-90 % time divided by 0.8, centred on the centroid of dI/dt, which is what moves the ring's
    peak. The lags are taken between the first lobe's peaks: the coil's pins behind the head's
    resonator, loaded through the coil resistance, and C1 behind the pins.

    Once SMPL has fallen, C1's reference plate floats while its coil plate still follows the coil
    until HOLD rises. The floating plate keeps its charge, so AMP delivers C1 times the voltage at
    the sampling instant; the reference plate's own capacitance only takes a share k of every later
    move, which is fitted and printed as a record. The pedestal is the step that the gate leaves
    on C1 as it opens, what remains of C1's voltage just after SMPL once that share of the coil
    plate's move is taken out.
    """
    time = table["time"]
    fire = waves.first_crossing(time, table["v(fire)"], vdd / 2, "rise", time[0], time[-1])
    current = table["i(vwire)"]
    settled = fire + 20e-9
    before = waves.value_at(time, current, fire - 1e-9)
    step = waves.value_at(time, current, settled) - before
    if abs(step) < 1e-3:
        raise BlockError(f"the wire current moved by only {step * 1e3:.3f} mA on FIRE's edge")
    edge = "rise" if step > 0 else "fall"
    level = {share: before + share * step for share in (0.1, 0.5, 0.9)}
    start, middle, end = (waves.first_crossing(time, current, level[share], edge, fire, settled) for share in (0.1, 0.5, 0.9))

    # Take the centroid of dI/dt, t1 - integral of the normalised step from FIRE to t1
    centroid = settled - waves.average(time, (current - before) / step, fire, settled) * (settled - fire)

    sign = np.sign(step)
    sampled = waves.first_crossing(time, table["v(smpl)"], vdd / 2, "fall", fire, time[-1])
    opened = waves.first_crossing(time, table["v(hold)"], vdd / 2, "rise", sampled, time[-1])
    ring = sign * table["v(xhead.res_b)"]
    coil = sign * (table["v(coil_p)"] - table["v(coil_n)"])
    coil_plate = table["v(xsampler.xp)"] - table["v(xsampler.xn)"]
    across = coil_plate - (table["v(xsampler.yp)"] - table["v(xsampler.yn)"])
    ring_peak, ring_value = waves.peak(time, ring, middle, sampled)
    coil_peak, coil_value = waves.peak(time, coil, middle, sampled)
    plate_peak, _ = waves.peak(time, sign * across, middle, sampled)

    # Fit the reference plate's share while C1 floats on one side
    window = (time > sampled + 0.5e-9) & (time < opened - 1e-9)
    if np.count_nonzero(window) < 10 or np.ptp(coil_plate[window]) < 10e-3:
        raise BlockError("the coil plates do not move while C1 floats, so its hold share cannot be fitted")
    floating = np.polyfit(coil_plate[window], across[window], 1)[0]

    # Take the gate's step out of C1's voltage just after SMPL
    read = sampled + SAMPLE_READ
    moved = waves.value_at(time, coil_plate, read) - waves.value_at(time, coil_plate, sampled)
    pedestal = waves.value_at(time, across, read) - waves.value_at(time, across, sampled) - floating * moved

    return {
        "hold_share": floating,
        "pin_gain": coil_value / ring_value,
        "pedestal": pedestal,
        "wire_delay": centroid - fire,
        "wire_rise": (end - start) / 0.8,
        "wire_current": step,
        "coil_lag": max(coil_peak - ring_peak, 0.0),
        "lag": max(plate_peak - coil_peak, 0.0),
        "coil_peak": coil_peak - middle,
        "wire_middle": middle - fire,
        "coil_peak_mv": sign * coil_value * 1e3,
    }


def corner(folder, header, netlist, vdd, workers=1, names=MODEL_DECKS):
    """Run the block decks at the bench's corner and give the model its figures, the front end's
    measurements and every deck's log."""
    logs = run_decks(folder, header, netlist, names=names, workers=workers)
    table = waves.read_table(Path(folder) / "frontend" / "frontend.txt", FRONTEND_TRACES)
    wire = frontend(table, vdd)
    wire["r_fb"] = one(logs["frontend"], "r_fb_ohm")
    source = {name: DECKS[name] for name in DECKS}
    return model.Corner(
        tap_delay=tap_delays(logs["taps"]),
        wire_delay=wire["wire_delay"],
        wire_rise=wire["wire_rise"],
        wire_current=wire["wire_current"],
        coil_lag=wire["coil_lag"],
        lag=wire["lag"],
        pin_gain=wire["pin_gain"],
        pedestal=wire["pedestal"],
        gain=gain(logs["gain"]),
        offset_mv=one(logs["offset"], "offset_mv"),
        noise_uv=one(logs["noise"], "noise_uv"),
        jitter=one(logs["jitter"], "jitter_ps") * 1e-12,
        sources={
            "tap_delay": source["taps"],
            "wire_delay": source["frontend"],
            "wire_rise": source["frontend"],
            "wire_current": source["frontend"],
            "coil_lag": source["frontend"],
            "lag": source["frontend"],
            "pin_gain": source["frontend"],
            "pedestal": source["frontend"],
            "gain": source["gain"],
            "offset_mv": source["offset"],
            "noise_uv": source["noise"],
            "jitter": source["jitter"],
        },
    ), wire, logs
