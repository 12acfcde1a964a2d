# model: design equations of the MO-CCCCTA biquad

## 1 Description

The module gurnard_sizer.model computes the biquad of three MO-CCCCTAs and two grounded capacitors from its design equations, before anything is sized or simulated. It follows the reference paper "Universal Current-Controlled Current-Mode Biquad Filter Employing MO-CCCCTAs and Grounded Capacitors" (sections 2 and 3) and the node map of doc/design.md (section 2). Every figure it reports has a second computation, listed in section 6.

`python -m gurnard_sizer model` prints the model at the paper's published points beside the paper's simulated values (section 7).

## 2 Node map and conventions

The nodes are those of doc/design.md, section 2. They are listed in the following table. Voltages are taken from AGND.

| node | capacitor | terminals |
|---|---|---|
| P | Cp (parasitic, 0 in the design equations) | Iin, Y1, -Z1 (sensed by gm1), damping copy of Z2 |
| B | C1 | -O1, -O2, Y2 |
| A | C2 | Z2 main (sensed by gm2) |
| N3 | none | X3, Z3 (sensed by gm3), band-pass copy of Z2 |
| AGND | none | X1, X2, Y3 |

The outputs are LP = -O2, BP = -O3, BR = +O1, HP = +O1 + +O2 and AP = +O1 + +O3, each counted positive out of the cell. Ix leaves X, and V(X) = β·V(Y) - Rx·Ix. A Z copy sources α·Ix and an inverted copy sinks it. +O sources γ+·gm·V(Z) and -O sinks γ-·gm·V(Z). These are the paper's equations (11) to (14), with one α, β, γ+ and γ- for each CCCCTA.

## 3 Equations

### 3.1 Device laws

Rx = VT/(2·IB) and gm = IS/(2·VT), with VT = k·T/q (paper, equation (2)). At 27 C, VT is 25.865 mV.

### 3.2 Denominator, pole frequency, Q and bandwidth

Nodal analysis of the map gives the denominator D(s) = a2·s² + a1·s + a0 with the coefficients below.

| coefficient | value |
|---|---|
| a2 | α1·β1·C1·C2·Rx2 |
| a1 | α2·β2·γ-1·gm1·Rx1·C2 |
| a0 | α1·β1·α2·β2·γ-2·gm2 |

The model takes ω0 = sqrt(a0/a2), Q = sqrt(a0·a2)/a1 and BW = a1/a2. These equal the paper's equation (20) term by term. The paper's γp1 is the ratio of the O1 copy that closes the loop into C1; in this node map that copy is -O1, so γ-1 stands in its place. With every ratio at one, they reduce to the ideal forms below.

| quantity | ideal form |
|---|---|
| ω0 | sqrt(gm2/(C1·C2·Rx2)) = sqrt(IS2·IB2/(C1·C2))/VT |
| Q | (2·IB1/IS1)·sqrt(IS2·C1/(IB2·C2)) |
| BW | gm1·Rx1/(C1·Rx2) = IS1·IB2/(2·VT·C1·IB1) |

The paper's equation (10) prints BW as IS1·IB2/(VT·C1·IB1). That is twice ω0/Q of its equations (8) and (9), so the model keeps the form of equation (8). tests/test_model.py holds BW to ω0/Q.

### 3.3 Transfer functions

The numerators are given in the following table, each over D(s) and times K = gm1·Rx1.

| output | numerator over K |
|---|---|
| LP | α2·β2·γ-1·γ-2·gm2 |
| BP | α2·β2·γ-1·γ-3·gm3·Rx3·C2·s/(1 + α3) |
| BR | γ+1·(C1·C2·Rx2·s² + α2·β2·γ-2·gm2) |
| HP | γ+1·C1·C2·Rx2·s² + α2·β2·gm2·(γ+1·γ-2 - γ-1·γ+2) |
| AP | γ+1·(C1·C2·Rx2·s² + α2·β2·γ-2·gm2) - α2·β2·γ-1·γ+3·gm3·Rx3·C2·s/(1 + α3) |

LP, HP and BR match the paper's equations (15), (17) and (18) with the same label map. BP and AP carry α2 more than the paper's (16) and (19), the ratio of the Z2 copy at N3, as doc/design.md states in section 2. Every output has the gain K in its pass band, and K = IS1/(4·IB1).

The model also solves the node equations directly at each frequency, with a capacitance Cp on node P and either sense of Z1. This nodal solution is the route that the macromodel check compares with.

### 3.4 All-pass condition

AP is all-pass when γ+3·gm3·Rx3/(1 + α3) = γ+1·gm1·Rx1/(α1·β1). With ideal ratios this is gm3·Rx3/2 = gm1·Rx1, that is IS3·IB1 = 2·IS1·IB3 (paper, section 2). The model reports the relative mismatch and solves the condition for IB3.

### 3.5 Sensitivities

The paper's closed forms (equations (21) and (22)) give the sensitivities of ω0 and Q to every element and ratio: ±1/2 for C1, C2, Rx2, gm2, α2, β2 and γ-2, ±1 for gm1, Rx1, α1, β1 and the loop copy γ-1, and zero for the rest. The model also takes each one as a central finite difference of its own ω0 and Q. To the bias currents, ω0 has 1/2 to IS2 and to IB2 and -1 to the absolute temperature at fixed currents. Q has 1 to IB1, -1 to IS1, 1/2 to IS2 and -1/2 to IB2.

## 4 Codes and currents

The codes follow doc/design.md, section 3. All currents scale from the PTAT unit current Iu = 0.8126 uA × T/300.15 K, so fo does not depend on temperature. The currents for one code are given in the following table.

| current | value |
|---|---|
| IB2, IS2 | N·Iu/sqrt(r2), N·Iu·sqrt(r2) |
| IS1, IB1 | k1·N·Iu, Q·IS1/(2·sqrt(r2)) |
| IS3, IB3 | k3·N·Iu, IS3·IB1/(2·IS1) |

The fo code N runs from 1 to 31, and fo = N × 0.5 MHz at C1 = C2 = 10 pF. The Q codes 0 to 3 give Q of 0.5, 1, 2 and 4. The 4-bit trim multiplies Iu by 0.79 + 0.03 × code, from 0.79 at code 0 to 1.24 at code 15; the middle code 7 gives 1.00.

## 5 Large-signal laws and budgets

The laws below stand behind findings 2, 3 and 4 of the first design review (doc/design_review.rst, section 2, and doc/design.md, section 7.1).

| law | form | finding |
|---|---|---|
| pair driven by one class-A X follower | O = IS·x/(2 + x), x = Ix/(2·IB) | 2 |
| translinear gain cell | O = IS·Ix/(4·IB) up to the class-A limit \|Ix\| < 2·IB | 2 |
| fo(N) with series resistance Rs in the X2 path | Rx2 becomes VT/(2·IB2) + Rs | 3 |
| currents after the 27 C trim | C·(T/300.15 K)/(1 + TC1·(T - 27 C)) | 4 |

At IB1 = 8.13 uA the pair law reaches 1 % THD (harmonics 2 to 5) at 0.650 uA peak. The gain cell has no distortion below the class-A limit. With Rs above zero, fo(20)/fo(2) is under 10 at any current scale, so codes 2 and 20 cannot pass fo_low and fo_high together. With r2 = 1 the ratio is 9.96 at 7 ohm and 9.75 at 47 ohm, as in review finding 3 (doc/design_review.rst). Codes 1 and 21 pass at both.

After the trim, currents at slow_hot and fast_hot_low_rcmax are 1.30 times their tt value (cap_cmim 1.10, rppd TC1 of 170 ppm/K). The 1 mA supply row therefore allows 0.77 mA at tt. Untrimmed, fo moves from 0.826 (res and cap wcs) to 1.235 (both bcs) times nominal.

## 6 Second computations

Each figure of the model is held to a second computation by tests/test_model.py, as the following table lists.

| figure | first route | second route |
|---|---|---|
| fo at the published point | model | hand value 120 uA/(2π·25.865 mV·0.2 nF) = 3.692 MHz, to 0.1 % |
| ω0, Q, BW | derived denominator | paper's equations (8), (9) and (20) |
| transfer functions | closed-form numerators | nodal solution, to 1e-9 |
| transfer functions and poles | nodal solution with Cp | ngspice .ac and .pz of the macromodel |
| sensitivities | paper's closed forms | finite difference of the model, to 1e-4 |
| all-pass IB3 | closed form | flat \|AP\| from the nodal solution |
| THD | DFT of the law | hand-worked square law, HD2 = a·A/2 |

The macromodel is a controlled-source CCCCTA (tests/cases/macromodel/ccccta_macro.spice) with the port relations of section 2, wired as the biquad of section 2 with Cp on node P. It serves tests only and never a signed-off block. The deck tests/cases/macromodel/biquad_ac.sp runs .ac of all five outputs at nine frequencies from fo/10 to 10·fo and .pz of the circuit. The test points and the largest differences are given in the following table, from a run of the helper run_macro of tests/test_model.py at each point, at commit 8ef5257 with ngspice 45.

| point | Cp | fo (model) | Q (model) | largest \|sim - model\|/K | largest pole difference |
|---|---|---|---|---|---|
| published, ideal | 0.2 pF | 3.692 MHz | 1.000 | 3.2e-6 | 1.5e-6 |
| 5 MHz code, Q = 1, unequal ratios | 0.2 pF | 4.763 MHz | 0.998 | 4.9e-6 | 1.2e-6 |
| 5 MHz code, Q = 4, ideal | 0.2 pF | 5.000 MHz | 4.000 | 1.9e-6 | 7.5e-7 |

The differences come from the six digits that ngspice prints. The test holds them under 1e-3 of K, and the poles under 1e-4. With the design's inverted Z1 no pole lies in the right half plane.

## 7 Published points

The three tables below are printed by `python -m gurnard_sizer model` at commit 8ef5257. The paper's values come from its PSPICE runs with HFA3096 transistor models (section 4) and gate nothing; the tests hold the model to the equations.

The published operating point is compared first.

| quantity | model | paper (simulated) |
|---|---|---|
| VT | 25.865 mV | |
| Rx1, Rx2 | 215.5 ohm | |
| Rx3 | 431.1 ohm | |
| gm1 = gm2 = gm3 | 4.639 mS | |
| fo | 3.692 MHz | 3.58 MHz |
| Q | 1.000 | 1 (design) |
| BW = ω0/Q | 3.692 MHz | |
| all-pass mismatch | 0.0 | |

The Q sweep changes IS1 and keeps the other currents of the published point.

| IS1 | Q model | Q paper | fo model |
|---|---|---|---|
| 30 uA | 8.000 | 7.20 | 3.692 MHz |
| 60 uA | 4.000 | 3.81 | 3.692 MHz |
| 120 uA | 2.000 | 1.91 | 3.692 MHz |
| 240 uA | 1.000 | 0.96 | 3.692 MHz |
| 480 uA | 0.500 | 0.49 | 3.692 MHz |

The fo sweep sets IB2 = IS2, with IB1 = 240 uA, IB3 = 30 uA and IS1 = IS3 = 240 uA.

| IB2 = IS2 | fo model | fo paper | Q model |
|---|---|---|---|
| 60 uA | 1.846 MHz | 1.75 MHz | 2.000 |
| 120 uA | 3.692 MHz | 3.43 MHz | 2.000 |
| 280 uA | 8.615 MHz | 7.52 MHz | 2.000 |

The paper's simulated fo sits 3 to 13 % under the equations, the more so at higher current. Its Q sits 2 to 10 % under, the more so at high Q.

## 8 Special cases

With a non-inverted Z1, node P shows -Rx1. At the 5 MHz code with r2 = 1 and k1 = 2 (Rx1 = 1.59 kohm) and 0.2 pF on P, the model and the macromodel both give a real pole at +495.0 MHz. The +505 MHz of review finding 1 (doc/design.md, section 7.1) is 1/(2π·Rx1·Cp) alone; the loop moves it by 2 %. With this sense the damping term also changes sign, so the biquad's own poles move into the right half plane at 2.53 ± 4.35j MHz. tests/test_model.py keeps this case.

A negative, zero, missing or non-numeric current, capacitance or ratio raises ModelError with the parameter's name, as do a code out of range and an X current at or past the class-A limit.
