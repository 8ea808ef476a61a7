"""Magnetic sensing loop"""

import dataclasses
import math
import sys

import numpy as np

from apposite_peak import model

F_FRAME = 2e6
RANGE = 50.0                    # full-scale field, uT
OUT_LIMITS = (-0.4, 0.4)        # VOUT_P - VOUT_N at full scale, 0.2 V a side about VCML
STAIRCASE = (-50.0, -25.0, 0.0, 25.0, 50.0)
NOMINAL_R_COIL = model.Head().r_coil
R_FB = 380.0                    # the channel's feedback resistor a side, ohm
SETTLED = 0.01                  # recovery criterion, share of the final value
SPREAD = 0.2                    # head spread of beta and R_coil, either way

# Typical design point
R_LOOP = 800.0
G = 1.0
TARGET_GAIN = 0.5
A0 = 10 ** (70 / 20)            # op-amp's DC gain
OVERLOADS = (2, 5, 10)          # frames at twice the range before the field returns

# Frame noise at ff_hot, uV rms, with the integrator's weights
# The coil CDS's second sample and the integrator's AMP have no run of their own yet, so they are
# taken together as the rest of the planned 205 uV.
NOISE_TERMS = {"hold": 224.0, "tracked sample": 75.0, "coil CDS and AMP": 126.0}
NOISE_WEIGHTS = {"hold": 0.64, "tracked sample": 1.0, "coil CDS and AMP": 1.0}


class LoopError(ValueError):
    """A loop, field or noise term the model cannot use."""


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise LoopError(f"{name} must be finite, got {number}")
    return number


def _limits(name, pair):
    try:
        low, high = pair
    except (TypeError, ValueError):
        raise LoopError(f"{name} must be a (low, high) pair, got {pair!r}") from None
    low, high = _finite(f"{name} low", low), _finite(f"{name} high", high)
    if not low < 0 < high:
        raise LoopError(f"{name} must straddle zero with low < high, got ({low}, {high})")
    return low, high


@dataclasses.dataclass(frozen=True)
class Frames:
    """The loop frame by frame: VOUT in V, I_coil in uA and B_err in uT, each held through its frame."""
    vout: np.ndarray
    i_coil: np.ndarray
    b_err: np.ndarray


@dataclasses.dataclass(frozen=True)
class Loop:
    """The sensing loop, one integration a frame.

    Each frame the integrator keeps r of its output V and adds (C1/C2) S B_err, and the buffer
    drives VOUT = g V across R_loop = 2 R_fb + R_coil, so I_coil = VOUT / R_loop and
    B_err = B_IN - beta I_coil. In field units y = beta I_coil this is
    y[n+1] = r y[n] + a (B[n] - y[n]), with a = (C1/C2) S g beta / R_loop.
    """
    c_ratio: float          # C1/C2
    g: float                # feedback buffer's gain
    beta: float             # uT per uA
    r_loop: float           # ohm
    r_fb: float             # ohm, one a side
    r_coil: float           # ohm
    s_mv_per_ut: float      # sampled mV per uT of error field at the tap
    retention: float = 1.0
    out_limits: tuple = OUT_LIMITS
    f_frame: float = F_FRAME
    swing: tuple | None = None      # integrator's own output range, V, or None to let it wind up

    def __post_init__(self):
        for name in ("c_ratio", "g", "beta", "r_loop", "r_fb", "r_coil", "s_mv_per_ut", "retention", "f_frame"):
            object.__setattr__(self, name, _finite(name, getattr(self, name)))
        for name in ("c_ratio", "g", "r_loop", "r_fb", "f_frame"):
            if not getattr(self, name) > 0:
                raise LoopError(f"{name} must be positive, got {getattr(self, name)}")
        if self.r_coil < 0:
            raise LoopError(f"r_coil must not be negative, got {self.r_coil}")
        if not math.isclose(self.r_loop, 2 * self.r_fb + self.r_coil, rel_tol=1e-9):
            raise LoopError(f"r_loop {self.r_loop} is not 2 r_fb + r_coil = {2 * self.r_fb + self.r_coil}")
        if not 0 < self.retention <= 1:
            raise LoopError(f"retention must lie in (0, 1], got {self.retention}")
        object.__setattr__(self, "out_limits", _limits("out_limits", self.out_limits))
        if self.swing is not None:
            object.__setattr__(self, "swing", _limits("swing", self.swing))
        if self.a == 0:
            raise LoopError("the loop has no gain: a = 0 (S or beta is zero)")

    @classmethod
    def from_model(cls, head, corner, tap, c_ratio, g, r_fb, **options):
        """The loop at one tap, with S from the channel model at 1 uT and the head's beta and R_coil."""
        s_mv_per_ut = sensitivities(head, corner, r_fb)[_tap(tap)]
        return cls(c_ratio=c_ratio, g=g, beta=head.beta, r_loop=2 * r_fb + head.r_coil, r_fb=r_fb,
                   r_coil=head.r_coil, s_mv_per_ut=s_mv_per_ut, **options)

    @property
    def a(self):
        """Per-frame loop gain a = (C1/C2) S g beta / R_loop, with S in V/uT and beta in uT/A."""
        return self.c_ratio * self.s_mv_per_ut * 1e-3 * self.g * self.beta * 1e6 / self.r_loop

    @property
    def pole(self):
        """p = r - a."""
        return self.retention - self.a

    def settling(self):
        """Refuse a loop that does not settle: it needs a > 0 and |p| < 1."""
        if self.a < 0:
            raise LoopError(f"a = {self.a:.4g} is negative (S or beta has the wrong sign), so the loop diverges")
        if not abs(self.pole) < 1:
            raise LoopError(f"the pole p = {self.pole:.4g} lies outside the unit circle, so the loop diverges")
        return self

    @property
    def ideal_gain(self):
        """R_loop / beta, V per uT."""
        return self.r_loop / (self.beta * 1e6)

    @property
    def dc_gain(self):
        """y / B_IN at steady state, a / (1 - r + a)."""
        self.settling()
        return self.a / (1 - self.retention + self.a)

    @property
    def passband_gain(self):
        """VOUT per uT at steady state, (R_loop / beta) a / (1 - r + a)."""
        return self.ideal_gain * self.dc_gain

    @property
    def nulling_error_pct(self):
        """B_err / B_IN at steady state, (1 - r) / (1 - r + a), in %."""
        return 100 * (1 - self.dc_gain)

    def bandwidth(self):
        """Exact -3 dB frequency of H(z) = a / (z - p) against its DC gain."""
        self.settling()
        return bandwidth_for(self.a, self.retention, self.f_frame)

    def bandwidth_approx(self):
        """Small-a bandwidth, a f_frame / 2 pi."""
        self.settling()
        return self.a * self.f_frame / (2 * math.pi)

    def steady_vout(self, field):
        """VOUT that the loop settles to in a constant field, clipped to the buffer's range."""
        return float(np.clip(self.passband_gain * _finite("field", field), *self.out_limits))

    def respond(self, fields, start=0.0):
        """Frame-by-frame response to one field value a frame, uT, from an integrator output of start, V.

        Frame n: VOUT = clip(g V), I_coil = VOUT / R_loop, B_err = B[n] - beta I_coil, and then
        V <- r V + (C1/C2) S B_err.
        """
        fields = _fields(fields)
        scale = self.c_ratio * self.s_mv_per_ut * 1e-3
        low, high = self.out_limits
        level = _finite("start", start)
        vout, i_coil, b_err = (np.empty(len(fields)) for _ in range(3))
        for n, field in enumerate(fields):
            vout[n] = min(max(self.g * level, low), high)
            i_coil[n] = vout[n] / self.r_loop * 1e6
            b_err[n] = field - self.beta * i_coil[n]
            level = self.retention * level + scale * b_err[n]
            if self.swing is not None:
                level = min(max(level, self.swing[0]), self.swing[1])
        return Frames(vout=vout, i_coil=i_coil, b_err=b_err)

    def frames_to_settle(self, share=1e-9):
        """Frames for an unclipped step's error to fall below share of itself, |p|^n < share."""
        self.settling()
        if self.pole == 0:
            return 1
        return max(1, math.ceil(math.log(share) / math.log(abs(self.pole))))


def bandwidth_for(a, retention=1.0, f_frame=F_FRAME):
    """Exact -3 dB frequency of H(z) = a / (z - p), p = r - a, against its DC gain.

    |e^jw - p|^2 = 2 (1 - p)^2 gives cos w = (1 + p^2 - 2 (1 - p)^2) / (2 p), and f = w f_frame / 2 pi.
    """
    a = _finite("a", a)
    p = retention - a
    if not a > 0 or not abs(p) < 1:
        raise LoopError(f"the loop with a = {a:.4g} and r = {retention:.4g} does not settle")
    cosine = (1 + p * p - 2 * (1 - p) ** 2) / (2 * p) if p != 0 else math.inf
    if not -1 <= cosine <= 1:
        raise LoopError(f"at a = {a:.4g} the response stays within 3 dB up to f_frame / 2")
    return math.acos(cosine) * f_frame / (2 * math.pi)


def _fields(fields):
    try:
        values = np.asarray(fields, float)
    except (TypeError, ValueError):
        raise LoopError(f"the field sequence is not numeric: {fields!r}") from None
    if values.ndim != 1 or values.size == 0:
        raise LoopError("the field sequence must hold one value a frame, at least one frame")
    if not np.all(np.isfinite(values)):
        raise LoopError(f"the field sequence holds a value that is not finite at frame {int(np.argmin(np.isfinite(values)))}")
    return values


def _tap(tap):
    if isinstance(tap, bool) or not isinstance(tap, (int, np.integer)) or not 0 <= tap < model.TAPS:
        raise LoopError(f"tap must be an integer from 0 to {model.TAPS - 1}, got {tap!r}")
    return int(tap)


def sensitivities(head, corner, r_fb):
    """S_k at every tap, mV per uT at the pins.

    The sample at 1 uT less the sample at 0 uT, so that the field-free pedestal stays out of S.
    The corner's pin_gain holds the share 2 R_fb / R_loop of the ring that reaches the pins with
    the channel's R_fb and the nominal coil, so another R_fb or R_coil scales it by the ratio of
    the two shares.
    """
    r_fb = _finite("r_fb", r_fb)
    if not r_fb > 0:
        raise LoopError(f"r_fb must be positive, got {r_fb}")
    nominal = 2 * R_FB / (2 * R_FB + NOMINAL_R_COIL)
    share = 2 * r_fb / (2 * r_fb + head.r_coil) / nominal
    one = model.samples_mv(dataclasses.replace(head, field=1.0), corner)
    zero = model.samples_mv(dataclasses.replace(head, field=0.0), corner)
    return (one - zero) * share


def c_ratio_for(target, head, corner, tap, g, r_fb):
    """C1/C2 that gives a = target at the tap, target R_loop / (S g beta)."""
    unit = Loop.from_model(head, corner, tap, 1.0, g, r_fb)
    if unit.a <= 0:
        raise LoopError(f"tap {tap} samples S = {unit.s_mv_per_ut:.4g} mV/uT, where no C1/C2 gives a positive a")
    return _finite("target", target) / unit.a


def retention_for_gain(a0, c_ratio):
    """Integrator's per-frame retention for an op-amp DC gain of a0, r = (1 + 1/A0) / (1 + (1 + C1/C2)/A0)."""
    a0 = float(a0)
    if math.isnan(a0) or not a0 > 0:
        raise LoopError(f"the op-amp's gain must be positive, got {a0}")
    return (1 + 1 / a0) / (1 + (1 + c_ratio) / a0)


def recovery_frames(loop, overload_frames, final=RANGE / 2, overload=2 * RANGE, record=500):
    """Frames after an overload until VOUT stays within SETTLED of its final value.

    The loop starts settled at the final field, sees the overload for overload_frames frames and then
    the final field again. The count starts at the first frame after the overload.
    """
    loop.settling()
    if isinstance(overload_frames, bool) or not isinstance(overload_frames, int) or overload_frames < 1:
        raise LoopError(f"the overload must last a whole number of frames, at least one, got {overload_frames!r}")
    target = loop.steady_vout(final)
    if target == 0:
        raise LoopError("the final field gives VOUT = 0, so a criterion relative to it cannot be met")
    if target != loop.passband_gain * final:
        raise LoopError(f"the final field of {final} uT lies beyond the output's range")
    start = target / loop.g
    fields = [overload] * overload_frames + [final] * record
    after = loop.respond(fields, start).vout[overload_frames:]
    outside = np.flatnonzero(np.abs(after - target) > SETTLED * abs(target))
    if outside.size and outside[-1] == len(after) - 1:
        raise LoopError(f"VOUT has not recovered within {record} frames of the overload")
    return int(outside[-1] + 1) if outside.size else 0


def linearity_pct(loop, steps=STAIRCASE, frames_per_step=None):
    """Largest deviation of the settled staircase from its best straight line, in % of full scale.

    Full scale is the ideal output R_loop / beta at the largest step. Each step is held until an
    unclipped step would settle to 1e-9, and read in its last frame.
    """
    steps = _fields(steps)
    if np.unique(steps).size < 3 or not np.any(steps):
        raise LoopError(f"a linearity staircase needs at least three distinct fields, got {list(steps)}")
    hold = loop.frames_to_settle() if frames_per_step is None else int(frames_per_step)
    if hold < 1:
        raise LoopError(f"each step needs at least one frame, got {frames_per_step}")
    vout = loop.respond(np.repeat(steps, hold)).vout[hold - 1::hold]
    slope, offset = np.polyfit(steps, vout, 1)
    full_scale = loop.ideal_gain * np.max(np.abs(steps))
    return float(100 * np.max(np.abs(vout - (slope * steps + offset))) / full_scale)


def frame_noise_uv(terms, weights):
    """Frame's input-referred noise, v_n = sqrt(sum (w_i v_i)^2), uV rms."""
    if not terms:
        raise LoopError("the frame's noise needs at least one term")
    if set(terms) != set(weights):
        missing = sorted(set(terms) ^ set(weights))
        raise LoopError(f"every noise term needs one weight, and every weight one term: {missing}")
    total = 0.0
    for name, value in terms.items():
        value, weight = _finite(f"noise term {name!r}", value), _finite(f"weight of {name!r}", weights[name])
        if value < 0 or weight < 0:
            raise LoopError(f"noise term {name!r} and its weight must not be negative, got {value} and {weight}")
        total += (weight * value) ** 2
    return math.sqrt(total)


def noise_floor_pt(v_n_uv, s_mv_per_ut, f_frame=F_FRAME):
    """Field noise floor, v_n / S spread over f_frame / 2, pT/rtHz.

    v_n in uV over S in mV/uT is nT rms.
    """
    v_n_uv, s_mv_per_ut, f_frame = (_finite(name, value) for name, value in
                                    (("v_n", v_n_uv), ("S", s_mv_per_ut), ("f_frame", f_frame)))
    if not v_n_uv > 0 or not f_frame > 0:
        raise LoopError(f"v_n and f_frame must be positive, got {v_n_uv} and {f_frame}")
    if not s_mv_per_ut > 0:
        raise LoopError(f"S = {s_mv_per_ut} mV/uT: the loop diverges there, so it has no noise floor")
    return 1e3 * v_n_uv / s_mv_per_ut / math.sqrt(f_frame / 2)


def tap_sweep(head, corner, c_ratio, g, r_fb, v_n_uv, **options):
    """S, a, the exact bandwidth and the noise floor at every tap, nan where the loop does not settle."""
    rows = []
    for tap in range(model.TAPS):
        loop = Loop.from_model(head, corner, tap, c_ratio, g, r_fb, **options)
        row = dict(tap=tap, s_mv_per_ut=loop.s_mv_per_ut, a=loop.a, bandwidth_hz=math.nan, floor_pt=math.nan, note="")
        try:
            row["bandwidth_hz"] = loop.bandwidth()
            row["floor_pt"] = noise_floor_pt(v_n_uv, loop.s_mv_per_ut, loop.f_frame)
        except LoopError as error:
            row["note"] = str(error)
        rows.append(row)
    return rows


def spread_cases(head, corner, peak, c_ratio, g, r_fb, factors=(1 - SPREAD, 1.0, 1 + SPREAD), **options):
    """The loop at every tap within one of the peak, with beta and R_coil scaled by each factor."""
    cases = []
    for tap in range(max(0, peak - 1), min(model.TAPS, peak + 2)):
        for beta_factor in factors:
            for coil_factor in factors:
                drawn = dataclasses.replace(head, beta=head.beta * beta_factor, r_coil=head.r_coil * coil_factor)
                case = dict(tap=tap, beta_factor=beta_factor, r_coil_factor=coil_factor)
                cases.append((case, Loop.from_model(drawn, corner, tap, c_ratio, g, r_fb, **options)))
    return cases


def worst_gain(cases):
    """The case with the largest a, the one nearest to ringing."""
    if not cases:
        raise LoopError("no loop to judge")
    return max(cases, key=lambda pair: pair[1].a)


def _report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def _progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def main():
    # Read the head and the corner
    _progress(f"reading the head from {model.HEAD_DECK.name} and the typical corner")
    head = model.Head.from_deck()
    corner = model.typical_corner()
    tap = model.calibrate(head, corner).tap
    r_fb = (R_LOOP - head.r_coil) / 2

    # Size C2 at the calibrated tap
    _progress(f"sizing C1/C2 for a = {TARGET_GAIN} at the calibrated tap {tap}")
    c_ratio = c_ratio_for(TARGET_GAIN, head, corner, tap, G, r_fb)
    retention = retention_for_gain(A0, c_ratio)
    loop = Loop.from_model(head, corner, tap, c_ratio, G, r_fb, retention=retention)
    _report("tap", tap)
    _report("s_mv_per_ut", loop.s_mv_per_ut)
    _report("r_fb_ohm", r_fb)
    _report("r_loop_ohm", loop.r_loop)
    _report("c_ratio", c_ratio)
    _report("c2_over_c1", 1 / c_ratio)
    _report("a", loop.a)
    _report("pole", loop.pole)

    # Compute bandwidth and accuracy
    _progress("computing the bandwidth, the nulling error and the passband gain")
    _report("bandwidth_khz", loop.bandwidth() / 1e3)
    _report("bandwidth_approx_khz", loop.bandwidth_approx() / 1e3)
    _report("opamp_gain_db", 20 * math.log10(A0))
    _report("retention", retention)
    _report("nulling_error_pct", loop.nulling_error_pct)
    _report("passband_gain_mv_per_ut", loop.passband_gain * 1e3)
    _report("ideal_gain_mv_per_ut", loop.ideal_gain * 1e3)
    _report("passband_gain_ratio", loop.passband_gain / loop.ideal_gain)
    _report("full_scale_vout_v", loop.steady_vout(RANGE))

    # Overload and step the field
    _progress(f"overloading at {2 * RANGE:g} uT from {RANGE / 2:g} uT, the integrator without a limit")
    for frames in OVERLOADS:
        _report(f"recovery_frames_overload_{frames}", recovery_frames(loop, frames))
    _progress(f"running the staircase {', '.join(f'{step:g}' for step in STAIRCASE)} uT")
    _report("linearity_pct", linearity_pct(loop))

    # Add the frame's noise
    _progress("adding the frame's noise terms")
    for name in NOISE_TERMS:
        _report(f"noise_{name.lower().replace(' ', '_')}_uv", NOISE_TERMS[name] * NOISE_WEIGHTS[name])
    v_n = frame_noise_uv(NOISE_TERMS, NOISE_WEIGHTS)
    _report("v_n_uv", v_n)
    _report("noise_floor_pt", noise_floor_pt(v_n, loop.s_mv_per_ut, loop.f_frame))

    # Sweep the taps
    _progress("sweeping the 16 taps")
    for row in tap_sweep(head, corner, c_ratio, G, r_fb, v_n, retention=retention):
        if row["note"]:
            _progress(f"tap {row['tap']}: {row['note']}")
        _report(f"a_tap{row['tap']}", row["a"])
        _report(f"bandwidth_khz_tap{row['tap']}", row["bandwidth_hz"] / 1e3)
        _report(f"noise_floor_pt_tap{row['tap']}", row["floor_pt"])

    # Spread the head
    peak = int(np.argmax(sensitivities(head, corner, r_fb)))
    _progress(f"spreading beta and R_coil by {SPREAD:.0%} either way at taps {peak - 1} to {peak + 1}")
    case, worst = worst_gain(spread_cases(head, corner, peak, c_ratio, G, r_fb, retention=retention))
    _report("worst_a", worst.a)
    _report("worst_a_tap", case["tap"])
    _report("worst_a_beta_factor", case["beta_factor"])
    _report("worst_a_r_coil_factor", case["r_coil_factor"])
    if not worst.a < 1:
        _progress(f"the loop can ring: a = {worst.a:.3g} at {case}")
        return 1
    _progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
