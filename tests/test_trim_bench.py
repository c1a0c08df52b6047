import pathlib
import subprocess

import pytest

from avemdac import trim
from sim import trim_bench
from sim.trim_bench import BenchError, Conversions, deck, input_source, trim_levels, typical_header

CASES = pathlib.Path(__file__).parent / "cases"
HELD = (CASES / "trim_held.log").read_text()
LAW = (CASES / "trim_law.log").read_text()
NO_OPERATING_POINT = (CASES / "trim_no_operating_point.log").read_text()


# The case logs were recorded with four warm-up conversions, so their first measured
# conversion is number 4.
@pytest.fixture(autouse=True)
def recorded_warmup(monkeypatch):
    monkeypatch.setattr(trim_bench, "WARMUP", (0.36, 0.20, 0.36, 0.20))

SLOW_COLD = """* slow_cold sample 3
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerMOShv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerCAP.lib cap_wcs_mismatch
.lib /kit/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=3 reltol=1e-4 method=gear
.temp -40
.param vdd=1.14
"""


def test_typical_header_keeps_seed_and_mismatch():
    text = typical_header(SLOW_COLD)
    assert "mos_tt_mismatch" in text and "mos_ss" not in text
    assert "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "hbt_typ_mismatch" in text and "dio_tt" in text
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert "seed=3" in text


def test_typical_header_refuses_an_unknown_header():
    with pytest.raises(BenchError, match="expected one"):
        typical_header(SLOW_COLD.replace(".temp -40\n", ""))


def test_input_source_steps_at_each_conversion():
    source = input_source([0.36, 0.20, 0.36])
    assert source.startswith("Vin vin 0 pwl(0 0.36")
    assert "100.1n 0.36 100.2n 0.2" in source
    assert "200.1n 0.2 200.2n 0.36" in source


def test_deck_adds_the_shunt_only_on_request():
    plain = deck("header.spice", "cells.spice", 32, [0.36, 0.2, 0.36, 0.2, 0.2, 0.36])
    shunted = deck("header.spice", "cells.spice", 32, [0.36, 0.2, 0.36, 0.2, 0.2, 0.36],
                   rshunt="1e12")
    assert "rshunt" not in plain
    assert ".option rshunt=1e12" in shunted


def scripted(monkeypatch, outputs):
    """Stands in for ngspice: each run returns the next (exit code, output) and records the deck."""
    decks = []

    def simulate(deck_path, log_path):
        decks.append(deck_path.read_text())
        code, output = outputs[len(decks) - 1]
        log_path.write_text(output)
        return subprocess.CompletedProcess(["ngspice"], code, output, "")
    monkeypatch.setattr(trim_bench, "simulate", simulate)
    return decks


def test_held_residues_are_read_in_order(monkeypatch, tmp_path):
    scripted(monkeypatch, [(0, HELD)])
    runs = Conversions(tmp_path, tmp_path / "cells.spice")
    readings = runs.run("trim_code32", SLOW_COLD, 32, trim.LEVELS)
    assert readings == [trim.Reading(0.2, 0.00522941), trim.Reading(0.36, 0.325066)]
    assert runs.repeats == 0


def test_codes_of_one_run_are_read_apart(monkeypatch, tmp_path):
    decks = scripted(monkeypatch, [(0, LAW)])
    runs = Conversions(tmp_path, tmp_path / "cells.spice")
    readings = runs.run_codes("trim_law", typical_header(SLOW_COLD), [32, 0, 63], trim.LEVELS)
    assert readings == {
        32: [trim.Reading(0.2, 0.00522941), trim.Reading(0.36, 0.325066)],
        0: [trim.Reading(0.2, 0.00105842), trim.Reading(0.36, 0.324321)],
        63: [trim.Reading(0.2, 0.00911618), trim.Reading(0.36, 0.325762)],
    }
    assert "stop when time > 598.5n" in decks[0] and "stop when time > 798.5n" in decks[0]


def test_trim_lines_of_another_code_fail(monkeypatch, tmp_path):
    scripted(monkeypatch, [(0, LAW)])
    runs = Conversions(tmp_path, tmp_path / "cells.spice")
    with pytest.raises(BenchError, match="conversion 6 ran at code 0, not 1"):
        runs.run_codes("trim_law", typical_header(SLOW_COLD), [32, 1, 63], trim.LEVELS)


def test_missing_trim_lines_fail(monkeypatch, tmp_path):
    output = "\n".join(line for line in HELD.splitlines() if not line.startswith("trim 5"))
    scripted(monkeypatch, [(0, output)])
    runs = Conversions(tmp_path, tmp_path / "cells.spice")
    with pytest.raises(BenchError, match="no trim line levels for conversion 5"):
        runs.run("trim_code32", SLOW_COLD, 32, trim.LEVELS)


def test_trim_levels_follow_the_bits_through_an_inverter():
    assert trim_levels(1, 1.2) == [0.0, 1.2, 1.2, 1.2, 1.2, 1.2]
    assert trim_levels(32, 1.14) == [1.14, 1.14, 1.14, 1.14, 1.14, 0.0]
    assert trim_levels(0, 1.2) == [1.2] * 6
    assert trim_levels(63, 1.2) == [0.0] * 6


def test_deck_changes_the_code_between_conversions():
    levels = [0.36, 0.2, 0.36, 0.2, 0.2, 0.36, 0.2, 0.36]
    text = deck("header.spice", "cells.spice", 32, levels, changes=[(6, 5)], vdd=1.2, step="0.1n")
    lines = text.splitlines()
    pause = lines.index("stop when time > 598.5n")
    run = lines.index("tran 0.1n 800n")
    resume = lines.index("resume")
    assert pause < run < lines.index("alter vtrim0_src dc = 0.0") < resume
    assert "alter vtrim1_src dc = 1.2" in lines and "alter vtrim2_src dc = 0.0" in lines
    assert "alter vtrim5_src dc = 1.2" in lines
    assert lines.index("delete all") < resume
    assert "stop when" not in deck("header.spice", "cells.spice", 32, levels)
    assert "tran 0.5n 800n" in deck("header.spice", "cells.spice", 32, levels).splitlines()


def test_run_without_an_operating_point_is_repeated_once_and_counted(monkeypatch, tmp_path):
    decks = scripted(monkeypatch, [(1, NO_OPERATING_POINT), (0, LAW), (1, NO_OPERATING_POINT),
                                   (0, HELD), (0, HELD)])
    runs = Conversions(tmp_path, tmp_path / "cells.spice")
    runs.run_codes("trim_law", typical_header(SLOW_COLD), [32, 0, 63], trim.LEVELS)
    runs.run("trim_after", SLOW_COLD, 32, trim.LEVELS)
    runs.run("trim_corner", SLOW_COLD, 32, trim.LEVELS)
    assert runs.repeats == 2
    assert [".option rshunt=1e12" in text for text in decks] == [False, True, False, True, False]
    # the repeat keeps the code changes
    assert "alter vtrim5_src dc = 1.2" in decks[1]


def test_failed_repeat_still_fails(monkeypatch, tmp_path):
    scripted(monkeypatch, [(1, NO_OPERATING_POINT), (1, NO_OPERATING_POINT)])
    runs = Conversions(tmp_path, tmp_path / "cells.spice")
    with pytest.raises(BenchError, match="ngspice failed"):
        runs.run("trim_code0", SLOW_COLD, 0, trim.LEVELS)
    assert runs.repeats == 1


def test_other_failures_are_not_repeated(monkeypatch, tmp_path):
    decks = scripted(monkeypatch, [(1, "Error: unknown subckt avemdac\n")])
    runs = Conversions(tmp_path, tmp_path / "cells.spice")
    with pytest.raises(BenchError, match="ngspice failed"):
        runs.run("trim_code32", SLOW_COLD, 32, trim.LEVELS)
    assert runs.repeats == 0
    assert len(decks) == 1


@pytest.mark.parametrize(
    "output, message",
    [
        (HELD.replace("held 5 0.36 0.325066\n", ""), r"no held residue for conversions \[5\]"),
        ("", r"no held residue for conversions \[4, 5\]"),
        (HELD.replace("held 4 0.2 ", "held 4 0.21 "), "saw 0.21 V"),
        (HELD.replace("held 4 0.2 0.00522941", "held 4 0.2 nan?"), r"conversions \[4\]"),
    ],
)
def test_missing_or_garbled_held_residues_fail(monkeypatch, tmp_path, output, message):
    scripted(monkeypatch, [(0, output)])
    runs = Conversions(tmp_path, tmp_path / "cells.spice")
    with pytest.raises(BenchError, match=message):
        runs.run("trim_code32", SLOW_COLD, 32, trim.LEVELS)


class SyntheticStage:
    """Conversions from a gain law 1 + Cs / (Cf + code d), recording each run."""

    def __init__(self, sampling=500.0, step=0.33, ratio=1.0):
        self.sampling = sampling
        self.step = step
        self.ratio = ratio
        self.runs = []
        self.repeats = 0

    def gain(self, code):
        return 1.0 + self.ratio * self.sampling / (self.sampling + (code - 32) * self.step)

    def run(self, name, header, code, inputs):
        return self.run_codes(name, header, [code], inputs)[code]

    def run_codes(self, name, header, codes, inputs):
        readings = {}
        for code in codes:
            self.runs.append((name, header, code))
            gain = self.gain(code)
            readings[code] = [trim.Reading(v, gain * (v - trim.VREF) + trim.VREF + 1e-3)
                              for v in inputs]
        return readings


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_bench_reads_the_law_at_the_typical_corner_and_holds_the_code(capsys):
    stage = SyntheticStage(ratio=1.012)
    trim_bench.trim_part(stage, SLOW_COLD, "slow_cold")
    figures = printed(capsys.readouterr().out)
    typical = typical_header(SLOW_COLD)
    assert [(code, header == typical) for _, header, code in stage.runs] == \
        [(32, True), (0, True), (63, True), (figures["code"], True), (figures["code"], False)]
    # the characterised step would ask for 51
    assert figures["code"] == 50
    assert figures["span_code_0_pct"] == pytest.approx(
        (stage.gain(0) / stage.gain(32) - 1) * 100, abs=1e-5)
    assert figures["span_code_63_pct"] == pytest.approx(
        (stage.gain(63) / stage.gain(32) - 1) * 100, abs=1e-5)
    assert figures["untrimmed_pct"] == pytest.approx(0.6, abs=1e-5)
    assert figures["verify_passed"] == 1
    # the quadratic law stands within 0.0002% of the capacitor law
    assert figures["verified_gain_error_pct"] == pytest.approx(
        figures["predicted_gain_error_pct"], abs=3e-4)


def test_bench_reuses_a_law_reading_when_the_code_is_one_of_its_codes(capsys):
    stage = SyntheticStage(ratio=1.03)
    trim_bench.trim_part(stage, SLOW_COLD, "tt")
    figures = printed(capsys.readouterr().out)
    assert figures["code"] == 63
    assert [code for _, _, code in stage.runs] == [32, 0, 63]
    assert figures["verify_passed"] == 0
    assert figures["gain_error_pct"] == pytest.approx(
        (stage.gain(63) / 2 - 1) * 100, abs=1e-5)


def test_bench_prints_its_repeats_and_fails_when_a_simulation_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(SLOW_COLD)
    for name, value in [("SIGNOFF_CORNER", "slow_cold"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")),
                        ("SIGNOFF_HEADER", str(header))]:
        monkeypatch.setenv(name, value)
    scripted(monkeypatch, [(1, NO_OPERATING_POINT), (1, NO_OPERATING_POINT)])
    with pytest.raises(BenchError, match="ngspice failed on trim_law"):
        trim_bench.main()
    assert printed(capsys.readouterr().out) == {"repeats": 1}


NETLIST = """.subckt avemdac_amp VDD VSS XP XN
XM1 OUTP XP TAIL VDD sg13_lv_pmos w=6u l=0.3u
.ends avemdac_amp
.subckt avemdac_capnet VDD VSS INP INN XP XN
XCsp_0 XP bsp cap_cmim w=9.07u l=9.07u mm_ok=1
XCfp_0 XP bfp cap_cmim w=9.07u l=8.4u mm_ok=1
XCsn_0 XN bsn cap_cmim w=9.07u l=9.07u
XCfn_0 XN bfn cap_cmim w=9.07u l=8.4u mm_ok=1
.ends avemdac_capnet
.subckt avemdac_bias VDD VSS
.ends avemdac_bias
"""


def test_long_part_adds_a_capacitor_across_each_sampling_capacitor_and_nothing_else():
    lines = trim_bench.part_netlist(NETLIST, ("bsp", "bsn")).splitlines()
    original = NETLIST.splitlines()
    ends = original.index(".ends avemdac_capnet")
    assert lines[:ends] == original[:ends]
    assert lines[ends:ends + 2] == [
        "XCpart_bsp XP bsp cap_cmim w=1.58u l=1.58u mm_ok=1",
        "XCpart_bsn XN bsn cap_cmim w=1.58u l=1.58u mm_ok=1",
    ]
    assert lines[ends + 2:] == original[ends:]


def test_short_part_adds_it_across_each_feedback_capacitor():
    lines = trim_bench.part_netlist(NETLIST, ("bfp", "bfn")).splitlines()
    assert "XCpart_bfp XP bfp cap_cmim w=1.58u l=1.58u mm_ok=1" in lines
    assert "XCpart_bfn XN bfn cap_cmim w=1.58u l=1.58u mm_ok=1" in lines
    assert not any("bsp" in line or "bsn" in line for line in lines if line.startswith("XCpart"))


def test_added_capacitor_of_0_8_percent_of_cs():
    side = float(trim_bench.EXTRA_SIDE.rstrip("u"))
    added = 1.5 * side * side + 0.04 * 4 * side
    assert added / 499.77 == pytest.approx(0.008, abs=0.0001)


@pytest.mark.parametrize("text", [
    NETLIST.replace(" bsn ", " bottom_n "),
    NETLIST.replace("XN bsn", "XN_ bsn").replace("INN XP XN", "INN XP XN_").replace("XN bfn", "XN_ bfn"),
    NETLIST.replace(".subckt avemdac_capnet", ".subckt avemdac_network"),
    NETLIST + NETLIST,
    "",
])
def test_part_netlist_without_its_named_nets_fails(text):
    with pytest.raises(BenchError, match="avemdac_capnet"):
        trim_bench.part_netlist(text, ("bsp", "bsn"))


def test_corner_spans_are_read_at_the_run_corner(capsys):
    stage = SyntheticStage()
    trim_bench.corner_spans(stage, SLOW_COLD)
    figures = printed(capsys.readouterr().out)
    assert [(code, header) for _, header, code in stage.runs] == \
        [(32, SLOW_COLD), (0, SLOW_COLD), (63, SLOW_COLD)]
    assert figures["span_code_0_pct"] == pytest.approx(
        (stage.gain(0) / stage.gain(32) - 1) * 100, abs=1e-5)
    assert figures["span_code_63_pct"] == pytest.approx(
        (stage.gain(63) / stage.gain(32) - 1) * 100, abs=1e-5)
    assert figures["span_code_0_pct"] > 0 > figures["span_code_63_pct"]
    assert figures["gain_code_0_pct"] == pytest.approx((stage.gain(0) / 2 - 1) * 100, abs=1e-5)
    assert figures["gain_code_63_pct"] == pytest.approx((stage.gain(63) / 2 - 1) * 100, abs=1e-5)


def test_gains_against_two_follow_a_shift_of_code_32(capsys):
    stage = SyntheticStage(ratio=0.99)
    trim_bench.corner_spans(stage, SLOW_COLD)
    figures = printed(capsys.readouterr().out)
    # code 32 at -0.5%: the span from code 32 still looks whole, the gain at code 0 does not
    assert figures["span_code_0_pct"] > 0.97
    assert figures["gain_code_0_pct"] == pytest.approx(0.568, abs=0.001)
    assert figures["gain_code_63_pct"] == pytest.approx(-1.493, abs=0.001)
    assert figures["gain_code_0_pct"] < 0.97


def test_a_dead_trim_prints_no_span_and_fails_its_verification(capsys):
    stage = SyntheticStage(step=0.0, ratio=1.01)
    trim_bench.trim_part(stage, SLOW_COLD, "slow_cold")
    figures = printed(capsys.readouterr().out)
    assert figures["span_code_0_pct"] == 0 and figures["span_code_63_pct"] == 0
    assert figures["verify_passed"] == 0


def test_parts_are_trimmed_from_their_own_netlists(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)

    def stage_of(folder, path):
        text = path.read_text()
        if "XCpart_bsp XP bsp" in text and "XCpart_bsn XN bsn" in text:
            return SyntheticStage(ratio=1.008)
        if "XCpart_bfp XP bfp" in text and "XCpart_bfn XN bfn" in text:
            return SyntheticStage(ratio=1 / 1.008)
        raise AssertionError(f"no added capacitor in {path}")

    monkeypatch.setattr(trim_bench, "Conversions", stage_of)
    repeats = trim_bench.trim_parts(tmp_path, netlist, SLOW_COLD, "slow_cold")
    figures = printed(capsys.readouterr().out)
    assert repeats == 0
    assert (tmp_path / "long" / "cells.spice").exists() and (tmp_path / "short" / "cells.spice").exists()
    # 0.8% more Cs puts the stage 0.4% high, which a higher code brings down
    assert figures["long_untrimmed_pct"] == pytest.approx(0.4, abs=1e-4)
    assert figures["short_untrimmed_pct"] == pytest.approx(-0.397, abs=1e-3)
    assert figures["long_code"] > 32 > figures["short_code"]
    assert abs(figures["long_gain_error_pct"]) < 0.02 and abs(figures["short_gain_error_pct"]) < 0.02
    assert figures["verify_passed"] == 1


def test_parts_verify_only_when_both_pass(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)

    def stage_of(folder, path):
        dead = folder.name == "short"
        return SyntheticStage(ratio=0.992 if dead else 1.008, step=0.0 if dead else 0.33)

    monkeypatch.setattr(trim_bench, "Conversions", stage_of)
    trim_bench.trim_parts(tmp_path, netlist, SLOW_COLD, "slow_cold")
    figures = printed(capsys.readouterr().out)
    assert figures["long_verify_passed"] == 1 and figures["short_verify_passed"] == 0
    assert figures["verify_passed"] == 0
