import math

import pytest

from avemdac import trim
from sim import model_bench
from sim.model_bench import BenchError


def test_levels_keep_away_from_thresholds():
    levels = model_bench.levels()
    assert len(levels) == 64
    assert min(levels) == -0.39 and max(levels) == 0.39
    assert min(abs(abs(v) - 0.1) for v in levels) >= 0.02 - 1e-9
    assert levels == sorted(levels)


def test_interleave_spans_full_scale():
    shares = model_bench.interleave(model_bench.levels(), 4)
    assert [len(s) for s in shares] == [16] * 4
    assert all(min(s) < -0.3 and max(s) > 0.3 for s in shares)


def test_capacitor_law_recovers_a_known_law():
    law = (0.98, 0.0006, 2e-7)
    gain_db = 90.0
    gains = {}
    for code in (0, 32, 63):
        gains[code] = model_bench.closed_loop(model_bench.cs_over_cf(law, code), gain_db)[0]
    found = model_bench.capacitor_law(gains, gain_db)
    assert found == pytest.approx(law, rel=1e-6)


def test_capacitor_law_needs_three_codes():
    with pytest.raises(BenchError, match="three codes"):
        model_bench.capacitor_law({0: 2.01, 63: 1.99}, 90.0)


def test_closed_loop_gain_falls_with_open_loop_gain():
    ideal = model_bench.closed_loop(1.0, 200.0)
    finite = model_bench.closed_loop(1.0, 60.0)
    assert ideal[0] == pytest.approx(2.0, rel=1e-9)
    assert finite[0] == pytest.approx(2.0 / (1 + 2.0 / 1000), rel=1e-9)
    assert finite[1] < ideal[1]


def test_dac_reference_error_takes_out_the_gain_error():
    # a stage with gain 1.998 and a true reference 0.5 mV high
    gain, dac_gain, vref = 1.998, 0.998, 0.4005
    conversions = [(x, 1, gain * x - dac_gain * vref) for x in (0.39, 0.25, 0.15)]
    conversions += [(-x, -1, -(gain * x - dac_gain * vref)) for x in (0.39, 0.25, 0.15)]
    errors = {d: [r - (2 * x - d * 0.4) for x, dd, r in conversions if dd == d] for d in (1, -1)}
    step = (sum(errors[1]) / 3 - sum(errors[-1]) / 3) / 2
    found = model_bench.dac_reference_error(step, conversions, gain, dac_gain)
    assert found == pytest.approx(0.0005, abs=1e-9)


def test_dac_reference_error_needs_outer_segments():
    with pytest.raises(BenchError, match="no conversion"):
        model_bench.dac_reference_error(0.0, [(0.05, 0, 0.1)], 2.0, 1.0)


def test_residue_offset_known_answer():
    readings = [trim.Reading(v, 2 * v - 0.4 + 0.0003) for v in (0.2, 0.36)]
    assert model_bench.residue_offset(readings, 2.0, 1.0, 0.4) == pytest.approx(0.0003)


def test_tau_fit_recovers_a_quadratic():
    points = [(v, 0.38 + 0.07 * v - 0.2 * v * v) for v in (-0.4, -0.2, 0.0, 0.2, 0.4)]
    assert model_bench.tau_fit(points) == pytest.approx([0.38, 0.07, -0.2], abs=1e-9)


def test_tracking_taus_read_and_refuse_too_few():
    text = "tracking_tau 0.35 0.33\ntracking_tau 0.55 0.39\ntracking_tau 0.75 0.38\n"
    assert model_bench.tracking_taus(text) == [(-0.4, 0.33), (0.0, 0.39), (0.4, 0.38)]
    with pytest.raises(BenchError, match="need three"):
        model_bench.tracking_taus("tracking_tau 0.35 0.33\n")


def test_step_response_known_answer_and_garbled():
    text = "step_slew_v_per_ns = 0.05\nstep_t10_ns = 10\nstep_t1_ns = 20\n"
    slew, tau = model_bench.step_response(text)
    assert slew == 0.05 and tau == pytest.approx(10 / math.log(10))
    with pytest.raises(BenchError):
        model_bench.step_response("step_slew_v_per_ns = 0.05\nstep_t10_ns = 20\nstep_t1_ns = 10\n")
    with pytest.raises(BenchError, match="no step_t1_ns"):
        model_bench.step_response("step_slew_v_per_ns = 0.05\nstep_t10_ns = 10\n")


def test_need_refuses_a_missing_figure():
    with pytest.raises(BenchError, match="no dc_gain_db"):
        model_bench.need({"dc_gain_fullscale_db": 90.0}, ["dc_gain_db"], "amp_ac")


def test_stage_conversions_read_and_refuse_empty():
    line = "conversion 4: input 0.39 V, D 1 (ideal 1), residue 0.379926 V, error -0.0743 mV"
    assert model_bench.stage_conversions(line) == [(0.39, 1, 0.379926)]
    with pytest.raises(BenchError):
        model_bench.stage_conversions("residue_error_mv = 0.1\n")


def test_agreement_picks_the_worst_in_either_order():
    assert model_bench.agreement_mv([0.1, 0.2], [0.1003, 0.2]) == pytest.approx(0.3)
    assert model_bench.agreement_mv([0.1, 0.2], [0.1, 0.1996]) == pytest.approx(0.4)
    with pytest.raises(BenchError):
        model_bench.agreement_mv([0.1], [])


def test_circuit_drops_control_and_end(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    text = model_bench.circuit(deck)
    assert "r1 a 0 1k" in text and ".control" not in text and ".end" not in text
