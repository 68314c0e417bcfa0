# laclna

laclna is a 2.4 GHz low-noise amplifier hard macro on IHP SG13G2 for the
receivers of IEEE 802.15.4 radios. It is an inductively degenerated cascode on
sg13_lv NMOS, biased for constant transconductance from a self-biased
constant-gm reference through a replica mirror, with a current-steering gain
step and an L-match to 50 ohms. GAIN_HI selects high gain (1) or low gain (0),
and EN powers the amplifier down (0) or up (1); EN low overrides GAIN_HI.
The supply is 1.08 to 1.32 V and the die runs from -40 to 85 C.

```
  VDD ──Ld (Q 10)──┬── RP ── VDD          VDD ── 84 pF ── VSS     VDDS ── 29 ohm rsil ── VDD, 25 pF
                   D ────── Cm ──┬── RFOUT
                   │             RO ── VSS
                  M2 ── VCAS ◄── cgm_ref (clamp)      M3 ── inverter on VSTEER ◄── buffer on VDD ◄── GAIN_HI
                   X ───────────────────────────────── X
                  M1
RFIN ── Cin ── Lg ── RG ─┤ G ◄── RB ◄── Mr under M2r (lna_replica) ◄── IREF ◄── cgm_ref ◄── EN
                  Ls (Q 10)                 └─ switch to VSS ◄── EN
                  VSS
```

M1 (256 um, 128 fingers) and the series inductors Lg and Ls set the input match
and the noise match together. A 0.32 pF cmim from gate to source brings the
gate capacitance of the extracted core to about 0.7 pF, so Lg stays near
5.3 nH and its loss small. RG (1.0 ohm) stands for the drawn gate bus, which a
capacitance-only extraction leaves out, estimated from its squares. M2 cascodes M1 from its own node VCAS.
In low gain M3, 2.5 times M2's width, turns on beside M2 and dumps about three
quarters of the signal current into VDDS (from the sp design runs of the first
schematic), while M1 keeps its gate voltage. The
drain is loaded by Ld and RP, and Cm with RO matches it to 50 ohms.

The constant-gm reference is a beta multiplier (K = 16, rppd R, a unit device
of 4 of M1's fingers) with cascoded NMOS and PMOS legs and a start-up branch
that releases once the reference runs. It sources IREF, twice its unit
current, into the replica Mr (8 of M1's fingers, N = 16), which sits under a
replica cascode so that its drain follows node X. Mr's gate feeds M1's gate
through RB (about 10 kohms of rppd). Because the reference holds gm rather
than current, M1's gm moves only from x0.87 to x1.11 of its typical value over
the corners (the op listing of `make review`, schematic). The unit device,
the K device and the replica are sized for matching, with about 150 mV across
R, so the mismatch of the bias stays small next to the corners.

GAIN_HI drives two inverters from VDD, so the pin switches at 0.51 to 0.54 of
VDD at every corner (`make review`, schematic), and they drive the inverter
that sets M3's gate. That inverter runs from VSTEER, which cgm_ref makes with
a second copy of VCAS's follower from the same input level, so M3 on sees M2's
gate voltage while the charge of M3's gate (about 5 pF at each high-to-low
edge) no longer comes out of VCAS's decoupling. Both followers' pass devices
run from VDD, and their matched 6 um by 4 um sinks hold VSTEER against VCAS to
about 1 mV of mismatch sigma. RZ and CZ at the VCAS follower's pass gate and
RCS in series with VSTEER's decap CS compensate the two followers; every
bias loop's margins are in doc/datasheet.rst (Bias loops).

## Power-down

EN drives two inverters from VDD in cgm_ref and one in lna_replica, with the
same thresholds as GAIN_HI. With EN at VSS every static path opens:

- the reference's PMOS gate line is pulled to its filtered supply and its
  NMOS gate lines to VSS;
- its cascode bias string (RPT, MPD, RPS, about 20 uA when running) opens at
  a series switch;
- the start-up device sits in series with an arming switch driven by EN's
  level, never latched, so the start-up re-arms after every power-down;
- the pass devices of the VCAS and VSTEER followers are turned off, and
  their input devices then hold VCAS and VSTEER near VDD,
  which draws no current while M1 and Mr are off;
- Mr's gate, and through RB M1's gate, is pulled to VSS on the bias side of
  RB.

Nothing switches in the RF path. RO still holds RFOUT at VSS. VCAS is
parked high rather than at VSS: pulling it down would need a series switch
inside the follower's loop, and such a switch made the extracted RF runs
many times slower (doc/failures.rst). With M1's gate at VSS, no supply path
through M2, M2r or M3 carries current. The list of
static paths with EN low, each with its hand figure and its simulated
current, is in doc/design_review.rst (finding 34). When EN rises, the
start-up restarts the reference from its zero state, VCAS charges through its
follower and M1's gate settles through RB, so the amplifier is back at full
gain well within 1 us (doc/wake.png).

The cascode pair, the replica and the steering devices are drawn together as
one cell, lna_core (layout/lna_core.tcl, Magic with the kit's device
generators), 150 um by 83 um inside one substrate tie ring. Each row of M1
sits directly under a row of M2, with M3's rows beside them, so X is a short
Metal3 strap between facing rows, and VDDS runs on the far side of M3. The
replica Mr sits in its own diffusion island with its own dummies at the
centre of M1's array (the script prints both centroids, 0 um apart). CGS sits
below M1's rows beside its source and gate buses.

![lna_core](doc/lna_core.png)

## The drawn macro

Every block is drawn. cgm_ref (layout/cgm_ref.tcl, 316 um by 201 um) puts the
beta multiplier's unit device at the centre of the K device's fingers with
dummies at both ends, interdigitates the PMOS mirror legs in one row with
dummies, gives R dummy segments, keeps the start-up and the clamp about 60 um
apart and draws the filters as cmim blocks, after "Key LNA layout techniques"
(matching). lmatch (layout/lmatch.tcl, 36 um by 26 um) holds RP, Cm and RO,
with D and VDD as the pins at Ld's two ends. The top level (layout/laclna.tcl)
places lna_core, cgm_ref, lmatch, Cin, the ten supply decaps, XRdds and the
three VDDS decaps in one tile of 516 um by 444 um (229,000 um2) inside one
substrate ring, routes them and fills the tile with the kit's filler, with
keep-outs over the core, Cin and lmatch. The tile's size comes from the MIM
it holds (about 108,000 um2 on Metal5 bottom plates), so that Metal5 stays
under the kit's 60% ceiling (52.7% filled) and TopMetal1 under 70% (59.6%).
`make macro` writes the GDS, its LEF and the LVS netlist, and the extraction
of the filled tile.

![laclna](doc/laclna.png)

Every pin is on TopMetal2 at the tile's edge (um from the lower left corner):

| Pin | Edge | Position |
|---|---|---|
| RFIN | left | y 46.4 to 56.4, with VSS at y 26.4 to 36.4 and 66.4 to 76.4 |
| GAIN_HI | left | y 115.9 to 119.9 |
| EN | left | y 127.9 to 131.9 |
| RFOUT | right | y 93.6 to 103.6, with VSS at y 73.6 to 83.6 and 113.6 to 123.6 |
| LG | bottom | x 41.6 to 46.6 |
| G | bottom | x 222.8 to 227.8 |
| S | bottom | x 232.5 to 237.5, with VSS for Ls at x 244.5 to 249.5 |
| D | bottom | x 253.6 to 258.6, with VDD for Ld at x 265.6 to 270.6 |
| VDD | top | x 238 to 248 |
| VSS | top | x 268 to 278 |

Each drawn block has a sign-off of its own: signoff/lna_core.toml (DRC, LVS,
the replica ratio and a layout fault), signoff/cgm_ref.toml (DRC, LVS, IREF
into a stand-in for the replica at its three corners), signoff/lmatch.toml
(DRC, LVS, the resistance seen at D at 2.44 GHz and the Cm fault) and
signoff/laclna_macro.toml (DRC with density on the filled tile, LVS against
spice/laclna.spice and the cells' netlists, Magic's LEF through signoff's lef
check, high-gain S21 on the whole extracted tile at its three corners, and a
planted top-level slip that LVS catches). signoff/laclna.toml signs every
locked row with the three cells extracted and their parallel fingers merged
into m, and the top level from spice/laclna.spice; the tile's own row is the
one run in which the top-level wiring, Cin and the decaps are extracted.

## Views

| View | File | Written by |
|---|---|---|
| Symbol | xschem/laclna.sym | hand-written |
| SPICE | spice/laclna.spice and the cells' netlists | `make netlist` |
| LVS netlist | build/cdl/laclna.cdl | `make macro` |
| GDS (filled) | build/gds/laclna.gds | `make macro` |
| LEF abstract | build/lef/laclna.lef | `make macro` |
| Extracted netlist | build/extracted/laclna_merged.spice | `make macro` |
| Real-number model | model/laclna.sv | hand-written; fitted per corner by the model bench |
| Touchstone | build/touchstone/laclna_hg_tt.s2p, laclna_lg_tt.s2p | `make touchstone` |
| Datasheet | doc/datasheet.rst | hand-written |

The LVS netlist is the concatenation of the macro's SPICE and its cells' LVS
netlists that signoff reads, with rppd written by xschem as expressions, not
a cleaned CDL.

## Ports

| Port | Direction | Level |
|---|---|---|
| RFIN | input | 50 ohms, DC blocked by Cin |
| RFOUT | output | 50 ohms, DC blocked by Cm, RO to VSS |
| GAIN_HI | input | CMOS, 0 to VDD; 1 is high gain; VIL 0.3 VDD, VIH 0.7 VDD |
| EN | input | CMOS, 0 to VDD; 1 is on, 0 powers down and overrides GAIN_HI; VIL 0.3 VDD, VIH 0.7 VDD. VIL and VIH set the logic state only. The power-down current holds with EN at VSS, and at VIL it goes past the 10 uA limit at ff, 1.32 V, 85 C, so EN must be driven to VSS to power down |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | at most 0.1 nH to the ground of the source and the load |
| LG | to Lg | Cin's lower plate, to Lg's input end |
| G | to Lg | M1's gate bus, to Lg's other end |
| S | to Ls | M1's source, through Ls to VSS |
| D | to Ld | the drain, through Ld to VDD |

The three inductors are not part of the macro, so it has a pin at each of
their ends that is not VDD or VSS. benches/board.spice (laclna_board) puts them
around the macro as every bench does: Lg 5.3 nH from LG to G through the gate
bus's 1.0 ohm, Ls 0.5 nH from S to VSS and Ld 5.7 nH from VDD to D, lumped
models with Q = 10 at 2.44 GHz (spice/inductor_q10.spice).

The return current of the output flows through the VSS connection, which is
in series with the input loop, so the VSS inductance must stay at or below
0.1 nH (several down-bonds or an exposed pad). Every bench and every figure
below is taken with exactly 0.1 nH there.

## Blocks

| Block | File | Ports |
|---|---|---|
| lna_cascode | xschem/lna_cascode.sch | G S X D VCAS VSS |
| lna_steer | xschem/lna_steer.sch | X GAIN_HI VSTEER VDDS VDD VSS |
| lna_replica | xschem/lna_replica.sch | IREF G VCAS EN VDD VSS |
| lna_core | spice/lna_core.spice, layout/lna_core.tcl | G S D VCAS VSTEER IREF GAIN_HI EN VDDS VDD VSS |
| cgm_ref | xschem/cgm_ref.sch | IREF VCAS VSTEER EN VDD VSS |
| lmatch | xschem/lmatch.sch | D RFOUT VDD VSS |
| laclna | spice/laclna.spice | RFIN RFOUT GAIN_HI EN VDD VSS LG G S D |
| laclna_board (bench side) | benches/board.spice | RFIN RFOUT GAIN_HI EN VDD VSS |

Every leaf is edited as an xschem schematic. spice/lna_core.spice and
spice/laclna.spice are hand-written, and `make layout` draws lna_core, cgm_ref
and lmatch from their Magic scripts into build/gds. lna_core's replica ratio
(M1's drain current over IREF) reads 15.7 at its three corners, extracted. layout/check_rules.py measures LU.b and the wide-line spacing
rules on the same GDS (`make rules`).

## Results

Every figure below is from `signoff run signoff/laclna.toml`, with lna_core,
cgm_ref and lmatch extracted (Magic's netlists; as=0 ps=0 written by
layout/dummy_junctions.tcl on the shorted dummies that carried their net's
lumped diffusion, so that the kit's card gives them its own one-finger
estimate; each set of parallel fingers merged into one instance with m by
layout/merge_fingers.tcl) and the top level from spice/laclna.spice, at tt
(1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -40 C) and
fast_cold (ff, 1.32 V, -40 C), over the band points 2.400 to 2.4835 GHz. The
mismatch rows are 20 fixed-seed samples at tt and at slow_hot, and for the
step at fast_cold. The whole extracted tile's own row is in signoff/laclna_macro.toml.

| Figure | Specification | tt | Worst over the corners |
|---|---|---|---|
| S21, high gain | at least 11 dB | 13.74 to 14.00 dB | 12.72 dB (slow_hot) |
| S21, high gain, mismatch at tt / slow_hot | at least 11 dB | 13.31 dB (sample 14) | 12.36 dB (slow_hot, sample 14) |
| S21 spread, corners and mismatch at tt | at most 4 dB | | 1.87 dB |
| Step | 10 +/- 2 dB | 9.64 to 9.84 dB | 9.33 dB (slow_hot), 10.13 dB (highest) |
| Step, mismatch at fast_cold (project row) | 10 +/- 2 dB | | 9.58 to 10.58 dB |
| NF, high gain (.noise, 50-ohm source) | at most 4.0 dB | 1.63 to 1.65 dB | 2.08 dB (slow_hot) |
| S11, high / low gain | at most -9 dB | -18.2 / -14.8 dB | -16.3 dB (slow_cold) / -14.1 dB (slow_hot) |
| S22, high / low gain | at most -9 dB | -20.8 / -17.0 dB | -14.7 dB (slow_cold) / -11.8 dB (fast_cold) |
| Power, high gain | at most 10 mW at tt | 7.01 mW | |
| Least mu, 0.1 to 10 GHz, high / low gain | above 1 | 1.106 / 1.106 | 1.096 / 1.096 (slow_hot) |
| Transient gain after a slow ramp and after a zero-state start | at least 11 dB | 13.86 dB | 12.89 dB (slow_hot) |
| Start-up branch current after settling | at most 1% (project row) | 2.5e-5% | 2.9e-5% (slow_hot) |
| Transient gain, gain pin toggled (high, low, high) | at least 11 dB | 13.79 / 4.10 / 13.80 dB | 12.82 dB (slow_hot) |
| Low-gain S21 within 0.2 dB after the high-to-low edge (project row) | at most 15 ns | 10.2 ns | 13.9 ns (slow_hot, slow_cold) |
| VSTEER within 2 mV after the high-to-low edge (project row) | at most 30 ns | 10.4 ns | 25.8 ns (slow_hot) |
| M1's drain current, sp operating point (project row) | 3.0 to 6.5 mA | 5.03 mA | 3.83 mA (slow_cold), 5.39 mA (fast_cold) |
| VCAS's dip at a high-to-low GAIN_HI edge (project row) | at most 30 mV | 3.1 mV | 3.3 mV (fast_cold) |
| Phase margin, VCAS / VSTEER follower (project rows) | at least 45 degrees | 72.1 / 51.7 | 72.1 / 51.7 (tt); none at slow_cold, where both sit at VDD |
| Gain margin, VCAS / VSTEER follower (project rows) | at least 10 dB | 43.5 / 23.1 dB | 43.5 dB (tt) / 20.6 dB (fast_cold) |
| Phase / gain margin, replica loop (project rows) | at least 45 degrees / 10 dB | 92.9 / 52.5 | 92.2 / 50.8 (fast_cold) |
| Beta multiplier's loop gain at DC (project row) | at most 0.8 | 0.35 | 0.38 (fast_cold) |
| Supply current, EN low at VSS (project rows) | at most 1 uA at tt, 10 uA everywhere | 0.016 uA | 0.77 uA (ff, 1.32 V, 85 C) |
| Wake time, EN's edge to the supply within 2% (project row) | at most 1 us | 0.38 us | 0.48 us (slow_cold) |
| Gain of a tone 1 us after EN's edge (project row) | at least 11 dB | 13.81 dB | 12.84 dB (slow_hot) |
| S11 with EN low (printed, no row) | | -2.8 to -3.1 dB | |
| Model S21 against the transistors (held-out points, both modes) | at most 1 dB | 0.119 dB | 0.127 dB (fast_cold) |
| Model S21, high gain, least of the band (project row) | at least 11 dB | 13.74 dB | 12.72 dB (slow_hot) |
| Input P1dB, low gain, model (stretch) | at least -12 dBm | -4.07 dBm | -4.20 dBm (fast_cold) |
| S21, high gain, whole extracted tile (signoff/laclna_macro.toml) | at least 11 dB | | 12.62 dB (slow_hot), at tt, slow_hot and fast_cold |

That run, inside .ci/run on a clean clone, ends `SIGNOFF PASS laclna: 4
passed; not applicable: logic, liberty, arcs, reference, rebuilt`, with 34 of
34 rows met and all four planted faults caught. The power-down rows run the
powerdown bench at every corner at -40, 27 and 85 C, which holds ff, 1.32 V,
85 C, where leakage peaks. The model rows compare the real-number model,
fitted at each corner, with transistor figures of the extracted core that its
fit did not use (doc/datasheet.rst, Real-number model). The fault
lmatch_cm_half (Cm of the L-match at half its area) fails the model's
high-gain row at every corner, and enable_park_wrong_phase (the park switch of
the reference's PMOS gate line driven from the wrong phase of EN) fails the
wake gain row at every corner; both patch the drawn cells' Magic scripts and
rebuild their extractions, as the two start-up faults do. signoff/pending
lists every row and part that is not met or not built, with its reason. The
same CI run ends SIGNOFF PASS for signoff/lna_core.toml, signoff/cgm_ref.toml,
signoff/lmatch.toml and signoff/laclna_macro.toml too. No bench
of that run reached its operating point through ngspice's transient fallback:
the benches that start from an operating point carry nodesets from the
settled start-up (benches/nodeset.inc). The loop rows come from a Tian probe
in each bias loop (benches/loops.tcl), in every gain state in which the loop
regulates. The whole .ci/run took 828 s on 8 cores, with the macro's layout,
fill and extraction, all six sign-offs and the tests (379 s before
signoff/laclna_mx.toml joined, whose rows and faults take about 8 minutes),
against 2026 s before the extracted fingers were merged into m
(doc/extraction.rst, "Parallel fingers merged"). signoff/laclna_mx.toml
reads SIGNOFF OPEN, with its two faults in signoff/pending. The
schematic against the extracted core is in doc/extraction.rst, the crossings
in doc/crossings.rst, the 300-sample mismatch runs of S21 and the step in
doc/mismatch.rst, the
design-review findings and the runs that cover them in doc/design_review.rst,
and the failures met on the way in doc/failures.rst.

## Model and datasheet

model/laclna.sv is a real-number SystemVerilog model of the macro for chip
simulation: complex gain with its band shape, compression and input noise in
each gain mode, on the complex envelope around a carrier given as a
parameter, with the gain pin's switching. The model bench (benches/model.tcl,
the benches model and model_short in signoff/laclna.toml) fits it at every
corner to its own runs on the extracted core and runs it in Icarus against
points that the fit never used. doc/datasheet.rst is the datasheet, with the
main curves, the model's ports and parameters, and the characteristics over
the corners.

laclna has no logic block. The only digital function is the chain of
inverters that drives M3's gate, which is drawn in transistors and simulated
in every bench, so there is no logic bench, logic flow or logic fault.

## Output for a mixer's input (laclna_mx)

In a receiver the amplifier drives a mixer on the same die, so a second
product view, laclna_mx (spice/laclna_mx.spice, ports RFIN MXIN GAIN_HI EN VDD
VSS LG G S D), keeps laclna's top level line for line and puts lmix
(xschem/lmix.sch) in place of the L-match. lmix holds RP (rppd, about 185 ohm,
D to VDD), which sets the tank's loaded Q, and Cc (cmim 26 um square, about
1 pF, D to MXIN), the DC block, thirteen times the mixer's input capacitance.
Ld is re-tuned to 14 nH on the board (benches/board_mx.spice), because Cm
leaves with the L-match. laclna and every locked row stay as they are.

```
  VDD ── Ld 14 nH ──┬── RP ── VDD
                    D ── Cc ── MXIN ──┬── switch ── IP ── CBB, RBIAS to VCM     (and IN, QP, QN)
                                      └── four 25% LO phases through kit inverters
```

The output was designed for the reference mixer of benches/mixer_ref.spice,
the usual low-power IEEE 802.15.4 front end: a quadrature passive mixer of
four 20 um sg13_lv_nmos switches from MXIN to IP, QP, IN and QN, each into
15 pF (cmim) with 200 kohm to a 0.3 V common mode, driven by four
non-overlapping 25% LO phases at 2.44 GHz through kit inverters (8 um NMOS,
16 um PMOS) on the bench's own supply. The baseband corner, set for the
channel and not for the band, is near 8 to 12 MHz (time constants of 14 ns
at tt and 21 ns at the slow corners). Its input reads about 1.2 kohm
parallel 73 fF at tt.

benches/mixer.sp runs a transient with a -40 dBm tone exactly at the LO in
both gain modes, averaging I and Q over whole LO periods only after seven
baseband time constants from the LO's start and from the GAIN_HI edge, and
failing unless two successive four-period averages agree within 0.02 dB. The
conversion gain is the baseband's differential I and Q magnitude over the
source's EMF/2. From the fundamentals of MXIN's voltage and current in that
transient it takes the mixer's input as R parallel C, never from a resistor
source, and with that stand-in on MXIN it runs the .ac gain (held within
0.5 dB of the transient's), the noise figure, S11 in both modes, the band
spread and mu on the two-port from RFIN to MXIN. signoff/laclna_mx.toml holds
its rows at the specification's four corners:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Conversion gain, high gain | at least 24 dB (27 dB goal at tt) | 26.84 dB | 26.69 dB | 27.13 dB | 26.93 dB |
| Step of the conversion gain | 10 +/- 2 dB | 9.99 dB | 9.84 dB | 10.01 dB | 10.12 dB |
| Stand-in's gain to MXIN less the transient's | within 0.5 dB | 0.018 dB | 0.015 dB | 0.015 dB | 0.012 dB |
| NF, high gain, to MXIN | at most 4.0 dB (goal 2.5) | 1.76 dB | 2.21 dB | 1.52 dB | 1.33 dB |
| S11, high / low gain | at most -9 dB | -15.9 / -13.7 dB | -14.3 / -13.2 dB | -14.2 / -13.6 dB | -16.4 / -13.5 dB |
| Least mu, 0.1 to 10 GHz, high / low gain | above 1 | 1.091 / 1.090 | 1.047 / 1.047 | 1.046 / 1.045 | 1.126 / 1.124 |
| Gain spread over the band | at most 1 dB | 0.27 dB | 0.31 dB | 0.30 dB | 0.24 dB |
| Power, high gain, LO drivers excluded | at most 10 mW at tt | 7.00 mW | | | |

The figures are from `signoff run signoff/laclna_mx.toml` with lna_core and
cgm_ref extracted and merged, lmix from its sheet (not drawn yet). The
configuration reads SIGNOFF OPEN: its two planted faults (Cc at a tenth of
its area, RP at a quarter of its length) stop the bench at one or two corners
on its settling measure instead of failing the conversion row there, and
both are listed in signoff/pending.

A baseband of v_n per branch adds v_n² / (A² k T0 50 ohm) to the noise
factor, with A the conversion gain as a voltage ratio: 24 dB with 4 nV/√Hz
adds 0.32. The noise figure above is the amplifier's alone into the stand-in,
because ngspice's .noise cannot take a switching mixer. `tclsh
review/lo_sweep.tcl` moves the LO across the sixteen channel centres at tt
and writes doc/lo_sweep.rst; it has not been run yet.

## Use

    make sim     # the typical benches, printing their figures
    make test    # what CI runs: netlists, layout, the tests, both sign-off runs, the pending list

`make sim-BENCH CORNER=slow_hot` runs one bench at one corner. `make
touchstone` writes S-parameters of both modes at tt (build/touchstone),
`make plots` the datasheet's curves and the wake-up plot, `make twotone` the two-tone runs on the
transistors and the model (doc/twotone.rst), and `make band` the model at the
sixteen channel centres (doc/band.rst); the last two read the model bench's
figures of the last sign-off run. Outside CI,
`make review` runs the design-review variants (`make review-powerdown` its
power-down runs alone), `make wiring` the wiring capacitance of each net of
the extracted core, `make crossings` the crossings
of the ranges (doc/crossings.rst), `make mismatch` 300 mismatch samples at tt,
slow_hot and fast_cold on the schematic and on the extracted core, S21 and the
step (doc/mismatch.rst), `make tune` the grid of the off-core parts,
and `tclsh review/extraction.tcl` the schematic against the extracted core
(doc/extraction.rst).

The project needs `signoff`, its sign-off command, which runs the benches at
every corner and judges every row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with
the kit's OSDI models, xschem, Magic, Icarus Verilog (iverilog -g2012), tclsh, python3 with the klayout module
and the IHP SG13G2 kit under $PDK_ROOT.
