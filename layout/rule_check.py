#!/usr/bin/env python3
# ---------------------------------------------------------------
# rule_check.py  own measure of LU.b and wide-metal spacing
# ---------------------------------------------------------------
"""Own measure of the SG13G2 rules LU.b, M1.e, Mn.e, M1.f/Mn.f and TM2.bR.

    python3 layout/rule_check.py GDS [--cell TOP]

Reads GDS with klayout.db, flattens the top cell and prints one
"name = number" line per rule.  Each rule follows the kit's KLayout deck
(libs.tech/klayout/tech/drc: ihp-sg13g2.drc for the derived layers,
rule_decks/feol/7_2_latchup.drc, beol/5_16_metal1.drc, beol/5_17_metaln.drc,
beol/5_25_topmetal2.drc, values from sg13g2_tech_default.json).  A missing,
empty or unreadable file or a missing top cell exits non-zero with a
message on stderr and prints no figures.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------
# Kit layers (layer, datatype), as in sg13g2.lyp and layers_def.drc
# ---------------------------------------------------------------
ACTIV      = (1, 0)       # Activ.drawing
PSD        = (14, 0)      # pSD.drawing
NSD_BLOCK  = (7, 21)      # nSD.block
NWELL      = (31, 0)      # NWell.drawing
PWELL_BLK  = (46, 21)     # PWell.block
DIGISUB    = (60, 0)      # DigiSub.drawing
IND        = (27, 0)      # IND.drawing
METALS     = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2  = (134, 0)     # TopMetal2.drawing

# ---------------------------------------------------------------
# Rule values in um (sg13g2_tech_default.json)
# ---------------------------------------------------------------
LU_B       = 20.0         # LU_b: reach of a substrate tie
LU_B_STEP  = 0.5          # the deck grows the ties in 0.5 um octagon steps
OCTAGON    = 1            # DRC "octagon_limit" is Region sizing mode 1
# (space, line width above which a line is wide, parallel run above which it counts)
M1_E       = (0.22, 0.3, 1.0)
MN_E       = (0.24, 0.39, 1.0)
MN_F       = (0.6, 10.0, 10.0)      # M1.f and Mn.f share these values
TM2_BR     = (5.0, 5.0, 50.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", type=Path, help="measure the cell that this netlist's first subcircuit names")
    args = parser.parse_args(argv)

    cell = netlist_cell(args.netlist) if args.netlist else args.cell
    layout, top = read_top(args.gds, cell)
    figures = measure(layout, top)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def netlist_cell(path):
    """The name of the first subcircuit in a netlist, or leave with a message."""
    if not path.is_file():
        sys.exit(f"rule_check: {path}: no netlist")
    match = re.search(r"(?im)^\.subckt\s+(\S+)", path.read_text())
    if not match:
        sys.exit(f"rule_check: {path}: no subcircuit in the netlist")
    return match[1]


def read_top(path, cell_name):
    """Read the GDS and pick its top cell, or leave with a message."""
    if not path.is_file() or path.stat().st_size == 0:
        sys.exit(f"rule_check: {path}: missing or empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:          # klayout reports a bad stream here
        sys.exit(f"rule_check: {path}: unreadable: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            sys.exit(f"rule_check: {path}: no cell {cell_name!r}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            sys.exit(f"rule_check: {path}: need one top cell (--cell), found: {names}")
        top = tops[0]
    if top.is_empty() or top.bbox().empty():
        sys.exit(f"rule_check: {path}: cell {top.name!r} holds no shapes")
    return layout, top


def measure(layout, top):
    dbu = layout.dbu

    def um(value):
        return int(round(value / dbu))

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()   # flat, merged

    # LU.b (ihp-sg13g2.drc derivations, 7_2_latchup.drc)
    #   N+ area:  nactiv = Activ not (pSD or nSD.block); nSD need not be drawn
    #   PWell:    the layout extent not NWell, not PWell.block, not the 1 nm
    #             rim of DigiSub (digisub_gap)
    #   N+ FET:   nact_fet = nactiv and PWell    (the area that must be tied)
    #   tie:      ptap = (Activ and pSD) and PWell, i.e. p+ active outside NWell
    #   reach:    ptap grown 40 times by 0.5 um with octagon corners
    activ = region(ACTIV)
    digisub = region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-um(0.001))
    not_pwell = region(NWELL) + region(PWELL_BLK) + digisub_gap
    nact_fet = (activ - (region(PSD) + region(NSD_BLOCK))) - not_pwell
    ptap = (activ & region(PSD)) - not_pwell
    reach = ptap
    for _ in range(int(round(LU_B / LU_B_STEP))):
        reach = reach.sized(um(LU_B_STEP), OCTAGON)
    # The deck flags N+ shapes wholly out of reach (not_interacting); the
    # rule reads "any portion", so an N+ shape counts once when any part of
    # it lies beyond the reach.
    lu_b = nact_fet.not_inside(reach).count()

    # Wide-metal space (5_16_metal1.drc M1.e/M1.f, 5_17_metaln.drc Mn.e/Mn.f,
    # 5_25_topmetal2.drc TM2.bR): the wide part of a layer is what survives
    # shrinking and regrowing by half the width limit; the layer is checked
    # against that part, Euclidean, counting edge pairs whose projection on
    # each other exceeds the parallel-run limit.  Unlike the deck (DSL sep is
    # shielded) the check is transparent: the wide part's edges lie on the
    # layer's own edges and shield two wide lines from each other, so a
    # shielded check never sees a wide line too close to another wide line.
    def wide_space(metal, rule, wide_from=None):
        space, width, run = rule
        base = metal if wide_from is None else wide_from
        wide = base.sized(-um(width / 2)).sized(um(width / 2))
        pairs = metal.separation_check(
            wide, um(space), metrics=db.Metrics.Euclidian,
            min_projection=um(run + 0.001),    # "above run", as the deck
            shielded=False)
        # one violation per merged marker, so A-to-B and B-to-A count once
        return pairs.polygons().merged().count()

    metals = {n: region(layer) for n, layer in METALS.items()}
    topmetal2 = region(TOPMETAL2)
    return {
        "lu_b_violations": lu_b,
        "metal1_wide_space_violations": wide_space(metals[1], M1_E),
        "metal2_5_wide_space_violations":
            sum(wide_space(metals[n], MN_E) for n in (2, 3, 4, 5)),
        "metal_10um_space_violations":
            sum(wide_space(metals[n], MN_F) for n in (1, 2, 3, 4, 5)),
        "topmetal2_wide_space_violations":
            wide_space(topmetal2, TM2_BR, wide_from=topmetal2 - region(IND)),
        "nplus_area_um2": round(nact_fet.area() * dbu * dbu, 3),
        "ptap_area_um2": round(ptap.area() * dbu * dbu, 3),
    }


if __name__ == "__main__":
    sys.exit(main())
