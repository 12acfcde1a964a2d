* ============================================================================
* biquad.spice (tests/cases/standin)
* Controlled-source biquad stand-in for the ac bench tests
* ============================================================================
*
* Test input, never a signed-off block: the port relations of
* tests/cases/macromodel/ccccta_macro.spice on the node map of
* biquad_macro.spice, behind the 18 pins of netlist/biquad.spice, so that
* benches/ac.sp can be held to known answers. Voltages are taken from AGND.
*
* fo is set by the parameters alone and does not follow the trim or the
* bias currents: the trim search of ac.sp then keeps its first trial, code
* 8, and fo_hz, fo_q4_hz and fo_untrimmed_hz all read fo.
*
* Rx1 follows the IB1 pin, VT/(2*IB1), so that zin_rx1_ratio reads +1; Z1 is
* the inverted copy of the design. gm1*Rx1 is 1/Q of the Q code that the
* pins carry: 2*IB1/IS1*sqrt(IS2/IB2) is 1 at the Q = 1 code and 4 at the
* Q = 4 code of benches/biquad_bias.inc; above 2.8 the stand-in takes q4,
* below it q1. Every O copy of CCCCTA1 is gm1*Rx1*Ix1 = gm1*V(P).
*
* Known answers, ideal ratios, gm2 = 1/Rx2 and Rx2 = 1/(2*pi*fo*sqrt(C1*C2)):
*   fo, Q     fo, and Q = sqrt(C1/C2)/(gm1*Rx1): q1 or q4
*   gains     pass-band gains gm1*Rx1 = sqrt(C1/C2)/Q of LP, HP, BR
*             and AP, and (1 + ap_detune) times it of BP
*   AP -180   fo*sqrt(1 + ap_leak/(2 + ap_detune)); ap_detune alone
*             moves the s-term of AP, never its -180 degree point
* CP adds a pole near 1/(2*pi*Rx1*CP), past 50 GHz at 0.001 pF, so fo and
* Q move by far less than 0.1 %.
*
* Parameters:
*   fo, q1, q4   fo, Q at the Q = 1 code, Q at the Q = 4 code
*   c1, c2, cp   C1, C2 and the capacitance on P
*   rx3          Rx3 at the all-pass condition
*   ap_detune    relative error of the AP condition IS3*IB1 = 2*IS1*IB3
*   ap_leak      part of LP added to AP, which moves the AP zeros off fo
*   ap_sign      +1, or -1 for an AP output of the wrong sense

.subckt biquad IIN ILP IBP IBR IHP IAP IB1 IS1 IB2 IS2 IB3 IS3 AGND VCASN VCASP VCASC VDD VSS

.param fo        = 5e6
.param q1        = 1.0
.param q4        = 4.0
.param c1        = 10p
.param c2        = 10p
.param cp        = 0.001p
.param rx3       = 1k
.param ap_detune = 0
.param ap_leak   = 0
.param ap_sign   = 1
.param rx2       = {1 / (2 * 3.141592653589793 * fo * sqrt(c1 * c2))}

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
* since a pin current may still be zero in the first iterations
BGAIN   gain    0       v = {sqrt(c1 / c2)} / (4 * i(VIB1) * i(VIB1) * i(VIS2) > 7.84 * i(VIS1) * i(VIS1) * i(VIB2) ? {q4} : {q1})

* ============================================================================
* Capacitors
* ============================================================================

C1      b       AGND    {c1}
C2      a       AGND    {c2}
CP      IIN     AGND    {cp}

* ============================================================================
* CCCCTA1: Y at P, X at AGND, inverted Z at P
* ============================================================================

* Ix1 = V(P)/Rx1 with Rx1 = VT/(2*IB1); floor IB1 at 1 nA, since the Z1
* copy is P's only DC path and carries nothing while the pin current is zero
BX1     AGND    x1      i = v(IIN, AGND) * 2 * max(i(VIB1), 1n) / (8.617333262e-5 * (temper + 273.15))
VX1     x1      AGND    0
FZ1     IIN     AGND    VX1     1
* O copies: +O1 to BR, HP and AP, -O1 from B
BO1BR   AGND    IBR     i = v(gain) * i(VX1)
BO1HP   AGND    IHP     i = v(gain) * i(VX1)
BO1AP   AGND    IAP     i = {ap_sign} * v(gain) * i(VX1)
BN1B    b       AGND    i = v(gain) * i(VX1)

* ============================================================================
* CCCCTA2: Y at B, X at AGND, Z at A, Z2 copy at P, Z3 copy at N3
* ============================================================================

GX2     AGND    x2      b       AGND    {1 / rx2}
VX2     x2      AGND    0
FZ2     AGND    a       VX2     1
FZ2P    AGND    IIN     VX2     1
FZ2N3   AGND    n3      VX2     1
* O copies, gm2 = 1/Rx2: +O2 to HP, -O2 from B and LP
GO2HP   AGND    IHP     a       AGND    {1 / rx2}
GN2B    b       AGND    a       AGND    {1 / rx2}
GN2LP   ILP     AGND    a       AGND    {1 / rx2}
* LP leak into AP
GLEAK   IAP     AGND    a       AGND    {ap_sign * ap_leak / rx2}

* ============================================================================
* CCCCTA3: Y at AGND, X and Z at N3
* ============================================================================

* X3 and Z3 at N3: Rx3/2; IB3 off the AP condition scales it by
* 1 + ap_detune
RX3     n3      AGND    {rx3 * (1 + ap_detune) / 2}
* O copies, gm3 = 2*gm1*Rx1/Rx3: +O3 to AP, -O3 from BP
BO3AP   AGND    IAP     i = {ap_sign * 2 / rx3} * v(gain) * v(n3, AGND)
BN3BP   IBP     AGND    i = {2 / rx3} * v(gain) * v(n3, AGND)

.ends biquad
