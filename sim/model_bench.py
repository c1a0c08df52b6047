"""model bench: avemdac_model's parameters from block runs, and its residue against the transistors."""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

from avemdac import trim
from sim import trim_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "avemdac_model.sv"
LEVELS_TB = ROOT / "model" / "avemdac_levels_tb.sv"
VREF = 0.4
THRESHOLD = VREF / 4

# One run of 16 levels a code. The step law is read at codes 0, 32 and 63, so
# the other three codes check the model's trim term between its readings.
LEVEL_CODES = (32, 16, 40, 56)
WARMUP = (0.39, -0.39, 0.39, -0.39)
PERIOD_NS = 100.0
HOLD_NS = 97.5
LEVEL_STEP = "1n"
WORKERS = 4
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
TRACKING_TAU = re.compile(r"^tracking_tau ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$")
STAGE_CONVERSION = re.compile(
    r"^conversion \d+: input ([-+0-9.eE]+) V, D (-?\d+) \(ideal (-?\d+)\), residue ([-+0-9.eE]+) V")
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n", re.M | re.S | re.I)
END = re.compile(r"^\.end\s*$", re.M | re.I)


class BenchError(RuntimeError):
    pass


# levels

def levels(span=0.39, guard=0.02, counts=(25, 14, 25)):
    """Evenly spaced levels on the three segments, each at least guard from a threshold.

    A level near a threshold gives a residue that depends on which way the
    comparator falls, a difference of Vref that the back end corrects and this
    comparison cannot. In the stage the comparators tripped inside +-93.75 mV,
    about 5 mV nearer zero than in their own bench, so we keep 20 mV away.
    """
    segments = [(-span, -THRESHOLD - guard), (-THRESHOLD + guard, THRESHOLD - guard),
                (THRESHOLD + guard, span)]
    found = []
    for (low, high), count in zip(segments, counts):
        found += [round(low + (high - low) * k / (count - 1), 6) for k in range(count)]
    return found


def interleave(items, parts):
    """Every parts-th item, so that each share spans full scale."""
    return [items[k::parts] for k in range(parts)]


# log reading

def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{run}: no {', '.join(missing)} in its output")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{run}: {', '.join(bad)} is not a finite number")
    return [found[name] for name in names]


def tracking_taus(text):
    """(differential input in V, tracking time constant in ns) for each level of the sweep."""
    points = []
    for line in text.splitlines():
        match = TRACKING_TAU.match(line.strip())
        if match:
            level, tau = float(match.group(1)), float(match.group(2))
            points.append((round(2 * (level - 0.55), 6), tau))
    if len(points) < 3:
        raise BenchError(f"tracking: {len(points)} time constants, need three or more")
    return points


def stage_conversions(text):
    """(input, decision, residue) of each conversion that the stage bench printed."""
    rows = []
    for line in text.splitlines():
        match = STAGE_CONVERSION.match(line.strip())
        if match:
            rows.append((float(match.group(1)), int(match.group(2)), float(match.group(4))))
    if not rows:
        raise BenchError("stage: no conversion lines in its output")
    return rows


# derivations

def capacitor_law(gains, open_loop_db):
    """Cf/Cs against code, k0 + c (k1 + c k2), through the three read gains with the finite gain taken out."""
    a = 10 ** (open_loop_db / 20)
    codes = sorted(gains)
    if len(codes) != 3:
        raise BenchError(f"step law needs three codes, got {codes}")
    ratios = []
    for code in codes:
        gain = gains[code]
        ideal = gain / (1 - gain / a)
        ratios.append(1 / (ideal - 1))
    (c0, r0), (c1, r1), (c2, r2) = zip(codes, ratios)
    slope01 = (r1 - r0) / (c1 - c0)
    slope12 = (r2 - r1) / (c2 - c1)
    k2 = (slope12 - slope01) / (c2 - c0)
    k1 = slope01 - k2 * (c0 + c1)
    k0 = r0 - c0 * (k1 + c0 * k2)
    return k0, k1, k2


def cs_over_cf(law, code):
    k0, k1, k2 = law
    return 1 / (k0 + code * (k1 + code * k2))


def closed_loop(ratio, open_loop_db):
    """Input gain and DAC gain of the amplify phase for a Cs/Cf ratio."""
    a = 10 ** (open_loop_db / 20)
    loss = 1 + (1 + ratio) / a
    return (1 + ratio) / loss, ratio / loss


def dac_reference_error(dac_step_error, conversions, gain, dac_gain):
    """The DAC reference less VREF, from the stage bench's DAC step error.

    The stage bench takes half the difference of the mean residue errors at D = +1
    and D = -1 against 2 Vin - D VREF, so its figure also carries the gain error
    at the mean input of those levels. We take that part out with the read gain.
    """
    outer = [abs(vin) for vin, decision, _ in conversions if decision != 0]
    if not outer:
        raise BenchError("stage: no conversion at D = +1 or -1")
    mean_input = sum(outer) / len(outer)
    return (VREF + (gain - 2) * mean_input - dac_step_error) / dac_gain - VREF


def residue_offset(readings, gain, dac_gain, vref):
    """Mean residue less the model's own at D = +1, over the step law's readings."""
    offsets = [r.residue - (gain * r.vin - dac_gain * vref) for r in readings]
    return sum(offsets) / len(offsets)


def tau_fit(points):
    """Quadratic tau0 + tau1 v + tau2 v^2 through the tracking time constants, least squares."""
    sums = [sum(v ** k for v, _ in points) for k in range(5)]
    rhs = [sum(tau * v ** k for v, tau in points) for k in range(3)]
    matrix = [[sums[i + j] for j in range(3)] for i in range(3)]
    return solve3(matrix, rhs)


def solve3(matrix, rhs):
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(matrix)
    if abs(whole) < 1e-30:
        raise BenchError("tracking: time constants do not define a quadratic")
    solution = []
    for column in range(3):
        replaced = [row[:column] + [value] + row[column + 1:] for row, value in zip(matrix, rhs)]
        solution.append(det(replaced) / whole)
    return solution


def step_response(text):
    """Slew rate (V/ns) and settling time constant (ns) from the step run's figures."""
    slew, early, late = need(figures(text), ["step_slew_v_per_ns", "step_t10_ns", "step_t1_ns"],
                             "step")
    if slew <= 0 or late <= early:
        raise BenchError(f"step: slew {slew} V/ns, 10% at {early} ns, 1% at {late} ns")
    return slew, (late - early) / math.log(10)


# decks

def circuit(deck_path):
    """A bench deck's circuit without its title, control block and .end, to include elsewhere."""
    text = pathlib.Path(deck_path).read_text()
    text = CONTROL.sub("", text)
    return END.sub("", text)


def write_deck(folder, name, header, netlist, body):
    """Header and netlist first, so that their cells win over the copies a bench includes."""
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f"* model bench: {name}", f".include {header}",
                               f".include {netlist}", body, ".end", ""]))
    return path


def whole_deck(deck):
    return f".include {ROOT / 'sim' / deck}"


def tracking_deck(folder):
    (folder / "tracking_circuit.sp").write_text(circuit(ROOT / "sim" / "tracking.sp"))
    return "\n".join([
        f".include {folder / 'tracking_circuit.sp'}",
        ".control",
        "set num_threads=1",
        "foreach level 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75",
        "  let vin_level = 2 * ($level - 0.55)",
        "  alter vin dc = $&vin_level",
        "  op",
        "  ac lin 1 1meg 1meg",
        "  let charge = v(xcapnet.bsp) + v(xcapnet.bfp) - 2 * v(xp)",
        "  let tau_ns = real(ph(v(inp_src) / charge) / (2 * pi * 1e6)) * 1e9",
        '  echo "tracking_tau $level $&tau_ns"',
        "end",
        ".endc",
    ])


def comparator_deck(folder, steps=9, window=0.02):
    """Bisection on each comparator's first decision within window of its nominal threshold."""
    (folder / "comparator_circuit.sp").write_text(circuit(ROOT / "sim" / "comparator.sp"))
    return "\n".join([
        f".include {folder / 'comparator_circuit.sp'}",
        ".control",
        "set num_threads=1",
        "save dh dl vdd",
        f"set highlow = {THRESHOLD - window}",
        f"set highhigh = {THRESHOLD + window}",
        f"set lowlow = {-THRESHOLD - window}",
        f"set lowhigh = {-THRESHOLD + window}",
        f"repeat {steps}",
        "  let highmid = ($highlow + $highhigh) / 2",
        "  let lowmid = ($lowlow + $lowhigh) / 2",
        "  alterparam highdiff1 = $&highmid",
        "  alterparam lowdiff1 = $&lowmid",
        "  reset",
        "  tran 20p 50n",
        "  meas tran supply find v(vdd) at=49n",
        "  meas tran qhigh find v(dh) at=49n",
        "  meas tran qlow find v(dl) at=49n",
        "  if qhigh > supply / 2",
        '    set highhigh = "$&highmid"',
        "  else",
        '    set highlow = "$&highmid"',
        "  end",
        "  if qlow > supply / 2",
        '    set lowhigh = "$&lowmid"',
        "  else",
        '    set lowlow = "$&lowmid"',
        "  end",
        "  destroy all",
        "end",
        "let high_threshold = ($highlow + $highhigh) / 2",
        "let low_threshold = ($lowlow + $lowhigh) / 2",
        "let bracket = $highhigh - $highlow",
        'echo "high_threshold = $&high_threshold"',
        'echo "low_threshold = $&low_threshold"',
        'echo "threshold_bracket = $&bracket"',
        ".endc",
    ])


def step_deck():
    """The stage's amplify phase for a full-scale residue, from the output common mode to 0.38 V."""
    all_levels = list(WARMUP) + [0.39]
    start = len(WARMUP) * PERIOD_NS + 48.5
    stop = len(WARMUP) * PERIOD_NS + 97.0
    return "\n".join([
        f".include {ROOT / 'sim' / 'fixture.sp'}",
        f".include {ROOT / 'design' / 'avemdac.sp'}",
        "vdd vdd 0 {vdd}",
        trim_bench.input_source(all_levels),
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn)",
        f"tran 0.2n {len(all_levels) * PERIOD_NS:.0f}n {start - 1:.1f}n",
        "let vd = v(outp) - v(outn)",
        f"meas tran first find vd at={start:.1f}n",
        f"meas tran final find vd at={stop:.1f}n",
        "let size = abs(final - first)",
        "let error = abs(vd - final) / size",
        "let rate = abs(deriv(vd))",
        f"meas tran slope max rate from={start + 0.5:.1f}n to={stop:.1f}n",
        f"meas tran t10 when error=0.1 fall=last from={start:.1f}n to={stop:.1f}n",
        f"meas tran t1 when error=0.01 fall=last from={start:.1f}n to={stop:.1f}n",
        "let step_slew_v_per_ns = slope * 1e-9",
        f"let step_t10_ns = t10 * 1e9 - {start:.1f}",
        f"let step_t1_ns = t1 * 1e9 - {start:.1f}",
        "let step_size_v = final - first",
        'echo "step_slew_v_per_ns = $&step_slew_v_per_ns"',
        'echo "step_t10_ns = $&step_t10_ns"',
        'echo "step_t1_ns = $&step_t1_ns"',
        'echo "step_size_v = $&step_size_v"',
        ".endc",
    ])


def levels_deck(run_levels, code):
    """The stage over warm-up and levels at one code, held residue at 97.5 ns of each conversion."""
    all_levels = list(WARMUP) + list(run_levels)
    stop = len(all_levels) * PERIOD_NS
    lines = [
        f".include {ROOT / 'sim' / 'fixture.sp'}",
        f".include {ROOT / 'design' / 'avemdac.sp'}",
        f".param code={code}",
        "vdd vdd 0 {vdd}",
        trim_bench.input_source(all_levels),
        ".control",
        "set num_threads=1",
        "save v(vin) v(ltp) v(lbp) v(ltn) v(lbn)",
        f"tran {LEVEL_STEP} {stop:.0f}n",
        "let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)",
    ]
    for conversion in range(len(WARMUP), len(all_levels)):
        at = conversion * PERIOD_NS + HOLD_NS
        lines += [
            f"meas tran level find v(vin) at={at:.1f}n",
            f"meas tran residue find held at={at:.1f}n",
            f'echo "held {conversion} $&level $&residue"',
        ]
    lines.append(".endc")
    return "\n".join(lines)


def held_residues(name, text, run_levels):
    return [r.residue for r in trim_bench.held_readings(name, text, list(run_levels), first=len(WARMUP))]


# runs

def prepare(folder):
    """Links to sim/ and design/, which the included benches name relative to the run folder."""
    for name in ("sim", "design"):
        link = folder / name
        if not link.exists():
            link.symlink_to(ROOT / name)


def ngspice(deck_path):
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    deck_path.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck_path.name} with exit {result.returncode}")
    return text


def trim_law(folder, header_text, netlist):
    """Held residues at the trim procedure's two levels at codes 32, 0 and 63, in one stage run."""
    conversions = trim_bench.Conversions(folder, netlist)
    codes = [trim.CODE_RESET] + [c for c in trim.LAW_CODES if c != trim.CODE_RESET]
    readings = conversions.run_codes("model_law", header_text, codes, trim.LEVELS)
    if conversions.repeats:
        raise BenchError("step law: the stage found no operating point without the shunt")
    return readings


class Runs:
    """The block runs, started together on WORKERS single-thread ngspice processes."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def deck(self, name, body):
        return write_deck(self.folder, name, self.header, self.netlist, body)

    def parameter_jobs(self, pool):
        return {
            "amp_ac": pool.submit(ngspice, self.deck("amp_ac", whole_deck("amp_ac.sp"))),
            "noise": pool.submit(ngspice, self.deck("noise", whole_deck("noise.sp"))),
            "stage": pool.submit(ngspice, self.deck("stage", whole_deck("stage.sp"))),
            "tracking": pool.submit(ngspice, self.deck("tracking", tracking_deck(self.folder))),
            "comparator": pool.submit(ngspice, self.deck("comparator",
                                                         comparator_deck(self.folder))),
            "step": pool.submit(ngspice, self.deck("step", step_deck())),
            "law": pool.submit(trim_law, self.folder, self.header.read_text(), self.netlist),
        }


def derive(results):
    """Model parameters and the run that each came from."""
    amp = figures(results["amp_ac"])
    gain_db, fullscale_db = need(amp, ["dc_gain_db", "dc_gain_fullscale_db"], "amp_ac")

    readings = results["law"]
    gains = {code: trim.fit_gain(readings[code]) for code in readings}
    law = capacitor_law(gains, gain_db)
    gain, dac_gain = closed_loop(cs_over_cf(law, trim.CODE_RESET), gain_db)

    stage = results["stage"]
    (dac_step_mv,) = need(figures(stage), ["dac_step_error_mv"], "stage")
    vref_error = dac_reference_error(dac_step_mv / 1000, stage_conversions(stage), gain, dac_gain)
    offset = residue_offset(readings[trim.CODE_RESET], gain, dac_gain, VREF + vref_error)

    slew, settle_tau = step_response(results["step"])
    tau0, tau1, tau2 = tau_fit(tracking_taus(results["tracking"]))
    (noise_uv,) = need(figures(results["noise"]), ["input_noise_uv"], "noise")
    high, low = need(figures(results["comparator"]), ["high_threshold", "low_threshold"],
                     "comparator")

    return [
        ("gain_db_balanced", gain_db, "dB", "amp_ac, 1 Hz gain, balanced outputs"),
        ("gain_db_fullscale", fullscale_db, "dB", "amp_ac, 1 Hz gain, outputs 0.2 V from VCM"),
        ("cf_over_cs_0", law[0], "", "stage step law, gains at codes 0, 32, 63"),
        ("cf_over_cs_1", law[1], "", "stage step law"),
        ("cf_over_cs_2", law[2], "", "stage step law"),
        ("vref_error", vref_error, "V", "stage bench DAC step error, less its gain error"),
        ("residue_offset", offset, "V", "stage step law, code 32 readings"),
        ("slew_v_per_ns", slew, "V/ns", "stage, amplify phase of a 0.38 V residue"),
        ("settle_tau_ns", settle_tau, "ns", "stage, amplify phase, 10% to 1% of the step"),
        ("track_tau_0", tau0, "ns", "capnet and drive in P1, tau at 0.35 to 0.75 V"),
        ("track_tau_1", tau1, "ns/V", "capnet and drive in P1"),
        ("track_tau_2", tau2, "ns/V^2", "capnet and drive in P1"),
        ("noise_rms", noise_uv * 1e-6, "V", "noise bench, sampling and amplify .noise"),
        ("offset_high", high - THRESHOLD, "V", "comparator bisection, high comparator"),
        ("offset_low", low + THRESHOLD, "V", "comparator bisection, low comparator"),
    ]


def write_parameters(path, parameters, corner):
    lines = [f"# avemdac_model parameters at {corner}, generated by sim/model_bench.py"]
    for name, value, unit, source in parameters:
        lines.append(f"# {name}: {source}" + (f", in {unit}" if unit else ""))
        lines.append(f"{name} {value:.12g}")
    path.write_text("\n".join(lines) + "\n")


def print_parameters(parameters):
    scale = {"V": (1e3, "mv")}
    for name, value, unit, _ in parameters:
        factor, suffix = scale.get(unit, (1, ""))
        label = f"param_{name}" + (f"_{suffix}" if suffix and not name.endswith(suffix) else "")
        print(f"{label} = {value * factor:.6g}")


def model_residues(folder, parameters_path, conversions, noiseless=True):
    """The model over (level, code) pairs in Icarus; returns (residue, dh, dl) of each."""
    levels_path = folder / "model_levels.txt"
    levels_path.write_text("".join(f"{level} {code}\n" for level, code in conversions))
    binary = folder / "model_levels.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(LEVELS_TB)],
                   check=True, capture_output=True, text=True)
    command = ["vvp", "-n", str(binary), f"+avemdac_params={parameters_path}",
               f"+levels={levels_path}"]
    if noiseless:
        command.append("+avemdac_noiseless")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_levels.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed with exit {result.returncode}")
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == "held":
            rows[int(fields[1])] = (float(fields[3]), int(fields[4]), int(fields[5]))
    if sorted(rows) != list(range(len(conversions))):
        raise BenchError(f"model printed {len(rows)} of {len(conversions)} conversions")
    return [rows[k] for k in range(len(conversions))]


def agreement_mv(model, transistor):
    if len(model) != len(transistor) or not model:
        raise BenchError(f"{len(model)} model residues against {len(transistor)} transistor ones")
    return max(abs(m - t) for m, t in zip(model, transistor)) * 1000


def publish_parameters(folder, results, corner):
    """Parameters from the block runs, written into the run folder and printed; returns the file."""
    parameters = derive(results)
    path = folder / "avemdac_model.params"
    write_parameters(path, parameters, corner)
    print_parameters(parameters)
    return path


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    prepare(folder)
    runs = Runs(folder, header, netlist)
    shares = interleave(levels(), len(LEVEL_CODES))

    # block runs and the transistor levels share the workers
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = runs.parameter_jobs(pool)
        level_jobs = []
        for code, run_levels in zip(LEVEL_CODES, shares):
            deck_path = runs.deck(f"levels_code_{code}", levels_deck(run_levels, code))
            level_jobs.append((code, run_levels, pool.submit(ngspice, deck_path)))
        results = {name: job.result() for name, job in jobs.items()}
        conversions, transistor = [], []
        for code, run_levels, job in level_jobs:
            conversions += [(level, code) for level in run_levels]
            transistor += held_residues(f"levels_code_{code}", job.result(), run_levels)

    parameters_path = publish_parameters(folder, results, corner)

    model = model_residues(folder, parameters_path, conversions)
    for (level, code), (residue, dh, dl), held in zip(conversions, model, transistor):
        print(f"level {level:+.6f} V code {code}: model {residue:+.6f} V (dh {dh}, dl {dl}), "
              f"transistors {held:+.6f} V, difference {(residue - held) * 1e6:+.1f} uV",
              file=sys.stderr)
    print(f"agreement_mv = {agreement_mv([m[0] for m in model], transistor):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim_bench.BenchError, trim.TrimError, KeyError, OSError,
            subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
