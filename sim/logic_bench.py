"""logic and logic_reset benches: avemdac_ctrl in Icarus.

`python3 -m sim.logic_bench` compiles the controller with the stage model and
the self-checking bench, and runs it; `python3 -m sim.logic_bench reset` runs
the reset test of the controller alone. Both echo what the simulation printed,
whose last figure line is the bench's figure (failures, unknown_outputs). The
script exits non-zero when iverilog or vvp fails, or when that line is missing
or not the last figure line.

The model reads its parameters from +avemdac_params=PATH: AVEMDAC_PARAMS if set,
otherwise tb/avemdac_logic.params, the logic bench's own nominal stage.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

BENCHES = {
    "bench": {
        "sources": ["rtl/avemdac_ctrl.sv", "model/avemdac_model.sv", "tb/avemdac_ctrl_tb.sv"],
        "top": "avemdac_ctrl_tb",
        "figure": "failures",
        "model": True,
    },
    "reset": {
        "sources": ["rtl/avemdac_ctrl.sv", "tb/avemdac_ctrl_reset_tb.sv"],
        "top": "avemdac_ctrl_reset_tb",
        "figure": "unknown_outputs",
        "model": False,
    },
}


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def last_figure(text):
    """Name and value of the last "name = number" line, or None."""
    found = None
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found = match.group(1), match.group(2)
    return found


def run(name):
    bench = BENCHES[name]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench['top']}.vvp"

    sources = [str(ROOT / source) for source in bench["sources"]]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", bench["top"], "-o", str(image), *sources],
        capture_output=True, text=True)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0:
        fail(f"iverilog exited {compiled.returncode}")

    arguments = ["vvp", "-n", str(image)]
    if bench["model"]:
        params = pathlib.Path(os.environ.get("AVEMDAC_PARAMS", ROOT / "tb" / "avemdac_logic.params"))
        if not params.is_file():
            fail(f"no model parameters at {params}")
        arguments += [f"+avemdac_params={params}", "+avemdac_noiseless"]
    simulated = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    sys.stdout.write(simulated.stdout)
    sys.stderr.write(simulated.stderr)
    (folder / f"{name}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        fail(f"vvp exited {simulated.returncode}")

    figure = last_figure(simulated.stdout)
    if figure is None or figure[0] != bench["figure"]:
        fail(f"the last figure line is {figure}, not {bench['figure']} = N")
    try:
        int(figure[1])
    except ValueError:
        fail(f"{bench['figure']} = {figure[1]} is not a count")


def main(argv):
    name = argv[1] if len(argv) > 1 else "bench"
    if name not in BENCHES or len(argv) > 2:
        fail(f"usage: python3 -m sim.logic_bench [{'|'.join(BENCHES)}]")
    run(name)


if __name__ == "__main__":
    main(sys.argv)
