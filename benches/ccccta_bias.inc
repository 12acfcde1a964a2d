* ============================================================================
* ccccta_bias.inc
* Bench bias of the MO-CCCCTA: AGND, IB, IS, cascode gates
* ============================================================================

** Stands for the bias cell of release 0.2 in the ccccta benches. Its ideal
** sources set the levels; replica kit devices track each corner.
**
** Parameters (from the deck): ibias, isum and vdd.

* ============================================================================
* Analog ground and bias currents
* ============================================================================

VAGND   agnd    0       1.1
IIB     vdd     ib      {ibias}
IIS     vdd     is      {isum}

* ============================================================================
* Cascode gates
* ============================================================================

* VCASC: npn13G2 collectors held 0.45 V above AGND, replica at 2*IB
VCOL    vcol    agnd    0.45
ICASC   vdd     vcasc   {2*ibias}
XRCASC  vcasc   vcasc   vcol    0       sg13_hv_nmos w=40u l=0.5u ng=4
* VCASN: output sink drains 0.6 V above VSS, replica at 2*IB
VSNK    vsnk    0       0.6
ICASN   vdd     vcasn   {2*ibias}
XRCASN  vcasn   vcasn   vsnk    0       sg13_hv_nmos w=20u l=0.5u ng=2
* VCASP: output source drains 1.2 V below VDD, replica at 2*IB
VSRC    vdd     vsrc    1.2
ICASP   vcasp   0       {2*ibias}
XRCASP  vcasp   vcasp   vsrc    vdd     sg13_hv_pmos w=20u l=0.5u ng=2
