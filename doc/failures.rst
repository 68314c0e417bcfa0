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
state for 102 ns.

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
