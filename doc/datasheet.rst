laclna datasheet
================

laclna is a 2.4 GHz low-noise amplifier hard macro on IHP SG13G2 for the
receivers of IEEE 802.15.4 radios. It takes the antenna signal from a 50-ohm
port, gives about 13.8 dB of gain with a noise figure of 1.6 dB at typical,
and drives a 50-ohm output. A pin selects a low-gain mode about 9.7 dB lower
for strong signals, and a second pin, EN, powers it down to well under 1 uA
with EN at VSS and wakes it within 0.5 us. The macro runs from one supply of
1.08 to 1.32 V and holds its specification from -40 to 85 C.

The amplifier is an inductively degenerated cascode on sg13_lv NMOS. Its bias
comes from a self-biased constant-gm reference with start-up, through a
replica mirror that feeds M1's gate through rppd, so the gain follows gm
rather than current and moves little over process and temperature. The gain
step steers part of the signal current away from the load with a third
device, M3, while M1 keeps its bias. An L-match of Ld, Cm and RO turns the
drain into a 50-ohm output.

Block diagram
-------------

::

      VDD ──Ld (Q 10)──┬── RP ── VDD          VDD ── 84 pF ── VSS     VDDS ── 29 ohm rsil ── VDD, 25 pF
                       D ────── Cm ──┬── RFOUT
                       │             RO ── VSS
                      M2 ── VCAS ◄── cgm_ref (clamp)      M3 ── inverter on VSTEER ◄── buffer on VDD ◄── GAIN_HI
                       X ───────────────────────────────── X
                      M1
    RFIN ── Cin ── Lg ── RG ─┤ G ◄── RB ◄── Mr under M2r (lna_replica) ◄── IREF ◄── cgm_ref ◄── EN
                      Ls (Q 10)                 └─ switch to VSS ◄── EN
                      VSS

M1 and M2 are 256 um wide (128 fingers of 2 um at 0.13 um). The cascode
pair, the replica and the steering devices form the drawn core, lna_core,
150 um by 83 um. The passives around it (Cin, the lumped inductors, the
decoupling and the L-match) are kit capacitors and resistors and lumped
inductor models.

.. image:: lna_core.png
   :width: 600

Layout
------

The macro is one filled tile of 516 um by 444 um (229,000 um2) with a
substrate ring, holding the drawn core, the reference, the L-match's passives,
Cin and the decoupling. Its pins are on TopMetal2 at the edges: RFIN on the
left and RFOUT on the right, each between two VSS pins, GAIN_HI and EN on the
left, the inductor pins LG, G, S and D along the bottom with a VSS pin beside
S and a VDD pin beside D, and VDD and VSS at the top. The pin positions are
in the README and the LEF (build/lef/laclna.lef).

.. image:: laclna.png
   :width: 600

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Written by
   * - Symbol
     - xschem/laclna.sym
     - hand-written
   * - SPICE
     - spice/laclna.spice and the cells' netlists
     - ``make netlist``
   * - LVS netlist
     - build/cdl/laclna.cdl
     - ``make macro``
   * - GDS, filled
     - build/gds/laclna.gds
     - ``make macro``
   * - LEF abstract
     - build/lef/laclna.lef
     - ``make macro``
   * - Extracted netlist
     - build/extracted/laclna_merged.spice
     - ``make macro``
   * - Real-number model
     - model/laclna.sv
     - hand-written, fitted per corner by the model bench
   * - Touchstone
     - build/touchstone/laclna_hg_tt.s2p, laclna_lg_tt.s2p
     - ``make touchstone``

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - RFIN
     - input
     - 50 ohms, DC blocked by Cin (6 pF)
   * - RFOUT
     - output
     - 50 ohms, DC blocked by Cm, RO to VSS
   * - GAIN_HI
     - input
     - CMOS, 1 (VDD) is high gain. VIL 0.3 VDD, VIH 0.7 VDD. The input
       switches at 0.51 to 0.54 VDD over the corners.
   * - EN
     - input
     - CMOS, 1 (VDD) is on, 0 powers the amplifier down and overrides
       GAIN_HI. VIL 0.3 VDD and VIH 0.7 VDD set the logic state only, and
       the power-down current holds with EN at VSS. At VIL the EN inverters
       conduct and the supply current goes past the 10 uA limit at ff,
       1.32 V, 85 C, so EN must be driven to VSS to power down (EN at VDD/2
       is under Power-down).
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - at most 0.1 nH to the ground of source and load
   * - LG
     - to Lg
     - Cin's lower plate; Lg (5.3 nH) from here to G
   * - G
     - to Lg
     - M1's gate bus
   * - S
     - to Ls
     - M1's source; Ls (0.5 nH) from here to VSS
   * - D
     - to Ld
     - the cascode's drain; Ld (5.7 nH) from VDD to here

Application
-----------

The input is matched to 50 ohms by Lg (5.3 nH) and Ls (0.5 nH) with M1's gate
capacitance, and the output by Ld (5.7 nH), RP, Cm and RO. The three
inductors are lumped models with Q = 10 at 2.44 GHz (spice/inductor_q10.spice)
and sit outside the macro, which has a pin at each of their ends (LG and G for
Lg, S for Ls, D for Ld). Every figure here is taken with them placed as in
benches/board.spice, with M1's drawn gate bus as 1.0 ohm in series with Lg.
An integration that uses other inductors must hold their Q at 10 or better and
re-tune Lg and Ld.

The output's return current flows through the VSS connection, which is in
series with the input loop, so the inductance from VSS to the ground of the
source and load must stay at or below 0.1 nH (several down-bonds or an
exposed pad). Every figure below is taken with 0.1 nH there. The macro holds
84 pF of supply decoupling, and was simulated with the supply fed through
1 ohm and 1 nH, as from a bond wire. GAIN_HI and EN were driven through
1 kohm with 1 ns edges.

Power-down
----------

With EN at VSS every static path of the macro opens and nothing switches in
the RF path (README, Power-down). The supply current then falls to leakage,
and after EN rises the reference restarts from its zero state through its
start-up, so the amplifier is back at full gain well within 1 us. The
receiver can therefore power the LNA down between clear-channel checks and
frames; the standard's 192 us receive turnaround leaves ample margin. S11
with EN low is about -2 to -3 dB: the input is then reactive and no longer
matched.

EN is not filtered. A low pulse of 5 ns on EN disturbs the bias: the supply
current is back within 2% of its settled value 0.17 to 0.24 us after it, and
the gain 1 us after it is the settled gain (tt, slow_cold and fast_cold,
Power-down review runs in doc/design_review.rst). EN held at VDD/2 draws
46 uA at tt (101 uA at fast_cold) with the amplifier off, because the EN
inverters conduct.

.. image:: wake.png
   :width: 600

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Ambient temperature
     - -40
     - 27
     - 85
     - C
   * - Frequency
     - 2.400
     -
     - 2.4835
     - GHz

The corners are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, resistors and
capacitors at wcs), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff,
1.32 V, -40 C, bcs).

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - S21, high gain
     - 2.400 to 2.4835 GHz
     - 12.72 (slow_hot)
     - 13.74 to 14.00
     - 14.59 (fast_cold)
     - dB
     - extracted
   * - S21, high gain, mismatch
     - 20 samples at tt and at slow_hot
     - 12.36 (slow_hot)
     - 13.31 to 14.35 (tt)
     -
     - dB
     - extracted
   * - S21 spread, high gain
     - corners and mismatch at tt
     -
     -
     - 1.87
     - dB
     - extracted
   * - S21 sigma, high gain
     - 300 samples, tt / slow_hot
     -
     - 0.237 / 0.228
     -
     - dB
     - extracted (make mismatch; 0.204 / 0.185 on the schematic)
   * - Gain step sigma
     - 300 samples, tt / fast_cold
     -
     - 0.162 / 0.177
     -
     - dB
     - extracted (make mismatch)
   * - S21, low gain
     - 2.400 to 2.4835 GHz
     - 3.39 (slow_hot)
     - 4.10 to 4.16
     - 4.54 (fast_cold)
     - dB
     - extracted
   * - Gain step
     - 2.400 to 2.4835 GHz
     - 9.33 (slow_hot)
     - 9.64 to 9.84
     - 10.13 (fast_cold)
     - dB
     - extracted
   * - Noise figure, high gain
     - 50-ohm source, .noise
     - 1.23 (fast_cold)
     - 1.63 to 1.65
     - 2.08 (slow_hot)
     - dB
     - extracted
   * - Noise figure, low gain
     - 2.44 GHz
     - 3.98 (fast_cold)
     - 4.76
     - 5.50 (slow_hot)
     - dB
     - extracted (model bench, noise run)
   * - S11, high gain
     - 2.400 to 2.4835 GHz
     -
     - -18.2
     - -16.3 (slow_cold)
     - dB
     - extracted
   * - S11, low gain
     - 2.400 to 2.4835 GHz
     -
     - -14.8
     - -14.1 (slow_hot)
     - dB
     - extracted
   * - S22, high gain
     - 2.400 to 2.4835 GHz
     -
     - -20.8
     - -14.7 (slow_cold)
     - dB
     - extracted
   * - S22, low gain
     - 2.400 to 2.4835 GHz
     -
     - -17.0
     - -11.8 (fast_cold)
     - dB
     - extracted
   * - Stability factor mu, high gain
     - 0.1 to 10 GHz, least
     - 1.096 (slow_hot)
     - 1.106
     -
     -
     - extracted
   * - Stability factor mu, low gain
     - 0.1 to 10 GHz, least
     - 1.096 (slow_hot)
     - 1.106
     -
     -
     - extracted
   * - Supply power, high gain
     - tt, 1.2 V, 27 C, bias included
     -
     - 7.01
     -
     - mW
     - extracted
   * - Supply current, EN low
     - EN at VSS, after settling, -40 to 85 C
     -
     - 0.016
     - 0.77 (ff, 1.32 V, 85 C)
     - uA
     - extracted
   * - Wake time
     - EN's rising edge to the supply current within 2%
     - 0.31 (fast_cold)
     - 0.38
     - 0.48 (slow_cold)
     - us
     - extracted
   * - Gain 1 us after EN's rising edge
     - high gain, -40 dBm tone
     - 12.84 (slow_hot)
     - 13.81
     - 14.47 (fast_cold)
     - dB
     - extracted
   * - S11, EN low
     - 2.400 to 2.4835 GHz
     - -3.35 (slow_cold)
     - -2.8 to -3.1
     - -2.58 (fast_cold)
     - dB
     - extracted
   * - Input P1dB, high gain
     - 2.44 GHz
     - -11.97 (fast_cold)
     - -11.59
     - -11.30 (slow_cold)
     - dBm
     - model
   * - Input P1dB, low gain
     - 2.44 GHz
     - -4.20 (fast_cold)
     - -4.07
     - -3.61 (slow_cold)
     - dBm
     - model
   * - Input IIP3, high gain
     - tones 2.435 and 2.440 GHz, -35 dBm each
     -
     - 2.16
     -
     - dBm
     - extracted (make twotone-transistor, tt, before the power-down step)
   * - Input IIP3, low gain
     - tones 2.435 and 2.440 GHz, -35 dBm each
     -
     - 7.54
     -
     - dBm
     - extracted (make twotone-transistor, tt, before the power-down step)
   * - Transient gain after a slow supply ramp
     - from 0 V, no operating point
     - 12.89 (slow_hot)
     - 13.86
     - 14.52
     - dB
     - extracted
   * - Start-up branch current after settling
     - share of the reference current
     -
     - 2.5e-5
     - 2.9e-5 (slow_hot)
     - %
     - extracted
   * - GAIN_HI switching threshold
     -
     - 0.51
     -
     - 0.54
     - VDD
     - schematic (make review, gain_threshold, before the power-down step)
   * - Gain settling to low gain
     - 90% of the move, from the GAIN_HI edge
     - 4.7 (fast_cold)
     - 6.1
     - 11.5 (slow_hot)
     - ns
     - extracted (model bench, tone run)
   * - Gain settling to high gain
     - 90% of the move, from the GAIN_HI edge
     - 0.9 (fast_cold)
     - 1.0
     - 2.1 (slow_hot)
     - ns
     - extracted (model bench, tone run)

Sources: "extracted" is ``signoff run signoff/laclna.toml`` with lna_core,
cgm_ref and lmatch from their extracted layouts (Magic, capacitance only, the
gate bus as one 1.0 ohm resistor, each set of parallel fingers merged into one
instance with m) and the top level from spice/laclna.spice, at the four
corners and over 20 fixed-seed mismatch samples at tt and at slow_hot (the step at
fast_cold), as
run inside .ci/run on a clean clone of this state. The power-down rows come
from its powerdown bench (every corner at -40, 27 and 85 C) and its wake
bench.
"extracted (model bench, ...)" is a transistor run of the model bench inside
that sign-off run: the low-gain noise figure comes from its .noise run at
2.44 GHz, and the settling times are the 90% crossings of the per-period gain
of its tone run through a GAIN_HI sequence. The IIP3 rows come from
``make twotone-transistor`` (one two-tone transient per mode, -35 dBm per
tone, on the extracted core at tt; doc/twotone.rst). "schematic" names its
run: ``make mismatch`` (300 samples on the schematic netlists) or
``make review`` (the DC sweep of the gain pin at the four corners,
doc/design_review.rst finding 16).
"model" is the real-number model, fitted by the model bench at each corner to
its own runs on the extracted core and run in Icarus. The curves below come
from ``make plots`` (review/curves.tcl and doc/plots.py) on the extracted
core at tt, slow_hot (least gain) and fast_cold (most gain). Rows and curves
marked "before the power-down step", and the S-parameter, noise, mu and
compression curves below, come from runs of the circuit before EN, VSTEER
and the redrawn core were added, and were not run again. Of the rows run
again, S21 and the noise figure moved by at most 0.15 dB, and the worst
low-gain S22 from -12.6 to -11.9 dB (fast_cold).

Curves
------

.. image:: sparams.png
   :width: 600

.. image:: nf.png
   :width: 600

.. image:: mu.png
   :width: 600

The least mu of all four corners is 1.083, at 10 GHz at slow_cold in high
gain, which this plot (three corners) does not show.

.. image:: compression.png
   :width: 600

Real-number model
-----------------

model/laclna.sv is a real-number SystemVerilog model for chip simulation. It
works on the complex envelope of the incident wave at RFIN (peak volts on
50 ohms) around a carrier given as a parameter, and gives the envelope of the
voltage across the 50-ohm load. Each gain mode applies its own band shape,
a constant and two resonances,

    H(f) = G exp(j phi) / [(1 + j 2 Q1 (f - F1)/F1) (1 + j 2 Q2 (f - F2)/F2)],

its own AM-AM law on the input-referred amplitude A = |y| / |H(2.44 GHz)|,

    g(A) = [1 + 2p (A/A_ip3)^2 + (A/A_sat)^(2p)]^(-1/(2p)),

and its own input noise, white with the noise figure at 2.44 GHz, from a
seeded generator. The (A/A_ip3)^2 term is the law's third-order term, set so
that the model's two-tone IIP3 at tt meets the transistors' (doc/twotone.rst),
and A_sat and p are fitted to a stepped-tone compression run in each mode. When
GAIN_HI changes, the output moves from one mode's path to the other's after a
delay, with a first-order settling, both fitted to a transient of the
transistors. While en is low the output is zero and no noise is added. After
en rises the output returns after a delay with a first-order settling, both
fitted at each corner to M1's current after EN's rising edge in a bias
transient of the transistors (benches/model_wake.sp), taken at its 10% and
90% crossings. Icarus (iverilog -g2012) and Verilator run it.

.. list-table::
   :header-rows: 1

   * - Port or parameter
     - Meaning
   * - rfin_i, rfin_q (real)
     - complex envelope of the incident wave at RFIN, peak volts on 50 ohms
   * - rfout_i, rfout_q (real)
     - complex envelope of the voltage across the 50-ohm load
   * - gain_hi
     - 1 for high gain
   * - en
     - 1 for on; 0 gives a zero output with no noise
   * - CARRIER_HZ
     - carrier of the envelope (default 2.44e9)
   * - SAMPLE_S
     - envelope sample period (default 0.1 ns; at most 0.05 dB of band-shape
       error within 300 MHz of the carrier)
   * - SEED, NOISE
     - seed of the noise generator; NOISE = 0 for a noiseless run

The parameters of each corner are one generated file, laclna_params.svh,
which the model bench writes into its run folder
(build/signoff/laclna/spec/model/CORNER/model/) and which is found on the
include path (iverilog -I). The model is valid from 2.2 to 2.8 GHz, the range
of its fit.

The model bench's figures at each corner, from the model run in Icarus
against transistor figures of the extracted core that its fit did not use
(``signoff run signoff/laclna.toml``, benches model and model_short, with the
law's third-order term of model/third_order.txt):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest S21 difference (dB)
     - Least high-gain S21 (dB)
     - Compression difference, high / low gain (dB)
     - P1dB, high / low gain (dBm)
   * - tt
     - 0.117
     - 13.72
     - 0.16 / 0.09
     - -11.61 / -4.09
   * - slow_hot
     - 0.152
     - 12.70
     - 0.12 / 0.08
     - -11.12 / -3.81
   * - slow_cold
     - 0.206
     - 13.13
     - 0.12 / 0.04
     - -11.16 / -3.45
   * - fast_cold
     - 0.131
     - 14.46
     - 0.16 / 0.07
     - -11.92 / -4.26

The fitted wake has a delay of 68 to 125 ns and a time constant of 73 to
105 ns over the corners (85 and 87 ns at tt).

The S21 difference is the largest over both modes at the band points between
those of the fit grid from 2.2 to 2.8 GHz, at 2.4835 GHz, and in three tone
windows of a transient with GAIN_HI high, low and high again. The compression
difference is at the one level of each mode's stepped-tone run that the fit
left out (-12 dBm in high gain, -4.5 dBm in low gain). The model's gain and
P1dB at the sixteen channel centres are in doc/band.rst, and its IIP3 beside
the transistors' in doc/twotone.rst.

Bias loops
----------

Four local loops set the bias: the VCAS follower, its VSTEER copy, the
replica's cascoded diode (Mr's gate from M2r's drain, with CG) and the beta
multiplier's positive loop. The followers' pass devices run from VDD. The
VCAS follower is compensated by RZ (10 kohm rppd) and CZ (2 pF cmim) from its
pass device's gate to VDD, and the VSTEER follower by RCS (500 ohm rppd) in
series with its 2.4 pF decap CS; CVIN (2.4 pF) holds their shared input.
With EN low both followers park near VDD. The margins are the worst over high
gain, low gain and the state right after a high-to-low GAIN_HI edge, from a
Tian probe at one device's gate in each loop (benches/loops.tcl).

.. list-table::
   :header-rows: 1

   * - Loop
     - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
   * - VCAS follower
     - phase margin (deg)
     - 72.1
     - 114.7
     - no crossing
     - 78.0
     - at least 45
   * - VCAS follower
     - gain margin (dB)
     - 43.5
     - 50.1
     - 66.0
     - 43.6
     - at least 10
   * - VSTEER follower
     - phase margin (deg)
     - 51.7
     - 87.8
     - no crossing
     - 67.5
     - at least 45
   * - VSTEER follower
     - gain margin (dB)
     - 23.1
     - 34.6
     - 36.4
     - 20.6
     - at least 10
   * - Replica
     - phase margin (deg)
     - 92.9
     - 94.3
     - 93.3
     - 92.2
     - at least 45
   * - Replica
     - gain margin (dB)
     - 52.5
     - 53.9
     - 53.0
     - 50.8
     - at least 10
   * - Beta multiplier
     - loop gain at DC
     - 0.35
     - 0.31
     - 0.36
     - 0.38
     - at most 0.8
   * - Low-gain S21 settling
     - within 0.2 dB of final after the high-to-low edge (ns)
     - 10.2
     - 13.9
     - 13.9
     - 5.3
     - at most 15

VSTEER comes within 2 mV of its low-gain value 10.4 ns after the
high-to-low edge at tt, 25.8 ns at slow_hot, 12.7 ns at slow_cold and 7.2 ns
at fast_cold (edge bench, row vsteer_settle, at most 30 ns), after a dip of
104 to 284 mV and an overshoot of at most 31 mV; VCAS moves by at most
2.4 mV at either edge.

At slow_cold both followers sit at VDD in every state, their loop gain stays
below one and they have no unity-gain crossing; the gain margin there is the
loop gain's peak below 0 dB. Source: the loops, edge and function benches in
``signoff run signoff/laclna.toml`` inside .ci/run on a clean clone, with
lna_core, cgm_ref and lmatch extracted and merged.

Output for a mixer's input
--------------------------

laclna_mx is the same macro with lmix (RP about 185 ohm, Cc about 1 pF) in
place of the L-match, for a mixer on the same die, and Ld re-tuned to 14 nH
on the board. It was designed for the load of benches/mixer_ref.spice: a
quadrature passive mixer of four 20 um sg13_lv_nmos switches on 25% LO
phases at 2.44 GHz, driven through kit inverters (8 um NMOS, 16 um PMOS),
each into 15 pF with 200 kohm to a 0.3 V common mode, a baseband corner of 8
to 12 MHz. That mixer's input reads about 1.2 kohm parallel 73 fF at tt.
Conversion gain is the baseband's differential I and Q magnitude over the
source's EMF/2 with the tone at the LO. Figures are from ``signoff run
signoff/laclna_mx.toml`` (lna_core and cgm_ref extracted, lmix from its
sheet).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
   * - Conversion gain, high gain
     - 26.69 (slow_hot)
     - 26.84
     - 27.13 (slow_cold)
     - dB
   * - Step of the conversion gain
     - 9.84 (slow_hot)
     - 9.99
     - 10.12 (fast_cold)
     - dB
   * - Noise figure to MXIN, high gain
     - 1.33 (fast_cold)
     - 1.76
     - 2.21 (slow_hot)
     - dB
   * - S11, high gain / low gain, worst of the band
     -
     - -15.9 / -13.7
     - -14.2 / -13.2
     - dB
   * - Gain spread over the band
     -
     - 0.27
     - 0.31 (slow_hot)
     - dB
   * - Supply power, high gain, LO excluded
     -
     - 7.00
     -
     - mW

A baseband of v_n per branch adds v_n² / (A² k T0 50 ohm) to the noise factor,
with A the conversion gain as a voltage ratio, so 24 dB with 4 nV/√Hz adds
0.32. The noise figure above is the amplifier's alone into a linear stand-in
for the mixer. ``tclsh review/lo_sweep.tcl`` writes the conversion gain at
the sixteen channel centres to doc/lo_sweep.rst; it has not been run yet.

Notes
-----

Every DC path stays within the process specification's current densities for
11 years at 105 C; the table of currents against limits is in
doc/design_review.rst (Current density). M1's gate resistance is modelled
with the kit's rfmode = 0 on every device, and the drawn gate bus (from the
core's G pin to M1's fingers, contacted at both ends) stands as one 1.0 ohm
resistor at G, estimated from its squares, for schematic and extracted runs
alike, because a capacitance-only extraction leaves it out. rfmode = 0 is the
one that describes the drawn gate: the kit's KLayout LVS deck gives rfmode = 1
only to devices that it extracts as its RF MOS cells (rule deck
rfmos_model_mapping), while our fingers are the plain sg13_lv_nmos of the
kit's generator, which it keeps at rfmode = 0. On the schematic's single
128-finger instance rfmode = 1 adds a fixed 40 ohms; on the extracted fingers
it moves NF by about -0.01 dB at tt (doc/design_review.rst, findings 17 and
33).

After GAIN_HI falls, M3's gate charge comes from VSTEER's follower, whose
pass device runs from VDD, so VCAS dips by only 2.3 to 3.2 mV (function bench)
and low-gain S21 is within 0.2 dB of its final value 5.3 to 13.5 ns after the
edge (Bias loops). The model's first-order switch follows the first 90% of
the move and not the tail.

Touchstone files of both modes at tt, 0.1 to 10 GHz, come from
``make touchstone`` (build/touchstone/laclna_hg_tt.s2p and
laclna_lg_tt.s2p, extracted core).
