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
now simulates the netlist with those junctions set to zero.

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

Both tables come from Magic's extracted netlist as written, before the shorted
dummies' lumped source junctions were set to zero (layout/dummy_junctions.tcl).
With that correction, which the sign-off now simulates, S21 at tt reads 13.64
to 13.93 dB and 12.59 dB at the least at slow_hot (README, Results), about
0.2 dB above the re-tuned extracted column. The corrected netlist was not run
through review/extraction.tcl.
