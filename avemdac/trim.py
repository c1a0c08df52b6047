"""Production gain trim of the avemdac stage.

The tester applies inputs inside the D = +1 segment, reads the residue as the
following stages convert it, and fits the stage gain from those readings. The
back end resolves 9 bits over 0.8 V (1.5625 mV), which is too coarse for a
0.1% gain error from two single readings, so each level is read over a set of
inputs stepped across one back-end step and the gain is the least-squares
slope through all of them. The stage adds about 0.3 mV rms of its own noise to
each residue, so a level takes 256 conversions before the gain is good to a
fraction of one trim step. A higher trim code lowers the gain by one
characterised step per code. The code is checked with a further set of
conversions at 0.20 V, where the residue moves most with gain, against the
reading at the same input before trim, so the offset of the stage cancels. The
check allows one trim step plus four standard errors of the gain, taken from
the scatter of the readings about the fitted line.
"""

from dataclasses import dataclass
import math

VREF = 0.4
SEGMENT = (0.1, 0.4)
BACKEND_BITS = 9
BACKEND_SPAN = 0.8
CODE_RESET = 32
CODE_MAX = 63
STEP_PCT = 0.03125
LEVELS = (0.20, 0.36)
VERIFY_LEVEL = 0.20
STEPS = 256
SCATTER_SIGMAS = 4.0


class TrimError(ValueError):
    """The readings cannot give a trim code."""


@dataclass(frozen=True)
class Reading:
    vin: float
    residue: float


def backend_lsb(bits=BACKEND_BITS, span=BACKEND_SPAN):
    return span / 2**bits


def dithered_inputs(level, steps, lsb=None, gain=2.0):
    """Inputs around one level, stepped evenly so the residue crosses one back-end step."""
    if steps < 1:
        raise TrimError(f"need at least one input per level, got {steps}")
    lsb = backend_lsb() if lsb is None else lsb
    span = lsb / gain
    return [level + span * ((k + 0.5) / steps - 0.5) for k in range(steps)]


def _check(readings):
    if not readings:
        raise TrimError("no readings")
    for reading in readings:
        for name in ("vin", "residue"):
            value = getattr(reading, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"reading has a {name} that is not a finite number: {value!r}")
        low, high = SEGMENT
        if not low < reading.vin < high:
            raise TrimError(
                f"input {reading.vin:.4f} V lies outside the segment {low} to {high} V"
            )


def fit_gain(readings, min_span=0.1):
    """Least-squares gain of residue against input, over readings in one segment."""
    readings = list(readings)
    _check(readings)
    inputs = [r.vin for r in readings]
    if max(inputs) - min(inputs) < min_span:
        raise TrimError(
            f"inputs span {max(inputs) - min(inputs):.4f} V, need {min_span} V for a gain"
        )
    count = len(readings)
    mean_in = sum(inputs) / count
    mean_out = sum(r.residue for r in readings) / count
    covariance = sum((r.vin - mean_in) * (r.residue - mean_out) for r in readings)
    variance = sum((v - mean_in) ** 2 for v in inputs)
    return covariance / variance


def gain_error_pct(gain):
    return (gain / 2.0 - 1.0) * 100.0


def code_for(gain, code_now=CODE_RESET, step_pct=STEP_PCT):
    """Trim code that brings the gain measured at code_now nearest to two."""
    if step_pct <= 0:
        raise TrimError(f"trim step must be positive, got {step_pct}")
    code = code_now + round(gain_error_pct(gain) / step_pct)
    if not 0 <= code <= CODE_MAX:
        raise TrimError(
            f"gain error {gain_error_pct(gain):+.3f}% needs code {code}, outside 0 to {CODE_MAX}"
        )
    return code


def predicted_gain(gain, code_from, code_to, step_pct=STEP_PCT):
    return gain * (1.0 - (code_to - code_from) * step_pct / 100.0)


def near(readings, level, tolerance):
    chosen = [r for r in readings if abs(r.vin - level) <= tolerance]
    if not chosen:
        raise TrimError(f"no reading near {level} V")
    return chosen


def mean_residue(readings, level, tolerance):
    chosen = near(readings, level, tolerance)
    return sum(r.residue for r in chosen) / len(chosen)


def scatter(readings, gain):
    """Rms deviation of the readings about a line of the given gain through their mean.

    A single reading has no scatter to show, which is the case in simulation.
    """
    count = len(readings)
    if count < 2:
        return 0.0
    offsets = [r.residue - gain * r.vin for r in readings]
    mean = sum(offsets) / count
    return math.sqrt(sum((o - mean) ** 2 for o in offsets) / (count - 1))


@dataclass(frozen=True)
class Verdict:
    gain: float
    predicted: float
    error_pct: float
    passed: bool


def verify(before, after, gain_before, code_before, code_after, level=VERIFY_LEVEL,
           step_pct=STEP_PCT, vref=VREF, tolerance_steps=1.0, sigmas=SCATTER_SIGMAS):
    """Gain after trim from the residue change at one input, against the predicted gain.

    With D = +1 the residue is G (Vin - Vref) + Vref plus an offset, so at a fixed
    input a change of gain moves it by (Vin - Vref) dG and the offset cancels.
    """
    before, after = list(before), list(after)
    _check(before)
    _check(after)
    tolerance = backend_lsb()
    first = near(before, level, tolerance)
    second = near(after, level, tolerance)
    shift = mean_residue(after, level, tolerance) - mean_residue(before, level, tolerance)
    gain_after = gain_before + shift / (level - vref)
    expected = predicted_gain(gain_before, code_before, code_after, step_pct)

    # standard error of the gain from the scatter of both sets of readings
    spread = max(scatter(first, gain_before), scatter(second, expected))
    standard_error = spread * math.sqrt(1 / len(first) + 1 / len(second)) / abs(level - vref)
    allowed = tolerance_steps * 2.0 * step_pct / 100.0 + sigmas * standard_error
    return Verdict(
        gain=gain_after,
        predicted=expected,
        error_pct=gain_error_pct(gain_after),
        passed=abs(gain_after - expected) <= allowed,
    )


def trim(convert, steps=STEPS, levels=LEVELS, code_now=CODE_RESET, step_pct=STEP_PCT):
    """Whole tester procedure; convert(inputs, code) returns one residue per input."""
    inputs = [v for level in levels for v in dithered_inputs(level, steps)]
    before = [Reading(v, r) for v, r in zip(inputs, _converted(convert, inputs, code_now))]
    gain = fit_gain(before)
    code = code_for(gain, code_now, step_pct)

    checks = dithered_inputs(VERIFY_LEVEL, steps)
    after = [Reading(v, r) for v, r in zip(checks, _converted(convert, checks, code))]
    verdict = verify(before, after, gain, code_now, code, step_pct=step_pct)
    return gain, code, verdict


def _converted(convert, inputs, code):
    residues = list(convert(inputs, code))
    if len(residues) != len(inputs):
        raise TrimError(f"{len(inputs)} inputs gave {len(residues)} residues")
    return residues
