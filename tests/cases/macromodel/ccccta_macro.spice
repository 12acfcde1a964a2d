* ============================================================================
* ccccta_macro.spice (tests/cases/macromodel)
* Controlled-source MO-CCCCTA for model tests only
* ============================================================================
*
* Test input, never a signed-off cell: ideal controlled sources with the
* port relations of the reference paper's equations (11) to (14). Ix leaves
* X and V(X) = beta*V(Y) - rx*Ix. Z sources zsign*alpha*Ix and is the copy
* that gm senses (zsign = -1 makes it the inverted copy -Z); Z2 and Z3
* source alpha*Ix. OPn source gp*gm*V(Z), ONn sink gn*gm*V(Z). Every
* copy returns its current through AGND.

.subckt ccccta_macro Y X Z Z2 Z3 OP1 OP2 OP3 ON1 ON2 AGND
+ rx=1k gm=1m zsign=1 alpha=1 beta=1 gp=1 gn=1

* ============================================================================
* X stage
* ============================================================================

EY      xi      AGND    Y       AGND    {beta}
RX      xi      xs      {rx}
VX      xs      X       0

* ============================================================================
* Z copies
* ============================================================================

FZ      AGND    Z       VX      {zsign * alpha}
FZ2     AGND    Z2      VX      {alpha}
FZ3     AGND    Z3      VX      {alpha}

* ============================================================================
* O copies
* ============================================================================

GP1     AGND    OP1     Z       AGND    {gp * gm}
GP2     AGND    OP2     Z       AGND    {gp * gm}
GP3     AGND    OP3     Z       AGND    {gp * gm}
GN1     ON1     AGND    Z       AGND    {gn * gm}
GN2     ON2     AGND    Z       AGND    {gn * gm}

.ends ccccta_macro
