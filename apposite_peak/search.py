"""Tap search"""

TAPS = 16


def calibrate(samples):
    """Step k from zero while Vs(k+1) - Vs(k) is positive; keep tap 15 with a fail if it never turns."""
    if len(samples) != TAPS:
        raise ValueError(f"the search needs {TAPS} samples, got {len(samples)}")
    for tap in range(TAPS - 1):
        if not samples[tap + 1] - samples[tap] > 0:
            return tap, False
    return TAPS - 1, True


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
