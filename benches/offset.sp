offset bench: biquad LP output DC offset at the 5 MHz and Q = 1 codes
* ============================================================================
* offset.sp
* Biquad LP output DC offset, 5 MHz and Q = 1 codes
* ============================================================================
*
* Trimmed once by benches/biquad_trim.inc at 27 C and 3.3 V, then at the
* corner's temperature and supply, the 5 MHz and Q = 1 codes: one op with
* no input, and the DC current out of ILP into its 0 V load at AGND. The
* loop B to A to B takes up any DC imbalance at B through V(A), so LP
* carries the offset of every copy that meets at B. Signoff runs the deck
* at the 30 seeded mismatch samples at tt of the stretch row offset_3sigma;
* the figure is signed, so that the samples' mean keeps its sense.
*
* Figures:
*   trim_code      trim code that the search kept
*   lp_offset_a    I(VLP) in the op, A, positive out of the core
*   p_settle_v     peak-to-peak of V(P) over the last quarter of a 400 ns
*                  .tran after a 10 nA, 1 ns pulse at the same codes
*                  (benches/biquad_settle.ctl)
*   p_shift_v      |V(P)| change from start to end of that .tran
*
* A P that rings or latches by more than 1 mV after the pulse fails the
* run, as in ac.sp: an offset read from a latched core means nothing.

* models for the project's own runs through gurnard_sizer.spice, which puts
* the kit's .spiceinit and ROOT beside the deck; signoff supplies its own
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/biquad.spice
.include biquad_bias.inc

.param vdd=3.3 fo_code=10 q_code=1 trim_code=7
* settling pulse; benches/biquad_settle.ctl sets it
.param kick=0

* ============================================================================
* Circuit
* ============================================================================

VDD     vdd     0       {vdd}
IIN     0       iin     dc 0 ac 1
IKICK   0       iin     pulse(0 {kick} 10n 1n 1n 1n 1)
VLP     ilp     agnd    0
VBP     ibp     agnd    0
VBR     ibr     agnd    0
VHP     ihp     agnd    0
VAP     iap     agnd    0
XDUT    iin ilp ibp ibr ihp iap damp ib1 is1 ib2 is2 ib3 is3 agnd vcasn vcasp vcasc vdd 0 biquad

* trim at 27 C and 3.3 V, then back to the corner
.include biquad_trim.inc

* ============================================================================
* Measurement
* ============================================================================

.control

* ----------------------------------------------------------------------------
* Corner, trimmed: LP current with no input
* ----------------------------------------------------------------------------

alterparam fo_code = 10
alterparam q_code = 1
reset
op
let lp_offset = i(vlp)
echo "lp_offset_a = $&lp_offset"

* ----------------------------------------------------------------------------
* Corner, trimmed: settling at the same codes
* ----------------------------------------------------------------------------

set settle_fo_codes = ( 10 )
set settle_q_codes = ( 1 )
source $ROOT/benches/biquad_settle.ctl
.endc

.end
