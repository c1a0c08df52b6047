"""Compare each transient bench at its deck's step with a 0.1 ns run, and write doc/time-steps.md."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

CONFIG = "signoff/avemdac.toml"
REFERENCE = "0.1n"
WORKERS = 3
SLOW_CORNER = "slow_cold"
SLOW_BENCHES = 2
FOLDER = pathlib.Path("build/steps")
DOC = pathlib.Path("doc/time-steps.md")
DEFAULT = re.compile(r"^\.param tstep=(\S+)\s*$", re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$", re.I)
TIMES = re.compile(r"^cpu ([0-9.]+) ([0-9.]+) wall ([0-9.]+)\s*$", re.M)

# Figures compared against 1% of a limit. The DAC step error is a part of the
# residue error, so it takes the residue's limit. A bound of None prints the
# difference without judging it, and a bound of 0 asks for the same count.
RESIDUE_MV = 5.0
BENCHES = {
    "stage": [
        ("residue_error_mv", "mV", 0.01 * RESIDUE_MV),
        ("dac_step_error_mv", "mV", 0.01 * RESIDUE_MV),
        ("output_cm_p2_error_mv", "mV", None),
        ("power_mw", "mW", 0.01 * 1.5),
        ("wrong_decisions", "", 0),
    ],
    "startup": [
        ("residue_error_mv", "mV", 0.01 * RESIDUE_MV),
    ],
    "settling": [
        ("error_mv", "mV", 0.01 * 0.5),
    ],
    "psrr": [
        ("rejection_db", "dB", 0.01 * 50),
    ],
    "power_down": [
        ("down_current_ua", "uA", 0.01 * 1),
        ("wake_conversions", "", 0),
    ],
    "tracking": [
        ("h3_dbc", "dBc", 0.01 * 70),
        ("h3_raw_dbc", "dBc", 0.01 * 70),
        ("tau_max_ns", "ns", 0.01 * 2),
        ("tau_spread_ns", "ns", 0.01 * 0.2),
    ],
}


# Decks that keep 0.1 ns are still compared with the step that was tried, to show why
CANDIDATES = {"tracking": "0.5n"}
NOTES = {
    "tracking": "The deck keeps 0.1 ns. Its transient already runs with a largest step of 1 ns, "
                "so a coarser print step saves little, and the print step is also the grid from "
                "which the deck reads the held charge at 45.7 ns, which a 0.5 ns grid moves to 45.5 ns.",
}


class Run:
    """One signoff sim of one bench at one corner and step, with its figures and CPU time."""

    def __init__(self, bench, corner, step, folder):
        self.bench = bench
        self.corner = corner
        self.step = step
        self.folder = folder / f"{bench}-{corner}-{step}"
        self.figures = {}
        self.cpu_s = None
        self.failure = None
        self.deck = None

    def execute(self, reuse=False):
        self.folder.parent.mkdir(parents=True, exist_ok=True)
        timing = self.folder.parent / f"{self.folder.name}.time"
        finished = timing.exists() and TIMES.search(timing.read_text())
        if not (reuse and finished):
            command = [
                "/usr/bin/time", "-f", "cpu %U %S wall %e", "-o", str(timing),
                "signoff", "sim", CONFIG, self.bench, "-j", "1", "--samples", "0",
                "--corner", self.corner, "--at", f"tstep={self.step}", "--out", str(self.folder),
            ]
            result = subprocess.run(command, capture_output=True, text=True)
            (self.folder.parent / f"{self.folder.name}.stdout").write_text(result.stdout + result.stderr)

        # GNU time puts a failed command's exit status above its figures
        report = timing.read_text() if timing.exists() else ""
        match = TIMES.search(report)
        if match:
            self.cpu_s = float(match.group(1)) + float(match.group(2))
        if not match or "exited with non-zero status" in report:
            self.failure = "signoff sim failed or was not timed"
            return self
        # a post step prints its figures to post.log beside the deck's run.log
        runs = sorted(self.folder.glob(f"spec/{self.bench}/{self.corner}*/run.log"))
        if len(runs) != 1:
            self.failure = f"{len(runs)} run logs where one was expected"
            return self
        self.deck = runs[0].parent
        for log in (runs[0], runs[0].with_name("post.log")):
            if log.exists():
                self.figures.update(read_figures(log.read_text()))
        missing = [name for name, _, _ in BENCHES[self.bench] if name not in self.figures]
        if missing:
            self.failure = "no figure " + ", ".join(missing)
        return self


def read_figures(text):
    """Last value printed under each name; a later print of a name replaces an earlier one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def chosen_step(bench):
    deck = pathlib.Path(f"sim/{bench}.sp").read_text()
    match = DEFAULT.search(deck)
    if not match:
        raise SystemExit(f"time_steps: sim/{bench}.sp sets no default tstep")
    return match.group(1)


def compare(reference, candidate):
    """Rows of (figure, unit, reference, candidate, difference, bound, verdict) and the worst ratio."""
    rows, worst = [], 0.0
    for name, unit, bound in BENCHES[reference.bench]:
        first = reference.figures.get(name)
        second = candidate.figures.get(name)
        if first is None or second is None or math.isnan(first) or math.isnan(second):
            rows.append((name, unit, first, second, None, bound, "not read"))
            worst = float("inf")
            continue
        difference = second - first
        if bound is None:
            verdict = "printed"
        elif bound == 0:
            verdict = "same" if difference == 0 else "differs"
            worst = max(worst, 0.0 if difference == 0 else float("inf"))
        else:
            ratio = abs(difference) / bound
            verdict = "within" if ratio < 1 else "outside"
            worst = max(worst, ratio)
        rows.append((name, unit, first, second, difference, bound, verdict))
    return rows, worst


def same_inputs(reference, candidate):
    """Whether both runs simulated the same cells and deck, apart from the step.

    Other people edit design/ while these runs go on, and a pair that straddles such
    an edit would compare two designs.
    """
    if reference.deck is None or candidate.deck is None:
        return False
    texts = []
    for run in (reference, candidate):
        deck = DEFAULT.sub("", (run.deck / "run.sp").read_text())
        texts.append((deck, (run.deck / "cells.spice").read_text()))
    return texts[0] == texts[1]


def number(value, digits=6):
    return "-" if value is None else f"{value:.{digits}g}"


def run_pairs(benches, corner, steps, folder, reuse):
    """The reference and the chosen or tried step of each bench."""
    pairs = {}
    for bench in benches:
        step = CANDIDATES.get(bench, steps[bench]) if steps[bench] == REFERENCE else steps[bench]
        pairs[bench] = (Run(bench, corner, REFERENCE, folder), Run(bench, corner, step, folder))
    runs = {id(run): run for pair in pairs.values() for run in pair}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda run: run.execute(reuse), runs.values()))
    return pairs


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def section(reference, candidate, kept):
    """Lines of one pair, its largest move against the bounds, and whether the pair fails.

    A step that the deck does not keep may move a figure too far; only its failed runs count.
    """
    lines = [f"### {reference.bench} at {reference.corner}", ""]
    if kept:
        lines += [NOTES.get(reference.bench, "The deck keeps the reference step."), ""]
    for run in (reference, candidate):
        cpu = "not timed" if run.cpu_s is None else f"{run.cpu_s:.0f} CPU s"
        state = f", failed: {run.failure}" if run.failure else ""
        lines.append(f"- {run.step}: {cpu}{state}, in {run.folder}")
    rows, worst = compare(reference, candidate)
    if not (reference.failure or candidate.failure or same_inputs(reference, candidate)):
        lines += ["", "The two runs simulated different cells or decks, so this pair does not count."]
        worst = float("inf")
    lines += [
        "",
        f"| Figure | Unit | At {reference.step} | At {candidate.step} | Difference | 1% of the limit | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, unit, first, second, difference, bound, verdict in rows:
        limit = "-" if bound is None else ("same count" if bound == 0 else number(bound, 3))
        lines.append(f"| {name} | {unit} | {number(first)} | {number(second)} | "
                     f"{number(difference, 3)} | {limit} | {verdict} |")
    lines.append("")
    failed = bool(reference.failure or candidate.failure) or (worst >= 1 and not kept)
    return lines, worst, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=FOLDER, help="folder of the run folders")
    parser.add_argument("--reuse", action="store_true",
                        help="read runs that already finished in that folder instead of repeating them")
    arguments = parser.parse_args()
    steps = {bench: chosen_step(bench) for bench in BENCHES}

    # every bench at tt, then the two closest to their bounds at slow_cold
    pairs = run_pairs(BENCHES, "tt", steps, arguments.runs, arguments.reuse)
    ratios = {bench: compare(*pairs[bench])[1] for bench in BENCHES}
    closest = sorted(BENCHES, key=lambda bench: ratios[bench], reverse=True)[:SLOW_BENCHES]
    slow = run_pairs(closest, SLOW_CORNER, steps, arguments.runs, arguments.reuse)

    sections, summary, status = [], [], 0
    for reference, candidate in list(pairs.values()) + list(slow.values()):
        kept = steps[reference.bench] == REFERENCE
        lines, worst, failed = section(reference, candidate, kept)
        sections += lines
        status |= failed
        cpu = [("-" if run.cpu_s is None else f"{run.cpu_s:.0f}") for run in (reference, candidate)]
        share = "not read" if worst == float("inf") else f"{100 * worst:.0f}%"
        verdict = "fails" if failed else ("kept at 0.1 ns" if kept else "holds")
        summary.append(f"| {reference.bench} | {reference.corner} | {candidate.step} | {cpu[0]} | {cpu[1]} "
                       f"| {share} | {verdict} |")

    text = [
        "# Time steps of the transient benches",
        "",
        f"Generated by sim/time_steps.py, which `make steps` runs, at commit {commit()}. Do not edit by hand.",
        "",
        "Each transient bench takes its print step, which ngspice also uses as its largest time step, "
        "from the deck parameter tstep. We run each bench once at 0.1 ns and once at the deck's step, "
        "or at the step that was tried where the deck keeps 0.1 ns, "
        "at tt, and the step holds only where every figure moves by less than 1% of its limit. "
        "The two benches that come closest to that bound are run again at slow_cold. "
        "The DAC step error is judged against the residue's 5 mV, the output common mode "
        "at the end of P2 is printed without a bound, and the count of wrong decisions must not change.",
        "",
        *(["Runs that had already finished in the run folder were read again, not repeated.", ""]
          if arguments.reuse else []),
        "CPU seconds are user plus system time of the whole `signoff sim` run from /usr/bin/time. "
        "They include the extraction of the amplifier core that signoff does for each run, "
        "which takes about a second.",
        "",
        "## Summary",
        "",
        "| Bench | Corner | Step compared | CPU s at 0.1 ns | CPU s at the step | Largest move against 1% of the limit | Verdict |",
        "|---|---|---|---|---|---|---|",
        *summary,
        "",
        "Some step does not hold or some run failed, so `make steps` exits non-zero."
        if status else "Every step that a deck keeps holds against its 0.1 ns run.",
        "",
        "## Figures",
        "",
        *sections,
    ]
    DOC.write_text("\n".join(text).rstrip() + "\n")
    print(f"time_steps: wrote {DOC}" + ("; some step does not hold or some run failed" if status else ""))
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())
