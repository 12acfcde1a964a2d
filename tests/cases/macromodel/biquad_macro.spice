* ============================================================================
* biquad_macro.spice (tests/cases/macromodel)
* Biquad of three macromodel CCCCTAs, node map of section 1
* ============================================================================
*
* Test input, never a signed-off block. The node map is that of the
* doc/design.md, section 2: P holds IIN, Y1, -Z1 (sensed by gm1) and the
* damping copy of Z2; B holds C1, -O1, -O2 and Y2; A holds C2 and the main
* Z2; N3 holds X3, Z3 and the band-pass copy of Z2; X1, X2 and Y3 sit at
* AGND. Outputs: LP = -O2, BP = -O3, BR = +O1, HP = +O1 + +O2,
* AP = +O1 + +O3, each sourced into its pin.
*
* Parameters (global): rx1 rx2 rx3 gm1 gm2 gm3 c1 c2 cp, z1sign (-1 for
* the inverted Z1 of the design, +1 for review finding 1), and the ratios
* alpha1 beta1 gp1 gn1 to alpha3 beta3 gp3 gn3.

.subckt biquad_macro IIN ILP IBP IBR IHP IAP AGND

* ============================================================================
* Capacitors
* ============================================================================

C1      b       AGND    {c1}
C2      a       AGND    {c2}
CP      IIN     AGND    {cp}

* ============================================================================
* CCCCTAs        Y    X    Z    Z2   Z3   OP1  OP2  OP3  ON1  ON2  AGND
* ============================================================================

X1      IIN     AGND    IIN     AGND    AGND    IBR     IHP     IAP     b       AGND    AGND    ccccta_macro
+ rx={rx1} gm={gm1} zsign={z1sign} alpha={alpha1} beta={beta1} gp={gp1} gn={gn1}
X2      b       AGND    a       IIN     n3      IHP     AGND    AGND    b       ILP     AGND    ccccta_macro
+ rx={rx2} gm={gm2} zsign=1 alpha={alpha2} beta={beta2} gp={gp2} gn={gn2}
X3      AGND    n3      n3      AGND    AGND    IAP     AGND    AGND    IBP     AGND    AGND    ccccta_macro
+ rx={rx3} gm={gm3} zsign=1 alpha={alpha3} beta={beta3} gp={gp3} gn={gn3}

.ends biquad_macro
