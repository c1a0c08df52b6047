import math

import pytest

from sim import model_sndr_bench as bench
from sim.model_bench import BenchError


def ideal_record(amplitude=0.39, samples=4096, cycles=409):
    record = []
    for k in range(samples):
        vin = amplitude * math.sin(2 * math.pi * cycles * k / samples)
        record.append(bench.reconstruct(*bench.ideal_stage(vin)))
    return record


def test_reconstruct_is_a_10_bit_quantiser():
    lsb = 0.8 / 1024
    for vin in (-0.3999, -0.25, -0.1001, 0.0, 0.0004, 0.1001, 0.2345, 0.3999):
        assert abs(bench.reconstruct(*bench.ideal_stage(vin)) - vin) <= lsb / 2 + 1e-12


def test_digital_correction_absorbs_a_late_decision():
    # a first decision of 0 at 0.15 V leaves a 0.3 V residue, inside the back end's range
    vin = 0.15
    assert bench.reconstruct(0, 2 * vin) == pytest.approx(bench.reconstruct(1, 2 * vin - 0.4),
                                                          abs=0.8 / 1024)


def test_ideal_pipeline_sndr_near_theory():
    sndr = bench.sndr_db(ideal_record(), 409)
    assert 60.5 < sndr < 62.5


def test_sndr_sees_a_capacitor_mismatch_in_the_first_stage():
    # Cs/Cf of 0.98 leaves a step of about five LSB at each segment boundary
    record = []
    for k in range(4096):
        vin = 0.39 * math.sin(2 * math.pi * 409 * k / 4096)
        decision, _ = bench.ideal_stage(vin)
        record.append(bench.reconstruct(decision, 1.98 * vin - 0.98 * decision * 0.4))
    assert bench.sndr_db(record, 409) < bench.sndr_db(ideal_record(), 409) - 6


def test_sndr_refuses_a_bad_record():
    with pytest.raises(BenchError):
        bench.sndr_db([], 409)
    with pytest.raises(BenchError):
        bench.sndr_db([0.0] * 64 + [float("nan")], 3)
    with pytest.raises(BenchError):
        bench.sndr_db(ideal_record(), 5000)


def test_read_samples_refuses_missing_and_garbled():
    text = "sample 0 1 1 0.1\nsample 1 0 1 -0.2\n"
    assert bench.read_samples(text, 2) == [(1, 1, 0.1), (0, 1, -0.2)]
    with pytest.raises(BenchError, match="1 of 2"):
        bench.read_samples("sample 0 1 1 0.1\n", 2)
    with pytest.raises(BenchError, match="unreadable"):
        bench.read_samples("sample 0 1 x 0.1\n", 1)
