"""Write doc/crossings.md from the runs of `make crossings`."""

import argparse
import dataclasses
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

BENCHES = ["stage", "amp_ac", "stb", "op", "switches", "comparator"]
LOOPS = ["amplify", "booster_n", "booster_p", "amplify_cm", "booster_n_cm", "booster_p_cm"]
CONVERSIONS = 8
UNITS = {"mv": "mV", "v": "V", "mw": "mW", "db": "dB", "deg": "deg", "ns": "ns"}
FULL_SCALE = re.compile(r"swing|fullscale")

# lines of every log
NAMED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
MEASURE_TAIL = re.compile(r"^(at|targ|trig|from|to)\s*=", re.IGNORECASE)
REJECTED = re.compile(r"^operating point rejected\b")
NO_CROSSOVER = re.compile(r"^loop (\w+) never crosses unity gain\b")
TRANSIENT_OP = re.compile(r"Transient op started")
NGSPICE_ERRORS = [
    re.compile(r"^error\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bmeas(ure)?\s+'?[\w.]+'?\s+failed", re.IGNORECASE),
]

# status lines of each deck, with the groups that must read as numbers
STATUS_LINES = {
    "stage": [
        ("conversion ", re.compile(
            r"^conversion (\d+): input (\S+) V, D (\S+) \(ideal (\S+)\), "
            r"residue (\S+) V, error (\S+) mV$"), [2, 3, 4, 5, 6]),
    ],
    "op": [
        ("worst ", re.compile(r"^worst (OTA|booster_n|booster_p) device: (\w+)$"), []),
        ("margin ", re.compile(r"^margin (\w+) (\w+) (\S+) mV$"), [3]),
    ],
    "switches": [
        ("level ", re.compile(
            r"^level (\S+) V: tau Cs (\S+) ns, Cf (\S+) ns, "
            r"trim unit (\S+) ns, group 5 (\S+) ns$"), [1, 2, 3, 4, 5]),
    ],
}


@dataclasses.dataclass
class Figure:
    pattern: str
    low: float | None = None
    high: float | None = None
    above: bool = False
    typical_only: bool = False
    required: bool = True

    def matches(self, name):
        return re.fullmatch(self.pattern, name) is not None

    def has_limit(self):
        return self.low is not None or self.high is not None

    def judged_at(self, corner):
        return self.has_limit() and (not self.typical_only or corner["process"] == "tt")

    def meets(self, value):
        if self.low is not None and (value < self.low or (self.above and value == self.low)):
            return False
        return self.high is None or value <= self.high

    def limit_text(self, unit=""):
        unit = f" {unit}" if unit else ""
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}{unit}"
        elif self.low is not None:
            text = f"{'above' if self.above else 'at least'} {self.low:g}{unit}"
        elif self.high is not None:
            text = f"at most {self.high:g}{unit}"
        else:
            return "printed"
        return f"{text} at tt" if self.typical_only else text


FIGURES = {
    "stage": [
        Figure("residue_error_mv", high=5),
        Figure("wrong_decisions", high=0),
        Figure("power_mw", high=1.5, typical_only=True),
        Figure("dac_step_error_mv"),
        Figure("output_cm_p2_error_mv"),
    ],
    "amp_ac": [
        Figure("op_output_cm_error_mv"),
        Figure("dc_gain_db", low=80),
        Figure("booster_n_gain_db"),
        Figure("booster_p_gain_db"),
        Figure("unboosted_gain_db"),
        Figure(r"\w*(swing|fullscale)\w*_db", low=80, required=False),
        Figure(r"\w*(swing|fullscale)\w*", required=False),
    ],
    "stb": [Figure(f"pm_{loop}_deg", low=60) for loop in LOOPS] + [
        Figure(r"pm_\w+_deg", low=60, required=False),
        Figure("op_output_cm_error_mv"),
    ],
    "op": [
        Figure("vdsat_margin_min_mv", low=0, above=True),
        Figure("booster_n_margin_min_mv", low=0, above=True),
        Figure("booster_p_margin_min_mv", low=0, above=True),
        Figure(r"\w+_margin_min_mv", low=0, above=True, required=False),
        Figure("output_cm_error_mv"),
        Figure("folding_node_v"),
    ],
    "switches": [
        Figure("input_tau_max_ns", high=2),
        Figure("trim_tau_max_ns", high=2),
        Figure("input_tau_spread_ns"),
        Figure("trim_tau_spread_ns"),
        Figure("flip_tau_max_ns"),
        Figure("dac_tau_max_ns"),
    ],
    "comparator": [
        Figure("high_threshold_mv", low=60, high=140),
        Figure("low_threshold_mv", low=-140, high=-60),
        Figure("decision_ns"),
    ],
}

TITLES = {
    "stage": "Stage",
    "amp_ac": "Amplifier gain",
    "stb": "Loop stability",
    "op": "Operating point",
    "switches": "Switches",
    "comparator": "Comparators",
}

NOTES = {
    "stage": "The stage converts eight levels after four warm-up conversions. Power is held to the "
             "specification's limit at the crossings with typical transistors and only printed elsewhere.",
    "amp_ac": "The open-loop gain at 1 Hz counts only where the output common mode lies within 10 mV "
              "of VCM. The booster gains and the gain with the cascode gates held are printed.",
    "stb": "The phase margins come from Tian's method in the amplify configuration and inside each "
           "booster loop.",
    "op": "The margins are vds - vdsat of the worst device of the OTA and of each booster at the "
          "amplify-phase steady state, and each must stay above zero.",
    "switches": "The tracking time constants of the input and trim switches over 0.35 to 0.75 V are "
                "held to 2 ns. The spreads and the amplify-phase time constants are printed.",
    "comparator": "The thresholds come from a bisection with the real references, and the decision "
                  "time from a 5 mV overdrive.",
}


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    sample: int | None
    values: dict = dataclasses.field(default_factory=dict)
    failures: list = dataclasses.field(default_factory=list)
    worst_devices: dict = dataclasses.field(default_factory=dict)
    conversions: int = 0

    @property
    def where(self):
        return self.corner if self.sample is None else f"{self.corner} seed {self.sample}"


@dataclasses.dataclass
class Job:
    config: str
    bench: str
    corner: str
    samples: int
    folder: pathlib.Path
    runs: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)
    cpu_s: float | None = None


def figure_for(bench, name):
    for figure in FIGURES[bench]:
        if figure.matches(name):
            return figure
    return None


def unit_of(name):
    return UNITS.get(name.rsplit("_", 1)[-1], "")


def read_number(text):
    tokens = text.split()
    if not tokens or (len(tokens) > 1 and not MEASURE_TAIL.match(" ".join(tokens[1:]))):
        return None
    try:
        value = float(tokens[0])
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_status_line(run, line, where):
    """Read a deck's own status line, and return False for any other line."""
    for start, pattern, groups in STATUS_LINES.get(run.bench, []):
        if not line.startswith(start):
            continue
        match = pattern.match(line)
        if not match or any(read_number(match.group(index)) is None for index in groups):
            run.failures.append(f"unreadable line '{line}' ({where})")
        elif start == "worst ":
            run.worst_devices[match.group(1)] = match.group(2)
        elif start == "conversion ":
            run.conversions += 1
        return True
    return False


def read_log(run, path):
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        where = f"run.log line {index}"
        if any(pattern.search(line) for pattern in NGSPICE_ERRORS):
            run.failures.append(f"ngspice: {line} ({where})")
        elif TRANSIENT_OP.search(line):
            run.failures.append(f"no DC operating point, ngspice fell back to a transient one ({where})")
        elif REJECTED.match(line):
            run.failures.append(f"{line} ({where})")
        elif NO_CROSSOVER.match(line):
            run.failures.append(f"{line} ({where})")
        elif not read_status_line(run, line, where):
            named = NAMED.match(line)
            if named:
                value = read_number(named.group(2))
                if value is None:
                    run.failures.append(f"unreadable figure '{line}' ({where})")
                else:
                    run.values.setdefault(named.group(1), []).append(value)

    if run.bench == "stage" and run.conversions != CONVERSIONS:
        run.failures.append(f"{run.conversions} conversion lines where {CONVERSIONS} were expected")


def read_job(line, runs_folder):
    config, bench, corner, samples = line.split()
    if bench not in FIGURES:
        raise SystemExit(f"crossings_report: no figures known for bench {bench}")
    name = f"{bench}.{corner}" + (".samples" if int(samples) else "")
    job = Job(config, bench, corner, int(samples), runs_folder / name)

    status_file = job.folder / "status"
    status = status_file.read_text().strip() if status_file.is_file() else "missing"
    if status != "0":
        output = job.folder / "stdout.log"
        last = output.read_text(errors="replace").strip().splitlines()[-1:] if output.is_file() else []
        said = f", last line '{last[0]}'" if last else ""
        job.failures.append(f"signoff sim exit status {status}{said}")

    timing = job.folder / "time"
    fields = timing.read_text().split() if timing.is_file() else []
    try:
        job.cpu_s = float(fields[0]) + float(fields[1])
    except (IndexError, ValueError):
        job.failures.append("no CPU time recorded")

    spec = job.folder / "signoff" / "spec" / bench
    if job.samples:
        job.runs = [Run(bench, corner, index) for index in range(1, job.samples + 1)]
        folders = [spec / f"{corner}_sample_{index}" for index in range(1, job.samples + 1)]
    else:
        job.runs = [Run(bench, corner, None)]
        folders = [spec / corner]
    for run, folder in zip(job.runs, folders):
        log = folder / "run.log"
        if log.is_file():
            read_log(run, log)
        else:
            run.failures.append(f"no run.log in {folder.relative_to(runs_folder)}")
    return job


def judge(runs, corners):
    """Every miss and failure of one bench's runs, as (bench, where, figure, value or failure, limit).

    A figure that any run of the bench printed is expected from all of them, so a figure
    lost at one crossing shows up even where the deck names it only at run time.
    """
    misses = []
    printed = []
    for run in runs:
        printed += [name for name in run.values if figure_for(run.bench, name) and name not in printed]
    for run in runs:
        misses += [(run.bench, run.where, "", failure, "") for failure in run.failures]
        required = [figure.pattern for figure in FIGURES[run.bench] if figure.required]
        for name in required + [name for name in printed if name not in required]:
            figure = figure_for(run.bench, name)
            limit = figure.limit_text(unit_of(name))
            values = run.values.get(name, [])
            if len(values) > 1:
                misses.append((run.bench, run.where, name, f"printed {len(values)} times", limit))
            elif not values and not run.failures:
                misses.append((run.bench, run.where, name, "not printed", limit))
            elif values and figure.judged_at(corners[run.corner]) and not figure.meets(values[0]):
                misses.append((run.bench, run.where, name, number(values[0]), limit))
    return misses


def listing(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def number(value):
    return f"{value:.4g}"


def cell(run, name, misses):
    values = run.values.get(name, [])
    if not values:
        return "none"
    if len(values) > 1:
        return "repeated"
    if any(miss[:3] == (run.bench, run.where, name) for miss in misses):
        return f"**{number(values[0])}** missed"
    return number(values[0])


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def heading(name):
    unit = unit_of(name)
    return f"{name} ({unit})" if unit else name


def read_corners(configs):
    corners = {}
    for config in configs:
        pending = [ROOT / config]
        while pending:
            data = tomllib.loads(pending.pop().read_text())
            for corner in data.get("corner", []):
                corners.setdefault(corner["name"], corner)
            if "include" in data:
                pending.append(ROOT / data["include"])
    return corners


def passives(corner):
    kinds = {corner.get(part, "typical") for part in ("res", "cap", "hbt")}
    if len(kinds) == 1:
        return kinds.pop()
    return ", ".join(f"{part} {corner.get(part, 'typical')}" for part in ("res", "cap", "hbt"))


def nominal_runs(jobs, bench):
    return [run for job in jobs if job.bench == bench and not job.samples for run in job.runs]


def figure_table(bench, runs, names, misses):
    figures = [figure_for(bench, name) for name in names]
    rows = [["limit"] + [figure.limit_text() for figure in figures]]
    rows += [[run.where] + [cell(run, name, misses) for name in names] for run in runs]
    return table(["Crossing"] + [heading(name) for name in names], rows)


def bench_section(bench, jobs, misses):
    runs = nominal_runs(jobs, bench)
    names = [figure.pattern for figure in FIGURES[bench] if figure.required]
    for run in runs:
        names += [name for name in run.values if figure_for(bench, name) and name not in names]
    if bench != "amp_ac":
        return figure_table(bench, runs, names, misses)

    lines = figure_table(bench, runs, [name for name in names if not FULL_SCALE.search(name)], misses)
    full_scale = [name for name in names if FULL_SCALE.search(name)]
    lines += ["", "### Full-scale gain", ""]
    if full_scale:
        lines += [
            "These figures hold the outputs apart, about 0.2 V from VCM each way, and each gain is held "
            "to 80 dB like the balanced one.",
            "",
        ]
        lines += figure_table(bench, runs, full_scale, misses)
    else:
        lines.append("The bench printed no figure for the swing or the full scale.")
    return lines


def worst_device_table(jobs):
    runs = nominal_runs(jobs, "op")
    blocks = []
    for run in runs:
        blocks += [block for block in run.worst_devices if block not in blocks]
    rows = [[run.where] + [run.worst_devices.get(block, "none") for block in blocks] for run in runs]
    return table(["Crossing"] + [f"worst {block} device" for block in blocks], rows)


def seeds_table(jobs, misses):
    sample_jobs = [job for job in jobs if job.samples]
    names = [figure.pattern for figure in FIGURES["comparator"] if figure.required]
    header = ["Seed"] + [f"{job.corner} {heading(name)}" for job in sample_jobs for name in names]
    rows = [["limit"] + [figure_for("comparator", name).limit_text() for job in sample_jobs for name in names]]
    for index in range(max(job.samples for job in sample_jobs)):
        row = [str(index + 1)]
        for job in sample_jobs:
            run = job.runs[index] if index < len(job.runs) else None
            row += [cell(run, name, misses) if run else "none" for name in names]
        rows.append(row)
    return table(header, rows)


def time_section(jobs, wall_s):
    crossings = []
    for job in jobs:
        if not job.samples and job.corner not in crossings:
            crossings.append(job.corner)
    rows = []
    for bench in BENCHES:
        row = [bench]
        for corner in crossings:
            found = [job for job in jobs if (job.bench, job.corner, job.samples) == (bench, corner, 0)]
            row.append(f"{found[0].cpu_s:.0f}" if found and found[0].cpu_s is not None else "none")
        rows.append(row)

    seeds = [f"{job.cpu_s:.0f} s at {job.corner}" for job in jobs if job.samples and job.cpu_s is not None]
    total = sum(job.cpu_s or 0 for job in jobs)
    text = ""
    if seeds:
        text = f"The comparator's eight seeds took {listing(seeds)}. "
    text += (f"The {len(jobs)} calls of `signoff sim` took {total / 60:.0f} CPU minutes in all and "
             f"{wall_s / 60:.0f} minutes of wall time, with at most four running at once. Each figure "
             "includes about one second for the start of `signoff sim` itself.")
    return table(["Bench"] + crossings, rows) + ["", text]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="output folder of `make crossings`")
    parser.add_argument("output", help="the Markdown file to write")
    args = parser.parse_args(argv)
    runs_folder = pathlib.Path(args.runs)

    for needed in ("jobs", "commit", "changes", "started", "finished"):
        if not (runs_folder / needed).is_file():
            raise SystemExit(f"crossings_report: {runs_folder / needed} is missing")
    job_lines = [line for line in (runs_folder / "jobs").read_text().splitlines() if line.strip()]
    jobs = [read_job(line, runs_folder) for line in job_lines]
    corners = read_corners(sorted({job.config for job in jobs}))
    commit = (runs_folder / "commit").read_text().strip()
    changes = [line[3:] for line in (runs_folder / "changes").read_text().splitlines() if line.strip()]
    wall_s = float((runs_folder / "finished").read_text()) - float((runs_folder / "started").read_text())

    # failed calls first, then each bench's runs together
    misses = []
    for job in jobs:
        where = f"{job.corner}, {job.samples} seeds" if job.samples else job.corner
        misses += [(job.bench, where, "", failure, "") for failure in job.failures]
    for bench in BENCHES:
        misses += judge([run for job in jobs if job.bench == bench for run in job.runs], corners)

    crossings = [job.corner for job in jobs if job.bench == "stage" and not job.samples]
    sampled = [job.corner for job in jobs if job.samples]
    if changes:
        tree = f"with uncommitted changes in {len(changes)} tracked files ({', '.join(changes)})"
    else:
        tree = "with no uncommitted change"
    out = [
        "# Crossing runs",
        "",
        f"Generated by sim/crossings_report.py from the runs of `make crossings` on commit {commit}, "
        f"{tree}. Do not edit by hand.",
        "",
        "The stage meets its rows at the three signoff corners. These runs take each block's shortest "
        "bench to the crossings that the specification's ranges of process, supply and temperature "
        "allow, and set the passives against the transistors. Every figure is from the schematic, the "
        "amplifier core included. Each bench ran once at each crossing through "
        "`signoff sim sim/crossings.toml`, on one ngspice thread.",
        "",
    ]
    if sampled:
        out += [
            f"The comparator bench also ran at eight mismatch seeds at {listing(sampled)}. These are "
            "typical and the two crossings at either end of the comparator pairs' inversion level, and "
            "the seeds at tt come from the project's own configuration.",
            "",
        ]
    rows = []
    for name in crossings + [name for name in sampled if name not in crossings]:
        corner = corners[name]
        rows.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives(corner)])
    out += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"], rows)

    out += ["", "## Misses and failures", ""]
    if misses:
        out += [
            "Every run that crashed, found no operating point or printed a line that could not be read "
            "is listed here, and so is every figure that missed its limit.",
            "",
        ]
        out += table(["Bench", "Where", "Figure", "Value or failure", "Limit"],
                     [[text.replace("|", "/") for text in miss] for miss in misses])
    else:
        out.append("Every run finished, and every figure met its limit.")

    for bench in BENCHES:
        out += ["", f"## {TITLES[bench]}", "", NOTES[bench], ""]
        out += bench_section(bench, jobs, misses)
        if bench == "op":
            out += [""] + worst_device_table(jobs)
        if bench == "comparator" and sampled:
            out += ["", "Each mismatch seed is held to the same limits.", ""]
            out += seeds_table(jobs, misses)

    out += ["", "## Run time", "", "The table gives the CPU seconds of each call, user and system together.", ""]
    out += time_section(jobs, wall_s)
    pathlib.Path(args.output).write_text("\n".join(out) + "\n")

    for miss in misses:
        print("crossings: " + ", ".join(text for text in miss if text))
    print(f"crossings: {len(jobs)} calls of signoff sim, {len(misses)} misses and failures, in {args.output}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
