# laclna

laclna is a 2.4 GHz low-noise amplifier hard macro on IHP SG13G2 for the
receivers of IEEE 802.15.4 radios. It is an inductively degenerated cascode on
sg13_lv NMOS, biased for constant transconductance from a self-biased
constant-gm reference through a replica mirror, with a current-steering gain
step and an L-match to 50 ohms. GAIN_HI selects high gain (1) or low gain (0).
The supply is 1.08 to 1.32 V and the die runs from -40 to 85 C.

```
  VDD ──Ld (Q 10)──┬── RP ── VDD          VDD ── 84 pF ── VSS     VDDS ── 30 ohm rsil ── VDD, 25 pF
                   D ────── Cm ──┬── RFOUT
                   │             RO ── VSS
                  M2 ── VCAS ◄── cgm_ref (clamp)      M3 ── inverter on VCAS ◄── GAIN_HI
                   X ───────────────────────────────── X
                  M1
RFIN ── Cin ── Lg ─┤ G ◄── RB ◄── Mr under M2r (lna_replica) ◄── IREF ◄── cgm_ref
                  Ls (Q 10)
                  VSS
```

M1 (256 um, 128 fingers) and the series inductors Lg and Ls set the input match
and the noise match together. A 0.4 pF cmim from gate to source brings the gate
capacitance to about 0.7 pF, so Lg stays near 5.5 nH and its loss small. M2
cascodes M1 from its own node VCAS. In low gain M3, 2.5 times M2's width, turns
on beside M2 and dumps about three quarters of the signal current into VDDS
(from the sp design runs of the schematic),
while M1 keeps its bias. The drain is loaded by Ld and RP, and Cm with RO
matches it to 50 ohms.

The constant-gm reference is a beta multiplier (K = 4, rppd R) with cascoded
NMOS and PMOS legs and a start-up branch that releases once the reference runs.
It sources IREF into the replica Mr (4 of M1's fingers, N = 32), which sits
under a replica cascode so that its drain follows node X. Mr's gate feeds M1's
gate through RB (about 10 kohms of rppd). Because the reference holds gm rather
than current, M1's gm moves only from x0.88 to x1.13 of its typical value over
the corners (the op listing of `make review`, schematic).

## Ports

| Port | Direction | Level |
|---|---|---|
| RFIN | input | 50 ohms, DC blocked by Cin |
| RFOUT | output | 50 ohms, DC blocked by Cm, RO to VSS |
| GAIN_HI | input | CMOS, 0 to VDD; 1 is high gain |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | at most 0.1 nH to the ground of the source and the load |

The return current of the output flows through the VSS connection, which is
in series with the input loop, so the VSS inductance must stay at or below
0.1 nH (several down-bonds or an exposed pad). Every bench and every figure
below is taken with exactly 0.1 nH there. The inductors Lg, Ls and Ld are
lumped models with Q = 10 at 2.44 GHz (spice/inductor_q10.spice) and sit
outside the drawn core.

## Blocks

| Block | File | Ports |
|---|---|---|
| lna_cascode | xschem/lna_cascode.sch | G S X D VCAS VSS |
| lna_steer | xschem/lna_steer.sch | X GAIN_HI VCAS VDDS VSS |
| lna_replica | xschem/lna_replica.sch | IREF G VCAS VDD VSS |
| cgm_ref | xschem/cgm_ref.sch | IREF VCAS VDD VSS |
| lmatch | xschem/lmatch.sch | D RFOUT VDD VSS |
| laclna | spice/laclna.spice (hand-written) | RFIN RFOUT GAIN_HI VDD VSS |

cgm_ref.sch and lna_replica.sch, and their symbols, are written by the scripts
in xschem/gen (`make sheets`). The other schematics and symbols are
hand-written.

## Results

All figures are from the schematic netlists (no layout is drawn yet), from
`signoff run signoff/laclna.toml` at tt (1.2 V, 27 C), slow_hot (ss, 1.08 V,
85 C), slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C), over
the band points 2.400 to 2.4835 GHz. The mismatch row is 20 fixed-seed samples
at tt. Their draw is thin evidence: the same circuit with three fewer decap
cells, which reorders the draws, read 12.38 dB at its worst sample and a
spread of 3.14 dB.

| Figure | Specification | tt | Worst over the corners |
|---|---|---|---|
| S21, high gain | at least 11 dB | 14.00 to 14.31 dB | 13.02 dB (slow_hot) |
| S21, high gain, mismatch at tt | at least 11 dB | | 13.05 dB (sample 10) |
| S21 spread, corners and mismatch | at most 4 dB | | 1.94 dB |
| Step | 10 +/- 2 dB | 9.87 to 10.09 dB | 9.58 dB (slow_hot), 10.34 dB (fast_cold) |
| NF, high gain (.noise, 50-ohm source) | at most 4.0 dB | 1.50 to 1.53 dB | 1.93 dB (slow_hot) |
| S11, high / low gain | at most -9 dB | -17.9 / -16.1 dB | -15.3 dB (slow_cold) / -15.0 dB (slow_hot) |
| S22, high / low gain | at most -9 dB | -18.1 / -17.9 dB | -13.4 dB (slow_hot) / -12.2 dB (fast_cold) |
| Power, high gain | at most 10 mW at tt | 6.18 mW | |
| Least mu, 0.1 to 10 GHz, both modes | above 1 | 1.106 | 1.096 (slow_hot) |
| Transient gain after a slow ramp and after a zero-state start | at least 11 dB | 14.15 dB | 13.21 dB (slow_hot) |
| Start-up branch current after settling | at most 1% (project row) | 1.05e-4% | 1.25e-4% (slow_hot) |
| Transient gain, gain pin toggled (high, low, high) | at least 11 dB | 14.15 / 4.19 / 14.14 dB | 13.21 dB (slow_hot) |

The verdict of that run is SIGNOFF OPEN. The model rows have no bench yet, and
signoff/pending lists every row and part that is not met or not built, with
its reason. The design-review findings and the runs that cover them are in
doc/design_review.rst, and the failures met on the way in doc/failures.rst.

laclna has no logic block. The only digital function is the inverter that
drives M3's gate, which is drawn in transistors and simulated in every bench,
so there is no logic bench, logic flow or logic fault.

## Use

    make sim     # the typical benches, printing their figures
    make test    # what CI runs: netlists, the bench tests, signoff run, the pending list

`make sim-BENCH CORNER=slow_hot` runs one bench at one corner, and
`make review` runs the design-review variants outside CI.

The project needs `signoff`, the sign-off command of this workplace, which
runs the benches at every corner and judges every row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with
the kit's OSDI models, xschem, tclsh and the IHP SG13G2 kit under $PDK_ROOT.
