* ============================================================================
* biquad_trim.inc
* Shared trim of the biquad benches
* ============================================================================
*
* Production trim of doc/design.md section 6.2, for every biquad bench. The
* including deck defines the parameters vdd, fo_code, q_code and trim_code,
* the BP output's sense source VBP, and includes this file before its own
* .control block, which then runs after this one.
*
* 1. Read the corner's temperature and supply from a first op: signoff
*    gives the temperature only as a .temp line.
* 2. At 27 C and 3.3 V, the 5 MHz and Q = 1 codes, read fo from the BP
*    -3 dB points (benches/biquad_fo_q.ctl) at trim codes 4 and 12, and
*    keep the code, 0 to 15, that the line through them puts nearest
*    5 MHz.
* 3. Return to the corner's temperature and supply at that trim code.
*
* Figures: trim_code, the code kept, and trim_margin_codes, the codes
* between it and the nearer end of the range 0 to 15. The core has no Q
* trim yet, so the margin is the fo trim's alone.
*
* Control variables left for the deck: tcv and vcv (corner temperature in
* C and supply in V) and best_code (trim code kept). The deck must reset
* before its next analysis.

* temperature sense
BTEMP   tsense  0       v=temper
RTEMP   tsense  0       1k

.control

* ----------------------------------------------------------------------------
* Corner temperature and supply
* ----------------------------------------------------------------------------

op
let tcorner = v(tsense)
let vcorner = v(vdd)
set tcv = "$&tcorner"
set vcv = "$&vcorner"

* ----------------------------------------------------------------------------
* Trim at 27 C and 3.3 V, 5 MHz and Q = 1 codes
* ----------------------------------------------------------------------------

option temp = 27
alterparam vdd = 3.3
alterparam fo_code = 10
alterparam q_code = 1
* fo at trim codes 4 and 12: fo goes linearly with the trim factor, and
* the factor with the code, so the line through the two gives the code
* nearest 5 MHz (doc/design.md, section 6.2)
alterparam trim_code = 4
reset
ac dec 50 1meg 25meg
source $ROOT/benches/biquad_fo_q.ctl
set trim_fo_low = "$&fo"
alterparam trim_code = 12
reset
ac dec 50 1meg 25meg
source $ROOT/benches/biquad_fo_q.ctl
set trim_fo_high = "$&fo"
let trim_slope = ($trim_fo_high - $trim_fo_low) / 8
* keep the middle code where fo does not rise with the code: the trim
* cannot act, and the deck's own rows judge that fo
let trim_best = 7
if trim_slope > 0
  let trim_best = floor(4 + (5e6 - $trim_fo_low) / trim_slope + 0.5)
end
if trim_best < 0
  let trim_best = 0
end
if trim_best > 15
  let trim_best = 15
end
set best_code = "$&trim_best"
echo "trim_code = $best_code"
* codes to spare: the nearer of code 0 and code 15
let trim_margin = trim_best
if 15 - trim_best < trim_margin
  let trim_margin = 15 - trim_best
end
echo "trim_margin_codes = $&trim_margin"

* ----------------------------------------------------------------------------
* Back to the corner, trimmed
* ----------------------------------------------------------------------------

option temp = $tcv
alterparam vdd = $vcv
alterparam trim_code = $best_code
.endc
