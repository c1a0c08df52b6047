"""Post step of the psrr bench: rejection from the samples that the deck printed."""

import os
import pathlib
import re
import sys

from avemdac import psrr

SAMPLE = re.compile(r"^psrr_sample (\S+) (\S+) (\S+)\s*$")


def read_samples(log_text):
    residues, supply, seen = [], [], []
    for line in log_text.splitlines():
        match = SAMPLE.match(line.strip())
        if not match:
            continue
        try:
            conversion = int(float(match.group(1)))
            residues.append(float(match.group(2)))
            supply.append(float(match.group(3)))
        except ValueError:
            raise psrr.PsrrError(f"unreadable sample line: {line.strip()!r}") from None
        seen.append(conversion)
    if not seen or seen != list(range(seen[0], seen[0] + len(seen))):
        raise psrr.PsrrError(f"samples missing or out of order: conversions {seen}")
    return residues, supply


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    residues, supply = read_samples(log.read_text())
    print(f"rejection_db = {psrr.rejection_db(residues, supply):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (psrr.PsrrError, KeyError, OSError) as error:
        print(f"psrr post step failed: {error}", file=sys.stderr)
        sys.exit(1)
