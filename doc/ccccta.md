# ccccta: MO-CCCCTA reference cell

## 1 Description

ccccta is the release 0.1 reference variant of the multi-output current-controlled current conveyor transconductance amplifier of the reference paper "Universal Current-Controlled Current-Mode Biquad Filter Employing MO-CCCCTAs and Grounded Capacitors" (section 2, equations (1) and (2)). It has two Z copies, two +O copies and two -O copies, with Rx = VT/(2·IB) and gm = IS/(2·VT).

The X stage is a class-A translinear loop of four npn13G2 devices. The Y follower steps down, two diodes at IB step up, and the X follower, with twice the emitters, runs at 2·IB and steps down to X, so V(X) = V(Y) at zero X current. The X follower's collector is held by an sg13_hv_nmos cascode with its gate on VCASC, and its current 2·IB + Ix flows through an sg13_hv_pmos mirror diode. Each Z copy mirrors that current and sinks a standing 2·IB.

The transconductor is an npn13G2 pair with an sg13_hv_nmos tail of IS, its reference input at AGND and its sense input on Z. Both collectors are cascoded and mirrored, and each O copy sources one collector current and sinks the other, so its gain is the full IS/(2·VT). Every output is cascoded.

Sizes are in sizes/ccccta.toml and the netlist netlist/ccccta.spice is rendered from templates/ccccta.spice.j2 by `python -m gurnard_sizer.netlist`. The same template renders the biquad's variants ccccta_in (one inverted Z copy, ports ZN), ccccta_loop and ccccta_bp. The layout is drawn by `python -m gurnard_sizer.layout` from the rendered netlist, with the X loop and the pair each in a ptap guard ring, the X stage in the rows next to the pins, and X strapped six times.

## 2 Ports

The ports are listed in the following table, in subcircuit order. Currents are counted positive out of the cell.

| port | kind | description |
|---|---|---|
| Y | voltage input | base of the Y follower |
| X | analog | V(X) = V(Y) - Rx·Ix; Ix leaves X |
| Z, Z2 | current output | source Ix |
| OP1, OP2 | current output | source gm·(V(Z) - V(AGND)) |
| ON1, ON2 | current output | sink gm·(V(Z) - V(AGND)) |
| IB | bias current in | IB, into an sg13_hv_nmos diode |
| IS | bias current in | IS, into an sg13_hv_nmos diode |
| VCASN | bias voltage | gates of the output sink cascodes |
| VCASP | bias voltage | gates of the output source cascodes |
| VCASC | bias voltage | gates of the npn13G2 collector cascodes, AGND + 0.45 V + VGS |
| AGND | analog ground | reference input of the pair, about 1.1 V |
| VDD, VSS | supply | |

## 3 Operating conditions

The cell is specified at the five corners of its limits file, given in the following table.

| corner | MOS | hbt, res, cap | VDD | temperature |
|---|---|---|---|---|
| tt | tt | typ | 3.3 V | 27 C |
| slow_hot | ss | wcs | 2.97 V | 85 C |
| fast_hot_high | ff | bcs | 3.63 V | 85 C |
| slow_cold_rcmin | ss | hbt wcs, res bcs, cap bcs | 2.97 V | 0 C |
| fast_hot_low_rcmax | ff | hbt bcs, res wcs, cap wcs | 2.97 V | 85 C |

IB and IS run from 2 to 40 uA. In the benches AGND is 1.1 V, and benches/ccccta_bias.inc sets the cascode gates from replica kit devices and ideal sources, standing for the bias cell of release 0.2: VCASC holds the collectors 0.45 V above AGND, VCASN the output sink drains 0.6 V above VSS, and VCASP the output source drains 1.2 V below VDD.

## 4 Results

The figures below come from `signoff run signoff/ccccta.toml` at commit d3d0015, run by `.ci/run` on a clean clone held to two cores, which ended in SIGNOFF PASS. Every figure is simulated on the netlist extracted from the layout with parasitics "rc". The rows and their worst figures over the five corners are given in the following table.

| row | limit | worst | where |
|---|---|---|---|
| rx_error: largest \|Rx/(VT/(2·IB)) - 1\| over IB of 2 to 40 uA | at most 15 % | 9.74 % | slow_hot |
| gm_error: largest \|gm/(IS/(2·VT)) - 1\| over IS of 2 to 40 uA and the four O copies | at most 15 % | 9.06 % | slow_cold_rcmin |
| vce_max: highest npn13G2 VCE over the swing | at most 1.5 V | 1.320 V | slow_cold_rcmin |
| vce_x_follower: highest X-follower VCE over the swing (own row) | at most 1.5 V | 0.509 V | fast_hot_high |

The errors and VCE at each corner are given in the following table. VT is taken at each corner's temperature.

| corner | Rx error | gm error | highest VCE | lowest VCE |
|---|---|---|---|---|
| tt | 7.62 % | 8.01 % | 1.291 V | 0.412 V |
| slow_hot | 9.74 % | 8.42 % | 1.226 V | 0.401 V |
| fast_hot_high | 7.01 % | 6.88 % | 1.225 V | 0.422 V |
| slow_cold_rcmin | 8.83 % | 9.06 % | 1.320 V | 0.401 V |
| fast_hot_low_rcmax | 7.02 % | 6.91 % | 1.211 V | 0.408 V |

Rx, gm and the X offset at tt, 27 C are given against bias in the following table, from the same run. The ideal columns are VT/(2·IB) and IS/(2·VT) with VT = 25.865 mV.

| IB or IS | Rx | ideal Rx | V(X) - V(Y) at Ix = 0 | gm | ideal gm |
|---|---|---|---|---|---|
| 2 uA | 6450 ohm | 6466 ohm | 9.5 mV | 39.8 uS | 38.7 uS |
| 4 uA | 3254 ohm | 3233 ohm | 8.1 mV | 77.6 uS | 77.3 uS |
| 10 uA | 1326 ohm | 1293 ohm | 6.0 mV | 187.7 uS | 193.3 uS |
| 20 uA | 676 ohm | 647 ohm | 4.3 mV | 366.6 uS | 386.6 uS |
| 40 uA | 348 ohm | 323 ohm | 2.7 mV | 715.1 uS | 773.2 uS |

The layout is 72.4 um by 143.2 um, 10,371 um2 (signoff figure ccccta.area_um2), clean in the kit's DRC deck, and matches the schematic in LVS. In that CI run, on two cores, the sign-off step took 134 s and the whole of .ci/run 163 s.

### 4.1 X route resistance

signoff notes that Magic extracts no resistance in the wires to an npn13G2, so the Rx figures above lack the route from the X follower's emitter to the X pin, which adds to Rx in full. The layout therefore runs X on six parallel tracks and spines from eight parallel emitter stubs, and the layout generator estimates each port route at the kit's high-end values (0.103 ohm/sq on Metal2 to Metal4, 20 ohm a cut). Its estimate for the X follower is 6.0 ohm (build/gds/ccccta.routes.csv of the same run), 1.6 % of the least Rx of the range, 385.8 ohm at IB = 40 uA and 85 C. tests/test_layout.py holds it under 2 %, and signoff/pending keeps rx_error open as a 'tool:' row until the extraction carries it. Added in full to the worst Rx error, it gives 11.3 %.

### 4.2 Layout picture

The picture below is the layout of build/gds/ccccta.gds from `make layouts`, drawn by KLayout in the kit's layer colours by `make plots` (python -m gurnard_sizer.plots) at commit 02d8508; its footnote names the run and commit. It shows the rows of section 1 with the pins along the top edge, the two ptap guard rings of the X loop and the pair, and the Metal4 spines of the ports.

![ccccta layout](ccccta-layout.png)

## 5 Benches

The benches are ngspice decks in benches/, run by `signoff` at every corner on the extracted netlist. They are listed in the following table.

| bench | set-up | figures |
|---|---|---|
| rx | Y at AGND, no DC current in X, 1 A (ac) out of X at 1 kHz | err_pct, rx_ohm_IB, offset_v_IB |
| gm | Y and X at AGND, Z driven 1 V (ac) from AGND, every O held at AGND | err_pct, gm_s_IS |
| swing | IB = IS = 40 uA, X swept from -76 to +76 uA (95 % of the class-A limit 2·IB), Z into VT/IB | vce_max_v, vce_min_v, vce_max_v per device |

The rx bench measures Rx at zero X current, as X1 and X2 run in the biquad once its loop has settled. At IB = 10 uA and 27 C, the bench's ideal value is the hand value 8.617333e-5 V/K × 300.15 K / 20 uA = 1293.2 ohm, and tests/test_benches.py holds the bench's Rx to it within 20 %.

## 6 Special cases

The X stage is class A: an X current beyond -2·IB cuts the follower off, and V(X) then leaves V(Y). The swing bench stops at 95 % of that limit.

V(X) - V(Y) at zero X current is 2.7 to 9.5 mV at tt in the run of section 4, from the mirror errors of the loop currents. No row limits it in this cell; in the biquad the loop of CCCCTA2 absorbs it as a DC shift of node B.

The fault pmos_follower_cascode (tests/faults/) puts back the PMOS cascode of the first design on the X follower (doc/design.md, section 4.1); in the run of section 4 the row vce_x_follower then failed at fast_hot_high with 1.926 V on the extracted netlist, while the other four corners stayed at or under 1.5 V, the least at 1.08 V (doc/design_review.rst, case C1).
