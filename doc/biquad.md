# biquad: current-mode universal biquad core

## 1 Description

biquad is the current-mode universal biquad of the reference paper "Universal Current-Controlled Current-Mode Biquad Filter Employing MO-CCCCTAs and Grounded Capacitors" (section 2), with the node map of the architecture (section 1). It holds three MO-CCCCTA variants and two grounded 10 pF capacitors. This release has the core on the schematic; the bias cell and the layout come later, and until then the benches feed the bias pins from a stand-in (section 7).

The three cells are rendered from one template, templates/ccccta.spice.j2, with the copy counts of the architecture (section 4.1). Their roles are listed in the following table.

| instance | cell | Y | X | copies | role |
|---|---|---|---|---|---|
| XIN | ccccta_in | P | AGND | inverted Z at P; +O to BR, HP and AP; -O to B | input and damping |
| XLOOP | ccccta_loop | B | AGND | Z at A (sensed); Z copies at P and N3; +O to HP; -O to B and LP | integrator loop |
| XBP | ccccta_bp | AGND | N3 | Z at N3 (sensed); +O to AP; -O to BP | band-pass and all-pass |

ccccta_in has no transconductor pair. In its place a translinear gain cell reads the X1 junction, so O1 = IS1/(4·IB1)·Ix1, linear up to the class-A limit of the X stage (review finding 2). Its Z copy is inverted, so P sees +Rx1 and the loop through P stays stable (review finding 1). The gain cell's tests and figures are in section 6.3.

C1 (node B) and C2 (node A) are 20 cap_cmim units each of 18.2 um square, 0.4998 pF a unit at cap_typ, in the subcircuit capacitors. The 30 dummy units of the 7 by 10 array are tied to VSS on both plates, as the layout will tie them (architecture, section 4.3).

A snubber of rppd (2 um by 7.6 um, about 1 kohm) and cap_cmim (16 um square, about 0.39 pF) runs from P to VSS. It damps the loop through P above 100 MHz, where the inverted Z1 copy lags past 90 degrees (section 4.2).

Sizes are in sizes/biquad.toml and sizes/ccccta_in.toml, ccccta_loop.toml and ccccta_bp.toml. `make update-netlists` renders netlist/biquad.spice from them and benches/biquad_bias.inc from the codes. No m= stands on a project cell; repeated devices are repeated instances.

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
| IB1, IS1 | bias current in | XIN's IB and IS, sunk by sg13_hv_nmos diodes |
| IB2, IS2 | bias current in | XLOOP's IB and IS |
| IB3, IS3 | bias current in | XBP's IB and IS |
| AGND | analog ground | about 1.1 V; X1, X2 and Y3 |
| VCASN, VCASP, VCASC | bias voltage | cascode gates, as in the ccccta datasheet (section 2) |
| VDD, VSS | supply | 3.3 V nominal |

The bias pins leave the top when the bias cell joins it.

## 3 Operating conditions and codes

### 3.1 Corners

The rows are met at the five corners of the specification, given in the following table.

| corner | MOS | hbt, res, cap | VDD | temperature |
|---|---|---|---|---|
| tt | tt | typ | 3.3 V | 27 C |
| slow_hot | ss | wcs | 2.97 V | 85 C |
| fast_hot_high | ff | bcs | 3.63 V | 85 C |
| slow_cold_rcmin | ss | hbt wcs, res and cap bcs | 2.97 V | 0 C |
| fast_hot_low_rcmax | ff | hbt bcs, res and cap wcs | 2.97 V | 85 C |

### 3.2 Code currents

The codes follow the architecture (section 3) and doc/model.md (section 4), with r2 = 4, k1 = 3 and k3 = 1. The currents at the 5 MHz code (N = 10) and 27 C, trim at the middle code, are given in the following table.

| current | Q = 0.5 | Q = 1 | Q = 2 | Q = 4 |
|---|---|---|---|---|
| Iu | 0.8126 uA | 0.8126 uA | 0.8126 uA | 0.8126 uA |
| IS2, IB2 | 32.5, 4.06 uA... | | | |
