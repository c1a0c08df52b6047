import pathlib

import pytest

from layout.wiring import WiringError, matched, parse, read

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "avemdac_amp_merged.spice"
CASES = ROOT / "tests" / "cases"

PAIRS = [
    ("OUTP", "OUTN"), ("FOLDP", "FOLDN"), ("TOPP", "TOPN"),
    ("BNOUTP", "BNOUTN"), ("NGATEP", "NGATEN"), ("BPOUTP", "BPOUTN"), ("PGATEP", "PGATEN"),
    ("XP", "XN"),
]

# nets that both halves share: supplies, bias and common-mode lines, clocks
SHARED = ["VDD", "VSS", "VBN", "VBNC", "VBP", "VBPC", "VCM", "CMOUT", "CMGATE",
          "BNCMOUT", "BNCMGATE", "BPCMOUT", "BPCMGATE", "P1D", "P1DB", "P2D", "P2DB"]


@pytest.fixture(scope="module")
def core():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make extracted writes it"
    return read(EXTRACTED)


# the drawn core

@pytest.mark.parametrize("positive, negative", PAIRS)
def test_halves_carry_the_same_wiring(core, positive, negative):
    first, second = core.total(positive), core.total(negative)
    assert matched(first, second), f"{positive} {first:.1f} fF against {negative} {second:.1f} fF"


@pytest.mark.parametrize("positive, negative", PAIRS)
def test_halves_couple_alike_to_every_shared_net(core, positive, negative):
    differences = []
    for net in SHARED:
        first, second = core.coupling(positive, net), core.coupling(negative, net)
        if not matched(first, second):
            differences.append(f"{net}: {positive} {first:.2f} fF, {negative} {second:.2f} fF")
    assert not differences, "; ".join(differences)


# the reader on small netlists

def test_reader_sums_the_wiring_of_each_net():
    wiring = read(CASES / "wiring_known.spice")
    assert wiring.total("OUTP") == pytest.approx(4.75)
    assert wiring.total("OUTN") == pytest.approx(3.75)
    assert wiring.total("VBN") == pytest.approx(2.2)
    assert wiring.coupling("OUTP", "VSS") == pytest.approx(4.0)
    assert wiring.coupling("VSS", "outn") == pytest.approx(3.0)
    assert wiring.coupling("OUTP", "VDD") == 0


@pytest.mark.parametrize("positive, negative", [("OUTP", "OUTN"), ("OUTN", "OUTP")])
def test_unequal_halves_fail_in_either_order(positive, negative):
    wiring = read(CASES / "wiring_swapped.spice")
    assert not matched(wiring.total(positive), wiring.total(negative))
    assert not matched(wiring.coupling(positive, "VBN"), wiring.coupling(negative, "VBN"))
    assert matched(wiring.coupling(positive, "VDD"), wiring.coupling(negative, "VDD"))


def test_tolerance_is_five_percent_or_two_femtofarads():
    assert matched(100.0, 95.0) and not matched(100.0, 94.0)
    assert matched(10.0, 8.0) and not matched(10.0, 7.9)


def test_missing_net_fails():
    wiring = read(CASES / "wiring_known.spice")
    with pytest.raises(WiringError):
        wiring.total("FOLDP")
    with pytest.raises(WiringError):
        wiring.coupling("OUTP", "VBNC")


def test_missing_or_garbled_netlist_fails():
    with pytest.raises(OSError):
        read(CASES / "no_such_netlist.spice")
    with pytest.raises(WiringError):
        parse([".subckt core A B", "Cw0 A B wide", ".ends"])
    with pytest.raises(WiringError):
        parse([".subckt core A B", "Cw0 A B 1e-15"])
    with pytest.raises(WiringError):
        parse([".subckt core A B", ".ends"])
