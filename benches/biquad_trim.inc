* ============================================================================
* biquad_trim.inc
* Shared trim search of the biquad benches
* ============================================================================
*
* Production trim of doc/design.md section 6.2, for every biquad bench. The
* including deck defines the parameters vdd, fo_code, q_code and trim_code,
* the BP output's sense source VBP, and includes this file before its own
* .control block, which then runs after this one.
*
* 1. Read the corner's temperature and supply from a first op: signoff
*    gives the temperature only as a .temp line.
* 2. At 27 C and 3.3 V, the 5 MHz and Q = 1 codes, search trim codes 0 to
*    15 in four steps of successive approximation; keep the code whose fo,
*    from the BP -3 dB points (benches/biquad_fo_q.ctl), lies closest to
*    5 MHz. The four steps try codes 1 to 15; a fifth tries code 0 only
*    when code 1 is already above 5 MHz.
* 3. Return to the corner's temperature and supply at that trim code.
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
set code = 0
set best_code = 0
set best_err = 1e99
foreach bit 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam trim_code = $trial
  reset
  ac dec 50 1meg 25meg
  source $ROOT/benches/biquad_fo_q.ctl
  let err = abs(fo - 5e6)
  if err < $best_err
    set best_err = "$&err"
    set best_code = $trial
  end
  if fo <= 5e6
    set code = $trial
  end
end
* code 0: every step read fo above 5 MHz
if $code = 0
  alterparam trim_code = 0
  reset
  ac dec 50 1meg 25meg
  source $ROOT/benches/biquad_fo_q.ctl
  let err = abs(fo - 5e6)
  if err < $best_err
    set best_err = "$&err"
    set best_code = 0
  end
end
echo "trim_code = $best_code"

* ----------------------------------------------------------------------------
* Back to the corner, trimmed
* ----------------------------------------------------------------------------

option temp = $tcv
alterparam vdd = $vcv
alterparam trim_code = $best_code
.endc
