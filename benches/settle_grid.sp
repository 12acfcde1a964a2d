settle grid bench: biquad P after a 10 nA pulse, every fo and Q code
* ============================================================================
* settle_grid.sp
* Biquad settling of P over every code pair
* ============================================================================
*
* benches/settle.sp over the full grid, every fo code 1 to 21 at every Q
* code 0 to 3: 84 pairs of a 600 ns .tran each. `make settle-grid` runs it
* at the five corners outside CI, through make sim, and tabulates the
* figures of each pair (python -m gurnard_sizer.settle_grid); its worst
* pairs give the short list of settle.sp (doc/biquad.md, section 5.12).
* No signoff row reads it.
*
* A committed deck rather than a copy of settle.sp made by the make target:
* signoff sim takes a bench of signoff/biquad.toml, whose deck must stand
* beside biquad_bias.inc and biquad_trim.inc for its includes. The two
* decks differ only in their title, this banner, the two list lines and
* the comment above them; tests/test_settle.py holds them so.
*
* Figures: those of settle.sp, trim_code, p_settle_v, p_shift_v and
* p_settle_v_fF_qQ at each of the 84 pairs.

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
* code lists: the full grid, every fo code 1 to 21 at every Q code; its
* worst pairs give settle.sp's short list (doc/biquad.md, section 5.12)
* and the pairs where DAMP switches the damper's second snubber
set settle_fo_codes = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 )
set settle_q_codes = ( 0 1 2 3 )
source $ROOT/benches/biquad_settle.ctl
.endc

.end
