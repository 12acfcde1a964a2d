supply bench: biquad VDD current at the 10 MHz code, every Q code
* ============================================================================
* supply.sp
* Biquad VDD current at fo code 20 over the Q codes
* ============================================================================
*
* Trimmed once by benches/biquad_trim.inc at 27 C and 3.3 V, then at the
* corner's temperature and supply and fo code 20 (10 MHz): an op at each Q
* code 0 to 3 (Q of 0.5, 1, 2 and 4). The VDD current is -I(VDD), positive
* into the circuit. It counts the core and the bench bias stand-in
* benches/biquad_bias.inc together: the stand-in draws the pin currents
* and its three cascode gate replicas from VDD.
*
* Figures:
*   trim_code      trim code that the search kept
*   idd_a_qK       VDD current at Q code K (idd_a_q0 ... idd_a_q3)
*   idd_a          highest of them
*   p_settle_v     peak-to-peak of V(P) over the last quarter of a 400 ns
*                  .tran after a 10 nA, 1 ns pulse, at the Q = 4 code
*                  (benches/biquad_settle.ctl)
*   p_shift_v      |V(P)| change from start to end of that .tran
*
* Two cases fail the run through a measure that cannot succeed: a VDD
* current that is not positive at any Q code (idd_sense), which shows a
* lost sign or a circuit that drives current into VDD, and a P that rings
* or latches by more than 1 mV after the pulse, as in ac.sp. Each measure
* waits for a time of -1 s, which a runaway P cannot meet, and a line that
* uses it follows: signoff voids a run only for a failed measure that
* other lines use.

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
* Corner, trimmed, fo code 20: VDD current at each Q code
* ----------------------------------------------------------------------------

* I(VDD) runs from + through the source, so it is negative while VDD
* supplies current: the deck prints -I(VDD)
alterparam fo_code = 20
set idd_highest = 0
foreach code 0 1 2 3
  alterparam q_code = $code
  reset
  op
  let idd = -i(vdd)
  echo "idd_a_q{$code} = $&idd"
  if idd > $idd_highest
    set idd_highest = "$&idd"
  end
end
echo "idd_a = $idd_highest"

* ----------------------------------------------------------------------------
* Corner, trimmed, fo code 20, Q = 4 code: settling
* ----------------------------------------------------------------------------

set settle_fo_codes = ( 20 )
set settle_q_codes = ( 3 )
source $ROOT/benches/biquad_settle.ctl

* no positive VDD current at any Q code fails the run: this measure
* cannot succeed, and the let after it makes signoff void the run
if $idd_highest <= 0
  meas tran idd_sense when time=-1
  let idd_sense_used = idd_sense
end
.endc

.end
