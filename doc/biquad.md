# biquad: current-mode universal biquad core

## 1 Description

biquad is the current-mode universal biquad of the reference paper "Universal Current-Controlled Current-Mode Biquad Filter Employing MO-CCCCTAs and Grounded Capacitors" (section 2), with the node map of doc/design.md (section 2). It holds three MO-CCCCTA variants and two grounded 10 pF capacitors. This release has the core on the schematic. The bias cell and the layout come later, and until then the benches feed the bias pins from a stand-in (section 7).

The three cells are rendered from one template, templates/ccccta.spice.j2, with the copy counts of doc/design.md (section 4.1). Their places in the core are listed in the following table.

| instance | cell | Y | X | copies | role |
|---|---|---|---|---|---|
| XIN | ccccta_in | P | AGND | inverted Z at P; +O to BR, HP and AP; -O to B | input and damping |
| XLOOP | ccccta_loop | B | AGND | Z at A (sensed); Z copies at P and N3; +O to HP; -O to B and LP | integrator loop |
| XBP | ccccta_bp | AGND | N3 | Z at N3 (sensed); +O to AP; -O to BP | band-pass and all-pass |

ccccta_in has no transconductor pair. In its place a translinear gain cell reads the X1 junction, so O1 = IS1/(4·IB1)·Ix1, linear up to the class-A limit of the X stage (doc/design_review.rst, finding 2). Its Z copy is inverted, so P sees +Rx1 and the loop through P stays stable (doc/design_review.rst, finding 1).

C1 (node B) and C2 (node A) are 20 cap_cmim units each, 18.2 um square and 0.4998 pF a unit at cap_typ, in the subcircuit capacitors. The 30 dummy units of the 7 by 10 array have both plates on VSS, as the layout will tie them (doc/design.md, section 4.3).

A snubber of rppd (2 um by 7.6 um, about 1 kohm) and cap_cmim (16 um square, about 0.39 pF) runs from P to VSS. It damps the loop through P above 100 MHz, where the inverted Z1 copy lags past 90 degrees (section 4.2).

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
| IB1, IS1 | bias current in | IB and IS of XIN, each sunk by an sg13_hv_nmos diode |
| IB2, IS2 | bias current in | IB and IS of XLOOP |
| IB3, IS3 | bias current in | IB and IS of XBP |
| AGND | analog ground | about 1.1 V, on X1, X2 and Y3 |
| VCASN, VCASP, VCASC | bias voltage | cascode gates, as in the ccccta datasheet (section 2) |
| VDD, VSS | supply | 3.3 V nominal |

The bias pins leave the top when the bias cell joins it.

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

The codes follow doc/design.md (section 3) and the model datasheet (section 4), with r2 = 4, k1 = 3 and k3 = 1. At the Q = 4 code, IB1 and IB3 run at 0.93 of their law (section 4.3). The currents at the 5 MHz code (N = 10), 27 C and the middle trim code are given in the following table, in uA.

| current | Q = 0.5 | Q = 1 | Q = 2 | Q = 4 |
|---|---|---|---|---|
| IB2 | 4.063 | 4.063 | 4.063 | 4.063 |
| IS2 | 16.25 | 16.25 | 16.25 | 16.25 |
| IS1 | 24.38 | 24.38 | 24.38 | 24.38 |
| IB1 | 3.047 | 6.095 | 12.19 | 22.67 |
| IS3 | 8.126 | 8.126 | 8.126 | 8.126 |
| IB3 | 0.508 | 1.016 | 2.031 | 3.779 |

By hand, fo = sqrt(IS2·IB2)/(2π·VT·C) = 8.126 uA/(2π × 25.865 mV × 9.996 pF) = 5.002 MHz at this point.

## 4 Design choices

### 4.1 Excess phase and the AP crossing

Q = 4 within 20 % and the AP crossing within 5 % of the BP peak are the rows most at risk from excess phase. Any lag θ common to the loop moves the AP -180 degree crossing below fo by about θ/(4·Q) of fo, since the all-pass phase falls by 4·Q radians for each relative unit of frequency at fo. A crossing 4.4 % low at Q = 1 is a lag of about 10 degrees at 5 MHz.

The largest lag is the input path. The current into P reaches X1 through 1/(1 + s·CP·Rx1), where CP is the capacitance on P, and Rx1 = VT/(2·IB1) is 2.1 kohm at the Q = 1 code. The choices below shorten it.

- Small MOS devices. The mirrors and cascodes are 0.5 um long and 2 um to 4 um wide a finger (sizes/ccccta_*.toml), against 0.5 um to 1 um long and 10 um to 40 um wide in the first sizes. The first sizes gave q_q4 = 13.3 at tt, and P latched at the Q = 4 code.
- k1 = 3 in place of the design's 2 (doc/design.md, section 3.2). It runs ccccta_in at 1.5 times the current, so Rx1 and its mirror poles are 1.5 times faster. IB1 of the Q code follows IS1, so Q does not change.
- The snubber of section 1, which damps the loop through P at the Q = 4 code, where IB1 is largest and that loop fastest.

### 4.2 Study of k1 and the snubber

The variants were compared with hand runs of a copy of benches/ac.sp on variant sizes, at the five corners, before this release's netlist was rendered. In those runs the X follower and the gain cell were four repeated single-emitter devices each (section 4.4); on the final sizes they gave the same fo, Q and crossing at tt to 0.3 %. The W variants run IB1 and IB3 at 0.93 of their law at the Q = 4 code (section 4.3). The results are given in the following table, with the AP crossing at the corners where it was largest. "Latches" means that P moved by more than 1 mV after the 10 nA pulse at the Q = 4 code.

| variant | k1 | snubber | fo_ap_bp | P after the pulse |
|---|---|---|---|---|
| V8 | 2 | 1 kohm, 0.30 pF | 5.28 % at slow_cold_rcmin | latches at fast_hot_high (50 mV) and slow_cold_rcmin (22 mV) |
| V13 | 2 | 1 kohm, 0.40 pF | 5.47 % at fast_hot_high, 5.79 % at slow_cold_rcmin | settles |
| V14 | 2 | 1 kohm, 0.35 pF | 5.26 % and 5.58 % at the same two | settles |
| V15 | 2 | 1.5 kohm, 0.35 pF | as V14 | settles |
| V16 | 3 | 1 kohm, 0.30 pF | 4.12 % and 4.48 % at the same two | latches (9 mV and 16 mV) |
| W1 (chosen) | 3 | 1 kohm, 0.40 pF | 4.81 % at slow_cold_rcmin | settles |
| W2 | 3 | 0.7 kohm, 0.40 pF | as W1 | settles |
| W3 | 3 | 1 kohm, 0.50 pF | 4.82 % and 5.16 % at the same two | settles |
| W4 | 4 | 1 kohm, 0.40 pF | 3.89 % at fast_hot_high; other corners not kept | settles |

The snubber capacitor trades the crossing against settling: 0.30 pF latches and 0.50 pF moves the crossing past 5 %. The resistor matters little from 0.7 to 1.5 kohm. k1 = 4 gains about another 0.5 % on the crossing at fast_hot_high, but it costs more supply current (section 4.3).

### 4.3 Supply current and the Q = 4 factor

The VDD current at fo code 20, tt and the trim code of the search is given in the following table, in uA. The figures are from benches/supply.sp on a copy of the sizes with each k1, stand-in currents included.

| k1 | Q = 0.5 | Q = 1 | Q = 2 | Q = 4 |
|---|---|---|---|---|
| 2 | 632 | 692 | 814 | 1026 |
| 3 | 757 | 843 | 1019 | 1328 |

Both pass the 1 mA row at the Q = 4 code, already at tt, and P oscillates there with either (section 6.4). The hand runs of the study of section 4.2 gave 373, 415, 500 and 647 uA for k1 = 3, half of these figures at every Q code: they were read at fo code 10, not 20. k1 = 3 was taken on those figures. The codes set Q = 4 by raising IB1 and IB3 fourfold (doc/design.md, section 3.2), so ccccta_in carries IB1 = 45 uA at fo code 20. The row is a miss (section 6.5).

Excess phase lifts Q at the Q = 4 code: with IB1 and IB3 at their law, q_q4 read 4.76 at tt with k1 = 2. The codes run IB1 and IB3 at 0.93 of their law at that code (q_factors in sizes/biquad.toml), which gave 4.35 with k1 = 2 and gives 4.25 now.

### 4.4 One four-emitter device for the follower and the gain cell

The X follower and the gain cell of ccccta_in are one npn13G2 of four emitters each (Nx = 4). Four repeated single-emitter devices gave the same figures at tt: fo_ap_bp 4.358 % against 4.348 %, q_q4 4.253 against 4.252, in a hand run of signoff's tt deck on each netlist. But the operating point failed with them: in benches/gain_cell.sp at its first point, and in the first op of benches/ac.sp at tt. ngspice reported NaN in the self-heating node of the kit's npn13G2, and every node went to NaN. With self-heating off (selft=0) the gain-cell bench converged on the same netlist. The kit's device keeps its self-heating here, so the parallel devices were merged.

## 5 Results on the schematic

The figures below are from `signoff run signoff/biquad.toml` at commit 82aeaf5, on netlist/biquad.spice with the bench bias stand-in, unless a section names another run. The run ended in SIGNOFF OPEN. Every row that it measured is listed in signoff/pending, because there is no layout yet and the stand-in holds the bias pins.

### 5.1 fo, Q and the AP crossing at each corner

The ac bench's figures at each corner are given in the following table.

| figure | limit | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|---|
| trim code | | 8 | 15 | 2 | 2 | 15 |
| fo, MHz | 4.25 to 5.75 | 4.982 | 4.808 | 5.039 | 5.081 | 4.894 |
| Q at the Q = 1 code | 0.8 to 1.2 | 0.980 | 1.052 | 0.987 | 0.993 | 1.034 |
| Q at the Q = 4 code | 3.2 to 4.8 | 4.252 | 3.761 | 4.046 | 4.596 | 3.831 |
| fo at the Q = 4 code, MHz | | 4.790 | 4.642 | 4.844 | 4.857 | 4.735 |
| AP crossing against BP peak, % | at most 5 | 4.35 | 4.05 | 4.44 | 4.79 | 3.82 |
| AP gain at fo over its gain at fo/10 | | 0.940 | 1.008 | 0.954 | 0.972 | 0.995 |
| untrimmed fo, MHz (stretch) | 4.25 to 5.75 | 4.840 | 3.894 | 5.914 | 5.973 | 3.964 |
| Re V(P)/I(IIN) over Rx1 | 0.8 to 1.25 | 1.000 | 1.057 | 1.004 | 1.006 | 1.037 |
| largest V(P) shift after the pulse, V | under 1e-3 | 1.7e-8 | 8.0e-8 | 1.5e-8 | 2.4e-8 | 1.1e-8 |
| largest V(P) peak to peak over the last quarter, V | under 1e-3 | 5.7e-8 | 4.7e-8 | 6.8e-8 | 6.9e-8 | 5.1e-8 |

The last row is the settle check as it now stands (benches/biquad_settle.ctl, section 5.11): the peak-to-peak swing of V(P) from 300 ns to 400 ns after the pulse, the worst of the Q = 1, 4 and 0.5 codes. It is from `signoff run signoff/biquad.toml` at commit 76165db (section 5.11), whose other ac figures equal the table's to the digits shown.

fo_5mhz, q_1, q_4, fo_ap_bp and zin_rx1 are met on the schematic at every corner. The crossing's margin is least at slow_cold_rcmin, 0.21 % of fo. The trim reaches code 15, its top, at slow_hot and fast_hot_low_rcmax, and code 2 at the two corners with bcs passives; the search tries codes 1 to 15 and never returns code 0.

### 5.2 Pass-band gains

The real part of each output at its pass band, Q = 1 code, is given in the following table. LP, BR and AP are read at fo/10, HP at 10·fo and BP at its peak.

| output | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| LP | 1.029 | 0.966 | 1.031 | 1.016 | 0.984 |
| BP | 0.972 | 1.016 | 0.991 | 0.984 | 1.009 |
| BR | 1.133 | 1.099 | 1.146 | 1.120 | 1.100 |
| HP | 1.302 | 1.241 | 1.338 | 1.317 | 1.231 |
| AP | 1.121 | 1.086 | 1.135 | 1.109 | 1.088 |

Every gain is positive, as the model's transfer functions give. BR, HP and AP pass through the gain cell, whose gain runs 7 % above IS1/(4·IB1) (section 6.3). HP at 10·fo reads 12 % to 18 % above BR; its cause is not studied yet, and no row holds it.

### 5.3 Mismatch

The ten seeded mismatch samples at tt are given in the following table.

| sample | trim code | Q at Q = 1 | Q at Q = 4 | AP crossing, % | AP gain at fo |
|---|---|---|---|---|---|
| 1 | 8 | 0.700 | 2.669 | 6.02 | 0.591 |
| 2 | 10 | 0.966 | 4.032 | 4.20 | 0.806 |
| 3 | 7 | 0.975 | 4.179 | 4.31 | 0.882 |
| 4 | 8 | 0.756 | 3.354 | 5.92 | 0.820 |
| 5 | 9 | 0.971 | 4.115 | 4.54 | 1.009 |
| 6 | 9 | 1.028 | 4.573 | 4.03 | 0.990 |
| 7 | 9 | 0.748 | 3.102 | 5.61 | 0.787 |
| 8 | 11 | 1.420 | 6.529 | 2.92 | 1.423 |
| 9 | 8 | 0.874 | 3.924 | 4.75 | 1.119 |
| 10 | 8 | 1.112 | 5.373 | 3.90 | 1.057 |

q_4_mismatch is missed: 4 of the 10 samples lie outside 3.2 to 4.8 (section 6.1).

### 5.4 Tuning range and Q over the codes

benches/tune.sp trims once, then reads fo and Q from the BP response at fo codes 1, 2, 5, 10, 15, 20 and 21 at the Q = 1 code. Its figures at each corner are given in the following table.

| figure | limit | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|---|
| fo at code 1, MHz | at most 1.0 | 0.507 | 0.494 | 0.512 | 0.516 | 0.505 |
| fo at code 21, MHz | at least 10.0 | 10.35 | 9.82 | 10.40 | 10.60 | 10.02 |
| Q at code 1 | | 0.885 | 0.957 | 0.855 | 0.927 | 0.945 |
| Q at code 21 | | 1.054 | 1.192 | 1.102 | 1.051 | 1.156 |
| largest \|Q - 1\| over the codes, % | at most 15 | 11.5 | 19.2 | 14.5 | 7.3 | 15.6 |

At every corner Q rises with the code, from below 1 at code 1 to above 1 at code 21. fo_low is met everywhere; fo_high and q_tune miss at slow_hot, and q_tune at fast_hot_low_rcmax (sections 6.6 and 6.7).

### 5.5 Supply current

benches/supply.sp trims once, then reads the VDD current in an op at fo code 20 and each Q code, stand-in currents included. The currents at each corner are given in the following table, in mA.

| Q code | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| 0.5 | 0.757 | 0.961 | 0.826 | 0.628 | 0.966 |
| 1 | 0.843 | 1.077 | 0.919 | 0.701 | 1.081 |
| 2 | 1.019 | 1.312 | 1.112 | 0.847 | 1.315 |
| 4 | 1.328 | 1.765 | 1.466 | 1.100 | 1.749 |
| run | void | | | void | |

The deck then runs the settle .tran at the Q = 4 code. At tt and slow_cold_rcmin P ends 42 mV and 40 mV from its start and swings 0.107 V and 0.118 V peak to peak over the last quarter (section 5.11), so signoff voids those runs; the currents above are from their logs. The row misses at every corner (sections 6.4 and 6.5).

### 5.6 Dynamic range

benches/thd.sp trims once, then drives P with a sine at 625 kHz (fo/8) at the 5 MHz and Q = 1 codes, at 0.30, 0.45 and 0.65 of the class-A limit 2·IB1. Each record is 16 whole periods of the LP current after 4 periods of lead-in. benches/thd.py takes the THD from harmonics 2 to 5 by a DFT over the whole periods, with no window, and interpolates the 1 % point on log-log axes. The same deck integrates the LP output noise from 1 kHz to 2·fo. The figures at each corner are given in the following table.

| figure | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| THD at 0.30 / 0.45 / 0.65 of 2·IB1, % | 0.32 / 0.67 / 1.49 | 0.74 / 1.19 / 2.03 | 0.44 / 0.79 / 1.55 | 0.30 / 0.64 / 1.46 | 0.56 / 0.93 / 1.66 |
| input peak at 1 % THD, uA | 6.81 | 6.30 | 6.93 | 5.75 | 7.65 |
| LP rms at 1 % THD, uA | 4.99 | 4.33 | 5.09 | 4.17 | 5.36 |
| LP noise, 1 kHz to 10 MHz, nA rms | 42.0 | 45.4 | 45.2 | 36.9 | 46.2 |
| dynamic range, dB (limit at least 40, stretch 50) | 41.5 | 39.6 | 41.0 | 41.0 | 41.3 |

The estimate of doc/design.md (section 5.4) is 44 dB at r2 = 4: an LP output of 2.9 uA rms at 1 % THD, set by an LP peak of about 0.25·IS2, over 18 nA rms of shot noise. At tt the LP output reaches 4.99 uA rms, a peak of 0.42·IS2, so the loop suppresses the pair's tanh law better than estimated (+4.7 dB). The noise is 42.0 nA, 2.3 times the estimate (-7.4 dB): the estimate counts the shot noise of about twelve sources, and the largest contributors (section 5.8) are the stand-in's PTAT resistor and MOS bias devices that it leaves out. At slow_hot THD rises faster with amplitude and the 1 % point falls to an LP peak of 0.28·IS2.

### 5.7 Swing

The swing bench (benches/biquad_swing.sp) drives P at fo/8 at fo codes 1 and 21 and the Q = 1 code, at 0.1, 0.3 and 0.9 of 2·IB1, and reads the highest VCE over all nineteen npn13G2 devices of the core in each record. benches/biquad_swing.py finds the 1 % THD amplitude at each code with the functions of thd.py and interpolates the highest VCE there. The figures are given in the following table, in V.

| figure | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| highest VCE at code 1 | 1.107 | 1.030 | 1.014 | 1.148 | 1.018 |
| highest VCE at code 21 | 1.175 | 1.099 | 1.093 | 1.210 | 1.086 |

vce_max is met at every corner, with 0.29 V to spare at slow_cold_rcmin.

### 5.8 Noise

benches/noise.sp runs .noise of the LP output at the 5 MHz and Q = 1 codes, and benches/noise.py ranks the devices by their integrated contribution from 1 kHz to 2·fo. No row reads it, so `signoff run` does not run it; the figures below are from `signoff sim signoff/biquad.toml noise --schematic` at tt and slow_hot, on the netlist of commit 82aeaf5. The LP output noise density at tt is 21.4 pA/√Hz at 100 kHz, 10.7 pA/√Hz at 1 MHz and 15.1 pA/√Hz at 5 MHz. The five largest contributors, as shares of the output noise power, are given in the following table.

| rank | device | role | tt | slow_hot |
|---|---|---|---|---|
| 1 | XRUNIT (stand-in) | rppd of the PTAT unit current | 15.5 % | 12.0 % |
| 2 | XLOOP.XMNIBP | IB2 mirror to the bias of the loop source | 8.9 % | 9.9 % |
| 3 | XLOOP.XMPL | PMOS source of the X loop, at IB2 | 5.5 % | 6.1 % |
| 4 | XLOOP.XMPIB | PMOS diode of that bias | 5.5 % | 6.0 % |
| 5 | XIN.XMPG | PMOS source of the gain cell | 4.6 % | 4.6 % |

The first is part of the stand-in, which copies its resistor's noise into every bias pin without loss; the bias cell will set that term. The next three are the small bias devices of ccccta_loop (5 um by 1 um and 20 um by 2 um in four fingers), whose noise moves IB2 and so Rx2.

### 5.9 Full forms against short forms

The CI benches run short forms (doc/design.md, section 5.5). `.venv/bin/python benchmarks/full_forms.py` ran the full forms once at tt, on commit 82aeaf5: tune.sp over every fo code 1 to 21, and thd.sp with its three peaks narrowed round the 1 % point four times (each round halves the bracket in log scale). The two forms are compared in the following table.

| figure | short form | full form |
|---|---|---|
| fo at code 1 / code 21, MHz | 0.507 / 10.35 | 0.507 / 10.35 |
| largest \|Q - 1\|, % | 11.45 at code 1 | 11.45 at code 1 |
| input peak at 1 % THD, uA | 6.806 | 6.864 |
| LP rms at 1 % THD, uA | 4.988 | 5.031 |
| dynamic range, dB | 41.49 | 41.56 |

Over every code Q rises steadily from 0.886 at code 1 to 1.054 at code 21, so the short list holds the extremes. The short form's log-log interpolation between 0.45 and 0.65 of 2·IB1 reads the 1 % point 0.8 % low and the dynamic range 0.07 dB low.

### 5.10 Bode plots

The two plots below are drawn by `make plots` (python -m gurnard_sizer.plots) from the raw files that benches/ac.sp writes in the run `make sim BLOCK=biquad BENCH=ac CORNER=tt,slow_hot,fast_hot_high,slow_cold_rcmin,fast_hot_low_rcmax SAMPLES=0` that `make plots` makes, at commit 02d8508; each names its run and commit in its footnote. They show the magnitude and phase of LP, BP, BR, HP and AP, in A per A of input, at the 5 MHz fo code after the trim search, from 100 kHz to 100 MHz at 50 points a decade. The dashed line marks 5 MHz.

The first plot overlays the four Q codes at tt.

![Five responses at tt, each Q code](biquad-bode-q.svg)

The pass-band gains fall as Q rises, as the gain K = IS1/(4·IB1) gives (model datasheet, section 3.3): LP at fo/10 is 1.94, 1.03, 0.53 and 0.31 at the Q = 0.5, 1, 2 and 4 codes. The BR notch falls on the 4.79 MHz point of the sweep at every code, 19 dB to 21 dB deep there; the sweep's steps of 4.7 % do not resolve its depth. HP has a floor below fo, 0.12 of the input at 100 kHz at the Q = 1 code, about the difference of the BR and LP pass-band gains (section 5.2), and a null near 1.5 MHz where that floor cancels the s² term. At the Q = 0.5 code BR and AP peak at 83 MHz, 8 dB and 10 dB above their pass band, and HP there reaches +15 dB; the cause is not studied.

The second plot overlays the five corners at the Q = 1 code.

![Five responses at the Q = 1 code, each corner](biquad-bode-corners.svg)

The plotted data agree with sections 5.1 and 5.2. fo from the BP -3 dB points of these sweeps is 4.808 MHz to 5.080 MHz, and Q 0.980 to 1.052, within 0.002 of the table of section 5.1. LP, BR and AP at fo/10, HP at 10·fo and the BP peak lie within 0.002 of the table of section 5.2. The AP phase crosses -180 degrees at 4.61 MHz to 4.84 MHz.

### 5.11 Settling after the pulse

Every biquad bench sources benches/biquad_settle.ctl last. At each of the bench's code pairs it runs a 400 ns .tran from the operating point with a 10 nA, 1 ns pulse into P at 10 ns, and reads two figures of V(P): the peak-to-peak swing over the last quarter, 300 ns to 400 ns, which shows a ring whatever value it ends at, and the shift from start to end, which shows a latch to another level. Either above 1 mV voids the run. The code pairs of each bench are given in the following table.

| bench | fo codes | Q codes |
|---|---|---|
| ac | 10 | 1, 4 and 0.5 (codes 1, 3 and 0) |
| tune | 1 and 21 | 1 |
| supply | 20 | 4 (code 3) |
| thd | 10 | 1 |
| swing | 1 and 21 | 1 |

The worst swing over each bench's pairs, in V, is given in the following table, from `signoff run signoff/biquad.toml` at commit 76165db on the schematic.

| bench | tt | slow_hot | fast_hot_high | slow_cold_rcmin | fast_hot_low_rcmax |
|---|---|---|---|---|---|
| ac | 5.7e-8 | 4.7e-8 | 6.8e-8 | 6.9e-8 | 5.1e-8 |
| tune | 2.8e-7 | 2.6e-7 | 3.2e-7 | 3.1e-7 | 2.6e-7 |
| supply | 0.107 | 3.3e-8 | 1.5e-8 | 0.118 | 7.1e-9 |
| thd | 1.0e-8 | 1.2e-8 | 1.2e-8 | 1.3e-8 | 1.2e-8 |
| swing | 2.8e-7 | 2.6e-7 | 3.2e-7 | 3.1e-7 | 2.6e-7 |

The worst shift in the same run is 8.0e-8 V in ac, 4.1e-8 V in tune and swing and 2.6e-9 V in thd. In supply it is 42 mV at tt and 40 mV at slow_cold_rcmin, where P oscillates (section 6.4), and at most 5.3e-6 V at the other corners. Only supply at tt and slow_cold_rcmin breaks the check; signoff voids those two runs, as it did under the end-point check before. The swing reads 0.107 V and 0.118 V there, against shifts of 42 mV and 40 mV: the end point alone read the oscillation at under half its size.

## 6 Misses and their causes

### 6.1 Q under mismatch

Q moves with the whole gain of the damping path. By the model's sensitivities (model datasheet, section 3.5), Q moves to the first power with gm1·Rx1, α1, β1 and the loop copy γ-1. In ccccta_in, gm1·Rx1 is the gain cell's IS1/(4·IB1), set by a translinear loop of npn13G2 devices, and the ratios are MOS mirrors of 0.5 um length.

Both kinds of device mismatch were run alone, on a copy of signoff's tt sample deck with the other kind's .lib lines at their typical section, at seeds 1 to 4. npn13G2 mismatch alone gave q_q4 of 2.86, 5.71, 4.22 and 4.08; MOS, resistor and capacitor mismatch alone gave 4.31, 4.68, 5.22 and 4.54. The kit draws each npn13G2's area with 10 % sigma whatever its emitter count (the mismatch .lib of the hbt models), so larger devices do not help; only more independent devices in each position average it down. The MOS part falls with gate area, which the excess phase of section 4 holds small. Meeting the row needs both, and is the next sizing task. The row stays in signoff/pending with its figure.

The same samples move the AP crossing from 2.9 % to 6.0 % and the AP gain at fo from 0.59 to 1.42, since the all-pass condition holds through the same ratios. No row measures the crossing under mismatch.

### 6.2 Untrimmed fo (stretch)

The stretch row fo_untrimmed is missed at four corners: 3.89 MHz at slow_hot to 5.97 MHz at slow_cold_rcmin. This is the passives' spread that the trim takes out (doc/design.md, section 3.3); the trimmed fo meets its row everywhere.

### 6.3 Gain-cell linearity

tests/test_gain_cell.py sweeps Ix of ccccta_in from -90 % to +90 % of its class-A limit 2·IB at the 5 MHz and Q = 1 codes. The output leaves its tangent at Ix = 0 by 1.40 % at -90 %, 1.15 % at -80 % and -0.86 % at +90 %, against 1 %. The pair law of finding 2 (doc/design_review.rst) leaves it by 81 % at -90 % over the same sweep. The small-signal gain is 1.070 against IS/(4·IB) = 1.001, and the output at Ix = 0 is 1.12 uA. The case stays in as a listed miss (tests:gain_cell_linearity).

### 6.4 P oscillates at fo code 20 and the Q = 4 code

At tt and slow_cold_rcmin, P oscillates after the settle pulse at fo code 20 and the Q = 4 code, about 110 mV peak to peak at tt. IB1 is 45 uA there, twice its value at the 5 MHz code, where P settles. A .tran at tt shows the largest swing on the loop through the inverted Z1 copy of ccccta_in: the copy's PMOS drain (zip, 0.51 V peak to peak), the X mirror diode (xdio) and the X follower's collector (xcol). The attempts of the following table were hand runs at tt on copies of the sizes, with the P swing over the last 100 ns of a 400 ns .tran after the pulse.

| attempt | code 20, Q = 4 | code 10, Q = 4 |
|---|---|---|
| as built | 109 mV | 57 nV |
| snubber resistor 0.3, 0.5 or 0.7 kohm in place of 1 kohm | oscillates | not run |
| pmos.cascode 4 um in place of 2 um | 126 mV | 57 nV |
| nmos.inverted 4 um in place of 2 um | 134 mV | 45 mV |
| pmos.x 8 um in place of 4 um | 122 mV | 18 mV |
| nmos.collector 4 um in place of 2 um | 125 mV | 57 nV |
| snubber 0.5 kohm and 0.6 pF (20 um square) | 23 nV | 57 nV |
| ccccta_in pmos.x 2 um in place of 4 um | 81 mV | 57 nV |
| ccccta_in nmos.inverted 1 um in place of 2 um | 61 mV | 57 nV |

Wider mirror devices add capacitance inside the same loop and make the 5 MHz code oscillate too; narrower ones lower the swing but do not stop it. A larger snubber does stop it: with 0.5 kohm and 0.6 pF, or 0.5 kohm and 0.5 pF, P settles at code 20 at tt and slow_cold_rcmin in the supply bench. But the snubber lags the input path at the 5 MHz code, and the AP crossing at slow_cold_rcmin then reads 5.58 % and 5.15 % against 5 % (`signoff sim ... ac` on a copy with each snubber). The loop needs its own compensation, or Q = 4 set without raising IB1 (section 6.5). This is the most serious finding of these benches: the runs are void, and the rows that they serve stay listed.

### 6.5 Supply current

The supply row misses at every corner, 1.10 to 1.76 mA at the Q = 4 code against 1 mA (section 5.5). The Q = 0.5 code stays under 1 mA everywhere, and the Q = 1 code everywhere but at slow_hot and fast_hot_low_rcmax. The codes set Q = 4 by raising IB1 and IB3 fourfold, and with k1 = 3 ccccta_in carries IB1 = IS1 of 45 uA at code 20. Q goes as IB1/IS1 (model datasheet, section 3.2), so lowering IS1 at the high Q codes gives the same Q and pass-band gain at a fraction of ccccta_in's current, but a slower input path (section 4.1). That is a change to the code map of doc/design.md (section 3.2, finding S1), and it is left to the sizing release.

### 6.6 fo at code 21

fo_high misses at slow_hot: 9.82 MHz against 10 MHz. The trim search ends at code 15, its top, and still leaves fo at the 5 MHz code 3.8 % low (4.81 MHz); at code 21 fo is 6.4 % under 10.5 MHz. The trim's range of 0.79 to 1.24 does not cover slow_hot with wcs passives here, where the untrimmed fo is 3.89 MHz (section 6.2). Finding 3 (doc/design_review.rst) expects the series resistance of the X2 path to compress fo further at the high codes; the two shares were not separated here.

### 6.7 Q over the codes

Q rises with the code at every corner (section 5.4). The rise matches excess phase that grows with fo; why Q falls under 1 at the low codes was not studied. q_tune misses at slow_hot (Q 1.19 at code 21) and at fast_hot_low_rcmax (1.16), both hot corners with wcs passives, where the trim runs the currents highest.

### 6.8 Dynamic range at slow_hot

dr_lp misses at slow_hot: 39.6 dB against 40 dB. THD there rises faster with amplitude than at tt (0.74 % at 0.30 of 2·IB1 against 0.32 %), so the 1 % point falls to a 4.33 uA rms output, while the noise is 8 % above tt. The stand-in's PTAT resistor gives 12 % of the noise power there (section 5.8); without it the figure would be about 40.1 dB, an estimate from that share, not a run.

## 7 Bench bias stand-in

benches/biquad_bias.inc stands for the bias cell in the benches only (doc/design.md, section 6.3). An ideal PTAT voltage across a real rppd of 2 um by 20 um gives Iu, which then follows the corner's temperature and rppd as the bias cell's will. Ideal sources copy Iu to each bias pin with the code and trim ratios, and diode-connected replicas at 2·IB2 set the cascode gates. AGND is an ideal 1.1 V source. Every row measured with it stays in signoff/pending until the bias cell replaces it.

Every biquad bench first searches the trim at 27 C and 3.3 V at the 5 MHz and Q = 1 codes, through the shared benches/biquad_trim.inc: a 4-step successive approximation over codes 1 to 15 keeps the code whose fo lies closest to 5 MHz. The bench then returns to the corner's temperature and supply for every figure. Every bench that a row reads (ac, tune, supply, thd and swing) also runs a 400 ns .tran from an operating point after a 10 nA, 1 ns pulse into P, and fails when P moves by more than 1 mV. noise.sp, which no row reads, has no such check: its contributors are only valid at a code where ac.sp shows P settled, as at the 5 MHz and Q = 1 codes that it runs.

## 8 Checks of the benches

tests/test_ac_bench.py runs the ac bench's measurement on the model's controlled-source macromodel of known fo and Q: fo and Q read within 1 %, two stand-ins of unequal Q in both orders, a stand-in just past each limit, and an AP output of the wrong sense. A ring forced on P of the stand-in at 2 mV peak to peak, ending at its start value, fails the settle check; rings of 1.02 mV and 0.98 mV fall just past and just inside it, a larger ring at the Q = 4 code or at the other codes is the one kept, in both orders, and a DC step into P that shifts P by 1.02 mV and 0.98 mV does the same for the shift. tests/test_settle.py holds that each biquad deck sources the one settle script and the one fo and Q script (benches/biquad_fo_q.ctl), and that the 2 mV ring fails ac.sp, tune.sp, supply.sp and thd.sp. It also holds Re V(P)/I(IIN) to +Rx1 (doc/design_review.rst, finding 1). tests/test_biquad_bench_inputs.py holds that every biquad bench fails on a missing or truncated netlist.

tests/test_biquad_hand.py holds fo_untrimmed_hz at tt to the hand value of section 3.2 within 20 %. The bench gave 4.840 MHz at tt in the run of section 5, against 5.002 MHz, 3.2 % low. The same test shows that a factor of 2 in C falls outside the window.

The other benches are held to the same stand-in (tests/cases/standin/biquad.spice), whose optional parameters make fo follow the code, add a VDD load, a square term in LP, a resistor's noise, the step into P and a ring on P. The tests are listed in the following table.

| bench | test file | cases |
|---|---|---|
| tune | tests/test_tune_bench.py | fo and Q at each code within 1 %; the worst code in both orders; q_dev_pct, fo_low and fo_high just past and just inside their limits |
| supply | tests/test_supply_bench.py | each Q code's current against the stand-in's load; the highest in both orders; just past and inside 1 mA |
| thd | tests/test_thd_bench.py | THD of records of known HD2 and HD3 within 0.1 % absolute; the 1 % point with the amplitudes in both orders; broken periods, a missing file and a garbled line refused; the stand-in's square term against its hand HD2 |
| noise | tests/test_noise_bench.py | integrated noise of a resistor against 4kT/R over the band within 10 %; the ranking; a missing or garbled input |
| swing | tests/test_swing_bench.py | VCE at the 1 % point of synthetic records; the highest over codes in both orders; a missing record or figure, a garbled line, broken periods and no bracket refused |
| post scripts | tests/test_post.py | the run protocol that thd.py, noise.py and biquad_swing.py share in benches/post.py: two folders refused with exit 2; no folder, and an empty one, exit 1 with one line of reason |

Each bench file also runs the bench once on netlist/biquad.spice at tt. The supply bench's run fails its settle check there (section 6.4), a listed miss (tests:supply_real_netlist).
