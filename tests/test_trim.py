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
