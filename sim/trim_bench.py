"""trim bench: the tester's trim procedure run on the transistor stage.

Each sample is trimmed at tt and 27 C with its own mismatch seed, from a typical
header derived from the corner's: the gain is read at codes 32, 0 and 63 for the
step law, the code is set and verified, and it is then held at the corner of the
run. In simulation the residue is the held voltage across the next-stage load,
which is not quantised, so one conversion a level stands in for the back end's
stepped readings.

`parts` trims two bench-side copies of the stage, one with a kit capacitor of 0.8%
of Cs across each Cs (long) and one with it across each Cf (short), parts that need
the array, and `span` reads the trim range of the design itself at the run's corner.
"""

import os
import pathlib
import re
import subprocess
import sys

from avemdac import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Two warm-up conversions ran the trim bench about 20% faster than four, with the
# same code and every gain within 0.0003% at fast_hot, seeds 1 and 2.
WARMUP = (0.36, 0.20)
PERIOD_NS = 100.0
HOLD_NS = 97.5
NO_OPERATING_POINT = "operating point could not be simulated"
RSHUNT = "1e12"
HELD = re.compile(r"^held (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$")
TRIM_LINES = re.compile(r"^trim (\d+)((?: [-+0-9.eE]+){6})\s*$")
SUPPLY = re.compile(r"^\.param vdd=(\S+)\s*$", re.M)
CHANGE_NS = 1.5
STEP = "0.5n"
STEP_PARAMETER = re.compile(r"^\.param tstep=(\S+)\s*$", re.M)
TRIM_HIGH = 0.6

# bench-side copies with an added capacitor, the design itself unchanged
# A 1.58 um cap_cmim is 4.00 fF, 0.8% of Cs (499.8 fF). It goes between the summing
# node and the named bottom plate of Cs (long part) or of Cf (short part) on each side.
EXTRA_SIDE = "1.58u"
PARTS = (("long", ("bsp", "bsn")), ("short", ("bfp", "bfn")))
SUMMING = {"bsp": "XP", "bfp": "XP", "bsn": "XN", "bfn": "XN"}
NETWORK = re.compile(r"^\.subckt\s+avemdac_capnet\s.*?^\.ends\b[^\n]*$", re.M | re.S | re.I)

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


def trim_levels(code, vdd):
    """Levels of the six trim sources for a code; each drives a kit inverter, so a set bit is 0 V."""
    return [0.0 if code >> bit & 1 else vdd for bit in range(6)]


def deck(header, netlist, code, levels, rshunt=None, changes=(), vdd=None, step=STEP):
    """Conversion run; changes lists (conversion, code) pairs where the code steps mid-run."""
    measured = range(len(WARMUP), len(levels))
    stop = len(levels) * PERIOD_NS
    lines = [
        "* trim bench conversion run",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'sim' / 'fixture.sp'}",
        f".include {ROOT / 'design' / 'avemdac.sp'}",
        f".param code={code}",
        # KLU ran a law run at tt in 45 s against 60 s, its held residues within 1 uV
        ".option klu",
        f".option rshunt={rshunt}" if rshunt else "",
        "vdd vdd 0 {vdd}",
        input_source(levels),
        ".control",
        "set num_threads=1",
        "save v(vin) v(ltp) v(lbp) v(ltn) v(lbn) " + " ".join(f"v(trim{bit})" for bit in range(6)),
    ]

    # The run pauses 1.5 ns before the first conversion at a new code, after P2 has
    # opened and before the next P1, and resumes with the trim sources at that code.
    # This saves the warm-up conversions of a run for each code; at tt the gains came
    # within 0.0004% of such runs. ngspice reports the first pause as "Too many
    # iterations without convergence" and carries on.
    pauses = [conversion * PERIOD_NS - CHANGE_NS for conversion, _ in changes]
    if pauses:
        lines.append(f"stop when time > {pauses[0]:.1f}n")
    lines.append(f"tran {step} {stop:.0f}n")
    for index, (_, new_code) in enumerate(changes):
        lines += [f"alter vtrim{bit}_src dc = {level}"
                  for bit, level in enumerate(trim_levels(new_code, vdd))]
        lines.append("delete all")
        if index + 1 < len(pauses):
            lines.append(f"stop when time > {pauses[index + 1]:.1f}n")
        lines.append("resume")

    lines.append("let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)")
    for conversion in measured:
        at = conversion * PERIOD_NS + HOLD_NS
        lines += [
            f"meas tran level find v(vin) at={at:.1f}n",
            f"meas tran residue find held at={at:.1f}n",
            f'echo "held {conversion} $&level $&residue"',
        ]
        for bit in range(6):
            lines.append(f"meas tran bit{bit} find v(trim{bit}) at={at:.1f}n")
        lines.append(f'echo "trim {conversion} ' + " ".join(f"$&bit{b}" for b in range(6)) + '"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(deck_path, log_path):
    """One batch run of ngspice in the deck's folder, its output kept in log_path."""
    result = subprocess.run(
        ["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, capture_output=True, text=True
    )
    log_path.write_text(result.stdout + result.stderr)
    return result


class Conversions:
    """Transient runs in one folder, counting those that needed the shunted repeat."""

    def __init__(self, folder, netlist):
        self.folder = folder
        self.netlist = netlist
        self.repeats = 0

    def run(self, name, header, code, inputs):
        """One transient run at one code; returns the held residue of each input."""
        return self.run_codes(name, header, [code], inputs)[code]

    def run_codes(self, name, header, codes, inputs):
        """One transient run that converts the inputs at each code in turn, after the warm-up.

        Returns the readings of each code.
        """
        levels = list(WARMUP) + list(inputs) * len(codes)
        conversion_codes = [codes[0]] * len(WARMUP)
        for code in codes:
            conversion_codes += [code] * len(inputs)
        changes = [(k, conversion_codes[k]) for k in range(1, len(levels))
                   if conversion_codes[k] != conversion_codes[k - 1]]
        vdd = None
        if changes:
            match = SUPPLY.search(header)
            if not match:
                raise BenchError(f"{name}: header has no .param vdd line for the trim levels")
            vdd = float(match.group(1))

        # print and largest step; `signoff sim ... --at tstep=0.1n` puts the reference in the header
        step_match = STEP_PARAMETER.search(header)
        step = step_match.group(1) if step_match else STEP

        header_path = self.folder / f"{name}.header.spice"
        header_path.write_text(header)
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck(header_path, self.netlist, codes[0], levels,
                                  changes=changes, vdd=vdd, step=step))
        result = simulate(deck_path, self.folder / f"{name}.log")

        # A run with no operating point is repeated once with 1 Tohm from every node to
        # ground, and counted. A held 0.5 pF plate moves by under 0.1 uV in a conversion
        # through it. The row trim_repeats holds the count at zero.
        if result.returncode != 0 and NO_OPERATING_POINT in result.stdout + result.stderr:
            self.repeats += 1
            print(f"{name}: no operating point, repeated with rshunt={RSHUNT}", file=sys.stderr)
            deck_path.write_text(deck(header_path, self.netlist, codes[0], levels, rshunt=RSHUNT,
                                      changes=changes, vdd=vdd, step=step))
            result = simulate(deck_path, self.folder / f"{name}.shunted.log")
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {name} with exit {result.returncode}")

        measured = levels[len(WARMUP):]
        readings = held_readings(name, result.stdout, measured)
        check_trim_lines(name, result.stdout, conversion_codes[len(WARMUP):])
        count = len(inputs)
        return {code: readings[k * count:(k + 1) * count] for k, code in enumerate(codes)}


def held_readings(name, output, inputs, first=None):
    """Held residues of the conversions from first on (after this bench's warm-up by default)."""
    if first is None:
        first = len(WARMUP)
    held = {}
    for line in output.splitlines():
        match = HELD.match(line.strip())
        if match:
            held[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    expected = range(first, first + len(inputs))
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


def check_trim_lines(name, output, codes):
    """Each measured conversion must see the trim lines of its code, a set bit above TRIM_HIGH.

    trim_levels repeats the fixture's own formula for the trim sources, so a change
    there shows up here as a run at the wrong code.
    """
    lines = {}
    for line in output.splitlines():
        match = TRIM_LINES.match(line.strip())
        if match:
            lines[int(match.group(1))] = [float(v) for v in match.group(2).split()]
    for conversion, code in enumerate(codes, start=len(WARMUP)):
        if conversion not in lines:
            raise BenchError(f"{name}: no trim line levels for conversion {conversion}")
        seen = sum(1 << bit for bit, level in enumerate(lines[conversion]) if level > TRIM_HIGH)
        if seen != code:
            raise BenchError(f"{name}: conversion {conversion} ran at code {seen}, not {code}")


def part_netlist(text, plates):
    """The netlist with a 0.8% capacitor added across the capacitors on the given plates."""
    networks = NETWORK.findall(text)
    if len(networks) != 1:
        raise BenchError(f"netlist has {len(networks)} avemdac_capnet subcircuits, expected one")
    network = networks[0]
    words = {word.lower() for line in network.splitlines()
             if line.strip() and not line.lstrip().startswith("*") for word in line.split()}
    lines = []
    for plate in plates:
        summing = SUMMING[plate]
        if plate not in words or summing.lower() not in words:
            raise BenchError(f"avemdac_capnet has no net {plate} or {summing} for the added capacitor")
        lines.append(f"XCpart_{plate} {summing} {plate} cap_cmim w={EXTRA_SIDE} l={EXTRA_SIDE} mm_ok=1")
    body, _, ends = network.rpartition("\n")
    return text.replace(network, "\n".join([body] + lines + [ends]))


def law_readings(conversions, name, header):
    """One run at code 32 and then the law's other codes; the readings and gain of each."""
    codes = [trim.CODE_RESET] + [c for c in trim.LAW_CODES if c != trim.CODE_RESET]
    readings = conversions.run_codes(name, header, codes, trim.LEVELS)
    return readings, {code: trim.fit_gain(readings[code]) for code in codes}


def spans(gains):
    """Gain change at codes 0 and 63 from code 32, in %."""
    return {end: (gains[end] / gains[trim.CODE_RESET] - 1.0) * 100.0
            for end in (0, trim.CODE_MAX)}


def trim_part(conversions, header, corner, prefix=""):
    """Step law, code and verdict at the trimming corner, then the gain at the run's corner.

    Returns the verdict; every figure is printed with the prefix before its name.
    """
    typical = typical_header(header)

    # step law at the trimming corner
    readings, gains = law_readings(conversions, "trim_law", typical)
    law, code = trim.choose_code(gains)
    gain = gains[trim.CODE_RESET]

    # verify at the chosen code; a law code was read already
    if code in readings:
        after = readings[code]
    else:
        after = conversions.run("trim_after", typical, code, trim.LEVELS)
    verdict = trim.verify_code(readings[trim.CODE_RESET], after, gains, trim.CODE_RESET, code, law)

    if corner == "tt":
        held = after
    else:
        held = conversions.run("trim_corner", header, code, trim.LEVELS)
    trimmed = trim.gain_error_pct(trim.fit_gain(held))

    for end, span in spans(gains).items():
        print(f"{prefix}span_code_{end}_pct = {span:.5f}")
    print(f"{prefix}code = {code}")
    print(f"{prefix}untrimmed_pct = {trim.gain_error_pct(gain):.5f}")
    print(f"{prefix}predicted_gain_error_pct = {trim.gain_error_pct(verdict.predicted):.5f}")
    print(f"{prefix}verified_gain_error_pct = {verdict.error_pct:.5f}")
    print(f"{prefix}verify_passed = {int(verdict.passed)}")
    if verdict.reason:
        print(f"{prefix}verify failed: {verdict.reason}", file=sys.stderr)
    print(f"{prefix}gain_error_pct = {trimmed:.5f}")
    return verdict


def trim_parts(folder, netlist, header, corner):
    """Each part trimmed at tt and held at the run's corner; returns their repeats."""
    text = netlist.read_text()
    verdicts = []
    repeats = 0
    for name, plates in PARTS:
        part_folder = folder / name
        part_folder.mkdir(exist_ok=True)
        copy = part_folder / "cells.spice"
        copy.write_text(part_netlist(text, plates))
        conversions = Conversions(part_folder, copy)
        try:
            verdicts.append(trim_part(conversions, header, corner, prefix=f"{name}_"))
        finally:
            repeats += conversions.repeats
    print(f"verify_passed = {int(all(verdict.passed for verdict in verdicts))}")
    return repeats


def corner_spans(conversions, header):
    """Trim range of the design at the run's own corner, against code 32 and against a gain of two."""
    _, gains = law_readings(conversions, "span", header)
    for end, span in spans(gains).items():
        print(f"span_code_{end}_pct = {span:.5f}")
    for end in (0, trim.CODE_MAX):
        print(f"gain_code_{end}_pct = {trim.gain_error_pct(gains[end]):.5f}")


def main(mode="part"):
    corner = os.environ["SIGNOFF_CORNER"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if mode == "parts":
        print(f"repeats = {trim_parts(folder, netlist, header, corner)}")
        return
    conversions = Conversions(folder, netlist)
    try:
        if mode == "span":
            corner_spans(conversions, header)
        elif mode == "part":
            trim_part(conversions, header, corner)
        else:
            raise BenchError(f"unknown mode {mode}; part, parts or span")
    finally:
        print(f"repeats = {conversions.repeats}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (BenchError, trim.TrimError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
