caps bench: biquad C1 and C2 from their admittance at 1 MHz
* ============================================================================
* caps.sp
* Biquad C1 and C2 from their admittance
* ============================================================================
*
* The subcircuit capacitors of the biquad alone: C1 and C2 each driven in
* turn from VSS by a 1 V ac source at 1 MHz, the other held at VSS by its
* own source. Each capacitance is Im(Y)/(2*pi*f) with Y = -I of the driving
* source: ngspice counts a source's current positive from its plus node
* through the source, so a capacitor's current reads negative. The
* specification's rows are stated for C1 = C2 = 10 pF of cap_cmim at
* cap_typ (review finding S12).
*
* Figures:
*   c1_f           C1, F
*   c2_f           C2, F
*   cap_dev_pct    larger of 100*|C1/10 pF - 1| and 100*|C2/10 pF - 1|

* models for the project's own runs through gurnard_sizer.spice, which puts
* the kit's .spiceinit and ROOT beside the deck; signoff supplies its own
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/biquad.spice

* ============================================================================
* Circuit
* ============================================================================

VC1     c1      0       dc 0 ac 1
VC2     c2      0       dc 0 ac 1
XCAP    c1      c2      0       capacitors

* ============================================================================
* Measurement
* ============================================================================

.control

* ----------------------------------------------------------------------------
* C1, C2 held at VSS
* ----------------------------------------------------------------------------

alter vc2 acmag = 0
ac lin 1 1meg 1meg
let c1_f = -imag(i(vc1)) / (2 * pi * real(frequency))
echo "c1_f = $&c1_f"
set c1_f = "$&c1_f"

* ----------------------------------------------------------------------------
* C2, C1 held at VSS
* ----------------------------------------------------------------------------

alter vc1 acmag = 0
alter vc2 acmag = 1
ac lin 1 1meg 1meg
let c2_f = -imag(i(vc2)) / (2 * pi * real(frequency))
echo "c2_f = $&c2_f"

* ----------------------------------------------------------------------------
* Deviation from 10 pF
* ----------------------------------------------------------------------------

* larger of the two, whichever it is
let c1_dev = 100 * abs($c1_f / 10e-12 - 1)
let c2_dev = 100 * abs(c2_f / 10e-12 - 1)
let cap_dev = c1_dev
if c2_dev > c1_dev
  let cap_dev = c2_dev
end
echo "cap_dev_pct = $&cap_dev"
.endc

.end
