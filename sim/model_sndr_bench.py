"""model_sndr bench: avemdac_model as the first stage of an ideal 10-bit pipeline, 1 MHz sine."""

import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

import numpy

from avemdac import trim
from sim import model_bench, trim_bench
from sim.model_bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SINE_TB = ROOT / "model" / "avemdac_sine_tb.sv"
VREF = model_bench.VREF
SAMPLES = 4096
CYCLES = 409
AMPLITUDE = 0.39
IDEAL_STAGES = 7


# ideal back end

def ideal_stage(residue, vref=VREF):
    """An ideal 1.5-bit stage: decision at +-Vref/4 and its residue."""
    decision = (residue > vref / 4) - (residue < -vref / 4)
    return decision, 2 * residue - decision * vref


def flash(residue, vref=VREF):
    """An ideal 2-bit flash over +-Vref, as the midpoint of its bin."""
    code = min(max(math.floor((residue + vref) / (vref / 2)), 0), 3)
    return (code - 1.5) * vref / 2


def reconstruct(first_decision, first_residue, stages=IDEAL_STAGES, vref=VREF):
    """Digital correction: the input from every stage's decision and the flash."""
    estimate = first_decision * vref / 2
    residue = first_residue
    for k in range(2, stages + 2):
        decision, residue = ideal_stage(residue, vref)
        estimate += decision * vref / 2 ** k
    return estimate + flash(residue, vref) / 2 ** (stages + 1)


# spectrum

def sndr_db(record, signal_bin):
    """Signal to noise and distortion of a coherent record, DC left out."""
    record = numpy.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 8 or not numpy.all(numpy.isfinite(record)):
        raise BenchError("record is empty, short or not finite")
    if not 0 < signal_bin < len(record) // 2:
        raise BenchError(f"signal bin {signal_bin} outside the spectrum of {len(record)} points")
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise BenchError("no signal or no noise in the record")
    return 10 * math.log10(signal / rest)


# model run

def read_samples(text, count):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "sample":
            try:
                rows[int(fields[1])] = (int(fields[2]), int(fields[3]), float(fields[4]))
            except ValueError:
                raise BenchError(f"unreadable sample line: {line.strip()!r}") from None
    if sorted(rows) != list(range(count)):
        raise BenchError(f"model printed {len(rows)} of {count} samples")
    return [rows[k] for k in range(count)]


def model_sine(folder, parameters_path):
    binary = folder / "model_sine.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(model_bench.MODEL), str(SINE_TB)], check=True, capture_output=True,
                   text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+avemdac_params={parameters_path}",
                             f"+samples={SAMPLES}", f"+cycles={CYCLES}",
                             f"+amplitude={AMPLITUDE}"], capture_output=True, text=True)
    (folder / "model_sine.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed with exit {result.returncode}")
    return read_samples(result.stdout, SAMPLES)


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    model_bench.prepare(folder)
    runs = model_bench.Runs(folder, header, netlist)

    # the model bench's own parameter runs, repeated here because benches share no results
    with concurrent.futures.ThreadPoolExecutor(model_bench.WORKERS) as pool:
        jobs = runs.parameter_jobs(pool)
        results = {name: job.result() for name, job in jobs.items()}
    parameters_path = model_bench.publish_parameters(folder, results, corner)

    samples = model_sine(folder, parameters_path)
    record = [reconstruct(dh + dl - 1, vres) for dh, dl, vres in samples]
    print(f"input_frequency_mhz = {CYCLES / SAMPLES * 10:.5f}")
    sndr = sndr_db(record, CYCLES)
    print(f"sndr_db = {sndr:.2f}")
    print(f"enob_bits = {(sndr - 1.76) / 6.02:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim_bench.BenchError, trim.TrimError, KeyError, OSError,
            subprocess.CalledProcessError) as error:
        print(f"model_sndr bench failed: {error}", file=sys.stderr)
        sys.exit(1)
