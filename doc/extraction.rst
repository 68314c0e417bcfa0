Schematic against extracted core
================================

The drawn core lna_core (layout/lna_core.tcl) is extracted with capacitance
only, and every transistor finger becomes an instance of its own. The table
compares the amplifier on its schematic netlists (with their wire-load
estimates) against the same amplifier with lna_core extracted, at tt and
slow_hot, from ``tclsh review/extraction.tcl LABEL`` (the sp, noise and
review/input_resonance.sp benches). The input resonance is where Im(Zin) of
the high-gain input crosses zero. S21, S11 and S22 are in high gain, as the
least (S21) or the worst (S11, S22) over the five band points; NF is the worst
in the band.

Our own targets are the post-layout figures of "Chapter 4, Key LNA layout
techniques", section 4.5 (Reducing parasitics), taken before the re-tune: the
input resonance moves by less than 5%, S21 falls by less than 0.5 dB, and NF
rises by less than 0.1 dB.

First tune, before the re-tune
------------------------------

Lg 5.5 nH, Ls 0.5 nH, Ld 6.2 nH, Cm 0.55 pF, CGS 0.40 pF, gate bus 0.5 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Input resonance (GHz)
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - NF (dB)
   * - tt
     - schematic
     - 2.352
     - 14.14 to 14.46
     - -18.5
     - -18.0
     - 1.55
   * - tt
     - extracted
     - 2.228 (-5.3%)
     - 12.73 to 13.18 (-1.41)
     - -14.3
     - -12.6
     - 1.83 (+0.28)
   * - slow_hot
     - schematic
     - 2.325
     - 13.13 to 13.53
     - -15.9
     - -13.4
     - 1.95
   * - slow_hot
     - extracted
     - 2.203 (-5.3%)
     - 11.50 to 12.02 (-1.63)
     - -12.9
     - -10.5
     - 2.39 (+0.44)

All three targets are missed. The resonance moves by 5.3% at both corners,
S21 falls by 1.4 to 1.6 dB and NF rises by 0.28 to 0.44 dB. Most of it is
capacitance at the gate. Each extracted finger carries more gate capacitance
than the one 128-finger model instance, about 0.08 pF in all (11% of the gate's
0.7 pF, which the 5.3% resonance shift implies), so gm over the gate
capacitance falls and the input moves down in frequency. The drain and X
nodes gain wiring and junction capacitance as well. The extraction also gives
the first shorted dummy on X the whole diffusion area of X (177 um² and
1.33 mm of perimeter, about 0.19 pF at tt) on top of every finger's own area,
so X carries that capacitance twice (S carries 44 um2 the same way). We
first estimated that this costs about 0.1 dB of S21; the runs below, against
the corrected netlist, put it near 0.2 dB. It also stalled the operating point
and the function transient at slow_cold (doc/failures.rst), so the sign-off
now simulates the netlist with as=0 ps=0 written on those dummies, which the
kit's card replaces with its own one-finger estimate of both junctions.

Re-tuned
--------

CGS was cut to 0.32 pF, so that the gate holds about 0.7 pF again with the
extracted fingers, and the off-core parts were chosen from the grid of
``make tune`` (review/tune.tcl) at tt, slow_hot and fast_cold: Lg 5.3 nH,
Ld 5.7 nH, with Ls (0.5 nH) and Cm (0.55 pF) kept. The gate bus is 0.6 ohm
from the drawn squares.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Input resonance (GHz)
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - NF (dB)
   * - tt
     - schematic
     - 2.506
     - 14.68 to 14.81
     - -19.1
     - -20.1
     - 1.47
   * - tt
     - extracted
     - 2.360 (-5.8%)
     - 13.41 to 13.71 (-1.27)
     - -18.9
     - -18.1
     - 1.71 (+0.24)
   * - slow_hot
     - schematic
     - 2.490
     - 13.82 to 14.06
     - -18.2
     - -17.0
     - 1.82
   * - slow_hot
     - extracted
     - 2.344 (-5.9%)
     - 12.31 to 12.70 (-1.51)
     - -17.0
     - -13.9
     - 2.19 (+0.37)

On the extracted core the re-tune gains 0.7 dB of S21 at tt and 0.8 dB at
slow_hot, S11 improves by 4 to 5 dB and S22 by 3 to 5 dB. The schematic
columns of the re-tuned design are no longer a target: they carry the
reduced CGS without the extracted fingers' capacitance, so they sit above
the band.

Both tables come from Magic's extracted netlist as written, before as=0 ps=0
was written on the shorted dummies that carried their net's lumped diffusion
(layout/dummy_junctions.tcl; the kit's card then puts its own one-finger
estimate on both junctions of those dummies).
With that correction, which the sign-off now simulates, S21 at tt reads 13.64
to 13.93 dB and 12.59 dB at the least at slow_hot (README, Results), about
0.2 dB above the re-tuned extracted column. The corrected netlist was not run
through review/extraction.tcl.

Redrawn core
------------

lna_core was redrawn with the power-down switch of the replica, with each row
of M1 under a row of M2 and M3's rows beside them, the replica at the centre
of M1's array and CGS beside M1's buses. The wiring capacitance of each net
is the sum of the C elements of Magic's extracted netlist on that net, a
coupling capacitor counted on both of its nets (``make wiring``,
layout/wiring_cap.tcl). The targets were X at most 150 fF and G and S at
most 60 fF each.

.. list-table::
   :header-rows: 1

   * - Drawing
     - X (fF)
     - X to VDDS
     - X to M3's gate
     - G
     - S
     - D
     - VCAS
   * - before the redraw
     - 393.3
     - 146.0
     - 62.3
     - 100.0
     - 100.3
     - 85.0
     - 118.7
   * - attempt 1, routes moved, Metal2 strips over the rows
     - 390.7
     - 144.0
     - 62.6
     - 105.2
     - 103.9
     - 89.2
     - 106.1
   * - attempt 2, a Metal2 pad for each column (drawn)
     - 294.4
     - 108.9
     - 44.4
     - 90.6
     - 84.5
     - 69.1
     - 90.7

Attempt 3 measured single rows of an 80 um M3-like device extracted alone:
40 fingers of 2 um read 13.5 fF from source to drain with pads, 20 fingers of
4 um 13.4 fF and 10 fingers of 8 um 13.3 fF, so wider fingers would save about
17 fF on X (gate coupling only) and were not drawn. Neighbouring Metal1
contact columns couple about 0.27 fF a pair at the contacted pitch, which
scales with the total device width rather than the finger count and puts a
floor of roughly 160 fF on X from M1, M2 and M3 together. The three targets
stay missed, at X 294 fF, G 91 fF and S 85 fF.

With the gate bus at 1.0 ohm (from the new drawing), sp and noise on the
extracted core give:

.. list-table::
   :header-rows: 1

   * - Corner
     - Core
     - S21, high gain (dB)
     - NF, high gain (dB)
   * - tt
     - before the redraw
     - 13.64 to 13.93
     - 1.62 to 1.66
   * - tt
     - redrawn
     - 13.73 to 14.00
     - 1.63 to 1.65
   * - slow_hot
     - before the redraw
     - 12.59 (least)
     - 2.10 (worst)
   * - slow_hot
     - redrawn
     - 12.70 to 13.06
     - 2.05 to 2.09

The "before" rows are the last sign-off run of the former core (README of
that state); the redrawn rows are ``signoff sim`` runs of sp and noise on
this extraction with the reference as signed now. With the gate bus at its
former 0.6 ohm the redrawn core read 1.59 to 1.62 dB at tt and 2.01 to 2.06 dB
at slow_hot, so the re-estimated bus costs about 0.03 dB. The re-tune grid of ``make tune`` (Lg 5.0, 5.3 and 5.6 nH, Ld
5.6, 5.8 and 6.0 nH) at tt, slow_hot and fast_cold on the redrawn core kept
Lg at 5.3 nH and Ld at 5.7 nH: every grid point sits within 0.2 dB of S21 of
them, and moving Lg down costs low-gain S11 (-12.8 dB at 5.0 nH) while moving
Ld up costs S22 at slow_hot (-12.0 dB at 6.0 nH). CGS stays at 0.32 pF,
because the gate's wiring fell by only 9 fF.

Parallel fingers merged
-----------------------

Magic writes every finger of the core as an instance of its own, 646 in all.
layout/merge_fingers.tcl, run by ``make extracted`` after
layout/dummy_junctions.tcl, sums each set of parallel fingers (same model,
sizes, gate and bulk, the same source and drain either way round, and the
same zero-junction side) into one instance with m equal to their count, and
leaves 22 instances. The extracted key of lna_core in signoff/laclna.toml
points at its output, build/extracted/lna_core_merged.spice, so that is the
netlist signed. Under mismatch each merged instance takes one width and one
length draw for all the fingers its m stands for.

Where the extraction costs S21
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

High-gain S21 at tt over the five band points, from ``signoff sim`` of the sp
bench with no samples, cgm_ref and lmatch from their schematics. The ng-merged
netlist is ``tclsh layout/merge_fingers.tcl -ng``; the variants without the
wiring drop the C elements of that netlist and run through the schematic key,
because signoff refuses an extraction with no wiring.

.. list-table::
   :header-rows: 1

   * - lna_core netlist
     - S21, high gain (dB)
   * - schematic, the leaves' LVS netlists (kit default pre_layout = 1)
     - 14.73 to 14.82
   * - schematic with the leaves' wire-load estimates
     - 13.95 to 14.23
   * - extracted, ng-merged, C elements dropped, pre_layout = 1
     - 14.70 to 14.80
   * - extracted, ng-merged, C elements dropped (pre_layout = 0 as extracted)
     - 15.61 to 15.69
   * - extracted, ng-merged
     - 15.16 to 15.23
   * - extracted, m-merged (signed)
     - 13.73 to 14.00
   * - extracted, finger by finger
     - 13.73 to 14.00

Read from the least band point, the extraction's cost of 1.00 dB against the
LVS schematic splits three ways:

- pre_layout = 0, which the extracted netlist carries on each device: the
  kit's card (sg13g2_moslv_parm.lib) then takes 9 nm less gate overlap (lov)
  and a changed dlq, leaving that capacitance to the extraction; +0.91 dB. With pre_layout set back to 1 the ng-merged netlist
  without wiring reads within 0.03 dB of the schematic, so the devices and
  junctions themselves agree.
- the wiring, the C elements of the extraction: -0.46 dB.
- the per-instance gate fringe term: each finger written as its own instance,
  or merged with m, carries the kit's fringe term cfrw of a whole instance,
  which the card divides by ng; -1.43 dB. This is the term that makes
  the ng-merged netlist read 1.4 dB high, and it stays in the signed one.

The m-merged and the finger-by-finger netlists give the same figures to the
printed precision, here and in noise (NF 1.63 to 1.65 dB); tests/merge_test.tcl
holds them within 0.001 dB of S21 at tt.

Run times
~~~~~~~~~

Each bench of signoff/laclna.toml at tt, ``signoff sim ... --corner tt -j 1
--samples 0``, four benches at a time on the eight cores, wall time in
seconds, on the finger-by-finger netlist and on the m-merged one (cgm_ref
with RZ, CZ and RCS).

.. list-table::
   :header-rows: 1

   * - Bench
     - Finger by finger (s)
     - m-merged (s)
   * - sp
     - 11.7
     - 2.2
   * - noise
     - 4.1
     - 1.7
   * - power
     - 5.5
     - 1.8
   * - startup
     - 146.6
     - 12.8
   * - function
     - 336.5
     - 27.5
   * - powerdown
     - 10.3
     - 2.7
   * - wake
     - 95.7
     - 8.0
   * - loops
     - 17.9
     - 3.8
   * - edge
     - 34.0
     - 4.3
   * - model
     - 173.8
     - 22.5
   * - model_short
     - 13.1
     - 5.8

The function bench took 720 to 780 s a corner finger by finger at the design
review, with the former cgm_ref, whose VSTEER settled more slowly after the
gain edge; with the present cgm_ref it takes 336.5 s.
