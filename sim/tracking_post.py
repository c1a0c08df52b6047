"""Post step of the tracking bench: third harmonic from the samples that the deck printed."""

import os
import pathlib
import re
import sys

from avemdac import tracking

SAMPLE = re.compile(r"^tracking_sample\b(.*)$")


def read_samples(log_text):
    samples, seen = [], []
    for line in log_text.splitlines():
        match = SAMPLE.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        try:
            if len(fields) != 2:
                raise ValueError
            conversion = int(fields[0])
            samples.append(float(fields[1]))
        except ValueError:
            raise tracking.TrackingError(f"unreadable sample line: {line.strip()!r}") from None
        seen.append(conversion)
    if not seen or seen != list(range(seen[0], seen[0] + len(seen))):
        raise tracking.TrackingError(f"samples missing or out of order: conversions {seen}")
    return samples


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    raw = tracking.harmonic_dbc(read_samples(log.read_text()))
    print(f"h3_dbc = {tracking.referred_dbc(raw):.2f}")
    print(f"h3_raw_dbc = {raw:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (tracking.TrackingError, KeyError, OSError) as error:
        print(f"tracking post step failed: {error}", file=sys.stderr)
        sys.exit(1)
