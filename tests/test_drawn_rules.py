"""Latch-up ties and wide-metal spaces of the five drawn blocks, as the kit's layout
rules word them (SG13G2 Layout Rules, 7.2 Latch-up, 5.16 Metal1 and 5.17 Metal(n)).

The kit's KLayout deck, which signoff runs, passes a whole N+ or P+ region once any
part of it lies within 20 um of a tie (LU.a, LU.b), and it passed two bottom plates
0.4 um apart that are both wider than 10 um (M5.f). These tests hold every part of
the region and every pair of facing edges to the rule. They read build/gds, which
make layout writes."""

import math
import pathlib

import klayout.db as db
import pytest

from layout.kit import ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ["avemdac_amp", "avemdac_capnet", "avemdac_comparator", "avemdac_bias", "avemdac_drive"]
METALS = {"M1": METAL1, "M2": METAL2, "M3": METAL3, "M4": METAL4, "M5": METAL5}

TIE_REACH = 20.0   # um, LU.a and LU.b
WIDE = 10.0        # um, a line wider than this ...
RUN = 10.0         # um, ... facing another over more than this ...
WIDE_SPACE = 0.6   # um, ... keeps this space (M1.f, Mn.f)


def top_cell(block):
    path = ROOT / "build" / "gds" / f"{block}.gds"
    assert path.is_file(), f"{path} is missing; make layout writes it"
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(block)


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def out_of_reach(layout, active, ties):
    """Parts of active farther than TIE_REACH from every tie. The reach is a 64-sided
    polygon inside the circle, so it is at most 0.03 um short of the rule's."""
    radius = um(layout, TIE_REACH)
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / 64)),
                                  int(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    reach = ties.minkowski_sum(circle).merged()
    return [p.bbox().to_dtype(layout.dbu) for p in (active - reach).merged().each()]


@pytest.mark.parametrize("block", BLOCKS)
def test_every_part_of_n_active_lies_near_a_substrate_tie(block):
    layout, cell = top_cell(block)
    activ, psd, nwell = (region(layout, cell, spec) for spec in (ACTIV, PSD, NWELL))
    far = out_of_reach(layout, activ - psd - nwell, (activ & psd) - nwell)
    assert not far, f"LU.b: N+ Activ more than {TIE_REACH} um from a substrate tie at {far}"


@pytest.mark.parametrize("block", BLOCKS)
def test_every_part_of_p_active_lies_near_a_well_tie(block):
    layout, cell = top_cell(block)
    activ, psd, nwell = (region(layout, cell, spec) for spec in (ACTIV, PSD, NWELL))
    far = out_of_reach(layout, activ & psd & nwell, (activ & nwell) - psd)
    assert not far, f"LU.a: P+ Activ more than {TIE_REACH} um from an NWell tie at {far}"


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("metal", METALS)
def test_wide_lines_keep_their_space(block, metal):
    layout, cell = top_cell(block)
    lines = region(layout, cell, METALS[metal])
    half = um(layout, WIDE / 2)
    wide = lines.sized(-half).sized(half)
    close = lines.space_check(um(layout, WIDE_SPACE), False, db.Metrics.Euclidian, None,
                              um(layout, RUN) + 1)
    faults = []
    for pair in close.each():
        if any(not db.Edges([edge]).interacting(wide).is_empty() for edge in (pair.first, pair.second)):
            faults.append(pair.bbox().center().to_dtype(layout.dbu))
    assert not faults, f"{metal}.f: under {WIDE_SPACE} um beside a line wider than {WIDE} um at {faults}"
