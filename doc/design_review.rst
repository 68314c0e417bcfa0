Design review
=============

The plan was reviewed before any design work, a second review of the plan
followed, and then a review of the first circuit. Each finding below is kept
with the test or run that covers it and the result of its run. "signoff run"
is ``signoff run signoff/laclna.toml`` at the four corners with 20 mismatch
samples at tt (and, from finding 14 on, at slow_hot); "review" is ``make
review`` (``review/review.tcl``), which runs bench variants at the corners
named.

The results of findings 1 to 12 are from the runs of the first circuit, on its
schematic netlists, and those review variants were not run again on the
circuit as it stands now (resized bias, buffered gain pin, extracted core and
re-tuned match). The rows that they name are met again in the latest signoff
run on the extracted core (README, Results): the spread goal reads 1.96 dB,
and the least mu is 1.083, now at 10 GHz at slow_cold (|S12| 0.016, |S22|
0.86), where it was 1.096 at 0.1 GHz on the schematic. The results from
finding 13 on are from the circuit as it stands.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
     - Result
   * - 1
     - VDD was the RF return of Ld, of M3's dumped current and of M2's gate.
       With 10 pF of decap behind a bond-wire supply the step read 11.6 to
       12.3 dB at tt.
     - serious
     - VCAS is its own node with 22 pF in cgm_ref. M3's drain returns on VDDS
       (30 ohms of rsil, 25 pF). The supply decap is 84 pF. The benches feed
       the supply through 1 ohm and 1 nH.
     - review, sp at tt with the decap at 10 pF, 50 pF and as built (84 pF),
       each with the supply at 1 ohm and at 1 ohm + 1 nH. The step must move
       by less than 0.3 dB.
     - Holds for the decap as built: the step moves by 0.20 to 0.24 dB between
       the two supplies. At 50 pF it moves by 0.34 to 0.35 dB (the first
       design had 59 pF and moved by 0.31 dB, see doc/failures.rst), and at
       10 pF by 0.05 to 0.12 dB. The six cases span 9.87 to 10.44 dB, all
       inside 10 +/- 2 dB.
   * - 2
     - The replica ran at Vds = Vgs while M1 runs at Vds = X, and the K device
       at another Vds, so DIBL spread gm1 from x0.73 to x1.24 over the corners.
     - serious
     - Mr sits under M2r on VCAS with its gate from M2r's drain. VCAS comes
       from a flipped-follower clamp near Vgs2 + Vgs1 - 0.15 V. Both NMOS of
       the reference core are cascoded.
     - review, op listing at the four corners; sp at tt with VDD at 1.08, 1.20
       and 1.32 V (s21_hg_db within 0.3 dB); the s21_hg_spread_db goal.
     - Holds. gm1 is 50.5 mS at tt, x0.88 at slow_hot, x0.91 at slow_cold and
       x1.13 at fast_cold. Mr's Vds is 0.37 V against M1's 0.40 V at tt (0.33
       to 0.36 V against 0.35 to 0.39 V at the other corners). S21 at tt moves
       by at most 0.14 dB from 1.20 V to 1.08 V and 0.09 dB to 1.32 V. The
       spread goal reads 1.94 dB (limit 4).
   * - 3
     - With the drain resistance set by Ld's Q alone the match Q is about 5,
       and S22 reads -7.7 dB at fast_cold and -8.8 dB at the slow corners.
     - serious
     - RP (683 ohms of rppd) sets the drain resistance for a match Q near 2.5.
       The tank is tuned with the devices' own capacitance.
     - signoff run, s22_hg_db at 2.400 and 2.4835 GHz at fast_cold and
       slow_hot.
     - Holds. Worst high-gain S22 is -13.4 dB (slow_hot) and -20.0 dB
       (fast_cold).
   * - 4
     - M2's output resistance against the tank makes the RF split
       (W3/W2)(1 + Z_L/ro2), so the planned width ratio gives a step of 12.4 to
       13.2 dB and low-gain S22 of -7.1 dB.
     - serious
     - W3/W2 was set on the sp bench. It came out at 2.5, not the expected 1.6
       to 1.8 (see doc/failures.rst). RP sits between the two modes' drain
       resistances.
     - signoff run, step_db and s22_lg_db at the four corners; review, op
       listing with M2's gds in each mode.
     - Holds. The step is 9.58 to 10.34 dB over the corners, worst low-gain S22
       -12.2 dB (fast_cold). M2's gds at tt is 2.76 mS in high gain and
       1.49 mS in low gain (2.07 and 1.08 mS at slow_cold, 2.43 and 1.27 mS
       at fast_cold).
   * - 5
     - mu can never exceed 1/\|S22\|. At 0.1 GHz the high-pass L-match alone
       makes \|S22\| nearly 1, so a tiny S12 through the supply breaks the row.
     - serious
     - RO (994 ohms of rppd) from RFOUT to VSS. VCAS and the reference are fed
       from VDD through rppd and cmim filters.
     - signoff run, least mu in both modes with its frequency and \|S12\|,
       \|S22\| there; review, sp with the supply resistance doubled.
     - Holds. Least mu is 1.096 to 1.119, at 0.1 GHz in both modes, where
       \|S22\| is 0.89 to 0.91 and \|S12\| about 3.5e-6. With 2 ohms of supply
       resistance mu is unchanged to four digits at all four corners.
   * - 6
     - A 290 K source resistor set by an instance temp= makes about 317 K of
       noise in ngspice at every corner.
     - moderate
     - Source and load are noiseless (noisy=0), and
       F = 1 + inoise^2 / (4 k 290 K 50 ohms).
     - tests/run.tcl, the 6.02 dB pad in the noise bench at 27, 85 and -40 C;
       a deck with no noise analysis must fail.
     - Holds. 6.133, 6.726 and 5.330 dB; the broken deck fails.
   * - 7
     - A start-up branch that never releases adds 20% or more to the current
       and still passes the gain row.
     - moderate
     - The sense trip (0.25 to 0.48 V) sits below the lowest running gate-line
       voltage (0.52 V). The startup bench prints startup_leak_pct, held by the
       project row startup_release (at most 1%).
     - signoff run, startup at the four corners; review, startup at ff 1.08 V
       85 C (bcs), ff 1.32 V -40 C (wcs) and ss 1.08 V -40 C (bcs); the
       planted fault startup_never_releases.
     - Holds. The leak is at most 1.2e-4% at the corners and 4.9e-3% at the
       crossings. The planted fault reads 93 to 95% and is caught.
   * - 8
     - The low-gain P1dB budget of -10 dBm was out of reach with VCAS at VDD.
     - moderate
     - VCAS sits below VDD (1.03 V at tt).
     - The model bench's low-gain compression sweep at tt and fast_cold.
     - Not run yet. The model bench is not built.
   * - 9
     - The plan's own S21 targets spread 5 dB, because R and cmim go to their
       corners together.
     - moderate
     - Targets restated from gm/C.
     - signoff run, the s21_hg_spread_db goal over four corners and 20
       mismatch samples.
     - Holds, with a thin margin against mismatch. The goal reads 1.94 dB
       (13.02 dB at slow_hot to 14.96 dB at fast_cold; the mismatch samples
       span 13.05 to 14.90 dB, sigma 0.44 dB). Before the supply decap was
       enlarged, which reorders the mismatch draws, the same circuit read
       3.14 dB (samples from 12.38 to 15.53 dB, sigma 0.56 dB). Which devices
       dominate the mismatch has not been separated by a run yet.
   * - 10
     - A small Cin in series with the gate moves the input resonance.
     - minor
     - Cin is 5.95 pF and counted in the resonance.
     - signoff run, s11_hg_db across the band at tt.
     - Holds. -19.2 to -17.9 dB.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 20 18

   * - #
     - Failing case
     - Fix as built
     - Test or run
     - Result
   * - 11
     - The benches tied VSS to ideal ground, so the output's return current
       through a real VSS connection, which is in series with the input loop,
       was never seen.
     - The port table allows at most 0.1 nH between VSS and the board ground.
       Every bench puts that inductance (lgnd) between the macro's VSS and the
       ground of the source, the load and the supply.
     - review, sp at tt with lgnd at 0, 0.1 and 0.2 nH.
     - The case held for the plan. With 0 nH the design reads S21 14.47 to
       14.67 dB and high-gain S22 -24.4 dB; at 0.1 nH 14.00 to 14.31 dB and
       -18.1 dB; at 0.2 nH 13.58 to 13.98 dB, a step of 9.51 to 9.76 dB and
       S22 -14.6 dB. Every row is signed at 0.1 nH.
   * - 12
     - A start-up bench that ramps the supply can start the reference through
       the ramp's displacement current, with a dead start-up branch.
     - The startup bench runs twice: a 20 us ramp from 0 V, and a start at full
       VDD with pgate at VDD and ngate and ncas at 0 V (the zero state). Both
       print their gain and leak.
     - The planted fault startup_branch_open (M_start's gate tied to VSS).
     - The case held for the plan. With the branch open the ramp still
       started the reference at tt and fast_cold (14.1 and 14.8 dB), while the
       zero-state runs there and at slow_cold stayed dead (-31.2, -31.9 and
       -30.9 dB), so the fault is caught. At slow_hot (85 C) leakage alone
       started both runs.
   * - 13
     - The three core cells are checked only one by one, so a short or a
       spacing error between them, and coupling across their boundaries,
       would pass.
     - lna_core draws the three cells in one cell inside one tie ring
       (layout/lna_core.tcl), with its own analog configuration, and
       signoff/laclna.toml simulates it extracted in place of its leaves.
     - ``signoff run signoff/lna_core.toml`` (DRC, LVS, replica row, layout
       fault); ``signoff run signoff/laclna.toml`` on the extracted core.
     - Holds. lna_core passes DRC and LVS (SIGNOFF PASS) and every locked row
       with a bench is met on the extracted core at the four corners
       (README, Results).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 20 18

   * - #
     - Failing case
     - Fix as built
     - Test or run
     - Result
   * - 14
     - 300 fixed seeds at tt read a least S21 of 11.62 dB and a sigma of
       0.51 dB (confirmed by our own run of the first circuit), because the
       reference's one-finger unit device had only about 90 mV across R.
     - The unit device is 4 of M1's fingers, K is 16 (about 150 mV across R),
       the replica is 8 fingers (N = 16), all at M1's length. A project row
       holds S21 over 20 fixed-seed samples at slow_hot.
     - ``make mismatch`` (doc/mismatch.rst, schematic); signoff run, rows
       s21_hg_mismatch (tt) and s21_hg_mismatch_slow_hot, extracted.
     - Holds. On the schematic (doc/mismatch.rst) the 300 samples read sigma 0.212 dB
       and a least S21 of 14.06 dB at tt, sigma 0.186 dB and 13.35 dB at
       slow_hot; the first circuit read 0.51 dB and 11.62 dB at tt. The 300
       samples were not run on the extracted core (about an hour of eight
       cores). On the extracted core the 20 samples read a least S21 of
       13.17 dB at tt and 12.18 dB at slow_hot, and the spread goal 1.96 dB.
   * - 15
     - XRdds (rsil, 1 um wide) carried M3's 3.4 mA in low gain, where rsil
       allows 0.3 mA a contact.
     - XRdds is 8 um by 32 um (29 ohms, 23 contacts an end). Every drawn DC
       path of lna_core was sized against the process specification's
       densities.
     - Review op listing (M3's current and the drops across the feeds at the
       four corners); the table of DC paths below.
     - Holds. See "Current density" below.
   * - 16
     - The steering inverter ran from VCAS, so GAIN_HI switched near 0.5 V.
     - Two inverters from VDD buffer the pin before the inverter on VCAS.
       The port table states VIL 0.3 VDD and VIH 0.7 VDD.
     - Review, gain_threshold (DC sweep of the pin) and sp_gain_levels (the
       pin at 0.7 VDD in high gain and 0.3 VDD in low gain) at the four
       corners, schematic.
     - Holds. The pin switches at 0.51 to 0.54 of VDD (0.553 V at slow_cold,
       0.705 V at fast_cold). At VIL and VIH every sp figure equals the
       full-swing run to the printed digits at all four corners (before the
       extraction and re-tune). The through current of the buffer peaks at
       0.19 mA at fast_cold.
   * - 17
     - The kit's rfmode = 1 adds 40 ohms of gate resistance per instance,
       which would make a one-instance schematic M1 incomparable with the
       extracted one.
     - rfmode = 0 everywhere. M1's fingers are contacted at both ends, and
       RGBUS (0.6 ohm, from the drawn bus's squares) stands at G in
       spice/laclna.spice for every run.
     - signoff run, noise and sp at tt and slow_hot, extracted; review, the
       same benches with RGBUS at 1 mohm and with rfmode = 1 on M1 and M2
       (schematic, review/review.tcl).
     - Holds. With RGBUS at 0.6 ohm the extracted core reads NF 1.62 to 1.66 dB and S21 13.64 to 13.93 dB at tt, NF 2.10 dB and S21 from 12.59 dB at slow_hot (signoff run). Removing the bus resistor improved NF by 0.04 to 0.05 dB at both corners in the review run on the schematic. With rfmode = 1 the schematic reads NF 3.49 dB and
       S21 12.42 to 12.78 dB at tt, 3.99 dB and 11.55 dB at slow_hot (rfmode
       = 0: 1.47 and 14.68 dB, 1.82 and 13.82 dB). Those figures are not used,
       because the fixed 40 ohms stands once per instance whatever the finger
       count, so the one-instance schematic and the 128-instance extraction
       would carry 40 ohms and 0.3 ohm for the same gate.
   * - 18
     - Mr and M2r sharing M1's or M2's diffusion would short Ls, and an
       unshorted dummy between them fails LVS.
     - Mr and M2r are one row of 8 fingers each in their own diffusion, with
       their own shorted dummies. M1's source strap is Metal3 and touches no
       tie.
     - ``signoff run signoff/lna_core.toml``, lvs; signoff run, s11 rows on the
       extracted core.
     - Holds. LVS matches, and S11 is -15.7 dB or lower in high gain and -14.1 dB or lower in low gain on the extracted core.
   * - 19
     - A missing via changes neither connectivity nor capacitance, so a layout
       fault planted that way is caught by nothing.
     - The layout fault replica_gate_on_g lands the replica's gate strap on G
       instead of IREF.
     - ``signoff run signoff/lna_core.toml``, faults.
     - Holds. LVS fails on it ("port G also has 1 sg13_lv_nmos gate ... port
       IREF lacks 1 sg13_lv_nmos gate").
   * - 20
     - In-band S21 moves only 0.2 to 0.4 dB at a corner, so a model with one
       constant gain per mode would pass the 1 dB agreement row if its fit and
       the comparison came from the same sweep.
     - The model bench compares the model, run in Icarus, only with
       transistor figures that its fit never used: the band points between
       those of the fit grid from 2.2 to 2.8 GHz and at 2.4835 GHz in both
       modes, and the gain of a tone in three windows of a transient with
       GAIN_HI high, low and high again. The model's range is 2.2 to 2.8 GHz,
       which is where a flat gain misses by more than 1 dB. One compression
       level in each mode is held out of the AM-AM fit and its error is
       printed on its own.
     - signoff run, model_s21 at the four corners; tests/model_bench_test.tcl,
       the model bench on transistor figures of the extracted core at tt with
       the model as built and with planted bugs that remove its band shape and
       its mode switch.
     - Holds. model.s21_error_db reads 0.090 to 0.128 dB over the four corners
       (worst at fast_cold, in the last high-gain window). With the band shape removed the
       same figures read 1.96 dB (at 2.8 GHz), and with the mode switch
       removed 10.2 dB.
   * - 21
     - A fault in a drawn leaf's schematic changes nothing once lna_core is
       extracted, and Cm at half size moves the step by only 0.4 dB, so a
       model step row catches neither.
     - A project row holds the model's own high-gain S21 (least of 2.40 to
       2.4835 GHz, from the band-shape fit at each corner) at 11 dB or more,
       and the fault lmatch_cm_half draws Cm of the L-match, which stays a
       schematic, at half its area.
     - signoff run, model_s21_hg and the fault lmatch_cm_half (the short
       model bench at every corner).
     - Holds. The row reads 12.59 dB (slow_hot) to 14.40 dB (fast_cold) as built. Under the fault the short bench
       reads 10.28 dB at tt, 10.34 dB at slow_hot and 9.74 dB at fast_cold
       (signoff sim on a copy of the configuration with Cm halved), so the
       row fails at every corner.
   * - 22
     - The extracted core is simulated finger by finger, so the transients and
       faults could push CI past 30 minutes.
     - Each bench was timed on the extracted core at one corner: sp 51 s,
       noise 7 s, power 8 s, startup 173 to 205 s, and function 437 s at tt
       after its states were cut from 250 to 130 tone periods (more than
       12 minutes before). The extracted core runs at about 3 s of CPU a
       simulated ns, five times the plan's estimate.
     - CI wall time, printed by .ci/run.
     - Holds. .ci/run on a clean clone with an empty HOME, with the model
       bench in it, took 1242 s on 8 cores (ci: wall time); the laclna
       sign-off run spent 754 s on its rows and 360 s on its three faults.
       A second clean-clone run, after the tests' runner was shared, took
       1153 s (721 s of rows, 311 s of faults). In the first run the model
       bench took 377 to 469 s a corner (its tone
       and compression transients on the extracted core, 380 s at tt) and the
       short model bench 14 to 68 s, read from the file times of its run
       folders while the other benches shared the machine.
   * - 23
     - A memoryless AM-AM law fitted to P1dB alone fixes IIP3 by its own
       shape, so the model's IIP3 would be an artefact.
     - The law has a third-order term of its own, (A/A_ip3)^2, beside the
       saturation term. It is set at tt so that the model's two-tone IIP3
       meets one two-tone transient of the transistors in each mode, and kept
       at the same offset above the saturation power at the other corners.
     - ``make twotone`` (doc/twotone.rst), the model's IIP3 beside the
       transistors'.
     - Holds, with a spread at the higher level. At tt and -35 dBm per tone the
       model reads an IIP3 of 2.17 dBm in high gain and 7.54 dBm in low gain,
       where the transistors read 2.16 and 7.54 dBm (the term is set there).
       At -30 dBm the model reads 1.75 and 7.55 dBm against the transistors'
       2.14 and 8.06 dBm. In high gain the law's saturation term lowers the
       model's IIP3 as the level rises while the transistors' stays flat, and
       in low gain the transistors' rises (an IM3 slope of 2.79 dB/dB) while
       the model's stays flat. At
       slow_hot and fast_cold the model reads 2.71 / 8.05 and 1.57 / 7.51 dBm
       at -35 dBm; the transistors were not run there.
   * - 24
     - The extracted cascode node X carried 393 fF of wiring (146 fF to
       VDDS), G and S 100 fF each, and extraction cost about 1 dB of S21.
     - moderate
     - lna_core redrawn: each row of M1 under a row of M2, M3's rows beside
       them, X a short Metal3 strap between facing rows, VDDS on the far side
       of M3, CGS beside M1's buses, and a Metal2 pad for each source and
       drain column in place of strips over the rows.
     - ``make wiring`` (layout/wiring_cap.tcl, tested in tests/wiring_test.tcl)
       before and after; sp and noise at tt and slow_hot on the extracted
       core (doc/extraction.rst).
     - Targets missed after three attempts. Best: X 294 fF (109 fF to VDDS),
       G 91 fF, S 85 fF, against 150, 60 and 60 fF. About 330 fF of the 391
       fF that X had after the first attempt sits inside the transistor rows
       (neighbouring Metal1 contact columns), which routing cannot reach.
       S21 at tt reads 13.73 to 14.00 dB (was 13.64 to 13.93) and the least
       at slow_hot 12.70 dB (was 12.59).
   * - 25
     - The replica Mr sat 18 um from M1's centroid at a diffusion end.
     - moderate
     - Mr in its own diffusion island with its own dummies at the centre of
       M1's array, M2r beside it.
     - The replica-ratio row of signoff/lna_core.toml; the centroids printed
       by layout/lna_core.tcl.
     - Holds. The centroids coincide (0 um apart). The ratio reads 15.72 to
       15.76 at tt, slow_hot and fast_cold (limits 14.4 to 17.6).
   * - 26
     - At slow_cold the operating point converged only through ngspice's
       transient fallback, which in a held-out deck found the reference off.
     - moderate
     - The sp bench prints M1's drain current (the DC current of Ls, which
       extraction does not rename), held by the project row m1_current
       (3.0 to 6.5 mA, 20% outside the corner runs' 3.83 to 5.39 mA).
       Nodesets from the settled start-up on the reference's gate lines,
       VCAS, VSTEER and IREF.
     - signoff run, row m1_current at the four corners; tests/run.tcl
       (sp_reference_held_off): the sp bench with EN held low on the
       schematic reads 2 nA and fails the row's bounds.
     - Holds: 3.83 mA (slow_cold) to 5.39 mA (fast_cold), 5.03 mA at tt
       (CI's signoff run, extracted core). With the nodesets
       (benches/nodeset.inc, in every bench that starts from an operating
       point) no bench of that run needed the transient fallback, where the
       run before them noted it in sp (doc/failures.rst).
   * - 27
     - A high-to-low GAIN_HI edge pulled VCAS down by 115 to 151 mV.
     - moderate
     - M3's gate driver runs from VSTEER, a second copy of VCAS's follower
       with its own decoupling, so M3's gate charge no longer comes out of
       VCAS's 22 pF.
     - The function bench's vcas_dip_mv, project row vcas_dip (at most
       30 mV) at the four corners.
     - Holds: 11.2 mV at tt, 17.3 mV at slow_hot, 21.6 mV at slow_cold and
       8.7 mV at fast_cold (CI's signoff run, extracted core). The step
       stays 9.27 to 10.10 dB. M3's gate settles to 1% in 9 to 22 ns and
       VSTEER overshoots by up to 51 mV at fast_cold once (schematic runs);
       three damping changes did not help and were not kept.
   * - 28
     - The sheets' wire-load estimates were a tenth of the extraction, and
       the notes of CGS and RGBUS did not match the drawing.
     - minor
     - The estimates now carry the extracted wiring of the redrawn core (G
       91 fF, S 85 fF, X 294 fF split between lna_cascode and lna_steer, D
       69 fF, NG 224 fF, IREF 28 fF, xr 9 fF). CGS's note gives the gate's
       wiring and the finger model's share. RGBUS is 1.0 ohm from the new
       drawing's squares (spine fed from one end).
     - The netlist diff, read.
     - Done. The schematic runs now carry these loads; the signed rows use
       the extracted core.
   * - 29
     - mu is least at the 10 GHz edge and falls near 17 GHz.
     - minor
     - Recorded, not bound.
     - ``make review``: sp_mu20g, mu from 0.1 to 20 GHz in both modes at tt,
       slow_cold and fast_cold.
     - Recorded at tt: 1.045 at 16.6 GHz in high gain, 1.106 at 0.1 GHz in
       low gain (``signoff sim`` of that variant on the first extraction of
       the redrawn core, with the reference sheet of that time). slow_cold and fast_cold were not run in
       this session.
   * - 30
     - The Touchstone files had no 2.4835 GHz row.
     - minor
     - The band sweep of review/touchstone.sp runs on a 0.5 MHz grid from 2.3
       to 2.6 GHz.
     - tests/touchstone_test.tcl checks that both band edges are on the grid.
     - Holds in the test. ``make touchstone`` was not run again in this
       session.
   * - 31
     - The kit's rppd mismatch draws its factors with a mean of one.
     - minor
     - Known; no change.
     - None needed.
     -
   * - 32
     - The core alone fails the global density rules, and signoff checks
       density only on a finished tile, antennas never.
     - moderate
     - The macro is one filled tile (layout/laclna.tcl, layout/macro_fill.py
       with the kit's filler and keep-outs over the core, Cin and lmatch),
       signed with ``density = true``; the kit's own runner runs its main,
       maximal, density and antenna decks on it (``make macro-drc``).
     - signoff/laclna_macro.toml (DRC with density); doc/macro_drc.rst.
     - Holds. DRC with density passes on the filled tile; the kit's runner
       reads 0 in all four decks after antenna diodes were added on EN and
       GAIN_HI (16 antenna items before). signoff still runs no antenna
       rules of its own.
   * - 33
     - rfmode = 1 on the extracted fingers moves NF and S21 only a little.
     - minor
     - rfmode = 0 stays. The kit's KLayout LVS deck sets rfmode = 1 only on
       devices it extracts as its RF MOS cells (rule deck
       rfmos_model_mapping) and keeps plain sg13_lv_nmos, which our
       generator draws, at rfmode = 0; the kit's PDF documents on this
       machine (process specification, layout rules) do not describe the
       flag.
     - ``make review``: sp and noise at tt and slow_hot on the extracted
       fingers with rfmode = 0 and with rfmode = 1 (extracted_rfmode0/1).
     - At tt the noise figure reads 1.63 to 1.66 dB with rfmode = 0 and 1.62
       to 1.65 dB with rfmode = 1 (first extraction of the redrawn core).
       slow_hot was not run in this session.
   * - 34
     - With EN low the reference's cascode bias string drew about 22 uA, and
       a clamped start-up sense node would let its pull-up flow.
     - serious
     - Every static path opens (README, Power-down): switches park the gate
       lines, MBS opens the bias string, MARM arms the start-up by EN's
       level, MFU and MFU2 turn the followers' pass devices off, MSW parks
       Mr's gate. The list below gives each path.
     - Rows pd_current_tt (at most 1 uA at tt) and pd_current (at most 10 uA
       at every corner at -40, 27 and 85 C, which holds ff, 1.32 V, 85 C).
     - Holds: 0.017 uA at tt; at most 0.75 uA over the four corners at -40,
       27 and 85 C, at ff, 1.32 V, 85 C (CI's signoff run, extracted core).
       The paths are listed below.
   * - 35
     - Once cgm_ref and lmatch are drawn, their faults patch only what LVS
       reads.
     - serious
     - The faults in cgm_ref (startup_branch_open, startup_never_releases,
       enable_park_wrong_phase) and lmatch (lmatch_cm_half) patch the Magic
       scripts and the sheets and rebuild layout and extraction; the startup
       bench reads the start-up current from the drop across RSS (a drawn
       rppd in the branch) against the drop across R, both on labelled nets;
       RGBUS and the inductors moved to benches/board.spice.
     - The faults check of signoff/laclna.toml on the drawn cells.
     - Holds. Each fault is caught by its row in CI's run (see README,
       Results); startup_branch_open is caught at the corners where the
       supply ramp cannot start the reference on its own, as before.
   * - 36
     - cgm_ref drawn finger by finger would add about 1.4 times the devices.
     - serious
     - cgm_ref is signed on its extraction merged into m (368 instances to
       75), as lna_core is.
     - CI wall time.
     - Holds. The whole .ci/run of the power-down step took 2026 s on 8
       cores; with every drawn cell merged into m, the macro built, filled
       and extracted and all five sign-offs run, it takes 379 s on a clean
       clone, and 828 s once signoff/laclna_mx.toml joined.
   * - 37
     - The macro's MIM would overfill Metal5 and TopMetal1 in a compact tile.
     - serious
     - The tile is 516 um by 444 um (229,000 um2), sized from the maximum
       densities; no MOS decap.
     - DRC with density on the macro (signoff/laclna_macro.toml).
     - Holds. Filled, Metal5 reads 52.7% (ceiling 60%) and TopMetal1 59.6%
       (ceiling 70%); Metal3 and Metal4 sit 1.5 points above their 35%
       floor (doc/macro_drc.rst).
   * - 38
     - A wake row whose run ends 1 us after the edge would take its settled
       value from its own window and pass a slow wake.
     - serious
     - The wake bench runs the bias at coarse steps to 5 us after the edge,
       takes the settled value there, refuses a current that still moves
       over the last 0.5 us, and only then runs the tone.
     - tests/run.tcl: a 0.2 us single pole reads 0.782 us (answer 0.783 us,
       1%); a 1 us pole reads 3.52 us; a drifting current is refused; a 5 us
       pole and a stand-in that ignores EN print no wake time. The fault
       enable_park_wrong_phase on wake_gain.
     - Holds: the wake time reads 0.31 to 0.48 us and the gain 1 us after
       the edge 12.82 to 14.46 dB over the corners, and the fault reads
       -27.5 to -27.9 dB at every corner (CI's signoff run, extracted
       core). doc/wake.png shows the wake at tt and slow_cold.



Power-down review runs
----------------------

``make review-powerdown`` (review/powerdown.tcl) runs the wake bench with
GAIN_HI moved within 3 ns of every EN edge and with a 5 ns low pulse on EN,
the start-up bench with EN tied to a supply that ramps in 10 ns and in 1 ms,
and the powerdown bench at ff, 1.32 V, 85 C and with EN held at VDD/2, all on
the extracted core. Results of its run in this state (cgm_ref with RZ, CZ and
RCS):

.. list-table::
   :header-rows: 1

   * - Run
     - Corners
     - Result
   * - GAIN_HI following EN, 3 ns before each EN edge / 3 ns after
     - tt, slow_hot, slow_cold, fast_cold
     - Holds. Wake time 0.38, 0.46, 0.48, 0.31 us and gain 1 us after the
       edge 13.80, 12.83, 13.25, 14.47 dB, the same in both orders and as
       the wake row. With GAIN_HI moving 3 ns before EN falls, the supply
       current over the 0.5 us before the measured edge (1.5 us into the
       power-down) reads 0.37 to 1.7 uA, against 0.01 to 0.03 uA in the other
       order; whether it still decays was not run further.
   * - GAIN_HI the inverse of EN, 3 ns before / after each EN edge (ends in
       low gain)
     - tt, slow_hot, slow_cold, fast_cold
     - Holds. Wake time 0.38, 0.46, 0.48, 0.31 us; the low-gain tone gain 1 us
       after the edge 4.08, 3.41, 3.66, 4.45 dB. slow_cold, which stopped on
       a too small time step at the former review, now runs through.
   * - A 5 ns low pulse on EN, ending at the measured edge, EN high before it
     - tt, slow_cold, fast_cold
     - The supply current is back within 2% of its settled value 0.19, 0.24
       and 0.17 us after the pulse, and the gain 1 us after it is the settled
       gain (13.80, 13.25, 14.47 dB). The pulse does disturb the bias, so EN
       is not to be glitched.
   * - EN held at VDD/2 (EN rising to VDD/2 through 1 kohm)
     - tt, fast_cold
     - 46.1 uA at tt and 101 uA at fast_cold (1.32 V): both EN inverters
       conduct. EN must be driven to a rail (datasheet, Ports).
   * - Supply ramp of 10 ns, EN tied to the supply
     - tt, slow_hot, slow_cold, fast_cold
     - Holds. Gain 13.85, 12.88, 13.30, 14.52 dB; start-up current after
       settling 2.5e-5, 2.9e-5, 7.9e-9, 5.1e-6 % of the reference current.
   * - Supply ramp of 1 ms, EN tied to the supply
     - tt, slow_cold
     - Holds. Gain 13.85 and 13.30 dB; start-up current after settling
       2.5e-5 and 7.9e-9 % of the reference current.
   * - EN low at ff, 1.32 V, 85 C (and at tt, slow_hot)
     - fast_hot, tt, slow_hot
     - Holds. 0.77 uA at ff, 1.32 V, 85 C, 0.017 uA at tt and 0.022 uA at
       slow_hot.

Static paths with EN low
------------------------

Hand figures are subthreshold and junction estimates of the order expected;
the simulated currents are the device currents at the end of the powerdown
bench's transient (10 us after a supply ramp with EN low), on the extracted
core with cgm_ref from its schematic, at tt and at ff, 1.32 V, 85 C.

.. list-table::
   :header-rows: 1

   * - Path
     - Opened by
     - Hand figure
     - tt
     - ff, 1.32 V, 85 C
   * - RPT, MPD, RPS (cascode bias string)
     - MBS off
     - 1 nA
     - 1.7 nA
     - 11 nA
   * - Start-up: MPU, sense node, MSENSE
     - MSENSE off (ngate at VSS)
     - 0.1 nA
     - 0.06 nA
     - 4.3 nA
   * - Start-up: M_start, MARM
     - MARM off
     - 0.1 nA
     - 0.11 nA
     - 7.6 nA
   * - PMOS legs of the reference and the output leg (MPA, MPB, MPO1, MPO2)
     - pgate at vddf (MPGU)
     - 1 nA
     - 0.2 nA each output leg
     - 13 nA each output leg
   * - NMOS core (MK, M_unit)
     - ngate, ncas at VSS (MNGD, MNCD)
     - 1 nA
     - 0.9 nA (MK)
     - 57 nA (MK)
   * - Clamp input level (MPV, MVD)
     - pgate at vddf
     - 1 nA
     - 1.9 nA (MVD)
     - 11 nA (MVD)
   * - VCAS and VSTEER followers (MFU, MFI, MFP and their copies)
     - pass devices off; VCAS and VSTEER held near vddf with no sink
     - 1 nA
     - 1.3 and 1.6 nA (MFU, MFU2)
     - 11 and 61 nA
   * - Park switches (MPGU, MNGD, MNCD), off-state of the rest
     - leakage only
     - 1 nA
     - 0.9 nA (MPGU)
     - 66 nA (MPGU)
   * - EN buffers and GAIN_HI buffers
     - static CMOS
     - 1 nA
     - 0.6 nA (MEP1)
     - 12 nA (MEN2)
   * - M1 (through Ls), M2 and M3 above it
     - M1's gate at VSS through RB and MSW
     - 10 nA at tt, 1 uA hot
     - 7.1 nA
     - 0.50 uA
   * - Whole supply (powerdown bench, averaged)
     -
     -
     - 0.017 uA
     - 0.75 uA

M1 dominates when hot: with VCAS parked near vddf, M2 conducts and M1 sees
most of the supply across it, so its leakage is not reduced by a stack.

Current density
---------------

Currents are the worst over the four corners in either mode. The limits are
the process specification's for 11 years at 105 C.

.. list-table::
   :header-rows: 1

   * - Path
     - Current
     - Drawn as
     - Limit
   * - XRdds (rsil), M3's drain feed
     - 3.98 mA (fast_cold) in low gain, at the converged operating point
       (review/xrdds.tcl; 3.63 mA at ss, 1.08 V, -40 C bcs)
     - 8 um wide, 23 contacts an end
     - 6.9 mA (0.3 mA a contact)
   * - RF (rppd), the reference's supply filter
     - 0.75 mA (56 mV across about 75 ohms)
     - 8 um wide
     - 9.6 mA (1.2 mA/um)
   * - R (rppd), the reference's resistor
     - 0.17 mA (fast_cold)
     - 2 um wide
     - 2.4 mA
   * - S, X, D in lna_core, M1 and M2
     - 5.7 mA (fast_cold, low gain)
     - Metal1 columns 0.26 um (at most 0.09 mA each); Metal2 row buses
       0.76 um (at most 1.42 mA each, four rows); Metal3 trunks 1.6 um and
       buses 4 um; 8 Via2 a trunk crossing
     - 0.36 mA, 1.52 mA, 3.2 mA and 8 mA, 3.2 mA
   * - VDDS in lna_core, M3
     - 3.98 mA (fast_cold)
     - Metal2 row buses 0.76 um (eight rows); four Metal3 trunks 1.6 um; bus
       3 um
     - 1.52 mA, 3.2 mA, 6 mA
   * - Replica (IREF, xr, Mr to VSS)
     - 0.35 mA
     - Metal3 trunks 0.6 um, two a net; 2 Via2 a crossing
     - 1.2 mA, 0.8 mA

The lna_core rows are from the drawing's own widths and via counts, as read
from layout/lna_core.tcl; no extraction of current density was run.

Checks that held at the review
------------------------------

The review found the power at tt, the noise figure at slow_hot, S11 at the cold
corners, the headroom of the reference legs and M1's bias at a GAIN_HI edge
to hold. The signoff run confirms the first three (6.18 mW, 1.93 dB, and S11
of -15.3 dB or lower). M1's bias holds less well than the review's estimate of
a 1.5% change: in low gain node X rises by 85 mV and M1's current rises by
5.7% at tt (4.80 to 5.07 mA, review op listing), because M1's drain voltage
moves its current at this length and the replica does not see the change. S11
and the step still meet their limits in both modes.

Review of the power-down step
-----------------------------

Findings 39 to 43 are answered by the loops, the matched sinks and the merged
netlist, and findings 44 to 49 by laclna_mx, the output for a mixer's input.
Figures are from ``signoff sim signoff/laclna.toml BENCH --corner CORNER``
runs of this state (lna_core extracted and merged, cgm_ref and lmatch from
their schematics) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 20 18

   * - #
     - Failing case
     - Fix as built
     - Test or run
     - Result
   * - 39
     - No local loop had a margin on record. A high-to-low GAIN_HI edge pulled
       VSTEER down 235 to 256 mV, it overshot, and low-gain S21 took 21 to
       28 ns to settle within 0.2 dB.
     - benches/loops.tcl breaks each loop with a Tian probe at one device's
       gate (the reason for each break point is in its comments) and
       prints phase and gain margin in high gain, low gain and the state
       right after the high-to-low edge; the beta multiplier's positive loop
       gain at DC. benches/edge.sp steps both followers' load as the gain
       edge does and prints dip, overshoot and settling. The followers were
       compensated (RZ and CZ from fa to VDD, RCS in series with CS) after
       the first runs gave 29 and 14 degrees at tt (doc/failures.rst, "The
       followers' phase margins"); the pass devices run from VDD and CVIN
       holds vin (doc/failures.rst, "VSTEER's slow recovery after a fall of
       GAIN_HI").
     - Rows vcas_pm, vcas_gm, vsteer_pm, vsteer_gm, replica_pm, replica_gm,
       beta_loop_gain (loops bench) and lg_settle (function bench) at every
       corner; tests/loops_test.tcl and tests/edge_test.tcl.
     - Holds. Worst phase margin over the states, tt / slow_hot / fast_cold:
       VCAS 73.5 / 113.1 / 79.3 degrees, VSTEER 52.5 / 85.8 / 66.6. Gain
       margin at the four corners (slow_cold last): VCAS 41.9, 47.0, 41.3,
       66.0 dB; VSTEER 20.3, 31.0, 15.3, 26.8 dB. Replica 92.1 to 94.3
       degrees and 50.5 to 53.7 dB. Beta loop gain 0.31 to 0.38. Low-gain
       S21 within 0.2 dB 9.0 ns after the edge at tt, 13.5 ns at slow_hot
       and slow_cold, 5.3 ns at fast_cold. VSTEER's dip at the edge is 238,
       196, 102 and 252 mV (tt, slow_hot, slow_cold, fast_cold) with an
       overshoot of 26.9, 3.6, 0.0 and 7.2 mV. These figures are from
       cgm_ref's schematic; with cgm_ref drawn VSTEER's margin at tt fell to
       47.9 degrees, and RCS went from 300 to 500 ohm (doc/failures.rst). The
       drawn figures are in the datasheet (Bias loops).
   * - 40
     - The step's sigma under mismatch at tt was 0.365 dB, most of it from
       XMSINK and XMSINK2 (VSTEER against VCAS near 8 mV of sigma).
     - XMSINK and XMSINK2 are 6 um by 4 um (3 fingers) (doc/failures.rst,
       "The followers' matched sinks").
     - 60 fixed-seed samples of cgm_ref alone at tt and fast_cold; the row
       step_mismatch_fast_cold (20 samples); ``make mismatch`` (300 samples
       at tt, slow_hot and fast_cold, doc/mismatch.rst).
     - Holds. VSTEER against VCAS 1.07 mV of sigma at tt and at fast_cold
       (8.9 mV before). Over 300 samples on the drawn cells extracted the
       step's sigma is 0.162 dB at tt (9.23 to 10.24 dB) and 0.177 dB at
       fast_cold (9.49 to 10.59 dB), none outside 8 to 12 dB
       (doc/mismatch.rst).
   * - 41
     - The function bench took 720 to 780 s a corner finger by finger; an
       ng-merged netlist reads S21 1.4 dB high.
     - layout/merge_fingers.tcl merges parallel fingers into m after the
       dummy-junction edit; lna_core's extracted key points at its output.
     - tests/merge_test.tcl (merged against finger by finger, sp at tt,
       within 0.001 dB; two unequal groups stay two; garbled input fails);
       the run times and the split of the extraction's cost in
       doc/extraction.rst, "Parallel fingers merged"; CI's wall time.
     - Holds. 646 instances become 22; sp, noise and every other bench read
       the same figures; the function bench at tt takes 27.5 s against
       336.5 s finger by finger. The m-merged netlist is signed. The whole
       .ci/run on a clean clone took 183 s on 8 cores before the macro was
       drawn, 379 s after.
   * - 42
     - XRdds (rsil) logged the kit's jmax warning at ss, 1.08 V, -40 C bcs,
       and was not checked at the converged point.
     - None needed.
     - review/xrdds.tcl (an ammeter in series with XRdds in a copy of the
       top level, low gain, the function bench's operating point).
     - Holds. 3.69 mA at tt, 3.28 at slow_hot, 2.81 at slow_cold, 3.98 at
       fast_cold and 3.63 at ss, 1.08 V, -40 C bcs, so at most 0.173 mA a
       contact over its 23 contacts an end (58% of 0.3 mA). The jmax
       warning comes from the model's own default checked in solver
       iterations (shared kit note), not from the converged point. Run with
       cgm_ref before RZ, CZ and RCS, which carry no DC current.
   * - 43
     - EN's drive and glitch behaviour unstated; the dummy-junction edit's
       effect misdescribed; the wiring targets missing from pending.
     - The datasheet's EN port and power-down section state both; the
       extraction notes say that the kit's card replaces as = 0 with its own
       one-finger estimate; the three wiring targets are in signoff/pending
       with their best figures.
     - ``make review-powerdown``: powerdown_en_half (EN at VDD/2) and
       wake_en_glitch (a 5 ns low pulse on EN).
     - EN at VDD/2 draws 46.1 uA at tt; after a 5 ns low pulse the supply
       current is back within 2% in 0.17 to 0.24 us (Power-down review
       runs). The datasheet states both.
   * - 44
     - A mixer stand-in taken from a resistor source reads the 4-path input
       several times too light.
     - benches/mixer.sp takes R parallel C from the fundamentals of MXIN's
       voltage and current in laclna_mx's own transient with mixer_ref, and
       loads MXIN with it for the small-signal runs.
     - Row standin_match (the stand-in's .ac gain to MXIN within 0.5 dB of
       the transient's) at every corner; tests/mixer_test.tcl (a known R
       parallel C read back).
     - Holds. The stand-in reads about 1.2 kohm parallel 73 fF at tt and 2.3
       to 2.4 kohm at the slow corners; the gains agree within 0.1 dB.
   * - 45
     - Averaging after five LO periods reads an unsettled baseband.
     - The baseband corner is set for the channel (time constants of 9 to
       21 ns); the deck measures the time constant after the LO's start and
       after the edge, needs seven of them to fit, and fails unless two
       successive four-period averages agree within 0.02 dB.
     - The deck's own checks; tests/mixer_test.tcl (an unsettled and a slow
       baseband refused).
     - Holds. At slow_hot the first mixer_ref's LO drivers could not turn the
       switches fully on (a 108 ns time constant) and the check refused the
       run; the drivers were made four times larger (doc/failures.rst).
   * - 46
     - Loop benches at the slow corners measure railed or dead loops.
     - The loops bench checks M1's current and IREF against the power bench
       and measures each follower in every state it regulates in.
     - tests/loops_test.tcl; the loop rows.
     - Holds in part: at slow_cold the followers regulate in no state (see
       the paragraph under this table).
   * - 47
     - The 24 dB floor argued as a power gain.
     - The cascade's noise is stated as a voltage density.
     - The README's and the datasheet's cascade note.
     - Holds. 24 dB with 4 nV/sqrt(Hz) per branch adds 0.32 to the noise
       factor.
   * - 48
     - Ideal LO sources driving the switches' gate charge.
     - Each LO phase is an ideal pulse through a kit inverter on the bench's
       own supply (8 um NMOS, 16 um PMOS).
     - mixer_ref as drawn in the bench.
     - Holds.
   * - 49
     - mu of the bare two-port RFIN to MXIN turns on rounding at 0.1 GHz.
     - mu is taken with the stand-in on MXIN.
     - Rows mu_hg and mu_lg of signoff/laclna_mx.toml.
     - Holds, with little margin: mu reads 1.04 to 1.12, least at 0.1 GHz
       where it is about 1/abs(S22) of the stand-in on a 50-ohm reference.
   * - 50
     - The documents gave EN's VIL (0.3 VDD) beside a power-down current
       taken at VSS. At VIL it passes 10 uA at ff, 1.32 V, 85 C.
     - Both state EN at VSS.
     - pd_current rows, EN at VSS.
     - Holds.

Finding 46 (the loop benches' operating point) holds in its first part: every
loop deck carries the benches' nodesets and fails unless M1's current and IREF
are within 10% of the power bench's (4.8 to 5.7% at the four corners). Its
second part does not hold as planned: at slow_cold both followers sit at VDD
in every state, including right after a high-to-low GAIN_HI edge (VSTEER's
dip of 102 mV leaves it above its target), so they never regulate there and
have no unity-gain crossing. Their phase-margin rows run at the other three
corners, with that reason in signoff/laclna.toml, and their gain-margin rows
run at slow_cold as the loop gain's peak below 0 dB (66.0 and 26.8 dB).
