"""Channel model"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HEAD_DECK = ROOT / "benches" / "mi_head.spice"
TAPS = 16

# Field that the bench applies while the search runs, uT
CALIBRATION_FIELD = 10.0

HEAD_PARAMETERS = ("f_res", "q", "sens", "i_nom", "beta", "r_coil", "r_wire")

# Time grid of the search for the ring's peak
GRID_STEP = 1e-12

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(ValueError):
    """A parameter the model cannot use."""


def spice_number(text):
    """A SPICE number with its scale suffix (5n, 50meg, 33)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclasses.dataclass
class Head:
    """The MI head's coil: a resonator excited by M dI/dt of the wire current, scaled by the error field."""
    f_res: float = 50e6
    q: float = 4.0
    sens: float = 0.01       # ring peak for a nominal edge, V per uT
    i_nom: float = 0.05
    beta: float = 0.1        # coil constant, uT per uA
    r_coil: float = 40.0
    r_wire: float = 33.0
    field: float = CALIBRATION_FIELD

    @classmethod
    def from_deck(cls, path=HEAD_DECK):
        """Read the defaults of the mi_head subcircuit, the one table of the head's parameters."""
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such head model")
        text = path.read_text()
        match = re.search(r"^\.subckt\s+mi_head\b.*?\n((?:\+.*\n)+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ModelError(f"{path}: no .subckt mi_head with parameters")
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)))
        try:
            return cls(**{name: spice_number(values[name]) for name in HEAD_PARAMETERS})
        except KeyError as missing:
            raise ModelError(f"{path}: mi_head has no parameter {missing}") from None

    @property
    def v_peak(self):
        """Ring peak of a nominal edge in the head's field, V."""
        return self.sens * self.field

    @property
    def w0(self):
        return 2 * math.pi * self.f_res

    @property
    def alpha(self):
        return self.w0 / (2 * self.q)

    @property
    def wd(self):
        return self.w0 * math.sqrt(1 - 1 / (4 * self.q ** 2))

    @property
    def t_peak(self):
        """Peak of the impulse response, the ring's peak after an ideal step."""
        return math.atan(self.wd / self.alpha) / self.wd

    def impulse(self, t):
        """Resonator's response to a unit emf impulse: w0^2/wd exp(-alpha t) sin(wd t)."""
        t = np.asarray(t, float)
        return np.where(t > 0, self.w0 ** 2 / self.wd * np.exp(-self.alpha * t) * np.sin(self.wd * t), 0.0)

    def step(self, t, tau=0.0):
        """Resonator's response to a unit emf step, seen through one pole of tau.

        Without the pole it is 1 - Re(c exp(p t)), with p = -alpha + j wd and c = 1 - j alpha/wd.
        The pole turns 1 into 1 - exp(-t/tau) and c exp(p t) into c/(1 + p tau) (exp(p t) - exp(-t/tau)).
        """
        t = np.asarray(t, float)
        later = np.maximum(t, 0.0)
        p = complex(-self.alpha, self.wd)
        c = complex(1.0, -self.alpha / self.wd)
        if tau == 0:
            value = 1 - np.real(c * np.exp(p * later))
        else:
            settle = np.exp(-later / tau)
            value = 1 - settle - np.real(c / (1 + p * tau) * (np.exp(p * later) - settle))
        return np.where(t > 0, value, 0.0)

    @property
    def coupling(self):
        """M, set so that a step of i_nom rings to v_peak."""
        return self.v_peak / (self.i_nom * float(self.impulse(self.t_peak)))

    def coil(self, t, current, rise, tau=0.0):
        """Coil voltage for a wire current that ramps by current over rise from t = 0.

        dI/dt = current/rise, so v = M current/rise (step(t) - step(t - rise)). With tau it is the
        voltage on C1, which follows the coil through one pole.
        """
        if rise <= 0:
            raise ModelError(f"the wire current's rise time must be positive, got {rise:g} s")
        t = np.asarray(t, float)
        return self.coupling * current / rise * (self.step(t, tau) - self.step(t - rise, tau))


@dataclasses.dataclass
class Corner:
    """Block figures at one corner, each from its block deck."""
    tap_delay: list        # SMPL's fall after FIRE for each code, s
    wire_delay: float      # wire current's mid-point after FIRE, s
    wire_rise: float       # wire current's ramp, 0 to 100 %, s
    wire_current: float    # wire current's step, signed, A
    coil_lag: float        # coil pins' lag behind the head's resonator, s
    lag: float             # C1's tracking lag behind the coil pins, s
    pin_gain: float        # ring at the coil's pins over the head's own, under the coil's load
    pedestal: float        # step that the sampling gate leaves on C1, V
    gain: float            # calibration gain C1/C2c
    offset_mv: float       # detector threshold, signed, at the input
    noise_uv: float        # detector noise at the input, rms
    jitter: float          # one delay stage's jitter, rms, s
    sources: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        if len(self.tap_delay) != TAPS:
            raise ModelError(f"the model needs {TAPS} tap delays, got {len(self.tap_delay)}")
        if np.any(np.diff(self.tap_delay) <= 0):
            raise ModelError("the tap delays do not advance with the code")
        for name in ("wire_rise", "pin_gain", "gain", "noise_uv"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("coil_lag", "lag", "jitter"):
            if not getattr(self, name) >= 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name)}")

    @property
    def instants(self):
        """Sampling instants after the wire current's edge starts."""
        return np.asarray(self.tap_delay) - (self.wire_delay - self.wire_rise / 2)

    @property
    def step(self):
        return float(np.mean(np.diff(self.tap_delay)))


def ring_peak(head, corner):
    """Time and value of the coil voltage's first lobe at the pins, after the wire edge starts."""
    time = np.arange(0.0, corner.wire_rise + corner.coil_lag + 0.5 / head.f_res, GRID_STEP)
    coil = head.coil(time, corner.wire_current, corner.wire_rise, corner.coil_lag)
    index = int(np.argmax(np.abs(coil)))
    return float(time[index]), float(coil[index])


def samples_mv(head, corner, instants=None):
    """Sampled amplitude at each tap, mV.

    The pins follow the resonator, and C1 the pins, each through one pole whose time constant is
    its lag, since a slow ring passed through a pole of tau arrives tau late. The two poles are
    taken as one of their summed lags. The coil's load leaves pin_gain of the ring at the pins.
    AMP delivers C1's charge at the tap's instant, so the sample is C1's voltage then, plus the
    step that the sampling gate leaves.
    """
    when = corner.instants if instants is None else np.asarray(instants, float)
    if np.any(when < 0):
        raise ModelError("a sampling instant lies before the wire edge")
    tracked = head.coil(when, corner.wire_current, corner.wire_rise, corner.coil_lag + corner.lag)
    return (corner.pin_gain * tracked + corner.pedestal) * 1e3


def peak_error_taps(head, corner, tap):
    """Distance of a tap's instant from the coil voltage's peak, in mean taps."""
    peak_time, _ = ring_peak(head, corner)
    return abs(corner.instants[tap] - peak_time) / corner.step


def time_offset(head, corner, measured_mv, span_taps=1.5, resolution=1e-12):
    """Shift of the model's sampling instants that best fits a measured sweep, s.

    The shift dt minimises sum_k (model(t_k + dt) - measured_k)^2 over a grid of span_taps either
    side, kept clear of the wire edge.
    """
    measured = np.asarray(measured_mv, float)
    if measured.shape != (TAPS,) or not np.all(np.isfinite(measured)):
        raise ModelError(f"a sweep of {TAPS} finite samples is needed to fit the time offset")
    lowest = max(-span_taps * corner.step, -float(corner.instants[0]))
    shifts = np.arange(lowest, span_taps * corner.step, resolution)
    errors = [float(np.sum((samples_mv(head, corner, corner.instants + shift) - measured) ** 2)) for shift in shifts]
    best = int(np.argmin(errors))
    if best in (0, len(shifts) - 1):
        raise ModelError(f"the best time offset lies at the edge of the {span_taps}-tap search")
    return float(shifts[best])


@dataclasses.dataclass
class Search:
    tap: int
    fail: bool
    decisions: list


def held_difference_mv(samples, tap, gain, offset_mv=0.0):
    """What the calibration amplifier holds for COMP after the pair (tap, tap + 1), referred to its output.

    G (Vs(k+1) - Vs(k)) less the detector's threshold carried to the output.
    """
    return gain * (samples[tap + 1] - samples[tap] - offset_mv)


def decide(samples, tap, offset_mv=0.0, noise_mv=0.0):
    """COMP after the pair (tap, tap + 1): 1 while Vs(k+1) - Vs(k) lies above the detector's threshold."""
    return bool(samples[tap + 1] - samples[tap] + noise_mv > offset_mv)


def search(samples, offset_mv=0.0, noise_mv=(), previous_tap=None):
    """Step k from zero decision by decision, as the logic does at power-on or after RECAL.

    At power-on (no previous_tap) k steps while COMP is 1 and the first 0 keeps tap k. A first
    decision of 0 means no rise was seen, so tap 0 is kept with a fail, and a search that never
    sees COMP fall keeps tap 15 with a fail.

    A RECAL search (previous_tap given) takes its first decision as the lobe's sign. After a first
    0 the ring is inverted, and k steps while COMP is 0 and stops at the first 1. A RECAL search
    that sees no change of sign by tap 15 keeps previous_tap with a fail. noise_mv holds one draw
    for each decision in turn.
    """
    if len(samples) != TAPS:
        raise ValueError(f"the search needs {TAPS} samples, got {len(samples)}")
    if previous_tap is not None and not 0 <= previous_tap < TAPS:
        raise ValueError(f"the previous tap must lie in 0 to {TAPS - 1}, got {previous_tap}")
    noise = list(noise_mv)
    decisions = []
    toward_peak = True
    for tap in range(TAPS - 1):
        draw = noise[tap] if tap < len(noise) else 0.0
        comp = decide(samples, tap, offset_mv, draw)
        decisions.append(comp)
        if previous_tap is not None and tap == 0:
            toward_peak = comp
        elif comp != toward_peak:
            return Search(tap=tap, fail=tap == 0, decisions=decisions)
    if previous_tap is not None:
        return Search(tap=previous_tap, fail=True, decisions=decisions)
    return Search(tap=TAPS - 1, fail=True, decisions=decisions)


# Field that the bench applies while the logic calibrates, uT
CALIBRATION_UT = 10.0


def under_field(samples, background_ut, calibration_ut=CALIBRATION_UT):
    """Samples of a ring under the calibration field plus a background, mV.

    The ring scales with the total field. The pedestal scales with it here too, which leaves the
    search unchanged, since every decision takes the difference of two samples.
    """
    return [float(value) * (calibration_ut + background_ut) / calibration_ut for value in samples]


def calibrate(head, corner):
    """The model's search at the corner's own offset, without noise or jitter."""
    return search(samples_mv(head, corner), corner.offset_mv)


def success_pct(head, corner, runs=1000, spread=0.10, offset_sigma_mv=3.0, seed=1):
    """Share of seeded runs that end within one tap of the coil's peak without a fail.

    Each run draws f_res evenly within the spread, the detector's offset around the corner's with
    offset_sigma_mv, noise for every decision and jitter on every tap instant, which grows with the
    root of the stages that the edge has passed.
    """
    rng = np.random.default_rng(seed)
    stages = np.sqrt(np.arange(1, TAPS + 1))
    good = 0
    for _ in range(runs):
        drawn = dataclasses.replace(head, f_res=head.f_res * (1 + spread * rng.uniform(-1, 1)))
        instants = corner.instants + corner.jitter * stages * rng.standard_normal(TAPS)
        offset = corner.offset_mv + offset_sigma_mv * rng.standard_normal()
        noise = corner.noise_uv * 1e-3 * rng.standard_normal(TAPS - 1)
        found = search(samples_mv(drawn, corner, instants), offset, noise)
        peak_time, _ = ring_peak(drawn, corner)
        if not found.fail and abs(instants[found.tap] - peak_time) <= corner.step:
            good += 1
    return 100.0 * good / runs


def typical_corner():
    """The block decks' figures at tt, for benches that run no block decks.

    Typed in from `signoff sim signoff/mi_channel.toml model --corner tt`: tap 0 falls 2.240 ns
    after FIRE with a mean step of 1.3935 ns, and the rest as given here.
    """
    return Corner(
        tap_delay=list(2.240e-9 + 1.3935e-9 * np.arange(TAPS)),
        wire_delay=0.479e-9,
        wire_rise=0.405e-9,
        wire_current=0.0529,
        coil_lag=0.036e-9,
        lag=0.063e-9,
        pin_gain=0.995,
        pedestal=0.01e-3,
        gain=3.987,
        offset_mv=0.5,
        noise_uv=241.9,
        jitter=4.1e-12,
        sources={"all": "typed in from the model bench at tt"},
    )
