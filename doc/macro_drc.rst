Kit DRC of the laclna macro
===========================

The macro is one tile, 516 um by 444 um (229,104 um2). It holds lna_core,
cgm_ref, lmatch, Cin, the ten supply decaps, XRdds, the three VDDS decaps and
the antenna diode DGAIN, with a substrate tie ring round the edge
(layout/laclna.tcl). The tile is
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
antenna            0           EN and GAIN_HI each carry a diode, below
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

Antenna diodes
--------------

EN and GAIN_HI reach only gates: cgm_ref's EN buffer (MEP1, MEN1) and the
core's EN and GAIN_HI inverters. A net without a diode falls under Ant.b
(metal at most 200 times the gate area) and Ant.d (vias at most 20 times).
EN has about 1 um2 of gate, so no wire from the tile's edge stays under
those ratios, and the first run of the deck flagged 16 items on the two nets:

===============  =====  ==========================================================
Rule             Items  Gates
===============  =====  ==========================================================
Ant.b_Metal4     2      cgm_ref's EN buffer
Ant.b_Metal5     2      cgm_ref's EN buffer
Ant.b_TopMetal1  2      cgm_ref's EN buffer
Ant.b_TopMetal2  6      cgm_ref's EN buffer, the core's EN and GAIN_HI inverters
Ant.d_TopVia1    2      cgm_ref's EN buffer
Ant.d_TopVia2    2      cgm_ref's EN buffer
===============  =====  ==========================================================

cgm_ref alone already failed Ant.b on Metal4 to TopMetal2 (8 items) through
its own EN track. Each net now carries a kit antenna diode, so the deck
applies Ant.e and Ant.f instead (20000 and 500), which both nets meet by far.
Both the macro and cgm_ref alone now read 0 on the antenna deck.

=====  =======  ===============================  ==============================================
Diode  Net      Device                           Place
=====  =======  ===============================  ==============================================
DEN    EN       dpantenna, 0.45 by 0.45 um       cgm_ref, in the EN buffer's VDD well left of
                                                 MEP1, on MEP1's Metal2 gate bar
DGAIN  GAIN_HI  dpantenna, 0.45 by 0.45 um       top level, right of GAIN_HI's stack down to
                                                 the core, on the core's Metal2 under the stack
=====  =======  ===============================  ==============================================

The deck counts a diode only when its diffusion on the net is larger than
0.16 um2 (Ant.g), and 0.45 um (0.20 um2) is the smallest square the kit's
generator draws. Note that the deck takes a net as protected whatever metal
joins the diode, but we join each one on Metal2 next to its gates, so that
every metal step above the gates sees it. DGAIN has a well of its own, which
is tied over Metal3 to the VDD of the core's GAIN_HI inverter beside the
stack. Each diode adds about 0.2 fF to its pin and, in the kit's card, no
leakage beyond gmin. The power-down current and the wake figures did not
move (doc/failures.rst).

The diodes are P+ in an n-well on VDD rather than the kit's dantenna (N+ in
the substrate). The dantenna card steps its reverse current at -3 n Vt
(61 mV at -40 C, 78 mV at 27 C) by 2.5 pA at -40 C, 37 pA at 27 C and 171 pA
at 85 C, and ngspice does not get past that step on these benches. With a
dantenna on EN the wake bench stopped with "timestep too small" at EN's edge
for every size from 0.45 to 1.0 um, and with one on GAIN_HI the powerdown
bench hung at -40 C for sizes up to 0.5 um. The dpantenna card has no such
step.

An earlier run also flagged Ant.e on TopMetal1 and TopMetal2 at the two
dummy fingers of MR, whose gates are on VSS. VSS then carried an 8.3 um wide
TopMetal1 bus along the tile's bottom edge; with the bus at 4.3 um the items
went away.
