Design failures
===============

Each failure met while building laclna, with its cause and its fix. All figures
are from schematic simulation in ngspice, taken from the design runs of each
block at the time unless a note names a signoff or review run.

Gain step too small with W3/W2 = 1.7
------------------------------------

With M3 at 1.7 times M2's width the step read 8.3 to 8.6 dB at tt. In low gain
the impedance at X falls, so M1's own signal current rises by about 1.7 dB
(M1's output resistance is only about 320 ohms). M3 also runs at a lower Vds
than M2 because of the drop across the VDDS feed, so gm3/gm2 is below the
width ratio. M3 therefore has to take about 74% of the signal current, not 68%.
W3/W2 was raised to 2.5 (320 fingers of 2 um) on the sp bench, which gives a
step of 9.9 to 10.1 dB at tt.

S22 at the corners with the first output match
----------------------------------------------

The first tune (Ld 7 nH, RP about 990 ohms, Cm 0.45 pF) gave S22 of -11.9 dB
in high gain at slow_hot and -10.4 dB in low gain at fast_cold, both at band
edges. The two modes centre their tanks at different frequencies, because in
low gain M2 shows about 57 fF less capacitance and a lower output resistance,
and Cm moves by 10% with the cap corner. Ld, RP and Cm were chosen again from a
grid over the four corners for the best worst-case S22 (6.2 nH, 683 ohms,
0.55 pF), which brought the worst case to -12.1 dB. High-gain S21 at tt fell
from about 15.4 to 14.2 dB as a result.

M3's gate too slow
------------------

With an 8/4 um inverter driving the 5 pF gate capacitor, M3's gate took 9.5 ns
to reach 90% at slow_cold. The inverter was doubled (16 um PMOS, 8 um NMOS),
which gives 5.2 ns on and 4.1 ns off.

gm1 moving with VDD
-------------------

The first reference moved gm1 by about 3.5% over 1.08 to 1.32 V. The PMOS
mirror's Vsd differed between the branches, and the beta multiplier amplifies
a mirror error roughly five times. Longer PMOS devices barely helped. Cascoded
PMOS legs, with a cascode bias that exists in the zero state, and 1 um NMOS
cascodes brought the movement to -1.4% and +0.8%.

Reference mirror in triode
--------------------------

After the first cascode attempt the main PMOS of the mirror had only 0.09 V
across it and one NMOS cascode was in triode at 1.08 V, because the series
resistor of the PMOS cascode bias was too small and the one of the NMOS
cascode bias too large. The two rppd resistors were resized (30 um and 21 um
long).

Slow VCAS recovery
------------------

The VCAS follower first took 60 to 100 ns to recover from a gain-pin edge at
ff, 85 C. The uncascoded sink left the follower node with almost no gain, and
a wide pass device ran the follower's input device in triode. The sink was
cascoded and the pass device reduced to 8 um with the follower bias raised,
which gives 13 ns at ff. The slow corners still take 29 to 37 ns because VCAS
sits against the filtered supply there. The function bench holds each gain
state for 53 ns (130 tone periods) and reads the gain over the last 32.

Step moving with the board supply
---------------------------------

With 59 pF of supply decap the step moved by 0.31 dB at tt between a board
supply of 1 ohm and one of 1 ohm and 1 nH, above the 0.3 dB that the design
review allows. The output's return current splits between the VSS connection
(0.1 nH) and the supply feed, and a stiffer supply takes more of it past the
shared VSS inductance. The decap was raised to 84 pF (ten 75 um cmim squares),
which brings the movement to 0.24 dB.

First bias current
------------------

The first sizing of R gave M1 4.73 mA at tt. R was trimmed from 9 um to
8.65 um of rppd (8.3 um overshot to 5.33 mA).

Inductor model missing from lmatch
----------------------------------

The first signoff sim of every bench stopped with "the schematic of lmatch has
no .subckt inductor_q10", because the sign-off tool wants each cell's own
schematic files to define every subcircuit the cell uses, and a model given
only in the configuration's spice include does not count. lmatch's schematic
key in signoff/laclna.toml now lists spice/inductor_q10.spice beside the
netlist.

Schematic netlist exit code
---------------------------

xschem exited with code 10 on lna_cascode, because its ports were drawn as
iopin while the symbol declared them as inputs. G, VCAS and GAIN_HI are now
ipin.

Periodic PWL tone
-----------------

The first tone source was a repeating PWL with r=0, so that each 1/32 period
was a breakpoint. ngspice-45 at some repeats read another source's value and
put one-step 1.2 V spikes on the tone. The tone is now a plain sine, and a
separate pulse source on its own node supplies the breakpoints.

Apostrophe in a control-block comment
-------------------------------------

An apostrophe in a comment inside a .control loop cut the startup bench's loop
to one run when ngspice read the deck directly (the sign-off tool strips
comments, so it did not show there). The decks now carry no apostrophes.

A measure window past the end of the run
----------------------------------------

meas with a window past the end of the transient printed 0 without failing.
The power bench now checks that the run covers its window, and the other
benches read vectors directly.

Mismatch tail of the first reference
------------------------------------

300 fixed-seed samples of the sp bench at tt read a least S21 of 11.62 dB and
a sigma of 0.51 dB, where the 20 samples of the sign-off read 13.05 dB. The
reference's unit device was one 2 um finger with about 90 mV across R, so its
Vth mismatch against the K device moved the bias current by several percent.
The unit device became 4 of M1's fingers, K went from 4 to 16 (a 64-finger K
device, about 150 mV across R), the mirror legs of the core were scaled with
it, and the replica became 8 fingers under an 8-finger cascode (N = 16). The
same run then reads 13.58 dB at its worst sample and a sigma of 0.22 dB
(doc/mismatch.rst, schematic).

First K device near triode
--------------------------

With K = 16 the K device, at a low current density, sat at only 0.09 to
0.10 V of Vds at slow_cold and fast_cold. RC, which sets the NMOS cascode
bias, went from 21 to 27 um of rppd, which raises both core drains by about
0.07 V (K device 0.14 to 0.17 V over the four corners).

Operating point at slow_cold in low gain
----------------------------------------

After the bias was resized and the gain pin buffered from VDD, the low-gain
operating point at slow_cold no longer converged in gmin or source stepping,
and ngspice fell back to a transient operating point. That ramp starts the
reference through its start-up branch, as a power-up would, and a dead
reference would fail every gain row, so the figures stand. The review decks
(op listing, gain threshold) carry a .nodeset of the reference's running
state, with which every corner converges directly. The same hint made the sp
bench worse at slow_cold, and ngspice options (itl1, gminsteps) only moved the
failure to fast_cold, so the product benches have neither.

Gain and match lost to the extraction
-------------------------------------

With lna_core extracted, S21 fell by 1.4 dB at tt and 1.6 dB at slow_hot, the
input resonance moved down by 5.3%, and high-gain S22 reached -10.5 dB at
slow_hot. The extracted fingers carry about 0.08 pF more gate capacitance than
the schematic's one instance, and the drain and X gain wiring capacitance.
CGS was cut from 0.40 to 0.32 pF and Lg (5.3 nH) and Ld (5.7 nH) were chosen
again from a grid on the extracted core (doc/extraction.rst).

More bias current tried for gain
--------------------------------

Shortening R from 7 to 6.3 um raised M1's current by 15% (5.8 mA at tt,
6.2 mA at fast_cold) for about 0.8 dB more gain, but the drawn core's Metal2
row buses carry M1's current in four rows and allow 1.52 mA each, so 6.2 mA
is over the limit. R was left at 7 um and the gain was taken from CGS
instead.

Function bench on the extracted core
------------------------------------

The extracted core costs about 3 s of CPU a simulated ns, five times the plan's
estimate, so the function bench with three states of 250 tone periods ran for
more than 12 minutes at tt. Each state is now 130 periods with a 32-period
window. On the schematic at slow_cold the two benches agree within 0.03 dB in
high gain and 0.06 dB in low gain.

LU.b script on the drawn core
-----------------------------

The first rule script took 9 to 14 minutes on lna_core. KLayout's
minkowski_sum took about 3 s for one convex piece and a 512-sided circle, and
the tie ring, one polygon with 22 holes, was grown whole at every step of the
bisection. The ties are now cut into convex pieces (with merged semantics off,
so that selecting pieces does not join them again), each piece is grown as the
convex hull of its corners plus a 128-sided circle, and each N+ area is
bisected on its own with the pieces near it. The check takes 3 s.

Input resonance measure
-----------------------

A meas on the sp plot crashed ngspice (exit -11), so review/input_resonance.sp
finds the zero crossing of Im(Zin) with vector arithmetic.

Start-up faults after the redraw
--------------------------------

The two start-up fault patches were written against the generated cgm_ref
sheet and no longer applied to the drawn one. They were written again as
edits of the drawn sheet's wires (one wire cut and one ground symbol added
each), and each changes only the one gate in the netlist.

Extracted core stalled at slow_cold
-----------------------------------

The first sign-off run on the extracted core gave no sp figures at slow_cold
(the low-gain operating point failed even in ngspice's transient fallback,
with every node NaN) and the function bench there had not finished after
30 minutes. Magic gives the first shorted dummy on each net the net's whole
diffusion area as its source junction (177 um2 and 1.33 mm on X, 424 um2 on
VSS), and that junction at -40 C stalled the solver: with as=0 ps=0 written on
those four dummies a 2 ns transient took 29 s where it took 156 s. The kit's
card takes as=0 as "not given" and puts its own one-finger estimate on both
junctions of such a dummy, so they carry about their own diffusion, not none. The sign-off now
simulates that corrected netlist (layout/dummy_junctions.tcl, make extracted,
the extracted key of lna_core in signoff/laclna.toml). The function bench
then still stopped on a too small time step in its first picosecond at
slow_cold, and it now integrates with Gear.

Model compression moved with the carrier
----------------------------------------

The model's AM-AM law first took its input amplitude as the output over the
band shape's gain at CARRIER_HZ. Run with the carrier at each channel centre
(``make band``), its P1dB then came out the same at every channel, because
the law's reference moved with the envelope's carrier. The reference is now
the band shape's gain at LAW_HZ, the frequency of the compression runs
(2.44 GHz), written in each corner's parameter file, so a chip simulation
gets the same amplifier whatever carrier it chooses.

A flat model passed in the band
-------------------------------

Across 2.40 to 2.4835 GHz the extracted S21 of either mode moves by less than
0.3 dB at tt, so a model with its band shape removed (the gain at 2.44 GHz
everywhere) stayed well within 1 dB of held-out band points there. The model
bench now fits and checks the band shape from 2.2 to 2.8 GHz, the range over
which the model is offered for blocker studies, and there the flat model
misses by 1.96 dB (tests/model_bench_test.tcl).

Two-tone runs with breakpoints
------------------------------

The first two-tone transients on the extracted core used the breakpoint pulse
of the function bench. Every pulse edge made ngspice cut the steps after it,
and the uneven time grid spread a numerical floor over the spectrum: the
high-gain IM3 sides differed by 3 dB and the low-gain IM3 rose with a slope
of 0.95 dB/dB. Those runs were discarded. review/twotone.sp now has no
breakpoint source, a largest step of 1/64 of a period and reltol = 1e-4, so
ngspice holds every step at that value; it counts the steps cut short and
fails above 31. On the schematic, IM3 then agrees within 0.05 dB with steps of
1/128 of a period. Its settling was also raised from 20 to 220 ns, because a
transient with a time constant of about 40 ns follows the tones' start.

A level sweep in signoff sim
----------------------------

``signoff sim --at tone_dbm=...`` stopped with "the deck never uses
{tone_dbm}" while the parameter appeared only inside a braced expression with
a space in it, ``{pow(10, tone_dbm/10)}``. Written without the space, the same
expression is found and swept.

Sweep targets on a fresh tree
-----------------------------

On a tree with no build/, ``make twotone-transistor`` stopped with "there is
no file build/netlist/cgm_ref.spice": the sweep simulates cgm_ref and lmatch
from their schematics, but its target named only the extracted core as a
prerequisite. The targets touchstone, plots and twotone-transistor now also
depend on the schematic netlists.

The enable pin shorted to its own buffer
----------------------------------------

The first power-down sheet of cgm_ref named the output of its EN buffer
``en`` beside the port EN. ngspice folds node names to lower case, so the
port and the second inverter's output were one node, and the two inverters
made a latch on the pin behind the bench's 1 kohm drive. Every figure of
those first runs was void, among them a planted enable fault that read as
not caught. The buffered nets are now ``en_buf`` and ``en_n``, and all the
power-down runs were made again.

VSTEER above VCAS at the slow corners
-------------------------------------

M3's gate now charges from VSTEER, a copy of VCAS's follower, so that a
high-to-low GAIN_HI edge no longer dips VCAS. With VSTEER's pass device on
VDD, VSTEER regulated to its target while VCAS, whose pass device runs from
the filtered supply vddf, was pinned about 45 mV lower at the slow corners.
M3 then took more of M1's current and the step read 12.2 to 13.2 dB at
slow_hot and slow_cold on the schematic, over its 12 dB limit. The pass
device now runs from vddf like VCAS's, so both nodes run into vddf alike.
The step reads 9.8 to 10.7 dB over the corners (schematic), and the dip of
VCAS is 8 to 21 mV, because vddf now gives up some of the edge's charge.

A wake that raced its own edge
------------------------------

The model's first power-down logic set the wake time in an ``always
@(posedge en)`` block, while the sample process read the pin. When EN rose on
a sample instant, the sample saw EN high before the wake time was set and
gave one full-gain sample. tests/model_test.tcl (wake_after_power_down)
caught it. The sample process now follows EN itself.

Wiring of the cascode node inside the rows
------------------------------------------

The redrawn core was to bring the wiring of X to 150 fF and of G and S to
60 fF each. Moving the routes changed almost nothing (X 391 fF against 393
fF), because most of it sits inside the transistor rows: neighbouring Metal1
contact columns of source and drain couple about 0.27 fF a pair, and the
Metal2 strips that carried sources and drains ran over the other net's
columns. Short pads for each column in place of the strips brought X to 294
fF, G to 91 fF and S to 85 fF. The targets stay missed, with the three
attempts in doc/extraction.rst.

A series switch that slowed the extracted runs tenfold
------------------------------------------------------

The first VSTEER follower had a series PMOS between its input device and the
pass device's gate, as the VCAS clamp has (MFS), so that nothing could
forward-bias the input device's drain while EN is low. With the extracted
core at tt, the function bench and the model bench then had not finished
after 30 minutes, and the wake bench stopped on a too small time step 23 ns
into its tone at fast_cold. 3 ns of the function bench took 153 s, against
15 s with the reference as it was before the power-down work; removing that
one switch brought it to 17 s. The same held for the VCAS clamp's switch MFS:
49 ns of the function bench with both gain edges took 3.5 minutes without it
and had not finished after 6 minutes with it or with a switch in series with
the pass device instead. Neither follower now has a series switch or a
pull-down. With EN low, each pass device is off and each input device holds
its output near vddf, which draws no current while M1 and Mr are off, so VCAS
is parked high rather than at VSS. The wake bench also integrates with Gear's
method now.

The operating point at slow_cold
--------------------------------

With the power-down circuit in place, the extracted function bench at
slow_cold stopped on a too small time step 64 fs into its transient, after
the operating point had needed true gmin stepping. The benches that start
from an operating point now include benches/nodeset.inc, nodesets from the
settled start-up at slow_cold on the reference's gate lines, VCAS, VSTEER and
IREF; with them the same operating point converged with no stepping and the
transient ran.

An enable fault that stopped the simulator
------------------------------------------

The first planted enable fault gave the start-up's arming switch MARM the
wrong phase of EN, so that the start-up is armed only while EN is low. On the
schematic it left M1 near zero 1 us after the measured edge at every corner,
but once VCAS's follower lost its series switch, the wake bench with this
fault stopped on a too small time step at tt, 9.5 us into its EN sequence,
where M_start fights the park switch of pgate. A run that stops is no catch.
The planted fault is now the park switch MPGU with the wrong phase, which
holds pgate at vddf against the start-up whenever EN is high: the wake bench
runs through and reads a tone gain of -27.5 to -27.9 dB at the four corners.

VSTEER's slow recovery after a fall of GAIN_HI
----------------------------------------------

With both followers' pass devices on vddf, a high-to-low GAIN_HI edge pulled
VSTEER down by 257 mV at tt, and low-gain S21 took 25 ns to settle within
0.2 dB of its final value (the function bench's lg_settle_ns on the extracted
core, 21 to 28 ns at the corners in the design review). Three things added
up. The 8 um pass device MFP2 ran fully on and slewed M3's 5 pF gate charge at
about 0.2 mA. That charge came out of vddf, which dipped 46 mV and moved the
reference's own currents. The fall of VSTEER also coupled through MFI2's gate
into vin, the input shared with VCAS's follower, which dipped 54 mV and moved
VCAS up to 19 mV above its final value.

Each change was tried on the edge transient at tt with the finger-merged core:

- MFP2 at 32 um on vddf settled VSTEER within 4 mV in 14.4 ns, but VCAS still
  took 30 ns, because vddf and vin still carried the disturbance.
- A 5.4 pF or 9.6 pF CS alone made the dip smaller (164 to 201 mV) and the
  recovery slower (16 to 34 ns).
- Both pass devices from VDD, with MFP2 at 32 um, settled VSTEER in 8.4 ns and
  VCAS in 12 ns; VCAS still moved by 10 mV through vin.
- Adding CVIN (2.4 pF on vin) kept VCAS within 4 mV throughout.

The pass devices of both followers now run from VDD and are both 32 um, so
fa sits at fb and VSTEER equals VCAS whether the followers regulate or run
into the supply. With MFP2 alone at 32 um, VSTEER sat 1.4 to 6.6 mV above VCAS
and the step moved by up to 0.45 dB. CVIN holds vin. On the function bench
(extracted core), low-gain S21 now settles within 0.2 dB in 6.6 ns at tt,
13.1 ns at slow_hot, 13.5 ns at slow_cold and 5.3 ns at fast_cold, and
VCAS's dip is 2.4 to 5.0 mV.

The followers' matched sinks
----------------------------

XMSINK and XMSINK2 were single 2 um by 0.13 um devices (7.7 mV of threshold
sigma each), and they set the two followers' currents. VSTEER against VCAS had
a sigma of 8.9 mV at tt over 60 fixed-seed samples of cgm_ref alone, 6.5 mV of
it from the sinks and 0.8 mV from the input pair. Low-gain S21 moves by about
0.05 dB per mV there, so the step's sigma was 0.365 dB in the design review.
A long device at the same width-to-length ratio carries about twice the
current of the 0.13 um sink, so the sinks are 6 um by 4 um (36.5 uA against
38 uA at tt, with a gm about a third of the input device's). The same 60
samples now read 1.07 mV at tt and at fast_cold.

The followers' phase margins
----------------------------

The first run of the loops bench (benches/loops.tcl, tt, merged extracted
core, schematic cgm_ref) gave the VCAS follower 29 degrees of phase margin and
the VSTEER follower 14 degrees in high gain. Each follower is a two-stage loop
(the input pair into fa or fb, then the 32 um pass device into VCAS's 22 pF or
into CS and M3's gate), and nothing split its two poles.

Each repair was tried on the loops bench at tt, with the function bench's
low-gain settling beside it:

- A series RC from fb to ground for VSTEER lifted its margin, but the slower
  fb made VSTEER take 28 ns to settle after the high-to-low edge.
- A series resistance in VCAS's decaps (CV1 to CV4) lifted VCAS's margin, but
  took VCAS's RF ground away from M2's gate, and high-gain S21 fell by 0.1 to
  0.3 dB.
- Miller capacitors across the pass devices, and capacitors from fa or fb to
  ground, were tried and dropped; their figures were not kept.

The repair that stands puts RZ (rppd, 10 kohm) and CZ (cmim, 2 pF) in series
from fa to VDD, a zero near 8 MHz in the VCAS follower that leaves VCAS's RF
ground alone, and RCS (rppd, 300 ohm) in series with CS, a zero near 220 MHz
in the VSTEER follower. On the loops bench the followers' worst margins are
now 73 and 52 degrees at tt, 79 and 67 at fast_cold and 113 and 86 at
slow_hot, and low-gain S21 settles within 0.2 dB in 9.0 ns at tt, 5.3 ns at
fast_cold and 13.5 ns at both slow corners (function bench, schematic
cgm_ref, merged extracted core).

Start-up sense resistor taken for the K device
----------------------------------------------

RSS, the drawn resistor from which the startup bench reads the start-up
branch's current, first sat between MARM's source and VSS. The loops bench
then stopped at every corner: it finds the beta multiplier's K device as the
NMOS with a channel end on a resistor to VSS and its gate on a net that also
drives an NMOS with its source on VSS, and MARM (gate en_buf, like MBS) met
that description beside K. RSS was moved between M_start's source and MARM's
drain, so no resistor to VSS touches the start-up branch, and the bench reads
the drop across it from its two labelled ends (start_source, start_sense).

R's dummy segments too close
----------------------------

The first cgm_ref layout drew R and its two dummies with the kit's rppd
generator at nx = 3, which puts the segments 0.48 um apart. The EXTBlock that
layout/extblock.py grows 0.18 um around each resistor then left 0.12 um gaps,
and KLayout flagged EXTB.b (0.31 um). The segments of R and of RSS are now
separate generator cells 1 um apart.

Stub vias that were never cut
-----------------------------

LVS of the first routed cgm_ref found 176 nets against 31. The router drew
each Via2 and Via3 as a 0.19 um square at the stub's x, which was off the
5 nm grid wherever a terminal's span was split. Magic's Via2 and Via3 need
0.2 um for one cut with its 5 nm border, so the rounded squares produced no
cut at all. Stub positions now snap to a 10 nm grid and every single via is
drawn 0.2 um square.

lmatch layout with a smaller Cm
-------------------------------

The first layout/lmatch.tcl set the cell's height from Cm alone, with 2 um
between Cm's Metal5 plate and the substrate tie ring. RO hangs below the RF
line that runs through Cm's middle, and with its via stack and guard ring it
reaches 11.24 um down, against 10.2 um for Cm's plate at 19.2 um. At the
planted fault's 13.6 um the plate reaches only 7.4 um, so RO's guard ring
crossed the tie ring and left the cell. DRC failed 14 items and LVS found
one rppd where the sheet has two. We now set the RF line's height from the
larger of Cm's plate and RO's reach (and likewise for RP and the VDD stack
above it), so the fault's layout is DRC and LVS clean and only its simulated
rows fail. The nominal cell grew by 0.04 um.

VSTEER's margin with the drawn reference
----------------------------------------

With cgm_ref drawn and extracted, the VSTEER follower's phase margin at tt
fell from 52.5 to 47.9 degrees in low gain (loops bench), mostly from the
wiring on fb, and the 45-degree row held by under 3 degrees. On the
schematic, RCS at 300, 400, 500 and 600 ohm (4 um wide, 4.4, 6.0, 7.5 and
9.0 um long) gave 52.5, 54.8, 56.5 and 57.6 degrees at tt, while the gain
margin at fast_cold fell from 15.3 to 14.5 dB. RCS is now 500 ohm, drawn
7.5 um long. On the extracted reference VSTEER reads 51.7 degrees at tt,
87.8 at slow_hot and 67.5 at fast_cold, VSTEER's dip at the edge grows from
239 to 274 mV at tt, and low-gain S21 settles within 0.2 dB in 10.2 ns at
tt and 13.9 ns at the slow corners.

Macro stacks landing on top-level wires
---------------------------------------

The first LVS of the whole macro found RFOUT shorted to VDD and VSS. Each
cell pin is reached by a via stack at a spot that layout/macro_access.py
finds clear inside the cell, and lmatch's VSS spot lay under the RFOUT
TopMetal1 wire that the top level draws past lmatch. The same run put XRdds
inside a VDDS decap's slot, which joined VDD to VDDS. Spots are now checked
against the top-level wires drawn before them (a smaller stack on the same
spot is tried first), and XRdds has a keep-out before the decap slots are
chosen.

Router wires onto decap top plates
----------------------------------

The KLayout deck flagged MIM.e (TopMetal1 0.6 um from MIM) ten times and
TM1.b once where VDD and VDDS wires came onto a decap's top plate from the
side on TopMetal1. The router now keeps TopMetal1 0.65 um off every MIM
edge, so a plate is reached only through TopVia2 from above.

XRdds guard ring against EXTBlock
---------------------------------

With the generator's guard ring, the pSD of the ring came within about
0.2 um of the EXTBlock that XRdds (rsil) needs, and the deck flagged EXTB.c
(0.31 um) four times. XRdds is now drawn without a guard ring; the
substrate under it is tied by the macro's ring.

Fill markers that cut the core's wiring
---------------------------------------

After the first fill, LVS found 688 nets against 46 and the core's fingers
no longer parallel. The kit's filler takes its keep-outs from the nofill
layers (x/23), and Magic reads those as obstruction types that replace the
metal under them, so every wire under a keep-out was cut. The markers now
exist only while the filler runs. Metal fill over XRdds also made Magic
extract it 1.6 um wide instead of 8 um, so XRdds got a keep-out of its own.

Antenna ratio on VSS through MR's dummies
-----------------------------------------

The kit's antenna deck flagged Ant.e on TopMetal1 and TopMetal2 at the two
dummy fingers of MR, whose gates sit on VSS, while lna_core alone was clean.
The macro's TopMetal1 VSS bus along the bottom edge was 8.3 um wide. At
4.3 um both items went away. Narrower 2 um wires for EN and GAIN_HI, tried
against their own antenna items, broke TM1.a and TM2.a where the wires met
pads off the router's grid, so those nets kept 4 um wires and their items
stay open (doc/macro_drc.rst).

Antenna ratio on EN and GAIN_HI
-------------------------------

The kit's antenna deck flagged 16 items (Ant.b on Metal4 to TopMetal2, Ant.d
on TopVia1 and TopVia2) on EN and GAIN_HI, whose only loads are gates. The
wires from the tile's edge are hundreds of times the gate area, and without a
diode the deck allows 200. Each net now carries a 0.45 um kit antenna diode
joined on Metal2 next to its gates, DEN in cgm_ref and DGAIN at the top level
(doc/macro_drc.rst), and the deck reads 0.

The first try used the kit's dantenna. Its card steps the reverse current at
-3 n Vt (37 pA at 27 C), and ngspice stalled on it: the wake bench stopped
with "timestep too small" at EN's edge at every size up to 1.0 um, and the
powerdown bench hung at -40 C with it on GAIN_HI. The diodes are therefore
dpantenna, P+ in an n-well on VDD, whose card has no such step. The
power-down current at tt moved from 0.016328 to 0.016331 uA and the wake
bench from 0.37782 to 0.37784 us, at 13.808 dB both times.

Making room for DEN shifted cgm_ref's EN buffer by 2.5 um, and the router
then put two stubs of one net 0.2 um apart (M3.b). Stubs of one net now
either overlap or keep 0.52 um between centres.

A reference mixer whose LO could not turn its switches on
---------------------------------------------------------

The first benches/mixer_ref.spice drove each 20 um switch from a kit inverter
of 2 um NMOS and 4 um PMOS. At ss, 1.08 V, 85 C the gate peaked at 0.86 V and
stayed above VDD/2 for 16% of the period, so the switches were barely on, the
baseband settled with 108 ns against 19 ns at tt, and the conversion bench
refused the run (successive averages 0.027 dB apart). Lengthening the states
would have put the baseband corner near 1.5 MHz, under the channel's IF. The
drivers are now 8 um and 16 um, and the time constant is 21 ns at the slow
corners and 14 ns at tt. The stronger drive lets the switches load the tank
harder, so the conversion gain at tt fell from 27.25 to about 26.9 dB.

The conversion bench's planted fault (Cc at a tenth of its area) then
stopped the deck instead of failing its row: with the allowance at 27 ns the
faulted baseband needed 31 ns at slow_cold, and at fast_cold the steps of
an already settled magnitude sat in the ripple between periods and read as
a non-monotonic settling. The allowance is now 36 ns, and a step under
1e-4 of the magnitude is taken at that floor, which can only lengthen the
measured time constant. With both changes the faulted run still stops at
fast_cold on a non-monotonic settling, whose cause was not traced, so that
fault stays in signoff/laclna_mx.toml as a listed miss (signoff/pending). A
second fault, RP at a quarter of its length, stops the bench the same way at
tt, so the bench's two-window measure of the time constant, not the faults,
is what is left to mend; both are listed in signoff/pending.
