# biquad: current-mode universal biquad core

## 1 Description

biquad is the current-mode universal biquad of the reference paper "Universal Current-Controlled Current-Mode Biquad Filter Employing MO-CCCCTAs and Grounded Capacitors" (section 2), with the node map of doc/design.md (section 2). It holds three MO-CCCCTA variants and two grounded 10 pF capacitors. This release has the core on the schematic. The bias cell and the layout come later, and until then the benches feed the bias pins and DAMP from a stand-in (section 7).

The three cells are rendered from one template, templates/ccccta.spice.j2, with the copy counts of doc/design.md (section 4.1). Their places in the core are listed in the following table.

| instance | cell | Y | X | copies | role |
|---|---|---|---|---|---|
| XIN | ccccta_in | P | AGND | inverted Z at P; +O to BR, HP and AP; -O to B | input and damping |
| XLOOP | ccccta_loop | B | AGND | Z at A (sensed); Z copies at P and N3; +O to HP; -O to B and LP | integrator loop |
| XBP | ccccta_bp | AGND | N3 | Z at N3 (sensed); +O to AP; -O to BP | band-pass and all-pass |

ccccta_in has no transconductor pair. In its place a translinear gain cell reads the X1 junction, so O1 = IS1/(4·IB1)·Ix1, linear up to the class-A limit of the X stage (doc/design_review.rst, finding 2). Each of its four npn13G2 positions, the X follower XQ3 with XQF, XQD and XQO, is 16 independent single-emitter instances (section 4.4), and its sink diodes sit under cascodes, so that the BR and LP path gains match (section 4.8). Its Z copy is inverted, so P sees +Rx1 and the loop through P stays stable (doc/design_review.rst, finding 1).

C1 (node B) and C2 (node A) are 20 cap_cmim units each, 18.2 um square and 0.4998 pF a unit at cap_typ, in the subcircuit capacitors. The 30 dummy units of the 7 by 10 array have both plates on VSS, as the layout will tie them (doc/design.md, section 4.3).

A snubber of two branches runs from P to VSS and damps the loop through P, whose crossover 1/(2π·Rx1·CP) rises with IB1 (section 4.2). The fixed branch is rppd of 2 um by 30 um (about 3.9 kohm) in series with cap_cmim of 18.3 um square (0.5 pF). The switched branch is rppd of 2 um by 21.6 um and the sg13_hv_nmos switch XMSW in series with cap_cmim of 7.5 um square (0.086 pF). The top pin DAMP closes the switch at fo codes 11 and up. While it is open, a keeper, XMKP, driven by a CMOS inverter from DAMP, holds the switched capacitor's plate at VSS.

The codes run k1 = 2, and above Q = 1 they lower IS1 and IS3 in place of raising IB1 and IB3 (section 3.2). Of the three current cuts of doc/design.md (section 5.2), one is built: the na and nb sink diodes of ccccta_in and ccccta_bp carry half the current of their copies. The gain cell's follower XQF and the PMOS IB diodes keep their full current (section 4.3). The gain cell's pb mirror in ccccta_in is 2 um long, and the damping path's DC references and signal mirrors are grown for Q under mismatch (sections 4.5 and 4.10). IB3 runs at 1.13 times the all-pass condition (section 4.9).

The sizes are in sizes/biquad.toml and in sizes/ccccta_in.toml, ccccta_loop.toml and ccccta_bp.toml. `make update-netlists` renders netlist/biquad.spice from them, and benches/biquad_bias.inc from the codes. No project cell carries m=.

## 2 Ports

The ports of the top cell are listed in the following table, in subcircuit order. Output currents flow into a load at AGND and are counted positive out of the core.

| port | kind | description |
|---|---|---|
| IIN | current input | node P, the signal input |
| ILP | current output | LP = -O2 |
| IBP | current output | BP = -O3 |
| IBR | current output | BR = +O1 |
| IHP | current output | HP = +O1 + +O2 |
| IAP | current output | AP = +O1 + +O3 |
| DAMP | code input | closes the P snubber's second branch: high (VDD) at fo codes 11 and up, from the bias cell's decode of the fo code; until then the bench stand-in drives it (section 7) |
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

The codes follow doc/design.md (section 3) and the model datasheet (section 4), with r2 = 4, k1 = 2 and k3 = 1. Below Q = 1 the code lowers IB1 and IB3; above Q = 1 it lowers IS1 and IS3 and holds IB1 and IB3 at their Q = 1 values. The Q = 4 code runs at 0.822 of its Q, 3.288 in the law (section 4.3). The currents at the 5 MHz code (N = 10), 27 C and trim code 6 (factor 0.991, the nearest to 1) are given in the following table, in uA.

| current | Q = 0.5 | Q = 1 | Q = 2 | Q = 4 |
|---|---|---|---|---|
| IB2 | 4.026 | 4.026 | 4.026 | 4.026 |
| IS2 | 16.11 | 16.11 | 16.11 | 16.11 |
| IS1 | 16.11 | 16.11 | 8.053 | 4.898 |
| IB1 | 2.013 | 4.026 | 4.026 | 4.026 |
| IS3 | 8.053 | 8.053 | 4.026 | 2.449 |
| IB3 | 0.503 | 1.007 | 1.007 | 1.007 |

By hand, fo = sqrt(IS2·IB2)/(2π·VT·C) = 8.053 uA/(2π × 25.865 mV × 9.996 pF) = 4.957 MHz at this point, 0.9 % under 5 MHz by the trim factor.

## 4 Design choices

The studies below name their runs. Runs 1 to 4 are `signoff run signoff/biquad.toml` on successive interim sizes of the previous release (the core within 1 mA). Runs 5 and 6 are on its final sizes; run 6 differs from run 5 only in the settle bench's short list and the trim code of the untrimmed fo. Run 7 is `signoff run signoff/biquad.toml` on the sizes of this release, the run of section 5. Hand runs are copies of benches/ac.sp or benches/settle.sp on variant sizes at one corner, one thread a run, with the deck's .lib lines set to the corner and the trim code fixed to the corner's search result (settle) or searched (ac).

Study runs, in sections 4.2 and 4.8 to 4.10, are shorter hand runs of this release on variant netlists rendered from copies of the sizes: the Q = 1 sweep of benches/ac.sp at 200 points a decade with its readings of fo, Q, the gains, the AP crossing and, by single-frequency .ac points, ap_flat_db, hp_stop_db and br_notch_db; the Q = 4 sweep; and, where a column names it, benches/biquad_settle.ctl at fo code 10 and the Q = 1, 4 and 0.5 codes. The trim code is fixed to run 6's search result at each corner (7, 14, 2, 2 and 14 in the order of section 3.1), one thread a run. Mismatch samples are seeds 1 to 10 with the kit's mismatch sections at tt, as signoff draws them; only the trim differs, which signoff searches again at each sample.

### 4.1 Excess phase and the AP crossing

Q = 4 within 20 % and the AP crossing within 5 % of the BP peak are the rows most at risk from excess phase. Any lag θ common to the loop moves the AP -180 degree crossing below fo by about θ/(4·Q) of fo, since the all-pass phase falls by 4·Q radians for each relative unit of frequency at fo. A crossing 4.4 % low at Q = 1 is a lag of about 10 degrees at 5 MHz.

The largest lag is the input path. The current into P reaches X1 through 1/(1 + s·CP·Rx1), where CP is the capacitance on P, and Rx1 = VT/(2·IB1) is 3.2 kohm at the Q = 1 code (section 3.2). The choices below shorten it.

- Small MOS devices. The mirrors and cascodes are 0.5 um long and 0.5 um to 4 um wide a finger (sizes/ccccta_*.toml), against 0.5 um to 1 um long and 10 um to 40 um wide in the first sizes. The first sizes gave q_q4 = 13.3 at tt, and P latched at the Q = 4 code. The gain cell's pb mirror is the exception: it carries DC only and is 1 um long (section 4.5).
- k1 = 2, as the design gives (doc/design.md, section 3.2). The previous release ran k1 = 3, for an input path 1.5 times faster, and with it the core alone left the bias cell no room in the supply budget (doc/design.md, section 5.2). Above Q = 1 the code now holds IB1 at its Q = 1 value, so Rx1 no longer falls at the high Q codes.
- The na and nb sink diodes at 1:2, not the design's 1:4, whose poles moved the AP crossing past 5 % (section 4.3).
- The snubber of section 4.2, whose fixed branch alone damps P at the 5 MHz code, where the AP crossing is read.

### 4.2 P snubber

The previous release had one fixed snubber, about 1 kohm and 0.39 pF. P oscillated at fo code 20 and the Q = 4 code, and a larger snubber moved the AP crossing past 5 %. The snubber as built has two branches (section 1), the second closed by DAMP from fo code 11 (doc/design.md, section 4.5).

The variants were compared in hand runs. The settle figure is the peak-to-peak swing of V(P) over 450 ns to 600 ns after the pulse, the worst of the listed code pairs; the AP crossing is from benches/ac.sp at slow_cold_rcmin unless the table names another corner. In these runs the switched branch closed from fo code 16. Crossings marked "sinks 1:4" were read with the interim sink diodes at 1:4 (section 4.3). The results are given in the following table.

| variant | fixed branch | switched branch | settle | AP crossing |
|---|---|---|---|---|
| V0 | 3 kohm, 0.21 pF | resistor only, 1.5 kohm in all | 41 mV at code 21, slow_cold_rcmin; 0.12 mV at fast_hot_high | 5.06 % (sinks 1:4) |
| V2 | 3 kohm, 0.26 pF (one capacitor) | resistor only | settles (under 0.11 uV) | not run |
| V5 | 3 kohm, 0.15 pF | 3 kohm, 0.15 pF | code 15: 0.28 V at slow_cold_rcmin, 0.36 V at fast_hot_high; ac void at code 10 | void |
| V6 | 3 kohm, 0.21 pF | 3 kohm, 0.086 pF | settles (under 0.46 uV) | 5.03 % |
| V7 | 3 kohm, 0.12 pF | 3 kohm, 0.18 pF | ac void at code 10 (P unsettled) | void |
| A | 3 kohm, 0.20 pF | 3 kohm, 0.086 pF | code 15: 31 mV at slow_cold_rcmin, 63 mV at fast_hot_high | 4.97 % |
| B (built, switched from code 11) | 3.9 kohm, 0.21 pF | 3 kohm, 0.086 pF | code 15 settles (5.6 nV and 0.89 uV) | 5.03 % (sinks 1:4) |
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
| B (built) | 3.9 kohm, 0.50 pF | 0.64 uV / 8.9 uV / 0.19 mV | 9.45 / 9.76 / 10.62 |
| B | 3.1 kohm, 0.50 pF | 5.8 uV / 42 uV / 0.86 mV | 9.49 / 9.78 / 10.65 |
| B | 3.9 kohm, 0.60 pF | 0.34 uV / 0.52 uV / 22 uV | 10.02 / 10.34 / 11.26 |

Each 0.1 pF on the fixed branch moves the AP crossing by about 0.5 % of fo, and P settles only from 0.5 pF on core B. The fixed branch is 0.5 pF (18.3 um square); the AP crossing misses its row (section 6.2). The switched branch was not changed.

The switch closes from fo code 11, not 16. Run 2 had it at code 16, and code 15 rang at fast_hot_low_rcmax (0.085 V and 0.090 V peak to peak at Q codes 1 and 3) and at slow_hot (2.5 mV), both at trim code 14. There IB1 at code 15 is 1.53 times its tt value: the trim's 1.279 times 358/300 K. The fixed branch alone held code 15 at tt and code 10 at every corner. Switching from code 11 leaves the 5 MHz code, code 10, on the fixed branch alone, where the AP crossing is read.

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

The option rshunt=1e12, 1 Tohm from every node to ground, was adopted in this release. In run 2 of this release's interim runs, the fault ib3_raised (IB3 raised 1.5 times) failed one trim trial's operating point at fast_hot_high ("Transient op failed, timestep too small" after gmin and source stepping), so its ac run gave no value there and signoff could not count the fault as caught. Copies of that run's deck were run with one option each: noopiter and rshunt=1e12 converged and read ap_flat_db of -2.570 dB and -2.569 dB; srcsteps=50 and itl1=500 failed as before; gminsteps=50 failed at more points. noopiter stays out, since it failed a tune op at fo code 1 (above). rshunt=1e12 draws at most 3.6 pA from a node, under 1e-4 of the smallest bias current of the core (IB3 at fo code 1 and the Q = 0.5 code, about 57 nA), and its noise power lies some ten orders of magnitude under the core's. Run 7 carries it at every bench and fault.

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

## 5 Results on the schematic

The figures below are from run 7, `signoff run signoff/biquad.toml` on the sizes of this release, on netlist/biquad.spice with the bench bias stand-in and the simulator option rshunt=1e12 (section 4.7), unless a section names another run. Run 7 ended in SIGNOFF OPEN: every row that it measured stays open, because there is no layout yet and the stand-in holds the bias pins, and each is listed in signoff/pending with its figure. Every run of every bench converged, at the five corners and at each mismatch sample.

### 5.1 fo, Q and the AP crossing at each corner

The ac bench's figures at each corner are given in the following table.

| figure | limit | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|---|
| trim code | | 5 | 12 | 0 | 0 | 12 |
| fo, MHz | 4.25 to 5.75 | 4.916 | 5.004 | 4.891 | 4.976 | 5.045 |
| Q at the Q = 1 code | 0.8 to 1.2 | 0.958 | 0.957 | 0.980 | 0.945 | 0.976 |
| Q at the Q = 4 code | 3.2 to 4.8 | 4.201 | 4.148 | 4.426 | 4.331 | 4.193 |
| fo at the Q = 4 code, MHz | | 4.633 | 4.704 | 4.609 | 4.644 | 4.781 |
| AP crossing against BP peak, % | at most 5 | 9.38 | 9.60 | 9.58 | 10.51 | 8.78 |
| AP at fo over AP at fo/10, dB | -1 to 1 | -0.10 | 0.19 | 0.25 | 0.10 | 0.16 |
| untrimmed fo, MHz (stretch) | 4.25 to 5.75 | 5.105 | 4.103 | 6.270 | 6.394 | 4.139 |
| Re V(P)/I(IIN) over Rx1 | 0.8 to 1.25 | 0.967 | 1.025 | 0.964 | 0.979 | 1.001 |
| largest V(P) shift after the pulse, V | under 1e-3 | 9.8e-8 | 4.8e-8 | 4.0e-6 | 1.4e-4 | 7.0e-8 |
| largest V(P) peak to peak over the last quarter, V | under 1e-3 | 1.6e-6 | 2.5e-7 | 1.4e-5 | 2.7e-4 | 2.7e-7 |

fo_5mhz, q_1, q_4, ap_flat and zin_rx1 are met on the schematic at every corner. fo_ap_bp is missed at every corner, 8.78 % to 10.51 % against 5 % (section 6.2); run 6 read 3.69 % to 4.64 % on the single four-emitter devices. The trim keeps lower codes than in run 6 (5 in place of 7 at tt, 0 in place of 2 at the bcs corners): the untrimmed fo rose by about 7 % at tt, and code 0 is now the lowest at two corners, with fo at 4.89 MHz and 4.98 MHz there. The largest swing of P in the ac bench, 0.27 mV at slow_cold_rcmin, is at the Q = 0.5 code, 27 % of the 1 mV at which the bench voids its run.

### 5.2 Pass-band gains, HP stop band and BR notch

The real part of each output at its pass band, Q = 1 code, is given in the following table. LP, BR and AP are read at fo/10, HP at 10·fo and BP at its peak.

| output | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| LP | 1.004 | 1.002 | 0.996 | 1.006 | 0.996 |
| BP | 0.868 | 0.904 | 0.890 | 0.877 | 0.901 |
| BR | 0.991 | 0.990 | 0.983 | 0.992 | 0.983 |
| HP | 0.480 | 0.393 | 0.453 | -0.534 | 0.578 |
| AP | 0.979 | 0.976 | 0.971 | 0.980 | 0.972 |

BR now reads within 1.4 % of LP at every corner, where run 6 read it 10 % to 13 % above (section 4.8). BP sits under the others by the ap_factor of 1.13 (section 4.9). The real part of HP at 10·fo is no pass-band gain on this core: its phase there has turned by the excess phase of the loop through P, whose ring sits at 40 to 90 MHz (section 4.2), and its real part is negative at slow_cold_rcmin. Its magnitude at 10·fo, which row hp_stop reads, is 1.28 to 3.00 of the input, lifted by that ring: the loop through P is no longer damped at 50 MHz on this core.

The stop band of HP and the notch of BR are given in the following table, in dB.

| figure | limit | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|---|
| HP at fo/10 over HP at 10·fo | at most -30 | -42.1 | -40.6 | -43.9 | -46.6 | -39.6 |
| BR at fo over BR at fo/10 | at most -30 | -12.4 | -12.2 | -12.0 | -11.2 | -13.0 |

hp_stop is met at every corner, with 9.6 dB to spare at fast_hot_low_rcmax; run 6's sizes gave -21.7 dB at tt (a study run). The lifted HP at 10·fo deepens the reading by 2 to 9.5 dB; against the input, HP at fo/10 is -37.1 to -37.5 dB at the five corners, so the row holds on that reading too. br_notch is missed at every corner (section 6.2).

### 5.3 Mismatch

The ten seeded mismatch samples at tt are given in the following table. No row reads the last three columns under mismatch.

| sample | trim code | Q at Q = 1 | Q at Q = 4 | AP crossing, % | AP at fo over fo/10, dB | HP at fo/10 over 10·fo, dB |
|---|---|---|---|---|---|---|
| 1 | 5 | 1.031 | 4.591 | 8.71 | -1.29 | -32.2 |
| 2 | 5 | 0.958 | 4.211 | 9.18 | 0.87 | -29.9 |
| 3 | 5 | 0.995 | 4.289 | 9.16 | 1.70 | -30.9 |
| 4 | 5 | 0.767 | 3.282 | 11.43 | -2.15 | -38.3 |
| 5 | 5 | 0.955 | 4.220 | 9.65 | -0.66 | -28.0 |
| 6 | 5 | 0.879 | 3.779 | 10.11 | -1.75 | -38.7 |
| 7 | 6 | 0.898 | 4.003 | 9.41 | -0.65 | -32.1 |
| 8 | 5 | 0.925 | 4.229 | 9.80 | -1.91 | -29.1 |
| 9 | 5 | 0.869 | 3.638 | 10.57 | -1.54 | -28.6 |
| 10 | 6 | 0.954 | 4.050 | 9.20 | -0.09 | -26.0 |

q_4_mismatch is met on the schematic: every sample lies inside 3.2 to 4.8, from 3.282 (sample 4) to 4.591 (sample 1). `python -m gurnard_sizer.samples` on run 7's spec folder (bench ac, figure q_q4, 10 samples) gives a mean of 4.029 and a sigma of 0.375 (9.3 %); run 6 spread from 2.60 to 6.08. The margin is thin at sample 4, 2.6 % over 3.2. Under mismatch the AP flatness leaves ±1 dB in six samples and HP at fo/10 rises above -30 dB in five; their rows hold the corners only, and section 6.1 names the cause.

### 5.4 Tuning range and Q over the codes

benches/tune.sp trims once, then reads fo and Q from the BP response at fo codes 1, 2, 5, 10, 15, 20 and 21 at the Q = 1 code. fo at each code and corner is given in the following table, in MHz.

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 0.489 | 0.498 | 0.488 | 0.490 | 0.506 |
| 2 | 0.974 | 0.994 | 0.973 | 0.979 | 1.008 |
| 5 | 2.442 | 2.491 | 2.433 | 2.462 | 2.517 |
| 10 | 4.916 | 5.004 | 4.891 | 4.976 | 5.045 |
| 15 | 7.481 | 7.588 | 7.439 | 7.604 | 7.639 |
| 20 | 10.02 | 10.12 | 9.96 | 10.21 | 10.18 |
| 21 | 10.53 | 10.62 | 10.46 | 10.73 | 10.69 |

Q at each code and corner is given in the following table.

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 1.020 | 1.020 | 1.060 | 0.994 | 1.058 |
| 2 | 0.999 | 0.999 | 1.036 | 0.975 | 1.033 |
| 5 | 0.973 | 0.974 | 1.003 | 0.955 | 0.998 |
| 10 | 0.958 | 0.957 | 0.980 | 0.945 | 0.976 |
| 15 | 0.945 | 0.941 | 0.961 | 0.934 | 0.958 |
| 20 | 0.942 | 0.936 | 0.953 | 0.934 | 0.950 |
| 21 | 0.942 | 0.935 | 0.952 | 0.935 | 0.948 |

The figures that the rows read are given in the following table.

| figure | limit | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|---|
| fo at code 1, MHz | at most 1.0 | 0.489 | 0.498 | 0.488 | 0.490 | 0.506 |
| fo at code 21, MHz | at least 10.0 | 10.53 | 10.62 | 10.46 | 10.73 | 10.69 |
| largest \|Q - 1\| over the codes, % | at most 15 | 5.8 | 6.5 | 6.0 | 6.6 | 5.8 |

fo_low, fo_high and q_tune are met at every corner. fo at code 21 has the least margin at fast_hot_high, 4.6 %. Q now falls as the code rises at every corner, where in run 6 it rose: the long IS/2 sinks and the longer pb mirror of section 4.10 remove most of the gain cell's weak-inversion error at the low codes (section 4.5).

### 5.5 Supply current

benches/supply.sp trims once, then reads the VDD current in an op at fo code 20 and each Q code. The current includes the stand-in's pin currents and its budget load, which draws the bias cell's 140 uA at tt and scales with Iu (section 7). The currents at each corner are given in the following table, in mA.

| Q code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 0.5 | 0.644 | 0.829 | 0.722 | 0.554 | 0.832 |
| 1 | 0.701 | 0.908 | 0.784 | 0.601 | 0.911 |
| 2 | 0.594 | 0.763 | 0.670 | 0.513 | 0.766 |
| 4 | 0.552 | 0.707 | 0.624 | 0.479 | 0.709 |

The Q = 1 code draws the most at every corner, as the map of section 3.2 intends. idd_10mhz is met at every corner, at most 0.911 mA at fast_hot_low_rcmax against 1 mA. Run 6 read 0.650 to 0.962 mA: the lower trim codes of this release (section 5.1) scale every pin current down, while the cascoded sink diodes and the ap_factor add about 1 uA. The hot corners with wcs passives read 1.30 times tt, where the model gives 1.30 (doc/design.md, section 5.2). The deck then runs the settle .tran at fo code 20 and the Q = 4 code, and P settles at every corner (section 5.11).

### 5.6 Dynamic range

benches/thd.sp trims once, then drives P with a sine at 625 kHz (fo/8) at the 5 MHz and Q = 1 codes, at 0.45, 0.65 and 0.90 of the class-A limit 2·IB1 (section 4.6). Each record is 16 whole periods of the LP current after 4 periods of lead-in. benches/thd.py takes the THD from harmonics 2 to 5 by a DFT over the whole periods, with no window, and interpolates the 1 % point on log-log axes. The same deck integrates the LP output noise from 1 kHz to 2·fo. The figures at each corner are given in the following table.

| figure | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| IB1, uA | 3.88 | 5.27 | 4.13 | 3.19 | 5.27 |
| THD at 0.45 / 0.65 / 0.90 of 2·IB1, % | 0.38 / 0.73 / 1.48 | 0.42 / 0.79 / 1.59 | 0.42 / 0.76 / 1.47 | 0.39 / 0.76 / 1.55 | 0.45 / 0.81 / 1.55 |
| input peak at 1 % THD, uA | 5.82 | 7.64 | 6.13 | 4.71 | 7.62 |
| LP rms at 1 % THD, uA | 4.17 | 5.46 | 4.36 | 3.38 | 5.41 |
| LP noise, 1 kHz to 10 MHz, nA rms | 32.1 | 36.6 | 34.0 | 28.5 | 37.3 |
| dynamic range, dB (limit at least 40, stretch 50) | 42.3 | 43.5 | 42.1 | 41.5 | 43.2 |

dr_lp is met at every corner, with the least margin at slow_cold_rcmin, 1.5 dB; slow_hot, the least in run 6 (41.1 dB), now reads 43.5 dB. The LP noise fell by 15 % at tt and slow_hot against run 6 (37.8 and 42.9 nA), through the longer bias devices of ccccta_loop (section 5.8). The LP output at 1 % THD fell by 16 % at tt (4.94 uA in run 6): the 1 % point moved down to 0.75 of 2·IB1 (0.84 in run 6), and IB1 itself is 7 % lower at trim code 5. The stretch of 50 dB is missed everywhere (section 6.4).

### 5.7 Swing

The swing bench (benches/biquad_swing.sp) drives P at fo/8 at fo codes 1 and 21 and the Q = 1 code, at 0.1, 0.3, 0.9 and 0.98 of 2·IB1 (section 4.6), and reads the highest VCE over every npn13G2 device of the core in each record. benches/biquad_swing.py finds the 1 % THD amplitude at each code with the functions of thd.py and interpolates the highest VCE there. The figures are given in the following table.

| figure | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| input peak at 1 % THD at code 1, uA | 0.648 | 0.872 | 0.745 | 0.511 | 0.919 |
| input peak at 1 % THD at code 21, uA | 10.57 | 12.92 | 10.76 | 8.65 | 12.86 |
| highest VCE at code 1, V | 1.165 | 1.093 | 1.090 | 1.194 | 1.083 |
| highest VCE at code 21, V | 1.233 | 1.164 | 1.165 | 1.258 | 1.153 |

vce_max is met at every corner, with 0.24 V to spare at slow_cold_rcmin.

### 5.8 Noise

benches/noise.sp runs .noise of the LP output at the 5 MHz and Q = 1 codes, and benches/noise.py ranks the devices by their integrated contribution from 1 kHz to 2·fo. No row reads it, so `signoff run` does not run it. The figures below are from `make sim BLOCK=biquad BENCH=noise CORNER=tt,slow_hot` on three netlists: the previous release's (commit 50802d4), this release's as built, and an interim one with the gain cell's pb mirror at 4 um by 4 um fingers. The runs on the two netlists of this release were made without the option rshunt=1e12 of run 7. The integrated LP noise and the five largest contributors, as shares of the output noise power, are given in the following table.

| figure | previous, tt | previous, slow_hot | built, tt | built, slow_hot | pb 4 um by 4 um, tt |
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

The two plots below are drawn by `make plots` (python -m gurnard_sizer.plots) from the raw files that benches/ac.sp writes in the run `make sim BLOCK=biquad BENCH=ac CORNER=tt,slow_hot,fast_hot_high,slow_cold_rcmin,fast_hot_low_rcmax SAMPLES=0` that `make plots` makes, at commit 02d8508; each names its run and commit in its footnote. They are from the previous sizes (k1 = 3, Q set through IB1 and IB3, one fixed snubber) and were not drawn again on the sizes of this release, so they do not match the tables of sections 5.1 and 5.2. They show the magnitude and phase of LP, BP, BR, HP and AP, in A per A of input, at the 5 MHz fo code after the trim search, from 100 kHz to 100 MHz at 50 points a decade. The dashed line marks 5 MHz.

The first plot overlays the four Q codes at tt.

![Five responses at tt, each Q code](biquad-bode-q.svg)

On those sizes the pass-band gains fall as Q rises, as the gain K = IS1/(4·IB1) gives (model datasheet, section 3.3): LP at fo/10 is 1.94, 1.03, 0.53 and 0.31 at the Q = 0.5, 1, 2 and 4 codes. The BR notch falls on the 4.79 MHz point of the sweep at every code, 19 dB to 21 dB deep there; the sweep's steps of 4.7 % do not resolve its depth. HP has a floor below fo, 0.12 of the input at 100 kHz at the Q = 1 code, about the difference of the BR and LP pass-band gains, and a null near 1.5 MHz where that floor cancels the s² term. At the Q = 0.5 code BR and AP peak at 83 MHz, 8 dB and 10 dB above their pass band, and HP there reaches +15 dB; the cause is not studied.

The second plot overlays the five corners at the Q = 1 code.

![Five responses at the Q = 1 code, each corner](biquad-bode-corners.svg)

On those sizes fo from the BP -3 dB points of these sweeps is 4.808 MHz to 5.080 MHz, and Q 0.980 to 1.052, within 0.002 of that release's ac figures. The AP phase crosses -180 degrees at 4.61 MHz to 4.84 MHz.

### 5.11 Settling after the pulse

Every biquad bench but noise.sp sources benches/biquad_settle.ctl last. At each of the bench's code pairs it runs a .tran from the operating point with a 10 nA, 1 ns pulse into P at 10 ns, and reads two figures of V(P): the peak-to-peak swing over the last quarter of the record, which shows a ring whatever value it ends at, and the shift from start to end, which shows a latch to another level. In ac, tune, supply, thd and swing either above 1 mV voids the run. The settle bench, benches/settle.sp, prints both for its own rows, settle_p and settle_shift, each at most 1 mV, and the swing at each pair. The code pairs and records of each bench are given in the following table.

| bench | fo codes | Q codes | record |
|---|---|---|---|
| ac | 10 | 1, 4 and 0.5 (codes 1, 3 and 0) | 400 ns |
| tune | 1 and 21 | 1 | 400 ns |
| supply | 20 | 4 (code 3) | 400 ns |
| thd | 10 | 1 | 400 ns |
| swing | 1 and 21 | 1 | 400 ns |
| settle | 1, 11 and 21 | 0.5, 1 and 4 (codes 0, 1 and 3) | 600 ns |

The worst swing over each bench's pairs in run 7, in V, is given in the following table.

| bench | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| ac | 1.6e-6 | 2.5e-7 | 1.4e-5 | 2.7e-4 | 2.7e-7 |
| tune | 1.0e-5 | 6.4e-6 | 1.4e-5 | 2.7e-5 | 4.3e-6 |
| supply | 1.6e-7 | 1.3e-7 | 2.1e-7 | 1.9e-7 | 1.3e-7 |
| thd | 1.3e-8 | 1.3e-8 | 1.6e-8 | 1.5e-8 | 1.5e-8 |
| swing | 1.0e-5 | 6.4e-6 | 1.4e-5 | 2.7e-5 | 4.3e-6 |
| settle (row settle_p) | 2.9e-5 | 2.3e-5 | 3.3e-5 | 3.0e-4 | 2.7e-5 |

The worst shift over each bench's pairs, in V, is given in the following table.

| bench | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| ac | 9.8e-8 | 4.8e-8 | 4.0e-6 | 1.4e-4 | 7.0e-8 |
| tune and swing | 4.0e-6 | 2.5e-6 | 5.3e-6 | 7.2e-6 | 1.9e-7 |
| supply | 6.0e-8 | 5.1e-8 | 7.7e-8 | 7.2e-8 | 3.5e-8 |
| thd | 7.0e-9 | 5.6e-9 | 5.9e-9 | 7.0e-9 | 4.4e-9 |
| settle (row settle_shift) | 2.5e-7 | 1.3e-6 | 5.4e-6 | 1.5e-4 | 1.2e-5 |

P settles in every bench at every corner, and settle_p and settle_shift are met at every corner. The largest figure, 0.30 mV, is at slow_cold_rcmin, 30 % of the limit; run 6 read 1.8e-5 V at most. The offset bench's settle check, at fo code 10 and the Q = 1 code, passed at each of its 30 samples.

The settle bench's swing at each pair in run 7, in V, is given in the following table.

| fo code, Q code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1, 0 | 2.9e-5 | 2.3e-5 | 3.3e-5 | 8.6e-5 | 2.7e-5 |
| 1, 1 | 4.3e-6 | 2.2e-6 | 7.3e-6 | 1.6e-5 | 9.9e-7 |
| 1, 3 | 3.0e-6 | 1.5e-6 | 5.2e-6 | 1.1e-5 | 6.1e-7 |
| 11, 0 | 1.4e-7 | 3.5e-9 | 2.2e-6 | 3.0e-4 | 2.9e-10 |
| 11, 1 | 1.3e-9 | 9.6e-10 | 1.7e-9 | 1.2e-9 | 7.8e-10 |
| 11, 3 | 1.7e-7 | 1.6e-7 | 2.0e-7 | 2.1e-7 | 1.6e-7 |
| 21, 0 | 1.1e-10 | 2.8e-11 | 4.3e-9 | 1.0e-4 | 2.1e-11 |
| 21, 1 | 4.7e-11 | 5.3e-11 | 9.9e-12 | 1.1e-10 | 6.1e-11 |
| 21, 3 | 5.6e-8 | 4.9e-8 | 7.0e-8 | 7.6e-8 | 4.7e-8 |

Two kinds of pair lead. At fo code 1 the filter's own response to the pulse decays with a time constant of 2·Q/ω0, about 0.3 us at the Q = 0.5 code, so 450 ns after the pulse it has not yet died away; it rose about fivefold against run 6 at every corner. At slow_cold_rcmin the Q = 0.5 code at fo codes 11 and 21 reads 0.30 mV and 0.10 mV: the loop through P, least damped at the Q = 0.5 code, rings on the switched branch there (section 4.2), and the switched branch was not changed in this release. The damping of every Q code is the next issue's.

### 5.12 Settle grid

benches/settle_grid.sp is benches/settle.sp over every fo code 1 to 21 and Q code 0 to 3, 84 pairs at each corner, with the same 600 ns record and the swing over its last quarter. No row reads it, so `signoff run` leaves it out. `make settle-grid` runs it at the five corners through `make sim`, into a build folder of its own (biquad.sim.settle_grid), then prints the swing of every pair, the worst pair at each corner and the pairs above 1 uV through python -m gurnard_sizer.settle_grid. The tables below are from one `make settle-grid` on the sizes of run 6, which took 28 minutes of wall time on 8 cores beside other runs. The grid was not run again on the sizes of this release; the short list of settle.sp at run 7 is in section 5.11, and it shows the Q = 0.5 code on the switched branch ringing at slow_cold_rcmin, which the grid of run 6 did not.

A first run of the grid lost its tt run after 82 of the 84 pairs: the kernel ended ngspice for want of memory, as the run held every record, 5 GB by then. benches/biquad_settle.ctl now drops each pair's record once its figures are read, and the run above is whole.

The swing of V(P) at each pair, in V, is given in the following four tables, one for each Q code.

At the Q = 0.5 code (Q code 0):

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 5.5e-6 | 2.0e-6 | 1.6e-5 | 1.8e-5 | 1.3e-6 |
| 2 | 3.4e-7 | 3.2e-7 | 1.9e-6 | 2.9e-6 | 3.4e-7 |
| 3 | 2.3e-7 | 2.2e-7 | 3.4e-7 | 6.1e-7 | 2.1e-7 |
| 4 | 1.1e-7 | 9.4e-8 | 1.4e-7 | 2.0e-7 | 8.8e-8 |
| 5 | 4.4e-8 | 3.5e-8 | 4.1e-8 | 6.9e-8 | 3.2e-8 |
| 6 | 1.7e-8 | 1.2e-8 | 1.6e-8 | 2.2e-8 | 1.1e-8 |
| 7 | 6.8e-9 | 3.7e-9 | 5.9e-9 | 7.6e-9 | 3.1e-9 |
| 8 | 2.4e-9 | 8.3e-10 | 1.5e-9 | 3.1e-9 | 8.9e-10 |
| 9 | 9.8e-10 | 2.4e-10 | 6.4e-10 | 9.9e-10 | 2.7e-10 |
| 10 | 2.0e-10 | 1.7e-10 | 4.1e-10 | 1.8e-10 | 2.3e-11 |
| 11 | 1.5e-10 | 2.3e-11 | 2.3e-10 | 5.4e-11 | 1.8e-10 |
| 12 | 3.2e-11 | 9.5e-12 | 2.4e-11 | 4.1e-11 | 9.8e-12 |
| 13 | 1.4e-11 | 1.2e-11 | 2.5e-12 | 2.0e-11 | 1.5e-11 |
| 14 | 7.9e-11 | 1.0e-11 | 5.0e-12 | 1.1e-11 | 1.7e-11 |
| 15 | 1.3e-11 | 7.1e-12 | 2.9e-11 | 1.7e-11 | 1.1e-11 |
| 16 | 1.3e-11 | 5.9e-11 | 1.5e-12 | 1.4e-11 | 1.5e-11 |
| 17 | 1.5e-11 | 7.1e-12 | 1.9e-12 | 1.2e-11 | 8.0e-12 |
| 18 | 1.7e-11 | 1.3e-11 | 1.4e-12 | 1.9e-11 | 1.2e-10 |
| 19 | 8.4e-12 | 6.2e-12 | 1.3e-12 | 1.3e-11 | 8.6e-12 |
| 20 | 1.2e-11 | 7.5e-12 | 6.5e-11 | 1.3e-10 | 8.7e-12 |
| 21 | 1.6e-11 | 9.6e-11 | 3.1e-12 | 1.4e-11 | 1.1e-11 |

At the Q = 1 code (Q code 1):

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 3.6e-7 | 3.1e-7 | 6.6e-7 | 7.0e-7 | 2.9e-7 |
| 2 | 2.5e-7 | 2.4e-7 | 2.9e-7 | 2.9e-7 | 2.6e-7 |
| 3 | 2.6e-7 | 2.5e-7 | 2.8e-7 | 2.8e-7 | 2.3e-7 |
| 4 | 4.8e-8 | 5.2e-8 | 6.4e-8 | 6.0e-8 | 5.9e-8 |
| 5 | 9.1e-8 | 9.3e-8 | 1.0e-7 | 9.8e-8 | 8.5e-8 |
| 6 | 2.6e-8 | 2.6e-8 | 2.5e-8 | 2.5e-8 | 1.9e-8 |
| 7 | 2.0e-8 | 2.2e-8 | 2.4e-8 | 2.3e-8 | 2.2e-8 |
| 8 | 1.2e-8 | 1.3e-8 | 1.3e-8 | 1.2e-8 | 1.1e-8 |
| 9 | 3.5e-9 | 4.4e-9 | 4.6e-9 | 3.8e-9 | 4.3e-9 |
| 10 | 3.7e-9 | 4.3e-9 | 4.4e-9 | 3.6e-9 | 3.8e-9 |
| 11 | 1.3e-9 | 1.6e-9 | 1.3e-9 | 1.2e-9 | 1.1e-9 |
| 12 | 5.6e-10 | 9.3e-10 | 8.3e-10 | 6.7e-10 | 8.0e-10 |
| 13 | 6.6e-10 | 7.5e-10 | 3.9e-10 | 5.9e-10 | 6.1e-10 |
| 14 | 9.9e-11 | 2.8e-10 | 2.8e-10 | 8.6e-11 | 2.4e-10 |
| 15 | 1.9e-10 | 1.2e-10 | 2.6e-10 | 2.1e-10 | 1.6e-10 |
| 16 | 8.1e-11 | 2.2e-10 | 1.8e-11 | 4.2e-11 | 1.1e-10 |
| 17 | 2.0e-11 | 2.0e-11 | 3.1e-11 | 2.5e-11 | 4.2e-11 |
| 18 | 2.4e-11 | 6.5e-11 | 9.1e-12 | 1.0e-10 | 2.2e-11 |
| 19 | 1.3e-11 | 2.2e-11 | 4.2e-11 | 3.0e-11 | 2.6e-11 |
| 20 | 1.3e-11 | 1.9e-11 | 3.8e-12 | 1.3e-11 | 2.8e-11 |
| 21 | 1.1e-11 | 1.4e-11 | 3.4e-12 | 8.9e-12 | 1.8e-11 |

At the Q = 2 code (Q code 2):

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 3.2e-7 | 2.8e-7 | 6.1e-7 | 6.6e-7 | 2.7e-7 |
| 2 | 1.6e-7 | 1.5e-7 | 2.0e-7 | 1.9e-7 | 1.8e-7 |
| 3 | 4.0e-7 | 3.8e-7 | 4.4e-7 | 4.5e-7 | 3.6e-7 |
| 4 | 1.3e-7 | 1.3e-7 | 1.7e-7 | 1.7e-7 | 1.5e-7 |
| 5 | 3.0e-7 | 2.9e-7 | 3.3e-7 | 3.4e-7 | 2.6e-7 |
| 6 | 9.3e-8 | 9.2e-8 | 1.2e-7 | 1.2e-7 | 1.1e-7 |
| 7 | 1.7e-7 | 1.7e-7 | 1.9e-7 | 2.0e-7 | 1.5e-7 |
| 8 | 8.8e-8 | 8.4e-8 | 8.7e-8 | 8.9e-8 | 6.5e-8 |
| 9 | 8.5e-8 | 8.3e-8 | 9.8e-8 | 1.0e-7 | 8.0e-8 |
| 10 | 6.7e-8 | 6.6e-8 | 7.0e-8 | 7.1e-8 | 5.3e-8 |
| 11 | 4.2e-8 | 4.2e-8 | 4.9e-8 | 5.1e-8 | 4.0e-8 |
| 12 | 4.2e-8 | 4.2e-8 | 4.6e-8 | 4.7e-8 | 3.6e-8 |
| 13 | 2.2e-8 | 2.1e-8 | 2.5e-8 | 2.6e-8 | 2.0e-8 |
| 14 | 2.2e-8 | 2.2e-8 | 2.6e-8 | 2.7e-8 | 2.0e-8 |
| 15 | 1.5e-8 | 1.6e-8 | 1.6e-8 | 1.5e-8 | 1.1e-8 |
| 16 | 1.1e-8 | 1.2e-8 | 1.3e-8 | 1.4e-8 | 1.0e-8 |
| 17 | 1.1e-8 | 1.1e-8 | 1.2e-8 | 1.1e-8 | 8.5e-9 |
| 18 | 5.6e-9 | 5.9e-9 | 6.8e-9 | 7.5e-9 | 5.2e-9 |
| 19 | 6.1e-9 | 6.0e-9 | 6.9e-9 | 7.4e-9 | 5.3e-9 |
| 20 | 3.8e-9 | 4.8e-9 | 4.0e-9 | 4.2e-9 | 2.8e-9 |
| 21 | 3.2e-9 | 3.1e-9 | 3.6e-9 | 4.2e-9 | 2.8e-9 |

At the Q = 4 code (Q code 3):

| fo code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 1 | 2.4e-7 | 2.1e-7 | 5.1e-7 | 6.2e-7 | 2.1e-7 |
| 2 | 8.3e-8 | 8.0e-8 | 1.1e-7 | 1.0e-7 | 1.0e-7 |
| 3 | 4.0e-7 | 3.8e-7 | 4.5e-7 | 4.6e-7 | 3.7e-7 |
| 4 | 1.3e-7 | 1.2e-7 | 1.7e-7 | 1.6e-7 | 1.6e-7 |
| 5 | 4.0e-7 | 3.7e-7 | 4.4e-7 | 4.5e-7 | 3.5e-7 |
| 6 | 1.4e-7 | 1.4e-7 | 1.9e-7 | 1.8e-7 | 1.7e-7 |
| 7 | 3.0e-7 | 2.9e-7 | 3.4e-7 | 3.5e-7 | 2.8e-7 |
| 8 | 1.8e-7 | 1.7e-7 | 1.8e-7 | 1.9e-7 | 1.5e-7 |
| 9 | 2.1e-7 | 2.0e-7 | 2.4e-7 | 2.5e-7 | 1.9e-7 |
| 10 | 1.8e-7 | 1.7e-7 | 1.9e-7 | 1.9e-7 | 1.4e-7 |
| 11 | 1.5e-7 | 1.4e-7 | 1.7e-7 | 1.8e-7 | 1.3e-7 |
| 12 | 1.5e-7 | 1.4e-7 | 1.6e-7 | 1.7e-7 | 1.2e-7 |
| 13 | 1.0e-7 | 9.9e-8 | 1.2e-7 | 1.3e-7 | 9.2e-8 |
| 14 | 1.1e-7 | 1.0e-7 | 1.2e-7 | 1.3e-7 | 9.4e-8 |
| 15 | 8.0e-8 | 8.1e-8 | 8.6e-8 | 9.6e-8 | 6.5e-8 |
| 16 | 7.6e-8 | 7.2e-8 | 8.8e-8 | 9.8e-8 | 6.6e-8 |
| 17 | 7.4e-8 | 7.1e-8 | 8.0e-8 | 8.4e-8 | 5.7e-8 |
| 18 | 5.5e-8 | 5.1e-8 | 6.4e-8 | 7.3e-8 | 4.7e-8 |
| 19 | 5.7e-8 | 5.3e-8 | 6.5e-8 | 7.3e-8 | 4.7e-8 |
| 20 | 4.0e-8 | 4.3e-8 | 4.6e-8 | 5.5e-8 | 3.3e-8 |
| 21 | 4.1e-8 | 3.8e-8 | 4.8e-8 | 5.7e-8 | 3.4e-8 |

The worst pair at each corner is given in the following table.

| corner | fo code | Q code | swing, V |
|---|---|---|---|
| tt | 1 | 0 | 5.5e-6 |
| slow_hot | 1 | 0 | 2.0e-6 |
| fast_hot_high | 1 | 0 | 1.6e-5 |
| slow_cold_rcmin | 1 | 0 | 1.8e-5 |
| fast_hot_low_rcmax | 1 | 0 | 1.3e-6 |

Two pairs read above 1 uV at any corner, as the following table gives; none comes near the 1 mV of row settle_p.

| fo code | Q code | largest swing, V | at |
|---|---|---|---|
| 1 | 0 | 1.8e-5 | slow_cold_rcmin |
| 2 | 0 | 2.9e-6 | slow_cold_rcmin |

The swing falls, broadly, as the fo code rises: the low codes are slowest, since the filter's own response to the pulse decays with a time constant of 2·Q/ω0, about 0.3 us at fo code 1 and the Q = 0.5 code. No pair rings: from fo code 11 up, on the switched snubber branch, where the loop through P is fastest, the largest swing is 1.8e-7 V, at the Q = 4 code. CI's short list in benches/settle.sp holds fo codes 1, 11 and 21 at the Q = 0.5, 1 and 4 codes: the grid's worst pair at every corner, the code where DAMP closes the second branch, and the fastest loop.

### 5.13 LP output offset

benches/offset.sp trims once, then reads the DC current out of ILP in an op with no input, at the 5 MHz and Q = 1 codes, and runs the settle .tran at the same codes. Signoff runs it at the 30 seeded mismatch samples at tt of the stretch row offset_3sigma. The figures below are from run 7, read by `python -m gurnard_sizer.samples` on run 7's spec folder (bench offset, figure lp_offset_a, 30 samples), which gives the same two 3-sigma bounds as signoff's table to five digits. The spread is given in the following table, in uA.

| figure | value |
|---|---|
| least sample | -2.189 |
| greatest sample | 4.330 |
| mean | 0.670 |
| sigma (n - 1) | 1.513 |
| mean - 3 sigma | -3.869 |
| mean + 3 sigma | 5.210 |
| 3-sigma reading | 5.210 |

offset_3sigma is missed: 5.21 uA against 0.5 uA, more than ten times (section 6.6). The trim kept code 5 at 17 samples, 6 at 12 and 7 at one. An op of the nominal core at tt and trim code 7, with no mismatch (a study run), read 0.74 uA out of ILP, against 0.52 uA on run 6's sizes.

## 6 Misses and their causes

### 6.1 Q under mismatch

q_4_mismatch is met on the schematic in run 7, 3.28 to 4.59 over the ten samples (section 5.3), where run 6 spread from 2.60 to 6.08. Section 4.10 gives the groups of devices that set the spread and the steps that brought it in. The margin is thin: sample 4 reads 3.28, 2.6 % over the bound, and the sigma of 9.3 % over the ten samples is above the 6.7 % that the design budgets (doc/design.md, section 4.1). The ccccta_loop mirrors (4.6 % alone) and the npn13G2 devices (5.1 % alone) are the largest parts left. The bias cell's share (doc/design.md, section 4.2) adds to it once the cell joins the top.

The same samples move the AP flatness from -2.15 dB to +1.70 dB and HP at fo/10 from -38.7 dB to -26.0 dB, since the all-pass condition and the match of the BR and LP paths hold through the same ratios. Rows ap_flat and hp_stop hold the corners only, and no row reads them under mismatch.

### 6.2 AP crossing and BR notch

fo_ap_bp and br_notch are missed at every corner: the AP crossing lies 8.78 % to 10.51 % under fo, against 5 %, and BR at fo is 11.2 dB to 13.0 dB under its pass band, against 30 dB (sections 5.1 and 5.2). Both are the same excess phase. A lag in the input path leaves the BR notch at the true pole frequency but lifts the fo that the BP band reads, so BR at that fo sits on the notch's flank, and the AP phase crosses -180 degrees at the true pole frequency too (section 4.1). On run 6's netlist a study run at tt put BR's deepest point at 4.72 MHz and the AP crossing at 4.76 MHz, against a BP fo of 4.96 MHz; run 7 does not read BR's deepest point.

Three attempts are recorded in section 4, each a study run at tt, fast_hot_high and slow_cold_rcmin. The 16 instances with the 0.21 pF snubber gave an AP crossing of 6.15 % to 7.29 % and BR at fo of -14.8 dB to -17.2 dB, but P rang (section 4.2). The DC references grown and the signal mirrors kept small, with 0.4 pF, gave 6.93 % to 8.17 %, with q_4_mismatch missed (step 1 of section 4.10). The built core gives 8.78 % to 10.51 % in run 7. Each 0.1 pF on the snubber moves the crossing by about 0.5 % of fo, and each growth step of the signal mirrors by 1 % to 3 %. Analysis: with the loop through P ringing at 40 to 90 MHz on the 16 instances, any snubber that settles it loads P at 5 MHz, and q_4_mismatch needs mirrors whose poles sit near 200 MHz. Holding 5 % needs the input path's lag cut to under half, which on this topology means more current in the X loop of ccccta_in, beyond the supply budget, or a faster gain cell. Both rows stay listed in signoff/pending with their figures.

### 6.3 Gain-cell linearity

tests/test_gain_cell.py sweeps Ix of ccccta_in from -90 % to +90 % of its class-A limit 2·IB at the 5 MHz and Q = 1 codes. On the cell as built the bench's first operating point fails (section 4.4), so the linearity case and the six other cases that read the bench are expected failures, listed as tests:gain_cell_operating_point. On a copy with each gain-cell position merged into one four-emitter device and every MOS size as built, the output leaves its tangent at Ix = 0 by 0.60 % at -90 %, 0.50 % at -80 % and -0.42 % at +90 %, against 1 %; the small-signal gain is 0.971 against IS/(4·IB) = 1.001. On run 6's sizes it left it by 1.37 %. These figures are from a run of the test's bench on the merged copy (tests/test_gain_cell.py::test_merged_copy_linearity).

### 6.4 Dynamic range (stretch)

The stretch row dr_lp_stretch is missed at every corner: 41.5 dB at slow_cold_rcmin to 43.5 dB at slow_hot against 50 dB (section 5.6). A class-A core at 10 pF is bounded near C·VT/q, and the stretch needs class-AB X stages and output copies (doc/design.md, section 5.4).

### 6.5 Fault C1 halved

The fault c1_halved (C1 drawn with 10 of its 20 units) is not caught in run 7. Under it, Q at the Q = 1 code reads 0.595 at tt, past its row, but P rings at the Q = 0.5 code, 44 mV peak to peak at the end of the ac bench's record, and the bench voids the run before any row judges it, at all five corners. The settle guard stays: a run with a ringing P must not pass. The fault is listed as biquad:faults:c1_halved in signoff/pending. The same fault was caught on run 6's sizes, where the loop through P was damped further from its edge.

### 6.6 LP output offset (stretch)

The stretch row offset_3sigma is missed: 5.21 uA against 0.5 uA over the 30 samples (section 5.13). LP carries every DC imbalance that meets at B, and the largest are the standing IS/2 currents of the gain cell (8 uA at this code), whose +O and -O copies cancel only through two mirrors each; the sigma of 1.5 uA is 19 % of one IS/2. No part of this release was sized for the offset.

### 6.7 Rows met in this release

Three rows that run 6 missed or that are new are met in run 7: q_4_mismatch (section 6.1), hp_stop and ap_flat (sections 4.8, 4.9 and 5.2). dr_lp holds with 1.5 dB to spare at its least corner, slow_cold_rcmin, where run 6 had 1.1 dB at slow_hot. Every row that run 6 met is met again but fo_ap_bp (section 6.2).

## 7 Bench bias stand-in

benches/biquad_bias.inc stands for the bias cell in the benches only (doc/design.md, section 6.3). It is rendered from sizes/biquad.toml and templates/biquad_bias.inc.j2. An ideal PTAT voltage across a real rppd of 2 um by 20 um gives Iu, which then follows the corner's temperature and rppd as the bias cell's will. AGND is an ideal 1.1 V source. The parts of the stand-in are listed below.

- Code map. Ideal sources copy Iu to each bias pin with the code map of section 3.2: each Q code runs at q_set, its Q times its factor; IS1 and IS3 divide by max(q_set, 1), IB1 multiplies by min(q_set, 1), and IB3 keeps the all-pass condition times ap_factor (section 4.9). Every pin current is times the trim, 0.775 + 0.036·code over codes 0 to 15.
- Budget load. BBUDGET draws bias_budget = 140 uA × i(VUNIT)/Iu from VDD, 140 uA at res_typ and 27 C, sensed by VSBUDGET. It stands for the bias cell's own draw, so the supply bench reads what the block will draw.
- VREP. Diode-connected replicas at 2·IB2 set the cascode gates VCASC, VCASN and VCASP. They draw from VREP, an ideal source outside the VDD current, since the budget load stands for them.
- DAMP driver. VDAMP drives the DAMP pin to VDD at fo codes 11 and up and to 0 V below, as the bias cell's decode of the fo code will.

Every row measured with the stand-in stays in signoff/pending until the bias cell replaces it.

Every biquad bench first searches the trim at 27 C and 3.3 V at the 5 MHz and Q = 1 codes, through the shared benches/biquad_trim.inc. Four steps of successive approximation over codes 1 to 15, and a fifth step that tries code 0 only when every step read fo above 5 MHz, keep the code whose fo lies closest to 5 MHz. The bench then returns to the corner's temperature and supply for every figure. Every bench that a row reads (ac, tune, supply, thd, swing and settle) also runs a .tran from an operating point after a 10 nA, 1 ns pulse into P at its own code pairs (section 5.11). In ac, tune, supply, thd and swing, P moving by more than 1 mV voids the run; the settle bench prints its figures for its own rows. noise.sp, which no row reads, has no such check: its contributors are only valid at a code where ac.sp shows P settled, as at the 5 MHz and Q = 1 codes that it runs.

## 8 Checks of the benches

tests/test_ac_bench.py runs the ac bench's measurement on the model's controlled-source macromodel of known fo and Q: fo and Q read within 1 %, two stand-ins of unequal Q in both orders, a stand-in just past each limit, and an AP output of the wrong sense. A ring forced on P of the stand-in at 2 mV peak to peak, ending at its start value, fails the settle check; rings of 1.02 mV and 0.98 mV fall just past and just inside it, a larger ring at the Q = 4 code or at the other codes is the one kept, in both orders, and a DC step into P that shifts P by 1.02 mV and 0.98 mV does the same for the shift. tests/test_settle.py holds that each biquad deck sources the one settle script at its own code pairs and the one fo and Q script (benches/biquad_fo_q.ctl), and that the 2 mV ring fails ac.sp, tune.sp, supply.sp and thd.sp. It also holds Re V(P)/I(IIN) to +Rx1 (doc/design_review.rst, finding 1). tests/test_biquad_bench_inputs.py holds that every biquad bench fails on a missing or truncated netlist.

The same file holds the three figures of this release on the stand-in. With the +O1 copies (BR, HP and AP) at 1.25 and at 0.8 of the -O1 copy into B, BR above and below LP, hp_stop_db reads the model's HP within 0.1 dB and 20·log10 of the relative HP floor within 0.5 dB; a mismatch that puts the model 0.3 dB past and 0.3 dB inside -30 dB fails and passes the row. A loss at B fills the BR notch to x/(x + gm1·Rx1) of its pass band by hand, x the loss times Rx2: br_notch_db reads that within 0.1 dB, 0.3 dB past and inside -30 dB. With IB3 off the all-pass condition by 15 % each way, ap_flat_db reads the model's AP within 0.1 dB, and 0.3 dB past and inside each of ±1 dB. A stand-in without loss reads hp_stop_db at -40 dB, the ideal HP at fo/10, and a notch deeper than -60 dB.

tests/test_samples.py holds the samples reader of section 5.13 and the offset bench. Five known offsets give their mean, sample sigma and 3-sigma bounds exactly; the reading is the bound of larger magnitude, for a positive and a negative mean; the least and greatest at the two ends, in both orders, give the same figures. A missing sample, a sample without the figure, a garbled value, a logged error and a single sample each fail with one line. offset.sp on the stand-in reads a known LP offset out of and into the core within 1 %.

tests/test_biquad_hand.py holds fo_untrimmed_hz at tt to its hand value within 20 %. ac.sp reads that figure at the middle trim code 6, a factor of 0.991, where the law of section 3.2 gives 4.957 MHz by hand. The bench gave 5.105 MHz at tt in run 7, 3.0 % high (4.789 MHz in run 6). The same test shows that a factor of 2 in C falls outside the window.

The other benches are held to the same stand-in (tests/cases/standin/biquad.spice), whose optional parameters make fo follow the code, add a VDD load, a square term in LP, a resistor's noise, the step into P and a ring on P. The tests are listed in the following table.

| bench | test file | cases |
|---|---|---|
| tune | tests/test_tune_bench.py | fo and Q at each code within 1 %; the worst code in both orders; q_dev_pct, fo_low and fo_high just past and just inside their limits; the trim search returning code 0 and code 15 on stand-ins that need each end |
| supply | tests/test_supply_bench.py | each Q code's current against the stand-in's load, the budget load included; the highest in both orders; just past and inside 1 mA |
| thd | tests/test_thd_bench.py | THD of records of known HD2 and HD3 within 0.1 % absolute; the 1 % point with the amplitudes in both orders; broken periods, a missing file and a garbled line refused; the stand-in's square term against its hand HD2 |
| noise | tests/test_noise_bench.py | integrated noise of a resistor against 4kT/R over the band within 10 %; the ranking; a missing or garbled input |
| swing | tests/test_swing_bench.py | VCE at the 1 % point of synthetic records, four a code as the deck writes them (0.1, 0.3, 0.9 and 0.98 of 2·IB1); the highest over codes in both orders; a missing record or figure, a garbled line, broken periods and no bracket refused |
| settle | tests/test_settle.py | settle.sp's options set before the source line; settle_grid.sp equal to settle.sp but for its two list lines; the bench and row settle_p in signoff/biquad.toml; every pair of the short list read once on a stand-in without a ring; the peaks read within 450 ns to 600 ns; a 2 mV ring printed, not voided, and failing row settle_p; rings 2 % past and inside 1 mV; rings at two pairs of unequal size, the larger kept in both orders |
| settle grid | tests/test_settle_grid.py | the grid's tables from synthetic logs; a missing pair, corner or log, a garbled value, a pair printed twice or outside the grid, a log with an ngspice error and an empty corner name refused with one line; the worst pair in both orders and on a tie; the short-list candidates just past and just inside 1 uV |
| post scripts | tests/test_post.py | the run protocol that thd.py, noise.py and biquad_swing.py share in benches/post.py: two folders refused with exit 2; no folder, and an empty one, exit 1 with one line of reason |

The tune, supply, thd and noise test files also run their bench once on netlist/biquad.spice at tt.

tests/test_code_map.py holds the stand-in to the model's code map. Its pin currents equal model.code_currents within 1e-5 at fo codes 1, 10 and 21 and each Q code, and give the code's Q and the all-pass condition by the model's ideal law at the 5 MHz code. The budget load reads 140 uA at res_typ and 27 C at every code, and the model's pin currents at fo code 20 and the Q = 1 code, with the budget, sum to their hand value, 238.6 uA. DAMP is low at fo codes 1 and 10 and high at 11, 15 and 21; in an op of netlist/biquad.spice at tt the switch XMSW is off at fo code 10 (gate under 0.3 V, conductance under 1 nS) and on at code 11.

tests/test_netlist.py holds the current cuts: the sink diodes of ccccta_in and ccccta_bp at half their copies' width and the same length, the PMOS IB diode at its copy's width, the reference cell's diodes equal to their copies, and the refusals of a sizes file with a sink ratio of 3 or 2.0, an unknown ratio, or fingers that cannot take the ratio.
