"""Extracted netlist of avemdac_amp with its fingers merged back into multi-finger devices."""

# Magic extracts every finger of the drawn core as a transistor of its own, 540 of them
# against 81 in the schematic, and the stage benches ran 2.5 times slower for it. Fingers
# that share gate, bulk, length and one pair of source and drain nets become one instance
# with ng fingers and the widths, junction areas and perimeters summed. Shorted dummies
# (every terminal on one net) are dropped, as LVS drops them. Every wiring capacitor and
# MIM instance stays as extracted.

import argparse
import pathlib
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text):
    values = {}
    for item in text.split():
        key, _, value = item.partition("=")
        if not value:
            raise MergeError(f"unreadable parameter {item!r}")
        values[key] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in values:
            raise MergeError(f"device parameters lack {key}: {text!r}")
    return values


def merge(lines):
    """Lines of the extracted netlist in, lines of the merged one out."""
    devices = OrderedDict()
    body, header, footer = [], [], []
    inside = False
    dropped = 0
    for line in lines:
        if line.lower().startswith(".subckt"):
            inside = True
            header.append(line)
            continue
        if line.lower().startswith(".ends"):
            inside = False
            footer.append(line)
            continue
        if not inside:
            (footer if footer else header).append(line)
            continue
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in the extracted netlist")
        match = MOS.match(line)
        if not match:
            body.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if drain == gate == source:
            dropped += 1
            continue

        # source and drain are interchangeable, so the pair is ordered by name
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, drain, gate, source, bulk, number(values["l"]))
        entry = devices.setdefault(key, {"count": 0, "l": values["l"], **{k: 0.0 for k in SUMMED}})
        entry["count"] += int(values.get("ng", "1"))
        for name in SUMMED:
            entry[name] += number(values[name])

    if inside:
        raise MergeError("the extracted netlist has no .ends")
    if not devices:
        raise MergeError("no transistor found in the extracted netlist")

    # Devices go out sorted by their nets, not in the order that Magic found them, which
    # moves with every change of routing. The slow_cold operating point of the gain bench
    # failed for one such order and was found for another.
    merged = []
    for index, ((model, drain, gate, source, bulk, _), entry) in enumerate(sorted(devices.items())):
        merged.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} "
            f"w={entry['w'] * 1e6:.6g}u l={entry['l']} ng={entry['count']} "
            f"ad={entry['ad'] * 1e12:.6g}p as={entry['as'] * 1e12:.6g}p "
            f"pd={entry['pd'] * 1e6:.6g}u ps={entry['ps'] * 1e6:.6g}u pre_layout=0"
        )
    note = (f"* fingers merged by layout/merge_fingers.py: {len(devices)} devices, "
            f"{dropped} shorted dummies dropped")
    return header[:1] + [note] + header[1:] + merged + body + footer


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    arguments = parser.parse_args()
    lines = arguments.extracted.read_text().splitlines()
    arguments.merged.write_text("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
