"""Single-bin DFT of coherently sampled records."""

import math


class RecordError(ValueError):
    """A record that cannot be measured."""


def finite(values, name, error=RecordError):
    """The record as a list, refusing anything that is not a finite number."""
    values = list(values)
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise error(f"{name} sample {index} is not a finite number: {value!r}")
    return values


def tone_bin(count, sample_rate, tone, error=RecordError):
    """Bin of a tone that completes a whole number of periods in the record."""
    if count < 2:
        raise error(f"record has {count} samples")
    cycles = tone * count / sample_rate
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
        raise error(
            f"{count} samples at {sample_rate:g} S/s hold {cycles:g} tone periods, not a whole number"
        )
    if round(cycles) >= count / 2:
        raise error(f"{count} samples hold {cycles:g} tone periods, at or above Nyquist")
    return round(cycles)


def bin_amplitude(samples, bin_index):
    """Peak amplitude of the component at one bin below Nyquist."""
    count = len(samples)
    if not 0 < bin_index < count / 2:
        raise ValueError(f"bin {bin_index} is not between DC and Nyquist for {count} samples")
    real = sum(s * math.cos(2 * math.pi * bin_index * n / count) for n, s in enumerate(samples))
    imag = sum(s * math.sin(2 * math.pi * bin_index * n / count) for n, s in enumerate(samples))
    return 2.0 * math.hypot(real, imag) / count
