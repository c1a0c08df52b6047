import pytest

from sim.trim_bench import BenchError, deck, input_source, typical_header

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
