import math

import pytest

from avemdac import tracking
from avemdac.tracking import TrackingError
from sim.tracking_post import read_samples

AMPLITUDE = 0.8


def record(harmonics=(), phase=0.3, count=tracking.RECORD, offset=0.01):
    """Held samples of a sine with harmonics given as (order, dBc)."""
    samples = []
    for n in range(count):
        angle = 2 * math.pi * tracking.SIGNAL * n / tracking.SAMPLE_RATE + phase
        value = offset + AMPLITUDE * math.sin(angle)
        for order, dbc in harmonics:
            value += AMPLITUDE * 10 ** (dbc / 20) * math.sin(order * angle + 1.0)
        samples.append(value)
    return samples


def test_signal_is_seven_cycles_in_sixty_four_conversions():
    assert tracking.SIGNAL == pytest.approx(1.09375e6)


def test_known_third_harmonic():
    assert tracking.harmonic_dbc(record([(3, -72.0)])) == pytest.approx(-72.0, abs=0.01)


def test_third_harmonic_among_larger_neighbours():
    # the second and fifth harmonics, and the bins next to the third, would be read by a wrong bin
    samples = record([(2, -50.0), (3, -75.0), (5, -55.0)])
    assert tracking.harmonic_dbc(samples) == pytest.approx(-75.0, abs=0.01)
    assert tracking.harmonic_dbc(samples, harmonic=2) == pytest.approx(-50.0, abs=0.01)


def test_twice_the_harmonic_is_six_db_more():
    once = tracking.harmonic_dbc(record([(3, -80.0)]))
    doubled = tracking.harmonic_dbc(record([(3, -80.0 + 20 * math.log10(2))]))
    assert doubled - once == pytest.approx(6.0206, abs=1e-3)


def test_phase_and_offset_do_not_matter():
    values = [
        tracking.harmonic_dbc(record([(3, -70.0)], phase=p, offset=o))
        for p, o in ((0.0, 0.0), (1.2, 0.1), (2.9, -0.2))
    ]
    assert max(values) - min(values) < 1e-6


def test_referred_to_one_megahertz():
    # 1.09375 MHz down to 1 MHz lowers a tracking harmonic by 0.778 dB, never raises it
    assert tracking.referred_dbc(-70.0) == pytest.approx(-70.778, abs=1e-3)
    assert tracking.referred_dbc(-70.0, signal=1e6) == pytest.approx(-70.0)


@pytest.mark.parametrize(
    "samples, message",
    [
        (record(count=63), "need 64"),
        (record(count=65), "need 64"),
        (record()[:20] + [float("nan")] + record()[21:], "finite"),
        (record()[:20] + [float("inf")] + record()[21:], "finite"),
        (record()[:20] + ["0.1"] + record()[21:], "finite"),
        ([0.1] * 64, "no signal"),
    ],
)
def test_bad_records_fail_clearly(samples, message):
    with pytest.raises(TrackingError, match=message):
        tracking.harmonic_dbc(samples)


def test_harmonic_beyond_nyquist_fails():
    with pytest.raises(TrackingError, match="Nyquist"):
        tracking.harmonic_dbc(record([(3, -70.0)]), harmonic=5)


def sample_log(samples, first=4, skip=None):
    lines = ["Circuit: tracking", "tau_035_ns = 5.0e-01"]
    for n, value in enumerate(samples):
        if n != skip:
            lines.append(f"tracking_sample {first + n} {value:.6g}")
    return "\n".join(lines)


def test_post_step_reads_the_deck_output():
    samples = read_samples(sample_log(record([(3, -72.0)])))
    assert len(samples) == tracking.RECORD
    # six printed digits leave the harmonic well resolved
    assert tracking.harmonic_dbc(samples) == pytest.approx(-72.0, abs=0.05)


@pytest.mark.parametrize(
    "text, message",
    [
        (sample_log(record(), skip=9), "missing"),
        ("no samples here", "missing"),
        (sample_log(record()).replace("tracking_sample 30 ", "tracking_sample 30 x"), "unreadable"),
        (sample_log(record()) + "\ntracking_sample 68", "unreadable"),
        (sample_log(record()).replace("tracking_sample 12", "tracking_sample 12.5"), "unreadable"),
    ],
)
def test_post_step_refuses_a_gap_or_a_garbled_line(text, message):
    with pytest.raises(TrackingError, match=message):
        read_samples(text)


def test_post_step_passes_a_short_log_on_to_the_length_check():
    with pytest.raises(TrackingError, match="need 64"):
        tracking.harmonic_dbc(read_samples(sample_log(record()[:40])))


def test_signal_at_nyquist_fails():
    with pytest.raises(TrackingError, match="Nyquist"):
        tracking.harmonic_dbc(record(), signal=5e6)
