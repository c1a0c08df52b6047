import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "stb_known.sp"
BYPASS = ROOT / "tests" / "cases" / "stb_bypass.sp"
BENCH = ROOT / "sim" / "stb.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def method_block(text):
    start = text.index("    * voltage injection at the driver's own input")
    marker = 'never crosses unity gain between 1 Hz and 100 GHz"\n    end\n'
    return text[start:text.index(marker, start) + len(marker)]


def run_case(path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture(scope="module")
def case():
    return run_case(CASE)


@pytest.fixture(scope="module")
def bypass():
    return run_case(BYPASS)


@pytest.mark.parametrize("path", [CASE, BYPASS], ids=["known", "bypass"])
def test_case_runs_the_bench_method(path):
    assert method_block(path.read_text()) == method_block(BENCH.read_text())


@pytest.mark.parametrize("loop", ["differential", "single"])
def test_known_loops_match_their_closed_form(case, loop):
    _, figures = case
    assert figures[f"pm_{loop}_deg"] == pytest.approx(figures[f"expected_pm_{loop}_deg"], abs=0.2)
    assert figures[f"ugf_{loop}_mhz"] == pytest.approx(figures[f"expected_ugf_{loop}_mhz"], rel=0.005)
    assert figures[f"loop_gain_{loop}_db"] == pytest.approx(
        figures[f"expected_loop_gain_{loop}_db"], abs=0.01)


def test_differential_loop_reads_the_differential_mode(case):
    # the 20 kohm across the differential driving nodes takes 5.6 dB off the
    # differential loop alone, so a common-mode reading would come out equal to the
    # single-ended loop
    _, figures = case
    assert figures["loop_gain_single_db"] - figures["loop_gain_differential_db"] == pytest.approx(
        5.617, abs=0.01)


def test_loop_below_unity_prints_no_margin(case):
    text, figures = case
    assert "pm_weak_deg" not in figures and "ugf_weak_mhz" not in figures
    assert "loop weak never crosses unity gain" in text


def test_swapped_join_is_caught(tmp_path):
    # joins turned round (driving side positive) give no crossing at all
    text = CASE.read_text()
    text = text.replace("Vjoin gate drive", "Vjoin drive gate")
    text = text.replace("Vjoinp gatep drivep", "Vjoinp drivep gatep")
    text = text.replace("Vjoinn gaten driven", "Vjoinn driven gaten")
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(text)
    _, figures = run_case(swapped)
    assert "pm_single_deg" not in figures and "pm_differential_deg" not in figures


def test_bypassed_loop_reads_its_gain_at_the_input(bypass):
    _, figures = bypass
    assert figures["loop_gain_bypass_1k_db"] == pytest.approx(
        figures["expected_loop_gain_bypass_1k_db"], abs=0.05)


def test_bypassed_loop_reads_low_at_the_join(bypass):
    # the 1 fF around the driver takes its own return difference, about 57 dB, off
    # the reading at the outputs
    _, figures = bypass
    assert figures["expected_loop_gain_bypass_1k_db"] - figures["loop_gain_bypass_join_1k_db"] > 50


def test_bypassed_loop_keeps_its_margin_at_the_join(bypass):
    _, figures = bypass
    assert figures["pm_bypass_deg"] == pytest.approx(figures["expected_pm_bypass_deg"], abs=0.2)
    assert figures["ugf_bypass_mhz"] == pytest.approx(figures["expected_ugf_bypass_mhz"], rel=0.005)


def test_known_loops_read_alike_at_1k(case):
    _, figures = case
    for loop in ("differential", "single"):
        assert figures[f"loop_gain_{loop}_join_1k_db"] == pytest.approx(
            figures[f"expected_loop_gain_{loop}_db"], abs=0.01)
