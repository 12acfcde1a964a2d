* ============================================================================
* biquad.spice (tests/cases/standin)
* Controlled-source biquad stand-in for the biquad bench tests
* ============================================================================
*
* Test input, never a signed-off block: the port relations of
* tests/cases/macromodel/ccccta_macro.spice on the node map of
* biquad_macro.spice, behind the 18 pins of netlist/biquad.spice, so that
* benches/ac.sp can be held to known answers. Voltages are taken from AGND.
*
* fo is set by the parameters alone and does not follow the trim or the
* bias currents: the trim of ac.sp then reads the same fo at trim codes 4
* and 12 and keeps the middle code 7, and fo_hz, fo_q4_hz and
* fo_untrimmed_hz all read fo.
*
* For benches/tune.sp, a nonzero ib2_fo makes fo follow the IB2 pin: fo
* times IB2/ib2_fo. The trim then takes that ratio to near 1 at
* the 5 MHz code, and fo follows the fo code. Where IB2/ib2_fo is below
* 0.75 (fo codes 1 to 7 after the trim), fo is multiplied by fo_below and
* Q by q_below; above 1.25 (codes 13 and up), by fo_above and q_above.
* At 4.027 uA, IB2 at the 5 MHz code and trim code 6 at 27 C, the trim
* keeps code 6 and fo_nN_hz reads N*fo/10.
*
* For benches/supply.sp, the stand-in draws idd_ib1 times the IB1 pin
* current and idd_is1 times the IS1 pin current from VDD to VSS; IB1 and
* IS1 follow the Q code. A negative factor returns current to VDD: -3 on
* IS1 makes the Q = 4 code draw the most, -5 on IB1 the Q = 0.5 code.
*
* For benches/thd.sp and noise.sp, lp_square adds lp_square*x^2 to LP,
* where x is the linear LP current after the filter, so that HD2 is
* lp_square*A/2 at an LP peak A at any frequency. lp_noise copies the
* noise current of a 1 kohm resistor into LP, 4kT/(1 kohm) times
* lp_noise^2; nothing else in the stand-in gives LP noise.
*
* Rx1 follows the IB1 pin, VT/(2*IB1), so that zin_rx1_ratio reads +1; Z1 is
* the inverted copy of the design. gm1*Rx1 is 1/Q of the Q code that the
* pins carry: 2*IB1/IS1*sqrt(IS2/IB2) is 1 at the Q = 1 code and 4 at the
* Q = 4 code of benches/biquad_bias.inc. The stand-in takes q4 above 2.4,
* q2 from 1.4 to 2.4, q1 from 0.7 to 1.4 and q05 below 0.7: the bounds lie
* between the codes' Q times their factors, at either fo code segment of
* sizes/biquad.toml. Every O copy of CCCCTA1 is gm1*Rx1*Ix1 = gm1*V(P).
*
* For the out-of-band peak of ac.sp and tune.sp (hf_peak), BR, HP and AP
* each carry a resonance of their own, a factor on that output's current:
*   H(s) = 1 + (h - 1)*B(s),  B(s) = (s*w/Qr)/(s^2 + s*w/Qr + w^2)
* B is the band-pass of unit peak at w, so |H| is exactly h at the
* resonance frequency and falls to 1 far from it: h = 10^(height/20) is
* the peak over the low-frequency value. B is the voltage on the 1 ohm
* resistor of a series RLC, L = Qr/w and C = 1/(Qr*w), driven by the
* output current through 1 ohm (subcircuit standin_resonance below). A
* height of 0 dB leaves the output as it was and the RLC undriven.
*
* For fo_q_codes, q_05 and q_2 of ac.sp, fo_factor and q_factor multiply
* fo and Q at the Q code factor_code alone, against the deck's own
* parameter q_code. q05 and q2 default to q1, so at the Q = 0.5 and Q = 2
* codes Q reads q1*q_factor unless they are set.
*
* Known answers, ideal ratios, gm2 = 1/Rx2 and Rx2 = 1/(2*pi*fo*sqrt(C1*C2)):
*   fo, Q     fo, and Q = sqrt(C1/C2)/(gm1*Rx1): q05, q1, q2 or q4
*   gains     pass-band gains gm1*Rx1 = sqrt(C1/C2)/Q of LP, HP, BR
*             and AP, and (1 + ap_detune) times it of BP
*   AP -180   fo*sqrt(1 + ap_leak/(2 + ap_detune)); ap_detune alone
*             moves the s-term of AP, never its -180 degree point
*   AP flat   |AP| at fo over |AP| at low frequency is 1 + ap_detune
*   HP floor  HP at low frequency is (o1_plus - 1)*gm1*Rx1 of the input
*   peak      BR, HP or AP at its resonance frequency is h times its
*             value without the resonance
* CP adds a pole near 1/(2*pi*Rx1*CP), past 50 GHz at 0.001 pF, so fo and
* Q move by far less than 0.1 %.
*
* Parameters:
*   fo, q1, q4   fo, Q at the Q = 1 code, Q at the Q = 4 code
*   q05, q2      Q at the Q = 0.5 and Q = 2 codes; q1 by default
*   c1, c2, cp   C1, C2 and the capacitance on P
*   rx3          Rx3 at the all-pass condition
*   ap_detune    relative error of the AP condition IS3*IB1 = 2*IS1*IB3
*   ap_leak      part of LP added to AP, which moves the AP zeros off fo
*   ap_sign      +1, or -1 for an AP output of the wrong sense
*   o1_plus      gain of the +O1 copies (BR, HP and AP) over the -O1
*                copy into B: the BR and LP path gains differ by it
*   b_loss       conductance from B to AGND, S: the BR notch at fo then
*                reads x/(x + gm1*Rx1) of BR's pass band, x = b_loss*Rx2
*   lp_offset    DC current out of ILP, A, for benches/offset.sp
*   ib2_fo       IB2 pin current at which fo holds; 0 keeps fo fixed
*   fo_below     fo multiplier, IB2 under 0.75*ib2_fo
*   fo_above     fo multiplier, IB2 over 1.25*ib2_fo
*   q_below      Q multiplier, IB2 under 0.75*ib2_fo
*   q_above      Q multiplier, IB2 over 1.25*ib2_fo
*   idd_ib1      VDD load over the IB1 pin current
*   idd_is1      VDD load over the IS1 pin current
*   lp_square    LP square-term coefficient, 1/A
*   lp_noise     LP copy of the 1 kohm resistor's noise current
*   p_step       DC current into P from 10 ns on, A; it moves P by about
*                Rx1*p_step once the .tran after the pulse has settled
*   p_ring_q4    p_ring while the pins carry the Q = 4 code; p_ring by
*                default
*   p_ring       peak-to-peak of a 100 MHz ring forced on P from 10 ns on
*                in .tran, V; at 400 ns and at 600 ns, 39 and 59 whole
*                periods later, P is back at its start value
*   p_ring_fo    fo code at which p_ring applies; 0, every code
*   p_ring_q4_fo fo code at which p_ring_q4 applies; p_ring_fo by default
*   br_peak_db   height of the resonance on BR, dB; 0, none
*   br_peak_hz   frequency of the resonance on BR
*   hp_peak_db   height of the resonance on HP, dB; 0, none
*   hp_peak_hz   frequency of the resonance on HP
*   ap_peak_db   height of the resonance on AP, dB; 0, none
*   ap_peak_hz   frequency of the resonance on AP
*   peak_q       Qr of every resonance's band-pass, which sets its width
*   factor_code  Q code at which fo_factor and q_factor apply; -1, none
*   fo_factor    fo multiplier at Q code factor_code
*   q_factor     Q multiplier at Q code factor_code
*
* The pins carry no whole fo code, so p_ring_fo and p_ring_q4_fo compare
* the deck's own parameter fo_code, which every biquad bench defines;
* factor_code compares its q_code in the same way.

.subckt biquad IIN ILP IBP IBR IHP IAP DAMP IB1 IS1 IB2 IS2 IB3 IS3 AGND VCASN VCASP VCASC VDD VSS

.param fo        = 5e6
.param q1        = 1.0
.param q4        = 4.0
.param q05       = {q1}
.param q2        = {q1}
.param c1        = 10p
.param c2        = 10p
.param cp        = 0.001p
.param rx3       = 1k
.param ap_detune = 0
.param ap_leak   = 0
.param ap_sign   = 1
.param o1_plus   = 1
.param b_loss    = 0
.param lp_offset = 0
.param ib2_fo    = 0
.param fo_below  = 1
.param fo_above  = 1
.param q_below   = 1
.param q_above   = 1
.param idd_ib1   = 0
.param idd_is1   = 0
.param lp_square = 0
.param lp_noise  = 0
.param p_step    = 0
.param p_ring    = 0
.param p_ring_q4 = {p_ring}
.param p_ring_fo = 0
.param p_ring_q4_fo = {p_ring_fo}
.param br_peak_db = 0
.param br_peak_hz = 100e6
.param hp_peak_db = 0
.param hp_peak_hz = 100e6
.param ap_peak_db = 0
.param ap_peak_hz = 100e6
.param peak_q    = 2
.param factor_code = -1
.param fo_factor = 1
.param q_factor  = 1
.param rx2       = {1 / (2 * 3.141592653589793 * fo * sqrt(c1 * c2))}
.param ib2_on    = {ib2_fo > 0 ? 1 : 0}
.param ib2_ref   = {ib2_fo > 0 ? ib2_fo : 1}
.param ring_on   = {max(p_ring, p_ring_q4) > 0 ? 1 : 0}
* each ring at its fo code, or at every code
.param ring_here = {p_ring_fo == 0 ? 1 : fo_code == p_ring_fo ? 1 : 0}
.param ring_q4_here = {p_ring_q4_fo == 0 ? 1 : fo_code == p_ring_q4_fo ? 1 : 0}
* fo and Q factors at one Q code
.param fo_at_code = {q_code == factor_code ? fo_factor : 1}
.param q_at_code  = {q_code == factor_code ? q_factor : 1}

* ============================================================================
* Bias pins
* ============================================================================

* pin currents into VSS
VIB1    IB1     VSS     0
VIS1    IS1     VSS     0
VIB2    IB2     VSS     0
VIS2    IS2     VSS     0
VIB3    IB3     VSS     0
VIS3    IS3     VSS     0

* gm1*Rx1 = sqrt(C1/C2)/Q as a voltage; compare the code's Q squared,
* 4*IB1^2*IS2/(IS1^2*IB2), against 2.4, 1.4 and 0.7 squared, since a pin
* current may still be zero in the first iterations
BGAIN   gain    0       v = {sqrt(c1 / c2) / q_at_code} / v(qscale) / (4 * i(VIB1) * i(VIB1) * i(VIS2) > 5.76 * i(VIS1) * i(VIS1) * i(VIB2) ? {q4} : 4 * i(VIB1) * i(VIB1) * i(VIS2) > 1.96 * i(VIS1) * i(VIS1) * i(VIB2) ? {q2} : 4 * i(VIB1) * i(VIB1) * i(VIS2) > 0.49 * i(VIS1) * i(VIS1) * i(VIB2) ? {q1} : {q05})

* ============================================================================
* Tune and supply options
* ============================================================================

* IB2/ib2_fo, 1 while ib2_fo is 0; floor IB2 at 1 nA as IB1 below. Keep
* ternaries out of braces here: a B line takes them as text, unbracketed
BIB2FO  ib2fo   0       v = {ib2_on} * max(i(VIB2), 1n) / {ib2_ref} + 1 - {ib2_on}
* fo and Q multipliers
BFOSC   foscale 0       v = {fo_at_code} * v(ib2fo) * (v(ib2fo) < 0.75 ? {fo_below} : v(ib2fo) > 1.25 ? {fo_above} : 1)
BQSC    qscale  0       v = v(ib2fo) < 0.75 ? {q_below} : v(ib2fo) > 1.25 ? {q_above} : 1
* VDD load
BIDD    VDD     VSS     i = {idd_ib1} * i(VIB1) + {idd_is1} * i(VIS1)

* ============================================================================
* Capacitors
* ============================================================================

C1      b       AGND    {c1}
C2      a       AGND    {c2}
CP      IIN     AGND    {cp}

* Step into P: zero in op and .ac, on from 10 ns in .tran
BPSTEP  AGND    IIN     i = time > 10n ? {p_step} : 0
* Ring on P: 1 S to the ring voltage from 10 ns in .tran, against an Rx1
* of kohms, so V(P) follows it to 0.1 %; off in op and .ac
BPRING  IIN     AGND    i = time > 10n ? {ring_on} * (v(IIN, AGND) - (4 * i(VIB1) * i(VIB1) * i(VIS2) > 5.76 * i(VIS1) * i(VIS1) * i(VIB2) ? {p_ring_q4 * ring_q4_here / 2} : {p_ring * ring_here / 2}) * sin(6.283185307179586e8 * (time - 10n))) : 0

* ============================================================================
* CCCCTA1: Y at P, X at AGND, inverted Z at P
* ============================================================================

* Ix1 = V(P)/Rx1 with Rx1 = VT/(2*IB1); floor IB1 at 1 nA, since the Z1
* copy is P's only DC path and carries nothing while the pin current is zero
BX1     AGND    x1      i = v(IIN, AGND) * 2 * max(i(VIB1), 1n) / (8.617333262e-5 * (temper + 273.15))
VX1     x1      AGND    0
FZ1     IIN     AGND    VX1     1
* O copies: +O1 to BR, HP and AP, -O1 from B
BO1BR   AGND    br      i = {o1_plus} * v(gain) * i(VX1)
BO1HP   AGND    hp      i = {o1_plus} * v(gain) * i(VX1)
BO1AP   AGND    ap      i = {ap_sign * o1_plus} * v(gain) * i(VX1)
BN1B    b       AGND    i = v(gain) * i(VX1)
* loss at B, which fills the BR notch
BBLOSS  b       AGND    i = {b_loss} * v(b, AGND)

* ============================================================================
* CCCCTA2: Y at B, X at AGND, Z at A, Z2 copy at P, Z3 copy at N3
* ============================================================================

* gm2 = 1/Rx2 times the fo multiplier, here and in the O copies
BX2     AGND    x2      i = v(foscale) * v(b, AGND) / {rx2}
VX2     x2      AGND    0
FZ2     AGND    a       VX2     1
FZ2P    AGND    IIN     VX2     1
FZ2N3   AGND    n3      VX2     1
* O copies, gm2 = 1/Rx2: +O2 to HP, -O2 from B and LP
BO2HP   AGND    hp      i = v(foscale) * v(a, AGND) / {rx2}
BN2B    b       AGND    i = v(foscale) * v(a, AGND) / {rx2}
BN2LP   ILP     AGND    i = v(foscale) * v(a, AGND) / {rx2}
* LP square term, on the same linear current as BN2LP
BLPSQ   ILP     AGND    i = {lp_square} * v(foscale) * v(foscale) * v(a, AGND) * v(a, AGND) / {rx2} / {rx2}
* LP noise: the resistor's noise current loops through VNOISE, copied to LP
VNOISE  rnoise  AGND    0
RNOISE  rnoise  AGND    1k
FNOISE  ILP     AGND    VNOISE  {lp_noise}
* LP offset: a DC current out of ILP
ILPOFF  AGND    ILP     dc {lp_offset}
* LP leak into AP
BLEAK   ap      AGND    i = {ap_sign * ap_leak} * v(foscale) * v(a, AGND) / {rx2}

* ============================================================================
* CCCCTA3: Y at AGND, X and Z at N3
* ============================================================================

* X3 and Z3 at N3: Rx3/2; IB3 off the AP condition scales it by
* 1 + ap_detune
RX3     n3      AGND    {rx3 * (1 + ap_detune) / 2}
* O copies, gm3 = 2*gm1*Rx1/Rx3: +O3 to AP, -O3 from BP
BO3AP   AGND    ap      i = {ap_sign * 2 / rx3} * v(gain) * v(n3, AGND)
BN3BP   IBP     AGND    i = {2 / rx3} * v(gain) * v(n3, AGND)

* ============================================================================
* Outputs: BR, HP and AP through their resonances
* ============================================================================

XRESBR  br      IBR     AGND    standin_resonance height={br_peak_db} frequency={br_peak_hz} quality={peak_q}
XRESHP  hp      IHP     AGND    standin_resonance height={hp_peak_db} frequency={hp_peak_hz} quality={peak_q}
XRESAP  ap      IAP     AGND    standin_resonance height={ap_peak_db} frequency={ap_peak_hz} quality={peak_q}

.ends biquad

* ============================================================================
* standin_resonance: one output's current times H(s)
* ============================================================================

* Current into CORE leaves at PORT times 1 + (h - 1)*B(s), h the height as
* a ratio and B(s) the band-pass of unit peak at the frequency, read on the
* 1 ohm resistor of a series RLC with L = Qr/w and C = 1/(Qr*w).

.subckt standin_resonance CORE PORT AGND height=0 frequency=100e6 quality=2

.param ratio  = {pow(10, height / 20)}
.param omega  = {2 * 3.141592653589793 * frequency}
* the RLC idle at 0 dB: no state for .tran's step control to follow
.param drive  = {height == 0 ? 0 : 1}

VSENSE  CORE    PORT    0
HDRIVE  rin     AGND    VSENSE  {drive}
LRES    rin     rl      {quality / omega}
CRES    rl      rr      {1 / (quality * omega)}
RRES    rr      AGND    1
GPEAK   AGND    PORT    rr      AGND    {ratio - 1}

.ends standin_resonance
