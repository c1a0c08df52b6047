import math
import random

import pytest

from avemdac import trim
from avemdac.trim import Reading, TrimError

OFFSET = 1.7e-3


def residue(vin, gain, offset=OFFSET):
    return gain * (vin - trim.VREF) + trim.VREF + offset


def quantised(value, lsb=trim.backend_lsb()):
    return lsb * math.floor(value / lsb + 0.5)


def stage(gain_at_reset, step_pct=trim.STEP_PCT, quantise=True):
    def convert(inputs, code):
        gain = gain_at_reset * (1.0 - (code - trim.CODE_RESET) * step_pct / 100.0)
        values = [residue(v, gain) for v in inputs]
        return [quantised(v) for v in values] if quantise else values
    return convert


def test_fit_recovers_known_gain():
    gain = 2.0 * 1.005
    readings = [Reading(v, residue(v, gain)) for v in (0.20, 0.36)]
    assert trim.fit_gain(readings) == pytest.approx(gain, abs=1e-12)


def test_code_known_answers():
    assert trim.code_for(2.0 * 1.005) == 48
    assert trim.code_for(2.0 * 0.997) == 22
    assert trim.code_for(2.0) == 32


def test_unequal_inputs_in_both_orders_give_one_gain():
    gain = 2.0 * 0.9962
    forward = [Reading(v, residue(v, gain)) for v in (0.17, 0.21, 0.36)]
    backward = list(reversed(forward))
    assert trim.fit_gain(forward) == pytest.approx(trim.fit_gain(backward), abs=1e-12)
    assert trim.fit_gain(forward) == pytest.approx(gain, abs=1e-12)


# residues of 0.20 and 0.36 V then lie 204.5 back-end steps apart, the worst case
HALF_STEP_GAIN = 204.5 * trim.backend_lsb() / 0.16


def test_single_readings_miss_on_quantised_residues():
    # one reading a level cannot resolve a 0.1% gain error through a 9-bit back end
    gain = HALF_STEP_GAIN
    worst = 0.0
    for shift in range(64):
        levels = [level + shift * 2e-5 for level in trim.LEVELS]
        readings = [Reading(v, quantised(residue(v, gain))) for v in levels]
        worst = max(worst, abs(trim.fit_gain(readings) - gain) / gain * 100)
    assert worst > 0.1


@pytest.mark.parametrize("gain", [HALF_STEP_GAIN, 2.0 * 1.0009, 2.0 * 0.9931])
def test_dithered_readings_resolve_quantised_residues(gain):
    for shift in range(64):
        readings = []
        for level in trim.LEVELS:
            for v in trim.dithered_inputs(level + shift * 2e-5, steps=16):
                readings.append(Reading(v, quantised(residue(v, gain))))
        error_pct = abs(trim.fit_gain(readings) - gain) / gain * 100
        assert error_pct < 0.05


def test_whole_procedure_on_quantised_stage():
    for error_pct in (-0.9, -0.31, 0.0, 0.27, 0.5, 0.95):
        gain, code, verdict = trim.trim(stage(2.0 * (1 + error_pct / 100)))
        assert verdict.passed
        assert abs(verdict.error_pct) < 0.05
        assert code == trim.CODE_RESET + round(error_pct / trim.STEP_PCT) or \
            abs(code - (trim.CODE_RESET + error_pct / trim.STEP_PCT)) <= 1


def test_verification_catches_a_dead_trim_input():
    def stuck(inputs, code):
        return [quantised(residue(v, 2.0 * 1.006)) for v in inputs]
    gain, code, verdict = trim.trim(stuck)
    assert code > trim.CODE_RESET
    assert not verdict.passed


def test_verification_catches_a_reversed_trim_input():
    # a wiring slip that makes a higher code raise the gain
    def reversed_step(inputs, code):
        gain = 2.0 * 1.006 * (1.0 + (code - trim.CODE_RESET) * trim.STEP_PCT / 100.0)
        return [quantised(residue(v, gain)) for v in inputs]
    _, _, verdict = trim.trim(reversed_step)
    assert not verdict.passed


@pytest.mark.parametrize(
    "readings, message",
    [
        ([], "no readings"),
        ([Reading(0.20, 0.1)], "span"),
        ([Reading(0.20, 0.1), Reading(0.21, 0.12)], "span"),
        ([Reading(0.05, 0.1), Reading(0.36, 0.12)], "outside the segment"),
        ([Reading(0.20, float("nan")), Reading(0.36, 0.12)], "finite"),
        ([Reading(0.20, "0.1"), Reading(0.36, 0.12)], "finite"),
        ([Reading(0.20, 0.1), Reading(0.45, 0.12)], "outside the segment"),
    ],
)
def test_bad_readings_fail_clearly(readings, message):
    with pytest.raises(TrimError, match=message):
        trim.fit_gain(readings)


@pytest.mark.xfail(strict=True, reason="listed miss: a code past 63 is now clamped, and the "
                   "verdict's check against 0.1% rejects such a part")
def test_gain_outside_trim_range_fails():
    with pytest.raises(TrimError, match="outside 0 to 63"):
        trim.code_for(2.0 * 1.012)


def test_converter_that_drops_a_reading_fails():
    def short(inputs, code):
        return [residue(v, 2.0) for v in inputs][:-1]
    with pytest.raises(TrimError, match="residues"):
        trim.trim(short)


def noisy_stage(gain_at_reset, seed, noise=0.3e-3):
    generator = random.Random(seed)

    def convert(inputs, code):
        gain = gain_at_reset * (1.0 - (code - trim.CODE_RESET) * trim.STEP_PCT / 100.0)
        return [quantised(residue(v, gain) + generator.gauss(0.0, noise)) for v in inputs]
    return convert


def gain_scatter_pct(steps, parts=100):
    errors = []
    for seed in range(parts):
        convert = noisy_stage(2.0, seed)
        inputs = [v for level in trim.LEVELS for v in trim.dithered_inputs(level, steps)]
        readings = [Reading(v, r) for v, r in zip(inputs, convert(inputs, trim.CODE_RESET))]
        errors.append(trim.gain_error_pct(trim.fit_gain(readings)))
    mean = sum(errors) / parts
    return math.sqrt(sum((e - mean) ** 2 for e in errors) / (parts - 1))


def test_sixteen_conversions_a_level_leave_the_gain_noisy():
    # one trim step is 0.031%; 256 conversions bring the scatter under two thirds of it
    assert gain_scatter_pct(16) > 0.03
    assert gain_scatter_pct(trim.STEPS) < 0.02


def test_noisy_parts_trim_and_verify():
    worst = 0.0
    failed = 0
    for seed, error_pct in enumerate((-0.93, -0.52, -0.2, -0.04, 0.11, 0.36, 0.64, 0.97) * 3):
        _, _, verdict = trim.trim(noisy_stage(2.0 * (1 + error_pct / 100), 100 + seed))
        worst = max(worst, abs(verdict.error_pct))
        failed += not verdict.passed
    assert failed == 0
    assert worst < 0.06


def test_noisy_verification_still_catches_a_dead_trim_input():
    generator = random.Random(7)

    def stuck(inputs, code):
        return [quantised(residue(v, 2.0 * 1.006) + generator.gauss(0.0, 0.3e-3)) for v in inputs]
    _, code, verdict = trim.trim(stuck)
    assert code > trim.CODE_RESET
    assert not verdict.passed


# synthetic array with the capacitor law, code 32 at a gain of exactly two
SAMPLING = 500.0
UNIT_STEP = 0.33
FEEDBACK = SAMPLING - trim.CODE_RESET * UNIT_STEP


def capacitor_gain(code, error_pct=0.0):
    """Gain 1 + Cs / (Cf + code d) of a part whose Cs/Cf is off by error_pct at code 32."""
    ratio = 1.0 + 2.0 * error_pct / 100.0
    return 1.0 + ratio * SAMPLING / (FEEDBACK + code * UNIT_STEP)


def capacitor_stage(error_pct, seed, noise=0.3e-3):
    generator = random.Random(seed)

    def convert(inputs, code):
        gain = capacitor_gain(code, error_pct)
        return [quantised(residue(v, gain) + generator.gauss(0.0, noise)) for v in inputs]
    return convert


def test_code_clamps_at_the_array_ends():
    assert trim.code_for(2.0 * 1.0099) == 63
    assert trim.code_for(2.0 * (1 - 0.0105)) == 0
    assert trim.code_for(2.0 * 1.0095) == 62
    assert trim.code_for(2.0 * (1 - 0.0099)) == 0
    assert trim.code_for(2.0 * (1 - 0.0097)) == 1


@pytest.mark.parametrize("error_pct, code", [(0.99, 63), (-1.05, 0)])
def test_parts_past_the_end_codes_trim_at_the_ends(error_pct, code):
    # 32 + error / step falls outside 0 to 63 with the characterised step
    _, chosen, verdict = trim.trim(noisy_stage(2.0 * (1 + error_pct / 100), seed=11))
    assert chosen == code
    assert verdict.passed, verdict.reason
    assert abs(verdict.error_pct) < 0.07


@pytest.mark.parametrize("error_pct, code", [(1.02, 63), (-1.08, 0)])
def test_parts_past_the_end_codes_trim_at_the_ends_of_the_capacitor_law(error_pct, code):
    _, chosen, verdict = trim.trim(capacitor_stage(error_pct, seed=13))
    assert chosen == code
    assert verdict.passed, verdict.reason
    assert abs(verdict.error_pct) < 0.06


@pytest.mark.parametrize("error_pct, code", [(1.25, 63), (-1.3, 0)])
def test_part_left_beyond_the_limit_after_clamping_fails(error_pct, code):
    _, chosen, verdict = trim.trim(capacitor_stage(error_pct, seed=12))
    assert chosen == code
    # the reading agrees with the law, so only the check against 0.1% can fail it
    assert verdict.gain == pytest.approx(verdict.predicted, abs=2.0 * trim.STEP_PCT / 100)
    assert abs(verdict.error_pct) > 0.1
    assert not verdict.passed
    assert "beyond 0.1%" in verdict.reason


def test_verdict_checks_the_limit_even_when_the_prediction_holds():
    before = [Reading(v, residue(v, 2.0 * 1.003)) for v in (0.20, 0.36)]
    after = [Reading(0.20, residue(0.20, 2.0 * 1.003))]
    verdict = trim.verify(before, after, 2.0 * 1.003, 32, 32)
    assert verdict.gain == pytest.approx(verdict.predicted)
    assert verdict.error_pct == pytest.approx(0.3)
    assert not verdict.passed


def test_non_uniform_step_trims_and_verifies():
    for seed, error_pct in enumerate((-0.95, -0.6, 0.45, 0.9)):
        _, _, verdict = trim.trim(capacitor_stage(error_pct, seed=20 + seed))
        assert verdict.passed, verdict.reason
        assert abs(verdict.error_pct) < 0.05

    # without noise the law predicts the move from 32 to 59 to within 0.005%
    gain, code, verdict = trim.trim(capacitor_stage(0.9, seed=24, noise=0.0))
    assert code == 59
    assert verdict.predicted / gain == pytest.approx(
        capacitor_gain(59, 0.9) / capacitor_gain(32, 0.9), abs=5e-5)
    # where the characterised step misses it by most of the allowance
    uniform = trim.predicted_gain(capacitor_gain(32, 0.9), 32, 59)
    assert abs(uniform / capacitor_gain(59, 0.9) - 1) * 100 > 0.03


def test_step_law_from_three_readings_has_a_known_answer():
    def parabola(code):
        x = code - 32
        return 2.012 - 6.5e-4 * x + 2e-6 * x * x

    law = trim.fit_step_law({0: 2.034848, 32: 2.012, 63: 1.993772})
    for code in (0, 16, 32, 52, 63):
        assert law.gain(code) == pytest.approx(parabola(code), abs=1e-12)
    assert law.gain(16) == pytest.approx(2.022912, abs=1e-12)
    # a straight line through the ends would pick 50
    assert law.code() == 52
    assert law.steps_pct() == pytest.approx(
        [(2.034848 - 2.012) / 2.034848 * 100 / 32, (2.012 - 1.993772) / 2.012 * 100 / 31])


def test_step_law_follows_the_capacitor_law():
    law = trim.fit_step_law({code: capacitor_gain(code) for code in trim.LAW_CODES})
    worst = max(abs(law.gain(c) / capacitor_gain(c) - 1) for c in range(trim.CODE_MAX + 1))
    assert worst < 2e-6
    assert law.code() == 32
    low, high = law.steps_pct()
    assert low > high > 0.03


def test_step_law_does_not_depend_on_the_order_of_readings():
    gains = {0: 2.0213, 32: 2.0013, 63: 1.9815}
    forward = trim.fit_step_law(gains)
    backward = trim.fit_step_law(dict(reversed(list(gains.items()))))
    assert forward == backward
    assert forward.code() == backward.code() == 34


@pytest.mark.parametrize("offset_steps, code", [(8.2, 40), (8.8, 41), (-7.8, 24), (-7.2, 25)])
def test_law_picks_the_nearer_of_two_unequal_codes(offset_steps, code):
    # a straight law, with the target 0.2 of a step from one code and 0.8 from the other
    step = 2.0 * trim.STEP_PCT / 100
    gains = {c: 2.0 + (offset_steps - (c - 32)) * step for c in trim.LAW_CODES}
    assert trim.fit_step_law(gains).code() == code


@pytest.mark.parametrize(
    "gains, codes, message",
    [
        ({0: 2.02, 32: 2.0}, trim.LAW_CODES, r"no gain read at codes \[63\]"),
        ({}, trim.LAW_CODES, "no gain read"),
        ({0: 2.02, 32: float("nan"), 63: 1.98}, trim.LAW_CODES, "finite"),
        ({0: 2.02, 32: 2.0, 63: float("inf")}, trim.LAW_CODES, "finite"),
        ({0: "2.02", 32: 2.0, 63: 1.98}, trim.LAW_CODES, "finite"),
        ({0: None, 32: 2.0, 63: 1.98}, trim.LAW_CODES, "finite"),
        ({0: 2.02, 32: 2.0, 63: -1.98}, trim.LAW_CODES, "positive"),
        ({0: 2.02, 32: 2.0, 63: 1.98}, (0, 32, 32), "three distinct codes"),
        ({0: 2.02, 32: 2.0, 64: 1.98}, (0, 32, 64), "three distinct codes"),
    ],
)
def test_missing_or_garbled_law_readings_fail(gains, codes, message):
    with pytest.raises(TrimError, match=message):
        trim.fit_step_law(gains, codes)


@pytest.mark.parametrize("bad_code", trim.LAW_CODES)
def test_garbled_residues_at_a_law_code_fail(bad_code):
    good = capacitor_stage(0.3, seed=30)

    def garbled(inputs, code):
        residues = good(inputs, code)
        if code == bad_code:
            residues[len(residues) // 2] = float("nan")
        return residues
    with pytest.raises(TrimError, match="finite"):
        trim.trim(garbled)


@pytest.mark.parametrize("short_code", [0, 63])
def test_converter_that_drops_a_law_reading_fails(short_code):
    good = capacitor_stage(0.3, seed=31)

    def short(inputs, code):
        residues = good(inputs, code)
        return residues[:-1] if code == short_code else residues
    with pytest.raises(TrimError, match="residues"):
        trim.trim(short)


def test_flat_law_fails_with_the_steps_it_saw():
    def stuck(inputs, code):
        return [quantised(residue(v, 2.0 * 1.004)) for v in inputs]
    _, code, verdict = trim.trim(stuck)
    assert code == 32 + round(0.4 / trim.STEP_PCT)
    assert not verdict.passed
    assert "outside half to twice" in verdict.reason


def test_noisy_parts_with_the_capacitor_law_trim_and_verify():
    worst = 0.0
    failed = 0
    for seed, error_pct in enumerate((-1.0, -0.77, -0.3, -0.05, 0.08, 0.41, 0.7, 1.0) * 3):
        _, _, verdict = trim.trim(capacitor_stage(error_pct, 200 + seed))
        worst = max(worst, abs(verdict.error_pct))
        failed += not verdict.passed
    assert failed == 0
    assert worst < 0.06


# check after reload (R17): reset, the loader writes the stored code, read back, verify


def reversed_bits(code):
    return int(f"{code:06b}"[::-1], 2)


class ReloadedPart:
    """A part with the capacitor law whose register resets to 32 at reset and then
    takes the stored code through the loader; the register drives the trim lines."""

    def __init__(self, error_pct, seed, noise=0.3e-3, loader=None, lines=None, answers=True):
        self.stage = capacitor_stage(error_pct, seed, noise)
        self.loader = loader or (lambda code: code)
        self.lines = lines or (lambda code: code)
        self.answers = answers
        self.stored = None
        self.register = None
        self.calls = []

    def convert_written(self, inputs, code):
        return self.stage(inputs, code)

    def reset(self):
        self.calls.append("reset")
        self.register = trim.CODE_RESET
        self.register = self.loader(self.stored)

    def read_code(self):
        self.calls.append("read")
        return self.register if self.answers else None

    def convert(self, inputs):
        self.calls.append("convert")
        return self.stage(inputs, self.lines(self.register))


def programmed(part):
    """Trim the part with codes written directly, then store the chosen code."""
    gain, code, verdict, record = trim.trim_with_record(part.convert_written)
    part.stored = code
    return code, verdict, record


def reload(part, code, record):
    """The tester stores the code in the part's memory, then checks the reload."""
    part.stored = code
    return trim.verify_after_reload(part.reset, part.read_code, part.convert, code, record)


def test_reversed_bits_known_answers():
    assert reversed_bits(40) == 5
    assert reversed_bits(5) == 40
    assert reversed_bits(32) == 1
    assert reversed_bits(63) == 63


def test_reload_with_a_sound_loader_repeats_the_trim_verdict():
    # without noise the reading after reload is the reading after trim
    part = ReloadedPart(0.9, seed=24, noise=0.0)
    code, verdict, record = programmed(part)
    assert code == 59
    after = reload(part, code, record)
    assert after == verdict
    assert after.passed, after.reason
    # the back end's 9-bit steps leave the reading within 0.005% of the true gain
    assert after.gain == pytest.approx(capacitor_gain(59, 0.9), abs=1e-4)
    assert part.calls == ["reset", "read", "convert"]


def test_trim_with_record_gives_what_trim_gives():
    first = trim.trim(capacitor_stage(0.41, seed=40))
    gain, code, verdict, record = trim.trim_with_record(capacitor_stage(0.41, seed=40))
    assert (gain, code, verdict) == first
    assert record.gain == gain
    assert record.code_now == trim.CODE_RESET
    assert record.law is not None
    assert len(record.before) == 2 * trim.STEPS


def test_noisy_parts_pass_after_reload():
    failed = []
    for seed, error_pct in enumerate((-0.95, -0.4, 0.06, 0.5, 0.98)):
        part = ReloadedPart(error_pct, seed=300 + seed)
        code, verdict, record = programmed(part)
        after = reload(part, code, record)
        if not (verdict.passed and after.passed) or abs(after.error_pct) >= 0.06:
            failed.append((error_pct, after.reason))
    assert not failed


def part_at_code_40():
    part = ReloadedPart(0.25, seed=41, noise=0.0)
    code, verdict, record = programmed(part)
    assert code == 40 and verdict.passed
    return part, record


def test_reversed_loader_is_caught_by_the_read_back():
    # the loader puts bit 0 of the stored code on bit 5 of the register: 40 goes in as 5
    part, record = part_at_code_40()
    part.loader = reversed_bits
    after = reload(part, 40, record)
    assert not after.passed
    assert after.reason.startswith("read back code 5 after reload, stored 40")
    # the conversion at code 5 is 35 steps of gain away
    assert after.error_pct > 1.0
    assert "beyond" in after.reason or "differs" in after.reason


def test_reversed_trim_lines_are_caught_by_the_verifying_conversion():
    # the register reads back 40, but the lines carry it reversed to the stage
    part, record = part_at_code_40()
    part.lines = reversed_bits
    after = reload(part, 40, record)
    assert not after.passed
    assert "read back" not in after.reason
    assert "differs from the predicted" in after.reason


def test_missing_read_back_fails_even_when_the_conversion_passes():
    part, record = part_at_code_40()
    part.answers = False
    after = reload(part, 40, record)
    assert not after.passed
    assert after.reason == "no code read back after reload, stored 40"
    assert after.gain == pytest.approx(after.predicted, abs=1e-4)
    assert abs(after.error_pct) < 0.05


@pytest.mark.parametrize("stored, read", [(40, 5), (5, 40)])
def test_unequal_read_back_fails_in_both_orders(stored, read):
    # the verdict names each code in its place, and predicts from the stored code
    part, record = part_at_code_40()
    part.loader = reversed_bits
    after = reload(part, stored, record)
    assert not after.passed
    assert after.reason.startswith(f"read back code {read} after reload, stored {stored}")
    assert after.predicted == pytest.approx(
        record.gain * record.law.gain(stored) / record.law.gain(record.code_now), abs=1e-12)


def test_verifying_conversion_beyond_the_limit_fails_after_reload():
    # read back correctly, but the end code leaves the part beyond 0.1%
    part = ReloadedPart(1.25, seed=12)
    code, verdict, record = programmed(part)
    assert code == 63
    after = reload(part, code, record)
    assert part.register == 63
    assert not after.passed
    assert abs(after.error_pct) > 0.1
    assert "beyond 0.1%" in after.reason


def test_gain_moved_since_trim_fails_after_reload():
    # the stage reads 0.2% high after reload although the code came back right
    part = ReloadedPart(0.3, seed=42)
    code, verdict, record = programmed(part)
    assert verdict.passed
    part.stage = capacitor_stage(0.5, seed=43)
    after = reload(part, code, record)
    assert part.register == code
    assert not after.passed
    assert after.error_pct > 0.1


@pytest.mark.parametrize("answer", ["40", 40.0, True])
def test_garbled_read_back_fails_clearly(answer):
    part, record = part_at_code_40()
    part.read_code = lambda: answer
    with pytest.raises(TrimError, match="not an integer code"):
        reload(part, 40, record)


@pytest.mark.parametrize("stored", [-1, 64, 40.0, None])
def test_stored_code_outside_the_array_fails(stored):
    part, record = part_at_code_40()
    with pytest.raises(TrimError, match="stored code"):
        reload(part, stored, record)


def test_converter_that_drops_a_reading_after_reload_fails():
    part, record = part_at_code_40()
    full = part.convert
    part.convert = lambda inputs: full(inputs)[:-1]
    with pytest.raises(TrimError, match="residues"):
        reload(part, 40, record)
