"""Tracking distortion of the avemdac sampling network from its held samples.

The network samples a full-scale sine that completes a whole number of periods
in the record, and the third harmonic of the held charge is read against the
fundamental by a single-bin DFT at each. The tracking error grows with the
input slope, so the figure is also referred to 1 MHz in proportion to frequency.
"""

import math

from avemdac import dft

SAMPLE_RATE = 10e6
RECORD = 64
CYCLES = 7
SIGNAL = SAMPLE_RATE * CYCLES / RECORD
REFERENCE = 1e6
FLOOR = 1e-3


class TrackingError(dft.RecordError):
    """The record cannot give a distortion figure."""


def harmonic_dbc(samples, harmonic=3, sample_rate=SAMPLE_RATE, signal=SIGNAL, record=RECORD):
    """A harmonic of the held samples against their fundamental, in dBc."""
    samples = dft.finite(samples, "record", error=TrackingError)
    if len(samples) != record:
        raise TrackingError(f"need {record} samples, got {len(samples)}")
    fundamental_bin = dft.tone_bin(record, sample_rate, signal, error=TrackingError)
    harmonic_bin = harmonic * fundamental_bin
    if harmonic_bin >= record / 2:
        raise TrackingError(
            f"harmonic {harmonic} falls in bin {harmonic_bin}, at or above Nyquist for {record} samples"
        )
    fundamental = dft.bin_amplitude(samples, fundamental_bin)
    if fundamental < FLOOR:
        raise TrackingError(f"the record carries no signal ({fundamental:.3g} V at the fundamental)")
    distortion = dft.bin_amplitude(samples, harmonic_bin)
    if distortion == 0.0:
        # a simulated network always shows some distortion; a clean record means a wrong one
        raise TrackingError(f"harmonic {harmonic} is exactly zero; check the record")
    return 20.0 * math.log10(distortion / fundamental)


def referred_dbc(raw_dbc, signal=SIGNAL, reference=REFERENCE):
    """A tracking harmonic measured at signal, referred to the reference frequency."""
    return raw_dbc + 20.0 * math.log10(reference / signal)
