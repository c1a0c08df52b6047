"""Production gain trim of the avemdac stage.

The tester applies inputs inside the D = +1 segment, reads the residue as the
following stages convert it, and fits the stage gain from those readings. The
back end resolves 9 bits over 0.8 V (1.5625 mV), which is too coarse for a
0.1% gain error from two single readings, so each level is read over a set of
inputs stepped across one back-end step and the gain is the least-squares
slope through all of them. The stage adds about 0.3 mV rms of its own noise to
each residue, so a level takes 256 conversions before the gain is good to a
fraction of one trim step.

A higher trim code lowers the gain, but not by a constant step: the gain is
1 + Cs / (Cf + code d), so the step shrinks by about 8% from code 0 to code 63.
The gain is therefore read the same way at codes 0, 32 and 63, and a quadratic
through those three gains is the step law from which the code and its predicted
gain are taken. A code beyond 0 or 63 is clamped. The code is checked with a
further set of conversions at 0.20 V, where the residue moves most with gain,
against the reading at the same input before trim, so the offset of the stage
cancels. The check allows one trim step plus four standard errors of the gain,
taken from the scatter of the readings about the fitted line, and the part
fails whenever the verified gain error lies beyond 0.1%, whatever the code.

The tester writes codes directly, so none of those readings goes through the
chip's load path. After programming, the part is therefore reset, the chip's
loader writes the stored code from non-volatile memory, the tester reads the
code back and verifies once more with the code as loaded. A read-back that
differs from the stored code, a read-back that is missing, and a verifying
conversion that misses the prediction or 0.1% each fail the part, so a loader
that reverses the bit order (code 40 loaded as 5) is caught on the tester.
"""

from dataclasses import dataclass, replace
import math

VREF = 0.4
SEGMENT = (0.1, 0.4)
BACKEND_BITS = 9
BACKEND_SPAN = 0.8
CODE_RESET = 32
CODE_MAX = 63
LAW_CODES = (0, 32, 63)
STEP_PCT = 0.03125
LIMIT_PCT = 0.1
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


def clamp(code):
    return min(max(code, 0), CODE_MAX)


def code_for(gain, code_now=CODE_RESET, step_pct=STEP_PCT):
    """Code that brings the gain measured at code_now nearest to two, with the characterised step.

    A part that needs a code beyond the array gets the end code. Whether that
    leaves it within the limit is for the verifying conversion to show.
    """
    if step_pct <= 0:
        raise TrimError(f"trim step must be positive, got {step_pct}")
    return clamp(code_now + round(gain_error_pct(gain) / step_pct))


@dataclass(frozen=True)
class StepLaw:
    """Gain against code, the quadratic through the gains read at three codes.

    The capacitor law 1 + Cs / (Cf + code d) departs from this quadratic by
    under 0.0002% over the array. A quadratic has no pole to land inside the
    array when the three readings carry noise, which the exact law can.
    """
    codes: tuple
    gains: tuple

    def gain(self, code):
        total = 0.0
        for i, (anchor, value) in enumerate(zip(self.codes, self.gains)):
            weight = 1.0
            for j, other in enumerate(self.codes):
                if j != i:
                    weight *= (code - other) / (anchor - other)
            total += weight * value
        return total

    def code(self, target=2.0):
        """Code whose gain lies nearest the target."""
        return min(range(CODE_MAX + 1), key=lambda c: (abs(self.gain(c) - target), c))

    def steps_pct(self):
        """Mean step per code between neighbouring readings, in % of the gain at the lower code."""
        pairs = zip(self.codes, self.gains, self.codes[1:], self.gains[1:])
        return [(low_gain - high_gain) / low_gain * 100.0 / (high - low)
                for low, low_gain, high, high_gain in pairs]

    def falls(self, step_pct=STEP_PCT):
        """True when every mean step lies within half to twice the characterised step."""
        return all(0.5 * step_pct <= step <= 2.0 * step_pct for step in self.steps_pct())


def fit_step_law(gains, codes=LAW_CODES):
    """Step law from a mapping of code to the gain read at it; it needs each of codes."""
    ordered = tuple(sorted(set(codes)))
    if len(ordered) != 3 or ordered[0] < 0 or ordered[-1] > CODE_MAX:
        raise TrimError(
            f"a step law needs three distinct codes within 0 to {CODE_MAX}, got {codes}"
        )
    missing = [code for code in ordered if code not in gains]
    if missing:
        raise TrimError(f"no gain read at codes {missing}")
    for code in ordered:
        value = gains[code]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise TrimError(f"gain at code {code} is not a finite positive number: {value!r}")
    return StepLaw(ordered, tuple(float(gains[code]) for code in ordered))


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
    reason: str = ""


def verify(before, after, gain_before, code_before, code_after, level=VERIFY_LEVEL,
           step_pct=STEP_PCT, vref=VREF, tolerance_steps=1.0, sigmas=SCATTER_SIGMAS,
           law=None, limit_pct=LIMIT_PCT):
    """Gain after trim from the residue change at one input, against the predicted gain.

    With D = +1 the residue is G (Vin - Vref) + Vref plus an offset, so at a fixed
    input a change of gain moves it by (Vin - Vref) dG and the offset cancels.
    The prediction comes from the step law when one is given, otherwise from the
    characterised step.
    """
    before, after = list(before), list(after)
    _check(before)
    _check(after)
    tolerance = backend_lsb()
    first = near(before, level, tolerance)
    second = near(after, level, tolerance)
    shift = mean_residue(after, level, tolerance) - mean_residue(before, level, tolerance)
    gain_after = gain_before + shift / (level - vref)
    if law is None:
        expected = predicted_gain(gain_before, code_before, code_after, step_pct)
    else:
        expected = gain_before * law.gain(code_after) / law.gain(code_before)

    # standard error of the gain from the scatter of both sets of readings
    spread = max(scatter(first, gain_before), scatter(second, expected))
    standard_error = spread * math.sqrt(1 / len(first) + 1 / len(second)) / abs(level - vref)
    allowed = tolerance_steps * 2.0 * step_pct / 100.0 + sigmas * standard_error
    error_pct = gain_error_pct(gain_after)

    reason = ""
    if abs(gain_after - expected) > allowed:
        reason = (f"verified gain {gain_after:.5f} differs from the predicted {expected:.5f} "
                  f"by more than {allowed:.5f}")
    elif abs(error_pct) > limit_pct:
        reason = f"verified gain error {error_pct:+.3f}% lies beyond {limit_pct}%"
    return Verdict(
        gain=gain_after,
        predicted=expected,
        error_pct=error_pct,
        passed=not reason,
        reason=reason,
    )


def choose_code(gains, code_now=CODE_RESET, step_pct=STEP_PCT):
    """Step law and code from the gains read at the law's codes and at code_now.

    A law whose steps do not fall within half to twice the characterised step
    means a dead, reversed or miswired trim input. We then take the code from
    the characterised step and return no law, so the part is still verified,
    and verify_code fails it.
    """
    law = fit_step_law(gains)
    if law.falls(step_pct):
        return law, law.code()
    return None, code_for(gains[code_now], code_now, step_pct)


def verify_code(before, after, gains, code_now, code, law, step_pct=STEP_PCT):
    """Verdict on the code that choose_code gave, from the readings before and after it."""
    verdict = verify(before, after, gains[code_now], code_now, code, step_pct=step_pct, law=law)
    if law is not None:
        return verdict
    measured = ", ".join(f"{step:.4f}%" for step in fit_step_law(gains).steps_pct())
    reason = (f"trim steps of {measured} a code lie outside half to twice "
              f"the characterised {step_pct}%")
    return replace(verdict, passed=False, reason=reason)


@dataclass(frozen=True)
class TrimRecord:
    """What the trim read before it chose a code, kept for the check after reload."""
    before: tuple
    gain: float
    code_now: int
    law: object
    step_pct: float


def trim(convert, steps=STEPS, levels=LEVELS, code_now=CODE_RESET, step_pct=STEP_PCT):
    """Whole tester procedure; convert(inputs, code) returns one residue per input."""
    gain, code, verdict, _ = trim_with_record(convert, steps, levels, code_now, step_pct)
    return gain, code, verdict


def trim_with_record(convert, steps=STEPS, levels=LEVELS, code_now=CODE_RESET,
                     step_pct=STEP_PCT):
    """As trim, and also the TrimRecord that verify_after_reload needs."""
    inputs = [v for level in levels for v in dithered_inputs(level, steps)]
    before = _read(convert, inputs, code_now)
    gain = fit_gain(before)

    # gains for the step law
    gains = {code_now: gain}
    for code in LAW_CODES:
        if code not in gains:
            gains[code] = fit_gain(_read(convert, inputs, code))
    law, code = choose_code(gains, code_now, step_pct)

    checks = dithered_inputs(VERIFY_LEVEL, steps)
    after = _read(convert, checks, code)
    record = TrimRecord(tuple(before), gain, code_now, law, step_pct)
    return gain, code, verify_code(before, after, gains, code_now, code, law, step_pct), record


def read_back(read_code):
    """Code that the part reads back after its reload, or None where none came back."""
    code = read_code()
    if code is None:
        return None
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimError(f"read-back is not an integer code: {code!r}")
    return code


def verify_after_reload(reset, read_code, convert, stored_code, record, steps=STEPS):
    """Verdict on the part after a reset and the loader's write of the stored code.

    reset() resets the part and returns once the loader has written the code
    from non-volatile memory and the stage flags its codes valid. read_code()
    returns the code the part holds, or None where the read gave nothing.
    convert(inputs) returns one residue per input at the code as loaded, which
    the tester does not write. record is the trim's TrimRecord, so the verifying
    conversion is judged as the one after the trim: against the gain predicted
    for the stored code and against 0.1%. The conversion runs even when the
    read-back fails, so the verdict carries the gain that the loaded code gave.
    """
    if isinstance(stored_code, bool) or not isinstance(stored_code, int) \
            or not 0 <= stored_code <= CODE_MAX:
        raise TrimError(f"stored code must be an integer within 0 to {CODE_MAX}, "
                        f"got {stored_code!r}")
    reset()
    code = read_back(read_code)

    inputs = dithered_inputs(VERIFY_LEVEL, steps)
    residues = list(convert(inputs))
    if len(residues) != len(inputs):
        raise TrimError(f"{len(inputs)} inputs gave {len(residues)} residues")
    after = [Reading(v, r) for v, r in zip(inputs, residues)]
    verdict = verify(record.before, after, record.gain, record.code_now, stored_code,
                     step_pct=record.step_pct, law=record.law)

    if code is None:
        reason = f"no code read back after reload, stored {stored_code}"
    elif code != stored_code:
        reason = f"read back code {code} after reload, stored {stored_code}"
    else:
        return verdict
    if not verdict.passed:
        reason = f"{reason}; {verdict.reason}"
    return replace(verdict, passed=False, reason=reason)


def _read(convert, inputs, code):
    residues = list(convert(inputs, code))
    if len(residues) != len(inputs):
        raise TrimError(f"{len(inputs)} inputs gave {len(residues)} residues")
    return [Reading(v, r) for v, r in zip(inputs, residues)]
