"""Supply rejection of the avemdac stage from sampled residues.

The stage converts a DC input while the supply carries a tone. The tone's
component in the held residues is compared with the tone on the supply, both
taken from the same sampling instants by a single-bin DFT, so the record must
hold a whole number of tone periods.
"""

import math

from avemdac import dft

SAMPLE_RATE = 10e6
TONE = 1e6
RECORD = 20
FLOOR = 1e-9


class PsrrError(dft.RecordError):
    """The record cannot give a rejection figure."""


def _finite(values, name):
    return dft.finite(values, name, error=PsrrError)


def tone_amplitude(samples, sample_rate=SAMPLE_RATE, tone=TONE):
    """Peak amplitude of the tone in a record, by a DFT at its bin."""
    samples = _finite(samples, "record")
    bin_index = dft.tone_bin(len(samples), sample_rate, tone, error=PsrrError)
    return dft.bin_amplitude(samples, bin_index)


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
