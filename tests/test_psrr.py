import math

import pytest

from avemdac import psrr
from avemdac.psrr import PsrrError

TIMES = [n / psrr.SAMPLE_RATE for n in range(psrr.RECORD)]


def tone(amplitude, phase=0.0, frequency=psrr.TONE, offset=0.0):
    return [offset + amplitude * math.sin(2 * math.pi * frequency * t + phase) for t in TIMES]


def test_known_rejection():
    supply = tone(10e-3, offset=1.2)
    residue = tone(10e-3 * 10 ** (-55 / 20), phase=1.1, offset=0.1)
    assert psrr.rejection_db(residue, supply) == pytest.approx(55.0, abs=0.01)


def test_twice_the_disturbance_is_six_db_worse():
    supply = tone(10e-3, offset=1.2)
    once = psrr.rejection_db(tone(20e-6), supply)
    twice = psrr.rejection_db(tone(40e-6), supply)
    assert once - twice == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_phase_of_the_record_does_not_matter():
    supply = tone(10e-3, phase=0.3, offset=1.14)
    values = [psrr.rejection_db(tone(30e-6, phase=p), supply) for p in (0.0, 0.7, 2.5, 4.0)]
    assert max(values) - min(values) < 1e-9


def test_orders_of_the_two_records_are_not_interchangeable():
    supply = tone(10e-3, offset=1.2)
    residue = tone(50e-6, offset=0.1)
    assert psrr.rejection_db(residue, supply) == pytest.approx(46.02, abs=0.01)
    assert psrr.rejection_db(supply, residue) == pytest.approx(-46.02, abs=0.01)


def test_other_frequencies_are_not_counted():
    supply = tone(10e-3, offset=1.2)
    residue = [a + b for a, b in zip(tone(30e-6), tone(1e-3, frequency=2e6))]
    assert psrr.rejection_db(residue, supply) == pytest.approx(50.46, abs=0.01)


@pytest.mark.parametrize(
    "residue, supply, message",
    [
        (tone(1e-5)[:-1], tone(1e-2), "need 20"),
        (tone(1e-5), tone(1e-2)[:-3], "need 20"),
        (tone(1e-5)[:10] + [float("nan")] + tone(1e-5)[11:], tone(1e-2), "finite"),
        (tone(1e-5)[:10] + ["x"] + tone(1e-5)[11:], tone(1e-2), "finite"),
        (tone(1e-5), [1.2] * 20, "no tone"),
        ([0.1] * 20, tone(1e-2), "no tone component"),
    ],
)
def test_bad_records_fail_clearly(residue, supply, message):
    with pytest.raises(PsrrError, match=message):
        psrr.rejection_db(residue, supply)


def test_tone_off_its_bin_fails():
    with pytest.raises(PsrrError, match="whole number"):
        psrr.tone_amplitude(tone(1e-2), sample_rate=9e6)


def sample_log(count=20, first=4, skip=None):
    lines = ["Circuit: psrr"]
    for n in range(count):
        if n == skip:
            continue
        t = n / psrr.SAMPLE_RATE
        residue = 0.1 + 30e-6 * math.sin(2 * math.pi * psrr.TONE * t)
        supply = 1.2 + 10e-3 * math.sin(2 * math.pi * psrr.TONE * t)
        lines.append(f"psrr_sample {first + n} {residue:.9e} {supply:.9e}")
    return "\n".join(lines)


def test_post_step_reads_the_deck_output():
    from sim.psrr_post import read_samples
    residues, supply = read_samples(sample_log())
    assert psrr.rejection_db(residues, supply) == pytest.approx(50.46, abs=0.01)


def test_post_step_refuses_a_gap_or_an_empty_log():
    from sim.psrr_post import read_samples
    with pytest.raises(PsrrError, match="missing"):
        read_samples(sample_log(skip=7))
    with pytest.raises(PsrrError, match="missing"):
        read_samples("no samples here")
    with pytest.raises(PsrrError, match="unreadable"):
        read_samples("psrr_sample 4 0.1 garbled")
