# design: biquad core, its cells, codes and budgets

## 1 Description

This document gives the design of the biquad core and its cells as the datasheets use it: the node map, the codes and their currents, the trim, the cells, the budgets, the bench bias stand-in and the review findings. The biquad is the current-mode universal biquad of the reference paper "Universal Current-Controlled Current-Mode Biquad Filter Employing MO-CCCCTAs and Grounded Capacitors" (section 2), built from three MO-CCCCTAs, two grounded 10 pF capacitors and a bias cell that sets every current from digital codes.

Each section first states the design, then what is built in this release. Where the build differs from the design, both are given. Section 8 lists the differences in one table. The figures measured on the core are in the biquad datasheet (doc/biquad.md), and the review rows with their tests are in doc/design_review.rst.

## 2 Node map

The paper's figures are not in its text, so the connection was worked out from its equations (3) to (7) and (15) to (19) by nodal analysis. With this map the denominator and the LP, HP and BR numerators equal the paper's non-ideal equations term by term. BP and AP carry one factor more, α2, because the band-pass current is a copy of Z2 (model datasheet, doc/model.md, section 3.3).

The four nodes and analog ground are listed in the following table. A "-" before a terminal marks an inverted copy.

| node | capacitor | terminals |
|---|---|---|
| P, the input | none (parasitic CP only) | Iin, Y1, -Z1 (sensed by gm1), damping copy of Z2 |
| B | C1 | -O1, -O2, Y2 |
| A | C2 | Z2, the main copy (sensed by gm2) |
| N3 | none | X3, Z3 (sensed by gm3), band-pass copy of Z2 |
| AGND | none | X1, X2, Y3 |

The outputs are further copies, listed in the following table. Each is counted positive out of the core into a load at AGND.

| output | copies |
|---|---|
| LP | -O2 |
| BP | -O3 |
| BR | +O1 |
| HP | +O1 and +O2 |
| AP | +O1 and +O3 |

CCCCTA1 is a transimpedance input stage: V(P) = Rx1·(Iin + V(B)/Rx2), and its outputs carry the current gain gm1·Rx1 = IS1/(4·IB1). CCCCTA2 closes the lossless loop of two integrators, B to A and back. CCCCTA3 has X3 joined to Z3 at N3, which gives the band-pass gain gm3·Rx3/2.

The all-pass condition is IS3·IB1 = 2·IS1·IB3. When it holds, AP is HP plus BP minus LP, and every output has the positive gain gm1·Rx1 in its pass band.

Z1 is inverted at P so that P shows +Rx1. With a non-inverted copy P shows -Rx1, and any capacitance on P puts a real pole in the right half plane. The block then latches in .tran while .ac still looks right, so every bench that starts from an operating point also runs a short .tran from it (section 6.1).

## 3 Codes and currents

### 3.1 fo code and Q code

Every current scales from one PTAT unit current Iu = 0.8126 uA × T/300.15 K. Since the currents and VT both follow T, fo does not depend on temperature. The fo code N (5 bits) multiplies Iu, and with C1 = C2 = 10 pF at 27 C, sqrt(IS2·IB2) = N·Iu gives fo = N × 0.5 MHz: 1.625 uA of sqrt(IS2·IB2) for each MHz. Code 10 is the 5 MHz code and code 20 the 10 MHz code. Code 0 carries no bias and is not a tuning code.

The tuning range is read at codes 1 and 21, 0.5 and 10.5 MHz nominal. At codes 2 and 20 both ends would sit exactly on their limits, and any series resistance in the X2 path (the emitter resistance and the AGND impedance) keeps fo(20)/fo(2) under 10, so no trim code could pass both rows (review finding 3, section 7.1).

The Q code (2 bits) selects Q of 0.5, 1, 2 or 4, and every code keeps the all-pass condition.

### 3.2 Currents of a code

The currents are set by the sizing variables r2 = IS2/IB2, k1 and k3. With C1 = C2, Q = (2·IB1/IS1)·sqrt(r2). Each Q code runs at qs = fQ·Q, its Q times a factor fQ given below. Below Q = 1 the code shares qs between the X bias and the transconductor bias by two exponents, e1 for the input cell and e3 for the band-pass cell. The laws as built are given in the following table, each times the trim factor of section 3.3.

| current | law as built |
|---|---|
| IB2 | N·Iu/sqrt(r2) |
| IS2 | N·Iu·sqrt(r2) |
| IS1 | k1·N·Iu/(max(qs, 1)·min(qs, 1)^(1 - e1)) |
| IB1 | min(qs, 1)^e1·k1·N·Iu/(2·sqrt(r2)) |
| IS3 | k3·N·Iu/(max(qs, 1)·min(qs, 1)^(1 - e3)) |
| IB3 | fAP·IS3·IB1/(2·IS1), which goes as min(qs, 1)^e3 |

The build runs r2 = 4.05, k1 = 1.81, k3 = 0.89 and e1 = e3 = 0.35 (sizes/biquad.toml, section [codes]). Above Q = 1 the code lowers IS1 and IS3 and holds IB1 and IB3 at their Q = 1 values, as the core review's finding S1 asks. Below Q = 1 it lowers IB1 and IB3 as qs^0.35 and raises IS1 and IS3 as qs^-0.65: at the Q = 0.5 code IB1 and IB3 run at 0.81 of their Q = 1 values and IS1 and IS3 at 1.49 times theirs at fo codes 1 to 10, and 0.78 and 1.60 times from fo code 11, with the factors given below. IB3 keeps the all-pass condition at every code, times the factor fAP = 1.13 (ap_factor in sizes/biquad.toml), which takes out the lift of AP at fo that excess phase gives (doc/biquad.md, section 4.9).

The exponents hold Rx1 = VT/(2·IB1) near its Q = 1 value at the Q = 0.5 code. Every capacitance on P, the damper's snubbers above all, lags the input path by about its product with Rx1, and the BP band of the Q = 0.5 code reaches 2.4·fo. With IB1 and IB3 lowered alone (e1 = e3 = 1), Rx1 doubled at that code, and Q there rose with the fo code to 1.46 to 1.98 times 0.5 at fo code 21, with the damper's second snubber on (the tune bench at the five corners on run 9's sizes, before this map). The exponents cost supply at the Q = 0.5 code, which now draws the most (section 5.2); the design leaves no further room for them.

This map replaces the first choice of review finding 4 above Q = 1. That map set Q through IB1 and IB3 at every code, so the Q = 4 code raised them fourfold, and at fo code 20 ccccta_in carried IB1 = 45 uA with k1 = 3. Both maps give the same Q and pass-band gain, since Q goes as IB1/IS1. The map as built gives a slower input path at the high Q codes, because Rx1 no longer falls there. k1 near 2 in place of 3 runs ccccta_in at two thirds of the current and leaves the bias cell its share of the supply budget (section 5.2).

The factor fQ holds each code's Q against the excess phase that lifts it. The excess phase grows with the fo code: the MOS mirror poles rise only about as the square root of their current while fo rises with it, and from fo code 11 the damper's second snubber adds its own lag (section 4.5). Each code therefore has two factors, one at fo codes 1 to 10 and one from fo code 11, where DAMP is high (q_factors and q_factors_high in sizes/biquad.toml). They are given in the following table.

| Q code | fQ at fo codes 1 to 10 | fQ from fo code 11 |
|---|---|---|
| 0.5 | 1.087 | 0.973 |
| 1 | 1 | 1 |
| 2 | 0.942 | 0.885 |
| 4 | 0.8 | 0.71 |

The factors at fo codes 1 to 10 are fitted at the 5 MHz code at tt (biquad datasheet, doc/biquad.md, sections 4.3 and 4.13), and those from fo code 11 centre Q over fo codes 11 to 21 at the five corners (doc/biquad.md, section 5.4). The bias cell takes the second set from the decode of the fo code that drives DAMP (section 4.2).

The model (model.code_currents, with model.code_q_factor for the factor of an fo code) and the bench bias stand-in (templates/biquad_bias.inc.j2) take the same laws. tests/test_code_map.py holds the stand-in's pin currents to the model's within 1e-5 at fo codes 1, 10, 11 and 21 and every Q code.

### 3.3 Trim

With PTAT currents VT cancels, and fo then follows the product of the bias resistor and the capacitors. rppd spans 234 to 286 ohm/sq and cap_cmim ±10 % over the kit's corners, so an untrimmed fo moves from 0.826 to 1.235 times nominal where both passives move together (model datasheet, doc/model.md, section 5). The 15 % fo row cannot hold over that spread, so the bias cell carries a 4-bit trim of Iu, set once for each die at 27 C and 3.3 V (section 6.2).

The core on the schematic needs more range than the passives alone. In run 10 (doc/biquad.md, section 5.1) its untrimmed fo at the middle trim code 6 (factor 0.991) spans 4.164 MHz at slow_hot to 6.519 MHz at slow_cold_rcmin, and reads 6.380 MHz at fast_hot_high. Since fo goes with the trim factor, 5 MHz asks for factors of about 1.19 at slow_hot, 0.777 at fast_hot_high and 0.760 at slow_cold_rcmin.

The trim as built multiplies Iu by 0.775 + 0.036·code over codes 0 to 15, 0.775 to 1.315 in steps of 3.6 % (sizes/biquad.toml, trim_low and trim_step), as the core review's finding S4 asks. The model (TRIM_LOW and TRIM_STEP) and the bench bias stand-in take the same law; code 6, 0.991, is the nearest to 1 (TRIM_MIDDLE). The benches' trim, benches/biquad_trim.inc, reads fo at trim codes 4 and 12 and keeps the code, 0 to 15, that the line through the two puts nearest 5 MHz (section 6.2). tests/test_tune_bench.py holds stand-ins that need code 0 and code 15.

In run 10 the trim keeps codes 5, 11, 0, 0 and 11 at tt, slow_hot, fast_hot_high, slow_cold_rcmin and fast_hot_low_rcmax. At fast_hot_high and slow_cold_rcmin it sits at code 0, the low end of the law, with no code to spare, and slow_cold_rcmin asks for less than the law reaches; row trim_margin fails there (doc/biquad.md, section 5.1). The top of the law keeps four codes to spare at slow_hot, where fo at fo code 21 reads 10.82 MHz (doc/biquad.md, section 5.4). The untrimmed fo stays a stretch row.

## 4 Cells

### 4.1 MO-CCCCTA variants

One Jinja2 template, templates/ccccta.spice.j2, renders every variant, each with its own counts of Z, +O and -O copies. The variants are listed in the following table.

| cell | Z copies | +O copies | -O copies | note |
|---|---|---|---|---|
| ccccta_in | 1 inverted | 3 | 1 | Y and -Z joined at P; translinear gain cell in place of the pair |
| ccccta_loop | 3 | 1 | 2 | |
| ccccta_bp | 1 | 1 | 1 | X and Z joined at N3 |
| ccccta | 2 | 2 | 2 | release 0.1 reference cell |

The X stage is a class-A translinear loop of npn13G2 devices. Its X follower runs at 2·IB, so Rx = VT/(2·IB). sg13_hv_pmos mirrors take the Z copies in place of the paper's PNP devices, and an inverted copy passes through one more mirror. The transconductor is an npn13G2 pair with a tail of IS and its reference input at AGND; its collector currents are mirrored to the outputs, so gm = IS/(2·VT).

In ccccta_in a translinear gain cell takes the pair's place. Its output devices are driven from the X1 junction, so the logarithm of the X stage cancels their exponential, and O1 = IS1·Ix1/(4·IB1) stays linear up to the class-A limit |Ix1| < 2·IB1. A pair driven by the one X1 follower gives O1 = IS1·x/(2 + x) with x = Ix1/(2·IB1), whose distortion reaches 1 % at 0.65 uA peak at the 5 MHz code (review finding 2).

Every npn13G2 collector that is not diode-connected is held by an sg13_hv_nmos cascode with its gate referred to ground, so no VCE follows VDD. The X follower's cascode sits between its collector and the PMOS mirror diode, gate on VCASC = AGND + 0.45 V + VGS. The first design had an sg13_hv_pmos cascode there: its source is pinned by the mirror diode, so at 3.63 V it falls into triode and the collector follows VDD (second review, case C1, section 7.2). The integrator nodes A and B carry cascoded outputs, because their total conductance must stay under 4 uS (section 5.3).

The kit draws the area of each npn13G2 instance with 10 % sigma, whatever its emitter count. The gain cell's gain is a product of four such draws (XQ3, XQF, XQD and XQO), and Q goes as its inverse, so only independent instances average the spread down. The design holds at least 16 independent instances at each of the four positions and grows the MOS devices of the damping path until their share of the Q spread is 4.5 % or less (core review finding S3). As built, each position holds 16 single-emitter instances, and the damping path of ccccta_in is grown: the DC references long, the signal mirrors four times in gate area (doc/biquad.md, sections 4.4 and 4.10). The operating points of the biquad benches converge without a simulator option, as before through gmin stepping; the gain-cell bench on ccccta_in alone does not (doc/biquad.md, section 4.4).

HP = +O1 + +O2 and BR = +O1 cancel the low-pass part only when the gains of the BR path (through the gain cell) and the LP path match. The design holds HP at fo/10 and BR at fo at least 30 dB under their pass-band gains by own rows (finding S6). In ccccta_in the signal rides in Ia alone, so the sink diodes na and nb sit under cascodes at VCASN, whose drains then match their copies' (doc/biquad.md, section 4.8).

### 4.2 Bias cell

The bias cell is not built yet. The design holds a ΔVBE/R PTAT core (an npn13G2 pair of ratio 8 with an rppd resistor) and its start-up circuit, the 5-bit fo DAC, the 2-bit Q ratios, the 4-bit trim, the cascode gate biases and the AGND buffer. Its code inputs are CMOS levels at VDD or VSS. The DACs switch mirror legs with sg13_hv devices, and no switch touches the PTAT core's resistor. The Q ratios follow section 3.2: below Q = 1 the IB1 and IB3 legs run at qs^0.35 and the IS1 and IS3 legs at qs^-0.65 of their Q = 1 values, and each Q code has a second set of ratios for fo codes 11 and up, switched by the decode that drives DAMP.

Start-up must take the core out of its zero-current state on every VDD ramp, starting fully discharged, and draw nothing once the core runs. A kick capacitor alone gives too little current on a slow ramp, so start-up is held on ramps of 1 us, 10 us and 1 ms at every corner (second review, case C3, section 7.2).

VCASC sits near 2.6 V, so at 2.97 V its generator keeps only 0.32 to 0.48 V for the device that feeds it (doc/design_review.rst, section 3). The generator must keep that device saturated at slow_cold_rcmin and fast_hot_low_rcmax over fo codes 1 to 21, where IB spans 21 to 1. Until the cell is built, the benches use the stand-in of section 6.3.

### 4.3 Capacitor array

C1 and C2 are 10 pF each, 20 cap_cmim units each of 18.2 um square, 0.4998 pF a unit at cap_typ (sizes/biquad.toml, section [capacitor]). The 40 active units form a 5 by 8 common-centroid core, and a ring of 30 dummy units makes the array 7 by 10, about 28,000 um2. The dummies have both plates on VSS. The netlist of the array is built (subcircuit capacitors in netlist/biquad.spice); its layout is not built yet.

### 4.4 Analog ground

AGND is about 1.1 V, from a flipped voltage follower in the bias cell. X1 and X2 and the gain cell's output devices return their signal currents into it, so its impedance adds to Rx1 and Rx2 and raises Q. It must stay at or under 20 ohm up to 20 MHz. Run 10's ac decks, rerun at the five corners with the stand-in's 1.1 V source behind a series resistor, keep q_1 and q_4 in their rows at 20 ohm, q_4 at most 4.73 at fast_hot_high, and fail q_4 at 25 ohm (4.83 there) and at 40 ohm (4.97 to 5.15 at the five corners). The bias row agnd_z of the specification holds 40 ohm, a ceiling; the bias cell's own configuration must hold 20 ohm. Its level is held between about 1.05 and 1.15 V by the headroom of section 5.1. The buffer is part of the bias cell and is not built yet; the stand-in holds AGND with an ideal 1.1 V source.

### 4.5 P damper

The loop through P (the Y1 follower, the X loop and follower, the X mirror diode and the inverted Z1 copy back into P) crosses over near 1/(2π·Rx1·CP), which rises with IB1 as the loop's own poles do. Two causes left it underdamped on the 16 instances of each gain-cell position: the loop diodes, about 3·VT/IB1 in series, charge the 32 follower bases on m2 through a pole near 26 MHz at the Q = 0.5 code, and a fixed rppd snubber damps one code and leaves the others, above all the Q = 0.5 code, where Rx1 doubles (doc/biquad.md, section 4.2). BR, HP and AP then peaked up to 34 dB above their pass band (study runs of run 7's core, doc/biquad.md, section 4.11).

A damper in ccccta_in takes out each cause (sizes/ccccta_in.toml, section [damper]). Its parts are given in the following table.

| part | devices | size |
|---|---|---|
| feed-forward capacitor, Y to m2 | XCFF, cap_cmim | 21.6 um square, 0.70 pF |
| first snubber, Y into a diode at IB | XCDA, cap_cmim; XQDA, npn13G2 diode; XMPDA, PMOS leg from pbias | 23 um square, 0.80 pF |
| second snubber, biased from fo code 11 | XCDB, XQDB, XMPDB, and the PMOS switch XMSDB in the leg | 18.2 um square, 0.50 pF |
| DAMP inverter | XMIDP, XMIDN | 1 um by 0.45 um |

The snubbers' resistance is the diode's VT/IB, twice Rx1 at every fo and Q code, so one capacitor damps every code as the loop's poles scale. The highest currents, at fo codes 11 and up, need more capacitance; the top pin DAMP, which the bias cell decodes from the fo code, switches on the second snubber's leg there. Its switch sits in the DC leg, out of the signal path. The threshold stays fo code 11: with the previous snubber's switch at code 16, code 15 rang at fast_hot_low_rcmax (doc/biquad.md, section 4.12), and code 10, the 5 MHz code where the AP crossing is read, keeps the second snubber off.

The damper's capacitors cost 1.6 % to 2.0 % of fo on the AP crossing at the 5 MHz code, run 8 against run 7 (doc/biquad.md, sections 4.11 and 6.2). Until the bias cell decodes DAMP from the fo code, the stand-in drives it (section 6.3).

### 4.6 Top cell

The top cell holds the bias cell, the three variants and the capacitor array. Its ports in the design are listed in the following table. The top as built has no bias cell yet, so it carries the bias pins and the damper's DAMP pin in place of the code inputs (doc/biquad.md, section 2).

| port | kind |
|---|---|
| IIN | current input, node P |
| ILP, IBP, IHP, IBR, IAP | current outputs into a load at AGND |
| FO[4:0], Q[1:0], TRIM[3:0] | code inputs |
| AGND | analog ground out, for the load |
| VDD, VSS | supply |

## 5 Budgets

### 5.1 Headroom and VCE

VDD runs from 2.97 to 3.63 V. The tightest case is slow_cold_rcmin (ss, 2.97 V, 0 C) at the 10 MHz code with the largest signal. The two stacks are budgeted there in the following table.

| branch | stack from VDD down | total |
|---|---|---|
| X stage | PMOS mirror diode 1.10 V, NMOS cascode 0.25 V, X follower 0.45 V, AGND 1.10 V | 2.90 V |
| transconductor | PMOS mirror 1.10 V, NMOS cascode 0.25 V, collector 0.45 V above AGND, VBE 0.80 V, NMOS tail 0.30 V | 2.90 V |

The hv PMOS mirrors must therefore hold VSG at or under 1.10 V at slow_cold_rcmin, which takes W/L of 10 or more at 10 uA. The pair and gain-cell devices use Nx of 4 or more to lower VBE, and the tails are sg13_hv_nmos devices in saturation at 0.30 V. AGND cannot rise above about 1.15 V without saturating the X follower, nor fall below about 1.05 V without saturating the tails.

At 3.63 V every npn13G2 VCE is fixed by a ground-referred cascode or a diode connection, so the highest VCE is about 0.5 V plus the signal swing, against the 1.5 V limit. The reference cell reads 0.509 V on its X follower (ccccta datasheet, doc/ccccta.md, section 4), and the core 1.09 to 1.23 V over all its devices at the 1 % THD amplitude (doc/biquad.md, section 5.7).

### 5.2 Supply current

After the 27 C trim the bias currents go as C·T/R(T). At slow_hot and fast_hot_low_rcmax (cap wcs, 85 C) the model gives 1.30 times the tt value (doc/model.md, section 5), and the core on the schematic reads 0.959 against 0.750 mA at the Q = 1 code, 1.28 times, in `signoff run signoff/biquad.toml` on the sizes of this release (doc/biquad.md, section 5.5). The 1 mA row at every corner and Q code therefore allows about 0.77 mA at tt. The design target is 0.72 mA at tt at the worst Q code, bias cell included.

With the map of finding S1 the worst code was Q = 1. The split below Q = 1 of section 3.2 raises IS1 and IS3 at the Q = 0.5 code, which now draws the most: 0.777 mA at tt and 0.983 mA at fast_hot_low_rcmax in run 10 (doc/biquad.md, section 5.5), 1.7 % under the row, against 0.686 and 0.866 mA at the Q = 1 code. The budget below is the Q = 1 code's, as designed. The design budget at fo code 20, Q = 1 and tt, with k1 = 2, r2 = 4 and k3 = 1, is given in the following table. The branch counts are those of the first core's netlist; the targets include three cuts that save about 64 uA: the na and nb sink diodes of ccccta_in and ccccta_bp at 1:4, the gain cell's follower XQF at a quarter of its current and area, and the PMOS bias diodes at 1:4.

| part | branches from VDD | target |
|---|---|---|
| ccccta_in | 12·IB1 + 5.5·IS1 | 250 uA |
| ccccta_loop | 12·IB2 + 4.5·IS2 | 250 uA |
| ccccta_bp | 8·IB3 + 4·IS3 | 60 uA |
| bias cell with AGND | | 140 uA or less |
| total | | 700 uA |

As built, k1 = 2 and the map of S1 are in the codes (section 3.2), and the stand-in draws the bias cell's 140 uA from VDD (section 6.3). Of the three cuts one is built, at half its depth. The cuts are given in the following table, with the figure that decided each (biquad datasheet, doc/biquad.md, section 4.3).

| cut | design | as built | figure |
|---|---|---|---|
| na and nb sink diodes of ccccta_in and ccccta_bp | 1:4 | 1:2 | AP crossing at slow_cold_rcmin in hand runs of benches/ac.sp: 5.03 % at 1:4, 4.88 % at 1:2 |
| gain-cell follower XQF | a quarter of its current and area | full | gain of the gain cell in benches/gain_cell.sp: 1.242 at a quarter, 1.077 at full, against IS/(4·IB) = 1.001 |
| PMOS IB diodes XMPIB | 1:4 | 1:1 | operating point: 2 of the first 4 ops at fo codes 1 to 3 failed at 1:4, and the ac deck of mismatch sample 6 at 1:2 |

XQF carries the difference of the IS/2 currents at node f, so a cut of its current multiplies the mirror error of XMPG into the gain, and Q goes as the inverse of that gain. With these, the core draws 0.750 mA at tt at fo code 20 and the Q = 1 code, the highest of the Q codes, the bias cell's budget included, and at most 0.962 mA over the corners, at fast_hot_low_rcmax. The row is met at every corner (doc/biquad.md, section 5.5). tt reads 30 uA over the 0.72 mA target, with two of the three cuts not built.

### 5.3 Q accuracy

Excess phase in the integrators raises Q to about Q/(1 - Q·φ), where φ is the excess phase summed over the loop (review finding 9). For Q = 4 within 20 % at 5 MHz, φ must stay under 0.04 rad, so each of the two mirror poles in the loop must sit above about 250 MHz. Short mirrors need cascodes against channel-length modulation. Loss at A and B lowers Q, and for Q = 4 at 5 MHz the conductance on each node must stay under 4 uS. The Q code ratios are sized at tt to cancel the systematic part (the factor fQ of section 3.2), and the rows hold its spread over the corners.

The settle check judges whether P has settled after a 10 nA, 1 ns pulse into IIN. It reads the peak-to-peak swing of V(P) over the end of the record, not its end point alone (finding S7), at every fo code and Q code at the five corners outside CI, and at a fixed short list of the fastest and slowest codes in CI (finding S2). As built, every biquad bench sources one script, benches/biquad_settle.ctl, which runs a record at each of the bench's code pairs, 400 ns unless the deck sets settle_stop, and reads two figures of V(P): the peak-to-peak swing over the last quarter of the record (p_settle_v), which shows a ring whatever value it ends at, and the shift from start to end (p_shift_v), which shows a latch to another level. In a bench that a row reads for other figures, either above 1 mV voids the run.

The settle bench, benches/settle.sp, runs 600 ns records at its short list, fo codes 1, 11 and 21 at the Q = 0.5, 1 and 4 codes, and prints both figures for its own rows settle_p and settle_shift, each at most 1 mV. benches/settle_grid.sp is the same deck over every fo code 1 to 21 and Q code 0 to 3; it runs outside CI through `make settle-grid` (doc/biquad.md, sections 5.11 and 5.12). The grid put the worst pair at fo code 1 and the Q = 0.5 code at every corner, at most 1.8e-5 V on run 6's sizes and 1.3e-6 V on run 8's, so the short list holds that pair, code 11, where DAMP switches on the damper's second snubber, and code 21, the fastest loop through P. The tests are tests/test_ac_bench.py::test_settle_ring*, tests/test_settle.py and tests/test_settle_grid.py.

Finding S7 also asked for a simulator option that lets each first operating point converge without gmin stepping, with the op time taken before and after. The study of doc/biquad.md, section 4.7 found none: noopiter, the one option that saved time, failed an operating point of the tune bench that converges without it. No option is set, and the op time stays as it was.

### 5.4 Noise and dynamic range

The LP dynamic range is the LP output amplitude (rms) at the input level that gives 1 % THD, over the LP output noise integrated to 2·fo (review finding 11). At the 5 MHz code and Q = 1 the gain cell is linear up to its class-A limit, so the LP swing is bounded by the gm2 pair, whose tanh law the loop suppresses at fo/8.

The design estimate puts 1 % THD at an LP peak of about 0.25·IS2. With r2 = 4, IS2 is 16 uA at the 5 MHz code, so the LP output reaches 2.9 uA rms. About twelve shot-noise sources near 10 uA, integrated to 2·fo, give about 18 nA rms. The estimate is 44 dB against the 40 dB row. At a fixed current the figure grows only as r2 to the power 1/4, so the stretch of 50 dB needs r2 near 64 or more current.

The core on the schematic reads 42.3 dB at tt and 41.1 dB at slow_hot in `signoff run signoff/biquad.toml` on the sizes of this release (doc/biquad.md, section 5.6). Its LP output at 1 % THD is better than the estimate, but its noise is 2.1 times the estimate, led by the stand-in's PTAT resistor and the flicker of small bias devices (doc/biquad.md, section 5.8). Finding S5 asks for sixteen times the gate area of those devices and a bias cell that filters its noise before copying it, about +1.8 dB by hand estimate on the previous sizes. These are not built yet. A class-A core at 10 pF is bounded near C·VT/q, about 62 dB for one integrator, so the stretch needs class-AB X stages and output copies: a rival core with stretch rows, after the binding rows hold.

### 5.5 CI time

CI must end in 60 minutes on a 2-core machine. The budget is therefore 120 core-minutes, and the target is 60 (review finding 6). The design split is given in the following table.

| step | core-minutes |
|---|---|
| unit tests, netlist and layout builds | 6 |
| signoff ccccta | 6 |
| signoff biquad: DRC, LVS, extraction | 8 |
| signoff biquad: rows at five corners | 20 |
| signoff biquad: Monte Carlo (10 and 30 samples) | 5 |
| signoff biquad: five faults | 15 |
| total | 60 |

The benches run short forms in CI, as built. The thd bench measures three fixed amplitudes and interpolates the 1 % point, the tune bench runs codes 1, 2, 5, 10, 15, 20 and 21, and the trim takes two sweeps. The full forms run outside CI, and their figures are compared with the short forms once a release (doc/biquad.md, section 5.9, by benchmarks/full_forms.py). The settle bench runs its short list of ten code pairs in CI and the full grid of 84 pairs outside it (section 5.3). With the host at a load of 10 to 15 on 8 cores, one run of benches/settle.sp on the netlist at tt took 153 s, and the grid at tt alone 1115 s.

.ci/run prints the time of every step. On two cores the sign-off of the reference cell took 134 s and the whole of .ci/run 163 s (doc/ccccta.md, section 4). The report of a step that passes its share by half is not built yet.

## 6 Verification

### 6.1 Benches

Every bench is an ngspice deck with a title line and a .control section, and prints its figures as "name = value". Every bench that a row reads also runs a short .tran after a 10 nA, 1 ns pulse into IIN from its operating point, and fails when P does not settle (section 5.3). The benches of the design and their state are listed in the following table.

| bench | cell | figures | state |
|---|---|---|---|
| rx | ccccta | Rx against VT/(2·IB) at 2 to 40 uA | built, benches/rx.sp |
| gm | ccccta | gm against IS/(2·VT) at the same currents | built, benches/gm.sp |
| swing | ccccta, biquad | lowest and highest npn13G2 VCE over the swing | built, benches/swing.sp and benches/biquad_swing.sp |
| ac | biquad | five responses, fo, Q at each Q code, AP crossing, AP flatness, HP stop band, BR notch, input resistance | built, benches/ac.sp |
| tune | biquad | fo and Q at fo codes 1 to 21 at the Q = 1 code, and at fo codes 1, 11 and 21 at the Q = 0.5, 2 and 4 codes (a short list in CI) | built, benches/tune.sp |
| noise | biquad | LP output noise to 2·fo, contributors | built, benches/noise.sp |
| thd | biquad | THD, LP amplitude at 1 % THD, dynamic range | built, benches/thd.sp |
| supply | biquad | VDD current at the 10 MHz code, each Q code | built, benches/supply.sp |
| settle | biquad | peak-to-peak swing of P after a pulse at every fo and Q code | built, benches/settle.sp (short list, rows settle_p and settle_shift) and benches/settle_grid.sp (every code, `make settle-grid`) |
| startup | bias cell | PTAT current after a VDD ramp | not built yet |
| offset | biquad | LP output DC offset over seeded mismatch | built, benches/offset.sp (stretch row offset_3sigma) |

The thd bench drives fo/8 with 16 whole periods in the record. The fo of the AP 180-degree crossing is held against the BP peak.

### 6.2 Production trim in the benches

Each biquad bench first sets 27 C and 3.3 V, trims for the fo nearest 5 MHz at the 5 MHz and Q = 1 codes, and then returns to the corner's temperature and supply. This stands for the trim done once on each die, and every row is measured with it. fo goes linearly with the trim factor, and the factor with the code, so fo read at codes 4 and 12 gives the code nearest 5 MHz by a line, in two sweeps where a successive-approximation search took four or five (the first lever of section 5.5). signoff gives the corner temperature only as a .temp line, so the deck reads it from a B-source of temper in a first op and restores it with `option temp`. The trim is built, shared by every biquad bench in benches/biquad_trim.inc.

### 6.3 Bench bias stand-in

Until the bias cell is built, benches/biquad_bias.inc stands for it in the benches only. It is rendered from sizes/biquad.toml and templates/biquad_bias.inc.j2. An ideal PTAT voltage across a real rppd of 2 um by 20 um gives Iu, 2619.5 ohm at res_typ and 27 C, so the currents follow the corner's temperature and rppd as the bias cell's will. Ideal sources copy Iu to each bias pin with the code laws of section 3.2, each Q code's factor taken from the set of its fo code, and the trim of section 3.3. Diode-connected replicas at 2·IB2 set VCASC, VCASN and VCASP, and an ideal source holds AGND at 1.1 V. The replicas draw from VREP, an ideal source outside the VDD current, since the budget load stands for them: BBUDGET draws the bias cell's budget from VDD, 140 uA at res_typ and 27 C scaled with Iu and sensed by VSBUDGET, so that the supply row reads what the block will draw (section 5.2). VDAMP drives the DAMP pin to VDD at fo codes 11 and up (section 4.5), the same decode that selects the second set of Q factors.

The stand-in leaves the benches when the bias cell joins the top cell. Until then every row measured with it stays in signoff/pending with the figure reached.

### 6.4 Faults

Each fault is a patch applied to a copy, whose first lines say that it is a deliberate test bug. The trim pulls a sizing fault's fo back at the typical corner, so the sizing faults are caught by Q at every corner and by fo at the corners with bcs passives (review finding 8). The faults are listed in the following table.

| fault | expected catch | state |
|---|---|---|
| C1 halved in sizes | q_1 | built, tests/faults/c1_halved.patch; caught in run 8 (doc/biquad.md, section 6.6) |
| C2 drawn as 24 units in sizes | caps | built, tests/faults/c2_24_units.patch; caught in run 8 |
| the damper's feed-forward capacitor drawn at 5 um | hf_peak | built, tests/faults/feedforward_small.patch; caught in run 8 |
| IS2 mirror ratio doubled in sizes | q_1 | not built yet |
| noise-over-amplitude sign flipped in the objective | dr_lp | built, tests/faults/noise_sign.patch; its build re-sizes the core with 8 evaluations (section 9.5); caught in run 9, dr_lp 38.41 to 39.31 dB (doc/biquad.md, section 6.6) |
| an output net shorted in the layout | lvs | not built yet (layout) |
| a cut spacing in the layout | drc | not built yet (layout) |
| PMOS cascode on the X follower (ccccta) | vce_x_follower | built, tests/faults/pmos_follower_cascode.patch, caught |
| IB3 × 1.5, the all-pass condition broken | ap_flat | built, tests/faults/ib3_raised.patch, caught |

## 7 Review findings

The design went through three reviews: the first review of the whole design (findings 1 to 11), the second review, of the reference cell and the parts still to build (cases C1 to C3), and the core review, of the core on the schematic (findings S1 to S8). Each is given here in one row with its state in the project. doc/design_review.rst carries the same rows with the failing case, the severity, the fix and the test or run that shows it.

### 7.1 First review

The findings of the first review are listed in the following table.

| no. | finding | fix in the design | state in the project |
|---|---|---|---|
| 1 | A non-inverted Z1 gives P -Rx1, a right-half-plane pole with CP (+505 MHz for 0.2 pF), so .tran latches | -Z1 at P and -O1 into B | built; row zin_rx1 met on the schematic, model and macromodel tests |
| 2 | A pair driven by the class-A X1 follower reaches 1 % THD at 0.65 uA peak, about 23 dB of range | translinear gain cell in ccccta_in | built; the gain-cell bench fails its operating point on the 16 instances, a listed miss; a merged copy leaves its tangent by 0.60 % at -90 % of its limit |
| 3 | fo_low and fo_high at codes 2 and 20 cannot both pass with series resistance in the X2 path | range read at codes 1 and 21 | built; fo_high met, 10.20 to 10.63 MHz, with the trim of S4 |
| 4 | After the trim the supply grows by 1.30 at the hot corners and passes 1 mA | 0.72 mA target at tt; Q set through IB1 and IB3 | replaced above Q = 1 by the map of S1; idd_10mhz met, 0.650 to 0.962 mA |
| 5 | The X branch saturates the follower at slow_cold_rcmin, and an uncascoded follower reaches 1.6 V VCE | AGND at 1.1 V, ground-referred cascode on the X follower | built; vce_max and vce_x_follower met |
| 6 | CI needs 200 core-minutes against 120 | 60 core-minutes, short-form benches | built in part; step times printed |
| 7 | A failed analysis leaves the previous plot current, a silent pass | destroy all, markers, sets tagged and raised by name | built in the driver; the optimiser counts a failed candidate as infeasible and goes on (section 9.1) |
| 8 | The sizing faults hide at tt behind the trim, and the noise fault behind a range constraint | catches at q_1 and at fo_5mhz at bcs corners; no range constraint in the optimiser | C1 halved and noise_sign built and caught; IS2 doubled not built yet |
| 9 | Excess phase was doubled, and a 1 GHz mirror pole is out of reach | Q/(1 - Q·φ), mirror poles above 250 MHz | row q_4 met on the schematic; .pz of ccccta_loop not built yet |
| 10 | A 7 by 7 array holds 25 units where 40 are needed | 5 by 8 core in a 7 by 10 array | netlist built; layout not built yet |
| 11 | The range row divided input amplitude by output noise | LP output amplitude over LP output noise | built; dr_lp 41.1 to 42.6 dB |

### 7.2 Second review

The cases of the second review are listed in the following table.

| no. | case | fix in the design | state in the project |
|---|---|---|---|
| C1 | A PMOS cascode on the X follower has its source pinned by the mirror diode, so the collector follows VDD | sg13_hv_nmos cascode, gate on VCASC | built; row vce_x_follower and fault pmos_follower_cascode |
| C2 | Least absolute noise drives r2 down and the range with it, and hides the noise-sign fault | objective of LP noise over LP amplitude at 1 % THD | built (section 9.1); fault noise_sign caught |
| C3 | A kick capacitor starts the core on a 10 us ramp but not on a 1 ms ramp | start-up held on 1 us, 10 us and 1 ms ramps from discharge | not built yet (bias cell) |

### 7.3 Core review

The findings of the review of the core on the schematic are listed in the following table.

| no. | finding | fix in the design | state in the project |
|---|---|---|---|
| S1 | Q = 4 through a fourfold IB1 and IB3 draws 1.33 mA at tt at fo code 20; k1 = 3 leaves nothing for the bias cell | map of section 3.2 above Q = 1, k1 = 2, three cuts, stand-in draws 140 uA | built, with one cut of three (sink diodes at 1:2, section 5.2); idd_10mhz met, 0.650 to 0.962 mA |
| S2 | P oscillates at fo code 20 and the Q = 4 code, and no fixed snubber both settles and holds the AP crossing | IB1 held at its Q = 1 value; snubber switched with the fo code; settle bench at every code | built: the damper of section 4.5, its second snubber switched by DAMP from fo code 11, in place of the two-branch snubber; benches/settle.sp with rows settle_p and settle_shift, the grid by `make settle-grid` (section 5.3); P settles in every bench at every corner (run 8) |
| S3 | Q at the Q = 4 code spreads from 2.67 to 6.53 over ten samples | 16 independent instances a gain-cell position, larger damping-path MOS, a simulator option against the NaN | built; q_4_mismatch met in run 7 and missed in run 8, on another draw of the same spread, about 14 % (doc/biquad.md, section 6.1); rshunt=1e12 set for another cause (doc/biquad.md, section 4.7) |
| S4 | The trim tops at 1.24, and fo at code 21 reads 9.82 MHz at slow_hot | 0.775 + 0.036·code over codes 0 to 15 | built (section 3.3); fo_high met, 10.20 MHz at slow_hot |
| S5 | Dynamic range 39.6 dB at slow_hot, noise 2.3 times the estimate | larger bias devices and a filtered bias, about +1.8 dB | larger bias devices built; the filtered bias waits for the bias cell; dr_lp in run 7 (doc/biquad.md, section 5.6) |
| S6 | BR and LP path gains differ by 10 %, so HP keeps a low-pass floor and no row reads it | rows for HP at fo/10 and BR at fo, 30 dB under their pass bands | built: cascoded sink diodes, rows hp_stop (met) and br_notch (missed, doc/biquad.md, section 6.2) |
| S7 | The settle check reads only the end point of the record; every first op needs gmin stepping | peak-to-peak of P over the end of the record; a simulator option, timed | built: the settle part in benches/biquad_settle.ctl; for the option part no option was found that saves time, since noopiter, the only one, failed a tune op that converges without it (doc/biquad.md, section 4.7) |
| S8 | No row holds the all-pass condition, and the crossing barely moves when it is broken | row ap_flat and a fault IB3 × 1.5 | built: row ap_flat met, fault ib3_raised caught (runs 7 and 8) |
| S9 | BR, HP and AP peak 10 to 18 dB above their pass band between 70 and 180 MHz at every Q code; the loop through P settles but is underdamped | rows hf_peak and hf_peak_codes, at most 3 dB from 4·fo to 300 MHz; the loop damped at every code | built: the damper of section 4.5; both rows met in run 8, fault feedforward_small caught (doc/biquad.md, sections 5.14 and 6.6) |
| S12 | C2 drawn as 24 units passes every row of the ac bench at tt | row caps, C1 and C2 within 2 % of 10 pF at tt; a fault with C2 of 24 units | built: benches/caps.sp, row caps met in run 8, fault c2_24_units caught (doc/biquad.md, section 5.15) |
| S13 | fo and Q at the Q = 0.5 and Q = 2 codes are held by no row, and the BP band at the Q = 0.5 code reads fo 16 to 23 % high | rows fo_q_codes (15 %), q_05 and q_2 (20 %) | built: q_05 and q_2 met, fo_q_codes missed at slow_cold_rcmin alone, 16.0 %, in run 10 (doc/biquad.md, section 6.3) |
| S14 | q_tune reads the Q = 1 code alone; at fo code 21 Q reads 1.46 to 1.98 times 0.5 at the Q = 0.5 code and 1.16 to 1.27 times 4 at the Q = 4 code (the tune bench on run 9's sizes) | locked row q_tune_codes; the map below Q = 1 studied | built: tune bench figure q_dev_codes_pct, the split below Q = 1 and the second Q factors of section 3.2; q_tune_codes met in run 10, 8.4 to 11.6 % |
| S15 | The fo trim keeps code 0, the end of its law, at fast_hot_high and slow_cold_rcmin | a law of about 0.70 to 1.28 with a code to spare at each end; locked row trim_margin | figure trim_margin_codes built in every biquad bench; trim_margin missed in run 10, 0 codes at those two corners; the law is not widened yet |

## 8 Build against design

The places where this release's build differs from the design are listed in the following table.

| item | design | as built | section |
|---|---|---|---|
| current cuts | sink diodes 1:4, XQF at a quarter, PMOS IB diodes 1:4 | sink diodes 1:2; XQF and the PMOS IB diodes at full current | 5.2 |
| DAMP | decoded from the fo code in the bias cell | top pin, driven by the bench stand-in | 4.5 |
| bias cell and AGND | transistor cell | bench stand-in, ideal AGND source | 6.3 |

## 9 Optimiser

### 9.1 Objective and constraints

The optimiser (src/gurnard_sizer/optimise.py) sizes the biquad core for the least LP output noise over the LP output amplitude at 1 % THD. The noise is integrated from 1 kHz to 2·fo, and both are read at the 5 MHz and Q = 1 codes at tt. The ratio is the inverse of the dynamic range of row dr_lp, so dynamic range is not a constraint: a constraint on it would hide the noise-sign fault (review finding 8 and case C2). Each candidate must draw at most 0.70 mA from VDD at fo code 20 and the Q = 1 code at tt, after the trim and with the bench stand-in's 140 uA budget for the bias cell (section 5.2). The other constraints are held at tt as well, and they are given in the following table (sizes/search.toml).

| constraint | figure | bounds | reason |
|---|---|---|---|
| fo_5mhz | fo from the BP band, Q = 1 code | 4.75 to 5.25 MHz | the computed trim's step is 3.6 % |
| q_05, q_1, q_4 | Q from the BP band at each code | 10 % about 0.5, 1 and 4 | half the rows' 20 %, for the corners and mismatch |
| q_2 | Q at the Q = 2 code | 1.7 to 2.3 | 15 %: no row holds it under mismatch |
| fo_ap_bp | AP -180 degree crossing against fo | at most 11.5 % | the starting point's 11.2 %; the row's 5 % is missed (doc/biquad.md, section 6.2) |
| hf_peak | out-of-band peak at the Q = 0.5 code | at most 3 dB | row hf_peak |
| vce_max | highest npn13G2 VCE, op at fo code 21 | at most 1.4 V | the swing adds about 30 mV to the op |
| settle_p, settle_shift | swing and shift of P after a pulse, fo codes 1, 11 and 21 at the Q = 0.5 code | at most 0.1 mV | a tenth of the rows' 1 mV |

A candidate that meets every constraint scores its objective, about 8e-3. One that misses any scores 1 plus the sum of its misses, each relative to its bound, so every feasible candidate ranks above every infeasible one. A candidate whose run fails scores infinity: the backend counts it as failed and the search goes on (review finding 7).

### 9.2 Figures of a candidate

Each candidate is one set of the batch driver (src/gurnard_sizer/driver.py). The optimiser's deck holds the biquad netlist with every width, length and damper side of a variable given as a parameter, in metres, and the bench stand-in, whose code ratios (r2, k1, k3 and each Q code's factor) are its own parameters. alterparam and reset then apply a candidate, and the models are parsed once a deck. The gain cell's instance count changes the netlist, so the candidates of a batch are grouped by it, each group with its own netlist.

benches/biquad_optimise.ctl measures a set. The trim is computed rather than searched: fo is read at trim code 7, and the code whose factor brings it to 5 MHz is taken, since fo goes linearly with the trim factor (section 3.3). Then the ac sweeps at the four Q codes give fo, Q, the AP crossing and the out-of-band peak; .noise gives the LP noise; two operating points give the highest VCE and the supply current; three pulses give the settling; and one LP record gives the amplitude.

The LP amplitude at 1 % THD is estimated from one LP record at fo/8 with an input peak of 0.65 of the class-A limit 2·IB1: 4 periods of lead-in and 4 periods of 256 points. THD goes about as the square of the input peak near 1 % (0.82 % to 1.64 % from 0.65 to 0.90 of 2·IB1 at tt in run 8, a power of 2.1), so the 1 % point lies at the record's peak times (1 %/THD)^(1/2), and the LP rms scales with it. The estimate is held at the class-A limit, past which the input stage clips. The three best feasible candidates are then run through benches/thd.sp (its own trim search, three records and benches/thd.py) and ranked by the same objective; an estimate more than 25 % from the bench fails the run.

### 9.3 Backends

The three backends minimise the same score over the same search space, each with a fixed seed and exactly a fixed count of evaluations, in batches of 8 candidates (src/gurnard_sizer/backends.py). The starting point, the sizes before the search, is the first candidate of each. They are given in the following table.

| backend | method | batches |
|---|---|---|
| scipy | differential evolution, a population of 8 from the starting point and a Latin hypercube, integer and choice variables held to their grid | a generation a batch |
| optuna | TPE sampler through ask and tell | 8 trials asked, run, told |
| pymoo | genetic algorithm, a population of 8 from the same starting set, duplicates removed | a generation a batch |

The Optuna study lives in an SQLite file, build/optimise/optuna.db by default, so a stopped run resumes from its stored trials, and several processes or machines that name one database URL share one study. The driver takes any concurrent.futures executor, so a Dask distributed client carries the batches to other machines.

### 9.4 Search space

The search space (sizes/search.toml) has 26 variables. They are given in the following table by group.

| group | variables | bounds |
|---|---|---|
| code ratios | r2, k1, k3, the Q = 2 and Q = 4 codes' factors | r2 2.5 to 6, k1 1.6 to 2.4, k3 0.8 to 1.2, factors 0.85 to 1 and 0.78 to 0.86 |
| P damper | sides of the feed-forward capacitor and of the two snubber capacitors | 18 to 25, 19 to 27 and 15 to 21 um |
| gain cell | independent instances at each position | 8, 12 or 16 |
| ccccta_loop | bias NMOS and PMOS widths and lengths; lengths of the X, pair and mirror classes | 3 to 8 um wide, 2 to 12 um long; 0.45 to 0.8 um |
| ccccta_in | bias NMOS and PMOS lengths, pb mirror length, IS diode and IS/2 sinks' common length, X and inverted-Z lengths | 0.5 to 12 um by class |
| ccccta_bp | bias NMOS and PMOS lengths | 1 to 6 and 0.5 to 3 um |
| cascodes | NMOS output cascode width of the three cells, PMOS output cascode width of ccccta_in and ccccta_bp | 1 to 3 and 0.6 to 2 um |

The record of the last runs, doc/optimisation.md, is generated by the optimiser: it gives the commands, the three backends compared on the same count, the best candidates, the starting point beside the result, the confirmation by the thd bench and the throughput of the driver.

### 9.5 Fault

The fault noise_sign (tests/faults/noise_sign.patch) flips the sign of the noise term of the objective. Its build re-sizes the core with the committed run's backend and seed and a fixed count of 8 evaluations, one batch: the committed sizes and seven candidates of the seed's Latin hypercube. It writes the candidate that the flipped objective ranks first, without the thd bench, and renders the netlists again; row dr_lp must then fail (signoff/biquad.toml). Dynamic range is no constraint, so nothing in the search holds the fault back (review finding 8).
