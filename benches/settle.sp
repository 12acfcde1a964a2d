settle bench: biquad P after a 10 nA pulse, short list of fo and Q codes
* ============================================================================
* settle.sp
* Biquad settling of P over a short list of codes
* ============================================================================
*
* Trimmed once by benches/biquad_trim.inc at 27 C and 3.3 V, then at the
* corner's temperature and supply: at each pair of the fo and Q codes
* below, from the operating point, a 10 nA, 1 ns pulse into P at 10 ns and
* a 600 ns .tran (benches/biquad_settle.ctl). The swing of V(P) is read
* over the last quarter, 450 to 600 ns.
*
* The code lists come from the full grid, every fo code 1 to 21 at every
* Q code 0 to 3 (doc/biquad.md, section 5.12), which benches/settle_grid.sp
* runs outside CI through `make settle-grid`: its worst pair, the code
* where DAMP switches and the fastest code. The two decks differ only in
* their title, this banner, the two list lines and the comment above them;
* tests/test_settle.py holds them so.
*
* Figures:
*   trim_code             trim code that the search kept
*   p_settle_v            largest peak-to-peak of V(P) over the last quarter,
*                         over the pairs; the row settle_p judges it
*   p_shift_v             largest |V(P)| change from start to end; the row
*                         settle_shift judges it
*   p_settle_v_fF_qQ      that swing at fo code F and Q code Q, e.g.
*                         p_settle_v_f20_q3
*
* settle_judged is set: a swing or shift above 1 mV leaves the run whole,
* so that the row reads the figure at every corner.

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
* Corner, trimmed: settling at each code pair
* ----------------------------------------------------------------------------

set settle_stop = 600e-9
set settle_each
set settle_judged
* code lists: fo code 1 at the Q = 0.5 code swung most at every corner of
* the full grid (doc/biquad.md, section 5.12); 11, where DAMP biases the
* damper's second snubber; 21, the fastest loop through P
set settle_fo_codes = ( 1 11 21 )
set settle_q_codes = ( 0 1 3 )
source $ROOT/benches/biquad_settle.ctl
.endc

.end
