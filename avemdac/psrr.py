"""Supply rejection of the avemdac stage from sampled residues.

The stage converts a DC input while the supply carries a tone. The tone's
component in the held residues is compared with the tone on the supply, both
taken from the same sampling instants by a single-bin DFT, so the record must
hold a whole number of tone periods.
"""

import math

SAMPLE_RATE = 10e6
TONE = 1e6
RECORD = 40
FLOOR = 1e-9


class PsrrError(ValueError):
    """The record cannot give a rejection figure."""


def _finite(values, name):
    values = list(values)
    for index, value in enumerate(values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PsrrError(f"{name} sample {index} is not a finite number: {value!r}")
    return values


def tone_amplitude(samples, sample_rate=SAMPLE_RATE, tone=TONE):
    """Peak amplitude of the tone in a record, by a DFT at its bin."""
    samples = _finite(samples, "record")
    count = len(samples)
    if count < 2:
        raise PsrrError(f"record has {count} samples")
    cycles = tone * count / sample_rate
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
        raise PsrrError(
            f"{count} samples at {sample_rate:g} S/s hold {cycles:g} tone periods, not a whole number"
        )
    bin_index = round(cycles)
    real = sum(s * math.cos(2 * math.pi * bin_index * n / count) for n, s in enumerate(samples))
    imag = sum(s * math.sin(2 * math.pi * bin_index * n / count) for n, s in enumerate(samples))
    return 2.0 * math.hypot(real, imag) / count


def rejection_db(residues, supply, sample_rate=SAMPLE_RATE, tone=TONE, record=RECORD):
    """Tone on the supply against its component in the residue, in dB."""
    residues = _finite(residues, "residue")
    supply = _finite(supply, "supply")
    if len(residues) != record or len(supply) != record:
        raise PsrrError(
            f"need {record} residues and {record} supply samples, got {len(residues)} and {len(supply)}"
        )
    tone_in = tone_amplitude(supply, sample_rate, tone)
    if tone_in < FLOOR:
        raise PsrrError("the supply record carries no tone")
    tone_out = tone_amplitude(residues, sample_rate, tone)
    if tone_out < FLOOR:
        # a simulated stage always leaks some tone; a clean record means a wrong one
        raise PsrrError("the residue record has no tone component at all; check the record")
    return 20.0 * math.log10(tone_in / tone_out)
