# biquad: current-mode universal biquad core

## 1 Description

biquad is the current-mode universal biquad of the reference paper "Universal Current-Controlled Current-Mode Biquad Filter Employing MO-CCCCTAs and Grounded Capacitors" (section 2), with the node map of doc/design.md (section 2). It holds three MO-CCCCTA variants and two grounded 10 pF capacitors. This release has the core on the schematic. The bias cell and the layout come later, and until then the benches feed the bias pins and DAMP from a stand-in (section 7).

The three cells are rendered from one template, templates/ccccta.spice.j2, with the copy counts of doc/design.md (section 4.1). Their places in the core are listed in the following table.

| instance | cell | Y | X | copies | role |
|---|---|---|---|---|---|
| XIN | ccccta_in | P | AGND | inverted Z at P; +O to BR, HP and AP; -O to B | input and damping |
| XLOOP | ccccta_loop | B | AGND | Z at A (sensed); Z copies at P and N3; +O to HP; -O to B and LP | integrator loop |
| XBP | ccccta_bp | AGND | N3 | Z at N3 (sensed); +O to AP; -O to BP | band-pass and all-pass |

ccccta_in has no transconductor pair. In its place a translinear gain cell reads the X1 junction, so O1 = IS1/(4·IB1)·Ix1, linear up to the class-A limit of the X stage (doc/design_review.rst, finding 2). Each of its four npn13G2 positions, the X follower XQ3 with XQF, XQD and XQO, is 12 independent single-emitter instances (sections 4.4 and 4.13), and its sink diodes sit under cascodes, so that the BR and LP path gains match (section 4.8). Its Z copy is inverted, so P sees +Rx1 and the loop through P stays stable (doc/design_review.rst, finding 1).

C1 (node B) and C2 (node A) are 20 cap_cmim units each, 18.2 um square and 0.4998 pF a unit at cap_typ, in the subcircuit capacitors. The 30 dummy units of the 7 by 10 array have both plates on VSS, as the layout will tie them (doc/design.md, section 4.3).

A damper in ccccta_in damps the loop through P at every fo and Q code (section 4.2). A feed-forward capacitor, cap_cmim of 21.2 um square (0.68 pF), runs from Y to m2, the node of the follower bases. Two snubbers run from Y, each cap_cmim into an npn13G2 diode fed from the cell's IB mirror, so their resistance VT/IB follows Rx1 over the codes: the first, 21.9 um square (0.72 pF), at every code; the second, 18.2 um square (0.50 pF), whose diode's PMOS leg the top pin DAMP switches on at fo codes 11 and up. The damper replaces the two-branch rppd snubber of the previous release (section 4.12).

The codes run r2 = 4.05, k1 = 1.81 and k3 = 0.89. Above Q = 1 they lower IS1 and IS3 in place of raising IB1 and IB3; below Q = 1 they lower IB1 and IB3 as the code's Q to the power 0.35 and raise IS1 and IS3 by the rest; and each Q code has a second factor from fo code 11, where DAMP is high (section 3.2). Of the three current cuts of doc/design.md (section 5.2), one is built: the na and nb sink diodes of ccccta_in and ccccta_bp carry half the current of their copies. The gain cell's follower XQF and the PMOS IB diodes keep their full current (section 4.3). The gain cell's pb mirror in ccccta_in is 2 um long, and the damping path's DC references and signal mirrors are grown for Q under mismatch (sections 4.5 and 4.10). IB3 runs at 1.13 times the all-pass condition (section 4.9).

The sizes are in sizes/biquad.toml and in sizes/ccccta_in.toml, ccccta_loop.toml and ccccta_bp.toml. The optimiser wrote them from run 8's hand sizes, for the least LP noise over amplitude at 0.70 mA (section 4.13, doc/optimisation.md). `make update-netlists` renders netlist/biquad.spice from them, and benches/biquad_bias.inc from the codes. No project cell carries m=.

## 2 Ports

The ports of the top cell are listed in the following table, in subcircuit order. Output currents flow into a load at AGND and are counted positive out of the core.

| port | kind | description |
|---|---|---|
| IIN | current input | node P, the signal input. The rows hold for an ideal current source. With a capacitance from IIN to VSS (beside 1 Mohm to AGND), q_1, q_4 and fo_5mhz hold up to 1.4 pF at the five corners, q_4 then on its limit at 4.80 at fast_hot_high, and 1.5 pF fails q_4 (4.85 there) and fo_5mhz (5.77 MHz at slow_cold_rcmin). q_tune_codes holds for the ideal source only: 0.2 pF fails it at the Q = 0.5 code at fo code 21 at slow_hot, fast_hot_high and slow_cold_rcmin (an ac sweep of 200 points a decade on run 10's netlist and trim codes, with the band read as the tune bench reads it). The own rows hold less: ap_flat reads 0.90 dB at 0.2 pF and fails at 0.5 pF (1.20 dB at fast_hot_high), and q_05 fails at 1 pF (0.69 at slow_cold_rcmin). Figures from run 10's ac decks rerun with the capacitance added. |
| ILP | current output | LP = -O2 |
| IBP | current output | BP = -O3 |
| IBR | current output | BR = +O1 |
| IHP | current output | HP = +O1 + +O2 |
| IAP | current output | AP = +O1 + +O3 |
| DAMP | code input | biases the damper's second snubber in ccccta_in: high (VDD) at fo codes 11 and up, from the bias cell's decode of the fo code; until then the bench stand-in drives it (section 7) |
| IB1, IS1 | bias current in | IB and IS of XIN, each sunk by an sg13_hv_nmos diode |
| IB2, IS2 | bias current in | IB and IS of XLOOP |
| IB3, IS3 | bias current in | IB and IS of XBP |
| AGND | analog ground | about 1.1 V, on X1, X2 and Y3 |
| VCASN, VCASP, VCASC | bias voltage | cascode gates, as in the ccccta datasheet (section 2) |
| VDD, VSS | supply | 3.3 V nominal |

The bias pins and DAMP leave the top when the bias cell joins it.

## 3 Operating conditions and codes

### 3.1 Corners

The rows are measured at the five corners of the specification, given in the following table.

| corner | MOS | hbt | res, cap | VDD | temperature |
|---|---|---|---|---|---|
| tt | tt | typ | typ | 3.3 V | 27 C |
| slow_hot | ss | wcs | wcs | 2.97 V | 85 C |
| fast_hot_high | ff | bcs | bcs | 3.63 V | 85 C |
| slow_cold_rcmin | ss | wcs | bcs | 2.97 V | 0 C |
| fast_hot_low_rcmax | ff | bcs | wcs | 2.97 V | 85 C |

### 3.2 Code currents

The codes follow doc/design.md (section 3) and the model datasheet (section 4), with r2 = 4.05, k1 = 1.81 and k3 = 0.89. Each Q code runs at qs, its Q times a factor. Above Q = 1 the code lowers IS1 and IS3 and holds IB1 and IB3 at their Q = 1 values. Below Q = 1 it lowers IB1 and IB3 as qs^0.35 and raises IS1 and IS3 as qs^-0.65, so that Rx1 stays near its Q = 1 value. The factors are given in the following table (q_factors and q_factors_high in sizes/biquad.toml).

| Q code | factor at fo codes 1 to 10 | qs | factor from fo code 11 | qs |
|---|---|---|---|---|
| 0.5 | 1.087 | 0.544 | 0.973 | 0.487 |
| 1 | 1 | 1 | 1 | 1 |
| 2 | 0.942 | 1.884 | 0.885 | 1.770 |
| 4 | 0.800 | 3.200 | 0.710 | 2.840 |

The currents at the 5 MHz code (N = 10), 27 C and trim code 6 (factor 0.991, the nearest to 1) are given in the following table, in uA, from model.sized_code_currents, which tests/test_code_map.py holds to the stand-in's pin currents.

| current | Q = 0.5 | Q = 1 | Q = 2 | Q = 4 |
|---|---|---|---|---|
| IB2 | 4.002 | 4.002 | 4.002 | 4.002 |
| IS2 | 16.21 | 16.21 | 16.21 | 16.21 |
| IS1 | 21.66 | 14.58 | 7.737 | 4.555 |
| IB1 | 2.925 | 3.621 | 3.621 | 3.621 |
| IS3 | 10.65 | 7.167 | 3.804 | 2.240 |
| IB3 | 0.813 | 1.006 | 1.006 | 1.006 |

By hand, fo = sqrt(IS2·IB2)/(2π·VT·C) = 8.053 uA/(2π × 25.865 mV × 9.996 pF) = 4.957 MHz at this point, 0.9 % under 5 MHz by the trim factor.

## 4 Design choices

The studies below name their runs. Runs 1 to 4 are `signoff run signoff/biquad.toml` on successive interim sizes of the previous release (the core within 1 mA). Runs 5 and 6 are on its final sizes; run 6 differs from run 5 only in the settle bench's short list and the trim code of the untrimmed fo. Run 7 is `signoff run signoff/biquad.toml` on the core before its damper, with 16 instances at each gain-cell position; sections 4.3 to 4.10 were run on that core. Run 8 is the same command on the hand sizes of the damper's release. Run 9 is the same command on the optimiser's sizes of this release (section 4.13). Run 10 is the same command on those sizes with the code map of section 4.14, the run of section 5. Hand runs are copies of benches/ac.sp or benches/settle.sp on variant sizes at one corner, one thread a run, with the deck's .lib lines set to the corner and the trim code fixed to the corner's search result (settle) or searched (ac).

Study runs, in sections 4.2 and 4.8 to 4.10, are shorter hand runs of this release on variant netlists rendered from copies of the sizes: the Q = 1 sweep of benches/ac.sp at 200 points a decade with its readings of fo, Q, the gains, the AP crossing and, by single-frequency .ac points, ap_flat_db, hp_stop_db and br_notch_db; the Q = 4 sweep; and, where a column names it, benches/biquad_settle.ctl at fo code 10 and the Q = 1, 4 and 0.5 codes. The trim code is fixed to run 6's search result at each corner (7, 14, 2, 2 and 14 in the order of section 3.1), one thread a run. Mismatch samples are seeds 1 to 10 with the kit's mismatch sections at tt, as signoff draws them; only the trim differs, which signoff searches again at each sample.

### 4.1 Excess phase and the AP crossing

Q = 4 within 20 % and the AP crossing within 5 % of the BP peak are the rows most at risk from excess phase. Any lag θ common to the loop moves the AP -180 degree crossing below fo by about θ/(4·Q) of fo, since the all-pass phase falls by 4·Q radians for each relative unit of frequency at fo. A crossing 4.4 % low at Q = 1 is a lag of about 10 degrees at 5 MHz.

The largest lag is the input path. The current into P reaches X1 through 1/(1 + s·CP·Rx1), where CP is the capacitance on P, and Rx1 = VT/(2·IB1) is 3.2 kohm at the Q = 1 code (section 3.2). The choices below shorten it.

- Small MOS devices. The mirrors and cascodes are 0.5 um long and 0.5 um to 4 um wide a finger (sizes/ccccta_*.toml), against 0.5 um to 1 um long and 10 um to 40 um wide in the first sizes. The first sizes gave q_q4 = 13.3 at tt, and P latched at the Q = 4 code. The gain cell's pb mirror is the exception: it carries DC only and is 1 um long (section 4.5).
- k1 = 2, as the design gives (doc/design.md, section 3.2). The previous release ran k1 = 3, for an input path 1.5 times faster, and with it the core alone left the bias cell no room in the supply budget (doc/design.md, section 5.2). Above Q = 1 the code now holds IB1 at its Q = 1 value, so Rx1 no longer falls at the high Q codes.
- The na and nb sink diodes at 1:2, not the design's 1:4, whose poles moved the AP crossing past 5 % (section 4.3).
- The damper of section 4.2, whose capacitors cost about 2 % of fo on the AP crossing at the 5 MHz code (section 4.11); DAMP leaves its second snubber off there.

### 4.2 P damper

The loop through P (the Y1 follower XQ1, the loop diodes XQ2 and XQ4, the X follower XQ3, the X mirror diode and the inverted Z1 copy back into P) must settle after a pulse and must not peak above the pass band. Run 7's core settled at every code of the short list, but BR, HP and AP peaked far above their pass band: at the 5 MHz code, 19.2 dB at 30 MHz at the Q = 0.5 code at tt and 33.7 dB at slow_cold_rcmin, and 6.9 dB at the Q = 1 code at tt (section 4.11). The core as built damps the loop with a damper in ccccta_in, in place of the two-branch rppd snubber of run 7. Its parts are listed in the following table.

| part | devices | value | role |
|---|---|---|---|
| feed-forward capacitor | XCFF, cap_cmim from Y to m2 | 21.6 um square, 0.70 pF | carries the fast part of V(Y) onto the follower bases |
| first snubber | XCDA, cap_cmim from Y to da; XQDA, npn13G2 diode at da; XMPDA, PMOS leg from pbias | 23 um square, 0.80 pF; diode at IB | damps every code |
| second snubber | XCDB from Y to db; XQDB; XMPDB in series with the switch XMSDB | 18.2 um square, 0.50 pF; diode at IB | damps fo codes 11 and up |
| DAMP inverter | XMIDP, XMIDN, 1 um by 0.45 um | | drives XMSDB from DAMP |

Two causes set the peak, and the damper takes out each.

- The follower bases. XQ3 and XQF, 32 single-emitter instances on m2 (section 4.4), are charged through the loop diodes, whose resistance is about 3·VT/IB1 in series (the Y follower's and the two diodes'). At the Q = 0.5 code IB1 is 2 uA, and m2 followed Y with a pole near 26 MHz; V(m2)/V(P) was 0.60 at 33 MHz at tt (study run). The feed-forward capacitor bypasses the diodes at high frequency: with 1 pF alone the peak at the Q = 0.5 code fell from 19.2 dB to 4.9 dB at tt.
- A snubber resistor that does not follow Rx1. The loop's own poles scale with IB1, as Rx1 = VT/(2·IB1) does, but the rppd snubber's resistor is fixed: it damped one code and left the others, above all the Q = 0.5 code, where Rx1 doubles. The snubbers' resistance is the diode's VT/IB, twice Rx1 at every fo and Q code, so one capacitor damps every code.

The second snubber is biased from fo code 11, when DAMP goes high. Its switch sits in the DC leg, out of the signal path; with the leg off the branch loads P with little more than the diode's junction capacitance. With the leg off no current sets db, and the operating point then rests on the simulator option rshunt (section 4.7). At fo code 21 the first snubber alone left a peak of 2.8 dB to 3.8 dB at the Q = 0.5 code over the five corners (study runs, section 4.11); with the second it is 1.1 dB to 1.6 dB.

Each snubber capacitor costs excess phase at the 5 MHz code: the larger the capacitors, the lower the peak and the further the AP crossing from fo (section 4.11). The built sizes keep the peak at the Q = 0.5 code 0.3 dB inside its row at slow_cold_rcmin, the corner that peaks most, in the study runs of section 4.11, whose trim codes sit above run 8's; run 8 reads 2.2 dB there (section 5.14). The rppd snubber of the previous release and its variants are recorded in section 4.12.

### 4.3 Supply current, the cuts and the Q = 4 factor

The supply budget of doc/design.md (section 5.2) asks for the map of section 3.2, k1 = 2 and three current cuts. The map and k1 = 2 are built. Of the cuts, one is built, at half its depth. The cuts are given in the following table, with the figure that each moved.

| cut | design | built | figure |
|---|---|---|---|
| na and nb sink diodes of ccccta_in and ccccta_bp | 1:4 | 1:2 | AP crossing at slow_cold_rcmin, hand runs of benches/ac.sp: 5.03 % at 1:4, 4.88 % at 1:2 |
| gain-cell follower XQF | a quarter of its current and area | full, Nx = 4 at 2·IB | small-signal gain of the gain cell: 1.242 at a quarter, 1.128 at a half, 1.077 at full, against IS/(4·IB) = 1.001 |
| PMOS IB diodes XMPIB | 1:4 | 1:1 | operating point: 2 of the first 4 low-code ops failed at 1:4; mismatch sample 6 failed at 1:2 |

The sink diodes were run in four variants, with the interim snubber: the AP crossing read 5.03 % with ccccta_bp's sink at 1:1, 4.93 % with ccccta_in's at 1:1, 4.93 % with both at 1:1 and 4.88 % with both at 1:2. Both at 1:2 were built.

The gain figures are from benches/gain_cell.sp at the 5 MHz and Q = 1 codes at tt, with XQF at Nx = 1 and IB/2 (a quarter), Nx = 2 and IB (a half) and Nx = 4 and 2·IB (full). XQF carries the difference of the IS/2 currents at node f as well as its own bias, so a smaller XQF current multiplies the mirror error of XMPG (section 4.5) into the gain. XQF keeps its full current.

The PMOS IB diodes were run at the low fo codes: at fo codes 1 to 3 and Q codes 0 to 3, tt, trim code 7, 2 of the first 4 ops failed at 1:4 ("gmin stepping failed ... Transient op failed"), and all 12 converged at 1:2 and at 1:1. At 1:2 the ac deck of mismatch sample 6 at tt (signoff's deck, seed 6) failed its op at the Q = 4 code; at 1:1 the same deck converged (q_q4 4.767). The diodes stay at 1:1.

The stand-in now draws the bias cell's 140 uA budget from VDD (section 7). With the map, k1 = 2 and the sink diodes at 1:2, run 4 read 0.750 mA at tt at fo code 20 and the Q = 1 code. The previous core, with k1 = 3 and Q set through IB1, read 0.843 mA there at the Q = 1 code and 1.328 mA at the Q = 4 code, with the stand-in's pin and replica currents but no budget load. Run 5's figures are in section 5.5.

Excess phase lifts Q at the Q = 4 code, so that code runs at a factor of its Q (q_factors in sizes/biquad.toml), fitted at tt. The core review's factor, 0.865, gave q_q4 = 3.942 at tt in a `make sim` run of the ac bench on interim sizes with the sink diodes at 1:4. 0.878 gave 4.001 at tt in run 2. The long pb mirror of section 4.5 then raised Q by about 7 %: run 4 read 4.272 at tt with 0.878. The factor was fitted again to 0.822 = 0.878 × 4/4.272, and run 6 reads 3.930 at tt and 3.862 to 4.118 over the corners (section 5.1).

### 4.4 Sixteen instances at each gain-cell position

The X follower XQ3 and the gain cell's XQF, XQD and XQO are 16 single-emitter npn13G2 instances each, repeated in the netlist and never m=. The kit draws each instance's emitter area with 10 % sigma whatever its emitter count (agauss(1, 0.1) in the mismatch section of its hbt library), and the gain cell's gain goes as A_O·A_F/(A_3·A_D). With one four-emitter device at each position, Q at the Q = 4 code spread from 2.60 to 6.08 over the ten samples of run 6. Sixteen independent instances give each position 2.5 % sigma and the four together 5 %; a study run with the npn13G2 mismatch alone gave 5.1 % sigma of Q at the Q = 4 code (section 4.10).

The follower now runs at a quarter of the loop devices' current density (16 emitters at 2·IB against 2 at IB), so P sits VT·ln 4, about 36 mV, under AGND at Ix = 0. Rx1 is still VT/(2·IB1): zin_rx1 reads it (section 5.1). Loop devices of eight emitters remove the offset. In `make sim` runs of the ac bench at tt on the core with the 16 instances and the previous snubber, they gave Q of 1.008 and 3.947 and an AP crossing of 5.44 %, against 1.008, 3.947 and 5.36 % with two emitters; P rang in both, 0.04 V and 0.31 V peak to peak at the Q = 0.5 code. They were not taken: the offset moves no row, and the larger Y follower adds capacitance on P.

The previous release merged the parallel devices because the operating point of benches/gain_cell.sp and of the first op of benches/ac.sp at tt went to NaN in the self-heating node. With the 16 instances every operating point of the biquad benches on the design converged, through ngspice's gmin stepping as before, at the five corners and at every mismatch sample. Under the fault ib3_raised one trim trial's operating point at fast_hot_high failed gmin and source stepping; signoff/biquad.toml therefore sets the simulator option rshunt=1e12 (section 4.7), which reaches the extracted netlist too, and nothing rests on an instance parameter. benches/gain_cell.sp, which holds ccccta_in alone with its input driven by a feedback source, still fails its first operating point ("Transient op failed, timestep too small", trouble with XQ4). These were tried on it and each failed the same way: the options noopiter, rshunt=1e12, itl1=1000 with gminsteps=100, srcsteps=100, gmin=1e-13, cshunt=1e-16, reltol and abstol relaxed to 1e-4 and 1e-12, 1e-6 and 1e-12, and 1e-5 and 1e-14, optran with and without its op steps, the sweep from +90 % down and an op at Ix = 0 alone. The same bench on a copy with each position merged into one four-emitter device and every MOS size as built converges. tests/test_gain_cell.py therefore keeps its cases on the committed cell as expected failures (tests:gain_cell_operating_point in signoff/pending) and runs the merged copy beside them (section 6.3).

### 4.5 Long pb mirror in the gain cell

In ccccta_in the gain cell's pb mirror (XMPB, XMPG, XMPNB and the XMPON copies) has a PMOS role of its own, reference: 2 um fingers, 4 of them, 1 um long (sizes/ccccta_in.toml, section [pmos.reference]). These devices were the pair role's, 1 um fingers, 4 of them, 0.5 um long. pb carries only the standing IS/2 of the gain cell, a DC reference, so its length costs no excess phase.

XMPG, the copy that feeds the diode XQD, has no cascode, and its drain sits near AGND + 0.75 V, while the pb diode sees another drain voltage. The copy's drain-induced error is largest in weak inversion, at the low fo codes, and it lifts the gain cell's gain there. The gain from benches/gain_cell.sp, with IB and IS scaled from the 5 MHz code's 4.06 uA and 16.25 uA, is given in the following table against the scale and the fo code it stands for.

| pb mirror | 0.1 (code 1) | 0.2 (code 2) | 1 (code 10) | 2 (code 20) |
|---|---|---|---|---|
| 0.5 um long, the pair role's | 1.249 | 1.188 | 1.077 | 1.041 |
| 1 um long, 2 um fingers (built) | 1.100 | 1.078 | 1.030 | 1.011 |
| 2 um long, 4 um fingers (not built) | 1.078 | not run | 1.023 | not run |

Q goes as the inverse of this gain. With the 0.5 um mirror, Q at fo code 1 sat 12 % to 19 % under its value at code 21, and q_tune read 18.8 % at fast_hot_high in run 2 (Q 0.812 at code 1). With the 1 um mirror q_tune read 4.9 % to 12.2 % in runs 3 and 4, and run 6 reads 4.8 % to 12.2 % (section 5.4). The mirror also raised Q at the Q = 4 code by about 7 % (section 4.3).

### 4.6 Amplitudes of the thd and swing benches

k1 = 2 lowers the class-A limit 2·IB1 by a third, so the thd and swing benches, whose amplitudes are fractions of 2·IB1, moved their lists up.

- benches/thd.sp drives 0.45, 0.65 and 0.90 of 2·IB1, where it drove 0.30, 0.45 and 0.65. In run 1 THD at 0.65 read 0.63 % at tt, 0.72 % at fast_hot_high, 0.64 % at slow_cold_rcmin and 0.81 % at fast_hot_low_rcmax, so no pair of the old list bracketed 1 % there. The short list of benchmarks/full_forms.py follows the bench.
- benches/biquad_swing.sp records four amplitudes, 0.1, 0.3, 0.9 and 0.98 of 2·IB1, where it recorded three, 0.1, 0.3 and 0.9. THD read 0.94 % at 0.9 at fo code 1 at fast_hot_low_rcmax in run 3, and 1.09 % at 0.3 at fo code 21 at slow_hot in run 4, when the list was 0.3, 0.9 and 0.98. The four amplitudes bracket both.

### 4.7 Simulator options for the operating point

Every first operating point of the core goes through gmin stepping (core review finding S7). Simulator options were tried against it in a deck of one op a run, at fo codes 10 and 20 and Q codes 1 and 3, on an interim netlist of this release with the FO4 port, before the second snubber branch as built. No option converged directly at any corner: every op went through dynamic gmin stepping. The ngspice analysis time (rusage, the median of the four ops) and the range of iterations of the four ops are given in the following table.

| corner | no option | noopiter | itl1=1000 | rshunt=1e12 |
|---|---|---|---|---|
| tt | 1.97 s, 2510 to 3024 | 1.74 s, 2409 to 2923 | 2.33 s, 3410 to 3924 | 2.30 s, 2624 to 2978 |
| slow_hot | 1.75 s, 2140 to 2495 | 1.56 s, 2039 to 2394 | 2.02 s | 1.71 s |
| fast_hot_high | 1.90 s, 2507 to 3491 | 2.06 s, 2406 to 3390 | 2.39 s | 2.31 s |
| slow_cold_rcmin | 2.17 s, 2062 to 2335 | 1.83 s, 1961 to 2235 | 3.41 s | 2.29 s |
| fast_hot_low_rcmax | 2.29 s, 1922 to 2608 | 2.27 s, 1821 to 2507 | 3.03 s | 2.26 s |

The host ran at a load of 9 to 15 on 8 cores, so the times vary by about 0.3 s; the iteration counts are exact.

noopiter skips the direct attempt, which always fails. It saves about 100 iterations an op (4 %) and gives the same solution, V(P) within 0.001 uV. But a hand run of benches/tune.sp at tt with `.options noopiter`, on an interim netlist, failed its op at fo code 1 ("Transient op failed, timestep too small"), where the run without it passed. So no option was adopted: signoff/biquad.toml sets no [spice] options, and the op and CI step times are unchanged.

The other options tried at tt gave nothing or worse:

- gminsteps=0 or 10: the op fails after about 25 s.
- pivtol, pivrel, sparse, gshunt=1e-12, gminfactor=3 and 100, itl1=300 and 5000: still gmin stepping, no gain.
- gmin=1e-10 moves V(P) by 12 uV; rshunt=1e10 moves a sense current by 1.1 %; klu fails at some corners and moves a current by 0.6 %.
- At an op that fails (tt, fo code 2): itl6=100, gminsteps=20 and 100, srcsteps=50, gmin=1e-14, vntol=1e-5, abstol=1e-10, rshunt=1e15 and cshunt=1e-15 all failed. `optran 0 0 0 10n 100u 0`, an operating point by transient only, converged there but failed at fo code 10, where gmin stepping converges.

The runs point to the cause. The kit's MOS model (PSP103, compiled Verilog-A) has no step limiting, so on the first Newton step the nodes seen only by off devices go to 1e6 to 1e10 V, where a lone sg13_hv device returns NaN. With self-heating off on every npn13G2 the direct op still ended in NaN, so the NaN notice of the npn13G2 thermal limiter is a symptom. A copy with XQ3 as four Nx = 1 instances converged by gmin stepping at every corner in the op deck, but benches/gain_cell.sp on ccccta_in alone with XQ3 as four instances still failed its first .dc point, with and without noopiter (section 4.4). A .nodeset of 80 cell nodes, from a converged op at fo code 10, was tried at one failing op and did not help; it is left for later.

The option rshunt=1e12, 1 Tohm from every node to ground, was adopted in this release. In run 2 of this release's interim runs, the fault ib3_raised (IB3 raised 1.5 times) failed one trim trial's operating point at fast_hot_high ("Transient op failed, timestep too small" after gmin and source stepping), so its ac run gave no value there and signoff could not count the fault as caught. Copies of that run's deck were run with one option each: noopiter and rshunt=1e12 converged and read ap_flat_db of -2.570 dB and -2.569 dB; srcsteps=50 and itl1=500 failed as before; gminsteps=50 failed at more points. noopiter stays out, since it failed a tune op at fo code 1 (above). rshunt=1e12 draws at most 3.6 pA from a node, under 1e-4 of the smallest bias current of the core (IB3 at fo code 1 and the Q = 0.5 code, about 57 nA), and its noise power lies some ten orders of magnitude under the core's. Runs 7 and 8 carry it at every bench and fault. With the damper, the project's own runs through gurnard_sizer.spice, which the tests use, failed the first op of benches/tune.sp at fo codes 1 and 2 at tt without it (gmin and source stepping, trouble at XQ4), and converged with it. The node at fault is db, the second snubber's diode node, which no current sets while DAMP is low: with the second snubber taken out of a copy of the netlist, the same two ops converged without the option (a hand run of tune.sp at fo codes 1 and 2). A keeper or a trickle current on db would remove the need and was not built, since each loads P at the codes below 11. The runner now writes the same option into the .spiceinit beside each deck (src/gurnard_sizer/spice.py, OPTIONS), and a test holds it equal to the [spice] options of signoff/biquad.toml.

### 4.8 BR and LP path gains: cascoded sink diodes

HP = +O1 + +O2 and BR = +O1 cancel the low-pass part only while the BR path (+O1) and the LP path (-O1 into B, which LP = -O2 follows at low frequency) have one gain (doc/design_review.rst, finding S6). In the gain cell the signal is carried by Ia alone; Ib is a standing IS/2. +O1 takes Ia through the pa mirror, -O1 through the pa mirror and then the na sink diode and its copy. The na diode's drain sat at its gate, 0.80 V at tt, and its copies' drains under their VCASN cascodes at 0.53 V: at 0.5 um length the copies carried about 10 % less, so BR read 1.099 against LP 0.993 at tt (run 6, section 5.2) and HP kept a floor of -21.7 dB at fo/10 (a study run on run 6's netlist). The pair cells carry the signal in both Ia and Ib, so their +O and -O copies share the error and need no change.

Each sink diode of ccccta_in (na and nb) now sits under a cascode with its gate at VCASN, its gate taken from the cascode's drain (sizes/ccccta_in.toml, [cell] sink_cascode). Its drain then sits where its copies' drains sit. The cascode has the copies' cascode unit at the diode's ratio. On the core with the 16 instances and the 0.21 pF fixed branch, the cascoded diodes moved LP to 1.110 and BR to 1.096 at tt (a study run), and hp_stop_db to -41.0 to -42.6 dB at the five corners. LP now shows the gain cell's own gain error, so Q at the Q = 1 code fell from 1.008 (a `make sim` run of the ac bench without the cascodes) to 0.884 at tt; the MOS growth of section 4.10 brought it back to 0.95 to 0.98 (study runs, the five corners).

### 4.9 AP at fo: the ap_factor

With the all-pass condition IS3·IB1 = 2·IS1·IB3 held exactly, AP at fo read 0.84 to 1.20 dB above AP at fo/10 on the core as built (study runs, the five corners), past the ±1 dB of row ap_flat at four corners. Excess phase leaves a residue in BR at fo (section 5.2), which adds to the BP part of AP there. IB3 therefore runs at ap_factor = 1.13 times the value of the condition (sizes/biquad.toml, [codes]), which lowers Rx3 and the BP part by that factor. The study runs then read -0.05 dB at tt, 0.16 dB at slow_cold_rcmin, 0.31 dB at fast_hot_high, 0.22 dB at slow_hot and 0.18 dB at fast_hot_low_rcmax. The stand-in, the model's code_currents and the bias cell's IB3 legs take the factor from the sizes; the fault ib3_raised raises IB3 1.5 times over it.

### 4.10 Q under mismatch

Each group of devices was run alone under mismatch, at seeds 1 to 10 at tt (study runs), on the core with the 16 instances and the previous MOS sizes, no cascoded sink diodes and the 0.21 pF snubber: the kit's mismatch was switched off (mm_ok=0) on every device outside the group. The sigma of Q at the Q = 4 code over its mean, for each group, is given in the following table. The groups do not add exactly, since each draws its own sequence of random values.

| group | devices | sigma of Q at Q = 4 |
|---|---|---|
| npn13G2 | every npn13G2, the 16 instances a position | 5.1 % |
| ccccta_in na and nb mirrors | XMNDA, XMNDB and their copies, 0.5 um by 0.5 um fingers | 12.6 % |
| ccccta_in pa and pb mirrors | XMPA, XMPB, XMPG and their copies | 5.1 % |
| ccccta_in IS/2 sinks | XMNH1, XMNH2 | 3.6 % |
| ccccta_in inverted Z | XMPX, XMPZI, XMNZI, XMNZN, XMPZN | 4.0 % |
| ccccta_in bias | XMNIB, XMNIBP, XMPIB, XMPL, XMNX, XMNE, XMNF, XMNS | 2.9 % |
| ccccta_in cascodes | every cascode | 0.2 % |
| ccccta_loop MOS | every MOS device | 4.6 % |
| ccccta_bp MOS | every MOS device | under 0.05 % |
| rppd and cap_cmim | snubber, C1, C2 and the stand-in's resistor | under 0.05 % |

Ten samples inside 3.2 to 4.8 need a total of about 6.7 % (doc/design.md, section 4.1), and these groups sum to about 16 % in root-sum-square. The damping path of ccccta_in was grown in steps. The DC references carry no signal, so they were made long: the IS diode and the IS/2 sinks from 2 um to 8 um (four times the gate area, and the diode keeps the sinks' length so that their ratio holds), and the pb mirror from 2 um by 1 um fingers to 4 um by 4 um (eight times). The signal mirrors (pa, na and nb, the inverted Z diode and its copies) cost excess phase with every step. Each step, with the cascoded sink diodes and the 0.4 pF fixed branch of section 4.2, is given in the following table: the spread of Q at the Q = 4 code over seeds 1 to 10 at tt, and Q and the AP crossing at tt, slow_cold_rcmin and fast_hot_high, from study runs.

| step | Q at Q = 4, ten samples | sigma | Q at Q = 4, three corners | AP crossing, % |
|---|---|---|---|---|
| 0: 16 instances only | 2.71 to 4.23 | 12.9 % | 3.54 / 3.59 / 3.73 | 7.43 / 8.70 / 7.41 |
| 1: DC references long | 3.03 to 4.48 | 11.7 % | 3.87 / 3.91 / 4.11 | 6.97 / 8.17 / 6.93 |
| 2: and signal mirrors four times (built) | 3.34 to 4.56 | 8.0 % | 4.26 / 4.42 / 4.48 | 8.83 / 9.92 / 9.13 |
| 3: and na, nb sixteen times | 3.37 to 4.95 | 10.3 % | 4.46 / 4.69 / 4.73 | 11.78 / 13.21 / 12.19 |

Step 2 is built: 1 um by 1 um fingers for na and nb (four times), 2 um by 1 um for pa (four times) and 4 um by 1 um for the inverted Z (four times). Its ten samples lie inside 3.2 to 4.8 in the study runs. Step 3 added 3 % of fo to the AP crossing and lifted Q at every corner, and its spread did not fall: the na and nb mirrors were no longer the largest part, and the larger Q, lifted by excess phase, spreads further. The ccccta_loop mirrors (4.6 %) were not grown. The excess phase of step 2 lifts Q at the Q = 4 code to 4.26 at tt; the Q = 4 factor of 0.822 was kept, since the samples sit under the nominal (mean 4.04 against 4.26), and a lower factor would move the lowest sample under 3.2.

### 4.11 Damping at every Q code

The variants below were compared in study runs of an hf deck: at fo code 10 and at each Q code, an .ac sweep of 100 points a decade from fo/20 to 300 MHz, with fo and Q read from the BP band as benches/biquad_fo_q.ctl reads them, the peak read as hf_peak reads it (the highest of HP, BR and AP from 4·fo to 300 MHz over BR at fo/10, section 5.14), and the AP crossing from the same Q = 1 sweep. The trim code is fixed at each corner as in the other study runs (section 4). Rows that name no snubber keep run 7's rppd branches. Variants marked "netlist" are edits of the rendered netlist, not of the sizes: the loop stack current, the buffer and the first diode snubbers. The peak at the Q = 0.5 and Q = 1 codes at tt and slow_cold_rcmin and the AP crossing at tt are given in the following table; run 7's core is the first row.

| variant | peak, Q = 0.5, tt / slow_cold_rcmin, dB | peak, Q = 1, tt / slow_cold_rcmin, dB | AP crossing at tt, % |
|---|---|---|---|
| run 7's core, 3.9 kohm and 0.5 pF fixed branch | 19.2 / 33.7 | 6.9 / 10.8 | 9.55 |
| fixed branch 0.3 pF | 20.0 / 14.8 | 33.9 / 17.2 | 93.9: the BP band read a 79 MHz peak |
| fixed branch 0.8 pF | 11.5 / 19.5 | 2.4 / 4.2 | 11.17 |
| fixed branch 2 kohm | 38.2 / 19.5 | 13.1 / 20.9 | 9.64 |
| fixed branch 7.8 kohm | 10.4 / 17.3 | 7.7 / 6.6 | 9.33 |
| XQ3 and XQF 4 instances each | 5.4 / 7.0 | 1.8 / 2.1 | 9.75 |
| XQ3 and XQF 8 instances each | 8.7 / 12.9 | 3.7 / 5.7 | 9.67 |
| loop diodes and Y follower at 4·IB (netlist) | 5.7 / 8.6 | 3.9 / 4.6 | 9.30 |
| loop diodes and Y follower at 8·IB (netlist) | 4.8 / 5.9 | 2.4 / 2.0 | 9.37 |
| feed-forward Y to m2, 0.1 pF | 10.0 / 14.4 | 2.8 / 4.1 | 9.68 |
| feed-forward 0.25 pF | 7.1 / 9.3 | 2.5 / 3.1 | 9.88 |
| feed-forward 0.5 pF | 5.6 / 7.0 | 2.3 / 2.8 | 10.15 |
| feed-forward 1 pF | 4.9 / 6.0 | 2.0 / 2.4 | 10.36 |
| feed-forward 1 pF, fixed branch 7.8 kohm | 3.8 / 4.9 | 1.6 / 2.0 | 10.06 |
| feed-forward 1 pF, fixed branch 1 pF | 2.2 / 2.9 | 1.0 / 1.5 | 12.69 |
| buffer follower on m2 at 4·IB (netlist) | 4.9 / 7.4 | 9.5 / 8.2 | 9.18 |
| buffer, fixed branch off, 0.8 pF from P to VSS (netlist) | 8.6 / 10.3 | 4.2 / 5.8 | 11.18 |
| diode snubber at 2·IB, 0.5 pF, no feed-forward (netlist) | 14.6 / 20.9 | 9.9 / 12.7 | 9.52 |
| diode snubber at IB, 0.5 pF, no feed-forward (netlist) | 8.5 / 10.9 | 6.2 / 7.4 | 9.35 |
| diode snubber at IB, 1 pF, no feed-forward (netlist) | 4.3 / 5.8 | 1.6 / 2.1 | 11.48 |
| diode snubber at IB 0.5 pF, feed-forward 1 pF (netlist) | 3.3 / 4.0 | 1.8 / 2.1 | 10.13 |
| diode snubber at IB 0.7 pF, feed-forward 1 pF (netlist) | 2.4 / 3.0 | 1.4 / 1.6 | 11.04 |
| diode snubber 0.8 pF, feed-forward 0.7 pF (built, DAMP low at code 10) | 2.1 / 2.7 | 1.3 / 1.6 | 11.37 |

The rppd snubber alone does not reach 3 dB at the Q = 0.5 code at any size, and its resistor damps one Q code at the cost of the other. The two causes of section 4.2 each take part of the peak: the feed-forward capacitor or fewer follower instances take the m2 pole, and the diode snubber takes the rest at every code. The buffer follower removed the m2 pole too, but the faster loop then rang at 150 MHz at the Q = 1 code with the same snubber, and a plain capacitor on P does not damp it.

The trade between the peak and the AP crossing was run on the built damper, at tt, fast_hot_high and slow_cold_rcmin, each row a pair of feed-forward and first-snubber capacitors. The worst of the three corners is given in the following table.

| feed-forward, first snubber, pF | peak, Q = 0.5, dB | peak, Q = 1, dB | AP crossing, % |
|---|---|---|---|
| 1.4, 0.5 | 3.90 | 1.95 | 11.47 |
| 2.0, 0.38 | 4.35 | 2.02 | 10.84 |
| 1.0, 0.6 | 3.47 | 1.86 | 12.00 |
| 1.4, 0.7 | 2.93 | 1.52 | 12.38 |
| 0.7, 0.8 (built) | 2.68 | 1.57 | 12.81 |
| 0.5, 1.0 | 2.05 | 1.24 | 13.43 |

The AP crossing moves about 1.1 % of fo for each dB taken off the peak. The built pair keeps 0.3 dB of margin on hf_peak at slow_cold_rcmin; fo_ap_bp is missed with or without it (section 6.2).

### 4.12 rppd snubber of the previous releases

Before the damper of section 4.2 the core had an rppd snubber from P to VSS. The release before it had one fixed snubber, about 1 kohm and 0.39 pF. P oscillated at fo code 20 and the Q = 4 code, and a larger snubber moved the AP crossing past 5 %. Run 7's core had two branches, the second closed by DAMP from fo code 11: a fixed branch of rppd, 2 um by 30 um (about 3.9 kohm), in series with cap_cmim of 18.3 um square (0.5 pF), and a switched branch of rppd, 2 um by 21.6 um, and the sg13_hv_nmos switch XMSW in series with cap_cmim of 7.5 um square (0.086 pF).

The variants were compared in hand runs. The settle figure is the peak-to-peak swing of V(P) over 450 ns to 600 ns after the pulse, the worst of the listed code pairs; the AP crossing is from benches/ac.sp at slow_cold_rcmin unless the table names another corner. In these runs the switched branch closed from fo code 16. Crossings marked "sinks 1:4" were read with the interim sink diodes at 1:4 (section 4.3). The results are given in the following table.

| variant | fixed branch | switched branch | settle | AP crossing |
|---|---|---|---|---|
| V0 | 3 kohm, 0.21 pF | resistor only, 1.5 kohm in all | 41 mV at code 21, slow_cold_rcmin; 0.12 mV at fast_hot_high | 5.06 % (sinks 1:4) |
| V2 | 3 kohm, 0.26 pF (one capacitor) | resistor only | settles (under 0.11 uV) | not run |
| V5 | 3 kohm, 0.15 pF | 3 kohm, 0.15 pF | code 15: 0.28 V at slow_cold_rcmin, 0.36 V at fast_hot_high; ac void at code 10 | void |
| V6 | 3 kohm, 0.21 pF | 3 kohm, 0.086 pF | settles (under 0.46 uV) | 5.03 % |
| V7 | 3 kohm, 0.12 pF | 3 kohm, 0.18 pF | ac void at code 10 (P unsettled) | void |
| A | 3 kohm, 0.20 pF | 3 kohm, 0.086 pF | code 15: 31 mV at slow_cold_rcmin, 63 mV at fast_hot_high | 4.97 % |
| B (run 7, switched from code 11) | 3.9 kohm, 0.21 pF | 3 kohm, 0.086 pF | code 15 settles (5.6 nV and 0.89 uV) | 5.03 % (sinks 1:4) |
| T1 | 3.9 kohm, 0.21 pF | resistor only, 1.85 kohm | 84 mV at code 21, slow_cold_rcmin | 4.91 % |
| T2 | 3.9 kohm, 0.21 pF | resistor only, 1.4 kohm | 119 mV | 4.90 % |

The snubber capacitor sets the settling. The resistor sets little of the AP crossing, since at 5 MHz the branch is nearly its capacitor. Higher currents need more capacitance, and the 5 MHz code's AP crossing needs less, so the second branch adds capacitor, not only conductance. V0, T1 and T2, whose second branch is a resistor alone, ring at code 21; V2 settles with one larger capacitor of 0.26 pF, but its crossing was not run.

The switch leaves the switched capacitor's plate pss floating while it is open. With pss floating, the operating point at tt, trim code 8, fo code 10 and the Q = 1 code failed both gmin and source stepping; without the second branch it converged. A keeper, XMKP (1 um by 0.45 um), driven from DAMP by a CMOS inverter (XMINP and XMINN, 1 um by 0.45 um), holds pss at VSS while the switch is open, and with it the same op converged. The switch XMSW is 10 um by 0.45 um in 2 fingers; with its resistor it makes 3.04 kohm at tt, with the source at 1.1 V, and 3.12 kohm at 85 C.

The gain cell's 16 instances a position (section 4.4) load the X loop. The base capacitance on m2, the node that drives XQ3 and XQF, is about four times that of the single four-emitter devices, since the kit's npn13G2 capacitances scale with the emitter count. The ring of the loop through P fell from 80 MHz to 44 MHz at the Q = 0.5 code and from 176 MHz to 92 MHz at the Q = 1 code (BR's highest gain above 20 MHz at tt, study runs), and with the fixed branch of 0.21 pF P rang at the 5 MHz code. The fixed branch's capacitor was grown; its resistor stays. The largest swing of P over the Q = 1, 4 and 0.5 codes and the AP crossing are given in the following table, from study runs on two interim cores: the core with the 16 instances and the cascoded sink diodes of section 4.8 (A), and that core with the damping path grown as built (B, section 4.10).

| core | fixed branch | swing of P, tt / fast_hot_high / slow_cold_rcmin | AP crossing, % |
|---|---|---|---|
| A | 3.9 kohm, 0.21 pF | 0.73 V / 1.75 V / 2.18 V | 6.17 / 6.15 / 7.29 |
| A | 3.9 kohm, 0.40 pF | 0.96 uV / 13 uV / 0.27 mV | 7.43 / 7.41 / 8.70 |
| A | 2.6 kohm, 0.40 pF | 27 uV / 0.21 mV / 3.3 mV | 7.47 / 7.43 / 8.72 |
| A | 3.9 kohm, 0.60 pF | 0.30 uV / 0.35 uV / 3.4 uV | 8.70 / 8.70 / 10.15 |
| A | 3.9 kohm, 1.0 pF | 0.30 uV / 0.36 uV / 0.37 uV | 10.79 / 10.95 / 12.71 |
| B | 3.9 kohm, 0.40 pF | 46 uV / 0.67 mV / 8.3 mV | 8.83 / 9.13 / 9.92 |
| B (run 7) | 3.9 kohm, 0.50 pF | 0.64 uV / 8.9 uV / 0.19 mV | 9.45 / 9.76 / 10.62 |
| B | 3.1 kohm, 0.50 pF | 5.8 uV / 42 uV / 0.86 mV | 9.49 / 9.78 / 10.65 |
| B | 3.9 kohm, 0.60 pF | 0.34 uV / 0.52 uV / 22 uV | 10.02 / 10.34 / 11.26 |

Each 0.1 pF on the fixed branch moves the AP crossing by about 0.5 % of fo, and P settles only from 0.5 pF on core B. Run 7's fixed branch was 0.5 pF (18.3 um square). The variants of section 4.11 show that no size of this snubber holds hf_peak.

The switch closed from fo code 11, not 16. Run 2 had it at code 16, and code 15 rang at fast_hot_low_rcmax (0.085 V and 0.090 V peak to peak at Q codes 1 and 3) and at slow_hot (2.5 mV), both at trim code 14. There IB1 at code 15 is 1.53 times its tt value: the trim's 1.279 times 358/300 K. The fixed branch alone held code 15 at tt and code 10 at every corner. Switching from code 11 leaves the 5 MHz code, code 10, on the fixed branch alone, where the AP crossing is read.

### 4.13 Sizes from the optimiser

The sizes of this release are the optimiser's (doc/design.md, section 9): `python -m gurnard_sizer optimise --backend scipy --evaluations 64 --seed 1`, from run 8's sizes as its starting point. Its record, doc/optimisation.md, gives the three backends compared on the same 64 evaluations, the best candidates and their confirmation by the thd bench. The optuna and pymoo runs were the same command with --backend optuna and pymoo, each with --sizes on its own copy of run 8's sizes, so that the three started from one point; scipy's was then run again on sizes/ and wrote them. At tt the starting point drew 0.716 mA at fo code 20 and the Q = 1 code, over the optimiser's 0.70 mA, so it was not feasible. The values that moved are given in the following table, with the optimiser's figures at tt.

| variable | run 8 | run 9 |
|---|---|---|
| r2, k1, k3 | 4.0, 2.0, 1.0 | 4.05, 1.81, 0.89 |
| Q = 2 and Q = 4 codes' factors | 1.0, 0.822 | 0.942, 0.800 |
| feed-forward and first snubber capacitor sides | 21.6 um (0.70 pF), 23 um (0.80 pF) | 21.2 um (0.68 pF), 21.9 um (0.72 pF) |
| instances at each gain-cell position | 16 | 12 |
| ccccta_loop bias NMOS finger, W by L | 5 um by 8 um | 3.1 um by 11.3 um |
| ccccta_loop bias PMOS, W by L | 5 um by 4 um | 4.65 um by 3.9 um |
| signal mirror lengths: loop X, loop mirror, input X, inverted Z | 0.5, 0.5, 0.5, 1 um | 0.55, 0.45, 0.55, 0.9 um |
| ccccta_in bias NMOS and PMOS lengths, IS diode and sinks | 2, 1, 8 um | 1.55, 1.2, 6.9 um |
| ccccta_bp bias NMOS and PMOS lengths | 2, 1 um | 2.8, 0.8 um |
| NMOS output cascode finger width | 2 um | 2.1 um |
| VDD current, fo code 20, Q = 1 code, tt | 0.716 mA | 0.686 mA |
| AP crossing against fo, tt | 11.16 % | 10.68 % |
| Q at the Q = 2 and Q = 4 codes, tt | 2.19, 4.25 | 2.05, 4.11 |
| dynamic range, estimated / thd bench, tt | 42.07 dB / 42.0 dB (run 8) | 42.02 dB / 41.94 dB |

The optimiser cut 30 uA at tt, mostly in ccccta_in and ccccta_bp through k1 and k3, and held the dynamic range within 0.1 dB. It took 12 instances at each gain-cell position in place of 16: the fewer instances carry less excess phase, which brought the AP crossing 0.5 % nearer fo, but each position's area now spreads with 2.9 % sigma in place of 2.5 % (section 4.4), and the optimiser does not see mismatch. Sections 4.1 to 4.12 give the design choices behind the starting point, with their runs on run 8's or earlier sizes.

### 4.14 Q over the fo codes

Row q_tune_codes holds Q within 15 % at fo codes 1, 11 and 21 at the Q = 0.5, 2 and 4 codes, where row q_tune holds the Q = 1 code alone. Two parts of the code map hold it (doc/design.md, section 3.2).

- A second set of Q factors from fo code 11, where DAMP is high. Excess phase lifts Q more at the upper fo codes, since the MOS mirror poles rise about as the square root of their current while fo rises with it, and the damper's second snubber adds its lag from code 11. The set at fo codes 1 to 10 keeps the factors fitted at the 5 MHz code, where rows q_4, q_2 and q_05 read Q; the set from fo code 11 centres Q over codes 11 to 21 at the five corners.
- Below Q = 1, IB1 and IB3 fall as qs^0.35 and IS1 and IS3 rise by the rest, in place of IB1 and IB3 falling alone. At the Q = 0.5 code Rx1 then runs at 1.24 to 1.29 times its Q = 1 value in place of twice it, and every capacitance on P lags the input path by that much less. The BP band of the Q = 0.5 code reaches 2.4·fo, so the lag of the snubbers there had lifted its Q and fo with the fo code.

The split costs supply at the Q = 0.5 code, which draws the most at fo code 20, up to 0.983 mA at fast_hot_low_rcmax against the 1 mA row (section 5.5), and it raises the out-of-band peak at the Q = 0.5 code, up to 2.79 dB at fo code 21 at slow_cold_rcmin against 3 dB (section 5.14). The exponent leaves little room either way: a smaller one draws more at the Q = 0.5 code, and a larger one lifts Q there at the top fo codes. Section 5.4 gives Q at each of these codes.

## 5 Results on the schematic

The figures below are from run 10, `signoff run signoff/biquad.toml` on the optimiser's sizes of this release (section 4.13) with the code map of section 3.2, on netlist/biquad.spice with the bench bias stand-in and the simulator option rshunt=1e12 (section 4.7), unless a section names another run. Run 10 differs from run 9 in the code map alone: below Q = 1 and from fo code 11 (section 4.14). The Q = 1 code and the 5 MHz codes of the Q = 2 and Q = 4 codes carry the same currents, and their figures read as in run 9. Every failed item of spec is on the list. Every row that it measured stays open, because there is no layout yet and the stand-in holds the bias pins, and each is listed in signoff/pending with its figure. Every run of every bench converged, at the five corners and at each mismatch sample. The columns of every table run tt, slow_hot, fast_hot_high, slow_cold_rcmin and fast_hot_low_rcmax.

### 5.1 fo, Q and the AP crossing at each corner

The ac bench's figures at each corner are given in the following table.

| figure | limit | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|---|
| trim code | | 5 | 11 | 0 | 0 | 11 |
| codes from the kept trim code to the nearer end of 0 to 15 | at least 1 | 5 | 4 | 0 | 0 | 4 |
| fo, MHz | 4.25 to 5.75 | 4.992 | 4.931 | 4.966 | 5.062 | 4.970 |
| Q at the Q = 1 code | 0.8 to 1.2 | 0.959 | 0.961 | 0.984 | 0.943 | 0.984 |
| Q at the Q = 4 code | 3.2 to 4.8 | 4.112 | 4.061 | 4.349 | 4.214 | 4.130 |
| fo at the Q = 4 code, MHz | | 4.652 | 4.583 | 4.630 | 4.659 | 4.663 |
| AP crossing against BP peak, % | at most 5 | 10.68 | 10.92 | 10.82 | 11.99 | 9.98 |
| AP at fo over AP at fo/10, dB | -1 to 1 | 0.35 | 0.55 | 0.71 | 0.52 | 0.54 |
| untrimmed fo, MHz (stretch) | 4.25 to 5.75 | 5.185 | 4.164 | 6.380 | 6.519 | 4.200 |
| Re V(P)/I(IIN) over Rx1 | 0.8 to 1.25 | 0.931 | 0.998 | 0.925 | 0.948 | 0.971 |
| largest V(P) shift after the pulse, V | under 1e-3 | 2.6e-8 | 7.7e-9 | 1.7e-8 | 2.8e-8 | 2.8e-8 |
| largest V(P) peak to peak over the last quarter, V | under 1e-3 | 2.6e-7 | 2.1e-7 | 2.8e-7 | 3.1e-7 | 2.4e-7 |

fo_5mhz, q_1, q_4, ap_flat and zin_rx1 are met on the schematic at every corner. trim_margin is missed at fast_hot_high and slow_cold_rcmin, where the trim keeps code 0, the low end of its law (doc/design.md, section 3.3); the core has no Q trim yet, so the figure is the fo trim's alone. fo_ap_bp is missed at every corner, 9.98 % to 11.99 % against 5 % (section 6.2); run 8 read 10.35 % to 12.53 % on the hand sizes, and run 7 8.78 % to 10.51 % before the damper. The trim kept the codes of runs 8 and 9 at every corner. The optimiser's figures at tt (doc/optimisation.md) match these to the digits shown: fo 4.992 MHz, Q 0.959 and 4.112, the AP crossing 10.68 %. The largest swing of P in the ac bench is 0.31 uV, where run 7 read 0.27 mV at slow_cold_rcmin.

### 5.2 Pass-band gains, HP stop band and BR notch

The real part of each output at its pass band, Q = 1 code, is given in the following table. LP, BR and AP are read at fo/10, HP at 10·fo and BP at its peak.

| output | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| LP | 1.002 | 1.001 | 0.994 | 1.005 | 0.993 |
| BP | 0.910 | 0.936 | 0.934 | 0.916 | 0.936 |
| BR | 0.989 | 0.988 | 0.980 | 0.992 | 0.980 |
| HP | 0.377 | 0.362 | 0.352 | 0.290 | 0.420 |
| AP | 0.976 | 0.974 | 0.968 | 0.978 | 0.967 |

BR reads within 1.4 % of LP at every corner (section 4.8), and BP sits under the others by the ap_factor of 1.13 (section 4.9). The real part of HP at 10·fo, 50 MHz, is no pass-band gain: its phase there has turned by the excess phase of the damped loop through P. Its magnitude, which row hp_stop reads, is no longer lifted by a ring (1.28 to 3.00 of the input in run 7).

The stop band of HP and the notch of BR are given in the following table, in dB.

| figure | limit | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|---|
| HP at fo/10 over HP at 10·fo | at most -30 | -34.5 | -34.0 | -34.9 | -33.7 | -34.5 |
| BR at fo over BR at fo/10 | at most -30 | -11.1 | -11.0 | -10.8 | -10.0 | -11.8 |

hp_stop is met at every corner, with 3.7 dB to spare at slow_cold_rcmin; run 7's -39.6 dB to -46.6 dB were deepened by the ring that lifted HP at 10·fo. br_notch is missed at every corner, 0.2 dB to 0.3 dB deeper than in run 8 (section 6.2).

### 5.3 Mismatch

The ten seeded mismatch samples at tt are given in the following table. No row reads the last three columns under mismatch.

| sample | trim code | Q at Q = 1 | Q at Q = 4 | AP crossing, % | AP at fo over fo/10, dB | HP at fo/10 over 10·fo, dB |
|---|---|---|---|---|---|---|
| 1 | 5 | 0.955 | 4.228 | 10.60 | -0.30 | -29.2 |
| 2 | 4 | 1.151 | 5.702 | 9.52 | 0.51 | -10.8 |
| 3 | 4 | 1.169 | 5.379 | 9.07 | 1.67 | -12.7 |
| 4 | 5 | 0.863 | 3.501 | 12.05 | -0.54 | -15.9 |
| 5 | 5 | 0.948 | 3.965 | 11.25 | -1.19 | -23.2 |
| 6 | 7 | 1.011 | 4.471 | 9.96 | 0.63 | -39.6 |
| 7 | 5 | 1.207 | 5.497 | 8.68 | 2.57 | -26.2 |
| 8 | 6 | 1.112 | 4.926 | 9.30 | 2.36 | -20.9 |
| 9 | 5 | 1.024 | 4.347 | 10.34 | 1.82 | -24.8 |
| 10 | 7 | 1.027 | 4.477 | 9.77 | -0.39 | -26.0 |

q_4_mismatch is missed on the schematic: samples 2, 3, 7 and 8 read 5.702, 5.379, 5.497 and 4.926, over 4.8. `python -m gurnard_sizer.samples` on run 9's spec folder (bench ac, figure q_q4, 10 samples) gives a mean of 4.649 and a sigma of 0.711 (15.3 %), where run 8 read 4.409 and 14.7 % and run 7 4.029 and 9.3 %. Sample 7 also reads Q = 1.207 at the Q = 1 code, which row q_1 holds at the corners only. Section 6.1 gives the causes.

### 5.4 Tuning range and Q over the codes

benches/tune.sp trims once, then reads fo and Q from the BP response at fo codes 1, 2, 5, 10, 15, 20 and 21 at the Q = 1 code, and at fo codes 1, 11 and 21 at the Q = 0.5, 2 and 4 codes. The Q = 2 and Q = 4 codes sweep from a fifth to five times the code's fo at 400 points a decade; the Q = 0.5 code's fo and Q come from its hf_peak sweep, fo/20 to 300 MHz at 100 points a decade (section 5.14). fo at each code and corner is given in the following table, in MHz.

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 0.493 | 0.487 | 0.493 | 0.494 | 0.496 |
| 2 | 0.984 | 0.973 | 0.982 | 0.989 | 0.988 |
| 5 | 2.471 | 2.445 | 2.462 | 2.494 | 2.472 |
| 10 | 4.992 | 4.931 | 4.966 | 5.062 | 4.971 |
| 15 | 7.811 | 7.687 | 7.764 | 7.962 | 7.733 |
| 20 | 10.52 | 10.30 | 10.44 | 10.75 | 10.36 |
| 21 | 11.06 | 10.82 | 10.98 | 11.31 | 10.89 |

Q at each code and corner is given in the following table.

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 1.024 | 1.027 | 1.067 | 0.993 | 1.070 |
| 2 | 1.002 | 1.006 | 1.043 | 0.975 | 1.045 |
| 5 | 0.977 | 0.980 | 1.009 | 0.954 | 1.009 |
| 10 | 0.959 | 0.961 | 0.984 | 0.943 | 0.983 |
| 15 | 0.955 | 0.961 | 0.974 | 0.946 | 0.975 |
| 20 | 0.955 | 0.962 | 0.970 | 0.951 | 0.970 |
| 21 | 0.955 | 0.963 | 0.969 | 0.953 | 0.970 |

The figures that the rows read are given in the following table.

| figure | limit | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|---|
| fo at code 1, MHz | at most 1.0 | 0.493 | 0.487 | 0.493 | 0.494 | 0.496 |
| fo at code 21, MHz | at least 10.0 | 11.06 | 10.82 | 10.98 | 11.31 | 10.89 |
| largest \|Q - 1\| over the codes, % | at most 15 | 4.5 | 3.9 | 6.7 | 5.7 | 7.0 |
| largest \|Q/Qcode - 1\| at the Q = 0.5, 2 and 4 codes, fo codes 1, 11 and 21, % | at most 15 | 10.2 | 10.8 | 8.4 | 11.6 | 10.2 |

fo_low, fo_high, q_tune and q_tune_codes are met at every corner. fo at code 21 has its least margin at slow_hot, 8.2 %. The Q figures and the Q = 1 code's fo read as in run 9, whose currents at those codes are the same.

Q at the Q = 0.5, 2 and 4 codes is given in the following table. The Q = 0.5 code is the furthest from its code's Q, 11.6 % over it at fo code 21 at slow_cold_rcmin; the Q = 4 code reads 10.8 % under 4 at fo code 11 at slow_hot.

| Q code, fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 0.5, 1 | 0.518 | 0.528 | 0.537 | 0.497 | 0.551 |
| 0.5, 11 | 0.467 | 0.485 | 0.474 | 0.486 | 0.478 |
| 0.5, 21 | 0.503 | 0.533 | 0.512 | 0.558 | 0.498 |
| 2, 1 | 2.088 | 2.079 | 2.168 | 2.042 | 2.144 |
| 2, 11 | 1.930 | 1.927 | 1.997 | 1.934 | 1.958 |
| 2, 21 | 1.998 | 1.995 | 2.047 | 2.035 | 1.996 |
| 4, 1 | 3.879 | 3.841 | 4.035 | 3.850 | 3.918 |
| 4, 11 | 3.593 | 3.568 | 3.782 | 3.680 | 3.616 |
| 4, 21 | 3.946 | 3.918 | 4.104 | 4.155 | 3.876 |

fo read from the same BP bands is given in the following table, in MHz. At the Q = 0.5 code it stands 4 % to 39 % above the code's nominal fo, 0.5, 5.5 and 10.5 MHz: the band reaches 2.4·fo, where excess phase lifts the response (section 6.3). No row reads fo at these codes but fo_q_codes at the 5 MHz code.

| Q code, fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 0.5, 1 | 0.530 | 0.522 | 0.529 | 0.542 | 0.526 |
| 0.5, 11 | 6.563 | 6.460 | 6.565 | 6.919 | 6.378 |
| 0.5, 21 | 13.43 | 13.21 | 13.46 | 14.57 | 12.83 |
| 2, 1 | 0.478 | 0.472 | 0.479 | 0.476 | 0.483 |
| 2, 11 | 5.341 | 5.264 | 5.310 | 5.376 | 5.336 |
| 2, 21 | 10.25 | 10.00 | 10.15 | 10.36 | 10.15 |
| 4, 1 | 0.472 | 0.465 | 0.473 | 0.469 | 0.478 |
| 4, 11 | 5.187 | 5.108 | 5.159 | 5.202 | 5.193 |
| 4, 21 | 9.884 | 9.629 | 9.793 | 9.949 | 9.809 |

### 5.5 Supply current

benches/supply.sp trims once, then reads the VDD current in an op at fo code 20 and each Q code. The current includes the stand-in's pin currents and its budget load, which draws the bias cell's 140 uA at tt and scales with Iu (section 7). The currents at each corner are given in the following table, in mA.

| Q code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 0.5 | 0.777 | 0.979 | 0.866 | 0.662 | 0.983 |
| 1 | 0.686 | 0.862 | 0.769 | 0.588 | 0.866 |
| 2 | 0.601 | 0.752 | 0.678 | 0.519 | 0.756 |
| 4 | 0.560 | 0.697 | 0.633 | 0.484 | 0.701 |

The Q = 0.5 code draws the most at every corner, since below Q = 1 the map raises IS1 and IS3 (section 4.14). idd_10mhz is met at every corner, at most 0.983 mA at fast_hot_low_rcmax against 1 mA, 1.7 % under it. At tt the Q = 0.5 code draws 0.149 mA more than with IB1 and IB3 lowered alone (0.628 mA in run 9). By hand, the branch counts of doc/design.md (section 5.2), 12·IB1 + 5.5·IS1 in ccccta_in and 8·IB3 + 4·IS3 in ccccta_bp, give 0.153 mA on the model's pin currents at trim code 5: IB1 up 1.93 uA, IS1 16.78 uA, IB3 0.54 uA and IS3 8.25 uA. The Q = 2 and Q = 4 codes draw 6 to 10 uA more than in run 9, from their second factors at fo code 20. At tt the Q = 1 code draws 0.686 mA, the optimiser's own figure (doc/optimisation.md), under its 0.70 mA. The damper's two legs draw 2·IB1 at that code, 14.5 uA at tt. The deck then runs the settle .tran at fo code 20 and the Q = 4 code, and P settles at every corner (section 5.11).

### 5.6 Dynamic range

benches/thd.sp trims once, then drives P with a sine at 625 kHz (fo/8) at the 5 MHz and Q = 1 codes, at 0.45, 0.65 and 0.90 of the class-A limit 2·IB1 (section 4.6). Each record is 16 whole periods of the LP current after 4 periods of lead-in. benches/thd.py takes the THD from harmonics 2 to 5 by a DFT over the whole periods, with no window, and interpolates the 1 % point on log-log axes. The same deck integrates the LP output noise from 1 kHz to 2·fo. The figures at each corner are given in the following table.

| figure | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| IB1, uA | 3.49 | 4.60 | 3.71 | 2.87 | 4.60 |
| THD at 0.45 / 0.65 / 0.90 of 2·IB1, % | 0.36 / 0.67 / 1.32 | 0.44 / 0.80 / 1.55 | 0.39 / 0.70 / 1.31 | 0.38 / 0.72 / 1.42 | 0.46 / 0.79 / 1.49 |
| input peak at 1 % THD, uA | 5.50 | 6.68 | 5.81 | 4.37 | 6.74 |
| LP rms at 1 % THD, uA | 3.93 | 4.77 | 4.12 | 3.14 | 4.77 |
| LP noise, 1 kHz to 10 MHz, nA rms | 31.4 | 34.5 | 33.5 | 28.1 | 35.3 |
| dynamic range, dB (limit at least 40, stretch 50) | 41.9 | 42.8 | 41.8 | 41.0 | 42.6 |

dr_lp is met at every corner, with the least margin at slow_cold_rcmin, 0.96 dB; run 8 read 41.1 dB to 43.0 dB. With k1 at 1.81 IB1 is 10 % lower than in run 8, and the THD at each share of 2·IB1 fell with it, so the input peak at 1 % THD and the LP rms barely moved (5.50 uA and 3.93 uA at tt, against 5.54 uA and 3.96 uA). The optimiser's estimate at tt, 3.965 uA from one record at 0.65 of 2·IB1, lies 0.9 % over this bench's 3.93 uA (doc/optimisation.md, section 4). The stretch of 50 dB is missed everywhere (section 6.5).

### 5.7 Swing

The swing bench (benches/biquad_swing.sp) drives P at fo/8 at fo codes 1 and 21 and the Q = 1 code, at 0.1, 0.3, 0.9 and 0.98 of 2·IB1 (section 4.6), and reads the highest VCE over every npn13G2 device of the core in each record. benches/biquad_swing.py finds the 1 % THD amplitude at each code with the functions of thd.py and interpolates the highest VCE there. The figures are given in the following table.

| figure | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| input peak at 1 % THD at code 1, uA | 0.630 | 0.770 | 0.712 | 0.488 | 0.832 |
| input peak at 1 % THD at code 21, uA | 8.83 | 10.06 | 9.20 | 7.04 | 10.22 |
| highest VCE at code 1, V | 1.158 | 1.081 | 1.085 | 1.188 | 1.073 |
| highest VCE at code 21, V | 1.225 | 1.152 | 1.156 | 1.250 | 1.141 |

vce_max is met at every corner, with 0.25 V to spare at slow_cold_rcmin. The optimiser's op at fo code 21 read 1.195 V at tt, 30 mV under this bench's swing. The damper's diodes run at a VCE of one VBE, about 0.7 V.

### 5.8 Noise

benches/noise.sp runs .noise of the LP output at the 5 MHz and Q = 1 codes, and benches/noise.py ranks the devices by their integrated contribution from 1 kHz to 2·fo. No row reads it, so `signoff run` does not run it. The figures below are from `make sim BLOCK=biquad BENCH=noise CORNER=tt,slow_hot` on three netlists: the previous release's (commit 50802d4), run 7's core, before the damper, and an interim one of run 7's with the gain cell's pb mirror at 4 um by 4 um fingers. The runs on the last two were made without the option rshunt=1e12. They were not run again on the core with the damper; there the thd bench's integral of the LP noise reads 31.4 nA at tt and 34.9 nA at slow_hot in run 8, against 32.1 nA and 36.6 nA in run 7 (section 5.6), so the damper's diodes add no visible noise. The integrated LP noise and the five largest contributors, as shares of the output noise power, are given in the following table.

| figure | previous, tt | previous, slow_hot | run 7's core, tt | run 7's core, slow_hot | pb 4 um by 4 um, tt |
|---|---|---|---|---|---|
| LP noise, 1 kHz to 10 MHz, nA rms | 37.8 | 42.9 | 32.1 | 36.6 | 42.6 |
| XRUNIT (stand-in's PTAT resistor) | 8.6 % | | 15.0 % | 14.9 % | 51.9 % |
| XLOOP.XMNIBP | 11.5 % | | 8.4 % | 8.3 % | 4.8 % |
| XLOOP.XMPL | 7.2 % | | 4.9 % | 4.7 % | 2.8 % |
| XLOOP.XMPIB | 7.1 % | | 4.6 % | 4.4 % | 2.6 % |
| XLOOP.XMNON2 | | | 3.5 % | 3.5 % | |

The previous release's contributor ranks were read at tt only; its slow_hot column gives the total. The bias devices of ccccta_loop, four times longer, fell from 26 % of the noise power to 18 % at tt, and the total by 15 %. The larger pb mirror of the interim netlist put its pole into the band: the IS1 pin's noise reaches the gain cell through XMNH2 directly and through XMPG only below that pole, so it no longer cancels, and the stand-in resistor's share rose to 52 %. The built pb mirror, 2 um by 2 um fingers, keeps it at 15 %. The bias cell's reference filter will take the stand-in resistor's term away; its DAC legs will add their own, which enter the pins in the same way.

### 5.9 Full forms against short forms

The CI benches run short forms (doc/design.md, section 5.5). `.venv/bin/python benchmarks/full_forms.py` ran the full forms once at tt, on commit 82aeaf5, the previous sizes: tune.sp over every fo code 1 to 21, and thd.sp with its three peaks narrowed round the 1 % point four times (each round halves the bracket in log scale). They were not run again on the sizes of this release; full_forms.py's short form now takes thd.sp's peaks, 0.45, 0.65 and 0.90 of 2·IB1 (section 4.6). The two forms on the previous sizes are compared in the following table.

| figure | short form | full form |
|---|---|---|
| fo at code 1 / code 21, MHz | 0.507 / 10.35 | 0.507 / 10.35 |
| largest \|Q - 1\|, % | 11.45 at code 1 | 11.45 at code 1 |
| input peak at 1 % THD, uA | 6.806 | 6.864 |
| LP rms at 1 % THD, uA | 4.988 | 5.031 |
| dynamic range, dB | 41.49 | 41.56 |

On the previous sizes Q rose steadily over every code from 0.886 at code 1 to 1.054 at code 21, so the short list held the extremes; in run 6 it rises over the seven codes of the short list at every corner (section 5.4). The short form's log-log interpolation between 0.45 and 0.65 of 2·IB1, the bracket of the old list at tt, read the 1 % point 0.8 % low and the dynamic range 0.07 dB low.

### 5.10 Bode plots

The plots below are drawn by `make plots` (python -m gurnard_sizer.plots) from the raw files that benches/ac.sp writes, at each Q code of the 5 MHz code after the trim search, from 250 kHz to 300 MHz at 100 points a decade. Each names its run and commit in its footnote, and shows the magnitude and phase of LP, BP, BR, HP and AP in A per A of input; the dashed line marks 5 MHz.

The first plot overlays the four Q codes at tt on the core of run 7, before the damper. It was drawn from `signoff sim signoff/biquad.toml ac --corner tt --schematic --samples 0` in a checkout of that core's commit with this release's ac bench, hf_peak script and plot range, which its footnote gives as commit 96ef6bb with changes.

![Five responses at tt, each Q code, before the damper](biquad-bode-q-before.svg)

On that core BR, HP and AP peak far above their pass band at every Q code, most at the Q = 0.5 code, near 27 MHz; the same sim read hf_peak at 19.6 dB at tt, and at the Q = 0.5 code the BP band's fo and Q at 27.2 MHz and 5.89, the peak in place of the band.

The second plot overlays the four Q codes at tt on the core as built, the optimiser's sizes of run 9, from the run `make sim BLOCK=biquad BENCH=ac CORNER=tt,slow_hot,fast_hot_high,slow_cold_rcmin,fast_hot_low_rcmax SAMPLES=0` that `make plots` makes, at commit 56826eb.

![Five responses at tt, each Q code](biquad-bode-q.svg)

The third overlays the five corners at the Q = 1 code, from the same run.

![Five responses at the Q = 1 code, each corner](biquad-bode-corners.svg)

With the damper the peak above 4·fo is 1.6 dB to 2.3 dB at the Q = 0.5 code and under 1.3 dB at the other codes (section 5.14). At the Q = 0.5 code every output still stands up to 1.5 times above the ideal biquad's response between 8 and 15 MHz, under 4·fo, which moves that code's BP band (section 6.3).

### 5.11 Settling after the pulse

Every biquad bench but noise.sp and caps.sp sources benches/biquad_settle.ctl last. At each of the bench's code pairs it runs a .tran from the operating point with a 10 nA, 1 ns pulse into P at 10 ns, and reads two figures of V(P): the peak-to-peak swing over the last quarter of the record, which shows a ring whatever value it ends at, and the shift from start to end, which shows a latch to another level. In ac, tune, supply, thd and swing either above 1 mV voids the run. The settle bench, benches/settle.sp, prints both for its own rows, settle_p and settle_shift, each at most 1 mV, and the swing at each pair. The code pairs and records of each bench are given in the following table.

| bench | fo codes | Q codes | record |
|---|---|---|---|
| ac | 10 | 1, 4 and 0.5 (codes 1, 3 and 0) | 400 ns |
| tune | 1 and 21 | 1 | 400 ns |
| supply | 20 | 4 (code 3) | 400 ns |
| thd | 10 | 1 | 400 ns |
| swing | 1 and 21 | 1 | 400 ns |
| settle | 1, 11 and 21 | 0.5, 1 and 4 (codes 0, 1 and 3) | 600 ns |

The worst swing over each bench's pairs in run 10, in V, is given in the following table.

| bench | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| ac | 2.6e-7 | 2.1e-7 | 2.8e-7 | 3.1e-7 | 2.4e-7 |
| tune | 5.5e-7 | 5.0e-7 | 6.0e-7 | 6.8e-7 | 4.7e-7 |
| supply | 1.4e-7 | 1.6e-7 | 1.8e-7 | 1.7e-7 | 1.3e-7 |
| thd | 1.5e-8 | 1.4e-8 | 2.0e-8 | 1.7e-8 | 1.6e-8 |
| swing | 5.5e-7 | 5.0e-7 | 6.0e-7 | 6.8e-7 | 4.7e-7 |
| settle (row settle_p) | 5.0e-7 | 5.2e-7 | 5.6e-7 | 6.0e-7 | 4.7e-7 |

The worst shift over each bench's pairs, in V, is given in the following table.

| bench | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| ac | 2.6e-8 | 7.7e-9 | 1.7e-8 | 2.8e-8 | 2.8e-8 |
| tune and swing | 3.3e-7 | 3.6e-7 | 3.7e-7 | 4.0e-7 | 2.9e-7 |
| supply | 4.4e-8 | 5.3e-8 | 6.0e-8 | 5.2e-8 | 4.3e-8 |
| thd | 1.4e-9 | 2.3e-9 | 8.7e-10 | 5.2e-9 | 8.5e-10 |
| settle (row settle_shift) | 8.1e-7 | 7.5e-7 | 8.9e-7 | 9.8e-7 | 7.3e-7 |

P settles in every bench at every corner, and settle_p and settle_shift are met at every corner. The largest figure, 0.98 uV, is 0.1 % of the limit; run 7 read 0.30 mV at slow_cold_rcmin. The offset bench's settle check, at fo code 10 and the Q = 1 code, passed at each of its 30 samples.

The settle bench's swing at each pair in run 10, in V, is given in the following table.

| fo code, Q code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1, 0 | 4.9e-7 | 5.2e-7 | 5.6e-7 | 5.8e-7 | 4.7e-7 |
| 1, 1 | 5.0e-7 | 4.9e-7 | 5.5e-7 | 6.0e-7 | 4.6e-7 |
| 1, 3 | 2.7e-7 | 2.5e-7 | 2.9e-7 | 3.3e-7 | 2.4e-7 |
| 11, 0 | 9.0e-10 | 8.5e-10 | 1.1e-9 | 1.2e-9 | 8.4e-10 |
| 11, 1 | 5.5e-10 | 5.8e-10 | 8.3e-10 | 5.3e-10 | 5.6e-10 |
| 11, 3 | 1.5e-7 | 1.4e-7 | 1.9e-7 | 1.9e-7 | 1.4e-7 |
| 21, 0 | 6.0e-11 | 1.0e-10 | 3.1e-11 | 1.2e-11 | 1.3e-11 |
| 21, 1 | 4.4e-11 | 1.2e-11 | 5.4e-12 | 5.6e-11 | 1.1e-11 |
| 21, 3 | 4.2e-8 | 4.0e-8 | 5.3e-8 | 5.9e-8 | 3.6e-8 |

At fo code 1 the filter's own response to the pulse decays with a time constant of 2·Q/ω0, about 0.3 us at the Q = 0.5 code, so 450 ns after the pulse it has not yet died away. The Q = 0.5 code at fo codes 11 and 21, which rang at slow_cold_rcmin in run 7 (0.30 mV and 0.10 mV), reads 1.2 nV and 12 pV there.

### 5.12 Settle grid

benches/settle_grid.sp is benches/settle.sp over every fo code 1 to 21 and Q code 0 to 3, 84 pairs at each corner, with the same 600 ns record and the swing over its last quarter. No row reads it, so `signoff run` leaves it out. `make settle-grid` runs it at the five corners through `make sim`, into a build folder of its own (biquad.sim.settle_grid), then prints the swing of every pair, the worst pair at each corner and the pairs above 1 uV through python -m gurnard_sizer.settle_grid. The tables below are from one `make settle-grid JOBS=3` on the sizes of run 8, generated by that command and copied here; it took 38 minutes of wall time with three jobs, beside run 8 and other runs on 8 cores. benches/biquad_settle.ctl drops each pair's record once its figures are read: a grid that held every record reached 5 GB, and the kernel ended it.

The swing of V(P) at each pair, in V, is given in the following four tables, one for each Q code.

At the Q = 0.5 code (Q code 0):

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 1.03e-06 | 1.02e-06 | 1.19e-06 | 1.32e-06 | 9e-07 |
| 2 | 6.42e-07 | 6.26e-07 | 7.5e-07 | 8.02e-07 | 5.8e-07 |
| 3 | 1.59e-07 | 1.61e-07 | 1.81e-07 | 1.38e-07 | 1.74e-07 |
| 4 | 1.04e-07 | 9.8e-08 | 1.12e-07 | 1.24e-07 | 9.1e-08 |
| 5 | 5.39e-08 | 5.36e-08 | 5.7e-08 | 5.98e-08 | 4.87e-08 |
| 6 | 2.65e-08 | 2.62e-08 | 2.69e-08 | 3.03e-08 | 2.31e-08 |
| 7 | 1.32e-08 | 1.35e-08 | 1.36e-08 | 1.56e-08 | 1.1e-08 |
| 8 | 6.79e-09 | 6.39e-09 | 6.24e-09 | 7.7e-09 | 5.89e-09 |
| 9 | 3.33e-09 | 3.22e-09 | 3.6e-09 | 4.01e-09 | 2.82e-09 |
| 10 | 1.27e-09 | 1.44e-09 | 2.05e-09 | 2.2e-09 | 1.1e-09 |
| 11 | 1.19e-09 | 1.04e-09 | 1.28e-09 | 1.26e-09 | 1.15e-09 |
| 12 | 7.38e-10 | 8.48e-10 | 6.82e-10 | 1.02e-09 | 5.5e-10 |
| 13 | 1.96e-10 | 4.45e-10 | 4.92e-10 | 3.1e-10 | 2.27e-10 |
| 14 | 4.61e-10 | 2.1e-10 | 1.64e-10 | 2.74e-10 | 7.07e-11 |
| 15 | 7.96e-11 | 8.63e-11 | 1.35e-10 | 1.8e-10 | 1.32e-10 |
| 16 | 1.7e-10 | 1.08e-10 | 3.89e-11 | 3.94e-11 | 1.03e-10 |
| 17 | 3.47e-11 | 4.13e-11 | 1.86e-11 | 1.08e-10 | 3.58e-11 |
| 18 | 1.69e-11 | 2.33e-11 | 5.38e-11 | 1.61e-10 | 2.3e-11 |
| 19 | 3.06e-11 | 3.78e-11 | 9.39e-11 | 2.12e-10 | 4.81e-11 |
| 20 | 6.51e-11 | 1.33e-11 | 2.34e-11 | 3.53e-11 | 9.84e-12 |
| 21 | 7.86e-11 | 1.21e-10 | 1.48e-11 | 1.71e-11 | 9.26e-11 |

At the Q = 1 code (Q code 1):

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 4.92e-07 | 4.76e-07 | 5.45e-07 | 5.94e-07 | 4.42e-07 |
| 2 | 2.54e-07 | 2.26e-07 | 2.77e-07 | 3.07e-07 | 2.3e-07 |
| 3 | 3.13e-07 | 3.09e-07 | 3.62e-07 | 3.47e-07 | 2.98e-07 |
| 4 | 4.35e-08 | 3.72e-08 | 5.24e-08 | 5.11e-08 | 4.43e-08 |
| 5 | 9.64e-08 | 9.35e-08 | 1.18e-07 | 1.05e-07 | 9.56e-08 |
| 6 | 3.03e-08 | 3.23e-08 | 3.73e-08 | 3.07e-08 | 2.94e-08 |
| 7 | 1.67e-08 | 1.56e-08 | 2.12e-08 | 1.76e-08 | 1.75e-08 |
| 8 | 1.09e-08 | 1.11e-08 | 1.4e-08 | 1.07e-08 | 1.1e-08 |
| 9 | 2.32e-09 | 2.46e-09 | 3.08e-09 | 2.52e-09 | 2.53e-09 |
| 10 | 2.47e-09 | 2.12e-09 | 3.3e-09 | 2.58e-09 | 2.65e-09 |
| 11 | 7.59e-10 | 3.62e-10 | 6.85e-10 | 4.09e-10 | 5.92e-10 |
| 12 | 4.21e-10 | 1.81e-10 | 4.71e-10 | 1.72e-10 | 2.91e-10 |
| 13 | 8.12e-11 | 1.88e-10 | 1.45e-10 | 1.99e-10 | 5.67e-11 |
| 14 | 2.57e-10 | 9.69e-11 | 9.52e-11 | 7.89e-11 | 9.83e-11 |
| 15 | 5.04e-11 | 2.11e-10 | 8.43e-11 | 6.12e-11 | 5.43e-11 |
| 16 | 2.54e-11 | 1.84e-11 | 4.39e-11 | 4.28e-11 | 8.3e-11 |
| 17 | 2.76e-11 | 1.7e-11 | 1.91e-11 | 6.88e-11 | 2.93e-11 |
| 18 | 8.21e-12 | 8.17e-11 | 4.25e-11 | 2.29e-11 | 2.54e-11 |
| 19 | 4.75e-12 | 2.39e-11 | 2.05e-11 | 5.52e-12 | 9.03e-12 |
| 20 | 4.88e-12 | 4.94e-11 | 2.78e-11 | 6.3e-12 | 5.8e-11 |
| 21 | 4.69e-12 | 1.19e-10 | 6.93e-12 | 4.04e-11 | 2.18e-11 |

At the Q = 2 code (Q code 2):

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 3.73e-07 | 3.5e-07 | 4.1e-07 | 4.55e-07 | 3.32e-07 |
| 2 | 8.04e-08 | 6.41e-08 | 8.35e-08 | 9.32e-08 | 7.56e-08 |
| 3 | 4.8e-07 | 4.56e-07 | 5.39e-07 | 5.59e-07 | 4.43e-07 |
| 4 | 1.23e-07 | 1.35e-07 | 1.48e-07 | 1.42e-07 | 1.11e-07 |
| 5 | 3.55e-07 | 3.3e-07 | 4.07e-07 | 4.12e-07 | 3.3e-07 |
| 6 | 1.62e-07 | 1.71e-07 | 1.96e-07 | 1.84e-07 | 1.48e-07 |
| 7 | 1.93e-07 | 1.76e-07 | 2.26e-07 | 2.26e-07 | 1.8e-07 |
| 8 | 1.38e-07 | 1.41e-07 | 1.7e-07 | 1.58e-07 | 1.28e-07 |
| 9 | 9.69e-08 | 8.91e-08 | 1.17e-07 | 1.15e-07 | 9.03e-08 |
| 10 | 9.15e-08 | 8.87e-08 | 1.13e-07 | 1.07e-07 | 8.49e-08 |
| 11 | 5.15e-08 | 4.77e-08 | 6.4e-08 | 6.25e-08 | 4.77e-08 |
| 12 | 5.26e-08 | 4.85e-08 | 6.54e-08 | 6.39e-08 | 4.84e-08 |
| 13 | 2.98e-08 | 3.42e-08 | 4.09e-08 | 3.29e-08 | 2.84e-08 |
| 14 | 2.67e-08 | 2.45e-08 | 3.38e-08 | 3.36e-08 | 2.44e-08 |
| 15 | 2.2e-08 | 2.31e-08 | 2.98e-08 | 2.55e-08 | 2.08e-08 |
| 16 | 1.39e-08 | 1.24e-08 | 1.78e-08 | 1.78e-08 | 1.24e-08 |
| 17 | 1.38e-08 | 1.26e-08 | 1.78e-08 | 1.69e-08 | 1.23e-08 |
| 18 | 7.3e-09 | 8.37e-09 | 9.65e-09 | 9.69e-09 | 6.26e-09 |
| 19 | 7.44e-09 | 6.44e-09 | 9.76e-09 | 9.84e-09 | 6.54e-09 |
| 20 | 4.99e-09 | 5.94e-09 | 7.77e-09 | 5.64e-09 | 4.91e-09 |
| 21 | 4.04e-09 | 3.11e-09 | 5.13e-09 | 5.31e-09 | 3.29e-09 |

At the Q = 4 code (Q code 3):

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 2.62e-07 | 2.43e-07 | 2.86e-07 | 3.2e-07 | 2.32e-07 |
| 2 | 6.82e-08 | 7.36e-08 | 7.81e-08 | 8.54e-08 | 5.8e-08 |
| 3 | 4.26e-07 | 3.95e-07 | 4.69e-07 | 4.97e-07 | 3.92e-07 |
| 4 | 1.95e-07 | 2.04e-07 | 2.27e-07 | 2.35e-07 | 1.71e-07 |
| 5 | 4.17e-07 | 3.74e-07 | 4.62e-07 | 4.89e-07 | 3.85e-07 |
| 6 | 2.85e-07 | 2.91e-07 | 3.37e-07 | 3.4e-07 | 2.53e-07 |
| 7 | 3.24e-07 | 2.88e-07 | 3.67e-07 | 3.87e-07 | 2.98e-07 |
| 8 | 3.01e-07 | 2.98e-07 | 3.59e-07 | 3.6e-07 | 2.7e-07 |
| 9 | 2.46e-07 | 2.18e-07 | 2.85e-07 | 2.98e-07 | 2.23e-07 |
| 10 | 2.55e-07 | 2.37e-07 | 3.02e-07 | 3.09e-07 | 2.3e-07 |
| 11 | 1.92e-07 | 1.73e-07 | 2.3e-07 | 2.39e-07 | 1.72e-07 |
| 12 | 1.97e-07 | 1.81e-07 | 2.37e-07 | 2.46e-07 | 1.76e-07 |
| 13 | 1.62e-07 | 1.69e-07 | 2.09e-07 | 2.01e-07 | 1.47e-07 |
| 14 | 1.47e-07 | 1.33e-07 | 1.79e-07 | 1.88e-07 | 1.29e-07 |
| 15 | 1.47e-07 | 1.37e-07 | 1.83e-07 | 1.88e-07 | 1.29e-07 |
| 16 | 1.1e-07 | 9.9e-08 | 1.37e-07 | 1.46e-07 | 9.48e-08 |
| 17 | 1.14e-07 | 1.02e-07 | 1.41e-07 | 1.51e-07 | 9.72e-08 |
| 18 | 8.88e-08 | 9.78e-08 | 1.24e-07 | 1.14e-07 | 8.03e-08 |
| 19 | 8.7e-08 | 7.65e-08 | 1.09e-07 | 1.19e-07 | 7.25e-08 |
| 20 | 8.6e-08 | 7.87e-08 | 1.12e-07 | 1.14e-07 | 7.33e-08 |
| 21 | 6.72e-08 | 6.02e-08 | 8.53e-08 | 9.53e-08 | 5.46e-08 |

The worst pair at each corner is given in the following table.

| corner | fo code | Q code | swing, V |
|---|---|---|---|
| tt | 1 | 0 | 1.03e-06 |
| slow_hot | 1 | 0 | 1.02e-06 |
| fast_hot_high | 1 | 0 | 1.19e-06 |
| slow_cold_rcmin | 1 | 0 | 1.32e-06 |
| fast_hot_low_rcmax | 1 | 0 | 9e-07 |

One pair reads above 1 uV at any corner, as the following table gives; none comes near the 1 mV of row settle_p.

| fo code | Q code | largest swing, V | at |
|---|---|---|---|
| 1 | 0 | 1.32e-06 | slow_cold_rcmin |

The swing falls, broadly, as the fo code rises: the low codes are slowest, since the filter's own response to the pulse decays with a time constant of 2·Q/ω0, about 0.3 us at fo code 1 and the Q = 0.5 code. No pair rings: the largest swing from fo code 11 up, where DAMP biases the damper's second snubber and the loop through P is fastest, is 2.5e-7 V, at the Q = 4 code. Run 6's grid, on the snubber of the release before, read at most 1.8e-5 V, at the same pair. CI's short list in benches/settle.sp holds fo codes 1, 11 and 21 at the Q = 0.5, 1 and 4 codes: the grid's worst pair at every corner, the code where DAMP switches, and the fastest loop.

### 5.13 LP output offset

benches/offset.sp trims once, then reads the DC current out of ILP in an op with no input, at the 5 MHz and Q = 1 codes, and runs the settle .tran at the same codes. Signoff runs it at the 30 seeded mismatch samples at tt of the stretch row offset_3sigma. The figures below are from run 9, read by `python -m gurnard_sizer.samples` on run 9's spec folder (bench offset, figure lp_offset_a, 30 samples), which gives the same two 3-sigma bounds as signoff's table to four digits. The spread is given in the following table, in uA.

| figure | value |
|---|---|
| least sample | -1.885 |
| greatest sample | 3.291 |
| mean | 0.748 |
| sigma (n - 1) | 1.226 |
| mean - 3 sigma | -2.929 |
| mean + 3 sigma | 4.426 |
| 3-sigma reading | 4.426 |

offset_3sigma is missed: 4.43 uA against 0.5 uA (section 6.7); run 8 read 4.29 uA, and run 7 5.21 uA on another draw of the samples (section 6.1). The damper adds no DC path to P.

### 5.14 Out-of-band peak, fo and Q at every Q code

benches/ac.sp sweeps each Q code of the 5 MHz code from 250 kHz to 300 MHz at 100 points a decade, and reads from each sweep the BP band's fo and Q (benches/biquad_fo_q.ctl) and the out-of-band peak through benches/biquad_hf_peak.ctl: the highest of |HP|, |BR| and |AP| from 4·fo to 300 MHz over |BR| at fo/10, in dB, fo the code's nominal. An ideal biquad reads +0.5 dB at the Q = 4 code, HP at 4·fo, and under 0 dB at the others. benches/tune.sp reads the same peak at fo codes 1, 11 and 21 at the Q = 0.5 and Q = 1 codes, each from fo/20 to 300 MHz. The figures are given in the following table.

| figure | limit | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|---|
| peak at the Q = 0.5 code, dB | | 2.23 | 2.13 | 2.37 | 2.61 | 1.95 |
| peak at the Q = 1 code, dB | | 1.05 | 0.93 | 1.11 | 1.22 | 0.87 |
| peak at the Q = 2 code, dB | | -0.12 | -0.25 | -0.14 | -0.12 | -0.21 |
| peak at the Q = 4 code, dB | | -1.03 | -1.17 | -1.18 | -1.22 | -1.05 |
| hf_peak, the highest, dB | at most 3 | 2.23 | 2.13 | 2.37 | 2.61 | 1.95 |
| fo code 1, Q = 0.5 / Q = 1, dB | | 0.96 / 0.43 | 0.81 / 0.28 | 1.07 / 0.46 | 1.22 / 0.54 | 0.74 / 0.27 |
| fo code 11, Q = 0.5 / Q = 1, dB | | 1.78 / 0.28 | 1.47 / 0.02 | 1.92 / 0.35 | 2.06 / 0.36 | 1.45 / 0.09 |
| fo code 21, Q = 0.5 / Q = 1, dB | | 2.51 / 0.49 | 2.15 / 0.21 | 2.63 / 0.52 | 2.79 / 0.56 | 2.16 / 0.30 |
| hf_peak_codes, the highest, dB | at most 3 | 2.51 | 2.15 | 2.63 | 2.79 | 2.16 |
| fo at the Q = 0.5 code, MHz | | 5.578 | 5.505 | 5.560 | 5.802 | 5.454 |
| fo at the Q = 2 code, MHz | | 4.756 | 4.689 | 4.732 | 4.778 | 4.759 |
| fo at the Q = 4 code, MHz | | 4.652 | 4.583 | 4.630 | 4.659 | 4.663 |
| largest \|fo/5 MHz - 1\|, % | at most 15 | 11.6 | 10.1 | 11.2 | 16.0 | 9.1 |
| Q at the Q = 0.5 code | 0.4 to 0.6 | 0.471 | 0.480 | 0.479 | 0.458 | 0.492 |
| Q at the Q = 2 code | 1.6 to 2.4 | 2.051 | 2.042 | 2.126 | 2.053 | 2.079 |

hf_peak, hf_peak_codes, q_05 and q_2 are met at every corner. The Q = 0.5 code peaks highest at every corner, 0.3 dB to 1.8 dB higher than in run 9, under the map of section 4.14 that holds IB1 nearer its Q = 1 value and raises IS1; the margin is 0.39 dB at the 5 MHz code and 0.21 dB at fo code 21, both at slow_cold_rcmin. fo_q_codes is met at four corners and missed at slow_cold_rcmin with 16.0 %, all at the Q = 0.5 code (section 6.3); run 9 read 14.9 % to 28.9 %. On run 7's core at tt the same ac bench read hf_peak at 19.6 dB (section 5.10).

### 5.15 Capacitors

benches/caps.sp holds the subcircuit capacitors alone, drives C1 and then C2 with 1 V at 1 MHz from VSS, and reads each capacitance from the admittance, Im(I)/(2π·f). Signoff runs it at tt only, at cap_typ, since the cap corners move C1 and C2 together by design. Run 9 read 9.9954 pF for each, 0.046 % under 10 pF against the row's 2 %, as run 8 did. By hand, 20 units of 18.2 um square at 1.5 fF/um2 and 40 aF/um of perimeter give 20 × (496.86 fF + 2.91 fF) = 9.9954 pF. The fault c2_24_units, which draws C2 as 24 units, read 11.99 pF, 19.9 % over, and failed the row (section 6.6).

## 6 Misses and their causes

### 6.1 Q under mismatch

q_4_mismatch is missed on the schematic in run 9: 3.50 to 5.70 over the ten samples, four over 4.8, with 15.3 % sigma (section 5.3). Run 8 read 3.29 to 5.44 with 14.7 %, and run 7 met it, 3.28 to 4.59. The optimiser of run 9 took 12 instances at each gain-cell position in place of 16 (section 4.13), which widens each position's spread from 2.5 % to 2.9 % sigma; it holds Q at tt only and sees no mismatch. The rest of this section is the study of run 8's miss. The damper's devices draw mismatch values of their own, and signoff draws each device's values in netlist order, so every device after the damper in ccccta_in, and every device of ccccta_loop and ccccta_bp, drew other values in run 8 than in run 7. Study runs of benches/ac.sp's Q = 4 sweep with the trim fixed at code 7, seeds 1 to 10 at tt and the option rshunt=1e12, separate the draw from the damper. Their spread of Q at the Q = 4 code is given in the following table.

| netlist | least | greatest | mean | sigma |
|---|---|---|---|---|
| run 7's core | 3.30 | 4.61 | 4.05 | 9.2 % |
| run 7's core with the damper's devices beside it, unconnected to Y and DAMP | 3.21 | 5.20 | 4.24 | 14.0 % |
| the core as built | 3.32 | 5.46 | 4.43 | 14.0 % |

The unconnected devices change only the draw, and they widen the spread as much as the damper does; the damper itself lifts Q at the Q = 4 code by about 5 % at every sample. Run 7's pass was therefore a property of its draw: on the same sizes another draw spreads over 14 %, where ten samples inside 3.2 to 4.8 need about 6.7 % (doc/design.md, section 4.1), and no choice of the Q = 4 factor fits a spread from 3.3 to 5.5 into the window. Section 4.10 gives the groups of devices that set the spread; the ccccta_in na and nb mirrors, the ccccta_loop mirrors and the npn13G2 devices are the largest. The row stays listed with its figure. The bias cell's share (doc/design.md, section 4.2) adds to it once the cell joins the top.

The same samples move the AP flatness from -0.93 dB to +1.67 dB and HP at fo/10 from -38.4 dB to -17.7 dB, since the all-pass condition and the match of the BR and LP paths hold through the same ratios. Rows ap_flat and hp_stop hold the corners only, and no row reads them under mismatch.

### 6.2 AP crossing and BR notch

fo_ap_bp and br_notch are missed at every corner: the AP crossing lies 9.98 % to 11.99 % under fo, against 5 %, and BR at fo is 10.0 dB to 11.8 dB under its pass band, against 30 dB (sections 5.1 and 5.2). Run 8 read 10.35 % to 12.53 % and 9.7 dB to 11.6 dB; the optimiser held the AP crossing at tt under the starting point's (doc/design.md, section 9.1). Both are the same excess phase. A lag in the input path leaves the BR notch at the true pole frequency but lifts the fo that the BP band reads, so BR at that fo sits on the notch's flank, and the AP phase crosses -180 degrees at the true pole frequency too (section 4.1). On run 6's netlist a study run at tt put BR's deepest point at 4.72 MHz and the AP crossing at 4.76 MHz, against a BP fo of 4.96 MHz; run 8 does not read BR's deepest point.

Three attempts of the previous release are recorded in section 4, each a study run at tt, fast_hot_high and slow_cold_rcmin. The 16 instances with the 0.21 pF snubber gave an AP crossing of 6.15 % to 7.29 % and BR at fo of -14.8 dB to -17.2 dB, but P rang (section 4.12). The DC references grown and the signal mirrors kept small, with 0.4 pF, gave 6.93 % to 8.17 %, with q_4_mismatch missed (step 1 of section 4.10). Run 7's core gave 8.78 % to 10.51 %. The damper of this release adds 1.6 % to 2.0 % of fo at the five corners; section 4.11 gives its trade, about 1.1 % of fo for each dB taken off hf_peak. Analysis: q_4_mismatch needs mirrors whose poles sit near 200 MHz and 16 instances at each gain-cell position, whose bases and collectors load the X loop; a damper that holds hf_peak then loads P at 5 MHz. A study run of the core with 4 instances at each gain-cell position and the pa, na and nb mirrors 0.5 um long, every other size as built, read the AP crossing at 6.33 % at tt, but that core peaks 8.9 dB at the Q = 0.5 code with the built damper and gives up Q under mismatch (section 6.3). Holding 5 % needs the input path's lag cut to under half, which on this topology means more current in the X loop of ccccta_in, beyond the supply budget, or a faster gain cell. Both rows stay listed in signoff/pending with their figures.

### 6.3 fo at the Q = 0.5 code

fo_q_codes is missed at slow_cold_rcmin: fo read from the BP band at the Q = 0.5 code is 5.45 MHz to 5.80 MHz, 9.1 % to 16.0 % over 5 MHz, against 15 %, and the other four corners meet it (section 5.14). Run 9 read 14.9 % to 28.9 %, with IB1 and IB3 halved at that code; the map of section 4.14 holds Rx1 nearer its Q = 1 value and brought the band's upper edge down. The analysis below was run on run 8's sizes, under the map that halved IB1. The same band reads Q within 6 % of 0.5, and fo at the Q = 2 and Q = 4 codes within 8.2 % under 5 MHz. At the Q = 0.5 code the BP band reaches from 2.07 MHz to 12.07 MHz, to 2.4·fo, and the response must hold the ideal biquad's shape to that point for its -3 dB points to stand. On the core as built every output stands above the ideal response from about 1.5·fo up, up to 1.5 times at 10 MHz and 1.17 times for BP (a study run at tt against the model of the code, section 5.10), and lifts the band's upper edge.

Three attempts are recorded, each a study run of section 4.11 at tt and slow_cold_rcmin, with the trim fixed as there.

- The damper's sizes. Over every pair of feed-forward and snubber capacitors of section 4.11, from 0.5 pF to 2 pF and from 0.38 pF to 1 pF, fo at the Q = 0.5 code read 6.46 MHz to 6.63 MHz at tt and 7.06 MHz to 7.25 MHz at slow_cold_rcmin; the damper moves it by under 3 %.
- A buffer follower on m2 at 4·IB (netlist), in place of the feed-forward capacitor: 7.19 MHz at tt and 8.54 MHz at slow_cold_rcmin.
- A faster core: 4 instances at each gain-cell position, with the pa, na and nb mirrors 0.5 um long, every other size as built. fo at the Q = 0.5 code read 5.59 MHz at tt, inside the row, and the AP crossing 6.33 %, but the built damper then left a peak of 8.9 dB at the Q = 0.5 code, and Q under mismatch, already missed on the 16 instances (section 6.1), would spread further, with 5 % sigma a position in place of 2.5 %.

Analysis: the lift is the excess phase of the gain cell and the X loop, which the growth of section 4.10 added for Q under mismatch. At the Q = 0.5 code at tt on the core as built, BR lags Ix1 by 8.1° at 5 MHz: f lags m2 by 2.4° and g by 3.2°, and the pa node a further 4.3° through the 16 XQO collectors and the grown pa mirror (a study run). The third attempt shows that taking that lag out brings fo at the Q = 0.5 code inside the row; it costs Q under mismatch, and the damper must then be sized again for the faster loop. The row stays listed with its figure.

### 6.4 Gain-cell linearity

tests/test_gain_cell.py sweeps Ix of ccccta_in from -90 % to +90 % of its class-A limit 2·IB at the 5 MHz and Q = 1 codes. On the cell as built the bench's first operating point fails (section 4.4), so the linearity case and the six other cases that read the bench are expected failures, listed as tests:gain_cell_operating_point. On a copy with each gain-cell position merged into one four-emitter device and every MOS size as built, the output leaves its tangent at Ix = 0 by 0.60 % at -90 %, 0.50 % at -80 % and -0.42 % at +90 %, against 1 %; the small-signal gain is 0.971 against IS/(4·IB) = 1.001. On run 6's sizes it left it by 1.37 %. These figures are from a run of the test's bench on the merged copy (tests/test_gain_cell.py::test_merged_copy_linearity).

### 6.5 Dynamic range (stretch)

The stretch row dr_lp_stretch is missed at every corner: 41.0 dB at slow_cold_rcmin to 42.8 dB at slow_hot against 50 dB (section 5.6). The optimiser's best candidates at 0.70 mA spread by under 0.4 dB at tt (doc/optimisation.md, section 3), so the sizes of this core do not move it. A class-A core at 10 pF is bounded near C·VT/q, and the stretch needs class-AB X stages and output copies (doc/design.md, section 5.4).

### 6.6 Faults

Run 9 caught four of the five planted faults of signoff/biquad.toml, each at every corner of its row. The fifth, feedforward_small, did not apply: its patch named the feed-forward capacitor at run 8's 21.6 um. Written again for the optimiser's sizes, it was caught in `signoff run --only faults` of a copy of signoff/biquad.toml that held it alone. They are listed in the following table.

| fault | change | row | figure under the fault |
|---|---|---|---|
| c1_halved | C1 drawn with 10 of its 20 units | q_1 | 0.655 to 0.681 |
| ib3_raised | IB3 raised 1.5 times in the bench stand-in | ap_flat | -2.08 dB to -2.45 dB |
| c2_24_units | C2 drawn with 24 units, the array filled | caps | 19.9 % (tt) |
| feedforward_small | the damper's feed-forward capacitor drawn as 5 um square, about 0.04 pF | hf_peak | 3.38 dB to 5.59 dB |
| noise_sign | the sign of the noise term of the optimiser's objective flipped, the core sized again with 8 evaluations from seed 1 | dr_lp | 38.41 dB to 39.31 dB |

c1_halved was not caught in run 7: P rang at the Q = 0.5 code under it, 44 mV peak to peak, and the ac bench voided its runs before q_1 was judged. With the damper P settles under it, the run stands and q_1 fails. Under feedforward_small P settles too, so the ac run stands and hf_peak fails on its figure. Under noise_sign the optimiser's first batch, the starting point and seven candidates of a Latin hypercube from seed 1, held one feasible candidate with 44.6 nA of LP noise, against 31.4 nA, from small ccccta_loop bias devices; the flipped objective ranked it first, and the sizes it wrote lost 2.6 dB to 3.6 dB of dynamic range (38.95, 39.31, 38.91, 38.41 and 39.01 dB in the order of section 3.1). The optimiser's estimate for that candidate at tt, 38.90 dB, lies 0.05 dB from the thd bench's.

### 6.7 LP output offset (stretch)

The stretch row offset_3sigma is missed: 4.43 uA against 0.5 uA over the 30 samples (section 5.13). LP carries every DC imbalance that meets at B, and the largest are the standing IS/2 currents of the gain cell (8 uA at this code), whose +O and -O copies cancel only through two mirrors each; the sigma of 1.23 uA is 15 % of one IS/2. No part of the core was sized for the offset.

### 6.8 Rows met in this release

Run 10 meets every row that run 9 met, and the new row q_tune_codes, 8.4 % to 11.6 % against 15 % (section 5.4). fo_q_codes is met at four corners of five, where run 9 met it at one (section 6.3). The margins of three rows narrowed under the map of section 4.14: idd_10mhz to 1.7 % at fast_hot_low_rcmax, where the Q = 0.5 code now draws the most (section 5.5), and hf_peak and hf_peak_codes to 0.39 dB and 0.21 dB at slow_cold_rcmin (section 5.14). The new row trim_margin is missed at fast_hot_high and slow_cold_rcmin, where the fo trim keeps code 0, the low end of its law (section 5.1). dr_lp holds with 0.96 dB to spare at slow_cold_rcmin, and q_4_mismatch is missed, 3.50 to 5.70 (section 6.1), as in run 9. Run 9, on the optimiser's sizes, met every row that run 8 met, with 4 % less supply at every corner.

## 7 Bench bias stand-in

benches/biquad_bias.inc stands for the bias cell in the benches only (doc/design.md, section 6.3). It is rendered from sizes/biquad.toml and templates/biquad_bias.inc.j2. An ideal PTAT voltage across a real rppd of 2 um by 20 um gives Iu, which then follows the corner's temperature and rppd as the bias cell's will. AGND is an ideal 1.1 V source. The parts of the stand-in are listed below.

- Code map. Ideal sources copy Iu to each bias pin with the code map of section 3.2: each Q code runs at q_set, its Q times its factor; IS1 and IS3 divide by max(q_set, 1), IB1 multiplies by min(q_set, 1), and IB3 keeps the all-pass condition times ap_factor (section 4.9). Every pin current is times the trim, 0.775 + 0.036·code over codes 0 to 15.
- Budget load. BBUDGET draws bias_budget = 140 uA × i(VUNIT)/Iu from VDD, 140 uA at res_typ and 27 C, sensed by VSBUDGET. It stands for the bias cell's own draw, so the supply bench reads what the block will draw.
- VREP. Diode-connected replicas at 2·IB2 set the cascode gates VCASC, VCASN and VCASP. They draw from VREP, an ideal source outside the VDD current, since the budget load stands for them.
- DAMP driver. VDAMP drives the DAMP pin to VDD at fo codes 11 and up and to 0 V below, as the bias cell's decode of the fo code will.

Every row measured with the stand-in stays in signoff/pending until the bias cell replaces it.

Every biquad bench first trims at 27 C and 3.3 V at the 5 MHz and Q = 1 codes, through the shared benches/biquad_trim.inc. fo read at trim codes 4 and 12 gives a line, since fo goes linearly with the trim factor, and the code of 0 to 15 that it puts nearest 5 MHz is kept; where fo does not rise with the code the middle code 7 is kept, and the deck's rows judge that fo. Runs 1 to 9 searched the trim instead, in four steps of successive approximation over codes 1 to 15 and a fifth at code 0; the line takes two sweeps in place of four or five. The bench then returns to the corner's temperature and supply for every figure. Every bench that a row reads (ac, tune, supply, thd, swing and settle) also runs a .tran from an operating point after a 10 nA, 1 ns pulse into P at its own code pairs (section 5.11). In ac, tune, supply, thd and swing, P moving by more than 1 mV voids the run; the settle bench prints its figures for its own rows. noise.sp, which no row reads, has no such check: its contributors are only valid at a code where ac.sp shows P settled, as at the 5 MHz and Q = 1 codes that it runs.

## 8 Checks of the benches

tests/test_ac_bench.py runs the ac bench's measurement on the model's controlled-source macromodel of known fo and Q: fo and Q read within 1 %, two stand-ins of unequal Q in both orders, a stand-in just past each limit, and an AP output of the wrong sense. A ring forced on P of the stand-in at 2 mV peak to peak, ending at its start value, fails the settle check; rings of 1.02 mV and 0.98 mV fall just past and just inside it, a larger ring at the Q = 4 code or at the other codes is the one kept, in both orders, and a DC step into P that shifts P by 1.02 mV and 0.98 mV does the same for the shift. tests/test_settle.py holds that each biquad deck sources the one settle script at its own code pairs and the one fo and Q script (benches/biquad_fo_q.ctl), and that the 2 mV ring fails ac.sp, tune.sp, supply.sp and thd.sp. It also holds Re V(P)/I(IIN) to +Rx1 (doc/design_review.rst, finding 1). tests/test_biquad_bench_inputs.py holds that every biquad bench fails on a missing or truncated netlist.

The same file holds the three figures of this release on the stand-in. With the +O1 copies (BR, HP and AP) at 1.25 and at 0.8 of the -O1 copy into B, BR above and below LP, hp_stop_db reads the model's HP within 0.1 dB and 20·log10 of the relative HP floor within 0.5 dB; a mismatch that puts the model 0.3 dB past and 0.3 dB inside -30 dB fails and passes the row. A loss at B fills the BR notch to x/(x + gm1·Rx1) of its pass band by hand, x the loss times Rx2: br_notch_db reads that within 0.1 dB, 0.3 dB past and inside -30 dB. With IB3 off the all-pass condition by 15 % each way, ap_flat_db reads the model's AP within 0.1 dB, and 0.3 dB past and inside each of ±1 dB. A stand-in without loss reads hp_stop_db at -40 dB, the ideal HP at fo/10, and a notch deeper than -60 dB.

The same file holds the figures of section 5.14 on the stand-in, whose optional parameters add a second-order resonance of set height and frequency to BR, HP or AP alone, and a factor on fo or Q at one Q code alone. A resonance at 100 MHz in BR reads within 0.2 dB of its hand value (its height times the ideal biquad's gain there, over BR at fo/10); heights that put the reading 0.3 dB past and inside 3 dB fail and pass hf_peak; a resonance in HP alone and one in AP alone are each found, and the highest of two outputs or two Q codes is the one kept, in both orders; a sweep that stops short of 300 MHz fails the run. fo off at the Q = 0.5, 2 or 4 code alone, 1 % past and inside 15 %, fails and passes fo_q_codes, and Q off at the Q = 0.5 or 2 code alone does the same for q_05 and q_2. tests/test_tune_bench.py reads the peak at fo codes 1, 11 and 21, finds a resonance placed at one code only, and holds hf_peak_codes 0.3 dB past and inside 3 dB.

tests/test_caps_bench.py runs benches/caps.sp on the subcircuit capacitors of netlist/biquad.spice at tt: each capacitance within 0.5 % of the hand value, 9.995 pF for 20 units of 18.2 um square at 1.5 fF/um2 and 40 aF/um; a netlist without the subcircuit fails; C1 off and C2 off each give the larger deviation, in both orders; and readings 1 % past and inside 2 % fail and pass row caps.

tests/test_samples.py holds the samples reader of section 5.13 and the offset bench. Five known offsets give their mean, sample sigma and 3-sigma bounds exactly; the reading is the bound of larger magnitude, for a positive and a negative mean; the least and greatest at the two ends, in both orders, give the same figures. A missing sample, a sample without the figure, a garbled value, a logged error and a single sample each fail with one line. offset.sp on the stand-in reads a known LP offset out of and into the core within 1 %.

tests/test_biquad_hand.py holds fo_untrimmed_hz at tt to its hand value within 20 %. ac.sp reads that figure at the middle trim code 6, a factor of 0.991, where the law of section 3.2 gives 4.957 MHz by hand. The bench gave 5.105 MHz at tt in run 7, 3.0 % high (4.789 MHz in run 6). The same test shows that a factor of 2 in C falls outside the window.

The other benches are held to the same stand-in (tests/cases/standin/biquad.spice), whose optional parameters make fo follow the code, add a VDD load, a square term in LP, a resistor's noise, the step into P and a ring on P. The tests are listed in the following table.

| bench | test file | cases |
|---|---|---|
| tune | tests/test_tune_bench.py | fo and Q at each code within 1 %; the worst code in both orders; q_dev_pct, fo_low and fo_high just past and just inside their limits; the trim returning code 0 and code 15 on stand-ins that need each end, and trim_margin_codes 0 at codes 0 and 15 and 1 at codes 1 and 14; Q at the Q = 0.5, 2 and 4 codes at fo codes 1, 11 and 21 within 1 %, the worst over the fo codes and over the Q codes each in both orders, q_dev_codes_pct 1 % past and inside 15 % at the Q = 4 and the Q = 0.5 codes, and a Q = 4 band outside its sweep failing the run |
| supply | tests/test_supply_bench.py | each Q code's current against the stand-in's load, the budget load included; the highest in both orders; just past and inside 1 mA |
| thd | tests/test_thd_bench.py | THD of records of known HD2 and HD3 within 0.1 % absolute; the 1 % point with the amplitudes in both orders; broken periods, a missing file and a garbled line refused; the stand-in's square term against its hand HD2 |
| noise | tests/test_noise_bench.py | integrated noise of a resistor against 4kT/R over the band within 10 %; the ranking; a missing or garbled input |
| swing | tests/test_swing_bench.py | VCE at the 1 % point of synthetic records, four a code as the deck writes them (0.1, 0.3, 0.9 and 0.98 of 2·IB1); the highest over codes in both orders; a missing record or figure, a garbled line, broken periods and no bracket refused |
| settle | tests/test_settle.py | settle.sp's options set before the source line; settle_grid.sp equal to settle.sp but for its two list lines; the bench and row settle_p in signoff/biquad.toml; every pair of the short list read once on a stand-in without a ring; the peaks read within 450 ns to 600 ns; a 2 mV ring printed, not voided, and failing row settle_p; rings 2 % past and inside 1 mV; rings at two pairs of unequal size, the larger kept in both orders |
| settle grid | tests/test_settle_grid.py | the grid's tables from synthetic logs; a missing pair, corner or log, a garbled value, a pair printed twice or outside the grid, a log with an ngspice error and an empty corner name refused with one line; the worst pair in both orders and on a tie; the short-list candidates just past and just inside 1 uV |
| post scripts | tests/test_post.py | the run protocol that thd.py, noise.py and biquad_swing.py share in benches/post.py: two folders refused with exit 2; no folder, and an empty one, exit 1 with one line of reason |

The tune, supply, thd and noise test files also run their bench once on netlist/biquad.spice at tt.

tests/test_code_map.py holds the stand-in to the model's code map. Its pin currents equal model.code_currents within 1e-5 at fo codes 1, 10 and 21 and each Q code, and give the code's Q and the all-pass condition by the model's ideal law at the 5 MHz code. The budget load reads 140 uA at res_typ and 27 C at every code, and the model's pin currents at fo code 20 and the Q = 1 code, with the budget, sum to their hand value, 238.6 uA. DAMP is low at fo codes 1 and 10 and high at 11, 15 and 21; in an op of netlist/biquad.spice at tt the damper's inverted DAMP is over 3.0 V at fo code 10 and under 0.3 V at code 11, the second snubber's diode sits under 0.3 V at code 10 and at one VBE, 0.5 V to 0.9 V, at code 11, and the first snubber's diode at one VBE at both.

tests/test_netlist.py holds the current cuts: the sink diodes of ccccta_in and ccccta_bp at half their copies' width and the same length, the PMOS IB diode at its copy's width, the reference cell's diodes equal to their copies, and the refusals of a sizes file with a sink ratio of 3 or 2.0, an unknown ratio, or fingers that cannot take the ratio.
