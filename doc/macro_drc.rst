Kit DRC of the laclna macro
===========================

The macro is one tile, 516 um by 444 um (229,104 um2). It holds lna_core,
cgm_ref, lmatch, Cin, the ten supply decaps, XRdds and the three VDDS decaps,
with a substrate tie ring round the edge (layout/laclna.tcl). The tile is
filled by the kit's own filler (libs.tech/klayout/tech/scripts/filler.py),
which layout/macro_fill.py runs with keep-outs over the core, Cin, lmatch,
XRdds and the input-side and D wires. Metal5 is not filled, because the MIM
bottom plates already bring it close to its 60% ceiling.

signoff runs the kit's main and maximal decks on the macro, and its density
deck too, since the cell is marked as a finished tile. It never runs the
antenna deck. The kit's own runner covers all four, so we run it on the filled
GDS as well, on one thread:

.. code-block:: sh

   python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/gds/laclna.gds --topcell=laclna --run_dir=build/macro_drc \
       --mp=1 --density_thr=1 --antenna

The run takes about 45 s. Note that without ``--density_thr=1`` the density
deck takes every core of the machine.

Results
-------

=================  ==========  =========================================
Deck               Violations  Notes
=================  ==========  =========================================
main (FEOL, BEOL)  0
maximal            0
density            0           see the table below
antenna            16          EN and GAIN_HI, gates only, listed below
=================  ==========  =========================================

Global densities of the filled tile:

=========  =======  ==========
Layer      Density  Rule
=========  =======  ==========
Activ      39.5%    35 to 55%
GatPoly    22.0%    at least 15%
Metal1     42.3%    35 to 60%
Metal2     42.0%    35 to 60%
Metal3     36.5%    35 to 60%
Metal4     36.7%    35 to 60%
Metal5     52.7%    35 to 60%
TopMetal1  59.6%    25 to 70%
TopMetal2  34.3%    25 to 70%
=========  =======  ==========

Metal3 and Metal4 have the least margin, about 1.5 points. A larger keep-out
or a bigger cell in the tile can take them under 35%, so check this table
after any change.

Antenna violations left
-----------------------

All 16 items sit on two nets whose only loads are gates, so no rule with a
protection diode applies:

==============  =====  ==============================================================
Rule            Items  Gates
==============  =====  ==============================================================
Ant.b_Metal4    2      cgm_ref's EN buffer (MMEP1, MMEN1)
Ant.b_Metal5    2      cgm_ref's EN buffer
Ant.b_TopMetal1 2      cgm_ref's EN buffer
Ant.b_TopMetal2 6      cgm_ref's EN buffer, the core's EN and GAIN_HI inverters
Ant.d_TopVia1   2      cgm_ref's EN buffer
Ant.d_TopVia2   2      cgm_ref's EN buffer
==============  =====  ==============================================================

cgm_ref alone already fails Ant.b on Metal4 to TopMetal2 (8 items) through
its own EN track, and the macro's EN and GAIN_HI wires from their edge pins
add the rest. EN has about 1 um2 of gate, so the rule's ratio of 200 allows
about 200 um2 of metal in all, which no wire from the tile's edge stays
under. The fix is a kit antenna diode (dantenna, substrate to net) on each
of the two nets, drawn next to the gates. A diode is a device, so it must
first be added to the schematic (spice/laclna.spice, or cgm_ref's sheet for
its EN), otherwise LVS fails.

An earlier run also flagged Ant.e on TopMetal1 and TopMetal2 at the two
dummy fingers of MR, whose gates are on VSS. VSS then carried an 8.3 um wide
TopMetal1 bus along the tile's bottom edge; with the bus at 4.3 um the items
went away.
