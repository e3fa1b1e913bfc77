#!/usr/bin/env python3
# ---------------------------------------------------------------
# make_rule_cases.py  writes the GDS test layouts for rule_check.py
# ---------------------------------------------------------------
"""Draws small SG13G2 layouts for layout/rule_check.py.

    python3 tests/cases/make_rule_cases.py [OUTDIR]

Writes rule_<case>.gds into OUTDIR (default: this folder; the project
never commits GDS, *.gds is ignored).  Every case has one top cell, TOP.
"""

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
DBU = 0.001

ACTIV      = (1, 0)
PSD        = (14, 0)
NWELL      = (31, 0)
METAL1     = (8, 0)
METAL2     = (10, 0)
METAL3     = (30, 0)
TOPMETAL2  = (134, 0)

NPLUS      = [ACTIV]              # N+ is Activ without pSD
TIE        = [ACTIV, PSD]         # ptap: p+ Activ outside NWell


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("TOP")

    def box(self, layers, x0, y0, x1, y1):
        for layer in layers:
            index = self.layout.layer(*layer)
            self.top.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def pair(self, layer, y, width, space, second, run):
        """Two lines `run` long: `width` wide, then `second` wide `space` above."""
        self.box([layer], 0, y, run, y + width)
        self.box([layer], 0, y + width + space, run, y + width + space + second)

    def write(self, path):
        self.layout.write(str(path))


# ---------------------------------------------------------------
# Latch-up: a 2 x 2 um tie at the origin, N+ areas at given gaps
# ---------------------------------------------------------------
def tie_and_nplus(d, gap, y=0.0):
    d.box(TIE, 0, y, 2, y + 2)
    d.box(NPLUS, 2 + gap, y, 4 + gap, y + 2)


# ---------------------------------------------------------------
# Clean layout: every rule met, each one close to its limit
# ---------------------------------------------------------------
def clean(d):
    d.box(TIE, 0, 0, 2, 2)
    d.box(NPLUS, 15, 0, 17, 2)                # 13 to 15 um right of the tie
    d.box(NPLUS, -19.5, 0, -17.5, 2)          # 17.5 to 19.5 um left of it
    d.box(NPLUS, 14, 14, 16, 16)              # up to 19.8 um off the corner
    d.box([NWELL], 60, -5, 80, 20)            # an NWell tap far away: not LU.b
    d.box(NPLUS, 65, 0, 67, 2)
    # wide lines at legal spaces, with full-length runs
    d.pair(METAL1, 100, 0.5, 0.24, 0.2, 3)
    d.pair(METAL1, 110, 0.28, 0.2, 0.28, 3)   # neither line is wide
    d.pair(METAL2, 120, 0.5, 0.26, 0.2, 3)
    d.pair(METAL3, 130, 0.5, 0.25, 0.2, 3)
    d.pair(METAL3, 135, 0.35, 0.22, 0.35, 3)  # neither line is wide
    d.pair(METAL2, 140, 12, 0.65, 0.3, 12)
    d.pair(METAL2, 160, 9, 0.3, 0.3, 12)      # 9 um is not 10 um wide
    d.pair(TOPMETAL2, 200, 6, 5.2, 2, 60)
    d.pair(TOPMETAL2, 230, 4.5, 3, 2, 60)     # 4.5 um is not 5 um wide


def lu_b_far(d):
    tie_and_nplus(d, 25)


def lu_b_margin(d):
    tie_and_nplus(d, 20.5)


def lu_b_diagonal(d):
    d.box(TIE, 0, 0, 2, 2)
    d.box(NPLUS, 18, 18, 20, 20)              # 22.6 um off the corner, diagonal


def lu_b_tie_in_nwell(d):
    tie_and_nplus(d, 25)
    d.box([NWELL], 20, 0, 26, 6)              # p+ in NWell 3 um from the N+
    d.box(TIE, 22, 3, 24, 5)                  # is no substrate tie


def lu_b_partial(d):
    d.box(TIE, 0, 0, 2, 2)
    d.box(NPLUS, 7, 0, 42, 2)                 # 5 um to 40 um from the tie:
                                              # part of it lies beyond 20 um


# ---------------------------------------------------------------
# Wide-metal space: lines along x from 0, pair() gives full-length runs
# ---------------------------------------------------------------
def m1_wide(d):
    d.pair(METAL1, 0, 0.5, 0.2, 0.2, 3)


def m1_wide_both_sides(d):
    d.pair(METAL1, 0, 0.5, 0.2, 0.2, 3)
    d.box([METAL1], 0, -0.4, 3, -0.2)         # a second line 0.2 um below


def m1_wide_pair(d):
    d.pair(METAL1, 0, 0.5, 0.2, 0.5, 3)       # both lines wide


def m1_run_just_long(d):
    d.box([METAL1], 0, 0, 3, 0.5)
    d.box([METAL1], 1, 0.7, 2.2, 0.9)         # 1.2 um run


def m3_wide(d):
    d.pair(METAL3, 0, 0.5, 0.22, 0.2, 3)


def m3_run_just_long(d):
    d.box([METAL3], 0, 0, 3, 0.5)
    d.box([METAL3], 1, 0.72, 2.2, 0.92)       # 1.2 um run


def m2_10um(d):
    d.pair(METAL2, 0, 12, 0.5, 0.3, 12)


def tm2_wide(d):
    d.pair(TOPMETAL2, 0, 6, 4, 2, 60)


def tm2_wide_pair(d):
    d.pair(TOPMETAL2, 0, 6, 4, 6, 60)


# legal only because the parallel runs are short
def short_run(d):
    d.box([METAL1], 0, 0, 3, 0.5)
    d.box([METAL1], 1, 0.7, 1.9, 0.9)         # 0.9 um run at 0.2 um
    d.box([METAL3], 0, 10, 3, 10.5)
    d.box([METAL3], 1, 10.72, 1.9, 10.92)     # 0.9 um run at 0.22 um
    d.box([METAL2], 0, 20, 12, 32)
    d.box([METAL2], 1, 32.5, 10, 32.8)        # 9 um run at 0.5 um
    d.box([TOPMETAL2], 0, 50, 60, 56)
    d.box([TOPMETAL2], 5, 60, 50, 62)         # 45 um run at 4 um


CASES = [
    clean, short_run,
    lu_b_far, lu_b_margin, lu_b_diagonal, lu_b_tie_in_nwell, lu_b_partial,
    m1_wide, m1_wide_both_sides, m1_wide_pair, m1_run_just_long,
    m3_wide, m3_run_just_long, m2_10um, tm2_wide, tm2_wide_pair,
]


def main(out=HERE):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        drawing = Drawing()
        case(drawing)
        drawing.write(out / f"rule_{case.__name__}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:2])
