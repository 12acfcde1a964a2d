* ============================================================================
* ccccta.spice (tests/cases/fake)
* Ideal stand-in of the ccccta for bench tests only
* ============================================================================
*
* Test input, never a signed-off cell: ideal elements whose Rx, gm and VCE
* errors are set by parameters, so the benches' own arithmetic can be held
* to known answers. IB and IS enter 0 V sources; Rx and gm carry a relative
* error at the lowest (2 uA) and highest (40 uA) bias and none between.
*
* Parameters: rx_low, rx_high, gm_low, gm_high (relative errors),
* gm_sign (+1, or -1 for swapped outputs), vce_a and vce_1 (VCE of QA and
* Q1, in V). Q3's VCE is 0.45 V plus twice V(Y) - V(X).

.param rx_low=0 rx_high=0 gm_low=0 gm_high=0 gm_sign=1 vce_a=1.2 vce_1=1.1

.subckt ccccta Y X Z Z2 OP1 OP2 ON1 ON2 IB IS VCASN VCASP VCASC AGND VDD VSS

* bias currents in
VIB     IB      VSS     0
VIS     IS      VSS     0

* X: a resistor of Rx(IB) from Y
BX      X       Y       i = (v(X) - v(Y)) / (8.617333262e-5 * (temper + 273.15) / (2 * i(VIB)) * (1 + (i(VIB) < 3e-6 ? rx_low : (i(VIB) > 30e-6 ? rx_high : 0))))

* Z copies: plain loads, which no bench measures here
RZ      Z       AGND    1e6
RZ2     Z2      AGND    1e6

* O copies: +O sources gm*(V(Z) - V(AGND)), -O sinks it
BOP1    OP1     AGND    i = -gm_sign * i(VIS) / (2 * 8.617333262e-5 * (temper + 273.15)) * (1 + (i(VIS) < 3e-6 ? gm_low : (i(VIS) > 30e-6 ? gm_high : 0))) * (v(Z) - v(AGND))
BOP2    OP2     AGND    i = -gm_sign * i(VIS) / (2 * 8.617333262e-5 * (temper + 273.15)) * (1 + (i(VIS) < 3e-6 ? gm_low : (i(VIS) > 30e-6 ? gm_high : 0))) * (v(Z) - v(AGND))
BON1    ON1     AGND    i = gm_sign * i(VIS) / (2 * 8.617333262e-5 * (temper + 273.15)) * (1 + (i(VIS) < 3e-6 ? gm_low : (i(VIS) > 30e-6 ? gm_high : 0))) * (v(Z) - v(AGND))
BON2    ON2     AGND    i = gm_sign * i(VIS) / (2 * 8.617333262e-5 * (temper + 273.15)) * (1 + (i(VIS) < 3e-6 ? gm_low : (i(VIS) > 30e-6 ? gm_high : 0))) * (v(Z) - v(AGND))

* inner nets that the swing bench probes; Q3's VCE follows V(Y) - V(X)
Ve1     e1      VSS     0.3
Vycol   ycol    e1      {vce_1}
Vm1     m1      e1      0.7
Vm2     m2      m1      0.7
Bxcol   xcol    X       v = 0.45 + 2 * (v(Y) - v(X))
Vtail   tail    VSS     0.3
Vcola   cola    tail    {vce_a}
Vcolb   colb    tail    1.0

.ends ccccta
