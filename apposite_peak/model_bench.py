"""Model bench: the block decks and the model at one corner"""

import sys
from pathlib import Path

from . import blocks, model, waves

LABELS = {
    "wire_delay": ("wire_delay_ns", 1e9),
    "wire_rise": ("wire_rise_ns", 1e9),
    "wire_current": ("wire_current_ma", 1e3),
    "coil_lag": ("coil_lag_ns", 1e9),
    "lag": ("tracking_lag_ns", 1e9),
    "pin_gain": ("pin_gain", 1.0),
    "pedestal": ("pedestal_mv", 1e3),
    "gain": ("gain", 1.0),
    "offset_mv": ("offset_mv", 1.0),
    "noise_uv": ("noise_uv", 1.0),
    "jitter": ("stage_jitter_ps", 1e12),
}


def report_parameters(corner):
    """Print each parameter beside the deck that made it."""
    for step, delay in enumerate(corner.tap_delay):
        print(f"model tap {step:2d}: SMPL falls {delay * 1e9:.3f} ns after FIRE ({corner.sources['tap_delay']})")
    for field, (label, scale) in LABELS.items():
        print(f"model_{label} = {getattr(corner, field) * scale:.6g} from {corner.sources[field]}")


def predict(head, corner, runs=1000):
    """The model's samples, its search and its success over seeded runs."""
    samples = model.samples_mv(head, corner)
    found = model.calibrate(head, corner)
    peak_time, peak_value = model.ring_peak(head, corner)
    for tap, value in enumerate(samples):
        print(f"model tap {tap:2d}: sample {value:8.2f} mV")
    for pair, comp in enumerate(found.decisions):
        held = model.held_difference_mv(samples, pair, corner.gain, corner.offset_mv)
        print(f"model pair {pair}: taps {pair} and {pair + 1}, {held:8.2f} mV at the op-amp's output, COMP {int(comp)}")
    print(f"model coil peak {(peak_time - corner.wire_rise / 2) * 1e9:.3f} ns after the centroid of the wire current's edge, "
          f"{peak_value * 1e3:.2f} mV")
    return {
        "samples": samples,
        "search": found,
        "peak_error_taps": model.peak_error_taps(head, corner, found.tap),
        "success_pct": model.success_pct(head, corner, runs=runs),
    }


def main():
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        vdd = float(blocks.environment("SIGNOFF_VDD"))
        head = model.Head.from_deck()
        corner, _, _ = blocks.corner(folder, blocks.environment("SIGNOFF_HEADER"), blocks.environment("SIGNOFF_NETLIST"),
                                  vdd, workers=3)
        report_parameters(corner)
        result = predict(head, corner)
    except (blocks.BlockError, model.ModelError, waves.WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model_tap = {result['search'].tap}")
    print(f"model_fail = {int(result['search'].fail)}")
    print(f"peak_error_taps = {result['peak_error_taps']:.4f}")
    print(f"success_pct = {result['success_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
