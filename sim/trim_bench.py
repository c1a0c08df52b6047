"""trim bench: the tester's trim procedure run on the transistor stage.

Each sample is trimmed at tt and 27 C with its own mismatch seed, from a typical
header derived from the corner's, and the code is then held at the corner of
the run. In simulation the residue is the held voltage across the next-stage
load, which is not quantised, so one conversion a level stands in for the
back end's stepped readings.
"""

import os
import pathlib
import re
import subprocess
import sys

from avemdac import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
WARMUP = (0.36, 0.20, 0.36, 0.20)
PERIOD_NS = 100.0
HOLD_NS = 97.5
NO_OPERATING_POINT = "operating point could not be simulated"
RSHUNT = "1e12"
HELD = re.compile(r"^held (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$")

TYPICAL = [
    (re.compile(r"(cornerMOSlv\.lib mos_)(ss|ff|tt|sf|fs)"), r"\1tt"),
    (re.compile(r"(cornerMOShv\.lib mos_)(ss|ff|tt|sf|fs)"), r"\1tt"),
    (re.compile(r"(cornerRES\.lib res_)(wcs|bcs|typ)"), r"\1typ"),
    (re.compile(r"(cornerCAP\.lib cap_)(wcs|bcs|typ)"), r"\1typ"),
    (re.compile(r"(cornerHBT\.lib hbt_)(wcs|bcs|typ)"), r"\1typ"),
    (re.compile(r"(cornerDIO\.lib dio_)(ss|ff|tt)"), r"\1tt"),
    (re.compile(r"^\.temp .*$", re.M), ".temp 27"),
    (re.compile(r"^\.param vdd=.*$", re.M), ".param vdd=1.2"),
]


class BenchError(RuntimeError):
    pass


def typical_header(text):
    """The same header with tt devices and passives, 27 C and 1.2 V; the seed stays."""
    for pattern, replacement in TYPICAL:
        text, count = pattern.subn(replacement, text)
        if count != 1:
            raise BenchError(f"header has {count} lines for {pattern.pattern}, expected one")
    return text


def input_source(levels):
    points = [f"0 {levels[0]}"]
    for index, level in enumerate(levels[1:], start=1):
        start = index * PERIOD_NS
        points.append(f"{start + 0.1:.1f}n {levels[index - 1]} {start + 0.2:.1f}n {level}")
    return "Vin vin 0 pwl(" + "\n+ ".join(points) + ")"


def deck(header, netlist, code, levels, rshunt=None):
    measured = range(len(WARMUP), len(levels))
    stop = len(levels) * PERIOD_NS
    lines = [
        "* trim bench conversion run",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'sim' / 'fixture.sp'}",
        f".include {ROOT / 'design' / 'avemdac.sp'}",
        f".param code={code}",
        f".option rshunt={rshunt}" if rshunt else "",
        "vdd vdd 0 {vdd}",
        input_source(levels),
        ".control",
        "set num_threads=1",
        "save v(vin) v(ltp) v(lbp) v(ltn) v(lbn)",
        f"tran 0.1n {stop:.0f}n",
        "let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)",
    ]
    for conversion in measured:
        at = conversion * PERIOD_NS + HOLD_NS
        lines += [
            f"meas tran level find v(vin) at={at:.1f}n",
            f"meas tran residue find held at={at:.1f}n",
            f'echo "held {conversion} $&level $&residue"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(deck_path, log_path):
    """One batch run of ngspice in the deck's folder, its output kept in log_path."""
    result = subprocess.run(
        ["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, capture_output=True, text=True
    )
    log_path.write_text(result.stdout + result.stderr)
    return result


def convert(folder, name, header, netlist, code, inputs):
    """One transient run; returns the held residue of each input after the warm-up."""
    header_path = folder / f"{name}.header.spice"
    header_path.write_text(header)
    deck_path = folder / f"{name}.sp"
    levels = list(WARMUP) + list(inputs)
    deck_path.write_text(deck(header_path, netlist, code, levels))
    result = simulate(deck_path, folder / f"{name}.log")

    # A run with no operating point is repeated once with 1 Tohm from every node to
    # ground. At slow_cold most mismatch samples found no operating point without it,
    # and a held 0.5 pF plate moves by under 0.1 uV in a conversion through it.
    if result.returncode != 0 and NO_OPERATING_POINT in result.stdout + result.stderr:
        print(f"{name}: no operating point, repeated with rshunt={RSHUNT}", file=sys.stderr)
        deck_path.write_text(deck(header_path, netlist, code, levels, rshunt=RSHUNT))
        result = simulate(deck_path, folder / f"{name}.shunted.log")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} with exit {result.returncode}")
    held = {}
    for line in result.stdout.splitlines():
        match = HELD.match(line.strip())
        if match:
            held[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    expected = range(len(WARMUP), len(levels))
    missing = [k for k in expected if k not in held]
    if missing:
        raise BenchError(f"{name}: no held residue for conversions {missing}")
    readings = []
    for conversion, wanted in zip(expected, inputs):
        vin, residue = held[conversion]
        if abs(vin - wanted) > 1e-6:
            raise BenchError(f"{name}: conversion {conversion} saw {vin} V, not {wanted} V")
        readings.append(trim.Reading(vin, residue))
    return readings


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    typical = typical_header(header)

    before = convert(folder, "trim_before", typical, netlist, trim.CODE_RESET, trim.LEVELS)
    gain = trim.fit_gain(before)
    code = trim.code_for(gain)
    after = convert(folder, "trim_after", typical, netlist, code, trim.LEVELS)
    verdict = trim.verify(before, after, gain, trim.CODE_RESET, code)

    if corner == "tt":
        held = after
    else:
        held = convert(folder, "trim_corner", header, netlist, code, trim.LEVELS)
    trimmed = trim.gain_error_pct(trim.fit_gain(held))

    print(f"code = {code}")
    print(f"untrimmed_pct = {trim.gain_error_pct(gain):.5f}")
    print(f"verified_gain_error_pct = {verdict.error_pct:.5f}")
    print(f"verify_passed = {int(verdict.passed)}")
    print(f"gain_error_pct = {trimmed:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
